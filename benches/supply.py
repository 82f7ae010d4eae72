"""The `supply` bench: the whole transistor loop in lock with 1 MHz ripple on vdd, and the
output's peak-to-peak time error against an ideal 640 MHz grid (stretch row supply_jitter).

Run by signoff (python3 -m benches.supply), every block as transistors through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST (schematic until a block is drawn). The row is bound at the typical corner
only; the bench runs at any corner. Steps:
 1. the operating point, without the loop bench's whole block measurement: tv_vcinit's taps (one
    DC run), then the architecture's search (section 2) emulated as the loop bench does it
    (blocks.search: the band by successive approximation at the ladder's middle tap, then the
    tap), on the ring as tv_mdll loads it, each band's period row measured only when the search
    asks for it (blocks.band_periods, the model's PCHIP interpolation of the row): four or five
    band runs in place of sixteen. The free ring runs at 640 MHz at v_op in that band; the line
    gain there is the row's slope;
 2. the preset, as the loop bench's lock run makes it (loop.preset: two-cycle runs of the whole
    transistor loop from the force flop's restart, secant on vctl) for a first injected error of
    0 ps within 2 ps. The loop bench aims at the settling run's error (-0.97 / -4.28 / +14.58 ps
    at tt / ss_hot / ff_cold in the fresh-clone CI run of 368a1a6); the lead-in below takes up
    the difference, (1 - beta)^LEAD_CYC of it (tt: 1.0 ps x 0.04);
 3. two runs of the whole tv_mdll on transistors side by side, from that preset, for the restart
    cycle, LEAD_CYC reference cycles of lead-in (the first injected cycle the first of them) and
    SPAN_CYC reference cycles of span: with
    RIPPLE_V of RIPPLE_HZ sine on vdd from t = 0 (every block's supply; the reference's pad
    source and the serializer's clkbuf_16 keep their own clean supplies), and without. The span
    is one whole ripple period (80 reference cycles, 640 output periods, 1 us).
Figures, each of the span (edges: linear interpolation at half the nominal supply, the
serializer's threshold on its clean supply):
  tie_pp_ps         ripple run: clkout's rising edges against the fitted 640 MHz grid
                    (measure.time_error: the grid's period is the span's mean period, over whole
                    ripple and reference periods; its phase gives a zero mean), peak to peak;
  tie_rms_ps        the same, rms;
  quiet_tie_pp_ps   the run without ripple, the same measurement over the same span;
  err_pp_ps, quiet_err_pp_ps    the phase error at the mux's pins (fbk - ref), each reference
                    cycle, peak to peak; quiet_err_drift_ps: mean of the span's last 10 less its
                    first 10 (the loop in lock moves under a few tenths of a ps);
  vctl_pp_mv, quiet_vctl_pp_mv  the control voltage, peak to peak (the loop's correction);
  ripple_pp_mv      vdd at the block, peak to peak (40 mV; the run fails when vdd lies over 2 %
                    of the amplitude off the sine asked for);
  grid_offset_ppm   the fitted grid's frequency against 8 x 80 MHz;
  edges_per_ref     fewest and most output edges a reference cycle over the span (8).
The reading of "20 mV of 1 MHz ripple": 20 mV amplitude, 40 mV peak to peak, the stricter of
the two readings (the specification: where its words allow two readings, the stricter holds).
A failed simulation or measurement, a span with other than 8 edges a reference cycle, or a
ripple that is not on vdd exits non-zero.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import blocks, loop, measure, spice
from benches.blocks import log

N = blocks.N
F_REF = blocks.F_REF
T_REF = 1.0 / F_REF
T_OUT = T_REF / N
RIPPLE_HZ = 1e6            # the specification's stretch row: 1 MHz
RIPPLE_V = 0.020           # V, amplitude: 20 mV, read as the sine's amplitude (40 mV peak to peak)
SPAN_CYC = 80              # reference cycles measured: one whole ripple period (F_REF / RIPPLE_HZ)
LEAD_CYC = 20              # reference cycles from the restart cycle's end to the span: a start
                           # error and the ripple's own onset decay as (1 - beta)^k, 0.85^20 = 0.04
                           # at tt (0.89^20 = 0.10 at ss_hot)
PRESET_TARGET = 0.0        # s, the preset's first injected error
PRESET_TOL = 2e-12         # s, within this (the lead-in takes up the rest)
RIPPLE_TOL = 0.02          # vdd at the block within 2 % of RIPPLE_V of the sine asked for, or the
                           # run fails
# the whole-loop deck of the loop bench, with KLU in place of the default sparse solver: on a
# three-cycle run of that deck (tt, band 11, 0.875 V) the two gave the same clkout edges to
# 0.0000 ps, KLU in 9-18 % less wall time (three pairs of runs, machine load about 20)
SOLVER_FROM = ".options method=trap reltol=1e-4\n"
SOLVER_TO = ".options method=trap reltol=1e-4 klu\n"
VDD_FROM = "Vdd vdd 0 {vdd}\n"
VECTORS = "v(xdut.ref) v(xdut.fbk) v(clkout) v(xdut.vctl) v(vdd)"
SAVE = "wrdata supply.dat %s\n" % VECTORS
# only these vectors are kept in ngspice's memory: with every node saved, one 101-cycle run held
# 5.5 GB (tt, the first run of this bench)
KEEP = ".save %s\n.control\n" % VECTORS


def swap(text, old, new):
    """TEXT with its one line OLD replaced by NEW; SimError when OLD is not there exactly once
    (the loop bench's deck changed under this bench)."""
    if text.count(old) != 1:
        raise spice.SimError("the loop deck holds %d lines %r, expected 1"
                             % (text.count(old), old.strip()))
    return text.replace(old, new)


def supply_deck(env, band, v0, n_cyc, ripple_v):
    """The loop bench's whole-loop deck (loop.loop_deck: tv_mdll on transistors, the serializer's
    load, the 80 MHz pad source, the preset and the force flop's restart) for N_CYC reference
    cycles after the restart, vdd a RIPPLE_V sine at RIPPLE_HZ about the corner's supply from
    t = 0 (none when 0), KLU, the vectors of this bench saved alone and written to supply.dat."""
    tstop = loop.T_START + n_cyc * T_REF + 0.3 * T_REF
    deck = loop.loop_deck(env, band, v0, tstop)
    if ripple_v:
        src = ("Vdd vdd 0 sin({vdd} %gm %gmeg)\n* the supply: %g mV amplitude of %g MHz ripple\n"
               % (ripple_v * 1e3, RIPPLE_HZ / 1e6, ripple_v * 1e3, RIPPLE_HZ / 1e6))
    else:
        src = VDD_FROM + "* the supply: no ripple (the comparison run)\n"
    deck = swap(deck, VDD_FROM, src)
    deck = swap(deck, SOLVER_FROM, SOLVER_TO)
    old = [ln for ln in deck.splitlines(True) if ln.startswith("wrdata ")]
    if len(old) != 1:
        raise spice.SimError("the loop deck holds %d wrdata lines, expected 1" % len(old))
    deck = swap(deck, ".control\n", KEEP)
    return deck.replace(old[0], SAVE)


def run_supply(env, band, v0, ripple_v, folder, n_cyc):
    """One long run; returns (t, [ref, fbk, clkout, vctl, vdd])."""
    t0 = time.time()
    blocks.run(supply_deck(env, band, v0, n_cyc, ripple_v), folder, "supply")
    log("%s run, %d reference cycles: %.0f s of wall time"
        % ("ripple" if ripple_v else "quiet", n_cyc, time.time() - t0))
    return spice.read_wrdata(Path(folder) / "supply.dat", 5)


class BandRows:
    """The ring's period rows, each band measured when first asked for (blocks.band_periods on
    the ring as tv_mdll loads it), through the model's PCHIP interpolation."""

    def __init__(self, env, vgrid, folder, ring_table):
        self.env, self.vgrid, self.folder = env, list(vgrid), Path(folder)
        self.ring_table = ring_table
        self.rows, self.tables = {}, {}

    def _guess(self, band):
        # a slower band's periods are no shorter than this band's; else the chains' first guess
        slower = [b for b in self.rows if b < band]
        if slower:
            return self.rows[max(slower)]
        return list(np.linspace(blocks.FIRST_GUESS, blocks.FIRST_GUESS / 1.5, len(self.vgrid)))

    def period(self, band, v):
        if band not in self.rows:
            t0 = time.time()
            row = blocks.band_periods(self.env, band, self.vgrid,
                                      self.folder / ("band%02d" % band), self._guess(band))
            self.rows[band] = row
            self.tables[band] = self.ring_table(self.vgrid, [row])
            log("ring band %d: %s MHz at %s V (%.0f s)"
                % (band, " ".join("%.1f" % (1e-6 / p) for p in row),
                   " ".join("%.3f" % v for v in self.vgrid), time.time() - t0))
        return self.tables[band].period(0, float(v))

    def slope(self, band, v):
        self.period(band, v)
        return self.tables[band].slope(0, float(v))


def operating_point(env, folder):
    """(band, v_op, |Kt|) for 640 MHz: the ladder's taps, the search on lazily measured rows."""
    tm = blocks.model_module()
    if tm is None:
        raise spice.SimError("the model package is missing: its ring interpolation is the "
                             "search's")
    from tervane_model.ring import RingTable
    v_taps = blocks.ladder_taps(env, Path(folder) / "ladder")
    vgrid = blocks.vctl_grid(v_taps[0], v_taps[-1])
    rows = BandRows(env, vgrid, Path(folder) / "ring", RingTable)
    band, tap, f_tap = blocks.search(rows.period, v_taps, N * F_REF)
    v_op = blocks.vctl_at(rows.period, band, T_OUT, vgrid[0], vgrid[-1])
    kt = abs(rows.slope(band, v_op))
    log("640 MHz: the search picks band %d, tap %d (%.2f MHz); the free ring runs at 640 MHz at "
        "%.4f V, line gain %.3f ns/V (bands measured: %s)"
        % (band, tap, f_tap / 1e6, v_op, kt * 1e9, ", ".join(str(b) for b in sorted(rows.rows))))
    if not kt > 0:
        raise measure.MeasureError("the line gain at %.4f V in band %d is zero" % (v_op, band))
    return band, v_op, kt


def span_edges(t_out_rise, t_ref, lead=LEAD_CYC, span=SPAN_CYC, n=N, t_out=T_OUT):
    """The output rising edges of the span: from the first at or after t_ref[LEAD] + T_OUT / 2,
    N SPAN + 1 consecutive edges (N SPAN periods, both ends at the same reference and ripple
    phase); the span's reference cycles [t_ref[LEAD + j] + T_OUT / 2, ...) must each hold N edges.
    Returns (edges, counts)."""
    t_ref = measure._times(t_ref, "t_ref", lead + span + 1)
    t_o = measure._times(t_out_rise, "t_out_rise", n * span + 1)
    ref_span = t_ref[lead:lead + span + 1]
    counts = measure.edges_per_ref(t_o, ref_span, delay=t_out / 2)
    i = int(np.searchsorted(t_o, ref_span[0] + t_out / 2, side="left"))
    if i + n * span >= t_o.size:
        raise measure.MeasureError("the record ends %d output edges into a span of %d"
                                   % (t_o.size - i, n * span + 1))
    return t_o[i:i + n * span + 1], counts


def run_figures(t, vecs, vdd, ripple_v, lead=LEAD_CYC, span=SPAN_CYC):
    """The span's figures of one run (seconds and volts): dict. vdd_dev: the largest distance of
    the block's vdd from VDD + RIPPLE_V sin(2 pi RIPPLE_HZ t) over the span."""
    ref, fbk, out, vctl, vsup = vecs
    half = vdd / 2
    t_ref = measure.crossings(t, ref, half, "rise", at_least=lead + span + 2)[1:]
    t_fbk = measure.crossings(t, fbk, half, "rise")
    e = measure.pair_errors(t_ref, t_fbk, T_OUT)
    edges, counts = span_edges(measure.crossings(t, out, half, "rise"), t_ref, lead, span)
    te = measure.time_error(edges, T_OUT)
    a, b = edges[0], edges[-1]
    sel = (t >= a) & (t <= b)
    es = e[lead:lead + span]
    return {"e_all": e, "tie": te, "counts": counts,
            "tie_pp": te.pp, "tie_rms": float(np.sqrt(np.mean(te.tie ** 2))),
            "err_pp": float(es.max() - es.min()),
            "err_drift": float(np.mean(es[-10:]) - np.mean(es[:10])),
            "vctl_pp": float(vctl[sel].max() - vctl[sel].min()),
            "vdd_pp": float(vsup[sel].max() - vsup[sel].min()),
            "vdd_dev": float(np.max(np.abs(vsup[sel] - vdd
                                           - ripple_v * np.sin(2 * np.pi * RIPPLE_HZ * t[sel])))),
            "ppm": (1.0 / te.period / (N * F_REF) - 1.0) * 1e6}


def main():
    t_wall = time.time()
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    os.environ["TERVANE_BENCH"] = "supply"
    vdd = float(env["SIGNOFF_VDD"])
    band, v_op, kt = operating_point(env, folder / "op")
    t_op = time.time()
    v0, e1, _ = loop.preset(env, band, v_op, kt, PRESET_TARGET, PRESET_TOL, folder / "preset")
    t_pre = time.time()
    log("operating point %.0f s, preset %.0f s: vctl %.5f V, first injected error %.2f ps"
        % (t_op - t_wall, t_pre - t_op, v0, e1 * 1e12))
    print("preset_error_ps = %.3f" % (e1 * 1e12))
    n_cyc = LEAD_CYC + SPAN_CYC + 1
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_rip = ex.submit(run_supply, env, band, v0, RIPPLE_V, folder / "ripple", n_cyc)
        f_qui = ex.submit(run_supply, env, band, v0, 0.0, folder / "quiet", n_cyc)
        w_rip, w_qui = f_rip.result(), f_qui.result()
    rip = run_figures(*w_rip, vdd, RIPPLE_V, LEAD_CYC, SPAN_CYC)
    qui = run_figures(*w_qui, vdd, 0.0, LEAD_CYC, SPAN_CYC)
    for name, r in (("ripple", rip), ("quiet", qui)):
        log("%s run, phase error at the mux each reference cycle after the restart, ps: %s"
            % (name, " ".join("%.2f" % x for x in r["e_all"] * 1e12)))
    log("ripple run, time error of the span's output edges every 8th (one a reference cycle), "
        "ps: " + " ".join("%.2f" % x for x in rip["tie"].tie[::N] * 1e12))
    status = 0
    print("tie_pp_ps = %.3f" % (rip["tie_pp"] * 1e12))
    print("tie_rms_ps = %.3f" % (rip["tie_rms"] * 1e12))
    print("quiet_tie_pp_ps = %.3f" % (qui["tie_pp"] * 1e12))
    print("quiet_tie_rms_ps = %.3f" % (qui["tie_rms"] * 1e12))
    print("err_pp_ps = %.3f" % (rip["err_pp"] * 1e12))
    print("quiet_err_pp_ps = %.3f" % (qui["err_pp"] * 1e12))
    print("quiet_err_drift_ps = %.3f" % (qui["err_drift"] * 1e12))
    print("vctl_pp_mv = %.3f" % (rip["vctl_pp"] * 1e3))
    print("quiet_vctl_pp_mv = %.3f" % (qui["vctl_pp"] * 1e3))
    print("ripple_pp_mv = %.3f" % (rip["vdd_pp"] * 1e3))
    print("grid_offset_ppm = %.2f" % rip["ppm"])
    print("quiet_grid_offset_ppm = %.2f" % qui["ppm"])
    counts = np.concatenate([rip["counts"], qui["counts"]])
    print("edges_per_ref = %d" % counts.min())
    print("edges_per_ref = %d" % counts.max())
    if counts.min() != N or counts.max() != N:
        log("a reference cycle of the span holds other than %d output edges: not in lock" % N)
        status = 1
    for name, r in (("ripple", rip), ("quiet", qui)):
        if r["vdd_dev"] > RIPPLE_TOL * RIPPLE_V:
            log("the %s run's vdd lies %.3f mV off its source's sine (%g mV amplitude): the "
                "supply is not the one asked for" % (name, r["vdd_dev"] * 1e3,
                                                   RIPPLE_V * 1e3 if name == "ripple" else 0))
            status = 1
    log("supply bench wall time %.0f s" % (time.time() - t_wall))
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as exc:
        print("supply bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

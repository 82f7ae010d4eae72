"""The `supply` bench: the whole transistor loop in lock with 1 MHz ripple on vdd, and the
output's peak-to-peak time error against an ideal 640 MHz grid (stretch row supply_jitter).

Run by signoff (python3 -m benches.supply), every block as transistors through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST (schematic until a block is drawn). The row is bound at the typical corner
only; the bench runs at any corner. Steps:
 1. the operating point, without the loop bench's whole block measurement: tv_vcinit's taps (one
    DC run), then the architecture's search (section 2) emulated as the loop bench does it
    (blocks.search: the band by successive approximation at the ladder's middle tap, then the
    tap), on the ring as tv_mdll loads it, each band's period row measured only when the search
    asks for it (blocks.BandRows, the model's PCHIP interpolation of the row): four or five
    band runs in place of sixteen. The free ring runs at 640 MHz at v_op in that band; the line
    gain there is the row's slope;
 2. the preset (loop.preset: two-cycle runs of the whole
    transistor loop from the force flop's restart, secant on vctl) for a first injected error of
    0 ps within 2 ps. The loop settles a few ps from there (its settled error, the loop bench's
    settling run); the lead-in below takes up the difference;
 3. the span, one whole ripple period (SPAN_CYC = 80 reference cycles, 640 output periods,
    1 us), in two runs of the whole tv_mdll on transistors side by side, each from that preset,
    with RIPPLE_V of RIPPLE_HZ sine on vdd from t = 0 (every block's supply; the reference's pad
    source and the serializer's clkbuf_16 keep their own clean supplies), for the restart cycle,
    LEAD_CYC reference cycles of lead-in and half the span: the first run's sine starts at
    ONSET_CYC reference cycles into its period (ONSET_CYC x 4.5 degrees), the second's 180
    degrees on, so the second run's time t stands at the first's ripple and reference phase of
    t + SPAN_CYC / 2 reference periods (half a ripple period, a whole number of reference
    periods). Joined so, the two halves are the span of one run of LEAD_CYC + SPAN_CYC cycles,
    each half after its own lead-in of LEAD_CYC cycles with the ripple on.
    The lead-in's criterion: the loop's state at a half's start stands off the one run's (the
    forced response's steady state) by no more than the lead-in of 20 cycles from an onset at
    phase 0 left: 0.505 mV of vctl at tt for the second half (seam_vctl_mv) and -0.225 mV for
    the first (read off its waveforms), in the baseline run of this bench on commit e5ce577. A
    start disturbance D decays as (1 - beta)^k (0.85 a cycle at tt). Started at phase 0 the
    forced response of vctl (28.4 mV amplitude, lagging the ripple) stood 11.3 and 11.8 mV off
    the vctl at the first injected edge; that run's settled span put the crossing 22.5 degrees
    (5 reference cycles) on, so started at ONSET_CYC = 5 the halves start about 0.4 and 1.1 mV
    off (a sine fitted to the settled span of the run with LEAD_CYC = 8, commit dacc1c7), and 8
    cycles leave what 20 left: seam_vctl_mv 0.446 against 0.505, wrap_vctl_mv 0.162 against
    -0.225, seam_edge_ps -0.040 against -0.063, grid_offset_ppm -0.13 against 0.12 (tt, each
    bench run by `signoff sim`). Held each run: the bench fails when seam_vctl_mv or wrap_vctl_mv
    (the second and the first half's residue) lies past LEAD_RESIDUE_V; grid_offset_ppm (the first half's in time: 1 ppm is 1 ps
    over the span). The two take 1 + 8 + 40 cycles each, side by side; one run would take
    1 + 8 + 80 one after another (design notes, "CI time").
Figures, of the span (edges: linear interpolation at half the nominal supply, the serializer's
threshold on its clean supply):
  tie_pp_ps         clkout's rising edges of the joined span against the fitted 640 MHz grid
                    (measure.time_error: the grid's period is the span's mean period, over whole
                    ripple and reference periods; its phase gives a zero mean), peak to peak;
  tie_rms_ps        the same, rms;
  err_pp_ps         the phase error at the mux's pins (fbk - ref), each reference cycle of the
                    span, peak to peak;
  vctl_pp_mv        the control voltage over the span, peak to peak (the loop's correction);
  ripple_pp_mv      vdd at the block over the span, peak to peak (40 mV; the run fails when vdd
                    lies over 2 % of the amplitude off the sine asked for);
  seam_vctl_mv      vctl at the second half's start less vctl at the first half's end: the
                    join's check (the lead-in's residue; zero for one unbroken run);
  seam_edge_ps      the edge at the join as the first half reads it less as the second does
                    (seam_errors): the same check in time;
  wrap_vctl_mv      vctl at the first half's start less vctl at the second half's end, one
                    ripple period on at the same ripple and reference phase (vctl_seams): the
                    first half's lead-in residue (in time it is grid_offset_ppm);
  grid_offset_ppm   the fitted grid's frequency against 8 x 80 MHz;
  edges_per_ref     fewest and most output edges a reference cycle over the span (8).
The reading of "20 mV of 1 MHz ripple": 20 mV amplitude, 40 mV peak to peak, the stricter of
the two readings (the specification: where its words allow two readings, the stricter holds).
No run without ripple is made here (the loop in lock without ripple is the loop bench's lock
run). A failed simulation or measurement, a span with other than 8 edges a reference cycle, or
a ripple that is not on vdd exits non-zero.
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
HALVES = 2                 # runs side by side, each a part of the span (180 degrees apart)
ONSET_CYC = 5              # the first run's sine starts this many reference cycles into its
                           # period (22.5 degrees): there the forced response of vctl passes
                           # the preset's vctl (tt), so the ripple's onset starts no transient
LEAD_CYC = 8               # reference cycles from the restart cycle's end to a run's part of the
                           # span: the start's residue decays as (1 - beta)^k, 0.85^8 = 0.27 at
                           # tt, of 0.4-1.1 mV of vctl (docstring, step 3)
LEAD_RESIDUE_V = 0.505e-3  # V, the lead-in's criterion held every run: no join or wrap of vctl
                           # (seam_vctl_mv, wrap_vctl_mv) further off than the 20-cycle lead-in
                           # from phase 0 left (0.505 mV at tt, e5ce577's run; docstring, step 3;
                           # tt's figure, the row's one corner: at another corner it may fail)
PRESET_TARGET = 0.0        # s, the preset's first injected error
PRESET_TOL = 2e-12         # s, within this (the lead-in takes up the rest)
RIPPLE_TOL = 0.02          # vdd at the block within 2 % of RIPPLE_V of the sine asked for, or the
                           # run fails
VDD_FROM = "Vdd vdd 0 {vdd}\n"
VECTORS = "v(xdut.ref) v(xdut.fbk) v(clkout) v(xdut.vctl) v(vdd)"
SAVE = "wrdata supply.dat %s\n" % VECTORS
# only these vectors are kept in ngspice's memory: with every node saved, one 101-cycle run held
# 5.5 GB (tt, the first run of this bench)
KEEP = ".save %s\n" % VECTORS
# ngspice's default reltol (1e-3) in the ripple runs, where the loop bench's runs take 1e-4 for
# its sub-picosecond figures (lock residual, spo): this bench's are read to about 1 ps (tie_pp_ps)
# and 0.5 mV (vctl_pp_mv). At tt against 1e-4: tie_pp_ps 218.266 -> 218.242, seam_vctl_mv 0.446 ->
# 0.439, wrap_vctl_mv 0.162 -> 0.156; 12.9 % fewer Newton iterations (a 2.2-cycle loop deck).
# The time step is the loop deck's, T_out / 200. The preset's runs stay the loop bench's deck.
SUPPLY_OPTIONS = ".options method=trap\n"


def swap(text, old, new):
    """TEXT with its one line OLD replaced by NEW; SimError when OLD is not there exactly once
    (the loop bench's deck changed under this bench)."""
    if text.count(old) != 1:
        raise spice.SimError("the loop deck holds %d lines %r, expected 1"
                             % (text.count(old), old.strip()))
    return text.replace(old, new)


def supply_deck(env, band, v0, n_cyc, ripple_v, phase_deg=0.0):
    """The loop bench's whole-loop deck (loop.loop_deck: tv_mdll on transistors, the serializer's
    load, the 80 MHz pad source, the preset and the force flop's restart) for N_CYC reference
    cycles after the restart, vdd a RIPPLE_V sine at RIPPLE_HZ about the corner's supply from
    t = 0 starting at PHASE_DEG (none when RIPPLE_V is 0), the vectors of this bench saved alone
    and written to supply.dat, at ngspice's default reltol (SUPPLY_OPTIONS; the runner adds KLU,
    as to every transient deck)."""
    tstop = loop.T_START + n_cyc * T_REF + 0.3 * T_REF
    deck = loop.loop_deck(env, band, v0, tstop)
    if ripple_v:
        src = ("Vdd vdd 0 sin({vdd} %gm %gmeg 0 0 %g)\n* the supply: %g mV amplitude of %g MHz "
               "ripple, from phase %g degrees\n"
               % (ripple_v * 1e3, RIPPLE_HZ / 1e6, phase_deg, ripple_v * 1e3, RIPPLE_HZ / 1e6,
                  phase_deg))
    else:
        src = VDD_FROM + "* the supply: no ripple\n"
    deck = swap(deck, VDD_FROM, src)
    old = [ln for ln in deck.splitlines(True) if ln.startswith("wrdata ")]
    if len(old) != 1:
        raise spice.SimError("the loop deck holds %d wrdata lines, expected 1" % len(old))
    deck = swap(deck, ".save %s\n" % loop.LOOP_VECTORS, KEEP)
    deck = swap(deck, loop.LOOP_OPTIONS, SUPPLY_OPTIONS)
    return deck.replace(old[0], SAVE)


def run_supply(env, band, v0, ripple_v, folder, n_cyc, phase_deg=0.0):
    """One long run; returns (t, [ref, fbk, clkout, vctl, vdd])."""
    t0 = time.time()
    blocks.run(supply_deck(env, band, v0, n_cyc, ripple_v, phase_deg), folder, "supply")
    log("ripple run from %g degrees, %d reference cycles: %.0f s of wall time"
        % (phase_deg, n_cyc, time.time() - t0))
    return spice.read_wrdata(Path(folder) / "supply.dat", 5)


def operating_point(env, folder):
    """(band, v_op, |Kt|) for 640 MHz: the ladder's taps, the search on lazily measured rows."""
    if blocks.model_module() is None:
        raise spice.SimError("the model package is missing: its ring interpolation is the "
                             "search's")
    v_taps = blocks.ladder_taps(env, Path(folder) / "ladder")
    vgrid = blocks.vctl_grid(v_taps[0], v_taps[-1])
    rows = blocks.BandRows(env, vgrid, Path(folder) / "ring")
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


def part_figures(t, vecs, vdd, ripple_v, phase_deg, lead, span):
    """One run's part of the span (seconds and volts): dict of its output edges (span_edges: N
    SPAN + 1, both ends), counts, the errors at the mux's pins each reference cycle of the part,
    vctl at the part's first and last reference edge and its extremes over the part, vdd's
    extremes, and vdd_dev, the largest distance of the block's vdd from VDD + RIPPLE_V sin(2 pi
    RIPPLE_HZ t + PHASE_DEG) over the part."""
    ref, fbk, out, vctl, vsup = vecs
    half = vdd / 2
    t_ref = measure.crossings(t, ref, half, "rise", at_least=lead + span + 2)[1:]
    t_fbk = measure.crossings(t, fbk, half, "rise")
    e = measure.pair_errors(t_ref, t_fbk, T_OUT)
    edges, counts = span_edges(measure.crossings(t, out, half, "rise"), t_ref, lead, span)
    sel = (t >= edges[0]) & (t <= edges[-1])
    wave = vdd + ripple_v * np.sin(2 * np.pi * RIPPLE_HZ * t[sel] + np.radians(phase_deg))
    return {"edges": edges, "counts": counts, "e": np.asarray(e[lead:lead + span], dtype=float),
            "e_all": np.asarray(e, dtype=float),
            "vctl_start": float(np.interp(t_ref[lead], t, vctl)),
            "vctl_end": float(np.interp(t_ref[lead + span], t, vctl)),
            "vctl_min": float(vctl[sel].min()), "vctl_max": float(vctl[sel].max()),
            "vdd_min": float(vsup[sel].min()), "vdd_max": float(vsup[sel].max()),
            "vdd_dev": float(np.max(np.abs(vsup[sel] - wave)))}


def joined_edges(parts_edges, part_cycles, t_ref_period=T_REF):
    """The span's edges from its parts: part k's edges (span_edges of that run, both ends) moved
    by k PART_CYCLES reference periods onto the first run's time, each part's last edge dropped
    but the last part's (it is the next part's first edge, at the same ripple and reference
    phase). Raises MeasureError when a part's first edge does not follow the one before it by
    about an output period."""
    out = []
    n = len(parts_edges)
    for k, edges in enumerate(parts_edges):
        moved = np.asarray(edges, dtype=float) + k * part_cycles * t_ref_period
        if out and not 0.5 * T_OUT < moved[0] - out[-1][-1] < 1.5 * T_OUT:
            raise measure.MeasureError("part %d's first edge lies %.4g s after part %d's last kept "
                                       "edge, not about one output period" % (k, moved[0] - out[-1][-1], k - 1))
        out.append(moved if k == n - 1 else moved[:-1])
    return np.concatenate(out)


def seam_errors(parts_edges, part_cycles, t_ref_period=T_REF):
    """At each join, the first run's last edge less the next run's first edge moved onto the
    first run's time: the same edge of the one run, read from two runs (s). Zero when the second
    run's lead-in has brought it to the one run's state; the join's own check, in time."""
    return [float(parts_edges[k - 1][-1] + (k - 1) * part_cycles * t_ref_period
                  - (parts_edges[k][0] + k * part_cycles * t_ref_period))
            for k in range(1, len(parts_edges))]


def onset_phases(onset=ONSET_CYC, halves=HALVES, span=SPAN_CYC):
    """Each run's starting phase of the sine on vdd (degrees): the first ONSET reference cycles
    into the ripple's period of SPAN reference cycles, each next one 360 / HALVES on."""
    return [360.0 * (onset / span + k / halves) for k in range(halves)]


def vctl_seams(starts, ends):
    """vctl at each part's start less vctl at the part before's end (the joins: the later
    part's lead-in residue), and vctl at the first part's start less vctl at the last part's
    end, one ripple period on at the same ripple and reference phase (the wrap: the first
    part's lead-in residue). STARTS, ENDS: each part's vctl at its first and last reference
    edge (V). Returns (joins, wrap)."""
    starts = [float(x) for x in starts]
    ends = [float(x) for x in ends]
    if len(starts) != len(ends) or len(starts) < 2:
        raise measure.MeasureError("%d starts and %d ends of vctl: two parts or more, as many "
                                   "of each" % (len(starts), len(ends)))
    if not np.all(np.isfinite(starts + ends)):
        raise measure.MeasureError("vctl at a part's start or end is not a number")
    joins = [starts[k] - ends[k - 1] for k in range(1, len(starts))]
    return joins, starts[0] - ends[-1]


def lead_in_settled(joins, wrap, bound=LEAD_RESIDUE_V):
    """The lead-in's criterion: every join and the wrap of vctl (V) within BOUND of zero.
    Returns the list of (name, value) that are not; a value that is not a number is not."""
    named = [("seam_vctl_mv %d" % (k + 1), d) for k, d in enumerate(joins)] + [("wrap_vctl_mv", wrap)]
    return [(n, d) for n, d in named if not (np.isfinite(d) and abs(d) <= bound)]


def main():
    t_wall = time.time()
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    os.environ["TERVANE_BENCH"] = "supply"
    vdd = float(env["SIGNOFF_VDD"])
    band, v_op, kt = operating_point(env, folder / "op")
    t_op = time.time()
    v0, e1, pts = loop.preset(env, band, v_op - (PRESET_TARGET / N) / kt, kt, PRESET_TARGET,
                              PRESET_TOL, folder / "preset")
    t_pre = time.time()
    log("operating point %.0f s, preset %.0f s (%d runs): vctl %.5f V, first injected error "
        "%.2f ps" % (t_op - t_wall, t_pre - t_op, len(pts), v0, e1 * 1e12))
    print("preset_error_ps = %.3f" % (e1 * 1e12))
    print("preset_runs = %d" % len(pts))
    part = SPAN_CYC // HALVES
    n_cyc = LEAD_CYC + part + 1
    phases = onset_phases()
    with ThreadPoolExecutor(max_workers=HALVES) as ex:
        futs = [ex.submit(run_supply, env, band, v0, RIPPLE_V, folder / ("ripple%d" % k), n_cyc, ph)
                for k, ph in enumerate(phases)]
        waves = [f.result() for f in futs]
    parts = [part_figures(*w, vdd, RIPPLE_V, ph, LEAD_CYC, part) for w, ph in zip(waves, phases)]
    for k, (ph, r) in enumerate(zip(phases, parts)):
        log("run %d (ripple from %g degrees), phase error at the mux each reference cycle after "
            "the restart, ps: %s" % (k, ph, " ".join("%.2f" % x for x in r["e_all"] * 1e12)))
    edges = joined_edges([r["edges"] for r in parts], part)
    te = measure.time_error(edges, T_OUT)
    log("time error of the span's output edges every 8th (one a reference cycle), ps: "
        + " ".join("%.2f" % x for x in te.tie[::N] * 1e12))
    e = np.concatenate([r["e"] for r in parts])
    counts = np.concatenate([r["counts"] for r in parts])
    status = 0
    print("tie_pp_ps = %.3f" % (te.pp * 1e12))
    print("tie_rms_ps = %.3f" % (float(np.sqrt(np.mean(te.tie ** 2))) * 1e12))
    print("err_pp_ps = %.3f" % ((e.max() - e.min()) * 1e12))
    print("vctl_pp_mv = %.3f" % ((max(r["vctl_max"] for r in parts)
                                  - min(r["vctl_min"] for r in parts)) * 1e3))
    print("ripple_pp_mv = %.3f" % ((max(r["vdd_max"] for r in parts)
                                    - min(r["vdd_min"] for r in parts)) * 1e3))
    joins, wrap = vctl_seams([r["vctl_start"] for r in parts], [r["vctl_end"] for r in parts])
    for d in joins:
        print("seam_vctl_mv = %.3f" % (d * 1e3))
    print("wrap_vctl_mv = %.3f" % (wrap * 1e3))
    for d in seam_errors([r["edges"] for r in parts], part):
        print("seam_edge_ps = %.3f" % (d * 1e12))
    print("grid_offset_ppm = %.2f" % ((1.0 / te.period / (N * F_REF) - 1.0) * 1e6))
    print("edges_per_ref = %d" % counts.min())
    print("edges_per_ref = %d" % counts.max())
    for name, d in lead_in_settled(joins, wrap):
        log("%s = %.3f mV: the lead-in left more of the ripple's onset than its criterion, %.3f mV "
            "(the span is not the settled one)" % (name, d * 1e3, LEAD_RESIDUE_V * 1e3))
        status = 1
    if counts.min() != N or counts.max() != N:
        log("a reference cycle of the span holds other than %d output edges: not in lock" % N)
        status = 1
    for k, r in enumerate(parts):
        if r["vdd_dev"] > RIPPLE_TOL * RIPPLE_V:
            log("run %d's vdd lies %.3f mV off its source's sine (%g mV amplitude): the supply is "
                "not the one asked for" % (k, r["vdd_dev"] * 1e3, RIPPLE_V * 1e3))
            status = 1
    log("supply bench wall time %.0f s" % (time.time() - t_wall))
    return status


if __name__ == "__main__":
    try:
        code = main()
        if code:
            # every non-zero exit says so in one line, as an exception's does below
            print("supply bench failed: a check in the lines above did not hold")
        sys.exit(code)
    except (spice.SimError, measure.MeasureError) as exc:
        print("supply bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

"""The power of each block of the ring, on transistors, at one corner: a part of the `modes`
bench (benches/modes.py), which runs it from its own band and vctl beside its mode cases and
prints its figures (measure_power). One ngspice transient through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST of the ring as spice/tv_mdll.spice wires it, the pump side
left out: tv_refbuf fed an 80 MHz reference (a pulse source with 100 ps edges behind 300 ohm),
tv_mux, tv_line, tv_div8, tv_lockwin, tv_outbuf into the serializer's input (a kit
sky130_fd_sc_hd__clkbuf_16 on its own supply and 50 fF of wire, as the loop and modes benches),
and the top level's divider-reset gate. The instance lines and wire loads are read from tv_mdll;
the PFD, pump, bias, loop capacitor and ladder are not in the deck: vctl is held by a source, and
the PFD's inputs are the modes bench's capacitor estimates (5 fF on ref_pd and fb_pd, 8 fF on
win). Controls (bias_en, inj_en high; align, bypass low) come from sources behind 300 ohm.

Each block's vdd pin is on a supply net of its own, fed from the one vdd source through a 0 V
source that senses its current, so a block's figure is what its own supply pin draws: the
charge of the nodes it drives (its loads in the ring included) and its crowbar and leakage. The
serializer's buffer is the chip's and is not counted.

Band and control voltage: the modes bench's (benches.modes.set_up_ring: the band nearest 640
MHz at 0.85 V by binary search, then vctl by secant steps until the free ring's 8th rising edge
lands within 2 ps of the next reference edge), set up once for both. The run starts with the force flop
preset: the reference's first rise restarts ring and divider, injection on from the first window.
The average is taken from the first rising crossing of clkout after the second reference period
over N_MEAS whole output periods (two reference periods), both ends interpolated crossings.

Figures: power_line_mw, power_mux_mw, power_div_mw, power_lockwin_mw, power_outbuf_mw,
power_refbuf_mw, power_sum_mw (their sum), power_rstgate_mw (the top level's reset gate, static
in lock), and power_f_out_mhz, power_edges_min, power_edges_max (output rising edges a reference
period over the averaging window), power_lock_error_max_ps. The modes bench fails when the run or
a measurement fails, or when the ring does not run at 8 edges a reference period.
"""
import time
from pathlib import Path

import numpy as np

from benches import blocks, measure, spice
from benches.measure import MeasureError

N = 8
F_REF = 80e6
T_REF = 1.0 / F_REF
T_OUT = T_REF / N
T0 = 2e-9                  # the reference's first rise (ramp start): releases the preset force flop
EDGE = 100e-12             # the reference's edges, 0-100 %
R_SRC = 300                # source impedance of the reference and of every control
TMAX = T_OUT / 200         # largest time step (7.8 ps at 640 MHz; the loop and modes benches')
MEAS_FROM = T0 + 2 * T_REF  # averaging starts at clkout's first rise after this (two windows in)
N_MEAS = 2 * N             # output periods averaged: two whole reference periods
TSTOP = MEAS_FROM + (N_MEAS + 1.5) * T_OUT   # the averaging window starts at most one output
#                            period after MEAS_FROM (clkout lags by the line and buffer) and ends
#                            N_MEAS periods later, at T0 + 4.125 T_REF at the latest; the run
#                            goes on half a period past that (T0 + 4.19 T_REF; at tt, fc26bcd's
#                            bench, the window ended at T0 + 4.03 T_REF). The reference's rise at
#                            T0 + 4 T_REF, which closes the last counted cycle, lies inside.
F_TOL = 0.002              # the averaged output frequency within 0.2 % of N f_ref (in lock the
#                            mean period over whole reference periods is T_REF / N exactly)

# tv_mdll's cells in this deck, each with the name of its figure; the top level's own devices
# (the divider-reset gate) are metered as 'rstgate'. A cell of tv_mdll known to neither list
# stops the bench, so no block is left unmetered.
BLOCKS = {"tv_line": "line", "tv_mux": "mux", "tv_div8": "div", "tv_lockwin": "lockwin",
          "tv_outbuf": "outbuf", "tv_refbuf": "refbuf"}
LEFT_OUT = ("tv_pfdcp", "tv_pfd", "tv_pump", "tv_pump_opamp", "tv_bias", "tv_loopcap", "tv_vcinit")
SUMMED = ("line", "mux", "div", "lockwin", "outbuf", "refbuf")
METERS = SUMMED + ("rstgate",)


def log(msg):
    """Plain text for the bench log (never in 'name = number' form)."""
    print(msg.replace("=", ":"), flush=True)


# ---- measurements ------------------------------------------------------------------------------

def whole_periods(t_rise, t_from, n):
    """(t0, t1): the first rising crossing at or after T_FROM and the N-th after it, from the
    interpolated rising crossings T_RISE of the output. So [t0, t1] spans N whole output
    periods, each end on a crossing. Fewer than N + 1 crossings from T_FROM on raise
    MeasureError."""
    t = measure._times(t_rise, "t_rise", 2)
    t_from = measure._scalar(t_from, "t_from")
    n = measure._count(n, "n", 1)
    after = t[t >= t_from]
    if after.size < n + 1:
        raise MeasureError("%d rising crossings from %.6g s on, need %d for %d whole periods"
                           % (after.size, t_from, n + 1, n))
    return float(after[0]), float(after[n])


def block_powers(t, currents, vdd, t0, t1):
    """{block: mean power in W over [T0, T1]} from each block's sensed supply current (a 0 V
    source in series with the block's vdd pin, positive into the block: measure.mean_power with
    delivering_sign +1). CURRENTS: {block: vector on T}; an empty dict, a missing or garbled
    vector raise MeasureError."""
    if not currents:
        raise MeasureError("no supply currents")
    return {name: measure.mean_power(t, i, vdd, t0, t1, delivering_sign=1)
            for name, i in currents.items()}


# ---- the deck ----------------------------------------------------------------------------------

def cell_ports(env, cells):
    """{cell: ports} of each cell in CELLS from signoff's netlist; SimError if one is missing or
    has no vdd port."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    out = {}
    for c in cells:
        ports, _ = blocks.subckt(text, c)
        if "vdd" not in ports:
            raise spice.SimError("%s has no vdd port (ports %s)" % (c, " ".join(ports)))
        out[c] = ports
    return out


def ring_parts(env, mdll_text=None):
    """tv_mdll's ring, each vdd pin on its block's own supply net: (instance lines, wire lines,
    mux instance name, nets used, tv_mdll's ports). SimError for a cell the bench does not know, a cell signoff
    does not supply, or a ring without its nets."""
    ports, insts, caps = blocks.mdll_parts(mdll_text)
    unknown = sorted(set(x[1] for x in insts if x[1].lower().startswith("tv_")
                         and x[1] not in BLOCKS and x[1] not in LEFT_OUT))
    if unknown:
        raise spice.SimError("tv_mdll holds cells the power run does not meter: %s"
                             % ", ".join(unknown))
    keep = [x for x in insts if x[1] not in LEFT_OUT]
    missing = sorted(set(BLOCKS) - set(x[1] for x in keep))
    if missing:
        raise spice.SimError("tv_mdll holds no %s" % ", ".join(missing))
    blocks.require_cells(env, [x[1] for x in keep])
    pmap = cell_ports(env, sorted(set(x[1] for x in keep if x[1] in BLOCKS)))
    lines, used = [], set()
    for name, cell, nets, line in keep:
        if cell in BLOCKS:
            p = pmap[cell]
            if len(p) != len(nets):
                raise spice.SimError("%s: %d nets for %d ports of %s" % (name, len(nets), len(p), cell))
            nets = ["vdd_" + BLOCKS[cell] if port == "vdd" else net for port, net in zip(p, nets)]
            lines.append("%s %s %s" % (name, " ".join(nets), cell))
        else:
            # a device of the top level itself (the reset gate): its vdd nets on the gate's meter
            tok = line.split()
            if "vdd" in tok[1:]:
                tok = [tok[0]] + ["vdd_rstgate" if x == "vdd" else x for x in tok[1:]]
            lines.append(" ".join(tok))
            nets = [x for x in tok[1:-1] if "=" not in x]
        used.update(nets)
    for need in ("ref", "fbk", "lin", "vctl", "clkout", "rstd", "win"):
        if need not in used:
            raise spice.SimError("tv_mdll's ring holds no net %s" % need)
    mux = [x[0] for x in keep if x[1] == "tv_mux"]
    if len(mux) != 1:
        raise spice.SimError("tv_mdll holds %d tv_mux instances, expected 1" % len(mux))
    wires = [c[1] for c in caps if all(n in used or n in ("vss", "0", "vdd") for n in c[0])]
    return lines, wires, mux[0], used, ports


def deck(env, band, v0, tstop=TSTOP, mdll_text=None):
    """The ring at BAND with vctl held at V0, every block on its own sensed supply: (deck text,
    the columns it writes)."""
    lines, wires, mux, used, ports = ring_parts(env, mdll_text)
    statics = {"bias_en": 1, "inj_en": 1, "align": 0, "bypass": 0}
    for k in range(4):
        statics["b%d" % k] = (band >> k) & 1
    ctl = []
    for p, level in statics.items():
        if p in used:
            ctl.append("V_%s s_%s vss %s\nR_%s s_%s %s %d"
                       % (p, p, "{vdd}" if level else "0", p, p, p, R_SRC))
    loads = {"div": "10f", "q0": "5f", "q1": "5f", "q2": "5f", "q3": "5f", "early": "5f",
             "late": "5f", "ref_pd": "5f", "fb_pd": "5f"}
    caps = ["C_%s %s vss %s" % (p, p, c) for p, c in loads.items() if p in used]
    # win's load beyond the ring: the PFD's win devices and wire (the modes bench's estimate)
    caps.append("C_win_pfd win vss 8f")
    meters = "\n".join("Vm_%s vdd vdd_%s 0" % (m, m) for m in METERS)
    cols = ["v(ref)", "v(fbk)", "v(clkout)"] + ["i(Vm_%s)" % m for m in METERS]
    return """* Tervane power run (modes bench): corner {corner}, band {band}, vctl {v0:.5f} V
{pre}.include {kit}
.options method=trap
* the operating point: at ff_cold plain Newton does not converge in the default 100
* iterations (nor in 3000); with 1000 a try, dynamic gmin stepping finishes where it failed
* and true gmin or source stepping then took 3500-7100 iterations, 2.5-4.7 s a run
.options itl1=1000
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* each block's supply pin on its own net, its current sensed by a 0 V source
{meters}
* vctl held by a source (the pump side left out)
Vctl vctl vss {v0:.6f}
* the reference: 80 MHz, 100 ps edges behind {rsrc} ohm (a pad driver)
Vrs refs vss pulse(0 {{vdd}} {t0:g}n {edge:g}p {edge:g}p {th:g}p {tref:g}n)
Rrs refs refin {rsrc}
* the logic's static controls: bias on, injection on, no align, no bypass, band {band}
{ctl}
{serializer}
* tv_mdll's ring, its wire loads, and the loads of its outputs to the PFD and the logic
{insts}
{wires}
{caps}
.ic v({mux}.frc)={{vdd}}
.tran 5p {tstop:g}n 0 {tmax:g}p
.control
run
wrdata power.dat {cols}
.endc
.end
""".format(serializer=blocks.SERIALIZER_LOAD, corner=env["SIGNOFF_CORNER"], band=band, v0=v0, pre=spice.preamble(env),
           kit=blocks.KIT_HD, meters=meters, rsrc=R_SRC, t0=T0 * 1e9, edge=EDGE * 1e12,
           th=T_REF / 2 * 1e12 - EDGE * 1e12, tref=T_REF * 1e9, ctl="\n".join(ctl),
           insts="\n".join(lines), wires="\n".join(wires), caps="\n".join(caps), mux=mux,
           tstop=tstop * 1e9, tmax=TMAX * 1e12, cols=" ".join(cols)), cols


def measure_power(env, folder, band, v0):
    """The power run at BAND with vctl held at V0 (the modes bench's band and vctl) in FOLDER:
    [(figure, text)] in print order. Raises SimError or MeasureError when the run or a
    measurement fails, or when the ring does not run at 8 edges a reference period."""
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(folder)
    text, cols = deck(env, band, v0)
    t_sim = time.time()
    spice.run(text, folder, "power")
    t, vecs = spice.read_wrdata(folder / "power.dat", len(cols))
    log("power run: %.0f s" % (time.time() - t_sim))
    w = dict(zip(cols, vecs))
    out = []

    half = vdd / 2
    out_r = measure.crossings(t, w["v(clkout)"], half, "rise", N_MEAS + 1)
    t0, t1 = whole_periods(out_r, MEAS_FROM, N_MEAS)
    f_out = N_MEAS / (t1 - t0)
    out.append(("power_f_out_mhz", "%.3f" % (f_out * 1e-6)))
    if abs(f_out * T_OUT - 1) > F_TOL:
        raise spice.SimError("the ring runs at %.2f MHz over the power run's averaging window, "
                             "not %.0f MHz" % (f_out * 1e-6, 1e-6 / T_OUT))
    ref_r = measure.crossings(t, w["v(ref)"], half, "rise", 4)
    fbk_r = measure.crossings(t, w["v(fbk)"], half, "rise", N_MEAS)
    refs = ref_r[(ref_r > t0 - T_REF) & (ref_r < t1 + T_REF)]
    counts = measure.edges_per_ref(out_r, refs, delay=T_OUT / 4)
    inside = refs[(refs >= t0) & (refs <= t1)]
    e = measure.pair_errors(inside, fbk_r, T_OUT)
    out.append(("power_edges_min", "%d" % counts.min()))
    out.append(("power_edges_max", "%d" % counts.max()))
    out.append(("power_lock_error_max_ps", "%.3f" % (np.max(np.abs(e)) * 1e12)))
    if counts.min() != N or counts.max() != N:
        raise spice.SimError("the power run: %d-%d output edges a reference period, not %d" % (
            counts.min(), counts.max(), N))

    p = block_powers(t, {m: w["i(Vm_%s)" % m] for m in METERS}, vdd, t0, t1)
    for m in SUMMED:
        out.append(("power_%s_mw" % m, "%.4f" % (p[m] * 1e3)))
    out.append(("power_sum_mw", "%.4f" % (sum(p[m] for m in SUMMED) * 1e3)))
    out.append(("power_rstgate_mw", "%.6f" % (p["rstgate"] * 1e3)))
    log("power: averaged over %d output periods, %.4f-%.4f ns" % (N_MEAS, t0 * 1e9, t1 * 1e9))
    return out

"""The loop's settling run: PFD, pump, bias, loop capacitor, ladder and the mux's PFD gates on
transistors, the ring and the divider behavioural, fitted to their benches at the corner.

The specification's sign-off section: where the closed loop on transistors would take over 30
minutes a corner to settle (the whole tv_mdll deck runs about a minute a reference cycle, and
5 / beta is 30-55 cycles), two runs serve in its place: this settling run, and ten reference
cycles on transistors alone started in lock (benches/loop.py). Each figure names its run.

The behavioural ring and divider (architecture, section 1):
- the ring's output period T(vctl) in the loop's band is the period table that the block
  measurements take at this corner (benches/blocks.py, the ring as tv_mdll loads it), through
  the model's interpolation, sampled every VSTEP volts into a pwl() of vctl;
- injection: the reference's rising edge k (at t_k) restarts the ring so that fbk's next rising
  edges come at t_k + d + j T, j = 1..8, with d the injected edge's path (the window bench's
  ref->out less fbk->out); the 8th is the edge the PFD compares with reference edge k + 1;
- the phase since the last injection, in ring periods, is ph = (t - t_k - d) / T(vctl) from the
  switch time t_k + SWITCH_FRAC T on (the previous cycle's 8th edge has come by then, and ph's
  step there, from 8 + (SWITCH_FRAC T - e) / T to (SWITCH_FRAC T - d) / T, leaves fbk and win
  unchanged); fbk = vdd/2 (1 + tanh(K sin 2 pi ph)) rises at whole ph; win is high from
  ph = 8 - open_frac to the switch and from it to ph = close_frac, the window's measured opening
  and closing at this frequency (window bench);
- T is taken at the present vctl for the whole cycle: the pump acts within ~0.3 ns of the
  reference edge, when ph has run less than (e - d) / T of a period, so the error of rescaling
  that part is under (e - d) dT / T, below 0.05 ps for the 50 ps step.
The mux (its PFD gates, select and force flop), the PFD, the pump with its op-amp and bias, the
loop capacitor and the disabled ladder are tv_mdll's own instances with its wire loads.
"""
import math
from pathlib import Path

import numpy as np

from benches import blocks, measure, spice

N = blocks.N
T_REF = 1.0 / blocks.F_REF
T_OUT = T_REF / N
T_START = 2e-9             # first reference rising edge (the reference starts low)
REF_EDGE = 50e-12          # the ideal reference's 0-100 % edge: it crosses vdd/2 at +25 ps
SWITCH_FRAC = 0.14         # ph's switch to the new cycle, T after the reference edge: later than
                           # the latest 8th edge (e < SWITCH_FRAC T - MARGIN_FRAC T: 140 ps at
                           # 640 MHz) and before the window's closing (>= 0.2 T, window bench)
MARGIN_FRAC = 0.05         # of T: fbk and win saturated on both sides of the switch
K_FBK = 11.0               # fbk's tanh(K sin) edge: 10-90 % in 2.2 / (2 pi K) = 0.032 T
                           # (50 ps at 640 MHz, the line's output inverter into its loads)
W_WIN = 0.015              # win's tanh edge width, periods: 10-90 % in 0.033 T
VSTEP = 0.002              # V, pwl step of T(vctl): linear between PCHIP samples is within
                           # 0.002 ps a period of the curve over the band's range
V_SPAN = 0.25              # V either side of the preset sampled into the pwl
TMAX_DIV = 200            # largest time step T_out / 200, as the transistor loop (7.8 ps at 640 MHz;
                          # at T_out / 50 the first six errors moved by up to 0.15 ps, tt)
KEEP_CELLS = ("tv_mux", "tv_pfdcp", "tv_bias", "tv_loopcap")   # tv_pfdcp: the drawn PFD and pump


def period_pwl(period_fn, v_lo, v_hi, step=VSTEP):
    """'pwl(v(vctl), v1, T1, ...)' for an ngspice B-source: PERIOD_FN sampled every STEP volts
    over [V_LO, V_HI] (both ends included). Raises MeasureError on a non-positive or non-finite
    period or an empty range."""
    if not (math.isfinite(v_lo) and math.isfinite(v_hi)) or not v_hi > v_lo:
        raise measure.MeasureError("empty control-voltage range %r..%r" % (v_lo, v_hi))
    n = int(math.ceil((v_hi - v_lo) / step - 1e-9)) + 1
    vs = np.linspace(v_lo, v_hi, n)
    ts = np.array([period_fn(v) for v in vs], dtype=float)
    if not np.all(np.isfinite(ts)) or np.any(ts <= 0):
        raise measure.MeasureError("the ring's period is not positive over %.3f..%.3f V"
                                   % (v_lo, v_hi))
    return "pwl(v(vctl), %s)" % ", ".join("%.5f, %.6e" % (v, t) for v, t in zip(vs, ts))


def check_errors(e, t_out):
    """MeasureError if an error E (s) lies where the behavioural ring's switch can't hold it:
    the 8th edge must come before the switch by MARGIN_FRAC T, and no earlier than the window's
    opening can catch (half a period)."""
    e = measure._array(e, "errors")
    hi = (SWITCH_FRAC - MARGIN_FRAC) * t_out
    bad = e[(e > hi) | (e < -0.5 * t_out)]
    if bad.size:
        raise measure.MeasureError("error %.1f ps outside the behavioural ring's reach "
                                   "(-%.0f..%.0f ps)" % (bad[0] * 1e12, 0.5 * t_out * 1e12,
                                                         hi * 1e12))


def correction_sign_ok(e, e_null):
    """True when the loop corrects in the right sense over the run E (s): the error's distance
    from E_NULL shrinks from the first cycle to the last, and each cycle's step e[k+1] - e[k]
    that is larger than 0.5 ps points towards the null. E needs at least 3 cycles."""
    e = measure._array(e, "errors", 3)
    d = e - float(e_null)
    if not abs(d[-1]) < abs(d[0]):
        return False
    step = np.diff(e)
    big = np.abs(step) > 0.5e-12
    return bool(np.all(np.sign(step[big]) == -np.sign(d[:-1][big])))


def settle_deck(env, band, v0, n_cyc, period_fn, d, open_frac, close_frac):
    """The settling run's deck: N_CYC reference cycles from vctl = V0 (band BAND)."""
    ports, insts, caps = blocks.mdll_parts()
    keep = [x for x in insts if x[1] in KEEP_CELLS]
    if sorted(set(x[1] for x in keep)) != sorted(KEEP_CELLS):
        raise spice.SimError("tv_mdll lacks one of %s" % ", ".join(KEEP_CELLS))
    mux = [x for x in keep if x[1] == "tv_mux"]
    if len(mux) != 1:
        raise spice.SimError("tv_mdll holds %d tv_mux instances, expected 1" % len(mux))
    blocks.require_cells(env, [x[1] for x in keep])
    used = set(n for x in keep for n in x[2])
    for need in ("ref", "fbk", "win", "vctl"):
        if need not in used:
            raise spice.SimError("the settling run's cells hold no net %s" % need)
    driven = {"ref", "fbk", "win"}
    # tv_mdll's nets that the kept cells drive into cells left out: their loads in the loop
    ring_loads = {"lin": "6f", "frcb": "4f"}
    statics = {"bias_en": "vdd", "cp_en": "vdd", "vc_en": "0", "align": "0", "bypass": "0"}
    for k in range(4):
        statics["b%d" % k] = "vdd" if (band >> k) & 1 else "0"
    statics.update(blocks.ladder_selects(0))    # tv_vcinit is left out; its selects at code 0
    lines = []
    for n_ in sorted(used):
        if n_ in ("vdd", "vss") or n_ in driven:
            continue
        if n_ in statics:
            lines.append("V_%s %s vss {%s}" % (n_, n_, "vdd" if statics[n_] == "vdd" else "0"))
        elif n_ in ring_loads:
            lines.append("C_%s %s vss %s" % (n_, n_, ring_loads[n_]))
    wires = [c[1] for c in caps if all(x in used or x in ("vss", "0", "vdd") for x in c[0])]
    t_cross = T_START + REF_EDGE / 2
    v_lo = max(v0 - V_SPAN, blocks.VCTL_LO - 0.1)
    v_hi = v0 + V_SPAN
    tstop = T_START + n_cyc * T_REF + 0.3 * T_REF
    sw = SWITCH_FRAC * T_OUT
    return """* Tervane settling run at {corner}: band {band}, vctl preset {v0:.5f} V; ring and
* divider behavioural (benches/settle.py), the rest tv_mdll's transistors
{pre}.options method=trap reltol=1e-4
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* the reference at the mux's input: ideal, 50 ps edges, crossing vdd/2 at {tc_ns:.4f} ns + k T_ref
Vref ref vss pulse(0 {{vdd}} {t0}n {edge}p {edge}p {th}p {tref}n)
{statics}
* the behavioural ring and divider: the phase since the last injection, in periods of the band
* at the present vctl (the period inside the phase's expression, not a node of its own: as a node
* its Newton iterate ran off to 1e283 at a window's close at ff_cold, 'out of range for ^')
Bph ph vss V = (time - ({tc:.6e} + floor((time - {tc:.6e} - {sw:.6e}) / {tref_s:.6e}) * {tref_s:.6e}) - ({d:.6e})) / {pwl}
Bfbk fbk vss V = {{vdd}} / 2 * (1 + tanh({k} * sin(2 * pi * v(ph))))
Bwin win vss V = {{vdd}} * (0.5 * (1 + tanh((v(ph) - {n} + {wo:.5f}) / {w})) + 0.5 * (1 - tanh((v(ph) - {wc:.5f}) / {w})))
* tv_mdll's cells around vctl and their wire loads
{insts}
{wires}
.ic v(vctl)={v0:.5f} v({mux}.frc)=0
* only the vectors read back are kept (every node's: 27 % more memory, the same rows; tt)
.save v(ref) v(fbk) v(win) v(vctl)
.tran 1p {tstop}n 0 {tmax}p
.control
run
wrdata settle.dat v(ref) v(fbk) v(win) v(vctl)
.endc
.end
""".format(corner=env["SIGNOFF_CORNER"], band=band, v0=v0, pre=spice.preamble(env),
           tc=t_cross, tc_ns=t_cross * 1e9, t0="%g" % (T_START * 1e9),
           edge="%g" % (REF_EDGE * 1e12), th="%g" % (T_REF / 2 * 1e12 - REF_EDGE * 1e12),
           tref="%g" % (T_REF * 1e9), tref_s=T_REF, statics="\n".join(lines),
           pwl=period_pwl(period_fn, v_lo, v_hi), sw=sw, d=d, n=N, k=K_FBK, wo=open_frac,
           wc=close_frac, w=W_WIN, insts="\n".join(x[3] for x in keep), wires="\n".join(wires),
           mux=mux[0][0], tstop="%g" % (tstop * 1e9), tmax="%g" % (T_OUT / TMAX_DIV * 1e12))


def errors(t, ref, fbk, vdd):
    """The error at each reference edge after the first (fbk's 8th rising edge less the
    reference's, s; positive = ring late), as the loop bench reads the transistor run."""
    half = vdd / 2
    t_ref = measure.crossings(t, ref, half, "rise", at_least=3)
    t_fbk = measure.crossings(t, fbk, half, "rise")
    return np.asarray(measure.pair_errors(t_ref, t_fbk, T_OUT), dtype=float), t_ref


def run_settle(env, p, band, v0, n_cyc, folder):
    """The settling run from vctl V0 for N_CYC reference cycles on the model's parameters P.
    Returns (e, t_ref, t, vctl): the errors at every reference edge (the first compares the
    preset ring with the first reference edge) and vctl's waveform."""
    import time
    from benches.blocks import model_module
    tm = model_module()
    if tm is None:
        raise spice.SimError("the settling run needs the model package (the ring's table)")
    open_frac, close_frac = p.window_fracs(1.0 / tm.ring_period(p, band, v0))
    deck = settle_deck(env, band, v0, n_cyc, lambda v: tm.ring_period(p, band, v),
                       p.inject_path, open_frac, close_frac)
    t_sim = time.time()
    # KLU, as every transient deck (spice.with_solver). It had stopped this deck ("timestep too
    # small" at the behavioural ring's nodes, 1.7-2.4 ns in, ss_hot) once the drawn block
    # carried its discharge follower, with the ring's period then a node of its own; with the
    # period inside the phase's expression it ran through: ss_hot, the loop bench's own deck of
    # 70 cycles, the settled error, drift and residual within 0.0001 ps of the default solver's,
    # 16 % less CPU beside it; tt, 52 cycles, within 0.005 ps; ff_cold, 52 cycles on the tt
    # ring's table, through (design notes, "CI time")
    blocks.run(deck, folder, "settle")
    blocks.log("settling run, %d reference cycles: %.0f s of wall time"
               % (n_cyc, time.time() - t_sim))
    t, vecs = spice.read_wrdata(Path(folder) / "settle.dat", 4)
    e, t_ref = errors(t, vecs[0], vecs[1], float(env["SIGNOFF_VDD"]))
    check_errors(e, T_OUT)
    return e, t_ref, t, vecs[3]

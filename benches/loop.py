"""The `loop` bench: Tervane's whole transistor loop at one corner, from a preset state.

Run by signoff once a corner (python3 -m benches.loop). Steps, each an ngspice run at this corner
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
 1. the ring (line closed through the mux): pick the band as the search would (binary search
    at mid control voltage), then the control voltage v_lock for N f_ref, and the line gain
    Kt = dT/dvctl per output period there;
 2. the pump (with its bias) at v_lock: I_up and I_dn;
 3. the loop capacitor: C by a 1 MHz AC run;
 4. the PFD and pump together, pulsed at three skews: the charge a unit of phase error really
    delivers (G) and the skew where it nulls (e_ss);
 5. the whole tv_mdll on transistors, started in align (force flop preset, divider in reset)
    with vctl preset so that the ring's 8th edge is 50 ps late every cycle until the pump corrects
    it (only the pump can): Newton steps from v_lock - (50 ps / N) / |Kt| on the same deck with
    injection off, whose last two points also give the line gain in place, Kt_loop; then
    beta = N G |Kt_loop| / C, the loop gain per reference cycle (architecture, section 1, with G
    in place of Icp); the loop runs N_CYC reference cycles;
 6. measurements (benches/measure.py) and the first-order sampled model
    e[k+1] - e_ss = (1 - beta) (e[k] - e_ss), from the transistors' first error, compared with them.
Figures are printed as 'name = number'; everything else is plain text. Any failed simulation or
measurement exits non-zero.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import measure, spice
from benches.line import ring_frequency, ring_period_slope

N = 8                      # multiply ratio
F_REF = 80e6               # reference, Hz
T_REF = 1.0 / F_REF
T_OUT = T_REF / N
STEP_PS = 50.0             # the preset phase error, ps (specification: 50 ps)
N_CYC = 42                 # reference cycles simulated (the specification's rows use the last 10)
T_START = 2e-9             # first reference rising edge: releases the force flop and the divider
VC_MID = 0.85              # middle of the 0.4-1.3 V control range
ROOT = Path(__file__).resolve().parent.parent
KIT_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def log(msg):
    """Plain text for the bench log (never in 'name = number' form)."""
    print(msg.replace("=", ":"), flush=True)


def pick_band(env, folder):
    """Binary search of the 4-bit band at VC_MID, as the logic's search does; returns the band
    whose frequency at VC_MID is nearest N f_ref, and the table of trials."""
    target = N * F_REF
    lo, hi, tried = 0, 15, {}
    while lo <= hi:
        b = (lo + hi) // 2
        tried[b] = ring_frequency(env, b, VC_MID, folder / ("band%d" % b))
        if tried[b] < target:
            lo = b + 1
        else:
            hi = b - 1
    band = min(tried, key=lambda b: abs(tried[b] - target))
    return band, tried


def find_vlock(env, band, folder):
    """Newton steps on T(vctl) for T = T_OUT, from VC_MID; returns (v_lock, T, dT/dv)."""
    v = VC_MID
    for k in range(4):
        t, slope = ring_period_slope(env, band, v, folder / ("vl%d" % k))
        if slope >= 0:
            raise spice.SimError("line gain has the wrong sign at band %d, %.3f V: dT/dv = %.3g s/V"
                                 % (band, v, slope))
        if abs(t - T_OUT) < 0.05e-12 * N:
            return v, t, slope
        v = v + (T_OUT - t) / slope
        if not 0.35 <= v <= 1.35:
            raise spice.SimError("no control voltage in 0.4-1.3 V gives %.0f MHz in band %d (step to %.3f V)"
                                 % (N * F_REF / 1e6, band, v))
    return v, t, slope


def pump_currents(env, vctl, folder):
    """I_up and I_dn of the pump with its bias at vctl (DC operating point)."""
    deck = """* pump currents at vctl = {v:.4f} V
{pre}
.options method=trap
Vdd vdd 0 {{vdd}}
* UP on (upb low, dn low)
xb1 vdd 0 vdd ibcp1 ibop1 tv_bias
xp1 vdd 0 0 0 vdd ibcp1 ibop1 vc1 tv_pump
Vc1 vc1 0 {v:.5f}
* DN on (upb high, dn high)
xb2 vdd 0 vdd ibcp2 ibop2 tv_bias
xp2 vdd 0 vdd vdd vdd ibcp2 ibop2 vc2 tv_pump
Vc2 vc2 0 {v:.5f}
.control
op
echo "iup_a $&i(Vc1)"
echo "idn_a $&i(Vc2)"
.endc
.end
""".format(v=vctl, pre=spice.preamble(env))
    out = spice.run(deck, folder, "pump_op")
    vals = {}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in ("iup_a", "idn_a"):
            vals[parts[0]] = float(parts[1])
    if len(vals) != 2:
        raise spice.SimError("pump operating point gave no currents; see %s" % folder)
    # ngspice: a source's current is positive flowing into its + node from the circuit.
    # UP pushes current into vc1, which flows into Vc1's + terminal: positive.
    i_up, i_dn = vals["iup_a"], -vals["idn_a"]
    if i_up <= 0 or i_dn <= 0:
        raise spice.SimError("pump currents have the wrong sign: up %.3g A, dn %.3g A" % (i_up, i_dn))
    return i_up, i_dn


PD_SKEWS_PS = (-60.0, 0.0, 60.0)   # reference edge before (+) or after (-) the feedback edge
PD_CYCLES = 5                      # reference periods a run; the last 3 are averaged


def pd_pump_charge(env, vctl, cap, folder):
    """The phase detector and pump together, as the loop uses them: tv_pfd driving tv_pump (with
    tv_bias) into tv_loopcap at vctl, the PFD's inputs and window from 300 ohm sources with 50 ps
    edges, once a reference period. For each skew x (ref_pd preceding fb_pd by x) the change of
    vctl per period, averaged over the last 3 of PD_CYCLES, gives the charge a period Q(x) = C dv.
    Returns (gain, offset): the least-squares slope dQ/dx (A: the pump current that a picosecond
    of phase error really delivers, turn-on and charge sharing included) and the skew at which
    Q = 0 (s: the static error the pump and PFD alone would hold)."""
    q = []
    for x in PD_SKEWS_PS:
        t_ref = 2000.0 - x / 2.0              # ps into each period: x > 0, reference first
        t_fb = 2000.0 + x / 2.0
        deck = """* PFD and pump, reference preceding by {x:g} ps, vctl {v:.4f} V
{pre}
.options method=trap
Vdd vdd 0 {{vdd}}
xb vdd 0 vdd ibcp ibop tv_bias
xpfd vdd 0 rpd fpd win upb dn tv_pfd
xp vdd 0 upb dn vdd ibcp ibop vctl tv_pump
xc vctl 0 tv_loopcap
Cwup upb 0 4f
Cwdn dn 0 4f
* the window: opens 150 ps before the later edge's nominal time, closes 500 ps after
Vw ws 0 pulse(0 {{vdd}} 1850p 50p 50p 600p {tref}p)
Rw ws win 300
Vr rs 0 pulse(0 {{vdd}} {tr}p 50p 50p 400p {tref}p)
Rr rs rpd 300
Vf fs 0 pulse(0 {{vdd}} {tf}p 50p 50p 400p {tref}p)
Rf fs fpd 300
.ic v(vctl)={v:.5f}
.tran 1p {tstop}p 0 5p
.control
run
meas tran va find v(vctl) at={ta}p
meas tran vb find v(vctl) at={tb}p
echo "dvcyc_v $&vb $&va"
.endc
.end
""".format(x=x, v=vctl, pre=spice.preamble(env), tref=T_REF * 1e12, tr=t_ref, tf=t_fb,
           tstop=PD_CYCLES * T_REF * 1e12, ta=(PD_CYCLES - 3) * T_REF * 1e12 + 1500,
           tb=PD_CYCLES * T_REF * 1e12 - 1)
        out = spice.run(deck, folder / ("x%+d" % int(x)), "pdpump")
        vals = None
        for line in out.splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[0] == "dvcyc_v":
                vals = float(parts[1]), float(parts[2])
        if vals is None:
            raise spice.SimError("PFD and pump run gave no vctl values; see %s" % folder)
        q.append(cap * (vals[0] - vals[1]) / 3.0)
    x = np.array(PD_SKEWS_PS) * 1e-12
    gain, q0 = np.polyfit(x, np.array(q), 1)
    if gain <= 0:
        raise spice.SimError("PFD and pump charge falls as the reference precedes: gain %.3g A" % gain)
    return float(gain), float(-q0 / gain)


def loop_capacitance(env, folder):
    """The loop capacitor's value from a 1 MHz AC run: C = |Im I| / (2 pi f V)."""
    deck = """* loop capacitor
{pre}
Vc vctl 0 dc 0.85 ac 1
xc vctl 0 tv_loopcap
.control
ac lin 1 1e6 1e6
let cap = abs(imag(i(Vc)))/(2*pi*1e6)
echo "cap_f $&cap"
.endc
.end
""".format(pre=spice.preamble(env))
    out = spice.run(deck, folder, "loopcap")
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == "cap_f":
            c = float(parts[1])
            if not 0.1e-12 < c < 100e-12:
                raise spice.SimError("loop capacitance out of any sense: %.3g F" % c)
            return c
    raise spice.SimError("loop capacitor run gave no value; see %s" % folder)


def loop_deck(env, band, v0, tstop, inject=True):
    """The whole MDLL on transistors, with the serializer load and a real reference source.
    inject=False holds inj_en low: no window, so the ring runs free from the align restart."""
    bits = ["vdd" if (band >> k) & 1 else "0" for k in range(4)]
    return """* Tervane loop at {corner}: band {band}, vctl preset {v0:.4f} V
{pre}
.include {root}/spice/tv_mdll.spice
.include {kit}
.options method=trap reltol=1e-4
Vdd vdd 0 {{vdd}}
* the reference: an 80 MHz source with 100 ps edges behind 300 ohms (a pad driver), and its own supply
Vsrc refsrc 0 pulse(0 {{vdd}} {t0} 100p 100p {th} {tref})
Rsrc refsrc refin 300
* the serializer's clock input: a kit clkbuf_16 on its own supply, plus 50 fF of wire
Vser vser 0 {{vdd}}
xser clkout 0 0 vser vser serck sky130_fd_sc_hd__clkbuf_16
Cser serck 0 20f
Cwout clkout 0 50f
* the logic's inputs on the divided clock and state
Cdiv div 0 10f
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
* static controls: bias on, band {band}, ladder off, pump on, injection {inj_word}, no align request
xdut vdd 0 refin clkout vdd {b0} {b1} {b2} {b3} 0 0 0 0 0 0 0 vdd {inj} 0 div q0 q1 q2 q3 tv_mdll
* preset: vctl, and the force flop set (line held on the reference, divider in reset)
.ic v(xdut.vctl)={v0:.5f} v(xdut.xmux.frc)={{vdd}}
.tran 1p {tstop} 0 {tmax}
.control
run
wrdata loop.dat v(xdut.ref) v(xdut.fbk) v(clkout) v(xdut.win) v(xdut.vctl) i(Vdd) v(xdut.upb) v(xdut.dn)
.endc
.end
""".format(corner=env["SIGNOFF_CORNER"], band=band, v0=v0, pre=spice.preamble(env), root=ROOT,
           kit=KIT_HD, t0="%gn" % (T_START * 1e9), th="%gp" % (T_REF / 2 * 1e12 - 100),
           tref="%gn" % (T_REF * 1e9), b0=bits[0], b1=bits[1], b2=bits[2], b3=bits[3],
           tstop="%gn" % (tstop * 1e9), tmax="%gp" % (T_OUT / 200 * 1e12),
           inj="vdd" if inject else "0", inj_word="on" if inject else "off")


def free_first_error(env, band, v0, folder):
    """The first error the loop would see from the preset: the whole MDLL deck with injection
    off, restarted by the reference edge from the force flop; the ring's 8th rising edge at fbk
    against the next reference edge (positive = the ring late)."""
    tstop = T_START + T_REF + 0.4 * T_REF
    spice.run(loop_deck(env, band, v0, tstop, inject=False), folder, "free")
    t, vecs = spice.read_wrdata(folder / "loop.dat", 8)
    ref, fbk = vecs[0], vecs[1]
    t_ref = measure.crossings(t, ref, float(env["SIGNOFF_VDD"]) / 2, "rise", at_least=2)
    t_fbk = measure.crossings(t, fbk, float(env["SIGNOFF_VDD"]) / 2, "rise")
    return float(measure.pair_errors(t_ref[1:2], t_fbk, T_OUT)[0])


def model_errors(e0, e_ss, beta, n):
    """First-order sampled loop: e[k] = e_ss + (1 - beta)^k (e0 - e_ss)."""
    k = np.arange(n)
    return e_ss + (1.0 - beta) ** k * (e0 - e_ss)


def main():
    t_wall = time.time()
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"]) / "loop"
    vdd = float(env["SIGNOFF_VDD"])

    band, tried = pick_band(env, folder / "ring")
    log("band search at %.2f V: %s -> band %d" % (
        VC_MID, ", ".join("b%d %.1f MHz" % (b, f / 1e6) for b, f in sorted(tried.items())), band))
    v_lock, t_lock, dtdv = find_vlock(env, band, folder / "ring")
    kt = abs(dtdv)
    log("v_lock %.4f V, T %.2f ps, Kt %.3f ns/V per output period" % (v_lock, t_lock * 1e12, kt * 1e9))
    i_up, i_dn = pump_currents(env, v_lock, folder / "pump")
    icp = 0.5 * (i_up + i_dn)
    cap = loop_capacitance(env, folder / "cap")
    gain, e_ss = pd_pump_charge(env, v_lock, cap, folder / "pdpump")
    beta_dc = N * icp * kt / cap
    beta_pred = N * gain * kt / cap
    log("Icp up %.2f uA, dn %.2f uA; C %.3f pF; beta from DC Icp %.4f" % (
        i_up * 1e6, i_dn * 1e6, cap * 1e12, beta_dc))
    log("PFD and pump: %.2f uA a unit of phase error (%.0f %% of Icp), null at %.2f ps; beta with the ring bench's gain %.4f" % (
        gain * 1e6, 100 * gain / icp, e_ss * 1e12, beta_pred))
    print("pd_gain_ua = %.3f" % (gain * 1e6))
    print("pd_null_ps = %.3f" % (e_ss * 1e12))
    print("kt_ns_per_v = %.4f" % (kt * 1e9))
    print("icp_ua = %.3f" % (icp * 1e6))
    print("cap_pf = %.4f" % (cap * 1e12))
    print("band = %d" % band)
    print("vlock_v = %.4f" % v_lock)

    # preset: the ring slow by STEP_PS over N periods -> reference first -> UP. The ring bench's
    # v_lock sets the first guess; Newton steps on the loop's own deck with injection off (its
    # loads, its restart) set the preset so that the first error is STEP_PS.
    v0 = v_lock - (STEP_PS * 1e-12 / N) / kt
    pts = []
    for k in range(3):
        e_free = free_first_error(env, band, v0, folder / ("free%d" % k))
        pts.append((v0, e_free))
        log("preset %.5f V: first error with injection off %.2f ps" % (v0, e_free * 1e12))
        if abs(e_free * 1e12 - STEP_PS) < 2.0:
            break
        v0 = v0 + (e_free - STEP_PS * 1e-12) / (N * kt)
    else:
        raise spice.SimError("no preset within 2 ps of a %.0f ps first error after 3 steps" % STEP_PS)
    if len(pts) < 2:
        pts.append((v0 - 0.005, free_first_error(env, band, v0 - 0.005, folder / "free_kt")))
    # the line gain in its place in the loop (its real loads), from the last two presets
    (va, ea), (vb, eb) = pts[-2], pts[-1]
    kt_loop = abs((eb - ea) / (vb - va)) / N
    if not 0.2 < kt_loop / kt < 5:
        raise spice.SimError("line gain in the loop %.3g s/V against %.3g s/V on the ring bench"
                             % (kt_loop, kt))
    beta_pred = N * gain * kt_loop / cap
    log("line gain in the loop %.3f ns/V (ring bench %.3f); beta from the blocks %.4f" % (
        kt_loop * 1e9, kt * 1e9, beta_pred))
    print("kt_loop_ns_per_v = %.4f" % (kt_loop * 1e9))
    print("beta_blocks = %.4f" % beta_pred)
    print("preset_error_ps = %.3f" % (e_free * 1e12))
    print("vpreset_v = %.5f" % v0)
    tstop = T_START + N_CYC * T_REF + 0.3 * T_REF
    t_sim = time.time()
    spice.run(loop_deck(env, band, v0, tstop), folder / "mdll", "mdll")
    log("transistor loop: %.0f s of wall time" % (time.time() - t_sim))
    t, (ref, fbk, out, win, vctl, idd, upb, dn) = spice.read_wrdata(folder / "mdll" / "loop.dat", 8)

    half = vdd / 2
    t_ref = measure.crossings(t, ref, half, "rise")
    t_fbk = measure.crossings(t, fbk, half, "rise")
    t_out_r = measure.crossings(t, out, half, "rise")
    t_out_f = measure.crossings(t, out, half, "fall")
    t_win_r = measure.crossings(t, win, half, "rise")
    t_win_f = measure.crossings(t, win, half, "fall")
    # the first reference edge releases the align; windows begin at the second
    t_ref = t_ref[1:]
    e = np.asarray(measure.pair_errors(t_ref, t_fbk, T_OUT), dtype=float)
    e_ps = np.asarray(e) * 1e12
    log("errors per reference cycle, ps: " + " ".join("%.2f" % x for x in e_ps))

    print("first_error_ps = %.3f" % e_ps[0])
    print("lock_residual_ps = %.4f" % (measure.residual_pp(e, last=10) * 1e12))
    # clkout follows fbk (the line inverts, the output buffer does not): the injected edge leaves
    # the line as fbk's falling edge, and the rising-edge period it shortens ends about one output
    # period after the reference edge. Cycle bounds half a period after the reference edges keep
    # them away from the counted edges.
    counts = measure.edges_per_ref(t_out_r, t_ref, delay=T_OUT / 2)
    fewest, most = measure.edge_count_extremes(counts, last=10)
    print("edges_per_ref = %d" % fewest)
    print("edges_per_ref = %d" % most)
    spo = measure.injected_period_error(t_out_r, t_ref, n=N, delay=T_OUT / 2)[-10:]
    spo_mean = float(np.mean(spo))
    print("spo_ps = %.3f" % abs(spo_mean * 1e12))
    log("static offset sign: injected cycle %s by %.3f ps" % (
        "short" if spo_mean < 0 else "long", abs(spo_mean) * 1e12))
    t_a, t_b = t_ref[-11], t_ref[-1]
    sel = (t_out_r >= t_a + T_OUT / 2) & (t_out_r < t_b + T_OUT / 2)
    print("spur_dbc = %.2f" % measure.spur_dbc(t_out_r[sel], F_REF))
    p = measure.mean_power(t, idd, vdd, t_a, t_b)
    print("power_mw = %.4f" % (p * 1e3))
    # measured loop gain: the first cycles' decay toward the error the run settles to (its last 10)
    beta_meas = measure.loop_beta(e, e_ss=measure.mean_last(e, last=10))
    print("beta = %.4f" % beta_meas)
    if not 0.0 < beta_meas < 1.0:
        # design review R1: a loop gain outside (0, 1) is a wrong sense or an unstable loop
        log("measured loop gain %.4f lies outside 0..1: the loop's sense or gain is wrong" % beta_meas)
        return 1
    wo, wc = measure.window_edges(t_win_r, t_win_f, t_fbk, T_OUT)
    print("win_open_frac = %.4f" % float(np.mean(wo[-10:])))
    print("win_close_frac = %.4f" % float(np.mean(wc[-10:])))
    d_worst, d_min, d_max = measure.duty(t_out_r[t_out_r > t_a], t_out_f[t_out_f > t_a])
    print("duty_min_pct = %.3f" % (d_min * 100))
    print("duty_max_pct = %.3f" % (d_max * 100))

    # The first-order model, all from the block runs: the loop gain from the PFD-and-pump charge
    # per unit of phase error, the line gain in place and C, settling to the PFD-and-pump null. A
    # pump that does nothing fails twice before this: its block gain is not positive
    # (pd_pump_charge raises) and the transistors' measured beta is not above zero.
    e_mod = model_errors(float(e[0]), e_ss, beta_pred, len(e))
    diff = np.max(np.abs(e_mod - np.asarray(e))) * 1e12
    print("model_error_pct = %.3f" % (100.0 * diff / STEP_PS))
    log("model (first-order, beta and null from the block runs) vs transistors, ps: "
        + " ".join("%.2f/%.2f" % (a * 1e12, b) for a, b in zip(e_mod, e_ps)))
    log("loop bench wall time %.0f s" % (time.time() - t_wall))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as exc:
        print("loop bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

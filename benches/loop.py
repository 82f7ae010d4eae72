"""The `loop` bench: Tervane's whole transistor loop at one corner, from a preset state, against
the edge-by-edge model.

Run by signoff once a corner (python3 -m benches.loop), every block as transistors through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (schematic until a block is drawn). Steps:
 1. the block measurements of benches/blocks.py, as the model bench makes them (ring period
    table, pump, leakage, loop capacitor, PFD and pump gain and null, ladder, window and
    injection path, bias start-up), the model's parameters file params.json in $SIGNOFF_DIR, and
    the search's band and control voltage for 640 MHz on the model's ring;
 2. the preset: the whole tv_mdll deck with injection off, restarted from the force flop, run
    for one reference cycle; steps on vctl (the first from the table's line gain, then secant)
    until the ring's 8th rising edge at fbk comes STEP_PS late against the reference (only the
    pump can remove that error); the last two points give the line gain in place;
 3. the whole tv_mdll on transistors from that preset (force flop set, vctl preset, injection
    and pump on), run until settled (design review T7): 1 + 5 / beta reference cycles from the
    blocks' loop gain, at least MIN_CYC, at most MAX_CYC, in one run; if then neither 5 / beta
    cycles of the measured loop gain have passed nor has the error moved under DRIFT_PS over the
    last 10 cycles, the run fails (figures printed, exit non-zero);
 4. the measurements of benches/measure.py (residual, edges per reference cycle, static offset,
    spur, power, loop gain, window, duty) and the model's track() from the same preset state
    (the same first error), compared cycle by cycle: model_error_pct.
The loop bench also prints the model's loop-gain figures on its parameters (bandwidth_mhz,
beta_min, beta_max: rows of the model bench, printed here for the record); it does not run the
cold starts or the jitter estimate, which are the model bench's alone. Figures are printed as 'name = number'; everything else is plain text. A failed simulation
or measurement, or a loop gain outside 0..1, exits non-zero; without the model package the
transistor figures are printed and model_error_pct is not, and the bench exits non-zero.
"""
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import blocks, measure, spice
from benches.blocks import log
from benches.model import print_block_figures, run_model

N = blocks.N
F_REF = blocks.F_REF
T_REF = 1.0 / F_REF
T_OUT = T_REF / N
STEP_PS = 50.0             # the preset phase error, ps (specification: 50 ps)
MIN_CYC = 30               # reference cycles of the run at least
MAX_CYC = 160              # and at most: an unsettled run there fails (T7)
DRIFT_PS = 0.2             # settled: the error moves less than this over the last 10 cycles
T_START = 2e-9             # first reference rising edge: releases the force flop and the divider
KIT_HD = blocks.KIT_HD


def mdll_instance(band, inject=True, mdll_text=None):
    """The tv_mdll instance, its ports connected by name: bias on, band BAND, ladder off, pump
    on, injection on (or off), no align request, no bypass; the outputs to their loads."""
    ports, _, _ = blocks.mdll_parts(mdll_text)
    conn = {"vdd": "vdd", "vss": "0", "refin": "refin", "clkout": "clkout", "bias_en": "vdd",
            "vc_en": "0", "cp_en": "vdd", "inj_en": "vdd" if inject else "0", "align": "0",
            "bypass": "0", "div": "div", "early": "early", "late": "late"}
    for k in range(4):
        conn["b%d" % k] = "vdd" if (band >> k) & 1 else "0"
    for k in range(6):
        conn["t%d" % k] = "0"
    for k in range(4):
        conn["q%d" % k] = "q%d" % k
    return blocks.instance("xdut", "tv_mdll", ports, conn), ports


def loop_deck(env, band, v0, tstop, inject=True):
    """The whole MDLL on transistors, with the serializer load and a real reference source.
    inject=False holds inj_en low: no window, so the ring runs free from the align restart."""
    _, insts, _ = blocks.mdll_parts()
    blocks.require_cells(env, [x[1] for x in insts])
    mux = [x[0] for x in insts if x[1] == "tv_mux"]
    if len(mux) != 1:
        raise spice.SimError("tv_mdll holds %d tv_mux instances, expected 1" % len(mux))
    inst, ports = mdll_instance(band, inject)
    loads = "\n".join("C_%s %s 0 %s" % (p, p, "10f" if p == "div" else "5f")
                      for p in ("div", "q0", "q1", "q2", "q3", "early", "late") if p in ports)
    return """* Tervane loop at {corner}: band {band}, vctl preset {v0:.4f} V
{pre}.include {root}/spice/tv_mdll.spice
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
* the logic's inputs: divided clock, state, lock-window flags
{loads}
* static controls: bias on, band {band}, ladder off, pump on, injection {inj_word}, no align, no bypass
{inst}
* preset: vctl, and the force flop set (line held on the reference, divider in reset)
.ic v(xdut.vctl)={v0:.5f} v(xdut.{mux}.frc)={{vdd}}
.tran 1p {tstop} 0 {tmax}
.control
run
wrdata loop.dat v(xdut.ref) v(xdut.fbk) v(clkout) v(xdut.win) v(xdut.vctl) i(Vdd) v(xdut.upb) v(xdut.dn)
.endc
.end
""".format(corner=env["SIGNOFF_CORNER"], band=band, v0=v0, pre=spice.preamble(env),
           root=blocks.ROOT, kit=KIT_HD, t0="%gn" % (T_START * 1e9),
           th="%gp" % (T_REF / 2 * 1e12 - 100), tref="%gn" % (T_REF * 1e9), loads=loads,
           inst=inst, mux=mux[0], tstop="%gn" % (tstop * 1e9),
           tmax="%gp" % (T_OUT / 200 * 1e12), inj_word="on" if inject else "off")


def free_first_error(env, band, v0, folder):
    """The first error the loop would see from the preset: the whole MDLL deck with injection
    off, restarted by the reference edge from the force flop; the ring's 8th rising edge at fbk
    against the next reference edge (positive = the ring late)."""
    tstop = T_START + T_REF + 0.4 * T_REF
    blocks.run(loop_deck(env, band, v0, tstop, inject=False), folder, "free")
    t, vecs = spice.read_wrdata(Path(folder) / "loop.dat", 8)
    ref, fbk = vecs[0], vecs[1]
    half = float(env["SIGNOFF_VDD"]) / 2
    t_ref = measure.crossings(t, ref, half, "rise", at_least=2)
    t_fbk = measure.crossings(t, fbk, half, "rise")
    return float(measure.pair_errors(t_ref[1:2], t_fbk, T_OUT)[0])


def preset(env, band, v_guess, kt, folder, tries=4):
    """Steps on vctl until the first error with injection off is STEP_PS (within 2 ps, at most
    TRIES runs): the first from the table's line gain KT, the later ones secant steps through
    the last two points; returns (v0, e_free, kt_loop) with kt_loop the line gain in place from
    the last two points (a further run 5 mV off when one step sufficed)."""
    v0 = v_guess - (STEP_PS * 1e-12 / N) / kt
    pts = []
    for k in range(tries):
        e_free = free_first_error(env, band, v0, Path(folder) / ("free%d" % k))
        pts.append((v0, e_free))
        log("preset %.5f V: first error with injection off %.2f ps" % (v0, e_free * 1e12))
        if abs(e_free * 1e12 - STEP_PS) < 2.0:
            break
        slope = N * kt                                  # d(error)/d(vctl) is -N |Kt|
        if len(pts) >= 2:
            (va, ea), (vb, eb) = pts[-2], pts[-1]
            if vb != va and (eb - ea) / (vb - va) < 0:
                slope = -(eb - ea) / (vb - va)
        v0 = v0 + (e_free - STEP_PS * 1e-12) / slope
    else:
        raise spice.SimError("no preset within 2 ps of a %.0f ps first error after %d runs"
                             % (STEP_PS, tries))
    if len(pts) < 2:
        pts.append((v0 - 0.005, free_first_error(env, band, v0 - 0.005, Path(folder) / "free_kt")))
    (va, ea), (vb, eb) = pts[-2], pts[-1]
    kt_loop = abs((eb - ea) / (vb - va)) / N
    if not 0.2 < kt_loop / kt < 5:
        raise spice.SimError("line gain in the loop %.3g s/V against %.3g s/V from the table"
                             % (kt_loop, kt))
    return v0, e_free, kt_loop


def settled(e, beta_meas):
    """(settled, drift): the error's move over the last 10 cycles, e[-1] - e[-11], and whether
    the run counts as settled (T7): at least 5 / beta cycles past the first, or |drift| under
    DRIFT_PS."""
    e = np.asarray(e, dtype=float)
    if e.size < 11:
        raise measure.MeasureError("%d cycles: the drift needs 11" % e.size)
    drift = float(e[-1] - e[-11])
    enough = 0 < beta_meas < 1 and (e.size - 1) >= 5.0 / beta_meas
    return bool(enough or abs(drift) < DRIFT_PS * 1e-12), drift


def run_loop(env, band, v0, n_cyc, folder):
    """The transistor loop for N_CYC reference cycles; returns its waveforms."""
    tstop = T_START + n_cyc * T_REF + 0.3 * T_REF
    t_sim = time.time()
    blocks.run(loop_deck(env, band, v0, tstop), folder, "mdll")
    log("transistor loop, %d reference cycles: %.0f s of wall time" % (n_cyc, time.time() - t_sim))
    return spice.read_wrdata(Path(folder) / "loop.dat", 8)


def main():
    t_wall = time.time()
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    os.environ["TERVANE_BENCH"] = "loop"
    params, info = blocks.measure_blocks(env, folder / "blocks")
    path = blocks.write_params(params, folder)
    log("parameters file %s" % path)
    blocks.print_params(params)
    print_block_figures(params, info)
    # the model's loop-gain figures on these parameters (pure Python; no cold start, no jitter)
    run_model(env, folder, params, info, jitter=False, lock=False)
    band, v_op = info["band"], info["v_op"]
    tm = blocks.model_module()
    p = tm.Params.from_json(params) if tm is not None else None
    pump, cap = params["pump"], params["cap_f"]
    if p is not None:
        kt = abs(tm.line_gain(p, band, v_op))
    else:
        vg, row = params["ring"]["vctl_v"], params["ring"]["period_s"][band]
        kt = abs(blocks.table_period(vg, row, v_op + 0.01) - blocks.table_period(vg, row, v_op - 0.01)) / 0.02
    print("kt_ns_per_v = %.4f" % (kt * 1e9))
    log("block runs: %.0f s of wall time; line gain at 640 MHz %.3f ns/V (%s)"
        % (time.time() - t_wall, kt * 1e9, info["interp"]))

    v0, e_free, kt_loop = preset(env, band, v_op, kt, folder / "loop")
    beta_pred = N * pump["gain_a"] * kt_loop / cap
    log("line gain in the loop %.3f ns/V (table %.3f); beta from the blocks %.4f"
        % (kt_loop * 1e9, kt * 1e9, beta_pred))
    print("kt_loop_ns_per_v = %.4f" % (kt_loop * 1e9))
    print("beta_blocks = %.4f" % beta_pred)
    print("preset_error_ps = %.3f" % (e_free * 1e12))
    print("vpreset_v = %.5f" % v0)
    if not 0 < beta_pred < 1:
        log("loop gain from the blocks %.4f lies outside 0..1 (design review R1)" % beta_pred)
        return 1

    # one run, its length from the blocks' loop gain, bounded by MAX_CYC; an unsettled run fails
    # (design review T7). A second, twice as long run is not made: at three corners in parallel
    # it took CI past its time (the transistor loop runs about a minute a reference cycle there).
    n_cyc = min(MAX_CYC, max(MIN_CYC, 1 + int(math.ceil(5.0 / beta_pred))))
    half = vdd / 2
    t, (ref, fbk, out, win, vctl, idd, upb, dn) = run_loop(env, band, v0, n_cyc,
                                                           folder / "loop" / "mdll")
    t_ref = measure.crossings(t, ref, half, "rise")[1:]   # the first releases the align
    t_fbk = measure.crossings(t, fbk, half, "rise")
    e = np.asarray(measure.pair_errors(t_ref, t_fbk, T_OUT), dtype=float)
    # the first cycle after the restart from the force flop is not the loop's own (tt: the
    # error grew 49.96 -> 52.57 ps there, then fell by 13 % a cycle): fit from the second on
    beta_meas = measure.loop_beta(e[1:], e_ss=measure.mean_last(e, last=10))
    ok, drift = settled(e, beta_meas)
    e_ps = e * 1e12
    log("errors per reference cycle, ps: " + " ".join("%.2f" % x for x in e_ps))
    print("cycles = %d" % len(e))
    print("first_error_ps = %.3f" % e_ps[0])
    print("drift_last10_ps = %.4f" % (drift * 1e12))
    print("lock_residual_ps = %.4f" % (measure.residual_pp(e, last=10) * 1e12))

    t_out_r = measure.crossings(t, out, half, "rise")
    t_out_f = measure.crossings(t, out, half, "fall")
    t_win_r = measure.crossings(t, win, half, "rise")
    t_win_f = measure.crossings(t, win, half, "fall")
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
    print("power_mw = %.4f" % (measure.mean_power(t, idd, vdd, t_a, t_b) * 1e3))
    print("beta = %.4f" % beta_meas)
    wo, wc = measure.window_edges(t_win_r, t_win_f, t_fbk, T_OUT)
    print("win_open_frac = %.4f" % float(np.mean(wo[-10:])))
    print("win_close_frac = %.4f" % float(np.mean(wc[-10:])))
    _, d_min, d_max = measure.duty(t_out_r[t_out_r > t_a], t_out_f[t_out_f > t_a])
    print("duty_min_pct = %.3f" % (d_min * 100))
    print("duty_max_pct = %.3f" % (d_max * 100))
    status = 0
    if not 0.0 < beta_meas < 1.0:
        # design review R1: a loop gain outside (0, 1) is a wrong sense or an unstable loop
        log("measured loop gain %.4f lies outside 0..1: the loop's sense or gain is wrong" % beta_meas)
        status = 1
    if not ok:
        log("the loop did not settle within its %d reference cycles (drift %.3f ps over the last "
            "10, beta %.4f: 5 / beta cycles past the first needed)" % (n_cyc, drift * 1e12, beta_meas))
        status = 1

    # the model from the same preset state: the same first error at the first window. The
    # model's vctl is where its own ring (the table) gives that first error, so that the
    # comparison is of the loop's response, not of the table's absolute period (0.1 %).
    if tm is None or not hasattr(tm, "track"):
        log("model comparison not made: the model package or its track() is missing")
        return 1
    vm0 = tm.vctl_for_period(p, band, (T_REF + e[0] - p.inject_path) / N)
    if vm0 is None:
        raise measure.MeasureError("the model's ring in band %d does not give the first error "
                                   "%.2f ps" % (band, e_ps[0]))
    tr = tm.track(p, band, vm0, float(e[0]), len(e), F_REF)
    e_mod = np.asarray(tr[0], dtype=float)
    if e_mod.shape != e.shape:
        raise measure.MeasureError("track() gave %d cycles for %d" % (e_mod.size, e.size))
    diff = np.max(np.abs(e_mod - e)) * 1e12
    print("model_error_pct = %.3f" % (100.0 * diff / STEP_PS))
    log("model vctl at the preset %.5f V (the deck's %.5f V)" % (vm0, v0))
    log("model (edge-by-edge, blocks' parameters) vs transistors, ps: "
        + " ".join("%.2f/%.2f" % (a * 1e12, b) for a, b in zip(e_mod, e_ps)))
    log("loop bench wall time %.0f s" % (time.time() - t_wall))
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as exc:
        print("loop bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

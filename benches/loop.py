"""The `loop` bench: Tervane's closed loop at one corner, from preset states, against the
edge-by-edge model.

Run by signoff once a corner (python3 -m benches.loop), every transistor block through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (schematic until a block is drawn). The whole tv_mdll deck
runs about a minute a reference cycle, and settling by the design review's T7 (5 / beta cycles,
beta 0.09-0.17) would take 30-60 minutes a corner; so, as the specification's sign-off section
allows where a corner takes over 30 minutes, two runs serve in its place, and each figure below
names its run. Steps:
 1. the block measurements that the loop's runs and the model's tracking of them take
    (benches/blocks.py, measure_loop_blocks, each as the model bench makes it): the ladder's
    taps, the ring's period rows of the bands the search visits for 640 MHz (four or five of
    sixteen), the loop capacitor, and at the band and control voltage the search picks the
    window and injection path at 640 MHz, the pump's currents, the leakage and the PFD and
    pump's charge table (with that window; its gain and null) at the errors the loop's runs
    reach, -20 to +80 ps (blocks.LOOP_PD_ERRORS_PS; table_span fails the bench when a run or
    the model's tracking of it leaves them); the parameters file params.json in $SIGNOFF_DIR,
    of scope "track" (model/tervane_model/params.py). The other bands, the window at 400 and
    800 MHz, the lock window, the ladder's settling, the charge table below -20 ps and the bias
    start-up are the model bench's alone;
 2. the settling run (benches/settle.py): PFD, pump, bias, loop capacitor and the mux on
    transistors, the ring and divider behavioural, fitted to this corner's block runs; from a
    first error STEP_PS past the model's null for 1 + SETTLE_SPAN / beta cycles of the blocks' loop gain (at least
    MIN_CYC, at most MAX_CYC). Unsettled by T7 (neither 5 / beta of its measured loop gain
    past the first cycle, nor a move under DRIFT_PS over the last 10) fails the bench.
    Figures: lock_residual_ps, drift_last10_ps, settle_*, and pd_null_less_settled_ps, the
    model's null (the PFD and pump's charge table) less the settled error;
 3. two runs of the whole tv_mdll on transistors side by side, each from a preset found by
    steps on vctl until its aimed error (the second reference edge's after the restart) is
    STEP_PS past the settled error: the tries are the run's own deck halted there (start_try,
    ngspice's pipe mode), the one that lands resumed as its run, the others ended; two probes of
    each (such tries, ended) made while the settling run runs give the secant its first points
    (first_guess, entry_guess: for the model's null plus the step, then for its null less the
    first probe's miss).
    - The step run: pump and injection on from the operating point, the force flop's restart,
      ten reference cycles after it; its window is armed from the restart on, so the aimed error
      is its first injected cycle's. Figures: edge counts, the correction's sign, the measured
      loop gain `beta`, the step applied `step_applied_ps` (the first injected error less the
      settled error), and the model's agreement `model_error_pct`: track() from the same first
      injected error, the largest |difference| over the |step applied|,
      measure.model_agreement.
    - The entry run (the shared design review's V3): from the end of ALIGN into TRACK, its
      controls as tv_seq drives them, each through a kit buf_2 on the logic's own supply: the
      force flop set by align's cycle (preset) and released by the reference's rising edge at
      T_START, align falling CLK_Q after it; on the next reference fall vc_en falls (the ladder,
      on until then at the tap nearest the first guess, lets vctl go) and inj_en rises; cp_en
      high throughout, as tv_seq raises it at the start of the search, CP_SETTLE reference
      cycles or more before. inj_en's retiming in tv_div8 leaves the window at the first
      reference edge after the restart unarmed, so the ring runs free ENTRY_FREE cycles and the
      first window, at the second edge, sees their error: the aimed one. The run then lasts
      ENTRY_HOLD reference cycles from that window (the lock detector's clean count), long
      enough to settle (5 / beta cycles at the measured loop gains 0.11-0.16). Figures: over
      the whole run, the output's rising edges in every reference cycle (with the step run's,
      edges_per_ref, fewest and most), the largest |error| of the ENTRY_HOLD cycles
      (entry_error_max_ps; a cycle with no feedback edge within half an output period reads
      half a period, entry_lost_cycles counts them), printed before anything that a lost lock
      stops; from its last ten, the loop in lock (static offset, spur, power, window, duty,
      lock_hold_pp_ps, entry_drift_last10_ps).
The loop-gain figures over 400-800 MHz (bandwidth_mhz, beta_min, beta_max), the cold starts and
the jitter estimate are the model bench's rows, on its full parameters; the loop bench prints
the loop gain at its own band (beta_blocks) and the preset tries it took (preset_runs: the
probes and the tries, the two resumed as the runs among them). Figures are printed as
'name = number'; everything else is plain text. A failed simulation or measurement, a loop gain
outside 0..1, a correction of the wrong sign or an unsettled settling run exits non-zero; without
the model package the bench exits non-zero (the settling run needs the model's ring table).
"""
import math
import os
import sys
import time
from pathlib import Path

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import blocks, measure, settle, spice
from benches.blocks import log
from benches.model import print_block_figures

N = blocks.N
F_REF = blocks.F_REF
T_REF = 1.0 / F_REF
T_OUT = T_REF / N
STEP_PS = 50.0             # the step, ps from the settled error (specification: 50 ps)
MIN_STEP_PS = 25.0         # a run that starts nearer its settled error than this is no step
                           # to judge the model by: the agreement fails rather than divide by it
MIN_CYC = 30               # reference cycles of the settling run at least
MAX_CYC = 160              # and at most: an unsettled run there fails (T7)
SETTLE_SPAN = 8.0          # the settling run lasts 1 + SETTLE_SPAN / beta cycles of the blocks'
                           # loop gain: T7 asks 5 / beta of the measured one, which read 8-25 %
                           # under the blocks' (tt 0.163 against 0.1775, ss_hot 0.093)
ENTRY_FREE = 2             # reference cycles the ring runs free after the restart: inj_en's
                           # retiming (tv_div8, on q3's rise, about 0.36 T_OUT before the
                           # reference fall that raises inj_en) leaves the window at the first
                           # reference edge unarmed, so the first window is at the second edge,
                           # where the PFD sees the two free cycles' error
FIRST_WIN = ENTRY_FREE - 1  # the first window's error's index among the errors after the restart
ENTRY_HOLD = 64            # reference cycles of the entry run from its first window on: the lock
                           # detector's clean count (tv_lockdet, CLEAN)
ENTRY_CYC = FIRST_WIN + ENTRY_HOLD
TR_CYC = 11                # the step run: the restart cycle, then ten reference cycles
CLK_Q = 0.2e-9             # a control's buffer input steps this long after its reference edge
                           # (a flop's clock-to-output); the kit buf_2 adds about 0.1 ns
PRESET_TOL_STEP = 2e-12    # s, a preset's aimed error within this of the settled error + STEP_PS
                           # (the model starts from the error the run gives, so 2 ps is only the
                           # step's size)
PRESET_TRIES = 8           # tries at most (ss_hot: e[1] moved 4-13 ps a mV; the first guess
                           # landed about 100 ps off there, the restart's offset)
PRESET_TAIL = 0.6 * T_OUT   # a preset run ends this long after its last reference edge: the
                           # feedback edge paired with it lies within T_OUT / 2 (pair_errors), so
                           # the run's e[1] is the longer run's (0.3 T_REF, 2.4 T_OUT, before)
BRACKET_IN = 0.05          # a preset step inside a bracket keeps this share of its width from
                           # either end (else the bracket's interpolation)
DRIFT_PS = 0.2             # settled: the error moves less than this over the last 10 cycles
T_START = 2e-9             # first reference rising edge: releases the force flop and the divider
KIT_HD = blocks.KIT_HD
LOOP_OPTIONS = ".options method=trap reltol=1e-4\n"   # the whole-loop deck's solver line
LOOP_VECTORS = "v(xdut.ref) v(xdut.fbk) v(clkout) v(xdut.win) v(xdut.vctl) i(Vdd)"


def mdll_instance(band, inject=True, mdll_text=None):
    """The tv_mdll instance, its ports connected by name: bias on, band BAND, ladder off, pump
    on, injection on (or off), no align request, no bypass; the outputs to their loads."""
    ports, _, _ = blocks.mdll_parts(mdll_text)
    conn = {"vdd": "vdd", "vss": "0", "refin": "refin", "clkout": "clkout", "bias_en": "vdd",
            "vc_en": "0", "cp_en": "vdd", "inj_en": "vdd" if inject else "0", "align": "0",
            "bypass": "0", "div": "div", "early": "early", "late": "late"}
    for k in range(4):
        conn["b%d" % k] = "vdd" if (band >> k) & 1 else "0"
    conn.update(blocks.ladder_selects(0))        # the ladder off (vc_en low), at code 0
    for k in range(4):
        conn["q%d" % k] = "q%d" % k
    return blocks.instance("xdut", "tv_mdll", ports, conn), ports


def _mdll_parts_checked(env):
    """tv_mdll's ports and its one tv_mux instance's name, the cells it uses checked against
    signoff's netlist of this run."""
    ports, insts, _ = blocks.mdll_parts()
    blocks.require_cells(env, [x[1] for x in insts])
    mux = [x[0] for x in insts if x[1] == "tv_mux"]
    if len(mux) != 1:
        raise spice.SimError("tv_mdll holds %d tv_mux instances, expected 1" % len(mux))
    return ports, mux[0]


def _mdll_deck(env, title, controls, inst, ports, mux, v0, ic_words, tstop, halt):
    """The whole-loop deck of loop_deck and entry_deck: TITLE, the corner and cells, tv_mdll's
    instance INST with the serializer load, the logic's loads and a real reference source,
    CONTROLS (the lines on the controls), the preset (vctl V0, the force flop set: IC_WORDS
    says why), the transient to TSTOP or halted at HALT (spice.halt_control), LOOP_VECTORS
    written to loop.dat."""
    loads = "\n".join("C_%s %s 0 %s" % (p, p, "10f" if p == "div" else "5f")
                      for p in ("div", "q0", "q1", "q2", "q3", "early", "late") if p in ports)
    return """* {title}
{pre}.include {root}/spice/tv_mdll.spice
.include {kit}
{options}Vdd vdd 0 {{vdd}}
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
{controls}
{inst}
* preset: vctl, and the force flop set{ic_words} (line held on the reference, divider in reset)
.ic v(xdut.vctl)={v0:.5f} v(xdut.{mux}.frc)={{vdd}}
.tran 1p {tstop} 0 {tmax}
* only the vectors read back are kept (every node's: 5 % slower, 16 % more memory; tt)
.save {vectors}
{control}.end
""".format(title=title, pre=spice.preamble(env), root=blocks.ROOT, kit=KIT_HD,
           t0="%gn" % (T_START * 1e9), th="%gp" % (T_REF / 2 * 1e12 - 100),
           tref="%gn" % (T_REF * 1e9), loads=loads, controls=controls, inst=inst, mux=mux,
           v0=v0, ic_words=ic_words, tstop="%gn" % (tstop * 1e9),
           tmax="%gp" % (T_OUT / 200 * 1e12), vectors=LOOP_VECTORS, options=LOOP_OPTIONS,
           control=(".control\nrun\nwrdata loop.dat %s\n.endc\n" % LOOP_VECTORS if halt is None
                    else spice.halt_control(halt, "wrdata loop.dat %s" % LOOP_VECTORS)))


def loop_deck(env, band, v0, tstop, inject=True, halt=None):
    """The whole MDLL on transistors, with the serializer load and a real reference source.
    inject=False holds inj_en low: no window, so the ring runs free from the align restart.
    HALT (s): the control block halts the run at the first time point past it and writes the
    vectors there (spice.halt_control, for spice.run_halted); else it runs to TSTOP and writes
    them."""
    _, mux = _mdll_parts_checked(env)
    inst, ports = mdll_instance(band, inject)
    return _mdll_deck(
        env, "Tervane loop at %s: band %d, vctl preset %.4f V" % (env["SIGNOFF_CORNER"], band, v0),
        "* static controls: bias on, band %d, ladder off, pump on, injection %s, no align, no "
        "bypass" % (band, "on" if inject else "off"), inst, ports, mux, v0, "", tstop, halt)


def first_errors(env, band, v0, cycles, folder):
    """The whole MDLL on transistors from the preset V0 (injection and pump on) for CYCLES
    reference cycles: the errors at each reference edge after the restart (s)."""
    t, vecs = run_loop(env, band, v0, cycles, folder, quiet=True, tail=PRESET_TAIL)
    half = float(env["SIGNOFF_VDD"]) / 2
    t_ref = measure.crossings(t, vecs[0], half, "rise", at_least=cycles + 1)[1:]
    t_fbk = measure.crossings(t, vecs[1], half, "rise")
    return np.asarray(measure.pair_errors(t_ref, t_fbk, T_OUT), dtype=float)


def preset(env, band, v_guess, kt, target, tol, folder, pts=None, tries=PRESET_TRIES):
    """Steps on vctl until the first injected cycle's error, e[1] of a two-cycle run of the
    whole loop (injection and pump on, from the force flop's restart), is TARGET (s) within
    TOL (s): the first try at V_GUESS (the caller's: first_guess, or the supply bench's free-ring
    vctl), unless PTS holds earlier (v, e1) points of the same function, whose step (_secant)
    comes first; the later tries by _secant (de[1]/dvctl is about -N |Kt| where the points give
    no slope). Returns (v0, e1, points), the points with this call's runs after PTS's."""
    pts = list(pts or [])
    if pts:
        v0 = _secant(pts, target, kt)
    else:
        v0 = v_guess
    for k in range(tries):
        e = first_errors(env, band, v0, 2, Path(folder) / ("preset%d" % k))
        pts.append((v0, float(e[1])))
        log("preset %.5f V: restart cycle %.2f ps, first injected cycle %.2f ps (target %.2f)"
            % (v0, e[0] * 1e12, e[1] * 1e12, target * 1e12))
        if abs(e[1] - target) < tol:
            return v0, float(e[1]), pts
        v0 = _secant(pts, target, kt)
    raise spice.SimError("no preset within %.1f ps of a %.1f ps first injected error after %d "
                         "runs" % (tol * 1e12, target * 1e12, tries))


def entry_deck(env, band, code, v0, tstop, halt=None):
    """The whole tv_mdll on transistors from the end of ALIGN into TRACK, at band BAND, with the
    serializer load and a real reference source (as loop_deck). Its controls come as tv_seq
    drives them, each from a kit buf_2 on the logic's own supply whose input steps CLK_Q after
    its reference edge with a 100 ps edge: align high until CLK_Q after the reference's rising
    edge at T_START, which releases the force flop (preset set by .ic, as align's cycle leaves
    it) and the divider; at the next reference fall vc_en falls (the ladder, on at tap CODE until
    then, lets vctl go) and inj_en rises. cp_en is high from the operating point: tv_seq raises
    it at the start of the search and enters TRACK no sooner than CP_SETTLE reference cycles
    later (3.2 us at 100 MHz, the fastest reference), past the pump's start at every corner (the
    model bench's pump_start_us, row pump_start), so the pump here starts settled, as it does
    there. bias_en, the band, the ladder's selects and bypass are static (rails).
    vctl is preset to V0 (.ic). HALT (s): the run halts there (spice.halt_control); else it runs
    to TSTOP. The vectors are loop_deck's."""
    ports, mux = _mdll_parts_checked(env)
    conn = {"vdd": "vdd", "vss": "0", "refin": "refin", "clkout": "clkout", "bias_en": "vdd",
            "vc_en": "vc_en", "cp_en": "cp_en", "inj_en": "inj_en", "align": "align",
            "bypass": "0", "div": "div", "early": "early", "late": "late"}
    for k in range(4):
        conn["b%d" % k] = "vdd" if (band >> k) & 1 else "0"
        conn["q%d" % k] = "q%d" % k
    conn.update(blocks.ladder_selects(code))
    inst = blocks.instance("xdut", "tv_mdll", ports, conn)
    t_align = T_START + CLK_Q                 # align falls after the release's rising edge
    t_track = T_START + T_REF / 2 + CLK_Q     # the entry to TRACK: the next reference fall

    def step(t, rise):
        a, b = ("0", "{vdd}") if rise else ("{vdd}", "0")
        return "pwl(0 %s %.6gn %s %.6gn %s)" % (a, t * 1e9, a, (t + 100e-12) * 1e9, b)
    drives = [("align", step(t_align, False)), ("vc_en", step(t_track, False)),
              ("inj_en", step(t_track, True)), ("cp_en", "dc {vdd}")]
    controls = ("* the logic's controls as tv_seq drives them at the end of ALIGN, each through a "
                "kit buf_2 on\n* the logic's own supply: align falls after the restart's rising "
                "edge; on the next fall vc_en\n* falls and inj_en rises; cp_en high since the "
                "search began, CP_SETTLE cycles or more before\nVlog vlog 0 {vdd}\n"
                + "\n".join("V%s %s_d 0 %s\nxb%s %s_d 0 0 vlog vlog %s sky130_fd_sc_hd__buf_2"
                            % (n, n, w, n, n, n) for n, w in drives))
    return _mdll_deck(
        env, "Tervane's entry to TRACK at %s: band %d, ladder tap %d, vctl preset %.4f V"
        % (env["SIGNOFF_CORNER"], band, code, v0), controls, inst, ports, mux, v0,
        " by align's cycle", tstop, halt)


def nearest_tap(v_taps, v):
    """The ladder's code (0..63) whose tap voltage lies nearest V: the tap the search keeps for
    that control voltage."""
    v_taps = np.asarray(v_taps, dtype=float)
    if v_taps.shape != (64,) or not np.all(np.isfinite(v_taps)) or np.any(np.diff(v_taps) <= 0):
        raise measure.MeasureError("the ladder's taps must be 64 ascending voltages")
    return int(np.argmin(np.abs(v_taps - float(v))))


def tr_tstop(n_cyc=TR_CYC, tail=0.3 * T_REF):
    """The end of a transistor run of N_CYC reference cycles after the restart: TAIL past its
    last reference edge (the output edges that end its cycle)."""
    return T_START + n_cyc * T_REF + tail


# Every try halts PRESET_TAIL past the second reference edge after the restart and aims the
# error there, e[AIM]: in the entry run its first window's (the two free cycles' error), in the
# step run its first injected cycle's (its window armed from the restart on, the first window
# is at the first edge and corrects the restart cycle's error e[0]).
AIM = FIRST_WIN
PRESET_HALT = tr_tstop(AIM + 1, PRESET_TAIL)


def try_errors(env, t, vecs, cycles=AIM + 1):
    """The errors at each reference edge after the restart (s) of a run's first CYCLES cycles,
    from its waveforms T, VECS (LOOP_VECTORS), as first_errors reads a preset run."""
    half = float(env["SIGNOFF_VDD"]) / 2
    t_ref = measure.crossings(t, vecs[0], half, "rise", at_least=cycles + 1)[1:cycles + 1]
    t_fbk = measure.crossings(t, vecs[1], half, "rise")
    return np.asarray(measure.pair_errors(t_ref, t_fbk, T_OUT), dtype=float)


def start_try(env, band, v0, folder, code=None):
    """A preset try that can go on to be a transistor run: with CODE None the step run's deck
    (TR_CYC cycles from the preset V0, injection and pump on from the operating point), else the
    entry run's (ENTRY_CYC cycles, the ladder at CODE until the entry), halted at PRESET_HALT.
    Up to the halt it is that run: the same deck and time steps, the same first errors. Returns
    (the halted run, its errors e[0] and e[AIM]); the caller resumes it (resume_run) or ends
    it."""
    if code is None:
        deck = loop_deck(env, band, v0, tr_tstop(TR_CYC), halt=PRESET_HALT)
    else:
        deck = entry_deck(env, band, code, v0, tr_tstop(ENTRY_CYC), halt=PRESET_HALT)
    run = spice.run_halted(deck, folder, "mdll")
    try:
        t, vecs = spice.read_wrdata(Path(folder) / "loop.dat", 6)
        e = try_errors(env, t, vecs)
    except BaseException:
        run.end()
        raise
    return run, e


def resume_run(run, folder, time_folder, n_cyc):
    """A kept try (start_try) run on to its run's N_CYC cycles; its waveforms, read from FOLDER.
    The run's time counts as a transistor run's (TIME_FOLDER/mdll.log.time: the try's two cycles
    and those after them, one process)."""
    t_sim = time.time()
    run.resume("wrdata loop.dat %s" % LOOP_VECTORS, Path(time_folder) / "mdll.log.time")
    log("transistor loop, %d reference cycles (the try in %s resumed past its halt): %.0f s of "
        "wall time after the halt" % (n_cyc, folder, time.time() - t_sim))
    return spice.read_wrdata(Path(folder) / "loop.dat", 6)


def try_until(env, band, kt, target, tol, folder, pts, tries=PRESET_TRIES, code=None):
    """The preset of a transistor run (start_try: the step run's, or with CODE the entry
    run's): tries from the points PTS [(v, e[AIM])] of the same function, each at _secant's step
    towards TARGET (s), until the aimed error is within TOL (s) of it; a try that misses ends at
    its halt, the one that lands is kept. Returns (v0, e1, points, the kept run): the points
    with this call's tries after PTS's."""
    pts = list(pts)
    if not pts:
        raise measure.MeasureError("a preset's tries need an earlier point to step from")
    for k in range(tries):
        v0 = _secant(pts, target, kt)
        run, e = start_try(env, band, v0, Path(folder) / ("try%d" % k), code)
        e1 = float(e[AIM])
        pts.append((v0, e1))
        log("preset %.5f V (%s): restart cycle %.2f ps, %s %.2f ps (target %.2f)"
            % (v0, "step run" if code is None else "entry run", e[0] * 1e12,
               "first injected cycle" if code is None else "first window", e1 * 1e12,
               target * 1e12))
        if abs(e1 - target) < tol:
            return v0, e1, pts, run
        run.end()
    raise spice.SimError("no preset within %.1f ps of a %.1f ps aimed error after %d runs"
                         % (tol * 1e12, target * 1e12, tries))


def probe(env, band, v0, folder, code=None):
    """A try (start_try) ended at its halt: its errors e[0] and e[AIM]."""
    run, e = start_try(env, band, v0, folder, code)
    run.end()
    log("probe %.5f V (%s): restart cycle %.2f ps, %s %.2f ps"
        % (v0, "step run" if code is None else "entry run", e[0] * 1e12,
           "first injected cycle" if code is None else "first window", e[AIM] * 1e12))
    return e


def preset_and_run(env, band, kt, target, pts, folder, code, n_cyc):
    """try_until from the points PTS, then the kept try resumed to N_CYC cycles: (the points,
    the run's waveforms)."""
    _, _, pts, run = try_until(env, band, kt, target, PRESET_TOL_STEP, folder, pts, code=code)
    return pts, resume_run(run, run.sp.parent, Path(folder) / "mdll", n_cyc)


def first_guess(tm, p, band, v_op, kt, target, restart=None):
    """The first preset try for a first injected error TARGET, from the model on the block
    runs' parameters, for a run whose window is armed from the restart on (the supply bench's
    lock preset takes this form too). The restart cycle's error e0 stands off the free ring's
    own (N T(v) - T_ref + d, the model's ring row and injection path) by the restart's offset,
    which the window run's restart cycle gives (RESTART: its vctl and e0;
    blocks.restart_error); the restart cycle's correction, e1 = e0 - beta (e0 - e_null) (the
    model's loop gain at V_OP and the pump's null), asks e0 = (TARGET - beta e_null) / (1 -
    beta). So the try is the vctl at which the free ring's error is that e0 less the offset.
    Without RESTART, the free ring's vctl for TARGET itself; where the band's row does not reach
    the vctl, V_OP moved by the line gain KT. Returns (vctl, the restart offset used or None)."""
    target_e0, offset = target, None
    if restart is not None:
        v_w, e0_w = restart
        offset = e0_w - (N * tm.ring_period(p, band, v_w) - T_REF + p.inject_path)
        beta = tm.loop_gain(p, band, v_op)
        if 0 < beta < 1:
            target_e0 = (target - beta * p.pump_null) / (1 - beta)
        target_e0 -= offset
    v = tm.vctl_for_error(p, band, F_REF, target_e0)
    return (v if v is not None else v_op - (target_e0 / N) / kt), offset


def entry_guess(tm, p, band, v_op, kt, target, restart=None):
    """The first preset try of the entry run for a first window's error TARGET, from the model
    on the block runs' parameters: the ring runs free ENTRY_FREE cycles from the restart, so the
    first window sees ENTRY_FREE times the free ring's own error (N T(v) - T_ref + d) plus the
    restart's offset (the window run's restart cycle against the model's free ring, RESTART: its
    vctl and e0; blocks.restart_error; none without it). The try is the vctl at which the free
    ring's error is (TARGET less the offset) / ENTRY_FREE; where the band's row does not reach
    it, V_OP moved by the line gain KT. Returns (vctl, the restart offset used or None)."""
    offset = None
    per_cycle = target
    if restart is not None:
        v_w, e0_w = restart
        offset = e0_w - (N * tm.ring_period(p, band, v_w) - T_REF + p.inject_path)
        per_cycle = target - offset
    per_cycle /= ENTRY_FREE
    v = tm.vctl_for_error(p, band, F_REF, per_cycle)
    return (v if v is not None else v_op - (per_cycle / N) / kt), offset


def _secant(pts, target, kt):
    """The next vctl towards TARGET from the tries PTS [(v, e1)]: the secant through the two
    points nearest the target when their slope has the loop's sign (the error falls as vctl
    rises), else the line gain KT from the nearest. Once tries lie on both sides of the target,
    the step stays inside the tightest bracket, off its ends by BRACKET_IN of its width: a secant
    step that lands outside it or at an end gives way to the bracket's own interpolation (e1
    bends with vctl: at ss_hot 3.9 ps a mV on one side of a try and 12.6 on the other, and the
    secant through the two nearest came back to a try past the target, again and again)."""
    near = sorted(pts, key=lambda q: abs(q[1] - target))[:2]
    slope = -N * kt
    if len(near) == 2:
        (va, ea), (vb, eb) = near
        if vb != va and (eb - ea) / (vb - va) < 0:
            slope = (eb - ea) / (vb - va)
    v, e = near[0]
    step = v + (target - e) / slope
    below = [q for q in pts if q[1] < target]
    above = [q for q in pts if q[1] > target]
    if below and above:
        (v_lo, e_lo) = max(below, key=lambda q: q[1])     # the nearest under the target
        (v_hi, e_hi) = min(above, key=lambda q: q[1])     # the nearest over it
        lo, hi = min(v_lo, v_hi), max(v_lo, v_hi)
        margin = BRACKET_IN * (hi - lo)
        if not lo + margin < step < hi - margin:
            step = v_lo + (target - e_lo) * (v_hi - v_lo) / (e_hi - e_lo)
    return step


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


def run_loop(env, band, v0, n_cyc, folder, quiet=False, tail=0.3 * T_REF):
    """The transistor loop for N_CYC reference cycles after the restart and TAIL after the last
    reference edge (the output edges that end its cycle); returns its waveforms."""
    tstop = T_START + n_cyc * T_REF + tail
    t_sim = time.time()
    blocks.run(loop_deck(env, band, v0, tstop), folder, "mdll")
    if not quiet:
        log("transistor loop, %d reference cycles: %.0f s of wall time"
            % (n_cyc, time.time() - t_sim))
    return spice.read_wrdata(Path(folder) / "loop.dat", 6)


def settling(env, p, band, e_first, folder):
    """The settling run (benches/settle.py) from the behavioural ring's vctl for a first error
    E_FIRST (s), its length from the blocks' loop gain: (errors, v0, n_cyc)."""
    tm = blocks.model_module()
    beta_b = tm.loop_gain(p, band, tm.lock_vctl(p, band, F_REF))
    n_cyc = min(MAX_CYC, max(MIN_CYC, 1 + int(math.ceil(SETTLE_SPAN / beta_b))))
    v0 = tm.vctl_for_period(p, band, (T_REF + e_first - p.inject_path) / N)
    if v0 is None:
        raise measure.MeasureError("the model's ring in band %d does not give a %.1f ps error"
                                   % (band, e_first * 1e12))
    e, _, _, _ = settle.run_settle(env, p, band, v0, n_cyc, Path(folder))
    return e, v0, n_cyc


def table_span(params, runs):
    """The runs [(name, errors in s)] whose errors leave the span of the parameters' charge
    table (PARAMS, the loop bench's: from -20 to +80 ps), where the model would run on an end
    segment's line past the points measured: a list of lines saying which and where (empty
    when every error lies inside)."""
    e = params["pump"]["table_error_s"]
    lo, hi = float(e[0]), float(e[-1])
    out = []
    for name, x in runs:
        x = np.asarray(x, dtype=float)
        if x.size and (x.min() < lo or x.max() > hi):
            out.append("%s: errors %.2f to %.2f ps, the charge table %.0f to %.0f ps"
                       % (name, x.min() * 1e12, x.max() * 1e12, lo * 1e12, hi * 1e12))
    return out


def cycle_figures(t, ref, fbk, out, half):
    """(t_ref, errors, rising and falling output edges, edge counts) of a transistor run, the
    restart's reference edge dropped."""
    t_ref = measure.crossings(t, ref, half, "rise")[1:]   # the first releases the align
    t_fbk = measure.crossings(t, fbk, half, "rise")
    e = np.asarray(measure.pair_errors(t_ref, t_fbk, T_OUT), dtype=float)
    t_out_r = measure.crossings(t, out, half, "rise")
    t_out_f = measure.crossings(t, out, half, "fall")
    # clkout follows fbk (the line inverts, the output buffer does not): the injected edge leaves
    # the line as fbk's falling edge, and the rising-edge period it shortens ends about one output
    # period after the reference edge. Cycle bounds half a period after the reference edges keep
    # them away from the counted edges.
    counts = measure.edges_per_ref(t_out_r, t_ref, delay=T_OUT / 2)
    return t_ref, e, t_out_r, t_out_f, counts


def main():
    t_wall = time.time()
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    os.environ["TERVANE_BENCH"] = "loop"
    params, info = blocks.measure_loop_blocks(env, folder / "blocks")
    path = blocks.write_params(params, folder)
    log("parameters file %s" % path)
    blocks.print_params(params)
    print_block_figures(params, info)
    return loop_runs(env, folder, params, info["band"], info["v_op"], info["interp"], t_wall,
                     info.get("restart"))


def loop_runs(env, folder, params, band, v_op, interp, t_wall, restart=None):
    """Everything after the block measurements: the settling run, the step and entry runs on
    transistors, their figures and the comparison with the model. Returns the exit status."""
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2
    tm = blocks.model_module()
    if tm is None or not hasattr(tm, "track"):
        log("the model package or its track() is missing: the settling run and the comparison "
            "need it")
        return 1
    p = tm.Params.from_json(params)
    kt = abs(tm.line_gain(p, band, v_op))
    beta_b = tm.loop_gain(p, band, tm.lock_vctl(p, band, F_REF))
    print("kt_ns_per_v = %.4f" % (kt * 1e9))
    print("beta_blocks = %.4f" % beta_b)
    log("block runs: %.0f s of wall time; line gain at 640 MHz %.3f ns/V (%s); beta from the "
        "blocks %.4f" % (time.time() - t_wall, kt * 1e9, interp, beta_b))
    if not 0 < beta_b < 1:
        log("loop gain from the blocks %.4f lies outside 0..1 (design review R1)" % beta_b)
        return 1

    # Beside the settling run (behavioural ring and divider), two runs on transistors side by
    # side: the step run, ten reference cycles from STEP_PS past the settled error (the
    # correction's sign, the model's agreement), and the entry run, from the end of ALIGN into
    # TRACK, ENTRY_HOLD cycles from its first window (held lock, and in lock at its end: count,
    # offset, spur, power). Their presets' targets rest on the settled error, the settling run's.
    # While it runs, two probes of each (tries ended at their halt) give the presets points to
    # step from: the first at the model's vctl for its null plus the step (first_guess,
    # entry_guess), the second at the model's for its null, less the first's miss; after it,
    # each preset's tries are its run's deck halted two cycles after the restart, and the try
    # that lands goes on as the run. The entry run's ladder is on until the entry at the tap
    # nearest its first guess (the tap the search keeps for it), the same tap for every try.
    step = STEP_PS * 1e-12
    e_model = p.pump_null + step
    v_taps = params["ladder"]["v_tap_v"]
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_settle = ex.submit(settling, env, p, band, e_model, folder / "settle")

        def probes(name, guess, code):
            """The two probes of one preset: [(v, e[AIM]), ...]."""
            v_first, offset = guess(tm, p, band, v_op, kt, e_model, restart)
            if offset is not None:
                log("first %s preset try %.5f V: the restart's offset %+.2f ps (the window run's "
                    "restart cycle against the model's free ring)" % (name, v_first,
                                                                      offset * 1e12))
            e_p = probe(env, band, v_first, folder / "preset" / (name + "_probe0"), code)
            miss = float(e_p[AIM]) - e_model
            v_second, _ = guess(tm, p, band, v_op, kt, p.pump_null - miss, restart)
            e_q = probe(env, band, v_second, folder / "preset" / (name + "_probe1"), code)
            return [(v_first, float(e_p[AIM])), (v_second, float(e_q[AIM]))]
        pts = {"step": probes("step", first_guess, None)}
        entry_code = nearest_tap(v_taps, entry_guess(tm, p, band, v_op, kt, e_model, restart)[0])
        log("the entry run's ladder on at tap %d (%.4f V) until the entry"
            % (entry_code, v_taps[entry_code]))
        pts["entry"] = probes("entry", entry_guess, entry_code)
        e_a, v_a, n_a = f_settle.result()
        e_ss = measure.mean_last(e_a, last=10)
        log("the settled error %+.2f ps (%+.2f ps off the model's null): the step run's and the "
            "entry run's presets to %+.2f ps" % (e_ss * 1e12, (e_ss - p.pump_null) * 1e12,
                                               (e_ss + step) * 1e12))
        n_probe = len(pts["step"]) + len(pts["entry"])
        f_step = ex.submit(preset_and_run, env, band, kt, e_ss + step, pts["step"],
                           folder / "step", None, TR_CYC)
        f_entry = ex.submit(preset_and_run, env, band, kt, e_ss + step, pts["entry"],
                            folder / "entry", entry_code, ENTRY_CYC)
        (pts_s, w_step), (pts_e, w_entry) = f_step.result(), f_entry.result()
    n_runs = len(pts_s) + len(pts_e)
    log("preset tries: %d probes and %d tries; %d runs ended at their halt (the probes among "
        "them), 2 ran on as the step and entry runs" % (n_probe, n_runs - n_probe, n_runs - 2))
    status = 0
    print("preset_runs = %d" % n_runs)
    print("pd_null_less_settled_ps = %.3f" % ((p.pump_null - e_ss) * 1e12))

    # ---- the settling run: residual, drift, loop gain (T7) ----
    beta_a = measure.loop_beta(e_a, e_ss=e_ss)
    ok, drift = settled(e_a, beta_a)
    log("settling run (behavioural ring and divider, the rest transistors), errors per reference "
        "cycle, ps: " + " ".join("%.2f" % x for x in e_a * 1e12))
    print("settle_cycles = %d" % len(e_a))
    print("settle_first_error_ps = %.3f" % (e_a[0] * 1e12))
    print("settle_beta = %.4f" % beta_a)
    print("settle_error_ps = %.3f" % (e_ss * 1e12))
    print("drift_last10_ps = %.4f" % (drift * 1e12))
    print("lock_residual_ps = %.4f" % (measure.residual_pp(e_a, last=10) * 1e12))
    e_mod_a = np.asarray(tm.track(p, band, v_a, float(e_a[0]), len(e_a), F_REF)[0], dtype=float)
    try:
        agree_a, _ = measure.model_agreement(e_mod_a, e_a, e_ss, MIN_STEP_PS * 1e-12)
        print("settle_model_error_pct = %.3f" % (100.0 * agree_a))
    except measure.MeasureError as exc:      # the bench fails, the other runs' figures printed
        log("the model's agreement with the settling run: %s" % exc)
        status = 1
    log("model (edge-by-edge, blocks' parameters) vs the settling run, ps: "
        + " ".join("%.2f/%.2f" % (a * 1e12, b * 1e12) for a, b in zip(e_mod_a, e_a)))
    if not 0.0 < beta_a < 1.0:
        log("settling run's loop gain %.4f lies outside 0..1: the loop's sense or gain is wrong"
            % beta_a)
        status = 1
    if not ok:
        log("the settling run did not settle within its %d reference cycles (drift %.3f ps over "
            "the last 10, beta %.4f: 5 / beta cycles past the first needed)"
            % (n_a, drift * 1e12, beta_a))
        status = 1

    # ---- the entry run on transistors: the count in every cycle, the largest error ----
    # (first: a run that loses lock still prints them before a later measurement stops it)
    t, (ref, fbk, out, win, vctl, idd) = w_entry
    t_ref = measure.crossings(t, ref, half, "rise")[1:]   # the first releases the align
    if t_ref.size < ENTRY_CYC:
        raise measure.MeasureError("the entry run holds %d reference edges after the restart, "
                                   "%d expected" % (t_ref.size, ENTRY_CYC))
    t_out_r = measure.crossings(t, out, half, "rise")
    t_out_f = measure.crossings(t, out, half, "fall")
    counts = measure.edges_per_ref(t_out_r, t_ref, delay=T_OUT / 2)
    e_r, lost = measure.held_errors(t_ref, measure.crossings(t, fbk, half, "rise"), T_OUT)
    es = e_r[FIRST_WIN:ENTRY_CYC]    # from the first window: STEP_PS past the settled error
    log("entry run (transistors), errors per reference cycle, ps: restart cycle %.2f, then from "
        "the first window %s" % (e_r[0] * 1e12, " ".join("%.2f" % x for x in es * 1e12)))
    log("entry run, output rising edges per reference cycle: " + " ".join("%d" % c for c in counts))
    print("entry_cycles = %d" % es.size)
    print("entry_lost_cycles = %d" % lost)
    print("entry_error_max_ps = %.3f" % (float(np.max(np.abs(es))) * 1e12))
    print("entry_drift_last10_ps = %.4f" % ((es[-1] - es[-11]) * 1e12))
    print("lock_hold_pp_ps = %.4f" % (measure.residual_pp(es, last=10) * 1e12))

    # ---- the step run on transistors: count, the correction's sign, loop gain, model ----
    ts, (ref_s, fbk_s, out_s, _, _, _) = w_step
    _, e_s, _, _, counts_s = cycle_figures(ts, ref_s, fbk_s, out_s, half)
    fewest, most = [], []
    for c, last in ((counts_s, 10), (counts, counts.size)):
        a_, b_ = measure.edge_count_extremes(c, last=last)
        fewest.append(a_)
        most.append(b_)
    print("edges_per_ref = %d" % min(fewest))
    print("edges_per_ref = %d" % max(most))
    es_s = e_s[1:]                # from the first injected cycle: STEP_PS from the settled error
    log("step run (transistors), errors per reference cycle, ps: restart %.2f, then %s"
        % (e_s[0] * 1e12, " ".join("%.2f" % x for x in es_s * 1e12)))
    print("step_first_error_ps = %.3f" % (es_s[0] * 1e12))
    print("step_applied_ps = %.3f" % ((es_s[0] - e_ss) * 1e12))
    beta_s = measure.loop_beta(es_s, e_ss=e_ss)
    print("beta = %.4f" % beta_s)
    right = settle.correction_sign_ok(es_s, e_ss)
    print("step_correction_ok = %d" % int(right))
    if not right:
        log("the step run's error does not fall towards the settled error %.2f ps: the "
            "correction's sign is wrong" % (e_ss * 1e12))
        status = 1
    if not 0.0 < beta_s < 1.0:
        log("measured loop gain %.4f lies outside 0..1: the loop's sense or gain is wrong" % beta_s)
        status = 1
    vm0 = tm.vctl_for_period(p, band, (T_REF + es_s[0] - p.inject_path) / N)
    if vm0 is None:
        raise measure.MeasureError("the model's ring in band %d does not give the first error "
                                   "%.2f ps" % (band, es_s[0] * 1e12))
    e_mod = np.asarray(tm.track(p, band, vm0, float(es_s[0]), len(es_s), F_REF)[0], dtype=float)
    agree, _ = measure.model_agreement(e_mod, es_s, e_ss, MIN_STEP_PS * 1e-12)
    print("model_error_pct = %.3f" % (100.0 * agree))
    log("model (edge-by-edge, blocks' parameters) vs transistors from the first injected cycle, "
        "ps: " + " ".join("%.2f/%.2f" % (a * 1e12, b * 1e12) for a, b in zip(e_mod, es_s)))

    for line in table_span(params, [("the settling run", e_a), ("the model from the settling "
                                    "run's start", e_mod_a), ("the step run", es_s),
                                    ("the model from the step run's start", e_mod)]):
        log("the model's comparison ran past its charge table: " + line)
        status = 1

    # ---- the entry run's last ten cycles: the loop in lock (static offset, spur, power) ----
    spo = measure.injected_period_error(t_out_r, t_ref, n=N, delay=T_OUT / 2)[-10:]
    spo_mean = float(np.mean(spo))
    print("spo_ps = %.3f" % abs(spo_mean * 1e12))
    log("static offset sign: injected cycle %s by %.3f ps" % (
        "short" if spo_mean < 0 else "long", abs(spo_mean) * 1e12))
    t_a, t_b = t_ref[-11], t_ref[-1]
    sel = (t_out_r >= t_a + T_OUT / 2) & (t_out_r < t_b + T_OUT / 2)
    print("spur_dbc = %.2f" % measure.spur_dbc(t_out_r[sel], F_REF))
    print("power_mw = %.4f" % (measure.mean_power(t, idd, vdd, t_a, t_b) * 1e3))
    t_fbk = measure.crossings(t, fbk, half, "rise")
    wo, wc = measure.window_edges(measure.crossings(t, win, half, "rise"),
                                  measure.crossings(t, win, half, "fall"), t_fbk, T_OUT)
    print("win_open_frac = %.4f" % float(np.mean(wo[-10:])))
    print("win_close_frac = %.4f" % float(np.mean(wc[-10:])))
    _, d_min, d_max = measure.duty(t_out_r[t_out_r > t_a], t_out_f[t_out_f > t_a])
    print("duty_min_pct = %.3f" % (d_min * 100))
    print("duty_max_pct = %.3f" % (d_max * 100))
    log("loop bench wall time %.0f s" % (time.time() - t_wall))
    return status


if __name__ == "__main__":
    try:
        code = main()
        if code:
            # every non-zero exit says so in one line, as an exception's does below
            print("loop bench failed: a check in the lines above did not hold")
        sys.exit(code)
    except (spice.SimError, measure.MeasureError) as exc:
        print("loop bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

"""The `div8` bench: tv_div8's recovery from all 16 power-up states, at one corner.

Run by signoff once a corner (python3 -m benches.div8). Sixteen dividers, each preset by .ic to
one of the 16 states of its four counter flops (q0..q3 and the flops' inner qb nodes), clocked at
640 MHz: tap2 and tap1 from 80 ps sources, each divider with its own 300 ohm and two kit inverters
per tap (as on the line, tap2 rises 0.14 T and tap1 0.25 T after fbk's rise, both high for half a
period), rstb and inj_en high. After 10 clocks each must run the 8-state Johnson sequence: q3's
next three rising edges 8 clocks apart and high for 4 clocks (the counter is a shift register, so
q2..q0 follow), and win's next three openings 8 clocks apart. The sixteen run as PARTS decks of
four dividers, WORKERS at a time, each in its own folder, on signoff's corner header and cells
(the kit's standard cells for the clock drivers). Prints states_failing, the number of the 16
that do not recover (second design review, S2). Any failed simulation or missing figure exits
non-zero.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import spice

KIT_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TC = 1.5625e-9       # s, clock period (640 MHz)
CLOCKS = 37          # clocks simulated: 10 to settle, then three q3 periods and a margin
SETTLE = 10          # clocks before the checks start
PARTS = 4            # decks of 16 / PARTS dividers
WORKERS = spice.WORKERS  # simulations at a time (benches/spice.py: TERVANE_WORKERS)
TOL = 0.05           # clocks, tolerance on the periods and the high time
STEPS = 50           # largest time step tc / STEPS (31.25 ps at 640 MHz): the design notes' 50
                     # steps a cycle for a frequency figure (the checks are periods and a high
                     # time in whole clocks). One deck (states 0 4 8 12, tt): 107 s at ngspice's
                     # default largest step (tstep, 2 ps) with the sparse solver, 86 s with KLU,
                     # 32 s with KLU and tc / 100; q3's high time read 4.02532 and 4.02536
                     # clocks. At tc / 100 -> tc / 50 (the same deck run alone, one machine):
                     # 19.1 -> 15.0 s of CPU; the bench at tt 92 -> 74 s of CPU, the 16 high
                     # times 4.02535..4.02536 -> 4.02574..4.02604 clocks, the periods 8 and 16
                     # clocks within 0.00001 as before (the check's tolerance 0.05 clock)


def state_ic(k, s):
    """The .ic line of divider K preset to state S (q0 the MSB of S, q3 its LSB)."""
    bits = [(s >> (3 - i)) & 1 for i in range(4)]
    return ".ic " + " ".join("v(q%d_%d)=%s v(xd%d.qb%d)=%s" % (i, k, "{vdd}" if b else "0", k, i,
                                                           "0" if b else "{vdd}")
                             for i, b in enumerate(bits))


def states_deck(env, states):
    """The deck for dividers preset to STATES (a list of 0..15); prints states_failing."""
    if not states or any(not 0 <= s <= 15 for s in states):
        raise ValueError("states must be a non-empty list of 0..15, is %r" % (states,))
    body = []
    for k, s in enumerate(states):
        body += ["* divider %d: preset state %d" % (k, s),
                 "R2_%d s2 a2_%d 300" % (k, k), "R1_%d s1 a1_%d 300" % (k, k),
                 "XB1_%d a2_%d 0 0 vdd vdd b2_%d sky130_fd_sc_hd__inv_1" % (k, k, k),
                 "XB2_%d b2_%d 0 0 vdd vdd t2_%d sky130_fd_sc_hd__inv_2" % (k, k, k),
                 "XB3_%d a1_%d 0 0 vdd vdd b1_%d sky130_fd_sc_hd__inv_1" % (k, k, k),
                 "XB4_%d b1_%d 0 0 vdd vdd t1_%d sky130_fd_sc_hd__inv_2" % (k, k, k),
                 "Xd%d vdd 0 t1_%d t2_%d rstb inj_en w%d dv%d q0_%d q1_%d q2_%d q3_%d tv_div8"
                 % (k, k, k, k, k, k, k, k, k),
                 "Cw%d w%d 0 10f" % (k, k), "Cdv%d dv%d 0 10f" % (k, k)]
        body += ["Cq%d_%d q%d_%d 0 10f" % (i, k, i, k) for i in range(4)]
        body.append(state_ic(k, s))
    ctl = ["let vh = vs/2", "let ta = %d*tcc" % SETTLE, "let bad = 0"]
    for k in range(len(states)):
        ctl += ["meas tran r1_%d when v(q3_%d)=$&vh rise=1 td=$&ta" % (k, k),
                "meas tran r2_%d when v(q3_%d)=$&vh rise=2 td=$&ta" % (k, k),
                "meas tran r3_%d when v(q3_%d)=$&vh rise=3 td=$&ta" % (k, k),
                "meas tran f1_%d when v(q3_%d)=$&vh fall=1 td=$&r1_%d" % (k, k, k),
                "meas tran w1_%d when v(w%d)=$&vh rise=1 td=$&ta" % (k, k),
                "meas tran w3_%d when v(w%d)=$&vh rise=3 td=$&ta" % (k, k),
                "let p1_%d = (r2_%d - r1_%d)/tcc" % (k, k, k),
                "let p2_%d = (r3_%d - r2_%d)/tcc" % (k, k, k),
                "let h_%d = (f1_%d - r1_%d)/tcc" % (k, k, k),
                "let pw_%d = (w3_%d - w1_%d)/tcc" % (k, k, k),
                "if (abs(p1_%d - 8) > %g) | (abs(p2_%d - 8) > %g) | (abs(h_%d - 4) > %g) | "
                "(abs(pw_%d - 16) > %g)" % (k, TOL, k, TOL, k, TOL, k, TOL),
                "  let bad = bad + 1", "end",
                "print p1_%d p2_%d h_%d pw_%d" % (k, k, k, k)]
    ctl += ["let states_failing = bad", "print states_failing"]
    return "\n".join([
        "* tv_div8: recovery from power-up states %s (div8 bench)" % " ".join(map(str, states)),
        spice.preamble(env) + ".include %s" % KIT_HD,
        ".options method=trap",
        ".param tc=%g" % TC,
        "Vdd vdd 0 {vdd}",
        "V2 s2 0 pulse(0 {vdd} {0.14*tc} 80p 80p {tc/2-80p} {tc})",
        "V1 s1 0 pulse(0 {vdd} {0.25*tc} 80p 80p {tc/2-80p} {tc})",
        "Vr rstb 0 {vdd}", "Vi inj_en 0 {vdd}"] + body + [
        ".csparam vs={vdd}", ".csparam tcc={tc}",
        ".tran 2p {%d*tc} 0 {tc/%d}" % (CLOCKS, STEPS),
        ".control", "run"] + ctl + [".endc", ".end", ""])


def failing(log):
    """states_failing printed by a deck's log (an integer); SimError when absent or not whole."""
    m = re.search(r"^\s*states_failing\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not m:
        raise spice.SimError("a divider deck printed no states_failing")
    v = float(m.group(1))
    if v < 0 or v != round(v):
        raise spice.SimError("states_failing = %r is not a count" % v)
    return int(round(v))


def main():
    env = spice.signoff_env()
    root = Path(env["SIGNOFF_DIR"]) / "div8"
    groups = [list(range(16))[i::PARTS] for i in range(PARTS)]

    def one(i):
        return failing(spice.run(states_deck(env, groups[i]), root / ("part%d" % i), "div8_states"))

    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        bad = list(ex.map(one, range(PARTS)))
    print("states_failing = %d" % sum(bad))
    print("# corner %s, schematic (tv_div8); failing by deck (states %s): %s"
          % (env["SIGNOFF_CORNER"], " | ".join(" ".join(map(str, g)) for g in groups),
             " ".join(map(str, bad))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError) as exc:
        print("div8 bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

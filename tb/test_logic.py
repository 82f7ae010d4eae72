"""The logic's self-checking bench: tv_logic around the event model (cocotb, Icarus).

Cases (each counts its own failed checks; the architecture, section 2; the design reviews R2,
R6, R10, S4, S5):
  cold_start       from power-up at 50, 80 and 100 MHz at every corner's parameters: locked,
                   the search's residual within +-0.6 % of N f_ref, lock time printed; the
                   pump's bias (cp_en) on from the search's start to lock without a break
  count_sign       a ring 0.5 % and 1.6 % fast and slow read with the right sign by the count
                   (holdover exit's count check: 0.5 % aligns, 1.6 % searches again) (R2)
  cal_fail         references the ring cannot reach (too high, too low): cal_fail, injection and
                   the pump's bias off, the logic still answers and a restart searches again
                   (cp_en on in the search, off again in cal_fail)
  lor_high, lor_low  the reference stuck high / low in lock: lor, injection masked in the same
                   instant, the reference back at a seeded random phase, align, relock; the
                   pump's bias on throughout (R6)
  holdover         locked -> holdover (100 us) -> locked, through the exit's count check, the
                   pump's bias on throughout (R10, S4)
  bypass           locked -> bypass -> locked, through the exit's count check, likewise
  reset_search     a reset in the middle of the search (the pump's bias on there), then lock
  registers        unknown addresses and reserved values written: ignored, read back 0
  count_states     counts opened at all 8 Johnson states, each exact (S5)
  count_ties       known answers: the exit check's count with a ring edge on a gate edge or 1 ps
                   before or after it (at A, at B, at both), for each of the 8 Johnson edges;
                   the RTL and the bench each read the answer (S5)
  lol              the reference steps 5 % in lock: loss of lock, lol, search, lock again,
                   the pump's bias on throughout
  ring_stopped     the divided line does not run: every count handshake times out, the search
                   restarts, cal_fail after four in a row, no hang; once the line runs, a
                   restart locks (S4)
  select_codes     the ladder's selects at every tap code 0..63: in holdover (where nothing
                   moves the code), the sequencer's code register (u_seq.t_r) set to each code
                   by the bench; at the next reference fall exactly tsel[code % 8] and
                   gsel[code / 8] high, the TAP register reads the code, the model's ladder
                   takes it; then the held code back and lock again (design review W6)
  select_search    whole searches from reset (band, then tap) at 50, 80 and 100 MHz: at every
                   event one select of each kind high, no select moved but at a reference fall,
                   at most one tsel and one gsel bit falling and one rising a change, every fall
                   carrying the sequencer's code; the codes visited listed (W6)
  pump_settle      cal_fail (the divided line held: the search's counts time out), then bypass
                   (cp_en rises) with the reference set where the held codes count within 0.6 %,
                   then the locked mode: CHECK, then ALIGN waits until cp_en has been high
                   CP_SETTLE reference cycles; inj_en rises CP_SETTLE + SETTLE_TAP + 2 cycles
                   after cp_en (vc_en falling in the same instant), and the loop locks;
                   CP_SETTLE at 100 MHz exceeds every corner's bias.pump_startup_s (V3)
Every count that tv_count makes in any case is compared with the ring edges the bench saw between
the gate's two reference edges, and the output invariants are watched at every event (among
them inj_en rising only once cp_en has been high bias.pump_startup_s, and the ladder's selects:
one-hot each, moved only at reference falls, decoding at each fall to the sequencer's code;
tb/harness.py).

Environment: TV_PARAMS (parameter files, os.pathsep-separated; the first is the typical one),
TV_RESULTS (a JSON-lines file, one record a case), TV_CASES (optional: names to run),
TV_FREF, TV_SEED (cold start alone, for tb/coldstart.py).
"""
import math
import os
import random

import cocotb
from cocotb.triggers import Timer

from harness import Checks, JIDX, Loop, ST_CODE, TARGET, load_params
from selects import encode_tap

PARAM_FILES = [f for f in os.environ.get("TV_PARAMS", "").split(os.pathsep) if f]
RESULTS = os.environ.get("TV_RESULTS", "results.jsonl")
ONLY = set(x for x in os.environ.get("TV_CASES", "").split(",") if x)
LOCK_BOUND = 4000          # reference cycles from reset release to locked
MODE_LOCKED, MODE_HOLD, MODE_BYPASS = 0, 1, 2
A_CTRL, A_STATUS, A_BAND, A_TAP, A_COUNT = 0, 1, 2, 3, 4


# count_ties: (tie at, Johnson state of the edge, rise's offset from the edge in ps: 0 on it,
# +1 the edge 1 ps before the rise, -1 the edge 1 ps after it)
TIE_WHERE = {"both": "ties at A and B", "A": "tie at A", "B": "tie at B"}
TIE_SIDE = {0.0: "on the gate edge", 1.0: "1 ps before the gate edge", -1.0: "1 ps after the gate edge"}
TIE_ROUNDS = ([("both", j, 0.0) for j in range(8)] +
              [(w, j, d) for w in ("A", "B") for j in range(8) for d in (0.0, 1.0, -1.0)])
# the known answers: ring edges in (A, B], an edge on a gate edge belonging to that edge's sample.
# both: B = A + 512 T, every rise on an edge; A: B = A + 512.5 T; B: A half a ring period after
# an edge, B = A + 511.5 T + offset
TIE_ANSWER = {("both", 0.0): 512,
              ("A", 0.0): 512, ("A", 1.0): 512, ("A", -1.0): 513,
              ("B", 0.0): 512, ("B", 1.0): 512, ("B", -1.0): 511}


def params():
    if not PARAM_FILES:
        raise RuntimeError("TV_PARAMS names no parameter file")
    return [load_params(f) for f in PARAM_FILES]


def wanted(name):
    return not ONLY or name in ONLY


def s8(x):
    return x - 256 if x >= 128 else x


async def case(dut, name, body):
    """Run one case's body with its Checks; an exception is a failed check, never a pass."""
    c = Checks(name, dut._log)
    try:
        await body(c)
    except Exception as exc:           # noqa: BLE001 - counted as a failure and reported
        c.check("case ran to its end", False, "%s: %s" % (type(exc).__name__, exc))
        raise
    finally:
        c.write(RESULTS)


def residual_hook(L):
    """Record the ring's free-running frequency error when the align request rises."""
    L.align_residuals = []

    def hook(s, t):
        if s.out.get("align") == 1 and not getattr(s, "_align_prev", 0):
            f = s.ring_freq()
            s.align_residuals.append((t, f / (s.p.n * s.m.f_ref_hz) - 1.0))
        s._align_prev = s.out.get("align", 0)
    L.hooks.append(hook)


def cp_changes(L, t0, t1=None):
    """cp_en's changes (t, value) from model time t0 (to t1)."""
    return [(t, v) for t, n, v in L.changes
            if n == "cp_en" and t >= t0 and (t1 is None or t <= t1)]


async def lock(L, bound=LOCK_BOUND):
    return await L.run(until=lambda s: s.out.get("locked") == 1 or s.out.get("cal_fail") == 1,
                       ref_cycles=bound) and L.out.get("locked") == 1


async def stay_locked(L, c, cycles, what):
    t0 = L.m.t
    n0 = len(L.m.errors)
    dropped = await L.run(until=lambda s: s.out.get("locked") != 1, ref_cycles=cycles)
    c.check("stays locked %d cycles %s" % (cycles, what), not dropped,
            "left lock at %.3f us" % (L.m.t * 1e6) if dropped else "")
    errs = [e for tf, e in L.m.errors[n0:]]
    if errs:
        T = 1.0 / (L.p.n * L.m.f_ref_hz)
        # e > 0: the ring's edge late, the reference early (the early side's tolerance)
        te, tl = (x * T for x in L.p.lockwin_tols(1.0 / T))
        hi, lo = max(errs[-16:]), min(errs[-16:])
        c.check("in-lock error within the lock window's tolerances %s" % what,
                hi < te and -lo < tl,
                "last 16 windows: errors %+.1f .. %+.1f ps (positive: the reference early), "
                "tolerances %.1f ps early, %.1f ps late" % (lo * 1e12, hi * 1e12, te * 1e12,
                                                            tl * 1e12))


async def locked_loop(dut, c, p, f_ref, seed):
    L = Loop(dut, p, f_ref, seed=seed, checks=c)
    residual_hook(L)
    await L.start()
    ok = await lock(L)
    c.check("locks from reset at %.0f MHz" % (f_ref / 1e6), ok,
            "state %s after %d reference cycles" % (L.st, L.ref_rises))
    return L, ok


# ---------------- cases ----------------

def trace_hook(L, rows):
    """At each reference rise: time, state, band, tap, vctl and the ring's free-running error."""
    def hook(s, t):
        if s.last_ev is not None and s.last_ev[1] == "ref" and s.last_ev[2] == 1:
            err = s.ring_freq() / (s.p.n * s.m.f_ref_hz) - 1.0
            rows.append((t, s.st, s.m.band, s.m.tap, s.m.vctl, err, s.out.get("locked")))
    L.hooks.append(hook)


async def cold_start_one(dut, c, p, f_ref, seed):
    L = Loop(dut, p, f_ref, seed=seed, checks=c)
    residual_hook(L)
    rows = []
    if os.environ.get("TV_TRACE"):
        trace_hook(L, rows)
    await L.start()
    ok = await lock(L)
    tag = "%s %.0f MHz" % (p.corner, f_ref / 1e6)
    c.check("locks from power-up (%s) within %d reference cycles" % (tag, LOCK_BOUND), ok,
            "state %s, cal_fail %s" % (L.st, L.out.get("cal_fail")))
    if ok:
        t_lock = L.m.t - L.t_release
        c.figure("lock_time_us %s" % tag, round(t_lock * 1e6, 3))
        res = L.align_residuals[-1][1] if L.align_residuals else None
        c.check("search leaves the ring within 0.6 %% of N f_ref (%s)" % tag,
                res is not None and abs(res) <= 0.006,
                "residual %s" % ("none" if res is None else "%+.3f %%" % (res * 100)))
        if res is not None:
            c.figure("search_residual_pct %s" % tag, round(res * 100, 3))
        c.check("no cal_fail and no loss of lock on the way (%s)" % tag,
                not any(n in ("cal_fail", "lol") and v for _, n, v in L.changes))
        t_srch = L.first_state_after("SEARCH", L.t_release)
        cps = cp_changes(L, L.t_release)
        T_ref = 1.0 / L.m.f_ref_hz
        c.check("the pump's bias on from the search's start to lock, no break (%s)" % tag,
                t_srch is not None and len(cps) == 1 and cps[0][1] == 1
                and t_srch <= cps[0][0] <= t_srch + T_ref,
                "search at %s us, cp_en changes %s" % (
                    None if t_srch is None else round(t_srch * 1e6, 4),
                    [(round(t * 1e6, 4), v) for t, v in cps[:4]]))
        if L.cp_before_inj and L.cp_before_inj[-1][1] is not None:
            c.figure("cp_to_inj_us %s" % tag, round(L.cp_before_inj[-1][1] * 1e6, 3))
        await stay_locked(L, c, 200, "after cold start (%s)" % tag)
    if rows:
        with open(os.environ["TV_TRACE"], "w") as f:
            f.write("# cold start, model with the RTL (tb/test_logic.py): %s, seed %d, parameters %s\n"
                    % (tag, seed, p.source))
            f.write("# t_s state band tap vctl_v ring_err locked (at each reference rise; ring_err: "
                    "free-running frequency at band and vctl over N f_ref, less 1)\n")
            for r in rows:
                f.write("%.9e %s %d %d %.5f %.6f %s\n" % r)
    L.report_violations()
    L.report_counts()
    return L


@cocotb.test()
async def cold_start(dut):
    if not wanted("cold_start"):
        return
    async def body(c):
        if os.environ.get("TV_FREF"):
            L = await cold_start_one(dut, c, params()[0], float(os.environ["TV_FREF"]),
                                     int(os.environ.get("TV_SEED", "0")))
            return
        for k, p in enumerate(params()):
            for f in (50e6, 80e6, 100e6):
                await cold_start_one(dut, c, p, f, seed=11 + k)
    await case(dut, "cold_start", body)


@cocotb.test()
async def count_sign(dut):
    if not wanted("count_sign"):
        return
    async def body(c):
        p = params()[0]
        L, ok = await locked_loop(dut, c, p, 80e6, seed=21)
        if not ok:
            return
        for delta in (+0.005, -0.005, +0.016, -0.016):
            tag = "ring %+.1f %%" % (delta * 100)
            await L.write(A_CTRL, MODE_HOLD)
            await L.run(until=lambda s: s.st == "HOLD", ref_cycles=8)
            await L.run(ref_cycles=40)                       # vctl onto the held tap
            band0, tap0 = L.m.band, L.m.tap
            f_ring = L.ring_freq()
            L.m.f_ref_hz = f_ring / (p.n * (1.0 + delta))
            await L.run(ref_cycles=4)
            await L.write(A_CTRL, MODE_LOCKED)
            n_states = len(L.states)
            left = await L.run(until=lambda s: s.st not in ("HOLD", "CHECK"), ref_cycles=200)
            nxt = L.st
            err = s8(await L.read(A_COUNT))
            want = delta * TARGET
            c.check("count reads the sign of a %s" % tag, left and (err > 0) == (delta > 0) and err != 0,
                    "count less target %+d, expected about %+.1f" % (err, want))
            c.check("count within one edge of the ring's %s" % tag, abs(err - want) <= 1.0 + 1e-9,
                    "%+d against %+.2f" % (err, want))
            expect = "ALIGN" if abs(delta) < 0.006 else "SEARCH"
            c.check("exit check with a %s goes to %s" % (tag, expect), nxt == expect,
                    "went to %s" % nxt)
            ok = await lock(L)
            c.check("locks again after the %s" % tag, ok, "state %s" % L.st)
            if expect == "ALIGN":
                c.check("codes kept through the check (%s)" % tag,
                        (L.m.band, L.m.tap) == (band0, tap0))
            if not ok:
                break
        L.report_violations()
        L.report_counts()
    await case(dut, "count_sign", body)


@cocotb.test()
async def cal_fail(dut):
    if not wanted("cal_fail"):
        return
    async def body(c):
        p = params()[0]
        fastest = 1.0 / min(p.ring_period[15])
        slowest = 1.0 / max(p.ring_period[0])
        for tag, f_ref in (("above the fastest band", 1.25 * fastest / p.n),
                           ("below the slowest band", 0.8 * slowest / p.n)):
            L = Loop(dut, p, f_ref, seed=31, checks=c)
            await L.start()
            got = await L.run(until=lambda s: s.out.get("cal_fail") == 1, ref_cycles=6000)
            c.check("cal_fail for a reference %s (%.1f MHz)" % (tag, f_ref / 1e6), got,
                    "state %s" % L.st)
            if not got:
                continue
            await L.run(until=lambda s: s.m.ref == 0, ref_cycles=2)   # the controls follow on the fall
            c.check("cal_fail with injection and the pump's bias off from the next reference fall (%s)"
                    % tag, L.out["inj_en"] == 0 and L.out["cp_en"] == 0,
                    "inj_en %s cp_en %s" % (L.out["inj_en"], L.out["cp_en"]))
            n0 = len(L.changes)
            await L.run(ref_cycles=300)
            on = [(t, n, v) for t, n, v in L.changes[n0:] if n in ("inj_en", "cp_en", "locked") and v]
            c.check("injection, pump and locked stay off in cal_fail (%s)" % tag, not on,
                    "%s" % on[:2])
            status = await L.read(A_STATUS)
            c.check("status reads cal_fail in its safe state (%s)" % tag,
                    (status & 0x08) and (status >> 4) == ST_CODE["CALFAIL"] and not status & 1,
                    "status 0x%02x" % status)
            t_rs = L.m.t
            await L.write(A_CTRL, 0x80)                     # restart: search again
            again = await L.run(until=lambda s: s.st == "SEARCH", ref_cycles=8)
            back = await L.run(until=lambda s: s.out.get("cal_fail") == 1, ref_cycles=6000)
            c.check("answers a restart: searches again and returns to cal_fail (%s)" % tag,
                    again and back, "state %s" % L.st)
            await L.run(ref_cycles=2)
            cps = cp_changes(L, t_rs)
            c.check("the pump's bias on in the search again, off in cal_fail (%s)" % tag,
                    [v for _, v in cps] == [1, 0] and L.out["cp_en"] == 0,
                    "cp_en changes %s" % [(round(t * 1e6, 3), v) for t, v in cps[:4]])
            L.report_violations()
            L.report_counts()
    await case(dut, "cal_fail", body)


async def lor_case(dut, c, level, seed):
    p = params()[0]
    rng = random.Random(seed)
    f0 = 80e6
    L, ok = await locked_loop(dut, c, p, f0, seed=seed)
    if not ok:
        return
    # stop the reference at a seeded moment of a cycle
    await L.run(ref_cycles=rng.randint(5, 20))
    await L.run(t_max=rng.uniform(0.0, 1.0 / f0))
    t_stop = L.m.t
    t_last_ref = L.t_ref_rise
    L.m.ref_mode = level
    seen = {}

    def hook(s, t):
        if "lor" not in seen and s.out.get("lor") == 1:
            seen["lor"] = (t, s.out["inj_en"], s.out["cp_en"])
    L.hooks.append(hook)
    await L.run(until=lambda s: "lor" in seen, t_max=40.0 / f0)
    c.check("lor flags a reference stuck %s" % level, "lor" in seen,
            "flag %.3f us after the stop" % ((seen["lor"][0] - t_stop) * 1e6) if "lor" in seen
            else "no flag %.2f us after the stop" % ((L.m.t - t_stop) * 1e6))
    if "lor" in seen:
        t_lor, inj, cp = seen["lor"]
        c.check("injection masked in the instant lor rises, the pump's bias kept on (stuck %s)"
                % level, inj == 0 and cp == 1, "inj_en %s cp_en %s" % (inj, cp))
        t_div = 1.0 / f0
        c.figure("lor_delay_div_cycles stuck %s" % level, round((t_lor - t_last_ref) / t_div, 2))
        c.check("lor within 6 divided cycles of the last reference edge (stuck %s)" % level,
                (t_lor - t_last_ref) <= 6.0 * t_div, "%.2f cycles" % ((t_lor - t_last_ref) / t_div))
    n0 = len(L.changes)
    hold = rng.uniform(10.0, 40.0) / f0
    await L.run(t_max=hold)
    on = [(t, n) for t, n, v in L.changes[n0:] if n == "inj_en" and v]
    c.check("injection stays masked while the reference is stuck %s" % level, not on)
    c.check("lor held while the reference is stuck %s" % level, L.out.get("lor") == 1)
    # the reference returns at a seeded random phase: its grid moved on at a slightly other rate
    L.m.f_ref_hz = f0 * (1.0 + rng.uniform(-0.02, 0.02))
    L.m.ref_mode = "run"
    L.m.f_ref_hz = f0
    t_back = L.m.t
    left = await L.run(until=lambda s: s.st != "LOCKED", ref_cycles=16)
    c.check("the reference domain leaves lock once the reference is back (stuck %s)" % level,
            left, "state %s" % L.st)
    aligned = {}

    def hook2(s, t):
        if s.out.get("align") == 1 and "align" not in aligned and t > t_back:
            aligned["align"] = t
    L.hooks.append(hook2)
    ok = await lock(L)
    srch = L.first_state_after("SEARCH", t_back)
    c.check("relock path after the reference returns (stuck %s): search, align, locked" % level,
            ok and srch is not None and "align" in aligned and aligned["align"] > srch,
            "state %s, search at %s, align at %s" % (L.st, srch, aligned.get("align")))
    if ok:
        c.figure("relock_time_us stuck %s" % level, round((L.m.t - t_back) * 1e6, 3))
        cps = cp_changes(L, t_stop)
        c.check("the pump's bias on from the stop through the relock, no break (stuck %s)" % level,
                not cps and L.out.get("cp_en") == 1, "cp_en changes %s" % cps[:4])
        c.check("lor cleared after relock (stuck %s)" % level, L.out.get("lor") == 0)
        status = await L.read(A_STATUS)
        c.check("status keeps the sticky lor bit (stuck %s)" % level, bool(status & 0x04),
                "status 0x%02x" % status)
        await L.write(A_STATUS, 0x04)
        status = await L.read(A_STATUS)
        c.check("sticky lor bit cleared by writing 1 (stuck %s)" % level, not status & 0x04,
                "status 0x%02x" % status)
        await stay_locked(L, c, 100, "after the reference returned (stuck %s)" % level)
    L.report_violations()
    L.report_counts()


@cocotb.test()
async def lor_high(dut):
    if not wanted("lor_high"):
        return
    async def body(c):
        await lor_case(dut, c, "high", seed=41)
    await case(dut, "lor_high", body)


@cocotb.test()
async def lor_low(dut):
    if not wanted("lor_low"):
        return
    async def body(c):
        await lor_case(dut, c, "low", seed=42)
    await case(dut, "lor_low", body)


def switch_hook(L, names=("inj_en", "cp_en", "vc_en", "bypass")):
    """Record the reference's level at each change of the analog controls (between windows:
    the reference's falling half, away from its rising edge where the window sits in lock)."""
    L.switches = []

    def hook(s, t):
        for n in names:
            v = s.out.get(n)
            prev = s._sw_prev.get(n) if hasattr(s, "_sw_prev") else None
            if prev is not None and v != prev:
                s.switches.append((t, n, v, s.m.ref, t - (s.t_ref_rise or 0.0)))
        s._sw_prev = {n: s.out.get(n) for n in names}
    L.hooks.append(hook)


def check_between_windows(L, c, what):
    T = 1.0 / L.m.f_ref_hz
    bad = [x for x in L.switches if not (0.25 * T <= x[4] <= 0.75 * T)]
    c.check("every switch between windows (%s): %d switches" % (what, len(L.switches)), not bad,
            "first at %.3f us, %.2f T after the reference's rise" % (bad[0][0] * 1e6, bad[0][4] / T)
            if bad else "")


async def exit_to_locked(L):
    """Write the locked mode and wait for lock: (locked, and the first CHECK, ALIGN and SEARCH
    after the write, None where none came)."""
    t_exit = L.m.t
    await L.write(A_CTRL, MODE_LOCKED)
    ok = await lock(L)
    return (ok, L.first_state_after("CHECK", t_exit), L.first_state_after("ALIGN", t_exit),
            L.first_state_after("SEARCH", t_exit))


async def mode_case(dut, c, mode, hold_s):
    p = params()[0]
    name = {MODE_HOLD: "holdover", MODE_BYPASS: "bypass"}[mode]
    st_name = {MODE_HOLD: "HOLD", MODE_BYPASS: "BYPASS"}[mode]
    L, ok = await locked_loop(dut, c, p, 80e6, seed=51 + mode)
    if not ok:
        return
    switch_hook(L)
    band0, tap0 = L.out["b"], L.out["tap"]
    t_mode = L.m.t
    await L.write(A_CTRL, mode)
    got = await L.run(until=lambda s: s.st == st_name, ref_cycles=8)
    await L.run(ref_cycles=2)
    o = L.out
    c.check("locked -> %s" % name, got, "state %s" % L.st)
    c.check("%s: injection off, the pump's bias on, ladder on at the held band and tap" % name,
            o["inj_en"] == 0 and o["cp_en"] == 1 and o["vc_en"] == 1 and (o["b"], o["tap"]) == (band0, tap0)
            and o["locked"] == 0,
            "inj %s cp %s vc %s band %s tap %s (held %s %s)" % (o["inj_en"], o["cp_en"], o["vc_en"],
                                                               o["b"], o["tap"], band0, tap0))
    c.check("%s: bypass output %s" % (name, "high" if mode == MODE_BYPASS else "low"),
            o["bypass"] == (1 if mode == MODE_BYPASS else 0))
    n_div = [0]

    def hook(s, t):
        pass
    q_changes0 = L.m.q
    await L.run(t_max=hold_s)
    if mode == MODE_BYPASS:
        c.check("bypass: divider held", L.m.q == 0 and L.m.div == 0, "q %d" % L.m.q)
    c.check("%s held for %.0f us" % (name, hold_s * 1e6), L.st == st_name, "state %s" % L.st)
    ok, chk, al, sr = await exit_to_locked(L)
    err = s8(await L.read(A_COUNT))
    c.check("%s -> locked through the count check, then align" % name,
            ok and chk is not None and al is not None and al > chk and (sr is None or sr > al),
            "check %s align %s search %s, state %s" % (chk, al, sr, L.st))
    c.check("%s exit count within 0.6 %%" % name, abs(err) <= 3, "count less target %+d" % err)
    cps = cp_changes(L, t_mode)
    c.check("the pump's bias on from lock through %s and back to lock, no break" % name,
            not cps and L.out.get("cp_en") == 1, "cp_en changes %s" % cps[:4])
    check_between_windows(L, c, name)
    await stay_locked(L, c, 100, "after leaving %s" % name)
    L.report_violations()
    L.report_counts()


@cocotb.test()
async def holdover(dut):
    if not wanted("holdover"):
        return
    async def body(c):
        await mode_case(dut, c, MODE_HOLD, 100e-6)
    await case(dut, "holdover", body)


@cocotb.test()
async def bypass(dut):
    if not wanted("bypass"):
        return
    async def body(c):
        await mode_case(dut, c, MODE_BYPASS, 5e-6)
    await case(dut, "bypass", body)


@cocotb.test()
async def reset_search(dut):
    if not wanted("reset_search"):
        return
    async def body(c):
        p = params()[0]
        L = Loop(dut, p, 80e6, seed=61, checks=c)
        await L.start()
        await L.run(until=lambda s: s.st == "SEARCH", ref_cycles=400)
        await L.run(ref_cycles=300)                          # some trials into the search
        c.check("in the search before the reset", L.st == "SEARCH", "state %s" % L.st)
        c.check("the pump's bias on in the search", L.out.get("cp_en") == 1 and
                L.out.get("inj_en") == 0, "cp_en %s inj_en %s" % (L.out.get("cp_en"), L.out.get("inj_en")))
        await L.run(until=lambda s: s.m.ref == 0)
        await L.reset()
        await L.run(ref_cycles=3)
        o = L.out
        c.check("reset: every control off, codes at mid-range (band 8; tap 32: tsel[0], gsel[4])",
                (o["bias_en"], o["vc_en"], o["cp_en"], o["inj_en"], o["align"], o["bypass"],
                 o["locked"], o["cal_fail"], o["b"], o["tap"], o["tsel"], o["gsel"]) ==
                (0, 0, 0, 0, 0, 0, 0, 0, 8, 32, 0x01, 0x10),
                str({k: o[k] for k in ("bias_en", "vc_en", "cp_en", "inj_en", "b", "tap", "tsel", "gsel")}))
        await L.run(until=lambda s: s.m.ref == 0)
        await L.release()
        ok = await lock(L)
        c.check("locks after a reset in the middle of the search", ok, "state %s" % L.st)
        if ok:
            c.figure("lock_time_after_reset_us", round((L.m.t - L.t_release) * 1e6, 3))
        L.report_violations()
        L.report_counts()
    await case(dut, "reset_search", body)


@cocotb.test()
async def registers(dut):
    if not wanted("registers"):
        return
    async def body(c):
        p = params()[0]
        L, ok = await locked_loop(dut, c, p, 80e6, seed=71)
        if not ok:
            return
        band0, tap0 = L.out["b"], L.out["tap"]
        for a in (5, 6, 7):
            await L.write(a, 0xFF)
            c.check("unknown address %d reads 0 after a write" % a, await L.read(a) == 0)
        await L.write(A_CTRL, 0x03)                          # reserved mode
        c.check("reserved mode 3 ignored", (await L.read(A_CTRL)) == MODE_LOCKED)
        await L.write(A_CTRL, 0x7C)                          # reserved bits, mode 0
        c.check("reserved control bits read 0", (await L.read(A_CTRL)) == 0)
        for a in (A_BAND, A_TAP, A_COUNT):
            await L.write(a, 0x55)                           # read-only registers
        c.check("band and tap kept through writes to read-only registers",
                (await L.read(A_BAND), await L.read(A_TAP)) == (band0, tap0))
        status = await L.read(A_STATUS)
        c.check("status after the writes: locked, state LOCKED",
                status & 1 and (status >> 4) == ST_CODE["LOCKED"], "status 0x%02x" % status)
        await stay_locked(L, c, 200, "through the unknown writes")
        L.report_violations()
    await case(dut, "registers", body)


@cocotb.test()
async def count_states(dut):
    if not wanted("count_states"):
        return
    async def body(c):
        p = params()[0]
        f0 = 80e6
        L, ok = await locked_loop(dut, c, p, f0, seed=81)
        if not ok:
            return
        seen = {}
        for k in range(24):
            await L.write(A_CTRL, MODE_HOLD)
            await L.run(until=lambda s: s.st == "HOLD", ref_cycles=8)
            await L.run(ref_cycles=40)
            f_ring = L.ring_freq()
            T = 1.0 / f_ring
            # move the ring's phase at the reference's rise to the middle of Johnson state
            # (k mod 8) + 1/2 ring period, by a reference a little slower for 32 cycles
            want = (k % 8) + 0.5
            await L.run(until=lambda s: s.last_ev is not None and s.last_ev[1] == "ref"
                        and s.last_ev[2] == 1, ref_cycles=2)
            phase = JIDX.get(L.last_q, 0) + (L.t_ref_rise - L.t_last_q) / T
            shift = (want - phase) % 8
            f_ref = f_ring / (p.n * (1.0 + 0.001))           # ring 0.1 % fast in the counts
            L.m.f_ref_hz = 32.0 / (32.0 / f_ref + shift * T)
            await L.run(ref_cycles=32)
            L.m.f_ref_hz = f_ref
            n0 = len(L.counts)
            await L.write(A_CTRL, MODE_LOCKED)
            ok = await lock(L)
            for ta, ja, e, r in L.counts[n0:]:
                seen.setdefault(ja, []).append((e, r))
            if not ok or len(seen) == 8 and k >= 7:
                break
        c.check("counts opened at all 8 Johnson states", sorted(seen) == list(range(8)),
                "states seen %s" % sorted(seen))
        for j in sorted(seen):
            bad = [(e, r) for e, r in seen[j] if e != r]
            c.check("count exact from Johnson state %d (%d counts)" % (j, len(seen[j])), not bad,
                    "bench %s rtl %s" % bad[0] if bad else "")
        L.report_violations()
        L.report_counts()
    await case(dut, "count_states", body)


@cocotb.test()
async def count_ties(dut):
    if not wanted("count_ties"):
        return
    async def body(c):
        p = params()[0]
        f0 = 80e6
        L, ok = await locked_loop(dut, c, p, f0, seed=111)
        if not ok:
            return
        ring = []                                     # (time, Johnson index) of the last ring edges

        def hook(s, t):
            if s.t_last_q is not None and (not ring or ring[-1][0] != s.t_last_q):
                ring.append((s.t_last_q, JIDX.get(s.last_q, -1)))
                del ring[:-600]
        L.hooks.append(hook)
        gate = {}

        def at_open(s, t):
            # the step of the gate's opening A: the fall after it is already in the model's grid;
            # the other 127 half-periods put B where the round wants it
            if s._cnt_open is not None and gate.get("todo"):
                gate["todo"] = False
                t_fall = s.t_ref_rise + 0.5 / s.m.f_ref_hz
                s.m.f_ref_hz = 0.5 / ((s.t_ref_rise + gate["b_after_a"] - t_fall) / 127.0)
        L.hooks.append(at_open)
        worst = 0.0
        for where, j, d_ps in TIE_ROUNDS:
            tag = "%s, edge into state %d %s" % (TIE_WHERE[where], j, TIE_SIDE[d_ps])
            await L.write(A_CTRL, MODE_HOLD)
            await L.run(until=lambda s: s.st == "HOLD", ref_cycles=8)
            await L.run(ref_cycles=40)                # the ladder settles: 40 cycles are ~30 of its tau
            T = 1.0 / L.ring_freq()
            d = d_ps * 1e-12
            # every rise on the edge into state j (+d), or half a ring period after it (tie at B)
            off = T / 2 if where == "B" else d
            gate["b_after_a"] = {"both": 512 * T, "A": 512.5 * T, "B": 511.5 * T + d}[where]
            gate["todo"] = where != "both"
            r0 = L.ref_rises
            await L.run(until=lambda s: s.ref_rises > r0, ref_cycles=2)
            t_fall = L.t_ref_rise + 0.5 / L.m.f_ref_hz          # already in the model's grid
            t_q, jq = L.t_last_q, JIDX.get(L.last_q, 0)
            k = max(0, math.ceil((t_fall + 1.2 * T - t_q) / T))
            k += (j - jq - k) % 8
            L.m.f_ref_hz = 0.5 / (t_q + k * T + off - t_fall)   # this one rise moved
            await L.run(until=lambda s: s.m.ref == 0, ref_cycles=2)
            L.m.f_ref_hz = 1.0 / (8.0 * T)                      # then every rise 8 ring periods on
            n0 = len(L.counts)
            await L.write(A_CTRL, MODE_LOCKED)
            got = await L.run(until=lambda s: len(s.counts) > n0, ref_cycles=300)
            gate["todo"] = False
            L.m.f_ref_hz = 1.0 / (8.0 * T)
            if not c.check("exit check's count made (%s)" % tag, got, "state %s" % L.st):
                break
            t_a, j_a, bench, rtl = L.counts[n0]
            t_b = t_a + gate["b_after_a"]
            # where the gate's edges fell against the ring: the nearest edge (offset, state)
            pl = []
            for t_g in (t_a, t_b):
                te, je = min(ring, key=lambda r: abs(r[0] - t_g))
                pl.append(((t_g - te) * 1e12, je))
            tie = {"both": (0, 1), "A": (0,), "B": (1,)}[where]
            far = [g for g in (0, 1) if g not in tie]
            placed = all(abs(pl[g][0] - d_ps) < 0.05 and pl[g][1] == j for g in tie) and \
                all(abs(pl[g][0]) > 0.4 * T * 1e12 for g in far)
            worst = max([worst] + [abs(pl[g][0] - d_ps) for g in tie])
            c.check("tie placed (%s)" % tag, placed,
                    "A %+.3f ps from the edge into state %d, B %+.3f ps from the edge into state %d"
                    % (pl[0][0], pl[0][1], pl[1][0], pl[1][1]))
            want = TIE_ANSWER[(where, d_ps)]
            c.check("count %d (%s)" % (want, tag), rtl == want and bench == want,
                    "rtl %d bench %d" % (rtl, bench))
            ok = await lock(L)
            if not c.check("locks again (%s)" % tag, ok, "state %s" % L.st):
                break
        c.figure("tie_placement_worst_ps", round(worst, 4))
        L.report_violations()
        L.report_counts()
    await case(dut, "count_ties", body)


@cocotb.test()
async def lol(dut):
    if not wanted("lol"):
        return
    async def body(c):
        p = params()[0]
        f0 = 80e6
        L, ok = await locked_loop(dut, c, p, f0, seed=91)
        if not ok:
            return
        t_step = L.m.t
        L.m.f_ref_hz = f0 * 1.05
        got = await L.run(until=lambda s: s.out.get("lol") == 1, ref_cycles=64)
        c.check("loss of lock after a 5 % reference step", got, "state %s" % L.st)
        if got:
            t_lol = L.m.t
            c.figure("lol_after_step_ref_cycles", round((t_lol - t_step) * f0 * 1.05, 1))
            c.check("loss of lock takes the search again", L.first_state_after("SEARCH", t_step)
                    is not None or await L.run(until=lambda s: s.st == "SEARCH", ref_cycles=4))
            ok = await lock(L)
            c.check("locks again at the new reference", ok, "state %s" % L.st)
            if ok:
                cps = cp_changes(L, t_step)
                c.check("the pump's bias on through the loss of lock and the relock, no break",
                        not cps and L.out.get("cp_en") == 1, "cp_en changes %s" % cps[:4])
                c.check("lol output cleared once locked again", L.out.get("lol") == 0)
                status = await L.read(A_STATUS)
                c.check("status keeps the sticky lol bit", bool(status & 0x02), "status 0x%02x" % status)
                await stay_locked(L, c, 100, "after the reference step")
        L.report_violations()
        L.report_counts()
    await case(dut, "lol", body)


@cocotb.test()
async def ring_stopped(dut):
    if not wanted("ring_stopped"):
        return
    async def body(c):
        p = params()[0]
        L = Loop(dut, p, 80e6, seed=95, checks=c)
        L.hold_control("bypass", 1)          # ring and divider held whatever the logic asks
        tmo = {"n": 0, "prev": 0}

        def hook(s, t):
            v = int(s.dut.u_seq.tr_tmo.value)
            tmo["n"] += v and not tmo["prev"]
            tmo["prev"] = v
        L.hooks.append(hook)
        await L.start()
        got = await L.run(until=lambda s: s.out.get("cal_fail") == 1, ref_cycles=3000)
        n_search = tmo["n"]
        c.check("divided line stopped: cal_fail after the count handshakes time out", got,
                "state %s after %d reference cycles" % (L.st, L.ref_rises))
        c.check("four count handshakes timed out before cal_fail", n_search == 4,
                "%d time-outs" % n_search)
        if got:
            c.figure("calfail_after_ref_cycles", L.ref_rises)
            n0 = len(L.changes)
            await L.run(ref_cycles=200)
            on = [(t, n) for t, n, v in L.changes[n0:] if n in ("inj_en", "cp_en", "locked") and v]
            c.check("injection, the pump's bias and locked stay off in cal_fail with the line "
                    "stopped", not on)
            status = await L.read(A_STATUS)
            c.check("answers its registers in cal_fail", (status >> 4) == ST_CODE["CALFAIL"],
                    "status 0x%02x" % status)
            L.release_control("bypass")
            await L.run(ref_cycles=4)
            await L.write(A_CTRL, 0x80)
            t_r = L.m.t
            await L.run(until=lambda s: s.st == "SEARCH", ref_cycles=4)
            ok = await lock(L)
            c.check("once the line runs, a restart locks", ok, "state %s; states since: %s" % (
                L.st, [(round(t * 1e6, 2), s) for t, s in L.states if t >= t_r][:12]))
        L.report_violations()
        L.report_counts()
    await case(dut, "ring_stopped", body)


# ---------------- the ladder's one-hot selects (design review W6) ----------------

@cocotb.test()
async def select_codes(dut):
    if not wanted("select_codes"):
        return
    async def body(c):
        # No register sets the tap (TAP is read-only) and a search visits only the codes its
        # trials need, so every code is set here in the sequencer's code register itself, in
        # holdover, where no transition writes it; the selects, the register read and the
        # model's ladder must follow it through the logic's own falling-edge flops.
        p = params()[0]
        L, ok = await locked_loop(dut, c, p, 80e6, seed=121)
        if not ok:
            return
        await L.write(A_CTRL, MODE_HOLD)
        got = await L.run(until=lambda s: s.st == "HOLD", ref_cycles=8)
        if not c.check("locked -> holdover before the sweep", got, "state %s" % L.st):
            return
        await L.run(ref_cycles=4)
        band0, tap0 = L.out["b"], L.out["tap"]
        t_r = dut.u_seq.t_r
        bad_sel, bad_reg, bad_model, wrong_time = [], [], [], []
        # the codes in an order that changes the group and the tap within it in every way
        # (both kinds at once, one kind only): ascending, then descending by 9 (mod 64)
        order = list(range(64)) + [(63 - 9 * k) % 64 for k in range(64)]
        for n, code in enumerate(order):
            # into the reference's high half, then the code set between two edges
            r0 = L.ref_rises
            await L.run(until=lambda s: s.ref_rises > r0, ref_cycles=2)
            await Timer(1, "ps")                     # out of the read-only phase of the step
            t_r.value = code
            before = (L.out["tsel"], L.out["gsel"])
            # nothing moves until the fall
            await L.step()
            if L.m.ref == 1 and (L.out["tsel"], L.out["gsel"]) != before:
                wrong_time.append(code)
            await L.run(until=lambda s: s.m.ref == 0, ref_cycles=2)
            want = encode_tap(code)
            if (L.out["tsel"], L.out["gsel"]) != want:
                bad_sel.append((code, L.out["tsel"], L.out["gsel"]))
            if L.m.tap != code:
                bad_model.append((code, L.m.tap))
            if n < 64 and code in (0, 7, 8, 31, 32, 55, 56, 63):
                r = await L.read(A_TAP)
                if r != code:
                    bad_reg.append((code, r))
        c.check("every code 0..63 (128 settings): exactly tsel[code % 8] and gsel[code / 8] "
                "high after the next reference fall", not bad_sel,
                "first wrong: code %d tsel 0x%02x gsel 0x%02x" % bad_sel[0] if bad_sel else "")
        c.check("the model's ladder takes every code from the selects", not bad_model,
                "first wrong: code %d model tap %s" % bad_model[0] if bad_model else "")
        c.check("no select moves before the reference falls", not wrong_time,
                "codes %s" % wrong_time[:4])
        c.check("the TAP register reads the code (0, 7, 8, 31, 32, 55, 56, 63)", not bad_reg,
                "first wrong: code %d read %s" % bad_reg[0] if bad_reg else "")
        c.figure("select_codes_checked", len(set(order)))
        # the held code back, the ladder settled, then out of holdover through the count check
        r0 = L.ref_rises
        await L.run(until=lambda s: s.ref_rises > r0, ref_cycles=2)
        await Timer(1, "ps")
        t_r.value = tap0
        await L.run(ref_cycles=40)
        c.check("the held band and tap back on the ladder", (L.out["b"], L.out["tap"]) == (band0, tap0),
                "band %s tap %s, held %s %s" % (L.out["b"], L.out["tap"], band0, tap0))
        await L.write(A_CTRL, MODE_LOCKED)
        ok = await lock(L)
        c.check("locks again after the sweep", ok, "state %s" % L.st)
        L.report_violations()
        L.report_counts()
    await case(dut, "select_codes", body)


@cocotb.test()
async def select_search(dut):
    if not wanted("select_search"):
        return
    async def body(c):
        p = params()[0]
        visited = set()
        for f_ref, seed in ((50e6, 131), (80e6, 132), (100e6, 133)):
            tag = "%.0f MHz" % (f_ref / 1e6)
            L = Loop(dut, p, f_ref, seed=seed, checks=c)
            seen = {"events": 0, "bad": [], "multi": [], "codes": []}

            def hook(s, t, seen=seen):
                seen["events"] += 1
                for n in ("tsel", "gsel"):
                    v = s.out.get(n)
                    if v is None or v == 0 or v & (v - 1):
                        seen["bad"].append((t, n, v))
                prev = getattr(s, "_sel_prev", None)
                now = (s.out.get("tsel"), s.out.get("gsel"))
                if prev is not None and now != prev:
                    # one code change: in each word at most one bit falls and one rises
                    for a, b in zip(prev, now):
                        if a is not None and b is not None and bin(a ^ b).count("1") > 2:
                            seen["multi"].append((t, a, b))
                    seen["codes"].append(s.out.get("tap"))
                s._sel_prev = now
            L.hooks.append(hook)
            await L.start()
            ok = await lock(L)
            c.check("a whole search from reset locks (%s)" % tag, ok, "state %s" % L.st)
            visited |= L.codes_at_fall
            c.check("every event of the search one tsel and one gsel high (%s, %d events)"
                    % (tag, seen["events"]), not seen["bad"],
                    "first: %.3f us %s = %s" % (seen["bad"][0][0] * 1e6, seen["bad"][0][1],
                                                seen["bad"][0][2]) if seen["bad"] else "")
            c.check("each code change moves one select bit off and one on per kind (%s, %d changes)"
                    % (tag, len(seen["codes"])), not seen["multi"],
                    "first: %.3f us 0x%02x -> 0x%02x" % ((seen["multi"][0][0] * 1e6,) + seen["multi"][0][1:])
                    if seen["multi"] else "")
            c.check("the search changed the tap (%s)" % tag, len(seen["codes"]) >= 3,
                    "%d changes" % len(seen["codes"]))
            c.figure("select_changes %s" % tag, len(seen["codes"]))
            c.figure("codes_at_falls %s" % tag, " ".join(str(x) for x in sorted(L.codes_at_fall)))
            L.report_violations()
        c.figure("codes_visited", len(visited))
    await case(dut, "select_search", body)


# ---------------- the pump's bias before its switches (design review V3) ----------------

@cocotb.test()
async def pump_settle(dut):
    if not wanted("pump_settle"):
        return
    async def body(c):
        # cal_fail takes the pump's bias off; bypass raises it again, and a short bypass then the
        # locked mode reach ALIGN (through the exit's count check) before cp_en has been high
        # CP_SETTLE reference cycles: the one path on which ALIGN's wait holds.
        p = params()[0]
        cp_settle = int(dut.u_seq.CP_SETTLE.value)
        settle_tap = int(dut.u_seq.SETTLE_TAP.value)
        worst = max(q.pump_startup for q in params())
        c.check("CP_SETTLE at 100 MHz, the fastest reference, exceeds the pump's start at every "
                "corner's parameters", cp_settle / 100e6 > worst,
                "%d cycles = %.2f us at 100 MHz against bias.pump_startup_s up to %.2f us"
                % (cp_settle, cp_settle / 100e6 * 1e6, worst * 1e6))
        L = Loop(dut, p, 80e6, seed=141, checks=c)
        L.hold_control("bypass", 1)          # the divided line held: the search's counts time out
        mark = {}

        def hook(s, t):
            o = s.out
            if o.get("cp_en") == 1 and "cp" not in mark and s.st == "BYPASS":
                mark["cp"] = (t, s.ref_rises)
            if "cp" in mark and s.st == "ALIGN" and "align" not in mark:
                mark["align"] = (t, s.ref_rises)
            if "cp" in mark and o.get("inj_en") == 1 and "inj" not in mark:
                mark["inj"] = (t, s.ref_rises)
        L.hooks.append(hook)
        await L.start()
        got = await L.run(until=lambda s: s.out.get("cal_fail") == 1, ref_cycles=3000)
        if not c.check("cal_fail with the divided line held", got, "state %s" % L.st):
            return
        await L.run(ref_cycles=2)
        c.check("cal_fail: injection and the pump's bias off",
                L.out["inj_en"] == 0 and L.out["cp_en"] == 0,
                "inj_en %s cp_en %s" % (L.out["inj_en"], L.out["cp_en"]))
        L.release_control("bypass")          # the line runs again, free, at the held codes
        await L.run(ref_cycles=40)           # the ladder at tap 32 settles (tau ~ 20 ns)
        band, tap = L.out["b"], L.out["tap"]
        # the reference where the held codes count 0.1 % fast: the exit's check aligns
        f_ref = L.ring_freq() / (p.n * 1.001)
        L.m.f_ref_hz = f_ref
        tag = "band %d tap %d, %.2f MHz" % (band, tap, f_ref / 1e6)
        await L.write(A_CTRL, MODE_BYPASS)
        got = await L.run(until=lambda s: s.st == "BYPASS", ref_cycles=8)
        await L.run(ref_cycles=2)
        c.check("cal_fail -> bypass: the pump's bias on, injection off (%s)" % tag,
                got and L.out["cp_en"] == 1 and L.out["inj_en"] == 0 and "cp" in mark,
                "state %s cp_en %s inj_en %s" % (L.st, L.out["cp_en"], L.out["inj_en"]))
        await L.run(ref_cycles=20)
        t_exit = L.m.t
        ok, chk, al, sr = await exit_to_locked(L)
        c.check("bypass -> locked through the count check and align, no search (%s)" % tag,
                ok and chk is not None and al is not None and al > chk and sr is None,
                "check %s align %s search %s, state %s" % (chk, al, sr, L.st))
        if not ("cp" in mark and "align" in mark and "inj" in mark):
            c.check("cp_en's rise, ALIGN and inj_en's rise seen", False, str(sorted(mark)))
        else:
            (t_cp, r_cp), (t_al, r_al), (t_inj, r_inj) = mark["cp"], mark["align"], mark["inj"]
            c.figure("cp_to_align_ref_cycles", r_al - r_cp)
            c.figure("cp_to_inj_ref_cycles", r_inj - r_cp)
            c.figure("cp_to_inj_us", round((t_inj - t_cp) * 1e6, 3))
            c.check("ALIGN entered before cp_en had been high CP_SETTLE cycles (the wait holds)",
                    r_al - r_cp < cp_settle, "%d reference cycles, CP_SETTLE %d" % (r_al - r_cp, cp_settle))
            c.check("inj_en rises no earlier than CP_SETTLE reference cycles after cp_en",
                    r_inj - r_cp >= cp_settle and t_inj - t_cp >= cp_settle / f_ref,
                    "%d cycles, %.3f us" % (r_inj - r_cp, (t_inj - t_cp) * 1e6))
            want = cp_settle + settle_tap + 2
            c.check("inj_en rises CP_SETTLE + SETTLE_TAP + 2 = %d reference cycles after cp_en" % want,
                    r_inj - r_cp == want, "%d cycles" % (r_inj - r_cp))
            vc = [t for t, n, v in L.changes if n == "vc_en" and v == 0 and t >= t_exit]
            c.check("vc_en falls in the instant inj_en rises (the entry to TRACK)",
                    bool(vc) and vc[0] == t_inj,
                    "vc_en fell at %s us, inj_en rose at %.4f us" % (
                        round(vc[0] * 1e6, 4) if vc else None, t_inj * 1e6))
            cps = cp_changes(L, t_cp)
            c.check("the pump's bias on from bypass to lock, no break", ok and cps == [(t_cp, 1)],
                    "cp_en changes %s" % [(round(t * 1e6, 3), v) for t, v in cps[:4]])
        if ok:
            await stay_locked(L, c, 100, "after cal_fail and bypass (%s)" % tag)
        L.report_violations()
        L.report_counts()
    await case(dut, "pump_settle", body)

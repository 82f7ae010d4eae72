"""The loop around the logic: tv_logic in Icarus, closed through the event model (tervane_model.Mdll).

Each model event (reference, divider state, divided clock, early/late pulses) drives the RTL's
input pin at its time (1 ps resolution); after the RTL has settled, its outputs set the model's
controls at that same instant, so the next event is computed with them. Events of one instant
(the divider's q and div) are applied together.

The ladder's tap leaves the logic as two one-hot selects, tsel[7:0] (the tap within its group,
code[2:0]) and gsel[7:0] (the group, code[5:3]); the harness decodes them back into the model's
tap code (`tap` in the outputs read), and a select word that is not exactly one-hot (none or two
high, or X/Z) at any event is a violation and leaves the model's tap where it was. At every
reference fall the selects must also decode to the code the sequencer held (u_seq.t_r), and a
select may move only in the instant of a reference fall (or of the reset's assertion).

The outputs' invariants, at every event: injection off while lor is flagged and in bypass;
bypass changing only in the instant of a reference fall (tv_mux's force flop takes it while the
reference is low);
injection and the pump's bias (cp_en) off in cal_fail, from the first reference fall after its
rise (cal_fail rises on a reference rise, the controls follow on the fall); the ladder (vc_en)
and injection never on together; inj_en rising only once cp_en has been high without a break for the parameters'
bias.pump_startup_s (model time).

`Checks` collects the self-checks of one case: each check passes or fails and says why; a failed
check is counted, never dropped. `Loop` is one run of the model and the RTL from a reset.
"""
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from tervane_model import Mdll, Params, ring_period, JOHNSON_CYCLE  # noqa: E402
from gate import gate_count  # noqa: E402
from selects import decode_tap, one_hot_index  # noqa: E402

# RTL output -> model control ("tap": decoded from the one-hot selects tsel and gsel)
CONTROLS = (("bias_en", "bias_en"), ("b", "band"), ("vc_en", "vc_en"), ("tap", "tap"),
            ("cp_en", "cp_en"), ("inj_en", "inj_en"), ("align", "align"), ("bypass", "bypass"))
SELECTS = ("tsel", "gsel")
STATUS = ("locked", "lol", "lor", "cal_fail", "reg_rdata")
OUTPUTS = tuple(o for o, _ in CONTROLS if o != "tap") + SELECTS + STATUS

# sequencer states (tv_seq)
ST = {1: "BIAS", 2: "SEARCH", 3: "CALFAIL", 4: "ALIGN", 5: "TRACK", 6: "LOCKED", 7: "HOLD",
      8: "BYPASS", 9: "CHECK"}
ST_CODE = {v: k for k, v in ST.items()}
JIDX = {q: j for j, q in enumerate(JOHNSON_CYCLE)}
TARGET = 512          # 8 M ring edges over M = 64 reference cycles


class Checks:
    """Self-checks of one case."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.items = []
        self.figures = {}

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.items.append({"name": name, "ok": ok, "detail": detail})
        (self.log.info if ok else self.log.error)("%s %s: %s%s", "PASS" if ok else "FAIL",
                                                   self.case, name, " (%s)" % detail if detail else "")
        return ok

    def figure(self, name, value):
        self.figures[name] = value
        self.log.info("figure %s: %s = %s", self.case, name, value)

    @property
    def failed(self):
        return sum(1 for c in self.items if not c["ok"])

    def write(self, path):
        rec = {"case": self.case, "checks": len(self.items), "failed": self.failed,
               "items": self.items, "figures": self.figures}
        with open(path, "a") as f:
            f.write(json.dumps(rec) + "\n")


def load_params(path):
    return Params.from_json(path)


class Loop:
    """The RTL (dut) around one model instance, from a reset."""

    def __init__(self, dut, p, f_ref, seed=0, checks=None):
        self.dut = dut
        self.p = p
        self.f_ref = float(f_ref)
        self.m = Mdll(p, f_ref, seed=seed)
        self.c = checks
        self.t0_ps = get_sim_time("ps")
        self.ref_rises = 0
        self.t_ref_rise = None
        self.t_release = None
        self.out = {}
        self.changes = []          # (t, output, value) of every output change
        self.state = None
        self.states = []           # (t, state name) at each change of the sequencer's state
        self._writes = []          # pending register writes (addr, data)
        self._wr_phase = 0
        self._rd_addr = None
        self.rdata = None
        self.violations = {}       # invariant -> (count, first time)
        self.q_edges = []          # times of the ring's divider clocks (q changes) in the window of interest
        self.counts = []           # tv_count monitor: (t_A, j_A, bench count, RTL count)
        self._cnt_open = None
        self.now_ps = None         # the simulator's instant (ps) of the step being driven
        self._rose = False         # a reference rise was driven in this step
        self._fell = False         # a reference fall was driven in this step
        self._rst_edge = False     # this read follows the reset's assertion
        self._busy = 0
        self.rst_n = 0
        self.mode_rtl = 0
        self.hooks = []
        self.override = {}         # model controls the bench holds itself (a fault of the analog side)
        self.last_q = 0
        self.t_last_q = None
        self.last_ev = None
        self.codes_at_fall = set()  # tap codes the selects carried at reference falls (checked)
        self.sel_changes = 0       # instants at which a select word changed
        self.t_cp_rise = None      # model time of cp_en's last rise (None while cp_en is low)
        self._cf_fall = False      # a reference fall seen since cal_fail rose
        self.cp_before_inj = []    # (t, cp_en high for (s)) at each rise of inj_en

    # ---- pins ------------------------------------------------------------------------------

    def _drive_initial(self):
        d = self.dut
        d.ref_clk.value = self.m.ref
        d.div.value = self.m.div
        d.q.value = self.m.q
        d.early.value = 0
        d.late.value = 0
        d.reg_wr.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.rst_n.value = 0
        self.rst_n = 0

    def _apply(self, t, name, val):
        d = self.dut
        if name == "ref":
            d.ref_clk.value = val
            if val == 1:
                self.ref_rises += 1
                self.t_ref_rise = t
                self._rose = True
            else:
                self._fell = True
                self._reg_phase()
        elif name == "q":
            d.q.value = val
            self.last_q = val
            self.t_last_q = t
            if self._cnt_open is not None:
                self._cnt_open["q_at"].append(self.now_ps)
        elif name == "div":
            d.div.value = val
        elif name == "early":
            d.early.value = val
        elif name == "late":
            d.late.value = val

    def _reg_phase(self):
        """Register port: a write is put up on a reference fall and taken down on the next."""
        d = self.dut
        if self._wr_phase:
            d.reg_wr.value = 0
            self._wr_phase = 0
        elif self._writes:
            a, v = self._writes.pop(0)
            d.reg_addr.value = a
            d.reg_wdata.value = v
            d.reg_wr.value = 1
            self._wr_phase = 1

    # ---- tv_count monitor: the ring edges between the gate's reference edges ----------------
    # Run once a step, after all of the step's events are driven and the RTL has settled: the
    # edges driven in the instant of a reference rise are before its sample (tb/gate.py).

    def _count_edge_ref(self):
        o = self._cnt_open
        if o is not None and o["t_b"] is None:
            o["rises"] += 1
            if o["rises"] == 64:
                o["t_b"] = self.t_ref_rise
                o["closed_edges"] = gate_count(o["q_at"], o["a"], self.now_ps)

    def _monitor_count(self, t):
        cnt = self.dut.u_count
        busy = int(cnt.busy.value)
        rose, self._rose = self._rose, False
        if rose:
            self._count_edge_ref()
        if busy and not self._busy and rose:
            # meas taken at this step's reference rise: the gate opens here (A)
            self._cnt_open = {"t_a": self.t_ref_rise, "a": self.now_ps,
                              "j_a": JIDX.get(self.last_q, -1), "q_at": [],
                              "rises": 0, "t_b": None, "closed_edges": None}
        if int(cnt.done.value) and self._cnt_open is not None and self._cnt_open["t_b"] is not None:
            o = self._cnt_open
            rtl = int(cnt.count.value)
            self.counts.append((o["t_a"], o["j_a"], o["closed_edges"], rtl))
            self._cnt_open = None
        self._busy = busy

    # ---- outputs -> controls ---------------------------------------------------------------

    def _read_outputs(self, t):
        d = self.dut
        m = self.m
        new = {}
        for name in OUTPUTS:
            v = getattr(d, name).value
            try:
                new[name] = int(v)
            except ValueError:
                new[name] = None
                if self.rst_n:
                    self._violate("output %s unknown (%s)" % (name, v), t)
        fell = self._fell                # a reference fall in this step (_check_selects takes it)
        self._check_selects(t, new)
        for o, ctl in CONTROLS:
            v = new[o]
            if v is not None and self.out.get(o) != v and ctl not in self.override:
                setattr(m, ctl, v)
        for name, v in new.items():
            if self.out.get(name) != v:
                self.changes.append((t, name, v))
        prev, self.out = self.out, new
        st = int(d.u_seq.st.value)
        if st != self.state:
            self.state = st
            self.states.append((t, ST.get(st, str(st))))
        self._monitor_count(t)
        # invariants of the logic's outputs
        o = new
        if o["lor"] and o["inj_en"]:
            self._violate("injection on while lor is flagged", t)
        # cal_fail rises on a reference rise, the controls follow on the next fall
        if o["cal_fail"] != 1:
            self._cf_fall = False
        elif fell:
            self._cf_fall = True
        if o["cal_fail"] and self._cf_fall and (o["inj_en"] or o["cp_en"]):
            self._violate("injection or pump on in cal_fail (from the reference fall after its "
                          "rise)", t)
        if o["vc_en"] and o["inj_en"]:
            self._violate("ladder and injection on together", t)
        if o["bypass"] and o["inj_en"]:
            self._violate("injection on in bypass", t)
        # tv_mux takes bypass through its force flop, which needs it to change while the
        # reference is low: only in the instant of a reference fall (or of reset)
        if "bypass" in prev and prev["bypass"] != o["bypass"] and not (fell or self._rst_edge):
            self._violate("bypass changed outside a reference fall", t)
        self._check_pump_start(t, prev, o)
        for h in self.hooks:
            h(self, t)

    def _check_pump_start(self, t, prev, o):
        """inj_en rises only once cp_en has been high without a break for the parameters'
        bias.pump_startup_s (model time): the pump's bias settled before its switches act."""
        if o["cp_en"] != 1:
            self.t_cp_rise = None
        elif prev.get("cp_en") != 1:
            self.t_cp_rise = t
        if o["inj_en"] == 1 and prev.get("inj_en") != 1:
            on = None if self.t_cp_rise is None else t - self.t_cp_rise
            self.cp_before_inj.append((t, on))
            if on is None or on < self.p.pump_startup:
                self._violate("injection on before cp_en has been high bias.pump_startup_s "
                              "(%.2f us)" % (self.p.pump_startup * 1e6), t)

    def _check_selects(self, t, new):
        """The ladder's selects at this event: each word exactly one-hot (X/Z counted too),
        decoded into new["tap"] (None when either is not one-hot: the model's tap is left
        alone); a change only in the instant of a reference fall or of reset; at a reference
        fall, the code the sequencer holds (u_seq.t_r), which a fall does not move."""
        for name in SELECTS:
            if one_hot_index(new[name]) is None:
                self._violate("select %s not one-hot (none or two high, or X/Z)" % name, t)
        new["tap"] = decode_tap(new["tsel"], new["gsel"])
        fall, self._fell = self._fell, False
        moved = [n for n in SELECTS if n in self.out and self.out[n] != new[n]]
        if moved:
            self.sel_changes += 1
            if not (fall or self._rst_edge):
                self._violate("a select moved outside a reference fall", t)
        if fall and self.rst_n:
            try:
                held = int(self.dut.u_seq.t_r.value)
            except ValueError:
                held = None
            if held is None or new["tap"] != held:
                self._violate("selects at a reference fall do not carry the sequencer's code", t)
            else:
                self.codes_at_fall.add(held)

    def _violate(self, what, t):
        n, t1 = self.violations.get(what, (0, t))
        self.violations[what] = (n + 1, t1)

    # ---- time ------------------------------------------------------------------------------

    async def _goto(self, t):
        target = self.t0_ps + int(round(t * 1e12))
        now = get_sim_time("ps")
        await Timer(max(1, target - now), "ps")

    async def step(self, until=None):
        """One model event (with those of the same instant); None once `until` is reached."""
        ev = self.m.next_event(until=until)
        if ev is None:
            return None
        t, name, val = ev
        self.last_ev = ev
        await self._goto(t)
        self.now_ps = get_sim_time("ps")
        self._rose = False
        self._fell = False
        self._apply(t, name, val)
        while True:
            e2 = self.m.next_event(until=t + 0.4e-12)
            if e2 is None:
                break
            self._apply(e2[0], e2[1], e2[2])
        if self._rd_addr is not None:
            self.dut.reg_addr.value = self._rd_addr
        await ReadOnly()
        self._read_outputs(t)
        if self._rd_addr is not None:
            self.rdata = self.out["reg_rdata"]
            self._rd_addr = None
        return ev

    async def run(self, until=None, ref_cycles=None, t_max=None):
        """Run until `until(self)` is true (True), or ref_cycles reference rises or model time
        t_max pass (False)."""
        r0 = self.ref_rises
        if ref_cycles is None and t_max is None:
            ref_cycles, t_max = 20000, 1e-3      # no run without a bound
        t_lim = None if t_max is None else self.m.t + t_max
        while True:
            if until is not None and until(self):
                return True
            if ref_cycles is not None and self.ref_rises - r0 >= ref_cycles:
                return False
            ev = await self.step(until=t_lim)
            if ev is None:
                return False

    # ---- start-up and registers ------------------------------------------------------------

    async def start(self, reset_cycles=4):
        """Reset held for reset_cycles reference cycles, released on a reference fall."""
        await Timer(1, "ps")                 # out of a previous case's read-only phase
        self._drive_initial()
        await Timer(1, "ps")
        self.t0_ps = get_sim_time("ps") - int(round(self.m.t * 1e12))
        await ReadOnly()
        self._read_outputs(self.m.t)
        await self.run(ref_cycles=reset_cycles)
        await self.run(until=lambda s: s.m.ref == 0)
        await self.release()

    async def release(self):
        await self._goto(self.m.t)
        self.dut.rst_n.value = 1
        self.rst_n = 1
        self.t_release = self.m.t
        await ReadOnly()
        self._read_outputs(self.m.t)

    async def reset(self):
        await self._goto(self.m.t)
        self.dut.rst_n.value = 0
        self.rst_n = 0
        await ReadOnly()
        self._rst_edge = True
        self._read_outputs(self.m.t)
        self._rst_edge = False

    async def write(self, addr, data):
        self._writes.append((addr, data))
        await self.run(until=lambda s: not s._writes and not s._wr_phase, ref_cycles=8)

    async def read(self, addr):
        while self._writes or self._wr_phase:
            await self.step()
        self._rd_addr = addr
        self.rdata = None
        while self.rdata is None:
            await self.step()
        return self.rdata

    def hold_control(self, ctl, value):
        """Hold a model control at value, whatever the RTL drives (an analog-side fault)."""
        self.override[ctl] = value
        setattr(self.m, ctl, value)

    def release_control(self, ctl):
        """Give a held control back to the RTL's output."""
        self.override.pop(ctl, None)
        for o, c in CONTROLS:
            if c == ctl and self.out.get(o) is not None:
                setattr(self.m, ctl, self.out[o])

    # ---- looking ---------------------------------------------------------------------------

    @property
    def st(self):
        return ST.get(self.state, str(self.state))

    def ring_freq(self):
        """Free-running frequency of the ring at the model's present band and vctl."""
        return 1.0 / ring_period(self.p, self.m.band, self.m.vctl)

    def first_state_after(self, name, t):
        for ts, s in self.states:
            if ts >= t and s == name:
                return ts
        return None

    def report_violations(self):
        for what, (n, t1) in sorted(self.violations.items()):
            self.c.check("invariant: " + what, False, "%d times, first at %.3f us" % (n, t1 * 1e6))
        if not self.violations:
            self.c.check("invariants (lor, cal_fail and bypass mask injection, cal_fail the "
                         "pump too; bypass changes only at a reference fall; ladder and "
                         "injection never together; injection only once "
                         "cp_en has been high bias.pump_startup_s; no unknown output; the "
                         "ladder's selects one-hot each at every event, moved only at reference "
                         "falls, and at each fall the sequencer's code)", True)

    def report_counts(self):
        """Every count of tv_count against the ring edges the bench saw between the gate's edges."""
        bad = [(ta, ja, e, r) for ta, ja, e, r in self.counts if e != r]
        if self.counts:
            self.c.check("counts exact (%d counts)" % len(self.counts), not bad,
                         "" if not bad else "first wrong: t=%.3f us start state %d bench %d rtl %d" %
                         (bad[0][0] * 1e6, bad[0][1], bad[0][2], bad[0][3]))

"""The edge-by-edge model of the MDLL in time (the architecture, sections 1 and 2).

Times are those of the signals at the mux's pins: the reference `ref` (the reference buffer's
delay is part of the injection path d), the ring's feedback `fbk`, and the line's input. One
ring period runs from an edge at the line's input (t_e: a fbk edge passed by the mux, an
injected reference edge, or a restart) to the ring's own next rising edge at fbk, t_f = t_e + T,
with T = T(band, vctl) taken at mid-period.

Divider: a Johnson counter clocked on tap2's rise, about 0.5 T after each line edge (modelled
at t_e + T/2); state 0000 arms the window around the next fbk rise; inj_en is retimed on the
entry to 1111 (so it acts between windows); held at 0000 while bias_en is low or the line is
forced. Window: opens o T before t_f and closes c T after (o, c from the window table at 1/T).
Inside it the mux passes the reference in place of fbk:

    reference high at the opening (early)   injected at the opening:  t_e' = t_open + d
    reference rises in the window           injected as it comes:     t_e' = t_ref + d
    reference still low at the close (late) the line's edge at close: t_e' = t_close

PFD, clipped to the window and reset at its close: e = t_f - t_ref_pd, t_ref_pd the reference's
rise clipped to [t_open, t_close]; charge Q(e) onto C once both edges are in (at the close if the
reference never came), while the pump is usable: the parameters' charge table, linear between its
points and on its end slopes outside (pump.py), or Q = G (e - e0) from a file without one. The
pump is usable from

    t_ready = max(t_bias_en + bias.startup_s, t_cp_en + bias.pump_startup_s)

t_bias_en and t_cp_en the last rises of bias_en and cp_en, each held high since (the pump's bias
restarts from its rails at every rise of cp_en); a window before t_ready charges nothing.
vctl: pulled to the ladder's tap with tau while vc_en; held between windows while the pump is
usable; discharged by leak_a otherwise (before t_ready too). Lock window, with its two
tolerances at 1/T (te, tl: the parameters' table, linear in frequency): early when the
reference is already high te T before t_f, late when it is still low tl T after; each flag a
pulse from the late sample, t_f + tl T, lasting 4 ring periods.
Align: with align high, the first line fall (at the divider's clock) that finds the reference
low sets the force flop: the line and divider are held; the next reference rise releases both
and is the line's edge 0. Bypass: the output follows the reference; ring and divider held (the
mux's force flop, set from bypass's rise and kept set through the reference's high halves).
Leaving it with the reference low (the logic changes bypass on the reference's fall) leaves the
flop set, and the next reference rise releases ring and divider as align's release does (edge
0); with the reference high the flop clears at once: the line's next edge comes from fbk, half a
period on, or from the reference's last rise if that comes later.
"""
import heapq
import math

import numpy as np

from .params import ParamsError
from .ring import table, line_gain

INF = float("inf")
FLAG_PERIODS = 4          # width of an early or late pulse, in ring periods
_P_REF, _P_INT, _P_EXT = 0, 1, 2   # order of events at one instant


def johnson_next(q):
    """Next state of the divider's Johnson counter (bit k = q_k): shift q0 -> q1 -> q2 -> q3,
    q0 <- NOR(q3, NOT q1 AND q2); the eight invalid states join the cycle within 5 clocks."""
    q0, q1, q2, q3 = q & 1, (q >> 1) & 1, (q >> 2) & 1, (q >> 3) & 1
    d0 = 0 if (q3 or ((not q1) and q2)) else 1
    return d0 | (q0 << 1) | (q1 << 2) | (q2 << 3)


JOHNSON_CYCLE = (0, 1, 3, 7, 15, 14, 12, 8)   # 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001 (q0 first)


# ---- the loop from a preset state, cycle by cycle ----------------------------------------------

def track(p, band, vctl0, e0_s, n_cycles, f_ref):
    """The loop in track (injection and pump on, no leakage) from a preset: vctl0 on the
    capacitor and the ring's own 8th edge e0_s late at the first window (reference rise at 0).

    Returns (e, vctl): e[k] the error the PFD sees at window k (t_f - t_ref, clipped to the
    window; positive = ring late), vctl[k] the control voltage before window k's charge.
    The same rules as Mdll, one reference cycle a step: with vctl constant between windows the
    eight periods of a cycle are equal."""
    tab = table(p)
    b = int(band)
    n, d, cap, vdd = p.n, p.inject_path, p.cap, p.vdd
    t_ref = 1.0 / f_ref
    e_out = np.empty(n_cycles)
    v_out = np.empty(n_cycles)
    v = float(vctl0)
    e = float(e0_s)
    T = tab.period(b, v)
    for k in range(n_cycles):
        o, c = p.window_fracs(1.0 / T)
        t_open, t_close = e - o * T, e + c * T        # t_f = e, the reference rises at 0
        if t_open > 0.0:          # reference already high at the opening
            t_pd, t_next = t_open, t_open + d
        elif t_close >= 0.0:      # reference rises inside the window
            t_pd, t_next = 0.0, d
        else:                     # reference later than the close
            t_pd, t_next = t_close, t_close
        e_pd = e - t_pd
        e_out[k], v_out[k] = e_pd, v
        v += p.pump_charge(e_pd) / cap
        v = 0.0 if v < 0.0 else (vdd if v > vdd else v)
        T = tab.period(b, v)
        e = t_next + n * T - t_ref
    return e_out, v_out


# ---- the event model ----------------------------------------------------------------------------

class Mdll:
    """Event model of the MDLL for a logic bench (see the module's docstring for its rules).

    Controls (attributes; set them whenever the logic's outputs change, at m.t):
        bias_en, band (0..15), vc_en, tap (0..63), cp_en, inj_en, align, bypass,
        ref_mode ("run", "high", "low"), f_ref_hz
    m.next_event(until=None) -> (t_s, name, value), the next event in time order given the
    controls as they stand: "ref" 0/1, "div" 0/1, "q" 0..15, "early"/"late" 1 then 0.
    With `until`, returns None (and moves m.t to until) if nothing happens before it.
    State: m.t, m.vctl, m.errors [(t_f, e_s) at each window], m.q, m.div, m.ref.
    """

    CONTROLS = ("bias_en", "band", "vc_en", "tap", "cp_en", "inj_en", "align", "bypass",
                "ref_mode", "f_ref_hz")

    def __init__(self, p, f_ref_hz, seed=0, vctl0=0.0, ref_phase_s=None, ring_jitter=False):
        if not f_ref_hz > 0:
            raise ValueError("f_ref_hz must be positive")
        if p.scope != "full":
            raise ParamsError("%s: the event model needs a full parameters file (scope %r has no "
                              "lock window, bias start-up, ladder settling or every band)"
                              % (p.where, p.scope))
        self.p = p
        self._tab = table(p)
        self._rng = np.random.default_rng(seed)
        self._sig2 = 0.0        # ring thermal period variance per second of period (c)
        if ring_jitter:
            if p.noise is None:
                raise ValueError("ring_jitter needs the parameters' noise section")
            nz = p.noise
            self._sig2 = nz["ring_thermal_l1mhz"] * 1e12 / nz["f0_hz"] ** 2
        self.t = 0.0
        self.errors = []
        # controls
        self._bias_en = 0
        self._band = 0
        self._vc_en = 0
        self._tap = 0
        self._cp_en = 0
        self._inj_en = 0
        self._align = 0
        self._bypass = 0
        self._ref_mode = "run"
        self._f_ref = float(f_ref_hz)
        # vctl: anchored value, evolved by the present controls
        self._tv = 0.0
        self._v = float(vctl0)
        self._t_bias = None     # bias_en's last rise (None while low)
        self._t_cp = None       # cp_en's last rise (None while low)
        # reference: a running grid under the actual level, plus a pending forced transition
        half = 0.5 / self._f_ref
        self._g_t = half if ref_phase_s is None else float(ref_phase_s)
        self._g_val = 1
        self._ref_force = None
        self.ref = 0
        self._hist = [(-INF, 0)]
        # divider, force flop, window
        self.q = 0
        self.div = 0
        self._inj_r = False
        self._frc = False
        self._win = None
        # event queue of the ring side
        self._heap = []
        self._seq = 0
        self._gen = 0
        T = self._tab.period(0, self._v)
        te = -float(self._rng.uniform(0.0, T / 2))   # the ring runs from power-up, seeded phase
        self._push(te + T / 2, _P_INT, "clk", (te, T))

    # ---- controls ----------------------------------------------------------------------------

    def set(self, **controls):
        for k, v in controls.items():
            if k not in self.CONTROLS:
                raise AttributeError("no control %r" % k)
            setattr(self, k, v)

    def _mk(name):
        def get(self):
            return getattr(self, "_" + name)

        def put(self, value):
            self._control(name, value)
        return property(get, put)

    bias_en = _mk("bias_en")
    band = _mk("band")
    vc_en = _mk("vc_en")
    tap = _mk("tap")
    cp_en = _mk("cp_en")
    inj_en = _mk("inj_en")
    align = _mk("align")
    bypass = _mk("bypass")
    ref_mode = _mk("ref_mode")
    del _mk

    @property
    def f_ref_hz(self):
        return self._f_ref

    @f_ref_hz.setter
    def f_ref_hz(self, f):
        if not f > 0:
            raise ValueError("f_ref_hz must be positive")
        self._f_ref = float(f)

    def _control(self, name, value):
        now = self.t
        if name == "ref_mode":
            if value not in ("run", "high", "low"):
                raise ValueError("ref_mode must be 'run', 'high' or 'low', got %r" % (value,))
            self._set_ref_mode(value)
            return
        if name == "band":
            b = int(value)
            if b != value or not 0 <= b <= 15:
                raise ValueError("band must be 0..15, got %r" % (value,))
            self._band = b
            return
        if name == "tap":
            k = int(value)
            if k != value or not 0 <= k <= 63:
                raise ValueError("tap must be 0..63, got %r" % (value,))
            self._anchor(now)
            self._tap = k
            return
        v = 1 if value else 0
        old = getattr(self, "_" + name)
        if v == old:
            return
        self._anchor(now)
        setattr(self, "_" + name, v)
        if name == "bias_en":
            if v:
                self._t_bias = now
            else:
                self._t_bias = None
                self._inj_r = False
                self._set_q(now, 0)
        elif name == "cp_en":
            self._t_cp = now if v else None
        elif name == "bypass":
            if v:
                self._gen += 1            # ring and divider held; the window (if any) dropped
                self._win = None
                self._frc = False
                self._inj_r = False
                self._set_q(now, 0)
            else:
                self._leave_bypass(now)

    # ---- vctl ---------------------------------------------------------------------------------

    def _ready_at(self):
        """t_ready: the instant from which the pump charges (None while bias_en or cp_en is low)."""
        if self._t_bias is None or self._t_cp is None:
            return None
        return max(self._t_bias + self.p.bias_startup, self._t_cp + self.p.pump_startup)

    def _v_at(self, t):
        p = self.p
        v, tv = self._v, self._tv
        if t <= tv:
            return v
        if self._vc_en:
            vt = p.ladder_v[self._tap]
            return vt + (v - vt) * math.exp(-(t - tv) / p.ladder_tau)
        t_hold = INF
        r = self._ready_at()
        if r is not None:
            t_hold = max(tv, r)
        t_leak_end = min(t, t_hold)
        if t_leak_end > tv:
            v -= p.leak / p.cap * (t_leak_end - tv)
            if v < 0.0:
                v = 0.0
            elif v > p.vdd:
                v = p.vdd
        return v

    def _anchor(self, t):
        if t > self._tv:
            self._v = self._v_at(t)
            self._tv = t

    @property
    def vctl(self):
        return self._v_at(self.t)

    def _pump_on(self, t):
        r = self._ready_at()
        return r is not None and t >= r

    # ---- reference ----------------------------------------------------------------------------

    def _ref_level(self, t):
        h = self._hist
        for i in range(len(h) - 1, -1, -1):
            if h[i][0] <= t:
                return h[i][1]
        return 0

    def _grid_catch_up(self, t):
        while self._g_t <= t:
            self._g_t += 0.5 / self._f_ref
            self._g_val ^= 1

    def _set_ref_mode(self, mode):
        now = self.t
        self._grid_catch_up(now)
        self._ref_mode = mode
        target = {"high": 1, "low": 0}.get(mode, 1 - self._g_val)
        self._ref_force = (now, target) if target != self.ref else None

    def _next_ref(self):
        if self._ref_force is not None:
            return self._ref_force
        if self._ref_mode == "run":
            return (self._g_t, self._g_val)
        return None

    def _take_ref(self, t, v):
        if self._ref_force is not None:
            self._ref_force = None
        else:
            self._g_t += 0.5 / self._f_ref
            self._g_val ^= 1
        if v == self.ref:
            return False
        self.ref = v
        h = self._hist
        h.append((t, v))
        if len(h) > 32:
            del h[:16]
        if v == 1:
            if self._frc:                  # the force flop's release (align, bypass): edge 0
                self._frc = False
                self._restart(t + self.p.inject_path, t)
            else:
                w = self._win
                if w is not None and not w["inj"] and w["t_open"] <= t <= w["t_close"]:
                    w["t_rp"] = t
                    self._inject(w, t + self.p.inject_path)
                    if w["fb"]:
                        self._charge(w, t)
        return True

    # ---- ring, divider, window ------------------------------------------------------------------

    def _push(self, t, prio, kind, data, gen=True):
        self._seq += 1
        heapq.heappush(self._heap, (t, prio, self._seq, kind, self._gen if gen else -1, data))

    def _set_q(self, t, q):
        if q != self.q:
            self.q = q
            self._push(t, _P_EXT, "q", q, gen=False)
            d = (q >> 3) & 1
            if d != self.div:
                self.div = d
                self._push(t, _P_EXT, "div", d, gen=False)

    def _period(self, t):
        T = self._tab.period(self._band, self._v_at(t))
        if self._sig2 > 0.0:
            T += math.sqrt(self._sig2 * T) * self._rng.standard_normal()
        return T

    def _restart(self, te, now):
        T = self._period(now)
        self._push(te + T / 2, _P_INT, "clk", (te, T))

    def _leave_bypass(self, now):
        """bypass falls. Reference low: the force flop stays set (its clear is held off only
        while bypass and the flop are both high, and acts with the reference's rise), so the
        next reference rise releases ring and divider (_take_ref: edge 0). Reference high: the
        clear acts at once; the line had followed the reference (its edge at the last rise, d
        later), and fbk's level takes over: the ring's own next rising edge T after that edge,
        or half a period on if fbk has already fallen (a short half-period: the logic never
        changes bypass while the reference is high)."""
        if not self.ref:
            self._frc = True
            return
        T = self._period(now)
        last_rise = next((t for t, v in reversed(self._hist) if v == 1), -INF)
        te = max(last_rise + self.p.inject_path, now - T / 2)
        self._push(te + T / 2, _P_INT, "clk", (te, T))

    def _clock(self, tc, te, T_prev):
        if self._align and self._ref_level(tc) == 0:       # the force flop sets on fbk's fall
            self._frc = True
            self._inj_r = False
            self._set_q(tc, 0)
            return
        if self._bias_en:
            q = johnson_next(self.q)
            if q == 15:
                self._inj_r = bool(self._inj_en)
        else:
            q = 0
            self._inj_r = False
        self._set_q(tc, q)
        T = self._period(tc)
        tf = te + T
        if q == 0 and self._inj_r:
            o, c = self.p.window_fracs(1.0 / T)
            self._push(max(tf - o * T, tc), _P_INT, "open", (tf, T, o, c))
        else:
            self._push(tf + T / 2, _P_INT, "clk", (tf, T))

    def _open(self, t_open, tf, T, o, c):
        te, tl = self.p.lockwin_tols(1.0 / T)
        w = {"t_open": t_open, "t_f": tf, "t_close": tf + c * T, "T": T, "inj": False,
             "t_rp": None, "fb": False, "charged": False, "tol_early": te * T,
             "tol_late": tl * T}
        self._win = w
        if self._ref_level(t_open) == 1:                  # early: injected at the opening
            w["t_rp"] = t_open
            self._inject(w, t_open + self.p.inject_path)
        self._push(tf, _P_INT, "fb", None)
        self._push(tf + w["tol_late"], _P_INT, "sample", None)
        self._push(w["t_close"], _P_INT, "close", None)

    def _inject(self, w, te):
        w["inj"] = True
        self._push(te + w["T"] / 2, _P_INT, "clk", (te, w["T"]))

    def _charge(self, w, now):
        if w["charged"]:
            return
        w["charged"] = True
        t_pd = w["t_rp"] if w["t_rp"] is not None else w["t_close"]
        e = w["t_f"] - t_pd
        self.errors.append((w["t_f"], e))
        if self._pump_on(now):
            p = self.p
            self._anchor(now)
            v = self._v + p.pump_charge(e) / p.cap
            self._v = 0.0 if v < 0.0 else (p.vdd if v > p.vdd else v)

    def _internal(self, t, kind, data):
        if kind == "clk":
            self._clock(t, data[0], data[1])
            return
        w = self._win
        if w is None:
            return
        if kind == "fb":
            w["fb"] = True
            if w["t_rp"] is not None:
                self._charge(w, t)
        elif kind == "sample":
            tf = w["t_f"]
            width = FLAG_PERIODS * w["T"]
            if self._ref_level(tf - w["tol_early"]) == 1:
                self._push(t, _P_EXT, "early", 1, gen=False)
                self._push(t + width, _P_EXT, "early", 0, gen=False)
            elif self._ref_level(t) == 0:
                self._push(t, _P_EXT, "late", 1, gen=False)
                self._push(t + width, _P_EXT, "late", 0, gen=False)
        elif kind == "close":
            if not w["inj"]:                               # late: the line's edge at the close
                self._inject(w, w["t_close"])
            self._charge(w, t)
            self._win = None

    # ---- the event loop -----------------------------------------------------------------------

    def next_event(self, until=None):
        heap = self._heap
        while True:
            r = self._next_ref()
            ht = heap[0][0] if heap else INF
            if r is not None and r[0] <= ht:
                t, v = r
                if until is not None and t > until:
                    break
                changed = self._take_ref(t, v)
                if changed:
                    self.t = t
                    return (t, "ref", v)
                continue
            if not heap:
                break
            if until is not None and ht > until:
                break
            t, prio, _, kind, gen, data = heapq.heappop(heap)
            if prio == _P_INT:
                if gen == self._gen:
                    if kind == "open":
                        self._open(t, *data)
                    else:
                        self._internal(t, kind, data)
                continue
            self.t = t
            return (t, kind, data)
        if until is not None:
            self.t = max(self.t, until)
        return None

    def advance_to(self, t):
        """Run until time t, returning the events passed (a list)."""
        out = []
        while True:
            ev = self.next_event(until=t)
            if ev is None:
                return out
            out.append(ev)

    # ---- presets ------------------------------------------------------------------------------

    def preset_track(self, band, vctl, e_s):
        """Put the model in track now (bias and pump started, injection on, band and vctl set)
        with the ring's own edge e_s after the reference's next rise at the first window."""
        now = self.t
        self._gen += 1
        self._win = None
        self._frc = False
        self._band = int(band)
        self._bias_en, self._cp_en, self._inj_en, self._vc_en = 1, 1, 1, 0
        self._align = self._bypass = 0
        self._t_bias = now - self.p.bias_startup
        self._t_cp = now - self.p.pump_startup
        self._v, self._tv = float(vctl), now
        T = self._tab.period(self._band, self._v)
        self._grid_catch_up(now + 2 * T)
        t_r = self._g_t if self._g_val == 1 else self._g_t + 0.5 / self._f_ref
        tf = t_r + e_s
        self._inj_r = True
        self._set_q(now, 0)
        o, c = self.p.window_fracs(1.0 / T)
        self._push(tf - o * T, _P_INT, "open", (tf, T, o, c))

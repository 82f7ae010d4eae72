"""The parameters file: the block figures the model runs on, at one corner.

A parameters file is JSON, written by the model and loop benches from transistor runs at one
corner (or by hand, for an example, with `source` saying so). Every key below is required
except `noise`; an unknown key, a missing key, a wrong length, a non-finite or out-of-range
number, or a file that is not JSON raises ParamsError naming the file and the key.

    corner, vdd, temp_c, source    where the figures come from ("schematic", "extracted layout",
                                   or an "example ..." written by hand)
    n                              the multiply ratio N
    ring.vctl_v[m]                 control voltages, strictly ascending
    ring.period_s[16][m]           free-running output period of the ring at each vctl, bands 0..15
    pump.table_error_s[k], table_charge_c[k]
                                   (optional, both or neither) PFD and pump: the charge a window
                                   Q(e) at phase errors e (ascending), as the loop's window
                                   gives it; linear between points, the end slopes outside
                                   (pump.py)
    pump.gain_a, null_s            PFD and pump: the slope G and null e0 of Q near lock, Q = G
                                   (e - e0); without a table the charge itself. With a table
                                   they are the table's (pump.py) and may be left out; given,
                                   they must agree with it
    pump.icp_a, leak_a             DC pump current; leakage off vctl while the pump is off
    cap_f                          the loop capacitor C
    ladder.v_tap_v[64], tau_s      the start-up ladder's tap voltages (ascending) and its settling
    window.freq_hz[j], open_frac[j], close_frac[j]
                                   the window around the ring's own 8th rising edge, by frequency
    inject.path_s                  ref->out less fbk->out in the window
    lockwin.tol_early_frac, tol_late_frac
                                   the lock window's tolerances, fractions of T: early when the
                                   reference is high tol_early T before the ring's own edge at
                                   fbk, late when it is still low tol_late T after it; numbers,
                                   or lists by frequency with
    lockwin.freq_hz[j]             (optional) the frequencies of those lists, ascending
                                   (an older file's single lockwin.tol_frac is read as both)
    bias.startup_s                 pump usable this long after bias_en rises (cp_en already
                                   high)
    bias.pump_startup_s            pump usable this long after cp_en rises (tv_bias already
                                   running): its mirrors, references, op-amp and follower bias
                                   settled. The model's pump charges once both hold: bias_en
                                   high for startup_s and cp_en high, without a break, for
                                   pump_startup_s
    noise.{f0_hz, ring_thermal_l1mhz, ring_flicker_l1mhz, pump_white_a2_hz, pump_flicker_a2,
           pump_on_s, refbuf_sigma_s, outbuf_sigma_s}   (optional) the jitter estimate's inputs
    scope                          (optional) "full" (the default: every key above) or "track":
                                   the loop bench's file, with what the loop in track takes and
                                   no more. In a "track" file a band's row of ring.period_s may
                                   be null (that band was not measured; at least one band is),
                                   and lockwin, bias and ladder.tau_s are left out; the ring's
                                   functions refuse an unmeasured band, and the event model
                                   (Mdll: cold start, search, modes) refuses the file.
"""
import json
import math
from pathlib import Path

import numpy as np

from .pump import ChargeTable

N_BANDS = 16
N_TAPS = 64
NOISE_KEYS = ("f0_hz", "ring_thermal_l1mhz", "ring_flicker_l1mhz", "pump_white_a2_hz",
              "pump_flicker_a2", "pump_on_s", "refbuf_sigma_s", "outbuf_sigma_s")
TOP_KEYS = ("corner", "vdd", "temp_c", "source", "n", "ring", "pump", "cap_f", "ladder",
            "window", "inject", "lockwin", "bias")
SCOPES = ("full", "track")
TRACK_LEFT_OUT = ("lockwin", "bias")      # top-level sections a "track" file leaves out
SECTIONS = {
    "ring": ("vctl_v", "period_s"),
    "pump": ("gain_a", "null_s", "icp_a", "leak_a", "table_error_s", "table_charge_c"),
    "ladder": ("v_tap_v", "tau_s"),
    "window": ("freq_hz", "open_frac", "close_frac"),
    "inject": ("path_s",),
    "bias": ("startup_s", "pump_startup_s"),
    "noise": NOISE_KEYS,
}
PUMP_TABLE = ("table_error_s", "table_charge_c")   # the pump's optional charge table
GAIN_AGREE = 1e-6          # given beside a table, gain_a within this share of the table's,
NULL_AGREE = 1e-15         # and null_s within this (s): the same figure, written to 7+ digits
COMMENT_KEY = "about"   # free text allowed at the top level and in every section


class ParamsError(ValueError):
    """A parameters file that is missing, not JSON, or not as the model reads it."""


def _num(where, key, x, lo=None, hi=None, lo_open=False, hi_open=False):
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ParamsError("%s: '%s' must be a number, got %r" % (where, key, x))
    x = float(x)
    if not math.isfinite(x):
        raise ParamsError("%s: '%s' must be finite, got %r" % (where, key, x))
    if lo is not None and (x <= lo if lo_open else x < lo):
        raise ParamsError("%s: '%s' = %g must be %s %g" % (where, key, x, ">" if lo_open else ">=", lo))
    if hi is not None and (x >= hi if hi_open else x > hi):
        raise ParamsError("%s: '%s' = %g must be %s %g" % (where, key, x, "<" if hi_open else "<=", hi))
    return x


def _vec(where, key, x, length=None, ascending=False, lo=None, lo_open=False):
    if not isinstance(x, (list, tuple)) or not x:
        raise ParamsError("%s: '%s' must be a non-empty list of numbers" % (where, key))
    v = np.array([_num(where, "%s[%d]" % (key, i), xi, lo=lo, lo_open=lo_open)
                  for i, xi in enumerate(x)])
    if length is not None and len(v) != length:
        raise ParamsError("%s: '%s' has %d values, %d expected" % (where, key, len(v), length))
    if ascending and np.any(np.diff(v) <= 0):
        raise ParamsError("%s: '%s' must be strictly ascending" % (where, key))
    return v


def _section(where, d, name, required=True, optional_keys=()):
    if name not in d:
        if required:
            raise ParamsError("%s: section '%s' missing" % (where, name))
        return None
    s = d[name]
    if not isinstance(s, dict):
        raise ParamsError("%s: '%s' must be an object" % (where, name))
    keys = SECTIONS[name]
    for k in keys:
        if k not in s and k not in optional_keys:
            raise ParamsError("%s: '%s.%s' missing" % (where, name, k))
    extra = sorted(set(s) - set(keys) - {COMMENT_KEY})
    if extra:
        raise ParamsError("%s: unknown key(s) in '%s': %s" % (where, name, ", ".join(extra)))
    return s


def _lockwin(where, d):
    """The lockwin section as (freq or None, early[], late[]): tol_early_frac and tol_late_frac,
    numbers or lists as long as freq_hz; or an older file's single tol_frac, alone, for both."""
    s = d.get("lockwin")
    if s is None:
        raise ParamsError("%s: section 'lockwin' missing" % where)
    if not isinstance(s, dict):
        raise ParamsError("%s: 'lockwin' must be an object" % where)
    keys = set(s) - {COMMENT_KEY}
    if "tol_frac" in keys:
        if keys != {"tol_frac"}:
            raise ParamsError("%s: 'lockwin.tol_frac' (one tolerance for both sides) stands alone,"
                              " without %s" % (where, ", ".join(sorted(keys - {"tol_frac"}))))
        x = _num(where, "lockwin.tol_frac", s["tol_frac"], lo=0, hi=0.5, lo_open=True,
                 hi_open=True)
        return None, np.array([x]), np.array([x])
    extra = sorted(keys - {"tol_early_frac", "tol_late_frac", "freq_hz"})
    if extra:
        raise ParamsError("%s: unknown key(s) in 'lockwin': %s" % (where, ", ".join(extra)))
    for k in ("tol_early_frac", "tol_late_frac"):
        if k not in s:
            raise ParamsError("%s: 'lockwin.%s' missing" % (where, k))
    if "freq_hz" not in s:
        return None, *(np.array([_num(where, "lockwin." + k, s[k], lo=0, hi=0.5, lo_open=True,
                                      hi_open=True)]) for k in ("tol_early_frac", "tol_late_frac"))
    freq = _vec(where, "lockwin.freq_hz", s["freq_hz"], ascending=True, lo=0, lo_open=True)
    out = [freq]
    for k in ("tol_early_frac", "tol_late_frac"):
        v = _vec(where, "lockwin." + k, s[k], length=len(freq), lo=0, lo_open=True)
        if np.any(v >= 0.5):
            raise ParamsError("%s: 'lockwin.%s' must be below 0.5 of T" % (where, k))
        out.append(v)
    return tuple(out)


class Params:
    """The model's parameters at one corner (see the module's docstring for the file)."""

    def __init__(self, d, where="parameters"):
        if not isinstance(d, dict):
            raise ParamsError("%s: the top level must be a JSON object" % where)
        self.scope = d.get("scope", "full")
        if self.scope not in SCOPES:
            raise ParamsError("%s: 'scope' must be one of %s, got %r"
                              % (where, ", ".join(SCOPES), self.scope))
        track = self.scope == "track"
        for k in TOP_KEYS:
            if k not in d and not (track and k in TRACK_LEFT_OUT):
                raise ParamsError("%s: '%s' missing" % (where, k))
        if track:
            there = [k for k in TRACK_LEFT_OUT if k in d]
            if there:
                raise ParamsError("%s: a file of scope 'track' leaves out %s" % (where, ", ".join(there)))
        extra = sorted(set(d) - set(TOP_KEYS) - {"noise", "scope", COMMENT_KEY})
        if extra:
            raise ParamsError("%s: unknown key(s): %s" % (where, ", ".join(extra)))
        for k in ("corner", "source"):
            if not isinstance(d[k], str) or not d[k].strip():
                raise ParamsError("%s: '%s' must be a non-empty string" % (where, k))
        self.where = where
        self.about = d.get(COMMENT_KEY)
        self.corner = d["corner"]
        self.source = d["source"]
        self.vdd = _num(where, "vdd", d["vdd"], lo=0, lo_open=True)
        self.temp_c = _num(where, "temp_c", d["temp_c"], lo=-273.15)
        n = d["n"]
        if isinstance(n, bool) or not isinstance(n, int) or n < 2:
            raise ParamsError("%s: 'n' must be an integer >= 2, got %r" % (where, n))
        self.n = n

        s = _section(where, d, "ring")
        self.ring_vctl = _vec(where, "ring.vctl_v", s["vctl_v"], ascending=True)
        if len(self.ring_vctl) < 2:
            raise ParamsError("%s: 'ring.vctl_v' needs at least 2 points" % where)
        rows = s["period_s"]
        if not isinstance(rows, (list, tuple)) or len(rows) != N_BANDS:
            raise ParamsError("%s: 'ring.period_s' must hold %d bands" % (where, N_BANDS))
        missing = [b for b, r in enumerate(rows) if r is None]
        if missing and not track:
            raise ParamsError("%s: 'ring.period_s' has no row for band(s) %s (only a file of scope "
                              "'track' may leave bands out)" % (where, ", ".join(map(str, missing))))
        if len(missing) == N_BANDS:
            raise ParamsError("%s: 'ring.period_s' holds no band" % where)
        # an unmeasured band's row is NaN here (ring.py refuses it)
        self.ring_period = np.array([
            np.full(len(self.ring_vctl), np.nan) if r is None else
            _vec(where, "ring.period_s[%d]" % b, r, length=len(self.ring_vctl), lo=0, lo_open=True)
            for b, r in enumerate(rows)])
        self.ring_bands = tuple(b for b, r in enumerate(rows) if r is not None)

        s = _section(where, d, "pump", optional_keys=PUMP_TABLE + ("gain_a", "null_s"))
        self._pump(where, s)
        self.cap = _num(where, "cap_f", d["cap_f"], lo=0, lo_open=True)

        s = _section(where, d, "ladder", optional_keys=("tau_s",) if track else ())
        self.ladder_v = _vec(where, "ladder.v_tap_v", s["v_tap_v"], length=N_TAPS, ascending=True)
        if track and "tau_s" in s:
            raise ParamsError("%s: a file of scope 'track' leaves out ladder.tau_s" % where)
        self.ladder_tau = None if track else _num(where, "ladder.tau_s", s["tau_s"], lo=0, lo_open=True)

        s = _section(where, d, "window")
        self.win_freq = _vec(where, "window.freq_hz", s["freq_hz"], ascending=True, lo=0, lo_open=True)
        m = len(self.win_freq)
        self.win_open = _vec(where, "window.open_frac", s["open_frac"], length=m, lo=0, lo_open=True)
        self.win_close = _vec(where, "window.close_frac", s["close_frac"], length=m, lo=0, lo_open=True)
        if np.any(self.win_open >= 0.5) or np.any(self.win_close >= 0.5):
            raise ParamsError("%s: window fractions must be below 0.5 of T (the divider's clock "
                              "comes about 0.5 T after fbk's rise)" % where)

        s = _section(where, d, "inject")
        self.inject_path = _num(where, "inject.path_s", s["path_s"])

        if track:
            self.lw_freq = self.lw_early = self.lw_late = None
            self.bias_startup = self.pump_startup = None
        else:
            self._lockwin_and_bias(where, d)

        s = _section(where, d, "noise", required=False)
        if s is None:
            self.noise = None
        else:
            nz = {k: _num(where, "noise." + k, s[k], lo=0) for k in NOISE_KEYS}
            if nz["f0_hz"] <= 0:
                raise ParamsError("%s: 'noise.f0_hz' must be > 0" % where)
            self.noise = nz

    def _pump(self, where, s):
        """The PFD and pump: the charge table if given (gain and null then derived from it and,
        where the file gives them too, held to agree), else the line Q = G (e - e0)."""
        given = [k for k in PUMP_TABLE if k in s]
        if len(given) == 1:
            raise ParamsError("%s: 'pump.%s' needs 'pump.%s' beside it"
                              % (where, given[0], (set(PUMP_TABLE) - set(given)).pop()))
        if not given:
            for k in ("gain_a", "null_s"):
                if k not in s:
                    raise ParamsError("%s: 'pump.%s' missing" % (where, k))
            self.pump_table = None
            self.pump_gain = _num(where, "pump.gain_a", s["gain_a"])
            self.pump_null = _num(where, "pump.null_s", s["null_s"])
        else:
            e = _vec(where, "pump.table_error_s", s["table_error_s"], ascending=True)
            q = _vec(where, "pump.table_charge_c", s["table_charge_c"], length=len(e))
            try:
                self.pump_table = ChargeTable(e, q)
            except ValueError as exc:
                raise ParamsError("%s: 'pump.table_charge_c': %s" % (where, exc)) from None
            self.pump_gain, self.pump_null = self.pump_table.gain, self.pump_table.null
            if "gain_a" in s:
                g = _num(where, "pump.gain_a", s["gain_a"])
                if abs(g - self.pump_gain) > GAIN_AGREE * abs(self.pump_gain):
                    raise ParamsError("%s: 'pump.gain_a' = %g A disagrees with the charge "
                                      "table's %g A" % (where, g, self.pump_gain))
            if "null_s" in s:
                e0 = _num(where, "pump.null_s", s["null_s"])
                if abs(e0 - self.pump_null) > NULL_AGREE:
                    raise ParamsError("%s: 'pump.null_s' = %g s disagrees with the charge "
                                      "table's %g s" % (where, e0, self.pump_null))
        self.icp = _num(where, "pump.icp_a", s["icp_a"], lo=0)
        self.leak = _num(where, "pump.leak_a", s["leak_a"])

    def pump_charge(self, e):
        """The charge (C) that the PFD and pump put on C in a window at phase error E (s, > 0:
        the reference first): the table's (linear inside, end slopes outside) when the file
        holds one, else G (e - e0)."""
        if self.pump_table is not None:
            return self.pump_table.charge(e)
        return self.pump_gain * (e - self.pump_null)

    def _lockwin_and_bias(self, where, d):
        self.lw_freq, self.lw_early, self.lw_late = _lockwin(where, d)
        # both tolerances inside the window at every frequency: the four lines are piecewise
        # linear in frequency and held at their ends, so their breakpoints are enough
        grid = self.win_freq if self.lw_freq is None else np.union1d(self.win_freq, self.lw_freq)
        for f in grid:
            te, tl = self.lockwin_tols(f)
            o, c = self.window_fracs(f)
            if te >= o or tl >= c:
                raise ParamsError("%s: the lock window's tolerances must lie inside the window: "
                                  "at %.0f MHz early %.4f T against the opening's %.4f T, late "
                                  "%.4f T against the close's %.4f T"
                                  % (where, f / 1e6, te, o, tl, c))

        s = _section(where, d, "bias")
        self.bias_startup = _num(where, "bias.startup_s", s["startup_s"], lo=0)
        self.pump_startup = _num(where, "bias.pump_startup_s", s["pump_startup_s"], lo=0)

    # ---- reading and writing ------------------------------------------------------------------

    @classmethod
    def from_json(cls, path_or_dict):
        """Read a parameters file (a path) or an already-parsed dict; raise ParamsError if bad."""
        if isinstance(path_or_dict, dict):
            return cls(path_or_dict)
        if not isinstance(path_or_dict, (str, Path)):
            raise ParamsError("parameters: expected a path or a dict, got %r" % type(path_or_dict))
        path = Path(path_or_dict)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise ParamsError("%s: parameters file not found" % path) from None
        except OSError as e:
            raise ParamsError("%s: cannot read the parameters file (%s)" % (path, e)) from None
        try:
            d = json.loads(text)
        except json.JSONDecodeError as e:
            raise ParamsError("%s: not JSON (line %d, column %d: %s)" % (path, e.lineno, e.colno, e.msg)) from None
        return cls(d, where=str(path))

    def to_dict(self):
        d = {
            "corner": self.corner, "vdd": self.vdd, "temp_c": self.temp_c, "source": self.source,
            "n": self.n,
            "ring": {"vctl_v": self.ring_vctl.tolist(),
                     "period_s": [r.tolist() if b in self.ring_bands else None
                                  for b, r in enumerate(self.ring_period)]},
            "pump": {"gain_a": self.pump_gain, "null_s": self.pump_null, "icp_a": self.icp,
                     "leak_a": self.leak},
            "cap_f": self.cap,
            "ladder": {"v_tap_v": self.ladder_v.tolist()},
            "window": {"freq_hz": self.win_freq.tolist(), "open_frac": self.win_open.tolist(),
                       "close_frac": self.win_close.tolist()},
            "inject": {"path_s": self.inject_path},
        }
        if self.pump_table is not None:
            d["pump"]["table_error_s"] = list(self.pump_table.e)
            d["pump"]["table_charge_c"] = list(self.pump_table.q)
        if self.scope == "track":
            d["scope"] = "track"
        else:
            d["ladder"]["tau_s"] = self.ladder_tau
            d["lockwin"] = self._lockwin_dict()
            d["bias"] = {"startup_s": self.bias_startup, "pump_startup_s": self.pump_startup}
        if self.about is not None:
            d["about"] = self.about
        if self.noise is not None:
            d["noise"] = dict(self.noise)
        return d

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    def replace(self, **changes):
        """A copy with some top-level or dotted keys changed: p.replace(**{"pump.gain_a": 0})."""
        d = self.to_dict()
        for key, val in changes.items():
            node = d
            parts = key.split(".")
            for part in parts[:-1]:
                node = node[part]
            node[parts[-1]] = val
        return Params(d, where=self.where + " (modified)")

    # ---- derived figures -----------------------------------------------------------------------

    def _lockwin_dict(self):
        if self.lw_freq is None:
            return {"tol_early_frac": float(self.lw_early[0]),
                    "tol_late_frac": float(self.lw_late[0])}
        return {"freq_hz": self.lw_freq.tolist(), "tol_early_frac": self.lw_early.tolist(),
                "tol_late_frac": self.lw_late.tolist()}

    def lockwin_tols(self, f_out):
        """(early, late): the lock window's tolerances at output frequency f_out, fractions of
        T; linear in frequency between the table's points and held at its ends (a fraction
        linear in f is a fixed delay: the sampler's gate delays do not scale with T)."""
        if self.scope == "track":
            raise ParamsError("%s: a file of scope 'track' holds no lock window" % self.where)
        if self.lw_freq is None:
            return float(self.lw_early[0]), float(self.lw_late[0])
        return (float(np.interp(f_out, self.lw_freq, self.lw_early)),
                float(np.interp(f_out, self.lw_freq, self.lw_late)))

    def window_fracs(self, f_out):
        """(open_frac, close_frac) at output frequency f_out, linear in frequency between the
        table's points and held at its ends."""
        return (float(np.interp(f_out, self.win_freq, self.win_open)),
                float(np.interp(f_out, self.win_freq, self.win_close)))

    def __repr__(self):
        return "Params(corner=%r, source=%r, n=%d)" % (self.corner, self.source, self.n)

"""The lock window's measurements (tv_lockwin; architecture, section 2; second design review S1).

The `modes` bench runs the cases (benches/modes.py); this module reads them. For every complete
window (a rise of win and the next fall) the ring's own armed edge is the one rising edge of fbk
inside it, t_f, and the cycle's error is

    e = t_ref - t_f    (the reference's rising crossing at the mux's ref pin nearest t_f;
                        e < 0: the reference early, e > 0: the reference late).

The flags are read as levels half a window's span after the window's close (after the samplers
have updated, long before the next window), high when above vdd / 2; a level between 0.3 and
0.7 vdd is no level and fails. A cycle is judged clean when |e| <= CLEAN_MAX and flagged when
|e| >= a flagging bound; a cycle between the two is not judged (it lies in the sampler's
tolerance, which the tolerance sweep measures instead).

Every time is in seconds. A missing, garbled or inconsistent input raises MeasureError.
"""
import math
import os
from pathlib import Path

import numpy as np

from benches import measure, spice
from benches.measure import MeasureError


def armed_errors(t_win_rise, t_win_fall, t_fbk_rise, t_ref_rise, period, reach=4.0):
    """Per complete window: (t_f, e, t_close).

    t_f: the one rising edge of fbk inside [rise, fall] of win; a window holding none (a runt
    window) gives NaN for t_f and e, for the caller to count and report; two or more raise
    MeasureError;
    e = t_ref - t_f with t_ref the reference rising edge nearest t_f, which must lie within
    REACH periods of it (else e is NaN: no reference edge near this window, e.g. a stuck
    reference); t_close: the window's fall. PERIOD: the output period T (positive).
    """
    per = measure._scalar(period, "period", positive=True)
    wr = measure._times(t_win_rise, "t_win_rise", 1)
    wf = measure._times(t_win_fall, "t_win_fall", 1)
    tf = measure._times(t_fbk_rise, "t_fbk_rise", 1)
    tr = measure._times(t_ref_rise, "t_ref_rise", 0)
    wf = wf[wf > wr[0]]
    wr = wr[wr < wf[-1]] if wf.size else wr[:0]
    if wr.size == 0:
        raise MeasureError("no complete window (a rise of win followed by a fall)")
    if wf.size != wr.size or np.any(wf <= wr) or np.any(wr[1:] <= wf[:-1]):
        raise MeasureError("win's rising and falling edges do not alternate")
    lo = np.searchsorted(tf, wr, side="left")
    hi = np.searchsorted(tf, wf, side="right")
    bad = np.flatnonzero(hi - lo > 1)
    if bad.size:
        k = bad[0]
        raise MeasureError("window %d [%.6g, %.6g] s holds %d fbk rising edges, expected 1"
                           % (k, wr[k], wf[k], hi[k] - lo[k]))
    one = hi - lo == 1
    t_f = np.where(one, tf[np.clip(lo, 0, tf.size - 1)], np.nan)
    e = np.full(t_f.size, np.nan)
    if tr.size and np.any(one):
        j = np.searchsorted(tr, np.where(one, t_f, 0.0))
        before = tr[np.clip(j - 1, 0, tr.size - 1)]
        after = tr[np.clip(j, 0, tr.size - 1)]
        near = np.where(np.abs(after - t_f) < np.abs(before - t_f), after, before)
        d = near - np.where(one, t_f, 0.0)
        ok = one & (np.abs(np.where(one, d, np.inf)) <= reach * per)
        e[ok] = d[ok]
    return t_f, e, wf


def levels_at(t, v, when, vdd):
    """Logic levels of V at the times WHEN (linear interpolation): True above vdd / 2.

    A value between 0.3 and 0.7 of vdd is no logic level (MeasureError), as is a time outside
    the record.
    """
    t = measure._times(t, "t", 2)
    v = measure._array(v, "v", 2)
    if v.size != t.size:
        raise MeasureError("t and v differ in length (%d, %d)" % (t.size, v.size))
    w = measure._array(when, "when", 1)
    vdd = measure._scalar(vdd, "vdd", positive=True)
    if np.any(w < t[0]) or np.any(w > t[-1]):
        raise MeasureError("a sampling time lies outside the record [%g, %g] s" % (t[0], t[-1]))
    x = np.interp(w, t, v)
    mid = (x > 0.3 * vdd) & (x < 0.7 * vdd)
    if np.any(mid):
        k = int(np.flatnonzero(mid)[0])
        raise MeasureError("no logic level at %.6g s: %.3f V of %.3f V" % (w[k], x[k], vdd))
    return x > 0.5 * vdd


def wrong_flags(e, early, late, clean_max, flag_min):
    """Cycles flagged wrongly or missed: (wrong, judged).

    Judged cycles: |e| <= CLEAN_MAX must read neither flag; e <= -FLAG_MIN must read early and
    not late; e >= FLAG_MIN late and not early. Cycles with NaN e or in between are not judged.
    CLEAN_MAX < FLAG_MIN, both positive. No judged cycle at all is a failed check
    (MeasureError).
    """
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or e.size == 0:
        raise MeasureError("e must be a non-empty 1-D array")
    early = np.asarray(early)
    late = np.asarray(late)
    if early.shape != e.shape or late.shape != e.shape:
        raise MeasureError("e, early and late differ in length")
    if early.dtype != bool or late.dtype != bool:
        raise MeasureError("early and late must be logic levels (bool)")
    cm = measure._scalar(clean_max, "clean_max", positive=True)
    fm = measure._scalar(flag_min, "flag_min", positive=True)
    if not cm < fm:
        raise MeasureError("clean_max %.3g must lie below flag_min %.3g" % (cm, fm))
    ok = np.isfinite(e)
    clean = ok & (np.abs(e) <= cm)
    is_early = ok & (e <= -fm)
    is_late = ok & (e >= fm)
    judged = int(np.sum(clean | is_early | is_late))
    if judged == 0:
        raise MeasureError("no cycle could be judged (all errors between %.3g and %.3g s, or no "
                           "reference edge)" % (cm, fm))
    wrong = np.sum(clean & (early | late)) + np.sum(is_early & ~(early & ~late)) \
        + np.sum(is_late & ~(late & ~early))
    return int(wrong), judged


def tolerance(e, flag, side):
    """The sampler's tolerance on one side, from cycles of known error e and the flag read.

    SIDE 'early' takes the cycles with e < 0 and the early flag, 'late' those with e > 0 and
    the late flag. With a = |e|: every flagged a must exceed every unflagged a (else the
    sampler is not monotonic: MeasureError); the tolerance is the midpoint between the largest
    unflagged a and the smallest flagged a. Needs at least one of each.
    """
    e = np.asarray(e, dtype=float)
    flag = np.asarray(flag)
    if e.ndim != 1 or e.size == 0 or flag.shape != e.shape:
        raise MeasureError("e and flag must be non-empty 1-D arrays of one length")
    if flag.dtype != bool:
        raise MeasureError("flag must be logic levels (bool)")
    if not np.all(np.isfinite(e)):
        raise MeasureError("e holds a non-finite value")
    if side == "early":
        use = e < 0
    elif side == "late":
        use = e > 0
    else:
        raise MeasureError("side must be 'early' or 'late', is %r" % (side,))
    a, f = np.abs(e[use]), flag[use]
    if not np.any(f) or np.all(f):
        raise MeasureError("the %s sweep holds %d flagged and %d clean cycles: needs both"
                           % (side, int(np.sum(f)), int(np.sum(~f))))
    lo, hi = a[~f].max(), a[f].min()
    if hi <= lo:
        raise MeasureError("the %s flag is not monotonic: flagged at %.4g s, clean at %.4g s"
                           % (side, hi, lo))
    return float(0.5 * (lo + hi)), float(hi - lo)


# ---- the tolerances on transistors, for the model's parameters (benches/blocks.py) ------------
#
# The model takes each tolerance as the reference's offset e at the mux's pins at which the flag
# starts, early and late (model/README.md). The model bench measures them at 400, 640 and
# 800 MHz, on transistors at its corner, in two steps a frequency:
#  1. the record: the ring as tv_mdll builds it (benches/blocks.py's ring deck: mux, line,
#     divider, PFD gates, lock window, output buffer and their wire loads), injection on, at
#     the band and vctl where the free ring runs at N f_ref, one reference cycle from the
#     restart; the first window is kept at tv_lockwin's pins (ref, fbk, taps4, win), with the
#     ring's own flags and offset there, a first measured point;
#  2. the replay: two copies of tv_lockwin, driven at fbk, taps4 and win by the record and at
#     ref by the recorded reference moved in time, one copy early and one late; each side
#     bisected from (0, SPAN T) until its bracket is RESOLUTION T wide (eight runs).
# Moving the reference is all that a reference offset changes at the cell's pins: fbk and taps4
# (s4) carry the ring's own armed edge, launched half a period before, and win comes from tap1
# and tap2, replica stages on fbk (tv_line's and tv_div8's notes), so an injected reference
# can't move them inside the window. The replay is held to the ring: the first run holds a
# copy of the ring's window itself, whose flags must be the ring's and whose sampling clocks
# (cke, ckl) and sampled reference (refe) must cross within AGREE_MAX T of the ring's cell's;
# in every later run the first copy's clocks must.

TOL_REFS = (50e6, 80e6, 100e6)   # references for 400, 640 and 800 MHz out (the window's)
REC_STEPS = 250         # the record's largest time step: T / 250 (the window-in-ring run's)
REC_TAIL = 1.5          # output periods of the record after its reference cycle
SPAN = 0.2              # offsets searched: |e| < 0.2 T, inside the window (opens >= 0.25 T before)
RESOLUTION = 0.001      # a side's bracket at the end, fraction of T (0.2 / 2^8 = 0.0008: 8 runs,
                        # about 5 s each; the record, the model bench's window run, about 30 s)
MAX_RUNS = 10           # replay runs a frequency, at most
SEG_BEFORE = 0.05       # the replay runs from 0.05 T before the window opens
SEG_AFTER = 0.6         # to 0.6 T after it closes
READ_AFTER = 0.5        # flags read 0.5 T after the window's close (at ss_hot, 640 MHz, they rise
                        # 0.1-0.2 T after it: wind's two gates and the output NORs)
REPLAY_TMAX_S = 2e-12   # the replay's largest time step (0.0016 T at 800 MHz; at 0.5 ps steps
                        # and 0.5 mV sources both tolerances moved under 0.0001 T: tt, 640 MHz)
AGREE_MAX = 0.002       # replay and ring: cke, ckl and refe within 0.002 T of each other
REPLAY_TOL_V = 2e-3     # the replay's sources within 2 mV of the record (at an edge's 45 mV/ps,
                        # 0.05 ps)
EDGE_S = 100e-12        # the reference's pad edges (the ring deck's)
LOAD_F = "5f"           # early and late each into the logic's counter clock and wire (ring deck)
REC_COLUMNS = ("ref", "fbk", "taps4", "win", "early", "late", "cke", "ckl", "refe")


def armed_window(t, ref, fbk, win, vdd, period):
    """The first complete window of a record with a reference edge near its armed fbk edge:
    {"t_open", "t_close", "t_f", "t_ref", "e"} (s; e = t_ref - t_f, armed_errors' sign:
    e < 0 the reference early). MeasureError when the record holds no such window."""
    h = measure._scalar(vdd, "vdd", positive=True) / 2
    wr = measure.crossings(t, win, h, "rise", 1)
    wf = measure.crossings(t, win, h, "fall", 1)
    tf = measure.crossings(t, fbk, h, "rise", 1)
    tr = measure.crossings(t, ref, h, "rise", 1)
    wf = wf[wf > wr[0]]
    if wf.size == 0:
        raise MeasureError("no window closes in the record")
    wr = wr[wr < wf[-1]]
    t_f, e, t_close = armed_errors(wr, wf, tf, tr, period)
    ok = np.flatnonzero(np.isfinite(e))
    if ok.size == 0:
        raise MeasureError("no window of the record holds fbk's armed edge with a reference "
                           "edge near it")
    k = int(ok[0])
    return {"t_open": float(wr[k]), "t_close": float(t_close[k]), "t_f": float(t_f[k]),
            "t_ref": float(t_f[k] + e[k]), "e": float(e[k])}


def simplify(t, v, tol):
    """Indices of the points of (T, V) that a piecewise-linear line through them keeps within
    TOL volts of every sample (Douglas-Peucker); the first and last always. ngspice cuts its
    time step at every PWL point: a replay of every recorded sample ran ten times as long."""
    keep = np.zeros(t.size, bool)
    keep[0] = keep[-1] = True
    stack = [(0, t.size - 1)]
    while stack:
        a, b = stack.pop()
        if b <= a + 1:
            continue
        dev = np.abs(v[a + 1:b] - np.interp(t[a + 1:b], (t[a], t[b]), (v[a], v[b])))
        k = int(np.argmax(dev))
        if dev[k] > tol:
            m = a + 1 + k
            keep[m] = True
            stack += [(a, m), (m, b)]
    return np.flatnonzero(keep)


def replay_points(t, v, shift, ta, tb, tol=REPLAY_TOL_V):
    """V(t - SHIFT) over [TA, TB] as PWL points, times from TA (the first is 0): the record's
    samples moved by SHIFT, the ends interpolated, `simplify` to within TOL volts; before the
    record's start or past its end V holds its end value. Returns (times, values)."""
    t = measure._times(t, "t", 2)
    v = measure._array(v, "v", 2)
    if v.size != t.size:
        raise MeasureError("t and v differ in length (%d, %d)" % (t.size, v.size))
    s = measure._scalar(shift, "shift")
    ta, tb = measure._scalar(ta, "ta"), measure._scalar(tb, "tb")
    if not tb > ta:
        raise MeasureError("the replay's segment [%g, %g] s is empty" % (ta, tb))
    ts = t + s
    inside = (ts > ta) & (ts < tb)
    tt = np.concatenate(([ta], ts[inside], [tb]))
    vv = np.concatenate(([np.interp(ta - s, t, v)], v[inside], [np.interp(tb - s, t, v)]))
    k = simplify(tt, vv, measure._scalar(tol, "tol", positive=True))
    return tt[k] - ta, vv[k]


def pwl_text(times, values):
    """A PWL value of (time, voltage) points, four pairs a continuation line."""
    pairs = ["%.6e %.6f" % (a, b) for a, b in zip(times, values)]
    return "pwl(" + "\n+ ".join(" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)) + ")"


def saved_vector(column):
    """The ngspice vector of a record's column: tv_lockwin's inner nodes (the sampling clocks,
    the sampled reference) inside its instance xlw, the others top-level nets."""
    return "v(xlw.%s)" % column if column in ("cke", "ckl", "refe") else "v(%s)" % column


def record_deck(env, band, vctl, f_ref):
    """The ring deck of blocks.py (tv_mdll's ring, injection on) at BAND and VCTL, a reference
    at F_REF from the pad source (100 ps edges, 300 ohm) whose first rise restarts ring and
    divider; one reference cycle and 1.5 output periods, so that the first window and the
    flags' read after it lie inside; tv_lockwin's pins, outputs, sampling clocks and sampled
    reference written."""
    from benches import blocks
    t_ref = 1.0 / f_ref
    t_out = t_ref / blocks.N
    src = "pulse(0 {vdd} %gn %gp %gp %gp %gn)" % (blocks.T_RESTART * 1e9, EDGE_S * 1e12,
                                                 EDGE_S * 1e12, (t_ref / 2 - EDGE_S) * 1e12,
                                                 t_ref * 1e9)
    tstop = math.ceil((blocks.T_RESTART + t_ref + REC_TAIL * t_out) * 1e10) * 1e-10
    return blocks.ring_deck(env, band, "%.6f" % vctl, tstop, t_out / REC_STEPS, ref_src=src,
                            inject=True, out="rec.txt",
                            save=" ".join(saved_vector(c) for c in REC_COLUMNS))


def replay_deck(env, rec, seg, shifts, title, out="rep.txt"):
    """Copies of tv_lockwin, one a shift: fbk, taps4 and win from the record REC (a dict of
    vectors with "t") over SEG = (ta, tb), ref the recorded reference moved by each shift.
    Writes copy 0's cke, ckl and refe, then each copy's early and late, to OUT."""
    from benches import blocks
    ta, tb = seg
    lines = []
    for net in ("fbk", "taps4", "win"):
        tt, vv = replay_points(rec["t"], rec[net], 0.0, ta, tb)
        lines.append("V%s %s vss %s" % (net, net, pwl_text(tt, vv)))
    save = ["v(xlw0.cke)", "v(xlw0.ckl)", "v(xlw0.refe)"]
    for k, s in enumerate(shifts):
        tt, vv = replay_points(rec["t"], rec["ref"], s, ta, tb)
        lines.append("* copy %d: the reference moved by %+.3f ps" % (k, s * 1e12))
        lines.append("Vr%d ref%d vss %s" % (k, k, pwl_text(tt, vv)))
        lines.append(blocks.cell_line(env, "xlw%d" % k, "tv_lockwin",
                                      {"vdd": "vdd", "vss": "vss", "ref": "ref%d" % k,
                                       "fbk": "fbk", "taps4": "taps4", "win": "win",
                                       "early": "e%d" % k, "late": "l%d" % k}))
        lines.append("Ce%d e%d vss %s\nCl%d l%d vss %s" % (k, k, LOAD_F, k, k, LOAD_F))
        save += ["v(e%d)" % k, "v(l%d)" % k]
    return """* tv_lockwin replayed: {title}, corner {corner}
{pre}.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* fbk, taps4 and win as recorded at the ring's cell (the ring's own edges, within 2 mV)
{body}
.control
save {save}
tran {tmax:g}p {tstop:.4f}p 0 {tmax:g}p
wrdata {out} {save}
.endc
.end
""".format(title=title, corner=env["SIGNOFF_CORNER"], pre=spice.preamble(env), out=out,
           body="\n".join(lines), tmax=REPLAY_TMAX_S * 1e12, tstop=(tb - ta) * 1e12,
           save=" ".join(save))


def internal_times(t, cke, ckl, refe, level):
    """(cke's rise, ckl's rise, refe's fall): the cell's sampling clocks and its sampled
    reference (NOT ref) in one window, each the first crossing of LEVEL."""
    return (float(measure.crossings(t, cke, level, "rise", 1)[0]),
            float(measure.crossings(t, ckl, level, "rise", 1)[0]),
            float(measure.crossings(t, refe, level, "fall", 1)[0]))


def replay_flags(t, early_waves, late_waves, t_read, vdd):
    """Each copy's early and late flags at T_READ: (early, late, mid), two bool arrays (True:
    above vdd / 2) and the number of copies with a flag between 0.3 and 0.7 vdd. A flag is
    read at half the supply here, not as levels_at's logic level: a copy within about 1 ps of
    a sampler's threshold has not resolved by the read (tt, 640 MHz, read 0.15 T after the
    close: 0.3 to 1.5 V over 1.2 ps of offset), and that is where the flag starts. EARLY_WAVES,
    LATE_WAVES:
    one vector a copy, each as long as T."""
    t = measure._times(t, "t", 2)
    vdd = measure._scalar(vdd, "vdd", positive=True)
    when = measure._scalar(t_read, "t_read")
    if len(early_waves) == 0 or len(early_waves) != len(late_waves):
        raise MeasureError("%d early and %d late waveforms: one of each a copy"
                           % (len(early_waves), len(late_waves)))
    if not t[0] <= when <= t[-1]:
        raise MeasureError("the read at %g s lies outside the record [%g, %g] s"
                           % (when, t[0], t[-1]))
    x = []
    for name, waves in (("early", early_waves), ("late", late_waves)):
        row = []
        for k, v in enumerate(waves):
            v = measure._array(v, "%s[%d]" % (name, k), 2)
            if v.size != t.size:
                raise MeasureError("%s[%d] holds %d values for %d times" % (name, k, v.size, t.size))
            row.append(float(np.interp(when, t, v)))
        x.append(np.array(row))
    mid = int(np.sum((x[0] > 0.3 * vdd) & (x[0] < 0.7 * vdd))
              + np.sum((x[1] > 0.3 * vdd) & (x[1] < 0.7 * vdd)))
    return x[0] > 0.5 * vdd, x[1] > 0.5 * vdd, mid


def check_sides(e, early, late, period):
    """MeasureError on a flag on the wrong side (early with the reference late, e > 0, or late
    with it early, e < 0) or both flags at one offset: swapped outputs or a broken sampler.
    Returns (e, early, late) as arrays."""
    per = measure._scalar(period, "period", positive=True)
    e = measure._array(e, "e", 1)
    early, late = np.asarray(early), np.asarray(late)
    if early.shape != e.shape or late.shape != e.shape:
        raise MeasureError("e, early and late differ in length")
    if early.dtype != bool or late.dtype != bool:
        raise MeasureError("early and late must be logic levels (bool)")
    both = early & late
    if np.any(both):
        raise MeasureError("both flags at e %+.4f T" % (e[np.flatnonzero(both)[0]] / per))
    wrong = (early & (e > 0)) | (late & (e < 0))
    if np.any(wrong):
        k = int(np.flatnonzero(wrong)[0])
        raise MeasureError("%s flagged with the reference %s (e %+.4f T): early and late swapped?"
                           % ("early" if early[k] else "late", "late" if e[k] > 0 else "early",
                              e[k] / per))
    return e, early, late


def side_tolerances(e, early, late, period):
    """The early and late tolerances, fractions of PERIOD, from offsets E (s) and their flags:
    ((early, bracket), (late, bracket)), `tolerance` on each side after check_sides."""
    e, early, late = check_sides(e, early, late, period)
    out = []
    for side, flag in (("early", early), ("late", late)):
        tol, width = tolerance(e, flag, side)
        out.append((tol / period, width / period))
    return tuple(out)


def replay_tolerances(t, early_waves, late_waves, e, t_read, vdd, period):
    """The tolerances from replayed waveforms: replay_flags at T_READ, then side_tolerances with
    each copy's offset E (s). Returns ((early, bracket), (late, bracket)), fractions of PERIOD."""
    early, late, _ = replay_flags(t, early_waves, late_waves, t_read, vdd)
    return side_tolerances(e, early, late, period)


def narrow(bracket, a, flagged):
    """A side's bracket (lo, hi) of |e| / T after a point A: (A, hi) if clean, (lo, A) if
    flagged; a point outside the bracket (a clean one above a flagged one, for a bisection)
    raises MeasureError."""
    lo, hi = bracket
    if not lo < a < hi:
        raise MeasureError("a point at %.4f T outside the bracket (%.4f, %.4f) T" % (a, lo, hi))
    return (lo, a) if flagged else (a, hi)


def measure_tolerance(env, band, vctl, f_ref, folder, record=None):
    """tv_lockwin's early and late tolerances at F_REF (band BAND, vctl VCTL: the free ring at
    N f_ref): the record, then the replay's bisection (see above). RECORD: the record already
    run ({column: vector} with t, from a run of this deck as long or longer: the model bench's
    window run), else the record deck is run here. Returns a dict: early_frac,
    late_frac and their brackets (fractions of T = 1 / (N f_ref)), e0_frac and ring_flags (the
    recorded window's offset and the ring's flags there), agree_frac (the largest difference
    of the replay's internal crossings from the ring's), runs (replay runs), mid_levels (flags
    read between 0.3 and 0.7 vdd: copies at a threshold)."""
    from benches import blocks
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    h = vdd / 2
    t_out = 1.0 / (blocks.N * f_ref)
    if record is None:
        blocks.run(record_deck(env, band, vctl, f_ref), folder / "ring", "rec")
        t, vecs = spice.read_wrdata(folder / "ring" / "rec.txt", len(REC_COLUMNS))
        rec = dict(zip(REC_COLUMNS, vecs), t=t)
    else:
        missing = [c for c in REC_COLUMNS + ("t",) if c not in record]
        if missing:
            raise MeasureError("the record lacks %s" % ", ".join(missing))
        rec = record
        t = rec["t"]
    w = armed_window(t, rec["ref"], rec["fbk"], rec["win"], vdd, t_out)
    ta = w["t_open"] - SEG_BEFORE * t_out
    tb = w["t_close"] + SEG_AFTER * t_out
    if ta < t[0] or tb > t[-1]:
        raise MeasureError("the recorded window [%g, %g] s lies too near the record's ends"
                           % (w["t_open"], w["t_close"]))
    t_read = w["t_close"] + READ_AFTER * t_out
    ring_flags = tuple(bool(levels_at(t, rec[k], [t_read], vdd)[0]) for k in ("early", "late"))
    inside = (t >= ta) & (t <= tb)
    c_ring = internal_times(t[inside], rec["cke"][inside], rec["ckl"][inside],
                            rec["refe"][inside], h)
    runs = [0]
    agree = [0.0]
    mids = [0]
    # the runs after the first (two copies each, the first three) in one ngspice pipe: the
    # cell read and expanded once (about 0.9 s of CPU a run)
    later = blocks.DeckPipe(env, folder / "pipe", "rep", klu=False)

    def read(targets):
        """The replay at TARGETS (offsets, s): (early, late) flags, one a target."""
        runs[0] += 1
        first = runs[0] == 1
        if first:
            targets = [w["e"]] + list(targets)    # the first run holds a copy of the ring's window
        shifts = [x - w["e"] for x in targets]
        sub = folder / ("run%d" % runs[0])
        # the default solver: the flops sample at their metastable point here, which KLU's
        # rounding resolves otherwise (a late flag 44 ps later, tt, 640 MHz; design notes)
        deck = replay_deck(env, rec, (ta, tb), shifts, "%.0f MHz, band %d, %.4f V, run %d"
                           % (blocks.N * f_ref / 1e6, band, vctl, runs[0]),
                           out="rep.txt" if first else os.path.relpath(sub / "rep.txt",
                                                                       later.folder))
        if first:
            blocks.run(deck, sub, "rep", klu=False)
        else:
            sub.mkdir(parents=True, exist_ok=True)
            (sub / "rep.txt").unlink(missing_ok=True)
            (sub / "rep.sp").write_text(deck)
            later.run(deck)
        tr, vr = spice.read_wrdata(sub / "rep.txt", 3 + 2 * len(shifts))
        # copy 0 against the ring's cell (the replay's times are the record's less ta): the
        # clocks in every run, the sampled reference and the flags in the first, where copy 0
        # is the ring's window
        c_rep = internal_times(tr, vr[0], vr[1], vr[2], h)
        d = [c_rep[0] + ta - c_ring[0], c_rep[1] + ta - c_ring[1]]
        if first:
            d.append(c_rep[2] + ta - c_ring[2])
        agree[0] = max(agree[0], max(abs(x) for x in d) / t_out)
        if agree[0] > AGREE_MAX:
            raise MeasureError("the replay differs from the ring's cell by %.4f T, over %.4f T "
                               "(cke %+.2f ps, ckl %+.2f ps%s; run %d)"
                               % (agree[0], AGREE_MAX, d[0] * 1e12, d[1] * 1e12,
                                  ", refe %+.2f ps" % (d[2] * 1e12) if first else "", runs[0]))
        early, late, mid = replay_flags(tr, vr[3::2], vr[4::2], t_read - ta, vdd)
        mids[0] += mid
        if first:
            if (bool(early[0]), bool(late[0])) != ring_flags:
                raise MeasureError("the replay of the ring's window (%+.4f T) flags early %s, "
                                   "late %s; the ring early %s, late %s" % (
                                       w["e"] / t_out, early[0], late[0], *ring_flags))
            early, late = early[1:], late[1:]
        return early, late

    with later:
        ((te, we), (tl, wl)), n = bisect_sides(read, t_out, w["e"], ring_flags)
    return {"early_frac": te, "early_bracket": we, "late_frac": tl, "late_bracket": wl,
            "e0_frac": w["e"] / t_out, "ring_flags": ring_flags, "agree_frac": agree[0],
            "runs": n, "mid_levels": mids[0]}


def bisect_sides(read, period, e0, flags0, span=None, resolution=None, max_runs=None):
    """Both tolerances by bisection: READ(targets) gives the (early, late) flags at two offsets
    (s), one early (e < 0) and one late, each the middle of its side's bracket of |e| / PERIOD,
    which starts at (0, SPAN) and is narrowed by the flag read on its own side (narrow); E0 and
    FLAGS0 (early, late) are a point already measured (the ring's window), taken first. Every
    point is checked (check_sides) as it comes. Stops once both brackets are RESOLUTION wide,
    at most MAX_RUNS reads (else MeasureError). Returns (side_tolerances of every point, reads).
    """
    span = SPAN if span is None else span
    res = RESOLUTION if resolution is None else resolution
    max_runs = MAX_RUNS if max_runs is None else max_runs
    per = measure._scalar(period, "period", positive=True)
    e_all, early_all, late_all = [float(e0)], [bool(flags0[0])], [bool(flags0[1])]
    check_sides(e_all, early_all, late_all, per)
    brackets = {"early": (0.0, span), "late": (0.0, span)}
    side = "early" if e0 < 0 else "late"
    if 0 < abs(e0) / per < span:
        brackets[side] = narrow(brackets[side], abs(e0) / per, flags0[side == "late"])
    runs = 0
    while max(b[1] - b[0] for b in brackets.values()) > res:
        if runs == max_runs:
            raise MeasureError("no bracket of %.4f T after %d replay runs: early (%.4f, %.4f), "
                               "late (%.4f, %.4f) T" % ((res, runs) + brackets["early"]
                                                        + brackets["late"]))
        runs += 1
        a = {k: 0.5 * (b[0] + b[1]) for k, b in brackets.items()}
        targets = [-a["early"] * per, a["late"] * per]
        early, late = read(targets)
        if len(early) != 2 or len(late) != 2:
            raise MeasureError("a read gave %d early and %d late flags for 2 offsets"
                               % (len(early), len(late)))
        e_all += targets
        early_all += [bool(x) for x in early]
        late_all += [bool(x) for x in late]
        check_sides(e_all, early_all, late_all, per)
        brackets["early"] = narrow(brackets["early"], a["early"], bool(early[0]))
        brackets["late"] = narrow(brackets["late"], a["late"], bool(late[1]))
    return side_tolerances(e_all, np.array(early_all), np.array(late_all), per), runs


def lockwin_params(env, folder, records):
    """The parameters file's lock-window section: measure_tolerance at TOL_REFS, each on the
    record of the model bench's window run at that reference (RECORDS: {f_ref: (band, vctl,
    record)}, blocks.window_params: the band the search picks and the vctl where the free ring
    runs at N f_ref); one thread a frequency (the ngspice runs wait on the runner's slots).
    Returns (section, log lines)."""
    from concurrent.futures import ThreadPoolExecutor
    from benches import blocks
    folder = Path(folder)
    missing = [f for f in TOL_REFS if f not in records]
    if missing:
        raise MeasureError("no window run at %s MHz for the lock window"
                           % ", ".join("%.0f" % (blocks.N * f / 1e6) for f in missing))
    points = [(f_ref, records[f_ref][0], records[f_ref][1]) for f_ref in TOL_REFS]

    def one(pt):
        f_ref, band, v = pt
        return measure_tolerance(env, band, v, f_ref, folder / ("f%03d" % round(f_ref / 1e6)),
                                 record=records[f_ref][2])

    with ThreadPoolExecutor(max_workers=len(points)) as ex:
        res = list(ex.map(one, points))
    notes = []
    for (f_ref, band, v), r in zip(points, res):
        t_ps = 1e12 / (blocks.N * f_ref)
        notes.append("lock window at %.0f MHz (band %d, %.4f V): early %.4f T (%.1f ps, bracket "
                     "%.4f T), late %.4f T (%.1f ps, bracket %.4f T); the ring's window at "
                     "%+.4f T reads %s; %d replay runs (%d flags read between levels), within "
                     "%.4f T of the ring's cell"
                     % (blocks.N * f_ref / 1e6, band, v, r["early_frac"], r["early_frac"] * t_ps,
                        r["early_bracket"], r["late_frac"], r["late_frac"] * t_ps,
                        r["late_bracket"], r["e0_frac"],
                        " ".join(n for n, f in zip(("early", "late"), r["ring_flags"]) if f)
                        or "clean", r["runs"], r["mid_levels"], r["agree_frac"]))
    width = max(max(r["early_bracket"], r["late_bracket"]) for r in res)
    section = {"freq_hz": [blocks.N * f for f in TOL_REFS],
               "tol_early_frac": [round(r["early_frac"], 5) for r in res],
               "tol_late_frac": [round(r["late_frac"], 5) for r in res],
               "about": ("tv_lockwin's tolerances on transistors (schematic) at %s MHz: the "
                         "reference's offset at the cell's ref pin from fbk's armed rising edge "
                         "at which the early (late) flag starts, the middle of a bracket at most "
                         "%.4f T wide; two copies of the cell replaying a window of the ring as "
                         "tv_mdll builds it (injection on, at the band and vctl where the free "
                         "ring runs at N f_ref) with the reference moved, bisected"
                         % (", ".join("%.0f" % (blocks.N * f / 1e6) for f in TOL_REFS), width))}
    return section, notes

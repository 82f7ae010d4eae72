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
import numpy as np

from benches import measure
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

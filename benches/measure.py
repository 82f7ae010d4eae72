"""Measurements of the Tervane loop from simulated waveforms and edge times.

Every time is in seconds, every frequency in hertz, every voltage in volts, every current in
amperes; a bench converts to ps, dBc, mW or % only when it prints. Edge times come from
`crossings` (linear interpolation between samples, never a raw sample time).

Signs, stated once (the loop's sense is in the architecture's section 1):
- phase error e[k] = t_fbk[k] - t_ref[k] at the mux's input pins. e > 0: the ring's edge is late,
  the ring is slow, the PFD pumps UP and vctl rises (higher vctl, faster line).
- injected-cycle period error: the period that ends on the injected edge minus the mean of the
  other n - 1 periods. Negative: the injected cycle is short, the reference edge arrived before
  the ring's own edge would have (the same state as e > 0). In lock, spo ~ -e.
- loop gain beta from e[k+1] = (1 - beta) e[k]: 0 < beta < 1 is a settling loop of the right
  sense; beta < 0 is a growing error (the wrong sense) and is returned as it is, never clipped.
- supply current: as ngspice reports a voltage source's branch current, positive from the + node
  through the source to the - node, so negative while the source delivers power.

Any missing, empty, too short, NaN, non-increasing or garbled input raises MeasureError (a
ValueError); no function returns a default in place of a failed measurement.
"""
from collections import namedtuple

import numpy as np


class MeasureError(ValueError):
    """An input that can't be measured, or a measurement that failed."""


# ---- input checks ----------------------------------------------------------------------------

def _array(x, name, min_len=1):
    """X as a finite 1-D float array of at least MIN_LEN values."""
    if x is None:
        raise MeasureError("%s is missing" % name)
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError("%s is garbled: %s" % (name, exc)) from None
    if a.ndim != 1:
        raise MeasureError("%s must be one-dimensional, has shape %s" % (name, a.shape))
    if a.size < min_len:
        raise MeasureError("%s holds %d values, needs at least %d" % (name, a.size, min_len))
    if not np.all(np.isfinite(a)):
        raise MeasureError("%s holds a non-finite value" % name)
    return a


def _times(x, name, min_len=1):
    """X as strictly increasing times (see _array)."""
    a = _array(x, name, min_len)
    if np.any(np.diff(a) <= 0):
        raise MeasureError("%s does not increase strictly" % name)
    return a


def _scalar(x, name, positive=False):
    """X as a finite float (and > 0 if POSITIVE)."""
    if x is None:
        raise MeasureError("%s is missing" % name)
    try:
        v = float(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError("%s is garbled: %s" % (name, exc)) from None
    if not np.isfinite(v):
        raise MeasureError("%s is not finite" % name)
    if positive and v <= 0:
        raise MeasureError("%s must be positive, is %g" % (name, v))
    return v


def _count(x, name, minimum):
    """X as an integer >= MINIMUM."""
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)):
        raise MeasureError("%s must be an integer, is %r" % (name, x))
    if x < minimum:
        raise MeasureError("%s must be at least %d, is %d" % (name, minimum, x))
    return int(x)


# ---- edges -----------------------------------------------------------------------------------

def crossings(t, v, level, edge, at_least=1):
    """Times at which V crosses LEVEL, EDGE 'rise' or 'fall', by linear interpolation.

    A sample is high when v >= level. A rising crossing lies between samples i and i+1 with
    v[i] < level <= v[i+1]; a falling one with v[i] >= level > v[i+1]. So rises and falls
    alternate. Between the two samples

        t_x = t[i] + (level - v[i]) / (v[i+1] - v[i]) * (t[i+1] - t[i]).

    Raises MeasureError when fewer than AT_LEAST crossings are found (pass 0 to accept none).
    """
    t = _times(t, "t", 2)
    v = _array(v, "v", 2)
    if v.size != t.size:
        raise MeasureError("t and v differ in length (%d, %d)" % (t.size, v.size))
    level = _scalar(level, "level")
    at_least = _count(at_least, "at_least", 0)
    high = v >= level
    if edge == "rise":
        i = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        i = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise MeasureError("edge must be 'rise' or 'fall', is %r" % (edge,))
    tx = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    if tx.size < at_least:
        raise MeasureError("%d %s crossings of %g, expected at least %d"
                           % (tx.size, edge, level, at_least))
    return tx


def _nearest_errors(t_ref, t_fbk, t_out_nominal):
    """(t_fbk[j] - t_ref[k] for the feedback rising edge nearest each reference edge, half the
    nominal output period), the inputs checked."""
    t_ref = _times(t_ref, "t_ref", 1)
    t_fbk = _times(t_fbk, "t_fbk", 1)
    half = _scalar(t_out_nominal, "t_out_nominal", positive=True) / 2
    j = np.searchsorted(t_fbk, t_ref)
    before = t_fbk[np.clip(j - 1, 0, t_fbk.size - 1)]
    after = t_fbk[np.clip(j, 0, t_fbk.size - 1)]
    return np.where(np.abs(after - t_ref) < np.abs(before - t_ref), after, before) - t_ref, half


def pair_errors(t_ref, t_fbk, t_out_nominal):
    """Phase error per reference rising edge: e[k] = t_fbk[j] - t_ref[k].

    t_fbk[j] is the feedback rising edge nearest to t_ref[k]. It must lie strictly within half
    an output period, |e[k]| < t_out_nominal / 2; otherwise the feedback edge of that cycle is
    missing (a stopped ring, a record that starts late or ends early, or a loop out of lock)
    and the cycle raises MeasureError naming it: a phase error further than T/2 is not defined.
    e > 0: the ring's edge is late (ring slow; the PFD pumps UP).
    """
    e, half = _nearest_errors(t_ref, t_fbk, t_out_nominal)
    t_ref = np.asarray(t_ref, dtype=float)
    bad = np.flatnonzero(np.abs(e) >= half)
    if bad.size:
        k = bad[0]
        raise MeasureError("no feedback edge within half an output period of reference edge "
                           "%d at %.6g s (nearest %+.4g s away); %d such cycles"
                           % (k, t_ref[k], e[k], bad.size))
    return e


def held_errors(t_ref, t_fbk, t_out_nominal):
    """Phase error per reference rising edge for a run that may lose lock: pair_errors' e[k] =
    t_fbk[j] - t_ref[k] (the nearest feedback rising edge), where a cycle whose nearest edge lies
    half an output period or more away (its edge missing: the loop out of lock) reads +-T/2 with
    the sign of that nearest edge, the largest error defined. Returns (e, the number of such
    cycles). Missing or garbled input raises MeasureError."""
    e, half = _nearest_errors(t_ref, t_fbk, t_out_nominal)
    lost = np.abs(e) >= half
    return np.where(lost, np.sign(e) * half, e), int(np.count_nonzero(lost))


def residual_pp(e, last=10):
    """Peak-to-peak of the last LAST errors: max(e[-last:]) - min(e[-last:])."""
    last = _count(last, "last", 2)
    e = _array(e, "e", last)
    tail = e[-last:]
    return float(tail.max() - tail.min())


def mean_last(x, last=10):
    """Mean of the last LAST values of X (e.g. the injected-cycle period errors)."""
    last = _count(last, "last", 1)
    x = _array(x, "x", last)
    return float(np.mean(x[-last:]))


def edges_per_ref(t_out_rise, t_ref_rise, delay=0.0):
    """Output rising edges in each reference cycle [t_ref[k] + delay, t_ref[k+1] + delay).

    Returns an integer array of len(t_ref_rise) - 1 counts. DELAY (default 0) moves the cycle's
    bounds; give it when the counted node has edges at the reference edges themselves (fbk at
    the mux's pin sits within a few ps of ref in lock, so its count would flip between 7 and 9
    on noise): a quarter of an output period puts the bounds between edges.
    """
    t_ref = _times(t_ref_rise, "t_ref_rise", 2) + _scalar(delay, "delay")
    t_out = _times(t_out_rise, "t_out_rise", 1)
    idx = np.searchsorted(t_out, t_ref, side="left")
    return np.diff(idx)


def edge_count_extremes(counts, last=10):
    """(fewest, most) output edges over the last LAST reference cycles of edges_per_ref."""
    last = _count(last, "last", 1)
    c = _array(counts, "counts", last)[-last:]
    return int(c.min()), int(c.max())


def injected_period_error(t_out_rise, t_ref_rise, n=8, delay=0.0):
    """Static phase offset of the MDLL at the output: the injected cycle's period error.

    For reference edge k >= 1 the injected output edge is j_k, the first output rising edge at or
    after t_ref[k] + delay. Between two injections there must be exactly n output cycles,
    j_k - j_(k-1) = n (else MeasureError). With P_i = t_out[i] - t_out[i-1]:

        d[k-1] = P_(j_k) - mean(P_(j_k - n + 1) .. P_(j_k - 1))

    i.e. the period that ends on the injected edge minus the mean of the other n - 1 periods of
    that reference cycle. Returns d, one value per reference cycle (len(t_ref_rise) - 1).
    Sign: d < 0, the injected cycle is short: the reference edge arrives before the ring's own
    edge would (ring slow, e > 0 in pair_errors). In lock d ~ -e.

    DELAY: the output rising edge that ends the short (or long) cycle must lie in
    [t_ref + delay, t_ref + delay + T). With delay = 0 that holds at the mux output `lin`, where
    the injected edge follows the reference by the mux's delay. Further down the ring it moves:
    the line inverts, so at fbk (= line out) the disturbed cycle ends on the rising edge about
    one output period after the reference edge, and at clkout about one period plus the buffer's
    delay (a non-inverting buffer) or half a period plus it (an inverting one). Pass delay = T/2
    for fbk and for clkout through a non-inverting buffer of less than T/2 delay, 0 for clkout
    through an inverting one; a wrong delay picks an undisturbed cycle and reads near 0.
    """
    n = _count(n, "n", 2)
    t_out = _times(t_out_rise, "t_out_rise", n + 1)
    t_ref = _times(t_ref_rise, "t_ref_rise", 2) + _scalar(delay, "delay")
    j = np.searchsorted(t_out, t_ref, side="left")
    if j[-1] >= t_out.size:
        k = int(np.argmax(j >= t_out.size))
        raise MeasureError("no output rising edge after reference edge %d at %.6g s"
                           % (k, t_ref[k]))
    steps = np.diff(j)
    bad = np.flatnonzero(steps != n)
    if bad.size:
        k = bad[0] + 1
        raise MeasureError("%d output edges between reference edges %d and %d, expected %d"
                           % (steps[k - 1], k - 1, k, n))
    p = np.diff(t_out)             # p[i - 1] = P_i, the period ending on edge i
    out = np.empty(j.size - 1)
    for k in range(1, j.size):
        jk = j[k]
        injected = p[jk - 1]
        others = p[jk - n:jk - 1]  # P_(jk-n+1) .. P_(jk-1)
        out[k - 1] = injected - others.mean()
    return out


# ---- spur ------------------------------------------------------------------------------------

def spur_sidebands(t_out_rise, f_ref, ratio_tol=1e-3):
    """Reference sidebands of the output, dBc, for m = 1 .. floor(f_out / (2 f_ref)).

    From the output rising edges: N = round(f_out / f_ref) with f_out the mean edge rate (the
    ratio must lie within RATIO_TOL * N of an integer, else the output is not locked to the
    reference and MeasureError is raised). The last M = K N edges, K = floor(len / N) >= 2
    whole reference cycles, give the ideal grid a + b j (j = 0 .. M-1), a least-squares line in
    the edge index through each reference cycle's mean edge index and mean edge time (so a TIE
    that repeats every reference cycle adds the same to every point and leaves the slope alone;
    a line through the single edges would take a share of it, falling as 1/K^2):

        TIE_j = t_j - (a + b j),    f_out = 1 / b,    phi_j = 2 pi f_out TIE_j,
        X_m = (2 / M) sum_j phi_j exp(-i 2 pi m f_ref t_j),
        S_m = 20 log10(|X_m| / 2) dBc    (one sideband of a small phase modulation).

    A sine TIE of amplitude A at m f_ref gives 20 log10(pi f_out A). A sawtooth TIE rising by t
    over each reference cycle and falling back at the injection gives about 20 log10(t f_out) at
    m = 1 (20 log10(pi f_out t / (N sin(pi / N))) for N edges a cycle, +0.22 dB at N = 8; the
    DFT taken at the edge times rather than the grid's moves it by about 2 pi f_ref t, 0.03 dB
    at 20 ps).
    At m = N/2 (f_out / 2) the edges sample only the cosine part, and the formula counts it at
    twice its share: up to 6 dB pessimistic there.
    Returns (m, S_m) as two arrays.
    """
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    t = _times(t_out_rise, "t_out_rise", 3)
    t_mean = (t[-1] - t[0]) / (t.size - 1)
    ratio = 1.0 / (t_mean * f_ref)
    n = int(round(ratio))
    if n < 2 or abs(ratio - n) > ratio_tol * n:
        raise MeasureError("output runs at %.6g times the reference, not an integer multiple "
                           "(not locked?)" % ratio)
    k = t.size // n
    if k < 2:
        raise MeasureError("%d output edges hold fewer than 2 whole reference cycles of %d edges"
                           % (t.size, n))
    m_edges = k * n
    t = t[-m_edges:]
    j = np.arange(m_edges, dtype=float)
    t_rel = t - t[0]
    jc = j.reshape(k, n).mean(axis=1)         # each reference cycle's mean edge index
    tc = t_rel.reshape(k, n).mean(axis=1)     # and mean edge time
    b = np.dot(jc - jc.mean(), tc - tc.mean()) / np.dot(jc - jc.mean(), jc - jc.mean())
    a = tc.mean() - b * jc.mean()
    tie = t_rel - (a + b * j)                 # the time-interval error against the grid
    f_out = 1.0 / b
    phi = 2 * np.pi * f_out * tie
    harmonics = np.arange(1, n // 2 + 1)      # m f_ref up to f_out / 2
    x = np.array([(2.0 / m_edges) * np.sum(phi * np.exp(-2j * np.pi * m * f_ref * t))
                  for m in harmonics])
    amp = np.abs(x) / 2
    if not np.any(amp > 0):
        raise MeasureError("the time-interval error is identically zero: no spur to measure")
    with np.errstate(divide="ignore"):
        return harmonics, 20 * np.log10(amp)


def spur_dbc(t_out_rise, f_ref):
    """The worst (largest) reference sideband of spur_sidebands, in dBc."""
    _, s = spur_sidebands(t_out_rise, f_ref)
    return float(np.max(s))


# ---- loop gain -------------------------------------------------------------------------------

def loop_beta(e, first=6, floor=0.5e-12, e_ss=0.0):
    """Loop gain per reference cycle from the first errors of a settling run.

    Least squares through the settled point of e[k+1] - e_ss = (1 - beta) (e[k] - e_ss) over the
    first FIRST pairs (k = 0 .. first-1, so e needs first + 1 values), skipping each pair whose
    distance from the settled error is below the noise floor |e[k] - e_ss| < FLOOR (seconds,
    default 0.5 ps). E_SS is the error the loop settles to (its static offset; default 0):

        x = e[k] - e_ss, y = e[k+1] - e_ss,  1 - beta = sum(x y) / sum(x^2).

    beta in (0, 1): settles; beta < 0: the error grows (the wrong sense), returned as it is;
    beta > 1: it overshoots. Raises MeasureError when no pair is above the floor.
    """
    first = _count(first, "first", 1)
    e = _array(e, "e", first + 1)[:first + 1]
    floor = _scalar(floor, "floor")
    if floor < 0:
        raise MeasureError("floor must not be negative, is %g" % floor)
    e = e - _scalar(e_ss, "e_ss")
    x, y = e[:-1], e[1:]
    use = np.abs(x) >= floor
    if not np.any(use):
        raise MeasureError("every error of the first %d cycles is below the %.3g s floor"
                           % (first, floor))
    x, y = x[use], y[use]
    return float(1.0 - np.dot(x, y) / np.dot(x, x))


def model_agreement(e_model, e_meas, e_settled, min_step):
    """(agreement, step): the model's largest difference from a measured step response over the
    step applied, and that step (s).

    E_MEAS: the measured errors from the first cycle of the step on; E_MODEL: the model's over the
    same cycles, from the same first error; E_SETTLED: the error the loop settles to. The step
    applied is e_meas[0] - e_settled (either sign), and the agreement is

        max_k |e_model[k] - e_meas[k]| / |e_meas[0] - e_settled|,

    a share (never negative, whatever the step's sign). A step smaller than MIN_STEP (s) in size
    is no step to judge a model by and raises MeasureError, as do inputs of unequal length,
    fewer than 2 cycles, or missing or garbled values."""
    meas = _array(e_meas, "e_meas", 2)
    model = _array(e_model, "e_model", 2)
    if model.size != meas.size:
        raise MeasureError("the model gives %d cycles for %d measured" % (model.size, meas.size))
    e_settled = _scalar(e_settled, "e_settled")
    min_step = _scalar(min_step, "min_step", positive=True)
    step = float(meas[0] - e_settled)
    if abs(step) < min_step:
        raise MeasureError("the step applied is %.3g s, under %.3g s: the run starts too near "
                           "the settled error" % (step, min_step))
    return float(np.max(np.abs(model - meas)) / abs(step)), step


# ---- duty, power, window ---------------------------------------------------------------------

def duty_cycles(t_rise, t_fall):
    """High time / period of each cycle from interpolated rising and falling crossings.

    Cycle k runs from rising edge r[k] to r[k+1] and must hold exactly one falling edge f
    (else MeasureError): d[k] = (f - r[k]) / (r[k+1] - r[k]), a fraction. Falls before the first
    rise or after the last are ignored.
    """
    r = _times(t_rise, "t_rise", 2)
    f = _times(t_fall, "t_fall", 1)
    f = f[(f > r[0]) & (f < r[-1])]
    lo = np.searchsorted(f, r[:-1], side="right")
    hi = np.searchsorted(f, r[1:], side="left")
    bad = np.flatnonzero(hi - lo != 1)
    if bad.size:
        k = bad[0]
        raise MeasureError("cycle %d (from %.6g s) holds %d falling edges, expected 1"
                           % (k, r[k], hi[k] - lo[k]))
    return (f[lo] - r[:-1]) / np.diff(r)


Duty = namedtuple("Duty", "worst low high")
Duty.__doc__ = """The worst duty (farthest from 0.5) and both extremes, as fractions."""


def duty(t_rise, t_fall):
    """Duty of the cycles of duty_cycles: Duty(worst, low, high).

    worst is the cycle farthest from 0.5 (the lower one on a tie), low and high the smallest and
    largest. The narrowest half-period is min(low, 1 - high).
    """
    d = duty_cycles(t_rise, t_fall)
    far = np.abs(d - 0.5)
    worst = d[far == far.max()].min()
    return Duty(float(worst), float(d.min()), float(d.max()))


def mean_power(t, i_supply, vdd, t0, t1, delivering_sign=-1):
    """Mean power drawn from a supply over [t0, t1]: (1/(t1-t0)) * integral of p dt, trapezoidal.

    p = vdd * i_supply * delivering_sign. I_SUPPLY is the source's current as reported, and
    DELIVERING_SIGN is its sign while the source delivers power: -1 for ngspice's branch current
    of a voltage source (i(vdd), positive from + through the source to -), +1 for an ammeter
    that reads the current into the circuit. VDD is a number or a vector on t. p is
    interpolated linearly at t0 and t1, which must lie within t. A negative mean (the source
    absorbs power overall) means a wrong sign or a wrong source and raises MeasureError.
    """
    t = _times(t, "t", 2)
    i = _array(i_supply, "i_supply", 2)
    if i.size != t.size:
        raise MeasureError("t and i_supply differ in length (%d, %d)" % (t.size, i.size))
    if np.ndim(vdd) == 0:
        v = np.full(t.size, _scalar(vdd, "vdd", positive=True))
    else:
        v = _array(vdd, "vdd", 2)
        if v.size != t.size:
            raise MeasureError("t and vdd differ in length (%d, %d)" % (t.size, v.size))
    if delivering_sign not in (-1, 1):
        raise MeasureError("delivering_sign must be -1 or +1, is %r" % (delivering_sign,))
    t0, t1 = _scalar(t0, "t0"), _scalar(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("window [%g, %g] s is empty or outside the record [%g, %g] s"
                           % (t0, t1, t[0], t[-1]))
    p = delivering_sign * v * i
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    mean = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)) / (t1 - t0))
    if mean < 0:
        raise MeasureError("mean power %.4g W is negative: wrong delivering_sign or source"
                           % mean)
    return mean


WindowEdges = namedtuple("WindowEdges", "opening closing")
WindowEdges.__doc__ = """Window opening and closing per window, relative to fbk's rising edge
inside it, as fractions of the output period (negative = before the edge)."""


def window_edges(t_win_rise, t_win_fall, t_fbk_rise_in_window, period):
    """The injection window's ends against the ring's own edge, in output periods.

    Each window runs from a rising edge w_o of win to the next falling edge w_c (a fall before
    the first rise and a rise with no fall after it are dropped). It must hold exactly one
    rising edge t_f of fbk, w_o <= t_f <= w_c (else MeasureError: a window that misses the
    ring's edge is a failure, not a measurement). Then, with T = PERIOD (a number, or one per
    window):

        opening = (w_o - t_f) / T   (negative: opens before the edge; 0.03-0.05 T wanted),
        closing = (w_c - t_f) / T   (positive: closes after it; 0.2-0.35 T wanted).

    T_FBK_RISE_IN_WINDOW may hold all of fbk's rising edges; those outside windows are ignored.
    """
    wr = _times(t_win_rise, "t_win_rise", 1)
    wf = _times(t_win_fall, "t_win_fall", 1)
    tf = _times(t_fbk_rise_in_window, "t_fbk_rise_in_window", 1)
    wf = wf[wf > wr[0]]
    wr = wr[wr < wf[-1]] if wf.size else wr[:0]
    if wr.size == 0:
        raise MeasureError("no complete window (a rise of win followed by a fall)")
    if wf.size != wr.size or np.any(wf <= wr) or np.any(wr[1:] <= wf[:-1]):
        raise MeasureError("win's rising and falling edges do not alternate")
    if np.ndim(period) == 0:
        per = np.full(wr.size, _scalar(period, "period", positive=True))
    else:
        per = _array(period, "period", wr.size)
        if per.size != wr.size or np.any(per <= 0):
            raise MeasureError("period must be one positive value or one per window (%d)"
                               % wr.size)
    lo = np.searchsorted(tf, wr, side="left")
    hi = np.searchsorted(tf, wf, side="right")
    bad = np.flatnonzero(hi - lo != 1)
    if bad.size:
        k = bad[0]
        raise MeasureError("window %d [%.6g, %.6g] s holds %d fbk rising edges, expected 1"
                           % (k, wr[k], wf[k], hi[k] - lo[k]))
    t_f = tf[lo]
    return WindowEdges((wr - t_f) / per, (wf - t_f) / per)


# ---- time error against an ideal grid ----------------------------------------------------------

TimeError = namedtuple("TimeError", "pp tie t0 period")


def time_error(t_edges, period_nominal):
    """Time interval error of consecutive edges against an ideal grid t0 + k T, k = 0 .. L.

    T_EDGES: L + 1 consecutive rising edges (L >= 2) that span a whole number of the
    disturbance's periods (the bench takes L output periods of whole ripple and reference
    periods), so that edges 0 and L stand at the same phase of every periodic disturbance.
    Every interval must lie within 0.5 .. 1.5 PERIOD_NOMINAL (else MeasureError: an edge is
    missing or extra, and the index k of each edge would be wrong).

    The grid is fitted to the edges: its period is the span's mean period,

        T = (t[L] - t[0]) / L,

    which removes any constant frequency offset exactly and, over whole periods of a periodic
    phase modulation, holds none of it (a least-squares line through one period of a sine would
    tilt with it: by the sine's phase it reads 0.92 to 1.14 of its peak to peak); its phase t0
    makes the mean time error zero. Then

        tie[k] = t[k] - (t0 + k T),   pp = max(tie) - min(tie)

    (pp does not depend on t0). Returns TimeError(pp, tie, t0, period), in seconds.
    """
    nominal = _scalar(period_nominal, "period_nominal", positive=True)
    t = _times(t_edges, "t_edges", 3)
    gaps = np.diff(t)
    bad = np.flatnonzero((gaps <= 0.5 * nominal) | (gaps >= 1.5 * nominal))
    if bad.size:
        i = bad[0]
        raise MeasureError("interval %d of the edges is %.4g s, %.3f nominal periods: an edge "
                           "is missing or extra (%d such intervals)"
                           % (i, gaps[i], gaps[i] / nominal, bad.size))
    k = np.arange(t.size, dtype=float)
    rel = t - t[0]                       # keeps the residuals' precision on long records
    period = rel[-1] / k[-1]
    offset = float(np.mean(rel - k * period))
    tie = rel - offset - k * period
    return TimeError(float(tie.max() - tie.min()), tie, float(t[0] + offset), float(period))

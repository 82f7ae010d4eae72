"""The loop's gain and the sampled first-order loop (the architecture, section 1, "Loop gain").

Injection resets the phase every reference cycle, so the loop capacitor alone is the filter and
the loop is first order, sampled at f_ref. With e the error at fbk (the ring's 8th edge after
the reference, positive = ring late) and e0 the pump's null,

    Q[k]      = Q(e[k]) ~ G (e[k] - e0)           charge of window k (pump.py: the measured
                                                  table; G its slope at the null e0)
    vctl[k+1] = vctl[k] + Q[k] / C
    e[k+1]    = d + N T(vctl[k+1]) - T_ref        (d: the injected edge's path, section 1)

so e[k+1] - e[k] = N Kt G (e[k] - e0) / C, that is

    e[k+1] - e0 = (1 - beta) (e[k] - e0),   beta = N G |Kt| / C,   f_bw ~ beta f_ref / (2 pi).

The functions here are the hand-check forms; `track` (mdll.py) is the same loop edge by edge.
"""
import math

import numpy as np

from .ring import line_gain, ring_period, vctl_for_period, table


def loop_gain(p, band, vctl):
    """beta = N G |Kt| / C at (band, vctl). With a wrong sense (Kt > 0 or G < 0) the loop gain is
    reported negative: beta = -N G Kt / C, which is N G |Kt| / C when Kt < 0 and G > 0."""
    return -p.n * p.pump_gain * line_gain(p, band, vctl) / p.cap


def bandwidth_hz(beta, f_ref):
    """Loop bandwidth of the sampled first-order loop, beta f_ref / (2 pi)."""
    return beta * f_ref / (2.0 * math.pi)


def sampled_step(e_start, e_null, beta, n):
    """e[k] = e0 + (1 - beta)^k (e[0] - e0), k = 0..n-1."""
    k = np.arange(n)
    return e_null + (1.0 - beta) ** k * (e_start - e_null)


def settle_cycles(beta, e_from, e_to):
    """Reference cycles for |e - e0| to fall from e_from to below e_to:
    the least k with (1 - beta)^k e_from < e_to, k = floor(ln(e_to / e_from) / ln(1 - beta)) + 1."""
    if not 0.0 < beta < 1.0:
        raise ValueError("settling needs 0 < beta < 1, got %r" % beta)
    if not 0.0 < e_to < e_from:
        raise ValueError("settling needs 0 < e_to < e_from")
    return int(math.floor(math.log(e_to / e_from) / math.log(1.0 - beta))) + 1


def lock_period(p, f_ref):
    """The ring period at which the loop settles: e = e0 in e = d + N T - T_ref."""
    return (1.0 / f_ref + p.pump_null - p.inject_path) / p.n


def lock_vctl(p, band, f_ref):
    """vctl at which `band` settles at f_ref; None if the band does not reach N f_ref."""
    return vctl_for_period(p, band, lock_period(p, f_ref))


def vctl_for_error(p, band, f_ref, e_s):
    """vctl at which the free ring's 8th edge after an injected edge lands e_s late (the preset
    of a phase step: e = d + N T - T_ref = e_s); None if the band does not reach it."""
    return vctl_for_period(p, band, (1.0 / f_ref + e_s - p.inject_path) / p.n)


def beta_range(p, f_lo=400e6, f_hi=800e6, points=200):
    """Smallest and largest loop gain over every band and every vctl of the table's range at which
    the band's frequency lies in [f_lo, f_hi]: (beta_min, beta_max, where_min, where_max), where
    each `where` is (band, vctl). Raises ValueError if no band reaches the range."""
    if len(p.ring_bands) != 16:
        raise ValueError("%s: beta over every band needs all 16 bands' rows" % p.where)
    t = table(p)
    vs = np.linspace(t.lo, t.hi, points)
    best = None
    for band in range(16):
        for v in vs:
            f = 1.0 / ring_period(p, band, v)
            if f_lo <= f <= f_hi:
                b = loop_gain(p, band, v)
                if best is None:
                    best = [b, b, (band, float(v)), (band, float(v))]
                else:
                    if b < best[0]:
                        best[0], best[2] = b, (band, float(v))
                    if b > best[1]:
                        best[1], best[3] = b, (band, float(v))
    if best is None:
        raise ValueError("no band reaches %g-%g Hz in the table" % (f_lo, f_hi))
    return tuple(best)

"""The ring's period T(band, vctl) and its line gain Kt = dT/dvctl (the architecture, section 1).

T comes from the parameters file's table by monotone cubic (PCHIP) interpolation in vctl, one
curve a band, so Kt is continuous and keeps the table's sign: with the stated sense (higher vctl,
faster line) Kt < 0. Outside the table's vctl range the period is held at the end value, so Kt
is zero there: the model does not extrapolate the ring.
"""
from bisect import bisect_right

import numpy as np
from scipy.interpolate import PchipInterpolator


class RingTable:
    """Per-band PCHIP coefficients for fast scalar evaluation (a few microseconds a call). A
    band whose row is not measured (NaN, in a parameters file of scope "track") has none, and
    asking for it raises ValueError."""

    def __init__(self, vctl, period):
        self.x = [float(v) for v in vctl]
        self.lo, self.hi = self.x[0], self.x[-1]
        self.coef = []      # per band: list of (c3, c2, c1, c0) per interval, in (v - x_i)
        for row in period:
            if np.all(np.isnan(np.asarray(row, dtype=float))):
                self.coef.append(None)
                continue
            c = PchipInterpolator(np.asarray(vctl), np.asarray(row)).c   # shape (4, m-1)
            self.coef.append([tuple(float(c[k, i]) for k in range(4)) for i in range(c.shape[1])])
        self.last = len(self.x) - 2

    def _band_coef(self, band):
        c = self.coef[band]
        if c is None:
            raise ValueError("band %d is not measured in this parameters file" % band)
        return c

    def _seg(self, v):
        i = bisect_right(self.x, v) - 1
        if i < 0:
            i = 0
        elif i > self.last:
            i = self.last
        return i, v - self.x[i]

    def period(self, band, v):
        if v < self.lo:
            v = self.lo
        elif v > self.hi:
            v = self.hi
        i, dx = self._seg(v)
        a, b, c, d = self._band_coef(band)[i]
        return ((a * dx + b) * dx + c) * dx + d

    def slope(self, band, v):
        if v < self.lo or v > self.hi:
            return 0.0
        i, dx = self._seg(v)
        a, b, c, _ = self._band_coef(band)[i]
        return (3.0 * a * dx + 2.0 * b) * dx + c


def table(p):
    """The ring table of a Params object, made once and kept on it."""
    t = getattr(p, "_ring_table", None)
    if t is None:
        t = RingTable(p.ring_vctl, p.ring_period)
        p._ring_table = t
    return t


def _band(band):
    b = int(band)
    if b != band or not 0 <= b <= 15:
        raise ValueError("band must be an integer 0..15, got %r" % (band,))
    return b


def ring_period(p, band, vctl):
    """Free-running output period T (s) of the ring in `band` at control voltage `vctl`."""
    return table(p).period(_band(band), float(vctl))


def line_gain(p, band, vctl):
    """Kt = dT/dvctl of the output period (s/V); negative with the architecture's sense."""
    return table(p).slope(_band(band), float(vctl))


def frequency(p, band, vctl):
    return 1.0 / ring_period(p, band, vctl)


def vctl_for_period(p, band, period):
    """The vctl in `band` at which T = period, by bisection on the interpolated curve (which
    is monotone between the table's points); None if the band does not reach it."""
    t = table(p)
    b = _band(band)
    lo, hi = t.lo, t.hi
    flo, fhi = t.period(b, lo) - period, t.period(b, hi) - period
    if flo == 0.0:
        return lo
    if fhi == 0.0:
        return hi
    if flo * fhi > 0:
        return None
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        fm = t.period(b, mid) - period
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
        if hi - lo < 1e-12:
            break
    return 0.5 * (lo + hi)

"""The PFD and pump's charge a window against the phase error (the architecture, section 1).

The parameters file may hold the charge Q(e) that the PFD and pump put on the loop capacitor in
one reference period, measured at phase errors e_0 < e_1 < ... (e > 0: the reference first, the
ring late), with the window and the PFD's input pulses as the loop makes them. Then

    Q(e) = Q_i + (e - e_i) (Q_{i+1} - Q_i) / (e_{i+1} - e_i)    for e_i <= e <= e_{i+1}

and outside the table the end segments go on as lines (the end slopes): UP and DN each keep the
slope measured on their own side. The null e0 is where Q(e0) = 0, on the same lines, and the gain
G is the slope of the segment that holds it (the mean of the two slopes when e0 is a table
point), so that near lock Q = G (e - e0), the loop's linear form (loop.py). Q must rise with e
(more UP as the reference leads): a table that does not raises ValueError.
"""
from bisect import bisect_right

import numpy as np


class ChargeTable:
    """Q(e) from a measured table (errors in s, strictly ascending; charges in C, rising)."""

    def __init__(self, errors_s, charges_c):
        e = np.asarray(errors_s, dtype=float)
        q = np.asarray(charges_c, dtype=float)
        if e.ndim != 1 or e.size < 2 or e.size != q.size:
            raise ValueError("the charge table needs at least 2 errors with a charge each, got "
                             "%d errors and %d charges" % (e.size, q.size))
        if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
            raise ValueError("the charge table holds a non-finite value")
        if np.any(np.diff(e) <= 0):
            raise ValueError("the charge table's errors must be strictly ascending")
        if np.any(np.diff(q) <= 0):
            i = int(np.flatnonzero(np.diff(q) <= 0)[0])
            raise ValueError("the charge must rise with the error (the loop's sense): %.4g C at "
                             "%.2f ps, %.4g C at %.2f ps" % (q[i], e[i] * 1e12, q[i + 1],
                                                             e[i + 1] * 1e12))
        self.e = [float(x) for x in e]
        self.q = [float(x) for x in q]
        self.slope = [(self.q[i + 1] - self.q[i]) / (self.e[i + 1] - self.e[i])
                      for i in range(len(self.e) - 1)]
        self.null, self.gain = self._null_and_gain()

    def _segment(self, e):
        """The segment whose line gives Q at E: inside, the one holding it; outside, the end's."""
        i = bisect_right(self.e, e) - 1
        return min(max(i, 0), len(self.slope) - 1)

    def charge(self, e):
        """Q (C) at error E (s): linear inside the table, the end slopes outside."""
        i = self._segment(e)
        return self.q[i] + self.slope[i] * (e - self.e[i])

    def _null_and_gain(self):
        q = self.q
        if q[0] >= 0.0:                          # the null at or below the table: the DN end's line
            i = 0
        elif q[-1] <= 0.0:                       # at or above it: the UP end's line
            i = len(self.slope) - 1
        else:
            i = max(k for k in range(len(q) - 1) if q[k] <= 0.0)
            if q[i] == 0.0 and i > 0:            # on a table point: between its two segments
                return self.e[i], 0.5 * (self.slope[i - 1] + self.slope[i])
        return self.e[i] - q[i] / self.slope[i], self.slope[i]

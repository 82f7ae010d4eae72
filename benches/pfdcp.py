"""The `pfdcp` bench of the drawn PFD-and-pump block's configuration: the block's null, at one
corner.

Run by signoff once a corner (python3 -m benches.pfdcp) on tv_pfdcp as signoff supplies it (its
extraction once the layout is given, its schematic until then), fed by tv_bias's schematic (a
fixture: the bias the block gets in tv_mdll). The null is the phase error at which the net
charge that the PFD and pump put on vctl in a reference period is zero: the static offset the
loop settles to, before the mux's paths and gates add theirs (architecture, section 3, the
static offset's budget).

Each copy of the block sees, once a reference period (80 MHz), what the mux gives it in lock at
640 MHz: its window win opening WIN_OPEN of the output period before the edges and closing
WIN_CLOSE after them (the window's opening and closing at 640 MHz and tt, 0.323 T and 0.283 T); ref (the
mux's ref_pd) rising X/2 before the nominal edge and fb (fb_pd) X/2 after it, both falling when
win closes (the mux's AND gates); every input from a source with EDGE_PS edges behind 300 ohm.
vctl is held by a source at the corner's lock voltage (the corner's parameter vlock: where the
ring's band for 640 MHz runs at 640 MHz, from the model bench at that corner), so the charge is
the source's current integrated over one whole period, centred on the edges, in the last of
CYCLES periods (by a charge meter in the deck, charge_meter: the simulator integrates it); the
period before it must agree within SETTLE_FC (the PFD's dynamic nodes and the replica amplifier
settled). Q > 0 pumps vctl up (UP wins); X > 0 is the reference first (the
ring late), so Q rises with X through the null.

The skews: the COARSE ones, one deck each; then, on the fine grid of FINE_POINTS skews evenly
inside the pair of neighbours whose charges change sign, the two ends of the grid's cell where
the straight line through that pair's charges crosses zero (one run where an end is the coarse
skew), and the rest of the grid between the straddling pair only if that cell does not straddle
zero; the null by linear interpolation inside the pair that straddles zero, one cell of the
grid (the pair that the whole grid gives: the same null and slope with one or two fine runs in
place of four). Prints null_ps (signed), gain_ua (the slope dQ/dX there), vlock_v and
both_on_ps (how long UP and DN are both on at zero skew: the PFD's reset pulse at its outputs).
Any failed simulation, a missing or garbled value, charges that never change sign or fall with X,
or a period that has not settled exits non-zero with no null printed.
"""
from concurrent.futures import ThreadPoolExecutor
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import measure, spice

F_REF = 80e6               # the specification's reference, Hz
T_REF = 1.0 / F_REF
T_OUT = T_REF / 8          # 640 MHz
WIN_OPEN = 0.323           # of T_OUT, the window's opening before fbk (the model bench's window
                           # at 640 MHz, tt: 0.3231 T)
WIN_CLOSE = 0.283          # of T_OUT, its closing after fbk (tt: 0.2831 T)
EDGE_PS = 50.0             # the mux's gates into the PFD (as the model bench's PFD-and-pump runs)
T_EDGE0 = 2e-9             # the first nominal edge
CYCLES = 3                 # reference periods a run; the charge is the last one's (the second
                           # and third agreed within 0.009 fC at the three corners, skew -60 ps,
                           # extracted block; the fourth moved the charge by at most 0.0021 fC,
                           # about 0.02 ps of null)
COARSE_PS = (-60.0, -40.0, -20.0, 0.0, 20.0, 40.0, 60.0)
FINE_POINTS = 4            # the fine grid: skews inside the coarse pair that straddles the null
SETTLE_FC = 0.05           # fC: the last two periods' charges agree within this (0.5 ps of phase
                           # at the gain of about 90 uA; the null is printed to 0.01 ps)
TMAX_PS = T_OUT / 200 * 1e12   # largest time step, the loop runs' (7.8 ps). With ngspice's integ
                           # of i(Vc) over the saved points, 5 ps moved the charge at +60 ps by
                           # 0.17 % against 2 ps; the charge meter below integrates inside the
                           # simulator, so the step need not sample the pulses
# The charge meter: a current-controlled current source copies the current into vctl (gain 1)
# onto CHARGE_C, which starts at 0 V (an .ic) and leaks through CHARGE_R (10 ms, a DC path only),
# so v(nq) is the charge so far over CHARGE_C; read at the periods' quiet bounds, between the
# edges. The simulator's own time-step control integrates it, as it does every capacitor.
CHARGE_C = 10e-15          # F: 1.9 fC a period (+20 ps, tt) reads 0.19 V
CHARGE_R = 1e12            # ohm


class NullError(measure.MeasureError):
    """The charges give no null: no sign change, a falling slope, or garbled values."""


def skew_deck(env, skews_ps, vlock):
    """One deck with a copy of tv_bias and tv_pfdcp for each skew (ps, reference first > 0),
    each copy's vctl held at VLOCK by its own source; echoes q<k>_a and q<k>_b, the charge (C)
    into vctl over the last two reference periods."""
    lines = []
    t_open = WIN_OPEN * T_OUT * 1e12
    t_close = WIN_CLOSE * T_OUT * 1e12
    tref = T_REF * 1e12
    t0 = T_EDGE0 * 1e12
    meas = []
    ics = []
    for k, x in enumerate(skews_ps):
        t_r = t0 - x / 2.0
        t_f = t0 + x / 2.0
        t_w = t0 - t_open
        # ref and fb fall when the window closes (the mux's AND gates): each pulse lasts from its
        # edge to the close
        w_r = t0 + t_close - t_r - EDGE_PS
        w_f = t0 + t_close - t_f - EDGE_PS
        w_w = t_open + t_close - EDGE_PS
        lines.append(
            "* copy {k}: reference first by {x:g} ps\n"
            "xb{k} vdd 0 vdd ibcp{k} ibop{k} tv_bias\n"
            "xpc{k} vdd 0 r{k} f{k} w{k} vdd ibcp{k} ibop{k} vc{k} tv_pfdcp\n"
            "Vc{k} vc{k} 0 {v:.5f}\n"
            "Vr{k} rs{k} 0 pulse(0 {{vdd}} {tr:.3f}p {e:g}p {e:g}p {wr:.3f}p {tref:g}p)\n"
            "Rr{k} rs{k} r{k} 300\n"
            "Vf{k} fs{k} 0 pulse(0 {{vdd}} {tf:.3f}p {e:g}p {e:g}p {wf:.3f}p {tref:g}p)\n"
            "Rf{k} fs{k} f{k} 300\n"
            "Vw{k} ws{k} 0 pulse(0 {{vdd}} {tw:.3f}p {e:g}p {e:g}p {ww:.3f}p {tref:g}p)\n"
            "Rw{k} ws{k} w{k} 300".format(k=k, x=x, v=vlock, tr=t_r - EDGE_PS / 2, tf=t_f - EDGE_PS / 2,
                                          tw=t_w - EDGE_PS / 2, wr=w_r, wf=w_f, ww=w_w,
                                          e=EDGE_PS, tref=tref))
        meter, ic = charge_meter(k, "Vc%d" % k)
        lines.append(meter)
        ics.append(ic)
        # whole periods centred on the edges: the last and the one before
        bounds = [t0 + (CYCLES - m) * tref for m in (2.5, 1.5, 0.5)]
        meas.extend(charge_meas(k, bounds))
        # the PFD's outputs in the last period (upb falls and rises, dn rises and falls, at half
        # the supply): the both-on width. upb and dn are the block's labelled inner nets.
        for name, node, edge in (("upon", "upb", "fall"), ("upoff", "upb", "rise"),
                                 ("dnon", "dn", "rise"), ("dnoff", "dn", "fall")):
            meas.append("meas tran %s%d when v(xpc%d.%s)={vdd/2} %s=%d"
                        % (name, k, k, node, edge, CYCLES))
            meas.append('echo "%s%d_t $&%s%d"' % (name, k, name, k))
    tstop = (T_EDGE0 + (CYCLES - 0.5) * T_REF) * 1e12 + 10.0
    return """* tv_pfdcp null: vctl held at {v:.4f} V, skews {sk} ps
{pre}.options method=trap reltol=1e-4
Vdd vdd 0 {{vdd}}
{body}
.ic {ic}
.tran 1p {tstop:.0f}p 0 {tmax:g}p
.control
run
{meas}
.endc
.end
""".format(v=vlock, sk=" ".join("%g" % x for x in skews_ps), pre=spice.preamble(env),
           body="\n".join(lines), tstop=tstop, tmax=TMAX_PS, meas="\n".join(meas),
           ic=" ".join(ics))


def charge_meter(k, vsrc):
    """(lines, ic) of meter K on the 0 V or fixed source VSRC (the current into vctl flows into
    its + node): F<k> copies i(VSRC) onto node nq<k>, CHARGE_C to ground with CHARGE_R across
    it; ic is the .ic term that starts it at 0 V."""
    lines = ("* charge meter {k}: v(nq{k}) = the charge into vctl through {v} / {c:g} F\n"
             "Fq{k} 0 nq{k} {v} 1\n"
             "Cq{k} nq{k} 0 {c:g}\n"
             "Rq{k} nq{k} 0 {r:g}".format(k=k, v=vsrc, c=CHARGE_C, r=CHARGE_R))
    return lines, "v(nq%d)=0" % k


def charge_meas(k, bounds_ps):
    """The control lines that echo q<k>_a and q<k>_b, the charges (C) of meter K between the
    three times BOUNDS_PS (ps, rising): v(nq<k>) read at each, the differences times CHARGE_C."""
    a, b, c = bounds_ps
    if not a < b < c:
        raise ValueError("the bounds %r do not rise" % (bounds_ps,))
    out = []
    for tag, at in (("a", a), ("b", b), ("c", c)):
        out.append("meas tran m%d%s find v(nq%d) at=%.3fp" % (k, tag, k, at))
    out.append("let q%da = (m%db - m%da) * %g" % (k, k, k, CHARGE_C))
    out.append("let q%db = (m%dc - m%db) * %g" % (k, k, k, CHARGE_C))
    out.append('echo "q%d_a $&q%da"' % (k, k))
    out.append('echo "q%d_b $&q%db"' % (k, k))
    return out


def _echo_values(log, wanted):
    """{name: value} of the echo lines 'name value' of an ngspice LOG whose name WANTED(name)
    accepts. A repeated, garbled or non-finite value raises NullError."""
    vals = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 2 and wanted(parts[0]):
            if parts[0] in vals:
                raise NullError("value %s given twice" % parts[0])
            try:
                v = float(parts[1])
            except ValueError:
                raise NullError("garbled value on '%s'" % line) from None
            if not math.isfinite(v):
                raise NullError("non-finite value on '%s'" % line)
            vals[parts[0]] = v
    return vals


def read_charges(log, n):
    """((q_a ...), (q_b ...)) of N copies from the echo lines 'q<k>_a value' of an ngspice LOG.
    A missing, repeated or garbled value raises NullError."""
    vals = _echo_values(log, lambda name: name[:1] == "q" and name[-2:] in ("_a", "_b"))
    qa, qb = [], []
    for k in range(n):
        for name, out in (("q%d_a" % k, qa), ("q%d_b" % k, qb)):
            if name not in vals:
                raise NullError("no value for %s" % name)
            out.append(vals[name])
    return qa, qb


def read_edges(log, k):
    """(up_on, up_off, dn_on, dn_off) of copy K, in s, from the echo lines 'upon<k>_t value' ...
    of an ngspice LOG. A missing, repeated or garbled value raises NullError."""
    keys = ["%s%d_t" % (n, k) for n in ("upon", "upoff", "dnon", "dnoff")]
    vals = _echo_values(log, lambda name: name in keys)
    for key in keys:
        if key not in vals:
            raise NullError("no value for %s (an output did not switch in the last period)" % key)
    return tuple(vals[key] for key in keys)


def both_on(up_on, up_off, dn_on, dn_off):
    """The time (s) UP and DN are both on: from the later turn-on to the earlier turn-off. An
    output that turns off before it turns on, or pulses that do not overlap, raise NullError
    (the PFD resets only once both are on, so in a period they always overlap)."""
    if not up_off > up_on or not dn_off > dn_on:
        raise NullError("an output turns off before it turns on (UP %.4g..%.4g, DN %.4g..%.4g s)"
                        % (up_on, up_off, dn_on, dn_off))
    w = min(up_off, dn_off) - max(up_on, dn_on)
    if not w > 0:
        raise NullError("UP and DN are never on together (overlap %.4g s)" % w)
    return w


def settled(qa, qb, tol_c=SETTLE_FC * 1e-15):
    """True when each copy's last two periods' charges agree within TOL_C (C)."""
    qa = np.asarray(qa, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if qa.shape != qb.shape or qa.size == 0:
        raise NullError("%d and %d charges" % (qa.size, qb.size))
    return bool(np.all(np.abs(qb - qa) <= tol_c))


def straddle(skews, charges):
    """(i, i+1): the neighbours (in rising skew) whose charges go from below zero to zero or
    above: the null lies between. Charges that never reach zero from below, that cross it more
    than once, or that fall where they cross, raise NullError. SKEWS must rise."""
    x = np.asarray(skews, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.size < 2 or x.size != q.size:
        raise NullError("%d skews for %d charges" % (x.size, q.size))
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise NullError("a skew or charge is not finite")
    if np.any(np.diff(x) <= 0):
        raise NullError("the skews must rise")
    up = [i for i in range(x.size - 1) if q[i] < 0 <= q[i + 1]]
    down = [i for i in range(x.size - 1) if q[i] >= 0 > q[i + 1]]
    if down:
        raise NullError("the charge falls through zero between %g and %g ps: the block pumps "
                        "against the loop's sense there" % (x[down[0]] * 1e12, x[down[0] + 1] * 1e12))
    if len(up) != 1:
        raise NullError("the charge crosses zero %d times over %g..%g ps" % (len(up), x[0] * 1e12,
                                                                            x[-1] * 1e12))
    return up[0], up[0] + 1


def null_and_gain(skews, charges):
    """(null, gain): the skew (s) where the charge a period crosses zero, by linear
    interpolation between the neighbours that straddle it, and the slope there (C/s = A)."""
    x = np.asarray(skews, dtype=float)
    q = np.asarray(charges, dtype=float)
    i, j = straddle(x, q)
    g = (q[j] - q[i]) / (x[j] - x[i])
    return float(x[i] - q[i] / g), float(g)


def fine_skews(lo, hi, n=FINE_POINTS):
    """N skews evenly inside (LO, HI), ends left out (they are measured already)."""
    if not hi > lo or n < 1:
        raise NullError("empty bracket %r..%r" % (lo, hi))
    return [lo + (hi - lo) * (k + 1) / (n + 1) for k in range(n)]


def fine_first(lo, hi, q_lo, q_hi, n=FINE_POINTS):
    """The skews of the fine grid (fine_skews(LO, HI, N)) to run first: the two ends of the
    grid's cell where the straight line through the coarse pair's charges (Q_LO below zero,
    Q_HI zero or above) crosses zero, less an end that is a coarse skew (one run or two)."""
    if not (math.isfinite(q_lo) and math.isfinite(q_hi)) or not q_lo < 0 <= q_hi:
        raise NullError("the coarse pair's charges %r, %r do not straddle zero" % (q_lo, q_hi))
    grid = [lo] + fine_skews(lo, hi, n) + [hi]
    x = lo - q_lo * (hi - lo) / (q_hi - q_lo)
    m = min(n, int((x - lo) / (hi - lo) * (n + 1)))
    return [v for v in grid[m:m + 2] if v not in (lo, hi)]


def fine_between(lo, hi, a, b, n=FINE_POINTS):
    """The skews of the fine grid (fine_skews(LO, HI, N)) strictly between A and B: the ones
    left to run when the pair that straddles the null after fine_first is wider than a cell."""
    return [v for v in fine_skews(lo, hi, n) if a < v < b]


def fine_grid_charges(lo, hi, q_lo, q_hi, charges):
    """(skews, charges), rising skews (ps): the coarse pair LO, HI (charges Q_LO < 0 <= Q_HI)
    and the fine grid's skews run, by CHARGES(skews, tag) -> charges: first fine_first's (tag
    "fine"), then, when the pair that straddles zero is wider than one cell of the grid, the
    grid's skews inside it (tag "fine_more"), so that the straddling pair is the one the whole
    grid gives."""
    measured = {lo: q_lo, hi: q_hi}
    skews = fine_first(lo, hi, q_lo, q_hi)
    for tag in ("fine", "fine_more"):
        got = list(charges(skews, tag))
        if len(got) != len(skews):
            raise NullError("%d charges for %d skews" % (len(got), len(skews)))
        measured.update(zip(skews, got))
        xs = sorted(measured)
        a, b = straddle(np.array(xs) * 1e-12, [measured[x] for x in xs])
        skews = fine_between(lo, hi, xs[a], xs[b])
        if not skews:
            return xs, [measured[x] for x in xs]
    raise NullError("the straddling pair is wider than a cell after every skew of the grid")


def charges_at(env, skews_ps, vlock, folder):
    """(charges, widths): the charge (C) a period at each skew (ps), from the last period of one
    run, and the both-on width (s) of that period; NullError if
    a copy's last two periods differ by more than SETTLE_FC."""
    # one deck a skew, two at a time: the seven copies in one deck of the extracted block stopped
    # at the window's close with ngspice's "timestep too small", where each alone runs
    def one(k):
        out = spice.run(skew_deck(env, [skews_ps[k]], vlock), Path(folder) / ("s%d" % k), "null")
        return read_charges(out, 1), both_on(*read_edges(out, 0))
    with ThreadPoolExecutor(max_workers=2) as ex:
        got = list(ex.map(one, range(len(skews_ps))))
    qa = tuple(g[0][0][0] for g in got)
    qb = tuple(g[0][1][0] for g in got)
    widths = tuple(g[1] for g in got)
    if not settled(qa, qb):
        worst = max(abs(b - a) for a, b in zip(qa, qb))
        raise NullError("the last two periods' charges differ by up to %.3f fC (at most %g): "
                        "not settled in %d periods" % (worst * 1e15, SETTLE_FC, CYCLES))
    return qb, widths


def log(msg):
    """Plain text for the bench log (never in 'name = number' form)."""
    print(msg.replace("=", ":"), flush=True)


def main():
    env = spice.signoff_env()
    if "SIGNOFF_VLOCK" not in env:
        raise spice.SimError("the corner gives no lock voltage (parameter vlock)")
    vlock = float(env["SIGNOFF_VLOCK"])
    if not 0.4 <= vlock <= 1.3:
        raise spice.SimError("lock voltage %.3f V outside the control range 0.4-1.3 V" % vlock)
    folder = Path(env["SIGNOFF_DIR"])
    q1, w1 = charges_at(env, COARSE_PS, vlock, folder / "coarse")
    log("coarse skews (ps) and charges a period (fC): "
        + ", ".join("%g %+.3f" % (x, q * 1e15) for x, q in zip(COARSE_PS, q1)))
    i, j = straddle(np.array(COARSE_PS) * 1e-12, q1)

    def fine_charges(skews, tag):
        q2, _ = charges_at(env, skews, vlock, folder / tag)
        log("%s skews (ps) and charges a period (fC): " % tag.replace("_", ", ")
            + ", ".join("%.2f %+.3f" % (x, q * 1e15) for x, q in zip(skews, q2)))
        return q2

    xs, qs = fine_grid_charges(COARSE_PS[i], COARSE_PS[j], q1[i], q1[j], fine_charges)
    null, gain = null_and_gain(np.array(xs) * 1e-12, qs)
    log("corner %s, vctl held at %.4f V: the null of tv_pfdcp at %+.3f ps (reference first > 0), "
        "slope %.2f uA" % (env["SIGNOFF_CORNER"], vlock, null * 1e12, gain * 1e6))
    print("null_ps = %.3f" % (null * 1e12))
    print("gain_ua = %.3f" % (gain * 1e6))
    print("vlock_v = %.4f" % vlock)
    # the both-on width at zero skew (the PFD's reset pulse at its outputs, at half the supply)
    w0 = w1[COARSE_PS.index(0.0)]
    log("UP and DN both on for %.1f ps at zero skew (PFD outputs, at half the supply); "
        "over the coarse skews %.1f..%.1f ps" % (w0 * 1e12, min(w1) * 1e12, max(w1) * 1e12))
    print("both_on_ps = %.2f" % (w0 * 1e12))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as exc:
        print("pfdcp bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

"""The `window` bench: the injection window of the ring and the reference's path through the mux.

Architecture, section 1 (revised at the design review, T1): the window opens while the reference
and fbk are both low, 0.25-0.45 T before the ring's own 8th rising edge at fbk, and closes 0.2-0.35
T after it, at every corner from 400 to 800 MHz; inside it the reference's path to the line is
static and built like fbk's, the two delays within 3 ps.

Run by signoff once a corner (python3 -m benches.window), cells tv_line, tv_mux and tv_div8 through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. For each reference of REFS (50, 80, 100 MHz; outputs 400,
640, 800 MHz):
 1. tune: the ring of the line bench (benches/line.py: mux and line closed, win = force = 0) at
    this corner; the band from bands 0 and 15 at VC_MID (period about linear in the code), then
    vctl by secant steps until the free ring runs at 8 f_ref within TUNE_TOL, moving to the
    next band when the control range ends (each point a transient, interpolated crossings; the
    points of one reference one ngspice pipe, spice.Pipe, and bands 0 and 15 another);
 2. the window run: the ring closed through the mux, tv_div8 on its taps, injection enabled
    (inj_en high), the force flop preset (.ic) so the line is held on the low reference, and the
    reference's first rising edge (a source through 300 ohm with 100 ps edges) restarts ring and
    divider; two reference cycles follow, so the window surrounds fbk's 8th and 16th rising
    edges. Loads: the PFD's input devices on ref_pd, fb_pd and win, the output buffer's input
    devices on fbk, the lock-window sampler's on taps1 and taps4, the logic's on div and q0..q3
    (gate loads of those cells' input sizes, plus the wires in the cells' own estimates).
Measured, interpolated crossings at vdd/2 (functions below, tested in tests/test_window.py):
 - the window's opening and closing at the mux's win pin against fbk's rising edge inside it,
   as fractions of T (the mean fbk period of the cycles before the window): open_frac = advance
   of win's rise before that edge, close_frac = lag of win's fall after it;
 - the path: ref's rising crossing at the mux pin to the injected edge (out's falling crossing)
   inside the window, less fbk's rising crossing to out's falling crossing for the NFBK cycles
   before the window opens (the same gates' other input, select static, same run and state).
Prints path_diff_ps (largest |ref path - fbk path|), open_frac_min/max, close_frac_min/max, and
per reference (named by output MHz): open_frac_640, close_frac_640, path_diff_ps_640, band and
vctl. Any failed simulation or measurement exits non-zero.
"""
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import line, measure, spice

REFS = (50e6, 80e6, 100e6)  # reference frequencies; the outputs are N times these
N = 8
WORKERS = spice.WORKERS    # simulations at a time (benches/spice.py: TERVANE_WORKERS)
VC_MID = 0.85              # V, the band search's control voltage
VC_LO, VC_HI = 0.4, 1.3    # V, the control range
TUNE_TOL = 2e-3            # relative frequency error accepted by the tuning
TUNE_STEPS = 8             # secant steps at most
T0 = 1e-9                  # s, the reference's first rising edge (the restart)
EDGE = 100e-12             # s, the reference source's 0-100 % edges
R_SRC = 300                # ohm, the reference's source resistance
NFBK = 3                   # fbk cycles before each window whose path delay is averaged
NPER_T = 5                 # fbk periods before each window that give T
RUN_PERIODS = (line.SKIP + line.NPER + 2) * 1.15   # a ring point's run, in periods of the
                           # frequency it aims at (11.5; 14.3 before): the crossing line.SKIP +
                           # line.NPER came 8.3-8.7 such periods after the start in the tuning's
                           # points at tt (commit 908f576), so a ring up to 30 % slower than
                           # aimed at still holds it


# ---- measurement (pure functions) -------------------------------------------------------------

def window_fracs(t_win_rise, t_win_fall, t_fbk_rise, period):
    """(open_frac, close_frac) per window: the advance of win's rise before fbk's rising edge in
    the window and the lag of win's fall after it, in periods (both positive for a window that
    surrounds the edge). Built on measure.window_edges, which fails on a window holding no or two
    fbk rising edges."""
    w = measure.window_edges(t_win_rise, t_win_fall, t_fbk_rise, period)
    return -w.opening, w.closing


def delays_to_next(t_in, t_out):
    """For each time of T_IN, the delay to the first time of T_OUT after it (seconds).

    Raises MeasureError on missing or garbled input, or when an input edge has no output edge
    after it."""
    t_in = measure._times(t_in, "t_in", 1)
    t_out = measure._times(t_out, "t_out", 1)
    j = np.searchsorted(t_out, t_in, side="right")
    if np.any(j >= t_out.size):
        k = int(np.argmax(j >= t_out.size))
        raise measure.MeasureError("no output edge after input edge %d at %.6g s" % (k, t_in[k]))
    return t_out[j] - t_in


def window_paths(t_ref_rise, t_fbk_rise, t_out_fall, t_win_rise, t_win_fall, nfbk=NFBK):
    """Path delays per window: (d_ref, d_fbk), seconds.

    d_ref: from the reference's rising edge inside the window (exactly one, else MeasureError) to
    out's first falling edge after it, which must come before the window closes (else the
    injected edge did not pass while the select was static). d_fbk: the mean delay from fbk's
    rising edges to out's next falling edge over the NFBK fbk rising edges before the window
    opens (at least NFBK must exist). Windows are win's rise-fall pairs as in
    measure.window_edges (a leading fall and a trailing rise are dropped)."""
    wr = measure._times(t_win_rise, "t_win_rise", 1)
    wf = measure._times(t_win_fall, "t_win_fall", 1)
    tr = measure._times(t_ref_rise, "t_ref_rise", 1)
    tf = measure._times(t_fbk_rise, "t_fbk_rise", 1)
    to = measure._times(t_out_fall, "t_out_fall", 1)
    nfbk = measure._count(nfbk, "nfbk", 1)
    wf = wf[wf > wr[0]]
    wr = wr[wr < wf[-1]] if wf.size else wr[:0]
    if wr.size == 0 or wr.size != wf.size or np.any(wf <= wr):
        raise measure.MeasureError("no complete window, or win's edges do not alternate")
    d_ref, d_fbk = [], []
    for k, (a, b) in enumerate(zip(wr, wf)):
        r = tr[(tr >= a) & (tr <= b)]
        if r.size != 1:
            raise measure.MeasureError("window %d [%.6g, %.6g] s holds %d reference rising edges, "
                                       "expected 1" % (k, a, b, r.size))
        d = float(delays_to_next(r, to)[0])
        if r[0] + d > b:
            raise measure.MeasureError("window %d: the injected edge at %.6g s comes after the close "
                                       "at %.6g s" % (k, r[0] + d, b))
        f = tf[tf < a][-nfbk:]
        if f.size < nfbk:
            raise measure.MeasureError("window %d: %d fbk rising edges before it, need %d"
                                       % (k, f.size, nfbk))
        d_ref.append(d)
        d_fbk.append(float(np.mean(delays_to_next(f, to))))
    return np.array(d_ref), np.array(d_fbk)


def periods_before(t_fbk_rise, t_win_rise, count=NPER_T):
    """Mean fbk period over the COUNT periods that end on the last fbk rising edge before each
    window's opening (one value per opening)."""
    tf = measure._times(t_fbk_rise, "t_fbk_rise", 2)
    wr = measure._times(t_win_rise, "t_win_rise", 1)
    count = measure._count(count, "count", 1)
    out = []
    for k, a in enumerate(wr):
        f = tf[tf < a]
        if f.size < count + 1:
            raise measure.MeasureError("window %d: %d fbk rising edges before it, need %d"
                                       % (k, f.size, count + 1))
        out.append((f[-1] - f[-1 - count]) / count)
    return np.array(out)


def largest_abs(x):
    """The value of X with the largest magnitude (sign kept); MeasureError when X is empty."""
    x = measure._array(x, "x", 1)
    return float(x[np.argmax(np.abs(x))])


# ---- simulation ---------------------------------------------------------------------------------

def ring_freq(env, band, vctl, f_est, folder, pipe=None):
    """Free ring frequency (Hz) at one point: the line bench's ring deck, run only as long as
    line.SKIP + line.NPER periods of F_EST need, with a margin (RUN_PERIODS); when that falls
    short, once more as long as its crossings say (line.rerun_length; line.ring_run, which
    starts at 25 ns, if it had fewer than three). PIPE: a spice.Pipe on
    line.ring_circuit's deck that runs the points (line.ring_commands), else a deck of its own
    in FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    tstop = math.ceil(RUN_PERIODS / f_est * 1e9) * 1e-9
    if pipe is None:
        spice.run(line.ring_deck(env, band, vctl, tstop), folder, "ring")
    else:
        pipe.commands(line.ring_commands(env, band, vctl, tstop, line.TMAX,
                                           folder / "ring.txt"))
    t, (v, _) = spice.read_wrdata(folder / "ring.txt", 2)
    try:
        return 1.0 / line.mean_period(t, v, vdd / 2)
    except ValueError:
        c = line.crossings(t, v, vdd / 2)
        first = line.rerun_length(c) if c.size >= 3 else None
        return 1.0 / line.ring_run(env, band, vctl, folder / "long", pipe=pipe,
                                   first=first)[0]


def band_guess(f_slow, f_fast, f_target):
    """The band whose frequency at VC_MID is nearest F_TARGET, from bands 0 and 15 there (F_SLOW,
    F_FAST): binary-weighted capacitors make the period about linear in the code."""
    t0, t15, tt = 1 / f_slow, 1 / f_fast, 1 / f_target
    return int(min(15, max(0, round(15 * (t0 - tt) / (t0 - t15)))))


def tune_ring(env, f_target, ends, folder):
    """(band, vctl, f): a band and control voltage at which the free ring (line bench deck) runs
    at F_TARGET within TUNE_TOL, from ENDS = (f of band 0, f of band 15) at VC_MID. vctl by
    secant steps on ln f (first slope 0.5 / V); a band whose vctl would leave VC_LO..VC_HI hands
    over to its neighbour. SimError when none converges. The points are one ngspice pipe
    (FOLDER/pipe), each point's vectors in FOLDER/rNN."""
    folder = Path(folder)
    band = band_guess(ends[0], ends[1], f_target)
    with spice.Pipe(line.ring_circuit(env, band, VC_MID), folder / "pipe", "ring") as s:
        return _tune(env, f_target, band, folder, s)


def _tune(env, f_target, band, folder, pipe):
    """tune_ring's search from BAND, its points run in PIPE."""
    runs = [0]

    def freq(b, v, f_est):
        runs[0] += 1
        return ring_freq(env, b, v, f_est, folder / ("r%02d" % runs[0]), pipe)

    tried = set()
    while 0 <= band <= 15 and band not in tried:
        tried.add(band)
        v0, f0 = VC_MID, freq(band, VC_MID, f_target)
        v1 = min(VC_HI, max(VC_LO, v0 + math.log(f_target / f0) / 0.5))
        step = None
        for _ in range(TUNE_STEPS):
            f1 = freq(band, v1, f_target)
            if abs(f1 / f_target - 1) <= TUNE_TOL:
                return band, v1, f1
            slope = (math.log(f1) - math.log(f0)) / (v1 - v0) if v1 != v0 else 0.0
            if slope <= 0.05:            # the flat foot or the end of the range
                step = +1 if f1 < f_target else -1
                break
            v2 = v1 + (math.log(f_target) - math.log(f1)) / slope
            if not VC_LO <= v2 <= VC_HI:
                step = +1 if v2 > VC_HI else -1
                break
            v0, f0, v1 = v1, f1, v2
        band += step if step else (+1 if f1 < f_target else -1)
    raise spice.SimError("no band reaches %.1f MHz within %.1f %% (bands tried %s)"
                         % (f_target / 1e6, TUNE_TOL * 100, sorted(tried)))


def window_deck(env, band, vctl, f_ref, tstop, tmax):
    """Deck of the window run: ring, divider, loads, reference; writes win.txt."""
    bits = "".join("Vb%d bs%d vss {%s}\nRb%d bs%d b%d 300\n"
                   % (k, k, "vdd" if (band >> k) & 1 else "0", k, k, k) for k in range(4))
    half = 0.5 / f_ref
    return """* window bench: ring of tv_mux and tv_line, tv_div8 on its taps, injection on, band %d,
* vctl %.4f V, reference %.3f MHz
%s.options method=trap
Vdd vdd vss {vdd}
Vss vss 0 0
Vctl vctl vss %.6f
%s* reference through %d ohm with %.0f ps edges, first rising edge (the restart) at %.3g s,
* straight onto the mux's ref pin, with 40 um of wire from the reference buffer
Vref refs vss PULSE(0 {vdd} %.6g %.6g %.6g %.6g %.6g)
Rref refs ref %d
Cwrefx ref vss 6.4f
Rwf force vss 300
Rbyp byp vss 300
Vinj injs vss {vdd}
Rinj injs inj_en 300
Xmux vdd vss ref fbk win force byp lin ref_pd fb_pd frcb tv_mux
Xline vdd vss lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line
Xdiv vdd vss tap1 tap2 frcb inj_en win div q0 q1 q2 q3 tv_div8
* next stages as their input devices (gate loads): the PFD on ref_pd, fb_pd (nfet 2 + pfet 1 um)
* and win (2 x (nfet 2 + pfet 1.5 um)); the output buffer on fbk (nfet 0.8 + pfet 2.45 um); the
* lock-window sampler on taps1, taps4 and the logic on div, q0..q3 (nfet 0.42 + pfet 0.84 um)
.subckt window_load vdd vss g wn=1 wp=1
XMN vss g vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP vdd g vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends window_load
Xl1 vdd vss ref_pd window_load wn=2 wp=1
Xl2 vdd vss fb_pd window_load wn=2 wp=1
Xl3 vdd vss win window_load wn=4 wp=3
Xl4 vdd vss fbk window_load wn=0.8 wp=2.45
Xl5 vdd vss taps1 window_load wn=0.42 wp=0.84
Xl6 vdd vss taps4 window_load wn=0.42 wp=0.84
Xl7 vdd vss div window_load wn=0.42 wp=0.84
Xl8 vdd vss q0 window_load wn=0.42 wp=0.84
Xl9 vdd vss q1 window_load wn=0.42 wp=0.84
Xl10 vdd vss q2 window_load wn=0.42 wp=0.84
Xl11 vdd vss q3 window_load wn=0.42 wp=0.84
* the force flop set (line held on the low reference: out high, fbk high), the divider in reset
.ic v(xmux.frc)={vdd} v(xmux.sa)=0 v(xmux.m)=0 v(xmux.ma)={vdd}
.control
tran %g %g 0 %g
wrdata win.txt v(ref) v(fbk) v(lin) v(win)
.endc
.end
""" % (band, vctl, f_ref / 1e6, spice.preamble(env), vctl, bits, R_SRC, EDGE * 1e12, T0,
       T0 - EDGE / 2, EDGE, EDGE, half - EDGE, 1.0 / f_ref, R_SRC, tmax / 2, tstop, tmax)


def window_run(env, band, vctl, f_ref, folder):
    """Simulate two reference cycles from the restart; returns the measured figures (dict)."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    t_out = 1.0 / (N * f_ref)
    tstop = math.ceil((T0 + 2.0 / f_ref + 0.6 * t_out) * 1e9) * 1e-9   # whole ns
    tmax = t_out / 250
    spice.run(window_deck(env, band, vctl, f_ref, tstop, tmax), folder, "win")
    t, (ref, fbk, lin, win) = spice.read_wrdata(folder / "win.txt", 4)
    h = vdd / 2
    r_ref = measure.crossings(t, ref, h, "rise", 3)
    r_fbk = measure.crossings(t, fbk, h, "rise", 2 * N)
    f_lin = measure.crossings(t, lin, h, "fall", 2 * N)
    r_win = measure.crossings(t, win, h, "rise", 2)
    f_win = measure.crossings(t, win, h, "fall", 2)
    per = periods_before(r_fbk, r_win)
    o, c = window_fracs(r_win, f_win, r_fbk, per)
    d_ref, d_fbk = window_paths(r_ref, r_fbk, f_lin, r_win, f_win)
    if o.size < 2:
        raise measure.MeasureError("%d windows in two reference cycles, expected 2" % o.size)
    return {"open": o, "close": c, "d_ref": d_ref, "d_fbk": d_fbk, "period": per}


def point(env, f_ref, ends, root):
    """Tune and run one reference frequency: (band, vctl, f_ring, figures)."""
    root = Path(root) / ("f%03d" % round(f_ref / 1e6))
    band, vctl, f = tune_ring(env, N * f_ref, ends, root / "tune")
    return band, vctl, f, window_run(env, band, vctl, f_ref, root / "window")


def main():
    start = time.time()
    try:
        env = spice.signoff_env()
        root = Path(env["SIGNOFF_DIR"]) / "window"
        # bands 0 and 15 at VC_MID: one pipe, one point after the other
        with spice.Pipe(line.ring_circuit(env, 0, VC_MID), root / "ends", "ring") as s:
            ends = [ring_freq(env, b, VC_MID, 600e6, root / ("end%02d" % b), s) for b in (0, 15)]
        with ThreadPoolExecutor(max_workers=WORKERS) as ex:
            res = list(ex.map(lambda f: point(env, f, ends, root), REFS))
    except (spice.SimError, ValueError) as exc:
        print("window bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        return 1
    opens, closes, diffs = [], [], []
    lines = []
    for f_ref, (band, vctl, f, m) in zip(REFS, res):
        tag = "%d" % round(N * f_ref / 1e6)
        diff = m["d_ref"] - m["d_fbk"]
        opens += list(m["open"])
        closes += list(m["close"])
        diffs += list(diff)
        print("open_frac_%s = %.4f" % (tag, m["open"][0]))
        print("close_frac_%s = %.4f" % (tag, m["close"][0]))
        print("path_diff_ps_%s = %.2f" % (tag, largest_abs(diff) * 1e12))
        lines.append("# %s MHz: band %d, vctl %.4f V, free ring %.2f MHz; windows: opening %s T, "
                     "closing %s T; ref->out %s ps, fbk->out %s ps; T %s ps"
                     % (tag, band, vctl, f / 1e6, " ".join("%.4f" % x for x in m["open"]),
                        " ".join("%.4f" % x for x in m["close"]),
                        " ".join("%.2f" % (x * 1e12) for x in m["d_ref"]),
                        " ".join("%.2f" % (x * 1e12) for x in m["d_fbk"]),
                        " ".join("%.1f" % (x * 1e12) for x in m["period"])))
    print("path_diff_ps = %.2f" % abs(largest_abs(diffs) * 1e12))
    print("open_frac_min = %.4f" % min(opens))
    print("open_frac_max = %.4f" % max(opens))
    print("close_frac_min = %.4f" % min(closes))
    print("close_frac_max = %.4f" % max(closes))
    print("# corner %s, schematic (tv_line, tv_mux, tv_div8); interpolated crossings at vdd/2"
          % env["SIGNOFF_CORNER"])
    print("\n".join(lines))
    print("# wall time %.0f s" % (time.time() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Line bench: the delay line closed into the ring through the mux, over every band.

Ring: tv_mux out -> tv_line in, tv_line out -> tv_mux fbk; win = 0, force = 0, ref held high (so
the force flop stays clear and the mux passes fbk). Loads are the next stages' inputs as wire-load
capacitors: 18 fF on each tap (the divider's clock inverter
and window gate), 10 fF on fbk (the output
buffer's input, beside the mux's own gates), 5 fF on ref_pd and fb_pd (the PFD), 10 fF on frcb
(the divider's reset). Each point is a short transient from an .ic kick; the frequency is the
inverse of the mean period over NPER periods after SKIP, from interpolated rising crossings of
fbk at vdd/2.

Run by signoff once a corner (`python3 -m benches.line`, SIGNOFF_* set): 16 bands x vctl 0.4
and 1.3 V, as four chains of points (even and odd bands at each vctl), each chain one ngspice
pipe (the models loaded once), at most WORKERS at a time, one ngspice thread each, each
point's vectors in its own folder under $SIGNOFF_DIR. Prints fmin_mhz, fmax_mhz, overlap_min_pct and the band table; exits
non-zero when a simulation fails.

The loop script uses ring_frequency() and ring_period_slope() for single points.

`python3 -m benches.line --mux` (same environment) runs the mux checks instead: path match
(ref->out against fbk->out through the inverting select, ref->ref_pd against fbk->fb_pd, equal
drivers and loads) and the force flop's hold, release and set in the ring.
"""
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import spice

VCTL_LO = 0.4          # V, slow end of the control range
VCTL_HI = 1.3          # V, fast end
BANDS = tuple(range(16))
SKIP = 2               # periods skipped after the kick
NPER = 6               # periods averaged (a noiseless ring: the mean of 6 holds to 1e-4)
WORKERS = spice.WORKERS  # simulations at a time (benches/spice.py: TERVANE_WORKERS)
TMAX = 8e-12           # s, largest time step of a first run: >= 100 steps a period up to 1.25 GHz
TSTOP_FIRST = 25e-9    # s, first try: 9 periods down to 360 MHz; slower points are rerun longer
TRIES = 4              # runs at most for one point
PROBE_TMAX = 25e-12    # s, the step of a probe (a first run that TSTOP_FIRST bounds, in a pipe,
                       # is told first: ring_run, probe_plan)
PROBE_GUARD = 0.5e-9   # s, how near TSTOP_FIRST a probe's crossing SKIP + NPER may come and still
                       # decide (the probe's crossings stood within 0.03 ns of the 8 ps run's)


# ---- measurement (pure functions) -------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times where V crosses LEVEL (rising or falling), linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("crossings: t and v must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("crossings: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("crossings: time does not increase")
    below = v < level
    if rising:
        idx = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        idx = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) * (t[idx + 1] - t[idx]) / (v1 - v0)


def period_window(t, v, level, skip=SKIP, count=NPER):
    """(t_start, t_end): the rising crossings of LEVEL number SKIP and SKIP + COUNT.

    Raises ValueError when the waveform holds fewer than skip + count + 1 rising crossings.
    """
    c = crossings(t, v, level, rising=True)
    if c.size < skip + count + 1:
        raise ValueError("%d rising crossings, need %d" % (c.size, skip + count + 1))
    return c[skip], c[skip + count]


def mean_period(t, v, level, skip=SKIP, count=NPER):
    """Mean period over COUNT periods of the rising crossings of LEVEL, after SKIP crossings."""
    t0, t1 = period_window(t, v, level, skip, count)
    return (t1 - t0) / count


def band_overlap_pct(a, b):
    """Overlap of two bands (f_lo, f_hi) as a share of the narrower band's span, in %.

    Symmetric in its arguments. For band k and the faster band k+1 it is
    (f(k, 1.3 V) - f(k+1, 0.4 V)) / min(span_k, span_k+1) * 100; negative for a gap.
    """
    (alo, ahi), (blo, bhi) = _band(a), _band(b)
    span = min(ahi - alo, bhi - blo)
    return (min(ahi, bhi) - max(alo, blo)) / span * 100.0


def overlap_min_pct(bands):
    """Smallest overlap of adjacent bands (in code order) and the lower code of that pair."""
    bands = [_band(x) for x in bands]
    if len(bands) < 2:
        raise ValueError("overlap_min_pct: need at least two bands")
    ov = [band_overlap_pct(bands[k], bands[k + 1]) for k in range(len(bands) - 1)]
    k = int(np.argmin(ov))
    return ov[k], k


def _band(x):
    lo, hi = (float(y) for y in x)
    if not (math.isfinite(lo) and math.isfinite(hi)) or lo <= 0 or hi <= lo:
        raise ValueError("band (%r, %r): need 0 < f_lo < f_hi" % (lo, hi))
    return lo, hi


# ---- simulation ---------------------------------------------------------------------------------

def ring_deck(env, band, vctl, tstop, tmax=TMAX):
    """The ring deck for one band and control voltage; writes fbk and i(Vdd) to ring.txt.
    TMAX: the largest time step (default TMAX; a rerun of a slow ring passes period / 200)."""
    return ring_circuit(env, band, vctl).replace(
        ".end\n", ".control\ntran %g %g 0 %g\nwrdata ring.txt v(fbk) i(Vdd)\n.endc\n.end\n"
        % (tmax, tstop, tmax))


def ring_circuit(env, band, vctl):
    """The ring's circuit for one band and control voltage, with no analysis: the deck of a
    pipe (ring_commands sets another point's band and vctl and runs it)."""
    if band not in BANDS:
        raise ValueError("band %r outside 0..15" % (band,))
    bits = "".join("Vb%d bs%d vss {%s}\nRb%d bs%d b%d 300\n"
                   % (k, k, "vdd" if (band >> k) & 1 else "0", k, k, k) for k in range(4))
    return """* line bench: ring of tv_mux and tv_line, band %d, vctl %.4f V
%s.options method=trap
Vdd vdd vss {vdd}
Vss vss 0 0
Vctl vctl vss %.6f
* ref held high, win and force low, through a source resistance
Vref refs vss {vdd}
Rref refs ref 300
Vwin wins vss 0
Rwin wins win 300
Vfor fors vss 0
Rfor fors force 300
Rbyp byp vss 300
%sXmux vdd vss ref fbk win force byp lin ref_pd fb_pd frcb tv_mux
Xline vdd vss lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line
* next stages: PFD inputs, divider reset and clocks, output buffer input
Cw1 ref_pd vss 5f
Cw2 fb_pd vss 5f
Cw3 frcb vss 10f
Cw4 tap1 vss 18f
Cw5 tap2 vss 18f
Cw6 fbk vss 10f
Cw7 taps1 vss 10f
Cw8 taps4 vss 10f
* kick: one inconsistent stage so the ring starts at once
.ic v(lin)=0 v(xline.s1)={vdd} v(xline.s2)=0 v(xline.s3)={vdd} v(xline.s4)=0 v(xline.s5)={vdd} v(fbk)={vdd}
.end
""" % (band, vctl, spice.preamble(env), vctl, bits)


def ring_commands(env, band, vctl, tstop, tmax, out):
    """The control lines that run one point in a pipe on ring_circuit's deck: the band's bit
    sources and vctl set (alter; the same values the point's own deck would hold), the last
    run's vectors dropped, the transient, fbk and i(Vdd) written to the file OUT."""
    if band not in BANDS:
        raise ValueError("band %r outside 0..15" % (band,))
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["alter vb%d %r" % (k, vdd if (band >> k) & 1 else 0.0) for k in range(4)]
    lines += ["alter vctl %.6f" % vctl, "destroy all", "tran %g %g 0 %g" % (tmax, tstop, tmax),
              "wrdata %s v(fbk) i(Vdd)" % Path(out).resolve()]
    return "\n".join(lines)


def rerun_length(c):
    """(tstop, tmax) of the run after one whose rising crossings C (at least 3) were too few:
    the first crossing and SKIP + NPER + 1 periods of the crossings' mean (the ring's period
    within 0.1 %, so the crossing SKIP + NPER falls about a period before the end), whole
    nanoseconds (a stop time a hair past a step point has made ngspice end in 'timestep too
    small' at tstop); the step TMAX, or a period / 200 if longer (a slow ring needs no 5 ps
    steps)."""
    c = np.asarray(c, dtype=float)
    if c.ndim != 1 or c.size < 3 or not np.all(np.isfinite(c)) or np.any(np.diff(c) <= 0):
        raise ValueError("rerun_length: need at least 3 rising, finite crossings")
    est = (c[-1] - c[0]) / (c.size - 1)
    return math.ceil((c[0] + (SKIP + NPER + 1) * est) * 1e9) * 1e-9, max(TMAX, est / 200)


def probe_plan(c):
    """What a probe's rising crossings C (a TSTOP_FIRST run at PROBE_TMAX) say of the first run
    at TMAX that TSTOP_FIRST bounds: ("first", tstop) when its crossing SKIP + NPER comes more
    than PROBE_GUARD before TSTOP_FIRST: that run to one probe period past it, whole ns (the
    same crossings as to TSTOP_FIRST); ("rerun", (tstop, tmax)) when it would come more than
    PROBE_GUARD after TSTOP_FIRST (the first crossing and SKIP + NPER periods of the crossings'
    mean): the run would fall short, so the rerun that follows it, from the probe's crossings
    (rerun_length); ("full", None) otherwise: the first run to TSTOP_FIRST, as without a probe."""
    c = np.asarray(c, dtype=float)
    n = SKIP + NPER
    if c.ndim != 1 or not np.all(np.isfinite(c)) or np.any(np.diff(c) <= 0):
        raise ValueError("probe_plan: garbled crossings")
    if c.size < 3:
        return "full", None
    est = (c[-1] - c[0]) / (c.size - 1)
    if c.size > n and c[n] < TSTOP_FIRST - PROBE_GUARD:
        return "first", min(TSTOP_FIRST, math.ceil((c[n] + est) * 1e9) * 1e-9)
    if c.size <= n and c[0] + n * est > TSTOP_FIRST + PROBE_GUARD:
        return "rerun", rerun_length(c)
    return "full", None


def ring_run(env, band, vctl, folder, slower=None, pipe=None, first=None):
    """Simulate the ring at one point: returns (period s, mean supply power W of line + mux,
    the first rising crossing s). SLOWER: (period, first crossing) of a slower point at the same
    vctl (a band below), which shortens the first run to what this point needs, at most
    TSTOP_FIRST: the slower point's first crossing and SKIP + NPER + 1 of its periods, whole ns
    (this point's period and first crossing are the slower's or less, so its crossing SKIP +
    NPER falls at least a period before the end; the time step stays TMAX, so the run's
    crossings are those of the full first run). PIPE: a spice.Pipe on ring_circuit's deck
    that runs the point (ring_commands), else a deck of its own in FOLDER; either writes
    FOLDER/ring.txt, the same file. In a pipe, a first run that TSTOP_FIRST bounds is told
    first by a probe, the same run at PROBE_TMAX (probe_plan): a point that the first run would
    hold runs only to a probe period past its crossing SKIP + NPER; one that it would not goes
    straight to the rerun, from the probe's crossings (their mean within about 0.1 % of the 8 ps
    run's: the rerun's step moves as much); a point near the bound runs the first run. FIRST:
    (tstop, tmax) of the first run, in place of those (the window bench's rerun after its own
    short run, from rerun_length)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    tstop, tmax = TSTOP_FIRST, TMAX
    if first is not None:
        tstop, tmax = first
    else:
        if slower is not None:
            est, c0 = slower
            tstop = min(TSTOP_FIRST, math.ceil((c0 + (SKIP + NPER + 1) * est) * 1e9) * 1e-9)
        if pipe is not None and tstop >= TSTOP_FIRST:
            probe = folder / "probe.txt"
            if probe.exists():
                probe.unlink()
            pipe.commands(ring_commands(env, band, vctl, TSTOP_FIRST, PROBE_TMAX, probe))
            t, (v, _) = spice.read_wrdata(probe, 2)
            what, plan = probe_plan(crossings(t, v, vdd / 2))
            if what == "first":
                tstop = plan
            elif what == "rerun":
                tstop, tmax = plan
    for _ in range(TRIES):
        out = folder / "ring.txt"
        if out.exists():
            out.unlink()
        if pipe is None:
            spice.run(ring_deck(env, band, vctl, tstop, tmax), folder, "ring")
        else:
            pipe.commands(ring_commands(env, band, vctl, tstop, tmax, out))
        t, (v, i) = spice.read_wrdata(out, 2)
        c = crossings(t, v, vdd / 2)
        if c.size >= SKIP + NPER + 1:
            t0, t1 = period_window(t, v, vdd / 2)
            m = (t >= t0) & (t <= t1)
            return (t1 - t0) / NPER, -vdd * np.trapezoid(i[m], t[m]) / (t1 - t0), float(c[0])
        if c.size >= 3:
            tstop, tmax = rerun_length(c)
        else:
            tstop *= 4
    raise spice.SimError("ring in %s: too few cycles (%d rising crossings) at band %d, vctl %.3f V"
                         % (folder, c.size, band, vctl))


def ring_frequency(env, band, vctl, folder):
    """Ring frequency in Hz at one band and control voltage (one simulation in FOLDER)."""
    return 1.0 / ring_run(env, band, vctl, folder)[0]


def ring_period_slope(env, band, vctl, folder, dv=0.02):
    """(T, dT/dvctl) at one point: T at vctl, slope by central difference over +-dv (s, s/V)."""
    folder = Path(folder)
    t0 = ring_run(env, band, vctl, folder / "mid")[0]
    tp = ring_run(env, band, vctl + dv, folder / "up")[0]
    tm = ring_run(env, band, vctl - dv, folder / "dn")[0]
    return t0, (tp - tm) / (2 * dv)


def band_table(env, root, workers=WORKERS):
    """Frequencies (Hz) of every band at VCTL_LO and VCTL_HI: list of (f_lo, f_hi) by code. Four
    chains of points (even and odd bands at each vctl), each band's first run as long as the
    band two below at its vctl says it needs (ring_run's SLOWER); the same chains whatever the
    workers. Each chain is one ngspice pipe (spice.Pipe, in root/chain_bBB_vVVV): the
    kit's models load once a chain, not once a run; each point's vectors are in its own folder
    (root/bBB_vVVV/ring.txt)."""
    root = Path(root)
    f = {}

    def chain(bands, v):
        slower = None
        with spice.Pipe(ring_circuit(env, bands[0], v),
                           root / ("chain_b%02d_v%03d" % (bands[0], round(v * 100))),
                           "ring") as pipe:
            for b in bands:
                period, _, c0 = ring_run(env, b, v, root / ("b%02d_v%03d" % (b, round(v * 100))),
                                         slower, pipe)
                f[(b, v)] = 1.0 / period
                slower = (period, c0)

    chains = [(BANDS[k::2], v) for v in (VCTL_LO, VCTL_HI) for k in (0, 1)]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        for fut in [ex.submit(chain, bands, v) for bands, v in chains]:
            fut.result()
    return [(f[(b, VCTL_LO)], f[(b, VCTL_HI)]) for b in BANDS]


# ---- mux checks (run by hand: python3 -m benches.line --mux) -------------------------------

MUX_BAND = 11          # band and control voltage of the force check: about 640 MHz at tt
MUX_VCTL = 0.91


def mux_force_deck(env):
    """Ring held by frc (preset by .ic, ref low), released by ref's rise at 5 ns; force rises at
    13 ns with the ring running; ref rises again at 17.5 ns."""
    bits = "".join("Vb%d b%d vss {%s}\n" % (k, k, "vdd" if (MUX_BAND >> k) & 1 else "0")
                   for k in range(4))
    return """* mux check: force flop hold, release and set in the ring
%s.options method=trap
Vdd vdd vss {vdd}
Vss vss 0 0
Vctl vctl vss %.4f
Vref refs vss PWL(0 0 5n 0 5.07n {vdd} 11.25n {vdd} 11.32n 0 17.5n 0 17.57n {vdd} 23.75n {vdd} 23.82n 0)
Rref refs ref 300
Vwin wins vss 0
Rwin wins win 300
Vfor fors vss PWL(0 0 13n 0 13.07n {vdd})
Rfor fors force 300
Rbyp byp vss 300
%sXmux vdd vss ref fbk win force byp lin ref_pd fb_pd frcb tv_mux
Xline vdd vss lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line
Cw1 ref_pd vss 5f
Cw2 fb_pd vss 5f
Cw3 frcb vss 10f
Cw4 tap1 vss 10f
Cw5 tap2 vss 10f
Cw6 fbk vss 10f
Cw7 taps1 vss 10f
Cw8 taps4 vss 10f
.ic v(xmux.frc)={vdd} v(xmux.sa)=0
.control
tran 2p 25n 0 5p
wrdata force.txt v(ref) v(lin) v(fbk) v(xmux.frc)
.endc
.end
""" % (spice.preamble(env), MUX_VCTL, bits)


def mux_match_deck(env):
    """Three muxes, equal kit-inverter drivers (70 ps edges through 300 ohm), each into a real
    tv_line input: A passes ref (win high), B passes fbk (win low), C has win high and both pins
    driven for the PFD gates. With win held high from the start, A's and C's reference-low
    latches (tv_mux's la) hold whatever the operating point gives them; they are preset to the
    state of a window that opened with the reference low (la = 0), as a window does in the ring."""
    return """* mux check: path match
%s.options method=trap
Vdd vdd vss {vdd}
Vss vss 0 0
Vctl vctl vss %.4f
Vhi hi vss {vdd}
Vp ps vss PWL(0 {vdd} 2n {vdd} 2.07n 0 4n 0 4.07n {vdd})
.subckt tv_mux_check_drv vdd vss a y
Ra a ai 300
XMN y ai vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP y ai vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tv_mux_check_drv
XdAr vdd vss ps refA tv_mux_check_drv
XdAf vdd vss hi fbkA tv_mux_check_drv
XmA vdd vss refA fbkA hi vss vss outA rpA fpA frcbA tv_mux
XlA vdd vss outA oA t1A t2A s1A s4A vctl hi hi vss hi tv_line
XdBr vdd vss hi refB tv_mux_check_drv
XdBf vdd vss ps fbkB tv_mux_check_drv
XmB vdd vss refB fbkB vss vss vss outB rpB fpB frcbB tv_mux
XlB vdd vss outB oB t1B t2B s1B s4B vctl hi hi vss hi tv_line
XdCr vdd vss ps refC tv_mux_check_drv
XdCf vdd vss ps fbkC tv_mux_check_drv
XmC vdd vss refC fbkC hi vss vss outC rpC fpC frcbC tv_mux
XlC vdd vss outC oC t1C t2C s1C s4C vctl hi hi vss hi tv_line
Cw1 rpA vss 5f
Cw2 fpA vss 5f
Cw3 rpB vss 5f
Cw4 fpB vss 5f
Cw5 rpC vss 5f
Cw6 fpC vss 5f
Cw7 frcbA vss 10f
Cw8 frcbB vss 10f
Cw9 frcbC vss 10f
.ic v(xma.la)=0 v(xmc.la)=0 v(xma.frc)=0 v(xma.m)=0 v(xma.ma)={vdd} v(xma.sa)={vdd} v(xmb.frc)=0 v(xmb.m)=0 v(xmb.ma)={vdd} v(xmb.sa)={vdd} v(xmc.frc)=0 v(xmc.m)=0 v(xmc.ma)={vdd} v(xmc.sa)={vdd}
.control
tran 1p 6n 0 2p
wrdata match.txt v(refA) v(outA) v(fbkB) v(outB) v(refC) v(rpC) v(fbkC) v(fpC)
.endc
.end
""" % (spice.preamble(env), MUX_VCTL)


def edge_delay(t, a, b, level, rising, inverting=False):
    """Delay from A's first crossing of LEVEL (rising or falling) to B's first crossing after it,
    of the same sense, or of the other sense when INVERTING (an inverting gate from A to B)."""
    ca = crossings(t, a, level, rising)
    if ca.size == 0:
        raise ValueError("edge_delay: no %s edge at the input" % ("rising" if rising else "falling"))
    out_rising = rising != bool(inverting)
    cb = crossings(t, b, level, out_rising)
    cb = cb[cb > ca[0]]
    if cb.size == 0:
        raise ValueError("edge_delay: no %s edge at the output" % ("rising" if out_rising else "falling"))
    return cb[0] - ca[0]


def mux_check(env, folder):
    """Run both mux checks; returns (lines of text, number of failed checks)."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    h = vdd / 2
    lines, fails = [], 0

    spice.run(mux_match_deck(env), folder / "match", "match")
    t, (ra, oa, fb, ob, rc, rpc, fc, fpc) = spice.read_wrdata(folder / "match" / "match.txt", 8)
    for rising, name in ((True, "rise"), (False, "fall")):
        d_ref = edge_delay(t, ra, oa, h, rising, inverting=True)
        d_fbk = edge_delay(t, fb, ob, h, rising, inverting=True)
        d_rpd = edge_delay(t, rc, rpc, h, rising)
        d_fpd = edge_delay(t, fc, fpc, h, rising)
        ok1, ok2 = abs(d_ref - d_fbk) <= 3e-12, abs(d_rpd - d_fpd) <= 2e-12
        fails += (not ok1) + (not ok2)
        lines.append("mux %s: ref->out %.1f ps, fbk->out %.1f ps, mismatch %+.2f ps (limit 3) %s"
                     % (name, d_ref * 1e12, d_fbk * 1e12, (d_ref - d_fbk) * 1e12, "ok" if ok1 else "FAIL"))
        lines.append("mux %s: ref->ref_pd %.1f ps, fbk->fb_pd %.1f ps, mismatch %+.2f ps (limit 2) %s"
                     % (name, d_rpd * 1e12, d_fpd * 1e12, (d_rpd - d_fpd) * 1e12, "ok" if ok2 else "FAIL"))

    spice.run(mux_force_deck(env), folder / "force", "force")
    t, (ref, lin, fbk, frc) = spice.read_wrdata(folder / "force" / "force.txt", 4)
    t_ref = crossings(t, ref, h, True)
    # held: the mux inverts, so out (lin) sits high on the low reference and fbk high
    hold = (t > 0.5e-9) & (t < t_ref[0])
    held = lin[hold].min() > 0.9 * vdd and fbk[hold].min() > 0.9 * vdd
    t_lin = crossings(t, lin, h, False)
    t_lin = t_lin[t_lin > t_ref[0]][0]
    t_clr = crossings(t, frc, h, False)[0]
    t_fbk = crossings(t, fbk, h, False)
    t_fbk = t_fbk[t_fbk > t_ref[0]][0]
    # after out has fallen (100 ps past its crossing) it must stay low until fbk falls
    keep = (t > t_lin + 100e-12) & (t < t_fbk)
    lin_low = lin[keep].max()
    released = t_clr > t_lin and lin_low < 0.1 * vdd
    t_set = crossings(t, frc, h, True)
    t_set = t_set[t_set > 13e-9]
    t_ref2 = t_ref[t_ref > 13e-9]
    set_ok = False
    if t_set.size and t_ref2.size and t_set[0] < t_ref2[0]:
        fall = crossings(t, fbk, h, False)
        fall = fall[(fall > 13e-9) & (fall < t_set[0])]
        after = (t > t_set[0] + 1e-9) & (t < t_ref2[0])
        set_ok = fall.size > 0 and lin[after].min() > 0.9 * vdd and fbk[after].min() > 0.9 * vdd
    fails += (not held) + (not released) + (not set_ok)
    lines.append("force: frc preset high with ref low holds the line (out high, fbk high): %s"
                 % ("ok" if held else "FAIL"))
    lines.append("force: ref rises -> out falls after %.0f ps, frc clears after %.0f ps, out stays "
                 "below %.2f V until fbk falls %.0f ps after ref: %s"
                 % ((t_lin - t_ref[0]) * 1e12, (t_clr - t_ref[0]) * 1e12, lin_low,
                    (t_fbk - t_ref[0]) * 1e12, "ok" if released else "FAIL"))
    lines.append("force: force high, ref low -> frc sets on a falling edge of fbk and holds the "
                 "line: %s" % ("ok" if set_ok else "FAIL"))
    return lines, fails


def main():
    start = time.time()
    if sys.argv[1:] == ["--mux"]:
        try:
            env = spice.signoff_env()
            lines, fails = mux_check(env, Path(env["SIGNOFF_DIR"]) / "mux")
        except (spice.SimError, ValueError, IndexError) as exc:
            print("mux check failed: %s" % exc, file=sys.stderr)
            return 1
        print("# mux checks, corner %s" % env["SIGNOFF_CORNER"])
        print("\n".join(lines))
        return 1 if fails else 0
    try:
        env = spice.signoff_env()
        table = band_table(env, Path(env["SIGNOFF_DIR"]) / "line")
        ov, k = overlap_min_pct(table)
    except (spice.SimError, ValueError) as exc:
        print("line bench failed: %s" % exc, file=sys.stderr)
        return 1
    print("fmin_mhz = %.1f" % (min(lo for lo, _ in table) / 1e6))
    print("fmax_mhz = %.1f" % (max(hi for _, hi in table) / 1e6))
    print("overlap_min_pct = %.1f" % ov)
    print("# corner %s, vctl %.1f .. %.1f V; narrowest overlap between bands %d and %d"
          % (env["SIGNOFF_CORNER"], VCTL_LO, VCTL_HI, k, k + 1))
    for b, (lo, hi) in zip(BANDS, table):
        print("band %d: %.1f .. %.1f MHz" % (b, lo / 1e6, hi / 1e6))
    print("# wall time %.0f s" % (time.time() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())

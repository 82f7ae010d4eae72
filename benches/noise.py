"""Random-jitter inputs of the model: ring, pump and buffer noise, estimated from simulated
sensitivities and `.noise` of the devices (an estimate, labelled so everywhere).

ngspice has no periodic noise analysis and its devices are silent in transient, so nothing here is
the jitter of a noisy run. `measure_noise(env, folder, band, vctl)` returns the parameters file's
"noise" dict (model/README.md) from these transistor runs at the corner of $SIGNOFF_HEADER:

1. Impulse sensitivity (ISF) of a line stage. The ring (tv_mux closing tv_line, loads as in the line
   bench) runs free at the band and vctl given; a current-pulse source (a bench stimulus, not part
   of the IP) puts N_KICK small charges dq into stage 3's output s3 in ONE transient, kick j at
   phase j/N_KICK of the cycle (phase 0 = s3's rising crossing of vdd/2), KICK_GAP periods apart.
   The rising crossings of fbk (interpolated) are fitted as t = c_j + T n with one period T and one
   offset c_j between kicks; the kick's time shift is dt_j = c_{j+1} - c_j, its phase shift
   dphi_j = -2 pi dt_j / T (an advance is positive), and h(x) = dphi / dq (rad/C) is the ISF over
   the node's charge swing: Gamma(x) = h(x) q_max, q_max = C_node vdd, C_node from the voltage step
   that a kick makes on the node while it sits at a rail. A second transient, N_KICK / 2 kicks of
   dq / 2 over the cycle, must give the same h (least-squares ratio within 1 +- LIN_TOL): the
   kicks are small enough to be linear.
2. Device noise of the stage. `.noise` of the same ring with s2 (stage 3's input) and s3 (its
   output) held by voltage sources at N_BIAS points of the cycle (from the free-running waveform),
   vctl at the value given: the short-circuit noise current into s3 (a current-controlled voltage
   source senses the holding source's current), per device, flicker (ngspice's `.1overf` term) and
   thermal (the device's total less its flicker: channel `.id`, rd, rs, body and gate terms) apart.
   Stage 3's own devices are local (one set a stage, uncorrelated between stages); the bias
   replica of tv_line (vbp) is common to all five stages.
   Phase noise (Hajimiri and Lee's ISF form, single-sided current PSDs S in A^2/Hz, offset df,
   dw = 2 pi df). A white current i with PSD S(x), cyclostationary over the cycle, gives a phase
   random walk dphi/dt = h(x) i; its time-averaged PSD is S_phi(df) = <h^2 S> / dw^2 (single
   sided), and L(df) = S_phi / 2 (single sideband, small angle):
       L_white = <h(x)^2 S_th(x)> / (2 dw^2)        (per stage, local devices)
   A slow (flicker) current of one device with PSD S_d(x) = a(x)^2 S_n, the same slow source
   modulated over the cycle, gives dphi/dt = <h a> n, so
       L_flicker = sum_d <h(x) sqrt(S_d(x))>^2 / (2 dw^2)
   (<.> the mean over one cycle). Hajimiri and Lee print 1/(4 dw^2) with Gamma_rms^2 / q_max^2;
   the 1/2 here comes from the two lines above (S_phi single sided, L = S_phi / 2) and is the
   convention of the tests. Five stages: local terms x 5; a common device's five contributions are
   the same slow current, so they add in amplitude: (5 <h sqrt(S_d)>)^2, for its thermal noise too
   (filtered at vbp, so only its slow part, the DC term of the ISF, is kept). Local thermal is taken
   at 1 MHz and assumed white up to the harmonics of f0 (an upper estimate: the filtering of the
   starving devices' noise by the stage's inner nodes near n f0 is left out). The mux's gates and
   the fbk tap buffer in the loop path are left out (fast gates, short transitions: see the noise
   note). Flicker is read at 1 MHz: ring_flicker_l1mhz is L at 1 MHz offset itself, whatever the
   devices' exponent.
3. Pump. `.noise` of tv_pump with tv_bias (the op-amp inside), UP and DN held on (the switch gates
   driven through 300 ohm from DC levels), vctl held at the value given: the output noise current,
   S_i(f) fitted as w + k/f over 10 kHz-40 MHz (pump_white_a2_hz, pump_flicker_a2): the pump's
   schematic (tv_pump), since held switches need its inputs, which are inner nets of the drawn
   block. pump_on_s: the both-on time of UP and DN a reference period in lock, from a short
   transient of the drawn PFD and pump (tv_pfdcp: ref and fb edges together through 300 ohm, 60 ps
   edges; UP and DN read on its nets upb and dn, which its layout labels): the mean of the UP and
   DN pulse widths at vdd/2.
4. Buffers. tv_refbuf (into a tv_mux's ref pin) and tv_outbuf (into a kit clkbuf_16 and 50 fF):
   the input held at the DC level that puts the output at vdd/2, `.noise` of the output voltage
   integrated from 1 kHz to the edge's bandwidth B = 0.35 / t_r (t_r the output's 10-90 % rise in
   a transient with real edges through 300 ohm), divided by the rising edge's slew at vdd/2 (from
   the 40 % and 60 % crossings): sigma = v_n,rms / slew.

Noise runs use ngspice's default sparse solver (KLU breaks `.noise`); a run that reports KLU
fails. Every noise deck sets `sqrnoise`, so ngspice writes power densities with their signs (not
their square roots, which turn a negative term into NaN). Any failed run, missing vector,
non-finite value, negative noise density (but for a MOSFET's channel term '.id' where the kit's
model makes it negative and it stays below NEG_SHARE of the spectrum: see device_noise) raises
spice.SimError (or MeasureError from the arithmetic). At most WORKERS ngspice processes at a time.

`python3 -m benches.noise [--band B] [--vctl V]` (SIGNOFF_* set as signoff sets them) runs it once
and prints the terms as 'name = number' lines with the ISF's figures. `--params FILE` (a model
bench's parameters file of the same corner) runs it at that corner's 640 MHz point instead and
prints the model's jitter estimate there, total and each source alone (jitter_at_corner): the
estimate at the corners whose jitter the model bench does not make.
"""
import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import spice
from benches.measure import MeasureError, crossings

WORKERS = spice.WORKERS  # ngspice processes at a time (benches/spice.py: TERVANE_WORKERS)
N_KICK = 24            # charge kicks in one transient
KICK_GAP = 5           # periods from one kick to the next (the phase settles in about 2)
KICK_SETTLE = 2        # periods after a kick before fbk's edges enter the fit
KICK_FIRST = 12        # periods from the start to the first kick (the ring's start settles)
KICK_Q = 4e-15         # C, charge of a kick (about 3 % of the node's charge swing)
KICK_PW = 4e-12        # s, top of the current pulse; rise and fall 2 ps each: dq = I (pw + 2 ps)
KICK_TR = 2e-12
KICK_STEPS = 200     # largest time step T / KICK_STEPS in the kick runs (the design notes'
                     # 200 steps a cycle for a jitter figure: the ISF gives jitter_rms_ps)
LIN_TOL = 0.10         # half-charge run: least-squares ratio of its h to the full one within 1 +- 0.1
N_BIAS = 24            # bias points of the cycle for the stage's .noise
F_OFF = 1e6            # Hz, the offset of the L(f) terms
PUMP_FIT = (1e4, 4e7)  # Hz, the fit range of w + k/f (the jitter's integration band)
PUMP_I_MIN = 20e-6     # A, least current of UP alone and of DN alone in the pump's noise deck
PUMP_I_RATIO = 1.5
PUMP_BAND = (1e4, 2e6) # Hz, the band whose integral the fit keeps (up to the loop bandwidth)
N_STAGES = 5
KIT_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WALK_S = 1e-20         # A^2/Hz, one-sided, of the check's random current (100x the stage's)
WALK_STEP = 5e-12      # s, its step (flat to 5 GHz within 0.1 %)
WALK_PERIODS = 200
RING_LOADS = {         # next stages as wire-load capacitors, as in the line bench
    "ref_pd": "5f", "fb_pd": "5f", "frcb": "10f", "tap1": "18f", "tap2": "18f", "fbk": "10f",
    "taps1": "10f", "taps4": "10f"}


# ---- arithmetic (pure functions, tested in tests/test_noise.py) ----------------------------------

def _finite(x, name, ndim=1, min_len=1):
    if x is None:
        raise MeasureError("%s is missing" % name)
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError("%s is garbled: %s" % (name, exc)) from None
    if a.ndim != ndim or a.size < min_len:
        raise MeasureError("%s: need %d-D with at least %d values, has shape %s"
                           % (name, ndim, min_len, a.shape))
    if not np.all(np.isfinite(a)):
        raise MeasureError("%s holds a non-finite value" % name)
    return a


def kick_shifts(edges, kicks, settle):
    """Time shift of the edge train made by each kick.

    edges: rising crossings (s) of the ring's output; kicks: kick times (s), increasing; settle:
    time after a kick before edges enter the fit. Edges are counted n = 0, 1, ... and fitted by
    least squares as t_n = c_j + T n, with one period T and one offset c_j for each interval j
    between kicks (interval 0 before the first kick). Returns (T, shifts, rms residual), shifts[j]
    = c_{j+1} - c_j (negative: kick j advanced the ring). Each interval needs two edges or more.
    """
    e = _finite(edges, "edges", min_len=4)
    k = _finite(kicks, "kicks", min_len=1)
    if np.any(np.diff(e) <= 0) or np.any(np.diff(k) <= 0):
        raise MeasureError("edges and kicks must increase strictly")
    if settle < 0:
        raise MeasureError("settle must be >= 0")
    bounds = np.concatenate(([-np.inf], k, [np.inf]))
    n = np.arange(e.size)
    rows, cols, ts = [], [], []
    for j in range(k.size + 1):
        lo = bounds[j] + (settle if j > 0 else 0.0)
        m = (e > lo) & (e < bounds[j + 1])
        if m.sum() < 2:
            raise MeasureError("interval %d between kicks holds %d edges, needs 2" % (j, m.sum()))
        rows.append(n[m])
        cols.append(np.full(m.sum(), j))
        ts.append(e[m])
    nn, jj, tt = np.concatenate(rows), np.concatenate(cols), np.concatenate(ts)
    a = np.zeros((tt.size, k.size + 2))
    a[:, 0] = nn
    a[np.arange(tt.size), 1 + jj] = 1.0
    sol, *_ = np.linalg.lstsq(a, tt, rcond=None)
    res = tt - a @ sol
    period = sol[0]
    if period <= 0:
        raise MeasureError("fitted period %g s is not positive" % period)
    c = sol[1:]
    return period, np.diff(c), float(np.sqrt(np.mean(res ** 2)))


def kick_phases(node_rises, kicks, period):
    """Phase (0..1) of each kick in the cycle: time since the node's last rising crossing / T."""
    r = _finite(node_rises, "node rising crossings")
    k = _finite(kicks, "kicks")
    idx = np.searchsorted(r, k) - 1
    if np.any(idx < 0):
        raise MeasureError("a kick precedes the node's first rising crossing")
    x = (k - r[idx]) / period
    if np.any(x >= 1.0 + 1e-9):
        raise MeasureError("a kick falls more than a period after the node's last rise")
    return np.mod(x, 1.0)


def isf(shifts, dq, period):
    """h = dphi/dq (rad/C) from time shifts: dphi = -2 pi dt / T (an advance is positive)."""
    s = _finite(shifts, "shifts")
    if dq == 0 or not np.isfinite(dq):
        raise MeasureError("kick charge must be finite and non-zero")
    return -2.0 * np.pi * s / period / dq


def periodic_interp(x, y, xq):
    """Linear interpolation of a function of phase (period 1) at phases XQ."""
    x = _finite(x, "phases", min_len=2)
    y = _finite(y, "values", min_len=2)
    if x.size != y.size:
        raise MeasureError("phases and values differ in length")
    order = np.argsort(np.mod(x, 1.0))
    xs, ys = np.mod(x, 1.0)[order], y[order]
    if np.any(np.diff(xs) <= 0):
        raise MeasureError("two samples at the same phase")
    return np.interp(np.mod(np.asarray(xq, dtype=float), 1.0), xs, ys, period=1.0)


def l_white(h_x, s_x):
    """Phase-noise factor of a white source: L(df) = <h^2 S> / (2 (2 pi df)^2); returns <h^2 S>/2
    (A^2/Hz x rad^2/C^2 -> rad^2/s); divide by dw^2 for L. h_x, s_x on the same uniform grid."""
    h = _finite(h_x, "h")
    s = _finite(s_x, "S")
    if h.size != s.size:
        raise MeasureError("h and S on different grids")
    if np.any(s < 0):
        raise MeasureError("negative noise density")
    return float(np.mean(h ** 2 * s)) / 2.0


def l_slow(h_x, s_x):
    """Phase-noise factor of one slow (flicker) source: <h sqrt(S)>^2 / 2 (see l_white)."""
    h = _finite(h_x, "h")
    s = _finite(s_x, "S")
    if h.size != s.size:
        raise MeasureError("h and S on different grids")
    if np.any(s < 0):
        raise MeasureError("negative noise density")
    return float(np.mean(h * np.sqrt(s))) ** 2 / 2.0


def ring_l(h_x, local_th, local_fl, common_th, common_fl, n_stages, f_off):
    """L(f_off) of the ring, (thermal, flicker), linear 1/Hz.

    h_x: ISF (rad/C) on a uniform phase grid; local_th: the stage's thermal PSD on that grid
    (A^2/Hz, summed over its devices); local_fl, common_th, common_fl: lists of per-device PSDs on
    that grid. Local terms add in power over the stages, common ones in amplitude.
    """
    dw2 = (2 * np.pi * f_off) ** 2
    th = n_stages * l_white(h_x, local_th)
    th += sum(n_stages ** 2 * l_slow(h_x, s) for s in common_th)
    fl = sum(n_stages * l_slow(h_x, s) for s in local_fl)
    fl += sum(n_stages ** 2 * l_slow(h_x, s) for s in common_fl)
    return th / dw2, fl / dw2


def _trapz_ln(f, y):
    """Integral of y df on log-spaced points, as the trapezoid rule in ln f of y f."""
    return float(np.trapezoid(y * f, np.log(f)))


def fit_white_flicker(f, s, band=None):
    """Fit S(f) = w + k / f on the relative error; returns (w, k, rms relative error).

    band = (f1, f2): the fit keeps the integral of S over f1..f2 (the loop's passband, where the
    pump's noise reaches the output) equal to the measured one, both integrated by the same rule
    (_trapz_ln over the points in the band), and minimises the relative error over all points
    under that constraint. Data that are exactly w + k/f give w and k back either way.
    """
    f = _finite(f, "frequencies", min_len=3)
    s = _finite(s, "PSD", min_len=3)
    if f.size != s.size:
        raise MeasureError("frequencies and PSD differ in length")
    if np.any(f <= 0) or np.any(s <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must increase and the PSD be positive")
    if band is None:
        a = np.column_stack((np.ones_like(f), 1.0 / f)) / s[:, None]
        sol, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
        w, k = (float(v) for v in sol)
    else:
        m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
        if m.sum() < 3:
            raise MeasureError("fewer than 3 points in the band %g..%g Hz" % band)
        fb = f[m]
        total = _trapz_ln(fb, s[m])                 # = w cw + k ck for the model
        cw, ck = _trapz_ln(fb, np.ones_like(fb)), _trapz_ln(fb, 1.0 / fb)
        # k = (total - w cw) / ck; relative error r = w u + v, linear in w
        u = (1.0 - cw / (ck * f)) / s
        v = total / (ck * f * s) - 1.0
        w = float(-np.dot(u, v) / np.dot(u, u))
        w = min(max(w, 0.0), total / cw)
        k = (total - w * cw) / ck
    if w < 0 or k < 0:
        raise MeasureError("fit of w + k/f gives a negative term (w %g, k %g)" % (w, k))
    rel = (w + k / f) / s - 1.0
    return w, k, float(np.sqrt(np.mean(rel ** 2)))


def integrate_psd(f, s, f_hi):
    """Integral of S(f) df from f[0] to f_hi (trapezoid on log-spaced points, S interpolated
    log-log at f_hi)."""
    f = _finite(f, "frequencies", min_len=2)
    s = _finite(s, "PSD", min_len=2)
    if f.size != s.size or np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise MeasureError("bad PSD: lengths differ, frequencies not increasing or S < 0")
    if not f[0] < f_hi <= f[-1]:
        raise MeasureError("upper frequency %g outside the PSD's %g..%g Hz" % (f_hi, f[0], f[-1]))
    m = f < f_hi
    fx = np.concatenate((f[m], [f_hi]))
    sx = np.concatenate((s[m], [np.exp(np.interp(np.log(f_hi), np.log(f),
                                                 np.log(np.maximum(s, 1e-300))))]))
    return float(np.trapezoid(sx, fx))


def edge_slew_rise(t, v, vdd):
    """(10-90 % rise time, slew at vdd/2 from the 40 and 60 % crossings), first rising edge."""
    t40 = crossings(t, v, 0.4 * vdd, "rise")
    t60 = crossings(t, v, 0.6 * vdd, "rise")
    t10 = crossings(t, v, 0.1 * vdd, "rise")
    t90 = crossings(t, v, 0.9 * vdd, "rise")
    a = t10[0]
    b = t90[t90 > a][0] if np.any(t90 > a) else None
    c = t40[t40 >= a][0]
    d = t60[t60 > c][0]
    if b is None:
        raise MeasureError("no 90 % crossing after the 10 % crossing")
    return b - a, 0.2 * vdd / (d - c)


def buffer_sigma(f, s_v, t_rise, slew):
    """White jitter of an edge (rms s): sqrt(int S_v df up to 0.35 / t_rise) / slew."""
    if not (t_rise > 0 and slew > 0):
        raise MeasureError("rise time and slew must be positive")
    return math.sqrt(integrate_psd(f, s_v, 0.35 / t_rise)) / slew


def pulse_widths(t, v, level, high):
    """Widths of the pulses of V about LEVEL: high pulses (rise to fall) if HIGH, else low."""
    r = crossings(t, v, level, "rise", at_least=1)
    fl = crossings(t, v, level, "fall", at_least=1)
    a, b = (r, fl) if high else (fl, r)
    w = []
    for x in a:
        later = b[b > x]
        if later.size:
            w.append(later[0] - x)
    if not w:
        raise MeasureError("no whole pulse")
    return np.array(w)


# ---- ngspice output -----------------------------------------------------------------------------

def parse_ascii_raw(text):
    """The vectors of an ngspice ASCII raw file (one plot, real): dict name -> array."""
    if not text or "Variables:" not in text or "Values:" not in text:
        raise spice.SimError("not an ngspice ASCII raw file")
    m_v = re.search(r"^No\. Variables:\s*(\d+)", text, re.MULTILINE)
    m_p = re.search(r"^No\. Points:\s*(\d+)", text, re.MULTILINE)
    if not m_v or not m_p:
        raise spice.SimError("raw file without its counts")
    nv, npt = int(m_v.group(1)), int(m_p.group(1))
    head, _, body = text.partition("Values:")
    names = []
    for line in head.partition("Variables:")[2].splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].isdigit():
            names.append(parts[1])
    if len(names) != nv:
        raise spice.SimError("raw file lists %d variables, says %d" % (len(names), nv))
    tok = body.split()
    if len(tok) != npt * (nv + 1):
        raise spice.SimError("raw file holds %d values, expected %d" % (len(tok), npt * (nv + 1)))
    try:
        vals = np.array([float(x) for x in tok]).reshape(npt, nv + 1)
    except ValueError as exc:
        raise spice.SimError("garbled raw file: %s" % exc) from None
    if not np.array_equal(vals[:, 0], np.arange(npt)):
        raise spice.SimError("raw file's point indices out of order")
    out = {}
    for i, name in enumerate(names):
        nm = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        out[nm] = vals[:, i + 1]
    if not all(np.all(np.isfinite(v)) for v in out.values()):
        raise spice.SimError("non-finite value in the raw file")
    return out


SQR_PLOT = "Noise Spectral Density Curves - (V^2 or A^2)/Hz"   # the spectrum under sqrnoise
SQR_NOISE = "set sqrnoise"     # in every noise deck's control section, before its noise lines


def parse_noise_raw(text):
    """The spectrum of a noise run written under `set sqrnoise`: dict name -> power densities
    (V^2/Hz or A^2/Hz), each term with the sign that ngspice computed. Without sqrnoise ngspice
    writes the square root of each density, and a term whose power is negative comes out as NaN:
    a spectrum of any other plot name fails, as does any non-finite value (parse_ascii_raw)."""
    m = re.search(r"^Plotname:[ \t]*(.*?)[ \t]*$", text or "", re.MULTILINE)
    if not m or m.group(1) != SQR_PLOT:
        raise spice.SimError("not a noise spectrum of power densities (written without '%s'?): "
                             "plot '%s'" % (SQR_NOISE, m.group(1) if m else None))
    return parse_ascii_raw(text)


NEG_SHARE = 1e-6        # the most that a MOSFET's negative channel terms (device_noise) may add up
                        # to, as a share of onoise_spectrum at any frequency


def device_noise(vectors):
    """Per-device output noise PSDs from a spectrum of parse_noise_raw: dict device -> (total,
    flicker), units^2/Hz, as the kit's models give them. Devices are named as ngspice names them
    without the 'onoise.' / 'onoise_' prefix; a device's terms are its name plus '.term'
    (MOSFETs) or '_term' (resistors), flicker the '1overf' term.

    Every term and every device total is a non-negative density, with one exception kept as the
    kit gives it: a MOSFET's channel term '.id'. The kit's BSIM4 4.5 thermal-noise model (tnoiMod
    = 1) writes it as ((beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2) / (Ids / Vds),
    with theta = rnoib (1 + tnoib Leff (Vgsteff / EsatL)^2) not bounded; fully on at zero drain
    current (gm = 0) that is gds (1 - theta^2), negative where theta > 1 (the mux's stacked
    devices at ff_cold), where the channel's true noise is its Johnson noise 4kT gds. A negative
    '.id' is accepted only while the device's total stays non-negative and all negative '.id'
    terms together are at most NEG_SHARE of onoise_spectrum at every frequency: then no figure
    can show it. Fails on any other negative term or total, a flicker term above the device's
    non-negative terms, a device's terms that miss its total, device totals that miss
    onoise_spectrum, or no device.
    """
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise spice.SimError("noise plot without frequency or onoise_spectrum")
    keys = {name[len("onoise") + 1:]: np.asarray(v, dtype=float) for name, v in vectors.items()
            if name.startswith("onoise") and name != "onoise_spectrum"}
    tot, terms = {}, {}
    for key, v in keys.items():
        base = re.match(r"^(.*)[._]([^._]+)$", key)
        if base and base.group(1) in keys:
            terms.setdefault(base.group(1), {})[base.group(2)] = v
        else:
            tot[key] = v
    if not tot:
        raise spice.SimError("noise plot holds no device")
    spectrum = np.asarray(vectors["onoise_spectrum"], dtype=float)
    negative = np.zeros_like(spectrum)
    out = {}
    for key, t in tot.items():
        parts = terms.get(key, {})
        for name, v in parts.items():
            if name != "id" and np.any(v < 0):
                raise spice.SimError("negative noise density in %s's term %s" % (key, name))
        if np.any(t < 0):
            raise spice.SimError("negative noise density in %s" % key)
        if parts:
            s = sum(parts.values())
            tol = 1e-6 * sum(np.abs(v) for v in parts.values()) + 1e-300
            if np.any(np.abs(s - t) > tol):
                raise spice.SimError("the terms of %s do not add up to its total" % key)
        neg = np.minimum(parts.get("id", 0.0), 0.0)
        negative = negative - neg
        f = parts.get("1overf", np.zeros_like(t))
        if np.any(f > (t - neg) * (1 + 1e-6) + 1e-300):
            raise spice.SimError("flicker above the total for %s" % key)
        out[key] = (t, np.minimum(f, t))
    if np.any(negative > NEG_SHARE * spectrum):
        worst = float(np.max(negative / np.maximum(spectrum, 1e-300)))
        raise spice.SimError("negative channel noise (.id) of %s: %.3g of the spectrum, over %g"
                             % (", ".join(k for k in tot if np.any(terms.get(k, {}).get(
                                 "id", np.zeros(1)) < 0)), worst, NEG_SHARE))
    s = sum(t for t, _ in out.values())
    if not np.allclose(s, spectrum, rtol=1e-6, atol=1e-300):
        raise spice.SimError("device noise does not add up to onoise_spectrum")
    return out


def check_solver(log):
    """A noise run must use the sparse solver: KLU breaks .noise."""
    if re.search(r"Using\s+KLU", log, re.IGNORECASE):
        raise spice.SimError("a noise run used KLU (it breaks .noise)")
    if not re.search(r"Using\s+SPARSE", log, re.IGNORECASE):
        raise spice.SimError("a noise run's log does not name its solver")


# ---- decks ------------------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """The ports of .subckt NAME in the netlist file, continuation lines included."""
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+%s\s+((?:.*\n\+.*)*.*)$" % re.escape(name), text,
                  re.MULTILINE | re.IGNORECASE)
    if not m:
        raise spice.SimError("no .subckt %s in %s" % (name, netlist))
    ports = m.group(1).replace("\n+", " ").split()
    return [p for p in ports if "=" not in p]


def instance(env, xname, cell, nets):
    """An instance line of CELL with its ports (read from the netlist) connected by NETS."""
    ports = subckt_ports(env["SIGNOFF_NETLIST"], cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise spice.SimError("%s: no net for port(s) %s of %s" % (xname, ", ".join(missing), cell))
    return "%s %s %s" % (xname, " ".join(nets[p] for p in ports), cell)


def ring_core(env, band, vctl, vctl_ac=False):
    """The free-running ring of the line bench: tv_mux closing tv_line, ref held high, win, force
    and bypass low through 300 ohm, band bits through 300 ohm, the next stages as capacitors."""
    if band not in range(16):
        raise ValueError("band %r outside 0..15" % (band,))
    mux = {"vdd": "vdd", "vss": "vss", "ref": "ref", "fbk": "fbk", "win": "win", "force": "force",
           "byp": "byp", "out": "lin", "ref_pd": "ref_pd", "fb_pd": "fb_pd", "frcb": "frcb"}
    line = {"vdd": "vdd", "vss": "vss", "in": "lin", "out": "fbk", "tap1": "tap1", "tap2": "tap2",
            "taps1": "taps1", "taps4": "taps4", "vctl": "vctl"}
    line.update({"b%d" % k: "b%d" % k for k in range(4)})
    bits = "".join("Vb%d bs%d vss {%s}\nRb%d bs%d b%d 300\n"
                   % (k, k, "vdd" if (band >> k) & 1 else "0", k, k, k) for k in range(4))
    ports = set(subckt_ports(env["SIGNOFF_NETLIST"], "tv_mux")) | set(
        subckt_ports(env["SIGNOFF_NETLIST"], "tv_line"))
    loads = "".join("Cw_%s %s vss %s\n" % (n, n, c) for n, c in RING_LOADS.items() if n in ports)
    return """Vdd vdd vss {vdd}
Vss vss 0 0
Vctl vctl vss dc %.6f%s
Vref refs vss {vdd}
Rref refs ref 300
Vwin wins vss 0
Rwin wins win 300
Vfor fors vss 0
Rfor fors force 300
Rbyp byp vss 300
%s%s
%s
%s""" % (vctl, " ac 1" if vctl_ac else "", bits, instance(env, "Xmux", "tv_mux", mux),
         instance(env, "Xline", "tv_line", line), loads)


def tran_deck(env, band, vctl, tstop, tmax, kick=None, walk=None):
    """Ring transient from an .ic kick; writes fbk, s2, s3 to ring.txt. kick = (amplitude A,
    first s, period s) adds the current pulses into s3; walk = (rms A, step s) adds a seeded
    random current into s3 instead, a new Gaussian value every step (ngspice's trrandom, from the
    header's seed)."""
    ik = ""
    if kick:
        amp, td, per = kick
        ik = "Ikick vss xline.s3 pulse(0 %.6e %.6e %g %g %g %.6e)\n" % (
            amp, td, KICK_TR, KICK_TR, KICK_PW, per)
    if walk:
        ik = "Iwalk vss xline.s3 dc 0 trrandom(2 %g 0 %.6e 0)\n" % (walk[1], walk[0])
    return """* noise: ring of tv_mux and tv_line, band %d, vctl %.4f V%s
%s.options method=trap reltol=1e-4
%s%s.ic v(lin)=0 v(xline.s1)={vdd} v(xline.s2)=0 v(xline.s3)={vdd} v(xline.s4)=0 v(xline.s5)={vdd} v(fbk)={vdd}
.control
tran %g %g 0 %g
wrdata ring.txt v(fbk) v(xline.s2) v(xline.s3)
.endc
.end
""" % (band, vctl, ", charge kicks into s3" if kick else (", random current into s3" if walk
                                                                  else ""), spice.preamble(env),
       ring_core(env, band, vctl), ik, tmax / 2, tstop, tmax)


def stage_noise_deck(env, band, vctl, points):
    """.noise of the ring with s2 and s3 held at each (v_s2, v_s3) of POINTS; the current into the
    holding source of s3 is sensed as a voltage (1 V/A); writes nz_K.raw (ASCII) per point."""
    ctl = []
    for k, (a, y) in enumerate(points):
        ctl.append("alter Vh2 dc = %.6f\nalter Vh3 dc = %.6f\n"
                   "noise v(ys) Vctl dec 1 1e5 1e9 1\nsetplot previous\n"
                   "write nz_%d.raw all" % (a, y, k))
    return """* noise: the stage's device noise, s2 and s3 held along the cycle, band %d, vctl %.4f V
%s.options method=trap
%s
Vh2 xline.s2 vss dc 0
Vh3 xline.s3 vss dc 0
Hs ys vss Vh3 1
.control
set filetype=ascii
set sqrnoise
%s
.endc
.end
""" % (band, vctl, spice.preamble(env), ring_core(env, band, vctl, vctl_ac=True), "\n".join(ctl))


def pump_deck(env, vctl):
    """.noise of tv_pump with tv_bias, UP and DN held on, vctl held; output current sensed.
    The pump's schematic: the drawn block (tv_pfdcp) can't hold its switches on from outside.
    Before it, the DC current into vctl with UP alone (iup) and DN alone (idn), which shows the
    drives and the bias in the states intended."""
    bias = instance(env, "XB", "tv_bias", {"vdd": "vdd", "vss": "0", "en": "vdd",
                                           "ib_cp": "ib_cp", "ib_op": "ib_op"})
    pump = instance(env, "XP", "tv_pump", {"vdd": "vdd", "vss": "0", "upb": "upb", "dn": "dn",
                                           "en": "vdd", "ib_cp": "ib_cp", "ib_op": "ib_op",
                                           "vctl": "vctl"})
    return """* noise: tv_pump with tv_bias, UP and DN on, vctl held at %.4f V
%s.options method=trap
Vdd vdd 0 {vdd}
Vupb ubs 0 0
Rupb ubs upb 300
Vdn dns 0 0
Rdn dns dn 300
Cwup upb 0 4f
Cwdn dn 0 4f
Vctl vctl 0 dc %.6f ac 1
Hs ys 0 Vctl 1
%s
%s
.control
set filetype=ascii
set sqrnoise
op
let iup = vctl#branch
print iup
alter Vupb dc = %s
alter Vdn dc = %s
op
let idn = vctl#branch
print idn
alter Vupb dc = 0
noise v(ys) Vctl dec 10 1e4 4e7 1
setplot previous
write pump_noise.raw all
.endc
.end
""" % (vctl, spice.preamble(env), vctl, bias, pump, env["SIGNOFF_VDD"], env["SIGNOFF_VDD"])


def pfd_deck(env, vctl):
    """The drawn PFD and pump (tv_pfdcp) with ref and fb rising together (lock), win around them;
    UP and DN read on the block's inner nets upb and dn (XD.upb, XD.dn: the schematic's names,
    which the layout labels so that the extraction keeps them). Two edges, at 2 and 14.5 ns; the
    run ends 1.5 ns after the second, whose pulses (about 0.46 ns) pfd_on_time reads (to 27 ns,
    before, the same widths to the last digit: tt, the run of e5ce577's deck, 24.0 s of CPU
    against 14.7)."""
    pfdcp = instance(env, "XD", "tv_pfdcp", {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb",
                                             "win": "win", "en": "vdd", "ib_cp": "ib_cp",
                                             "ib_op": "ib_op", "vctl": "vctl"})
    bias = instance(env, "XB", "tv_bias", {"vdd": "vdd", "vss": "0", "en": "vdd",
                                           "ib_cp": "ib_cp", "ib_op": "ib_op"})
    return """* noise: the PFD's both-on pulse in lock, tv_pfdcp
%s.options method=trap reltol=1e-4
Vdd vdd 0 {vdd}
Vctl vctl 0 %.6f
Vw ws 0 pulse(0 {vdd} 1.5n 60p 60p 1.2n 12.5n)
Rw ws win 300
Vr rs 0 pulse(0 {vdd} 2n 60p 60p 0.7n 12.5n)
Rr rs ref 300
Vf fs 0 pulse(0 {vdd} 2n 60p 60p 0.7n 12.5n)
Rf fs fb 300
Cwr ref 0 5f
Cwf fb 0 5f
%s
%s
.control
tran 1p 16n 0 2p
wrdata pfd.txt v(XD.upb) v(XD.dn)
.endc
.end
""" % (spice.preamble(env), vctl, pfdcp, bias)


def buffer_decks(env, which, vin_dc=None):
    """(transient, noise) decks of tv_refbuf ('ref') or tv_outbuf ('out') with its next stage."""
    if which == "ref":
        dut = instance(env, "XU", "tv_refbuf", {"vdd": "vdd", "vss": "0", "refin": "in",
                                               "ref": "out"})
        load = instance(env, "XL", "tv_mux", {
            "vdd": "vdd", "vss": "0", "ref": "out", "fbk": "fbk", "win": "0", "force": "0",
            "byp": "0", "out": "lout", "ref_pd": "rpd", "fb_pd": "fpd", "frcb": "frcb"}) + \
            "\nVfb fbk 0 0\nClo lout 0 10f\nCrp rpd 0 5f\nCfp fpd 0 5f\nCfr frcb 0 10f\nCw out 0 5f"
        src = "pulse(0 {vdd} 2n 100p 100p 6.15n 12.5n)"
        kit = ""
    else:
        dut = instance(env, "XU", "tv_outbuf", {"vdd": "vdd", "vss": "0", "in": "in", "out": "out"})
        load = ("Vser vser 0 {vdd}\nxser out 0 0 vser vser serck sky130_fd_sc_hd__clkbuf_16\n"
                "Cser serck 0 20f\nCwout out 0 50f")
        src = "pulse(0 {vdd} 1n 60p 60p 0.74n 1.6n)"
        kit = ".include %s\n" % KIT_HD
    tran = """* noise: %s edges
%s%s.options method=trap reltol=1e-4
Vdd vdd 0 {vdd}
Vs s 0 %s
Rs s in 300
%s
%s
.control
tran 1p 5n 0 2p
wrdata edge.txt v(out)
dc Vs 0 %s 0.001
wrdata dc.txt v(out)
.endc
.end
""" % (which, spice.preamble(env), kit, src, dut, load, env["SIGNOFF_VDD"])
    noise = None
    if vin_dc is not None:
        noise = """* noise: %s output voltage noise at the 50 %% point
%s%s.options method=trap
Vdd vdd 0 {vdd}
Vs s 0 dc %.6f ac 1
Rs s in 300
%s
%s
.control
set filetype=ascii
set sqrnoise
noise v(out) Vs dec 10 1e3 1e11 1
setplot previous
write buf_noise.raw all
.endc
.end
""" % (which, spice.preamble(env), kit, vin_dc, dut, load)
    return tran, noise




# ---- runs --------------------------------------------------------------------------------------

def _run_noise(deck, folder, name):
    log = spice.run(deck, folder, name)
    check_solver(log)
    return log


def free_ring(env, band, vctl, folder):
    """Free-running ring: period T, and one cycle of (phase, v_s2, v_s3) from s3's rising
    crossing of vdd/2."""
    vdd = float(env["SIGNOFF_VDD"])
    tstop = 20e-9
    for _ in range(3):
        spice.run(tran_deck(env, band, vctl, tstop, 4e-12), folder, "free")
        t, (fbk, s2, s3) = spice.read_wrdata(Path(folder) / "ring.txt", 3)
        r = crossings(t, fbk, vdd / 2, "rise", at_least=0)
        if r.size >= 10:
            break
        tstop *= 3
    else:
        raise spice.SimError("free ring in %s: %d rising edges" % (folder, r.size))
    period = float(np.mean(np.diff(r[-6:])))
    r3 = crossings(t, s3, vdd / 2, "rise", at_least=3)
    t0 = r3[-2]
    ph = np.arange(N_BIAS) / N_BIAS
    ts = t0 + ph * period
    return period, ph, np.interp(ts, t, s2), np.interp(ts, t, s3)


def kick_run(env, band, vctl, period, dq, folder, n_kick=N_KICK):
    """The kick transient, N_KICK kicks over one cycle of phase: returns (phases, h in rad/C,
    fit residual s, fitted period s, node capacitance F)."""
    vdd = float(env["SIGNOFF_VDD"])
    amp = dq / (KICK_PW + KICK_TR)
    td = KICK_FIRST * period
    per = (KICK_GAP + 1.0 / n_kick) * period
    tstop = math.ceil((td + (n_kick - 1) * per + KICK_GAP * period) * 1e9) * 1e-9
    spice.run(tran_deck(env, band, vctl, tstop, period / KICK_STEPS, (amp, td, per)), folder, "kick")
    t, (fbk, _, s3) = spice.read_wrdata(Path(folder) / "ring.txt", 3)
    kicks = td + np.arange(n_kick) * per + KICK_TR + KICK_PW / 2
    edges = crossings(t, fbk, vdd / 2, "rise", at_least=10)
    edges = edges[edges > 5 * period]
    t_fit, shifts, res = kick_shifts(edges, kicks, KICK_SETTLE * period)
    x = kick_phases(crossings(t, s3, vdd / 2, "rise"), kicks, t_fit)
    h = isf(shifts, dq, t_fit)
    # node capacitance: the step a kick makes while s3 sits flat near a rail
    caps = []
    for tk in kicks:
        a = tk - KICK_PW / 2 - KICK_TR - 1e-12
        b = tk + KICK_PW / 2 + KICK_TR + 1e-12
        v0, va, vb = np.interp([a - 10e-12, a, b], t, s3)
        near_rail = min(abs(va), abs(va - vdd)) < 0.1 * vdd
        if abs(va - v0) < 0.002 * vdd and near_rail:
            dv = vb - (va + (va - v0) * (b - a) / 10e-12)
            if dv > 0:
                caps.append(dq / dv)
    if len(caps) < 3:
        raise spice.SimError("kick run in %s: too few kicks on a flat node for C (%d)"
                             % (folder, len(caps)))
    return x, h, res, t_fit, float(np.median(np.abs(caps)))


def stage_noise(env, band, vctl, s2, s3, folder):
    """Per-device (total, flicker) PSD at F_OFF and the thermal PSD at 1 GHz along the cycle:
    dict device -> arrays over the bias points."""
    _run_noise(stage_noise_deck(env, band, vctl, list(zip(s2, s3))), folder, "stage")
    per_dev = {}
    th_ghz = np.zeros(len(s2))
    for k in range(len(s2)):
        path = Path(folder) / ("nz_%d.raw" % k)
        if not path.is_file():
            raise spice.SimError("no noise output %s" % path)
        vec = parse_noise_raw(path.read_text())
        f = vec["frequency"]
        i1 = int(np.argmin(abs(np.log(f / F_OFF))))
        ig = int(np.argmin(abs(np.log(f / 1e9))))
        if abs(f[i1] / F_OFF - 1) > 1e-3:
            raise spice.SimError("no %g Hz point in %s" % (F_OFF, path))
        for dev, (tot, fl) in device_noise(vec).items():
            d = per_dev.setdefault(dev, (np.zeros(len(s2)), np.zeros(len(s2))))
            d[0][k], d[1][k] = tot[i1], fl[i1]
            th_ghz[k] += tot[ig] - fl[ig]
    return per_dev, th_ghz


def classify(dev):
    """'local' for stage 3's devices (xline.xs3.*), 'common' for tv_line's own devices (bias
    replica, bit inverters: xline.<device>), 'other' for devices of other instances (the other
    stages, buffers, replica stages, the mux)."""
    m = re.match(r"^(?:m|r_?)\.(.*)$", dev)
    parts = (m.group(1) if m else dev).split(".")
    if parts[:2] == ["xline", "xs3"]:
        return "local"
    if parts[0] == "xline" and len(parts) == 3:
        return "common"
    return "other"


def check_pump_currents(iup, idn, lo=PUMP_I_MIN, ratio=PUMP_I_RATIO):
    """UP alone must source and DN alone sink at least LO each, within RATIO of each other: else
    the drives or the bias are not in the states the noise run assumes."""
    if not (iup >= lo and idn >= lo):
        raise spice.SimError("pump: UP alone gives %.3g A, DN alone %.3g A (need >= %.3g A each): "
                             "the pump is not on" % (iup, idn, lo))
    if max(iup, idn) > ratio * min(iup, idn):
        raise spice.SimError("pump: UP %.3g A and DN %.3g A differ by more than %gx"
                             % (iup, idn, ratio))


def pump_noise(env, vctl, folder):
    """(w, k, rms relative fit error) of the pump's output noise current, UP and DN on."""
    log = _run_noise(pump_deck(env, vctl), folder, "pump")
    # ngspice's branch current flows into the source's + node: UP sourcing into vctl reads
    # positive, DN sinking negative
    iup, idn = spice.measured(log, "iup"), -spice.measured(log, "idn")
    check_pump_currents(iup, idn)
    vec = parse_noise_raw((Path(folder) / "pump_noise.raw").read_text())
    f, s = vec["frequency"], vec["onoise_spectrum"]
    m = (f >= PUMP_FIT[0] * 0.999) & (f <= PUMP_FIT[1] * 1.001)
    return fit_white_flicker(f[m], s[m], PUMP_BAND) + (f, s)


def pfd_on_time(env, vctl, folder):
    """Both-on time of UP and DN in lock: mean of the UP (upb low) and DN (dn high) widths."""
    vdd = float(env["SIGNOFF_VDD"])
    spice.run(pfd_deck(env, vctl), folder, "pfd")
    t, (upb, dn) = spice.read_wrdata(Path(folder) / "pfd.txt", 2)
    wu = pulse_widths(t, upb, vdd / 2, high=False)
    wd = pulse_widths(t, dn, vdd / 2, high=True)
    if wu.size < 2 or wd.size < 2:
        raise spice.SimError("PFD run in %s: %d UP and %d DN pulses, expected 2"
                             % (folder, wu.size, wd.size))
    return float((wu[-1] + wd[-1]) / 2), float(wu[-1]), float(wd[-1])


def buffer_noise(env, which, folder):
    """White edge jitter of a buffer (rms s), with its rise time, slew and integrated noise."""
    vdd = float(env["SIGNOFF_VDD"])
    tran, _ = buffer_decks(env, which)
    spice.run(tran, folder, "edge")
    t, (v,) = spice.read_wrdata(Path(folder) / "edge.txt", 1)
    t_rise, slew = edge_slew_rise(t, v, vdd)
    vin, (vo,) = spice.read_wrdata(Path(folder) / "dc.txt", 1)
    c = crossings(vin, vo, vdd / 2, "rise", at_least=0)
    if c.size != 1:
        raise spice.SimError("%s buffer: %d input levels give vdd/2 at the output" % (which, c.size))
    _, noise = buffer_decks(env, which, float(c[0]))
    _run_noise(noise, folder, "noise")
    vec = parse_noise_raw((Path(folder) / "buf_noise.raw").read_text())
    f = vec["frequency"]
    own = {k: v for k, v in device_noise(vec).items() if k.startswith("m.xu.")}
    if not own:
        raise spice.SimError("%s buffer: no device of the buffer in the noise output" % which)
    s_th = sum(t - fl for t, fl in own.values())
    s_all = sum(t for t, _ in own.values())
    sigma = buffer_sigma(f, s_th, t_rise, slew)
    return (sigma, t_rise, slew, math.sqrt(integrate_psd(f, s_th, 0.35 / t_rise)),
            buffer_sigma(f, s_all, t_rise, slew))


def ring_terms(h_b, per_dev):
    """Ring L(F_OFF) (thermal, flicker) from the ISF on the bias points' phases and the stage's
    per-device noise there; also each device's (thermal, flicker) share, the PSD share by class
    at s3 and the summed thermal PSD at s3 over the cycle."""
    local_th = np.zeros(len(h_b))
    local_fl, common_th, common_fl = [], [], []
    share = {"local": 0.0, "common": 0.0, "other": 0.0}
    contrib = {}
    dw2 = (2 * np.pi * F_OFF) ** 2
    for dev, (tot, fl) in per_dev.items():
        cls = classify(dev)
        share[cls] += float(np.mean(tot))
        if cls == "common":
            common_th.append(tot - fl)
            common_fl.append(fl)
            contrib[dev] = (N_STAGES ** 2 * l_slow(h_b, tot - fl) / dw2,
                            N_STAGES ** 2 * l_slow(h_b, fl) / dw2)
        else:   # stage 3's own devices, and any other device seen at s3 (counted as local)
            local_th += tot - fl
            local_fl.append(fl)
            contrib[dev] = (N_STAGES * l_white(h_b, tot - fl) / dw2,
                            N_STAGES * l_slow(h_b, fl) / dw2)
    l_th, l_fl = ring_l(h_b, local_th, local_fl, common_th, common_fl, N_STAGES, F_OFF)
    total = sum(share.values())
    top = dict(sorted(contrib.items(), key=lambda kv: -(kv[1][0] + kv[1][1]))[:8])
    return (l_th, l_fl, top, {c: v / total for c, v in share.items()},
            local_th + (sum(common_th) if common_th else 0.0))


def walk_prediction(x, h, s_i, period):
    """Per-period variance (s^2) of a ring whose node of ISF h(x) (rad/C, at phases x) takes a
    white current of one-sided PSD s_i: <h^2> s_i T / 2 rad^2 a period, times (T / 2 pi)^2."""
    xs = (np.arange(512) + 0.5) / 512
    hx = periodic_interp(x, h, xs)
    return float(np.mean(hx ** 2)) * s_i * period / 2.0 * (period / (2 * np.pi)) ** 2


def period_variance(edges, skip):
    """Variance (s^2) of the periods between rising edges, after SKIP edges."""
    e = _finite(edges, "edges", min_len=skip + 12)
    return float(np.var(np.diff(e[skip:]), ddof=1))


def walk_check(env, band, vctl, folder):
    """The ISF against a noisy transient: a seeded white current (WALK_S, 100x the devices'
    level) into s3 for WALK_PERIODS periods; returns (measured, predicted) per-period variance."""
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(folder)
    period, _, _, _ = free_ring(env, band, vctl, folder / "free")
    sigma = math.sqrt(WALK_S / (2 * WALK_STEP))        # one-sided S = 2 sigma^2 step
    tstop = math.ceil((WALK_PERIODS + 6) * period * 1e9) * 1e-9
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        fk = ex.submit(kick_run, env, band, vctl, period, KICK_Q, folder / "kick")
        fw = ex.submit(spice.run, tran_deck(env, band, vctl, tstop, WALK_STEP, walk=(sigma, WALK_STEP)),
                       folder / "walk", "walk")
        x, h, _, t_fit, _ = fk.result()
        fw.result()
    t, (fbk, _, _) = spice.read_wrdata(folder / "walk" / "ring.txt", 3)
    return period_variance(crossings(t, fbk, vdd / 2, "rise"), 6), walk_prediction(x, h, WALK_S,
                                                                                   t_fit)


BUF_INNER = {"ref": "refb", "out": "n1"}   # each buffer's node between its two inverters
BUF_WALK_SCALE = 100.0   # the check's noise currents are this many times the devices' PSD
BUF_WALK_EDGES = 150


def buffer_walk(env, which, folder):
    """A second estimate of a buffer's edge jitter, with the gain as it varies along the edge:
    the short-circuit thermal noise current of the buffer's devices into its two nodes (both
    held at their values at the 50 % point), injected in a transient as seeded white currents of
    BUF_WALK_SCALE times that PSD (trrandom, 5 ps steps) while the buffer switches; the rms of
    the output's rising edges about a straight line, over sqrt(BUF_WALK_SCALE). The noise PSD at
    the 50 % point is used all along the cycle. Returns (sigma s, S_inner, S_out A^2/Hz)."""
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(folder)
    inner = "xu." + BUF_INNER[which]
    tran, _ = buffer_decks(env, which)
    spice.run(tran, folder / "edge", "edge")
    vin, (vo,) = spice.read_wrdata(folder / "edge" / "dc.txt", 1)
    c = crossings(vin, vo, vdd / 2, "rise", at_least=0)
    if c.size != 1:
        raise spice.SimError("%s buffer: %d input levels give vdd/2" % (which, c.size))
    _, noise = buffer_decks(env, which, float(c[0]))
    head, _, _ = noise.partition(".control")
    op = head + ".control\nop\nlet vi = v(%s)\nlet vo = v(out)\nprint vi vo\n.endc\n.end\n" % inner
    log = spice.run(op, folder / "op", "op")
    v_in, v_out = spice.measured(log, "vi"), spice.measured(log, "vo")
    hold = head + ("Vhi %s 0 dc %.6f\nVho out 0 dc %.6f\nHsi ysi 0 Vhi 1\nHso yso 0 Vho 1\n"
                   ".control\nset filetype=ascii\nset sqrnoise\n"
                   "noise v(ysi) Vs dec 1 1e5 1e9 1\nsetplot previous\nwrite ni.raw all\n"
                   "noise v(yso) Vs dec 1 1e5 1e9 1\nsetplot previous\nwrite no.raw all\n"
                   ".endc\n.end\n" % (inner, v_in, v_out))
    _run_noise(hold, folder / "hold", "hold")
    s_node = []
    for name in ("ni.raw", "no.raw"):
        vec = parse_noise_raw((folder / "hold" / name).read_text())
        i1 = int(np.argmin(abs(np.log(vec["frequency"] / F_OFF))))
        own = [t[i1] - f[i1] for k, (t, f) in device_noise(vec).items() if k.startswith("m.xu.")]
        if not own:
            raise spice.SimError("%s buffer: no device of the buffer in %s" % (which, name))
        s_node.append(float(sum(own)))
    step = 5e-12
    sig = [math.sqrt(BUF_WALK_SCALE * sn / (2 * step)) for sn in s_node]
    per = 1.6e-9 if which == "out" else 3.2e-9
    src = "pulse(0 {vdd} 1n %s %s %gn %gn)" % ("60p" if which == "out" else "100p",
                                              "60p" if which == "out" else "100p",
                                              per / 2 * 1e9 - 0.08, per * 1e9)
    walk = tran.split(".control")[0]
    walk = re.sub(r"^Vs s 0 .*$", "Vs s 0 %s" % src, walk, flags=re.MULTILINE)
    tstop = math.ceil((1e-9 + (BUF_WALK_EDGES + 1) * per) * 1e9) * 1e-9
    walk += ("Iwi 0 %s dc 0 trrandom(2 %g 0 %.6e 0)\nIwo 0 out dc 0 trrandom(2 %g 0 %.6e 0)\n"
             ".control\ntran 1p %g 0 %g\nwrdata walk.txt v(out)\n.endc\n.end\n"
             % (inner, step, sig[0], step, sig[1], tstop, step))
    spice.run(walk, folder / "walk", "walk")
    t, (v,) = spice.read_wrdata(folder / "walk" / "walk.txt", 1)
    e = crossings(t, v, vdd / 2, "rise", at_least=BUF_WALK_EDGES // 2)
    n = np.arange(e.size)
    res = e - np.polyval(np.polyfit(n, e, 1), n)
    return float(np.std(res, ddof=2) / math.sqrt(BUF_WALK_SCALE)), s_node[0], s_node[1]


FAST_GATES = (("fbk", "xline.s5"), ("lin", "fbk"))   # (output, input) of tv_line's output
                                                     # inverter and of the mux's fbk gate
FAST_Q = 1e-15          # C, kick into a fast node (about 20-30 fF)
FAST_OFFSETS = np.linspace(-1.0, 3.0, 9)              # kick times about a crossing, in t_10-90


def _trapz_window(x, y):
    """Integral over phase of samples Y at phases X (one window, sorted), closed by zeros one
    spacing beyond its ends."""
    o = np.argsort(x)
    x, y = np.asarray(x)[o], np.asarray(y)[o]
    dx0, dx1 = (x[1] - x[0]), (x[-1] - x[-2])
    xx = np.concatenate(([x[0] - dx0], x, [x[-1] + dx1]))
    yy = np.concatenate(([0.0], y, [0.0]))
    return float(np.trapezoid(yy, xx))


def fast_gates(env, band, vctl, folder):
    """A one-off estimate of the ring's two unstarved gates in its loop path (tv_line's output
    inverter, the mux's fbk gate): kicks of FAST_Q into each gate's output at 9 times across each
    of its edges (FAST_OFFSETS x its 10-90 % time about its crossing) in one transient, the ISF
    taken as zero elsewhere; `.noise` with each gate's input and output held at those points; L
    at 1 MHz as for the stages (one gate each). Returns {gate: (L_thermal, L_flicker)}."""
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(folder)
    vec5 = "wrdata ring.txt v(fbk) v(xline.s2) v(xline.s3) v(xline.s5) v(lin)"
    base = tran_deck(env, band, vctl, 20e-9, 4e-12).replace(
        "wrdata ring.txt v(fbk) v(xline.s2) v(xline.s3)", vec5)
    spice.run(base, folder / "free", "free")
    t, (fbk, _, s3, s5, lin) = spice.read_wrdata(folder / "free" / "ring.txt", 5)
    wave = {"fbk": fbk, "lin": lin, "xline.s5": s5}
    rf = crossings(t, fbk, vdd / 2, "rise", at_least=10)
    period = float(np.mean(np.diff(rf[-6:])))
    r3 = crossings(t, s3, vdd / 2, "rise", at_least=3)
    r0 = r3[-3]
    plan = []                                    # (node, phase offset from r0 in s)
    for node, _ in FAST_GATES:
        v = wave[node]
        for edge in ("rise", "fall"):
            c = crossings(t, v, vdd / 2, edge)
            c = c[(c > r0) & (c <= r0 + period)][0]
            lo, hi = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
            a = crossings(t, v, lo * vdd, edge)
            b = crossings(t, v, hi * vdd, edge)
            a, b = a[a < c][-1], b[b > c][0]
            plan += [(node, c - r0 + k * (b - a)) for k in FAST_OFFSETS]
    n_k = len(plan)
    kicks = np.array([r0 + (KICK_FIRST + KICK_GAP * m) * period + off
                      for m, (_, off) in enumerate(plan)])
    amp = FAST_Q / (KICK_PW + KICK_TR)
    src = []
    for node, _ in FAST_GATES:
        pts = ["0 0"]
        for tk, (nd, _) in zip(kicks, plan):
            if nd == node:
                t0 = tk - KICK_PW / 2 - KICK_TR
                pts += ["%.6e 0" % t0, "%.6e %.6e" % (t0 + KICK_TR, amp),
                        "%.6e %.6e" % (t0 + KICK_TR + KICK_PW, amp),
                        "%.6e 0" % (t0 + 2 * KICK_TR + KICK_PW)]
        src.append("Ik_%s vss %s pwl(%s)" % (node.replace(".", "_"), node, " ".join(pts)))
    tstop = math.ceil((kicks[-1] + KICK_GAP * period) * 1e9) * 1e-9
    deck = tran_deck(env, band, vctl, tstop, period / KICK_STEPS).replace(
        "wrdata ring.txt v(fbk) v(xline.s2) v(xline.s3)", vec5).replace(
        ".ic ", "\n".join(src) + "\n.ic ", 1)
    spice.run(deck, folder / "kick", "kick")
    tk_, (fbk2, _, s32, _, _) = spice.read_wrdata(folder / "kick" / "ring.txt", 5)
    edges = crossings(tk_, fbk2, vdd / 2, "rise", at_least=10)
    t_fit, shifts, res = kick_shifts(edges[edges > 5 * period], kicks, KICK_SETTLE * period)
    x = kick_phases(crossings(tk_, s32, vdd / 2, "rise"), kicks, t_fit)
    h = isf(shifts, FAST_Q, t_fit)
    # noise at the same points of the free cycle, each gate's input and output held
    out = {}
    dw2 = (2 * np.pi * F_OFF) ** 2
    for node, inp in FAST_GATES:
        idx = [m for m, (nd, _) in enumerate(plan) if nd == node]
        ts = [r0 + plan[m][1] for m in idx]
        pts = [(float(np.interp(tt, t, wave[inp])), float(np.interp(tt, t, wave[node])))
               for tt in ts]
        ctl = "\n".join("alter Vhi dc = %.6f\nalter Vho dc = %.6f\nnoise v(ys) Vctl dec 1 1e5 1e7 1"
                        "\nsetplot previous\nwrite nz_%d.raw all" % (a, y, k)
                        for k, (a, y) in enumerate(pts))
        nd = """* noise: %s held with its input %s, band %d, vctl %.4f V
%s.options method=trap
%s
Vhi %s vss dc 0
Vho %s vss dc 0
Hs ys vss Vho 1
.control
set filetype=ascii
set sqrnoise
%s
.endc
.end
""" % (node, inp, band, vctl, spice.preamble(env), ring_core(env, band, vctl, vctl_ac=True),
       inp, node, ctl)
        sub = folder / ("noise_" + node.replace(".", "_"))
        _run_noise(nd, sub, "hold")
        th = np.zeros(len(idx))
        fl = {}
        for k in range(len(idx)):
            vec = parse_noise_raw((sub / ("nz_%d.raw" % k)).read_text())
            i1 = int(np.argmin(abs(np.log(vec["frequency"] / F_OFF))))
            for dev, (tot, f) in device_noise(vec).items():
                th[k] += tot[i1] - f[i1]
                fl.setdefault(dev, np.zeros(len(idx)))[k] = f[i1]
        hx, xx = h[idx], x[idx]
        l_th = 0.0
        l_fl = 0.0
        nw = len(FAST_OFFSETS)
        for w0 in (0, nw):                       # the rising and the falling edge's windows
            sl = slice(w0, w0 + nw)
            l_th += _trapz_window(xx[sl], hx[sl] ** 2 * th[sl]) / 2 / dw2
        for f in fl.values():
            m = sum(_trapz_window(xx[w0:w0 + nw], hx[w0:w0 + nw] * np.sqrt(f[w0:w0 + nw]))
                    for w0 in (0, nw))
            l_fl += m ** 2 / 2 / dw2
        out[node] = (l_th, l_fl, float(np.max(np.abs(hx))) , res)
    return out


def measure_noise(env, folder, band, vctl, details=None):
    """The parameters file's "noise" dict at this corner, band and vctl (estimates; see the
    module's text). DETAILS, if a dict, receives the ISF and each source's figures."""
    folder = Path(folder)
    start = time.time()
    vdd = float(env["SIGNOFF_VDD"])
    period, ph, s2, s3 = free_ring(env, band, vctl, folder / "free")
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        jobs = {
            "kick": ex.submit(kick_run, env, band, vctl, period, KICK_Q, folder / "kick"),
            "half": ex.submit(kick_run, env, band, vctl, period, KICK_Q / 2, folder / "half",
                              N_KICK // 2),
            "stage": ex.submit(stage_noise, env, band, vctl, s2, s3, folder / "stage"),
            "pump": ex.submit(pump_noise, env, vctl, folder / "pump"),
            "pfd": ex.submit(pfd_on_time, env, vctl, folder / "pfd"),
            "refbuf": ex.submit(buffer_noise, env, "ref", folder / "refbuf"),
            "outbuf": ex.submit(buffer_noise, env, "out", folder / "outbuf"),
        }
        r = {k: j.result() for k, j in jobs.items()}
    x, h, res, t_fit, cnode = r["kick"]
    xh, hh, resh, _, _ = r["half"]
    # the full run's ISF (the denser) at the half run's phases
    h_on_xh = periodic_interp(x, h, xh)
    slope = float(np.dot(hh, h_on_xh) / np.dot(h_on_xh, h_on_xh))
    lin = float(np.sqrt(np.mean((hh - h_on_xh) ** 2)) / np.sqrt(np.mean(h_on_xh ** 2)))
    if abs(slope - 1.0) > LIN_TOL:
        raise spice.SimError("kicks not linear: the half-charge ISF is %.3f of the full one"
                             % slope)
    per_dev, th_ghz = r["stage"]
    l_th, l_fl, contrib, share, th_1m = ring_terms(periodic_interp(x, h, ph), per_dev)
    l_th_h, l_fl_h, _, _, _ = ring_terms(periodic_interp(xh, hh, ph), per_dev)
    w, k, fit_err, _, _ = r["pump"]
    t_on, w_up, w_dn = r["pfd"]
    q_max = cnode * vdd
    gamma = h * q_max
    out = {"f0_hz": 1.0 / t_fit, "ring_thermal_l1mhz": l_th, "ring_flicker_l1mhz": l_fl,
           "pump_white_a2_hz": w, "pump_flicker_a2": k, "pump_on_s": t_on,
           "refbuf_sigma_s": r["refbuf"][0], "outbuf_sigma_s": r["outbuf"][0]}
    if details is not None:
        details.update({
            "estimate": "from simulated sensitivities and .noise (not a noisy transient)",
            "corner": env.get("SIGNOFF_CORNER"), "band": band, "vctl_v": vctl,
            "period_s": t_fit, "kick_q_c": KICK_Q, "kick_fit_residual_s": res,
            "half_fit_residual_s": resh, "half_charge_slope": slope,
            "half_charge_rms_diff": lin, "ring_l1mhz_from_half_charge": [l_th_h, l_fl_h],
            "ring_l1mhz_by_device": contrib,
            "isf_phase": x.tolist(), "isf_h_rad_per_c": h.tolist(),
            "node_c_f": cnode, "q_max_c": q_max, "gamma_rms": float(np.sqrt(np.mean(gamma ** 2))),
            "gamma_dc": float(np.mean(gamma)),
            "noise_share_at_s3": share,
            "thermal_1ghz_over_1mhz_at_s3": float(np.mean(th_ghz) / np.mean(th_1m)),
            "pump_fit_rms_rel": fit_err, "pfd_up_width_s": w_up, "pfd_dn_width_s": w_dn,
            "refbuf": dict(zip(("sigma_s", "t_rise_s", "slew_v_per_s", "vn_rms_v",
                                "sigma_with_flicker_s"), r["refbuf"])),
            "outbuf": dict(zip(("sigma_s", "t_rise_s", "slew_v_per_s", "vn_rms_v",
                                "sigma_with_flicker_s"), r["outbuf"])),
            "wall_s": time.time() - start})
    return out


def jitter_at_corner(env, params, folder, details=None):
    """The noise terms and the model's jitter estimate at the 640 MHz point of a corner whose
    block measurements are PARAMS (a model bench's parameters file, same corner as ENV): the
    model bench's search on the model's ring picks the band and the lock vctl (benches/model.py's
    operating_points), measure_noise runs there, and the model's jitter (seed JITTER_SEED of the
    model bench) integrates 10 kHz-40 MHz. Returns (noise dict, total s, {source: s alone}, band,
    vctl). An estimate, schematic; the model bench bounds it at the typical corner only."""
    from benches import blocks, model as mb
    if params.get("corner") != env["SIGNOFF_CORNER"]:
        raise spice.SimError("parameters of corner %r, environment of %r"
                             % (params.get("corner"), env["SIGNOFF_CORNER"]))
    tm = blocks.model_module()
    if tm is None:
        raise spice.SimError("the model package can't be imported")
    rows = mb.operating_points(tm, tm.Params.from_json(params), params["ladder"]["v_tap_v"])
    mid = [r for r in rows if abs(r[0] - 640e6) < 1.0]
    if len(mid) != 1:
        raise MeasureError("no 640 MHz row in the search")
    band, vctl = mid[0][1], mid[0][4]
    nz = measure_noise(env, folder, band, vctl, details)
    p = tm.Params.from_json(dict(params, noise=nz))
    total, info = tm.jitter(p, band, vctl, blocks.F_REF, mb.JITTER_SEED, by_source=True)
    return nz, total, dict(info["sources"]), band, vctl


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--band", type=int, default=12)
    ap.add_argument("--vctl", type=float, default=0.90)
    ap.add_argument("--walk", action="store_true",
                    help="check the ISF against a seeded noisy transient instead")
    ap.add_argument("--fast-gates", action="store_true",
                    help="a one-off estimate of the ring's unstarved gates in its loop path")
    ap.add_argument("--buffer-walk", action="store_true",
                    help="the buffers' jitter from seeded noise currents while they switch")
    ap.add_argument("--params", type=Path,
                    help="a model bench's parameters file of this corner: measure the noise at "
                         "its 640 MHz point and print the model's jitter estimate there")
    args = ap.parse_args()
    if args.params:
        try:
            env = spice.signoff_env()
            params = json.loads(args.params.read_text())
            det = {}
            nz, total, srcs, band, vctl = jitter_at_corner(
                env, params, Path(env["SIGNOFF_DIR"]) / "noise", det)
        except (spice.SimError, MeasureError, ValueError, KeyError, OSError) as exc:
            print("noise and jitter estimate failed: %s: %s" % (type(exc).__name__, exc),
                  file=sys.stderr)
            return 1
        (Path(env["SIGNOFF_DIR"]) / "noise" / "noise.json").write_text(
            json.dumps({"noise": nz, "details": det, "jitter_estimate_s": total,
                        "jitter_by_source_s": srcs, "band": band, "vctl_v": vctl}, indent=1))
        print("# estimates from simulated sensitivities and .noise (schematic), corner %s, 640 MHz: "
              "band %d, lock vctl %.4f V (the model's search on %s)"
              % (env["SIGNOFF_CORNER"], band, vctl, args.params))
        for key, v in nz.items():
            print("%s = %.6g" % (key, v))
        print("jitter_estimate_ps = %.4f" % (total * 1e12))
        for key, v in srcs.items():
            print("jitter_estimate_%s_ps = %.4f" % (key, v * 1e12))
        for dev, (a, b) in det["ring_l1mhz_by_device"].items():
            print("# L(1 MHz) of %s: thermal %.3g, flicker %.3g" % (dev, a, b))
        print("# gamma_rms %.4f, gamma_dc %.4f, node C %.1f fF, kick fit residual %.3f ps, "
              "half-charge ISF %.3f of the full one (%.1f %% rms apart); wall time %.0f s"
              % (det["gamma_rms"], det["gamma_dc"], det["node_c_f"] * 1e15,
                 det["kick_fit_residual_s"] * 1e12, det["half_charge_slope"],
                 det["half_charge_rms_diff"] * 100, det["wall_s"]))
        return 0
    if args.fast_gates:
        try:
            env = spice.signoff_env()
            t0 = time.time()
            r = fast_gates(env, args.band, args.vctl, Path(env["SIGNOFF_DIR"]) / "fast")
        except (spice.SimError, MeasureError, ValueError, IndexError) as exc:
            print("fast gates failed: %s" % exc, file=sys.stderr)
            return 1
        for node, (a, b, hmax, res) in r.items():
            print("# gate driving %s: L(1 MHz) thermal %.3g, flicker %.3g; |h| up to %.3g rad/C; "
                  "fit residual %.3f ps" % (node, a, b, hmax, res * 1e12))
        print("# corner %s, band %d, vctl %.3f V, wall time %.0f s"
              % (env["SIGNOFF_CORNER"], args.band, args.vctl, time.time() - t0))
        return 0
    if args.buffer_walk:
        try:
            env = spice.signoff_env()
            t0 = time.time()
            for which in ("ref", "out"):
                sig, si, so = buffer_walk(env, which, Path(env["SIGNOFF_DIR"]) / ("bw_" + which))
                print("%sbuf_walk_sigma_ps = %.4f" % (which, sig * 1e12))
                print("# %sbuf: thermal noise current %.3g A^2/Hz into its inner node, %.3g into "
                      "its output, at the 50 %% point" % (which, si, so))
        except (spice.SimError, MeasureError, ValueError) as exc:
            print("buffer walk failed: %s" % exc, file=sys.stderr)
            return 1
        print("# corner %s, wall time %.0f s" % (env["SIGNOFF_CORNER"], time.time() - t0))
        return 0
    if args.walk:
        try:
            env = spice.signoff_env()
            t0 = time.time()
            got, want = walk_check(env, args.band, args.vctl, Path(env["SIGNOFF_DIR"]) / "walk")
        except (spice.SimError, MeasureError, ValueError) as exc:
            print("walk check failed: %s" % exc, file=sys.stderr)
            return 1
        print("# a seeded white current of %.3g A^2/Hz into s3, %d periods, corner %s, band %d, "
              "vctl %.3f V" % (WALK_S, WALK_PERIODS, env["SIGNOFF_CORNER"], args.band, args.vctl))
        print("walk_sigma_t_ps = %.4f" % (math.sqrt(got) * 1e12))
        print("isf_sigma_t_ps = %.4f" % (math.sqrt(want) * 1e12))
        print("# ratio of variances %.3f (statistical spread of %d periods about +-%.0f %%); "
              "wall time %.0f s" % (got / want, WALK_PERIODS, 100 * math.sqrt(2 / WALK_PERIODS),
                                    time.time() - t0))
        return 0
    try:
        env = spice.signoff_env()
        det = {}
        nz = measure_noise(env, Path(env["SIGNOFF_DIR"]) / "noise", args.band, args.vctl, det)
    except (spice.SimError, MeasureError, ValueError) as exc:
        print("noise bench failed: %s" % exc, file=sys.stderr)
        return 1
    (Path(env["SIGNOFF_DIR"]) / "noise" / "noise.json").write_text(
        json.dumps({"noise": nz, "details": det}, indent=1))
    print("# estimates from simulated sensitivities and .noise, corner %s, band %d, vctl %.3f V"
          % (env["SIGNOFF_CORNER"], args.band, args.vctl))
    for key, v in nz.items():
        print("%s = %.6g" % (key, v))
    print("gamma_rms = %.4f" % det["gamma_rms"])
    print("gamma_dc = %.4f" % det["gamma_dc"])
    print("# node C %.1f fF, kick fit residual %.3f ps; half-charge ISF %.3f of the full one "
          "(%.1f %% rms apart), L from it %.3g / %.3g"
          % (det["node_c_f"] * 1e15, det["kick_fit_residual_s"] * 1e12, det["half_charge_slope"],
             det["half_charge_rms_diff"] * 100, *det["ring_l1mhz_from_half_charge"]))
    for dev, (a, b) in det["ring_l1mhz_by_device"].items():
        print("# L(1 MHz) of %s: thermal %.3g, flicker %.3g" % (dev, a, b))
    print("# noise at s3 by class (mean PSD share): %s" % det["noise_share_at_s3"])
    print("# wall time %.0f s" % det["wall_s"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

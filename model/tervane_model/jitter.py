"""Random jitter of the output in lock: an estimate from seeded per-edge noise drawn in the
edge-by-edge loop (the architecture, sections 1 and 5). Every figure here is an ESTIMATE: it is
built from the parameters file's noise terms (phase-noise and .noise estimates at the cycle's bias
points), never from a noiseless transient.

Sources, drawn per edge from one seed (each from its own stream, so a source alone sees the same
draws as in the total):

- ring thermal: white period noise. L(f) = a (1 MHz / f)^2 is Hajimiri's L(f) = f0^2 c / f^2 with
  the period variance sigma_T^2 = c T, so c = a (1 MHz)^2 / f0^2 (s) and sigma_T = sqrt(c T).
- ring flicker: 1/f period noise. L(f) = b (1 MHz / f)^3 is a fractional frequency noise y with
  two-sided density S_y(f) = h / |f|, h = b (1 MHz)^3 / f0^2; each period is T (1 + y_n).
- pump: its noise current S_i(f) = w + k/f (one-sided, A^2/Hz) while on for t_on a reference
  period, integrated on C into vctl: charge per window q_k, white part of variance w t_on / 2, and
  the flicker part t_on i_f(k T_ref), a 1/f sequence of two-sided density t_on^2 k / (2 |f|)
  below f_ref / 2 (the flicker above f_ref / 2 up to 1 / (2 t_on) folds in as white); vctl moves
  by q_k / C and the period by Kt q_k / C.
- reference buffer: white jitter on each reference edge (injected edge and PFD alike).
- output buffer: white jitter on each output edge.

The loop, linear about lock (edge 8k is injected; S_k = N Kt dv_k is the period offset of cycle k
summed over its N periods; U_k the sum of the ring's period noise over cycle k; r_k the reference
edge's jitter):

    x[8k + j] = r_k + (j / N) S_k + sum_{i < j} dT[k, i]          (output edge j of cycle k)
    e[k + 1]  = r_k - r_{k+1} + S_k + U_k                          (error the PFD sees)
    S[k + 1]  = S_k - beta e[k + 1] + N Kt q_{k+1} / C

and the output's time error is x plus the output buffer's noise. Its one-sided spectrum (Welch,
Hann, record 2^16 reference cycles) integrated from 10 kHz to 40 MHz gives the rms jitter;
L(f) = (2 pi f_out)^2 S_x(f) / 2 gives the phase-noise plot. c and h are taken at the
parameters' f0 and kept at other bands and frequencies; the reference source itself is taken
noiseless (the chip's reference is not part of the IP).
"""
import math

import numpy as np
from scipy.signal import lfilter, welch

from .loop import lock_vctl
from .ring import line_gain, ring_period

F_LO, F_HI = 10e3, 40e6
SOURCES = ("ring_thermal", "ring_flicker", "pump", "refbuf", "outbuf")
LABEL = ("estimate: seeded per-edge noise from the parameters' noise terms in the edge-by-edge "
         "model, integrated 10 kHz-40 MHz")


class JitterError(ValueError):
    """The jitter estimate cannot be made from these parameters (no noise terms, no lock)."""


def one_over_f(n, fs, h, rng):
    """A real sequence of n samples at rate fs with two-sided density h / |f| (zero mean, no
    component below fs / n), by shaping complex Gaussian bins."""
    k = np.arange(n // 2 + 1)
    f = k * fs / n
    psd = np.zeros_like(f)
    psd[1:] = h / f[1:]
    amp = np.sqrt(psd * fs * n)
    spec = amp * (rng.standard_normal(len(k)) + 1j * rng.standard_normal(len(k))) / math.sqrt(2.0)
    if n % 2 == 0:
        spec[-1] = amp[-1] * rng.standard_normal()
    spec[0] = 0.0
    return np.fft.irfft(spec, n)


def ring_noise_coeffs(noise):
    """(c, h): the thermal period-variance coefficient (s; sigma_T^2 = c T) and the flicker
    fractional-frequency level (two-sided S_y = h / |f|), from L at 1 MHz."""
    f0 = noise["f0_hz"]
    c = noise["ring_thermal_l1mhz"] * 1e12 / f0 ** 2
    h = noise["ring_flicker_l1mhz"] * 1e18 / f0 ** 2
    return c, h


def ring_period_noise(noise, T, n, rng_thermal, rng_flicker):
    """(thermal, flicker) period deviations of n consecutive ring periods of mean T (s)."""
    c, h = ring_noise_coeffs(noise)
    th = math.sqrt(c * T) * rng_thermal.standard_normal(n)
    fl = T * one_over_f(n, 1.0 / T, h, rng_flicker) if h > 0 else np.zeros(n)
    return th, fl


def spectrum(x, fs, nperseg):
    """One-sided PSD of a time-error sequence (s^2/Hz) by Welch (Hann, half overlap)."""
    f, s = welch(x, fs=fs, window="hann", nperseg=nperseg, detrend="constant",
                 return_onesided=True, scaling="density")
    return f, s


def band_rms(f, s, f_lo=F_LO, f_hi=F_HI):
    """sqrt of the one-sided PSD integrated from f_lo to f_hi (trapezoid, edges interpolated)."""
    if f_hi > f[-1] or f_lo < f[1]:
        raise JitterError("integration band %g-%g Hz outside the spectrum (%g-%g Hz)"
                          % (f_lo, f_hi, f[1], f[-1]))
    inner = (f > f_lo) & (f < f_hi)
    ff = np.concatenate([[f_lo], f[inner], [f_hi]])
    ss = np.concatenate([[np.interp(f_lo, f, s)], s[inner], [np.interp(f_hi, f, s)]])
    return math.sqrt(float(np.sum(0.5 * (ss[1:] + ss[:-1]) * np.diff(ff))))


def _log_bins(f, s, lo, per_decade=20):
    keep = f >= lo
    f, s = f[keep], s[keep]
    edges = 10 ** np.arange(math.log10(lo), math.log10(f[-1]) + 1e-9, 1.0 / per_decade)
    idx = np.digitize(f, edges)
    fo, so = [], []
    for i in np.unique(idx):
        m = idx == i
        fo.append(float(np.exp(np.mean(np.log(f[m])))))
        so.append(float(np.mean(s[m])))
    return np.array(fo), np.array(so)


def jitter(p, band, vctl, f_ref, seed, by_source=False, n_ref_cycles=1 << 16):
    """Integrated rms jitter, 10 kHz-40 MHz, of the output in lock at (band, vctl) for reference
    f_ref (s): an estimate (see the module's docstring). vctl None means the band's lock voltage.

    With by_source, returns (total_s, info): info["sources"] the figure of each source alone,
    info["offset_hz"] and info["l_dbc_hz"][name or "total"] the phase-noise spectra (log-binned),
    info["beta"], info["kt_s_v"], info["vctl"], info["label"]."""
    nz = p.noise
    if nz is None:
        raise JitterError("%s: no 'noise' section: the jitter estimate needs the noise terms" % p.where)
    if vctl is None:
        vctl = lock_vctl(p, band, f_ref)
        if vctl is None:
            raise JitterError("band %d does not reach %g Hz at any vctl of the table" % (band, p.n * f_ref))
    N = p.n
    K = int(n_ref_cycles)
    fs = N * f_ref
    T0 = 1.0 / fs
    kt = line_gain(p, band, vctl)
    beta = -N * p.pump_gain * kt / p.cap
    if not 0.0 < beta < 2.0:
        raise JitterError("loop gain %.4g at band %d, vctl %.4g V: no stable lock to estimate" % (beta, band, vctl))
    nperseg = 1 << int(math.ceil(math.log2(1.5 * fs / F_LO)))     # resolution <= F_LO / 1.5
    K = max(K, int(math.ceil(4.0 * nperseg / N)))                  # at least 6 Welch segments
    k_drop = int(min(math.ceil(20.0 / beta), K // 8))              # the loop's start, dropped

    streams = [np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(7)]
    th, fl = ring_period_noise(nz, T0, K * N, streams[0], streams[1])
    t_on, w, kf = nz["pump_on_s"], nz["pump_white_a2_hz"], nz["pump_flicker_a2"]
    q = math.sqrt(w * t_on / 2.0) * streams[2].standard_normal(K)
    if kf > 0 and t_on > 0:
        q = q + t_on * one_over_f(K, f_ref, kf / 2.0, streams[3])
        f_top = 1.0 / (2.0 * t_on)
        if f_top > f_ref / 2:
            q = q + t_on * math.sqrt(kf * math.log(f_top / (f_ref / 2))) * streams[4].standard_normal(K)
    r = nz["refbuf_sigma_s"] * streams[5].standard_normal(K)
    o = nz["outbuf_sigma_s"] * streams[6].standard_normal(K * N)

    ramp = np.arange(N) / N

    def edges(on):
        dT = np.zeros((K, N))
        if "ring_thermal" in on:
            dT += th.reshape(K, N)
        if "ring_flicker" in on:
            dT += fl.reshape(K, N)
        rr = r if "refbuf" in on else np.zeros(K)
        qq = q if "pump" in on else np.zeros(K)
        U = dT.sum(axis=1)
        u = np.zeros(K)
        u[1:] = -beta * (rr[:-1] - rr[1:] + U[:-1]) + N * kt * qq[1:] / p.cap
        S = lfilter([1.0], [1.0, -(1.0 - beta)], u)
        within = np.concatenate([np.zeros((K, 1)), np.cumsum(dT[:, :-1], axis=1)], axis=1)
        x = (rr[:, None] + S[:, None] * ramp[None, :] + within).ravel()
        if "outbuf" in on:
            x = x + o
        return x[k_drop * N:]

    def figure(on):
        f, s = spectrum(edges(on), fs, nperseg)
        return band_rms(f, s), f, s

    total, f, s = figure(SOURCES)
    if not by_source:
        return total
    info = {"sources": {}, "l_dbc_hz": {}, "beta": beta, "kt_s_v": kt, "vctl": float(vctl),
            "f_out_hz": fs, "label": LABEL}

    def ldbc(ss):
        return 10.0 * np.log10(np.maximum((2 * math.pi * fs) ** 2 * ss / 2.0, 1e-300))

    fo, so = _log_bins(f, s, F_LO)
    info["offset_hz"] = fo
    info["l_dbc_hz"]["total"] = ldbc(so)
    for name in SOURCES:
        rms, f1, s1 = figure((name,))
        info["sources"][name] = rms
        info["l_dbc_hz"][name] = ldbc(_log_bins(f1, s1, F_LO)[1])
    return total, info

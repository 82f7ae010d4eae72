"""Known-answer tests of the noise estimate's arithmetic (benches/noise.py): the ISF from edges
with known shifts, the phase-noise formula on numbers worked by hand (and against a seeded random
walk, for its factors of 2), the fit of w + k/f, the buffer's sigma, and ngspice noise output
that is missing or garbled, which must fail."""
from pathlib import Path

import numpy as np
import pytest

from benches import noise as nz
from benches.measure import MeasureError
from benches.spice import SimError

CASES = Path(__file__).parent / "cases"
T = 1.5e-9
PS = 1e-12
DW2 = (2 * np.pi * 1e6) ** 2          # (2 pi x 1 MHz)^2 = 3.9478e13


# ---- impulse sensitivity from edges ------------------------------------------------------------

def _edges(shifts, kicks, n=60, period=T, t0=0.3e-9):
    """Rising edges of a ring of period T whose phase jumps by shifts[j] at kicks[j]."""
    e = t0 + period * np.arange(n)
    for s, k in zip(shifts, kicks):
        e[e > k] += s
    return e


def test_kick_shifts_known_answer_and_sign():
    kicks = np.array([10.3, 22.6, 35.1]) * T
    shifts = np.array([-1.0, 0.5, -2.0]) * PS          # unequal, both signs
    per, got, res = nz.kick_shifts(_edges(shifts, kicks), kicks, settle=2 * T)
    assert per == pytest.approx(T, rel=1e-9)
    assert got == pytest.approx(shifts, abs=1e-16)
    assert res < 1e-16
    # the same shifts in the other order come back in that order
    per, got, _ = nz.kick_shifts(_edges(shifts[::-1], kicks), kicks, settle=2 * T)
    assert got == pytest.approx(shifts[::-1], abs=1e-16)


def test_kick_shifts_settle_drops_the_disturbed_edges():
    kicks = np.array([10.3, 22.6]) * T
    e = _edges([-1 * PS, -1 * PS], kicks)
    # the first edge after each kick is disturbed by a further 0.3 ps (amplitude settling)
    for k in kicks:
        i = np.searchsorted(e, k)
        e[i] += 0.3 * PS
    _, got, _ = nz.kick_shifts(e, kicks, settle=2 * T)
    assert got == pytest.approx([-1 * PS, -1 * PS], abs=1e-16)


def test_kick_shifts_bad_input_fails():
    kicks = np.array([10.3]) * T
    with pytest.raises(MeasureError):
        nz.kick_shifts(None, kicks, 0)
    with pytest.raises(MeasureError):
        nz.kick_shifts([1e-9, np.nan, 3e-9, 4e-9], kicks, 0)
    with pytest.raises(MeasureError):          # an interval with fewer than 2 edges
        nz.kick_shifts(_edges([0], kicks, n=11), kicks, settle=2 * T)


def test_isf_sign_and_scale():
    # a 1 ps advance from 1 fC in a 1.5 ns period: +2 pi 1e-12 / 1.5e-9 / 1e-15 rad/C
    h = nz.isf([-1 * PS, +2 * PS], 1e-15, T)
    assert h == pytest.approx([4.18879e12, -8.37758e12], rel=1e-5)
    with pytest.raises(MeasureError):
        nz.isf([1 * PS], 0.0, T)


def test_kick_phases():
    rises = np.array([0.0, 1.0, 2.0, 3.0]) * T
    kicks = np.array([0.25, 2.9]) * T
    assert nz.kick_phases(rises, kicks, T) == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasureError):
        nz.kick_phases(rises, [-0.1 * T], T)


def test_periodic_interp_wraps():
    x = np.array([0.1, 0.4, 0.9])
    y = np.array([1.0, 4.0, 9.0])
    # 0.0 lies between 0.9 (9) and 1.1 (1): 0.1 of 0.2 past 0.9 -> 9 - 0.5 * 8 = 5
    assert nz.periodic_interp(x, y, [0.0, 0.25, 1.25]) == pytest.approx([5.0, 2.5, 2.5])
    assert nz.periodic_interp(x[::-1], y[::-1], [0.0]) == pytest.approx([5.0])


# ---- phase noise from the ISF and the device noise ---------------------------------------------

def test_ring_l_hand_worked():
    x = np.arange(64) / 64
    h_flat = np.full(64, 1e12)                          # rad/C
    s_th = np.full(64, 1e-22)                           # A^2/Hz
    # thermal, 5 stages: 5 x (1e24 x 1e-22) / 2 / (2 pi 1e6)^2 = 250 / 3.9478e13 = 6.3326e-12
    th, fl = nz.ring_l(h_flat, s_th, [], [], [], 5, 1e6)
    assert th == pytest.approx(6.3326e-12, rel=1e-4)
    assert fl == 0
    # flicker: h = 1e12 cos(2 pi x) + 2e11, S = 4e-22 (sqrt 2e-11): <h sqrt S> = 4, squared / 2 = 8;
    # local x 5 = 40 -> 1.0132e-12; common x 25 = 200 -> 5.0661e-12
    h = 1e12 * np.cos(2 * np.pi * x) + 2e11
    s_fl = np.full(64, 4e-22)
    _, fl = nz.ring_l(h, np.zeros(64), [s_fl], [], [], 5, 1e6)
    assert fl == pytest.approx(1.0132e-12, rel=1e-4)
    _, fl = nz.ring_l(h, np.zeros(64), [], [], [s_fl], 5, 1e6)
    assert fl == pytest.approx(5.0661e-12, rel=1e-4)
    # an ISF with no DC part up-converts no flicker of a steady source
    _, fl = nz.ring_l(h - 2e11, np.zeros(64), [s_fl], [], [], 5, 1e6)
    assert fl == pytest.approx(0.0, abs=1e-20)
    # L falls as 1/f^2: at 2 MHz a quarter
    th2, _ = nz.ring_l(h_flat, s_th, [], [], [], 5, 2e6)
    assert th2 == pytest.approx(6.3326e-12 / 4, rel=1e-4)


def test_ring_l_against_a_seeded_random_walk():
    """The factor of 2: a white current of single-sided PSD S through h gives a phase random walk
    with per-period variance <h^2> S T / 2; L(f) = f0^3 sigma_T^2 / f^2 must equal ring_l's."""
    rng = np.random.default_rng(7)
    f0, s = 1 / T, 1e-22
    m = 256                                            # steps a period
    dt = T / m
    x = (np.arange(m) + 0.5) / m
    h = 3e12 * np.sin(2 * np.pi * x) ** 2 + 1e12 * np.cos(2 * np.pi * x)
    # two-sided S/2 -> variance (S / 2) / dt a sample
    i = rng.normal(0.0, np.sqrt(s / 2 / dt), size=(4000, m))
    dphi = (i * h).sum(axis=1) * dt
    sigma_t2 = np.var(dphi) * (T / (2 * np.pi)) ** 2
    l_walk = f0 ** 3 * sigma_t2 / 1e6 ** 2
    th, _ = nz.ring_l(h, np.full(m, s), [], [], [], 1, 1e6)
    assert th == pytest.approx(l_walk, rel=0.06)


def test_ring_l_bad_input_fails():
    with pytest.raises(MeasureError):
        nz.ring_l(np.ones(8), -np.ones(8), [], [], [], 5, 1e6)
    with pytest.raises(MeasureError):
        nz.ring_l(np.ones(8), np.ones(7), [], [], [], 5, 1e6)
    with pytest.raises(MeasureError):
        nz.ring_l(np.ones(8), np.ones(8), [np.full(8, np.nan)], [], [], 5, 1e6)


# ---- pump fit, buffers, pulses -------------------------------------------------------------------

def test_fit_white_flicker_known_answer():
    f = np.logspace(4, np.log10(4e7), 37)
    w, k, err = nz.fit_white_flicker(f, 1e-24 + 2e-19 / f)
    assert w == pytest.approx(1e-24, rel=1e-6)
    assert k == pytest.approx(2e-19, rel=1e-6)
    assert err < 1e-9
    w, k, _ = nz.fit_white_flicker(f, 3e-24 + 0 / f)
    assert w == pytest.approx(3e-24, rel=1e-6) and k == pytest.approx(0, abs=1e-30)


def test_fit_white_flicker_bad_input_fails():
    f = np.logspace(4, 7, 10)
    with pytest.raises(MeasureError):
        nz.fit_white_flicker(f, -np.ones(10))
    with pytest.raises(MeasureError):
        nz.fit_white_flicker(f, np.ones(9))
    with pytest.raises(MeasureError):
        nz.fit_white_flicker(None, np.ones(10))


def test_integrate_and_buffer_sigma():
    f = np.logspace(3, 11, 81)
    s = np.full(81, 1e-18)                              # V^2/Hz
    assert nz.integrate_psd(f, s, 1e10) == pytest.approx(1e-18 * (1e10 - 1e3), rel=1e-9)
    # 35 ps rise -> B = 10 GHz -> 0.1 mV rms; slew 10 V/ns -> 10 fs
    assert nz.buffer_sigma(f, s, 35e-12, 1e10) == pytest.approx(1e-14, rel=1e-6)
    # half the slew, twice the jitter
    assert nz.buffer_sigma(f, s, 35e-12, 5e9) == pytest.approx(2e-14, rel=1e-6)
    with pytest.raises(MeasureError):
        nz.integrate_psd(f, s, 1e12)                   # beyond the data
    with pytest.raises(MeasureError):
        nz.buffer_sigma(f, s, 0.0, 1e10)


def test_edge_slew_rise_of_a_ramp():
    t = np.linspace(0, 400e-12, 401)
    v = np.clip((t - 100e-12) / 100e-12, 0, 1) * 1.8  # 0 -> 1.8 V in 100 ps
    tr, slew = nz.edge_slew_rise(t, v, 1.8)
    assert tr == pytest.approx(80e-12, rel=1e-6)
    assert slew == pytest.approx(1.8e10, rel=1e-6)


def test_pulse_widths_low_and_high():
    t = np.linspace(0, 10e-9, 10001)
    up = np.where(((t > 1e-9) & (t < 1.2e-9)) | ((t > 5e-9) & (t < 5.25e-9)), 0.0, 1.8)
    w = nz.pulse_widths(t, up, 0.9, high=False)
    assert w == pytest.approx([0.2e-9, 0.25e-9], abs=2e-12)
    dn = 1.8 - up
    assert nz.pulse_widths(t, dn, 0.9, high=True) == pytest.approx([0.2e-9, 0.25e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        nz.pulse_widths(t, np.full(t.size, 1.8), 0.9, high=False)


# ---- ngspice noise output ----------------------------------------------------------------------

def test_parse_and_split_device_noise():
    vec = nz.parse_noise_raw((CASES / "noise_two_devices.raw").read_text())
    assert vec["frequency"] == pytest.approx([1e6, 1e7])
    dev = nz.device_noise(vec)
    assert set(dev) == {"m.xa.xmn.msky130_fd_pr__nfet_01v8", "rs", "m.xb.xmn.msky130_fd_pr__nfet_01v8"}
    tot, fl = dev["m.xa.xmn.msky130_fd_pr__nfet_01v8"]
    # powers as written (sqrnoise), not squared again: 16 + 9 and 4 + 9 (1e-24)
    assert tot == pytest.approx([25e-24, 13e-24], rel=1e-9)
    assert fl == pytest.approx([16e-24, 4e-24], rel=1e-9)
    assert tot - fl == pytest.approx([9e-24, 9e-24], rel=1e-9)
    # the resistor named like a MOSFET's source term ('rs') is a device, not a term
    tot_r, fl_r = dev["rs"]
    assert tot_r == pytest.approx([1e-24, 1e-24]) and fl_r == pytest.approx([0, 0])
    # a channel term the kit gives negative (-2e-31, 8e-9 of the spectrum) is kept as given
    tot_b, fl_b = dev["m.xb.xmn.msky130_fd_pr__nfet_01v8"]
    assert tot_b == pytest.approx([1e-31, 1e-31], rel=1e-9) and fl_b == pytest.approx([0, 0])


def _with_value(text, point, var, value):
    """TEXT with the value of variable VAR (its index) at POINT replaced."""
    head, _, body = text.partition("Values:\n")
    rows = body.split("\n")
    nv = int(head.split("No. Variables:")[1].split()[0])
    k = point * nv + var
    rows[k] = ("%d\t%s" % (point, value)) if var == 0 else "\t%s" % value
    return head + "Values:\n" + "\n".join(rows)


def test_garbled_or_missing_noise_output_fails():
    text = (CASES / "noise_two_devices.raw").read_text()
    for bad_text in ("", text[: len(text) - 40],                     # empty, cut short
                     text.replace("1.600000e-23", "1.6x0e-23"),         # garbled number
                     _with_value(text, 0, 10, "-nan"),                  # ngspice's NaN
                     _with_value(text, 1, 1, "inf"),
                     # amplitudes (a deck without sqrnoise): read as powers, they would be wrong
                     text.replace(nz.SQR_PLOT, "Noise Spectral Density Curves")):
        with pytest.raises(SimError):
            nz.device_noise(nz.parse_noise_raw(bad_text))
    vec = nz.parse_noise_raw(text)
    dev = "onoise.m.xa.xmn.msky130_fd_pr__nfet_01v8"
    neg = "onoise.m.xb.xmn.msky130_fd_pr__nfet_01v8"

    def fails(bad, match):
        with pytest.raises(SimError, match=match):
            nz.device_noise(bad)

    bad = dict(vec)
    del bad["onoise_spectrum"]
    fails(bad, "without")
    bad = dict(vec)                                    # flicker above the total (only with a
                                                       # negative .id, which fails first)
    bad[dev + ".1overf"] = np.array([30e-24, 4e-24])
    bad[dev + ".id"] = np.array([-5e-24, 9e-24])
    fails(bad, "flicker above|negative channel")
    bad = dict(vec)                                    # a negative channel term that is not
    bad[neg + ".id"] = np.array([-2e-28, 1e-31])       # negligible (8e-6 of the spectrum)
    bad[neg + ".rs"] = np.array([3e-28, 0.0])
    bad[neg] = np.array([1e-28, 1e-31])
    bad["onoise_spectrum"] = np.array([26e-24 + 1e-28, 14e-24 + 1e-31])
    fails(bad, "negative channel noise")
    bad = dict(vec)                                    # the kit's negative term leaves the
    bad[neg + ".id"] = np.array([-4e-31, 1e-31])       # device's total negative
    bad[neg] = np.array([-1e-31, 1e-31])
    bad["onoise_spectrum"] = np.array([26e-24 - 1e-31, 14e-24 + 1e-31])
    fails(bad, "negative noise density in m.xb")
    bad = dict(vec)                                    # a device's terms miss its total
    bad[dev] = np.array([50e-24, 13e-24])
    bad["onoise_spectrum"] = np.array([51e-24, 14e-24])
    fails(bad, "do not add up to its total")
    bad = dict(vec)                                    # devices do not add up
    bad["onoise_spectrum"] = vec["onoise_spectrum"] * 2
    fails(bad, "onoise_spectrum")
    bad = dict(vec)                                    # a negative term other than .id
    bad["onoise_rs_thermal"] = -vec["onoise_rs_thermal"]
    bad["onoise_rs"] = -vec["onoise_rs"]
    bad["onoise_spectrum"] = vec["onoise_spectrum"] - 2 * vec["onoise_rs"]
    fails(bad, "term thermal")
    bad = dict(vec)                                    # a negative source-side term
    bad[neg + ".rs"] = np.array([-3e-31, 0.0])
    bad[neg + ".id"] = np.array([4e-31, 1e-31])
    fails(bad, "term rs")
    bad = {k: v for k, v in vec.items() if not k.startswith("onoise_rs_")}
    bad["onoise_rs"] = -vec["onoise_rs"]               # a negative total (a device without terms)
    bad["onoise_spectrum"] = vec["onoise_spectrum"] - 2 * vec["onoise_rs"]
    fails(bad, "negative noise density in rs")


def test_solver_check():
    nz.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(SimError):
        nz.check_solver("Using KLU as Direct Linear Solver\n")
    with pytest.raises(SimError):
        nz.check_solver("no solver named\n")


def test_classify():
    assert nz.classify("m.xline.xs3.xmn.msky130_fd_pr__nfet_01v8") == "local"
    assert nz.classify("m.xline.xmnb.msky130_fd_pr__nfet_01v8_lvt") == "common"
    assert nz.classify("m.xline.xs4.xmn.msky130_fd_pr__nfet_01v8") == "other"
    assert nz.classify("m.xline.xt2.xmn1.msky130_fd_pr__nfet_01v8") == "other"
    assert nz.classify("m.xmux.xmn1a.msky130_fd_pr__nfet_01v8") == "other"


def test_fit_white_flicker_band_keeps_the_integral():
    f = np.logspace(4, np.log10(4e7), 37)
    # exact data come back with the band constraint too
    w, k, _ = nz.fit_white_flicker(f, 1e-24 + 2e-19 / f, band=(1e4, 2e6))
    assert w == pytest.approx(1e-24, rel=1e-6) and k == pytest.approx(2e-19, rel=1e-6)
    # data steeper than 1/f: the fit keeps the band's integral (same rule), not the shape
    s = 1e-24 + 1e-14 / f ** 2
    w, k, err = nz.fit_white_flicker(f, s, band=(1e4, 2e6))
    m = f <= 2e6 * (1 + 1e-9)
    assert nz._trapz_ln(f[m], w + k / f[m]) == pytest.approx(nz._trapz_ln(f[m], s[m]), rel=1e-9)
    assert err > 0.05
    with pytest.raises(MeasureError):
        nz.fit_white_flicker(f, s, band=(1e9, 2e9))    # no point in the band


def test_walk_prediction_and_period_variance():
    # h = 1e12 rad/C flat, S = 1e-20, T = 1.5 ns: 1e24 x 1e-20 x 1.5e-9 / 2 = 7.5e-6 rad^2,
    # x (1.5e-9 / 2 pi)^2 = 5.699e-20 -> 4.274e-25 s^2 (0.654 ps)
    x = np.linspace(0, 1, 16, endpoint=False)
    assert nz.walk_prediction(x, np.full(16, 1e12), 1e-20, T) == pytest.approx(4.2744e-25,
                                                                               rel=1e-4)
    # periods alternating T +- 1 ps: variance (1 ps)^2 (n / (n - 1))
    e = np.cumsum(np.concatenate(([0.0], T + PS * (-1.0) ** np.arange(40))))
    assert nz.period_variance(e, 0) == pytest.approx(PS ** 2 * 40 / 39, rel=1e-9)
    with pytest.raises(MeasureError):
        nz.period_variance(e[:10], 0)


def test_classify_replica_and_output_stages_are_not_common():
    assert nz.classify("m.xline.xr1.xmn.msky130_fd_pr__nfet_01v8") == "other"
    assert nz.classify("m.xline.xo5.xmn.msky130_fd_pr__nfet_01v8") == "other"
    assert nz.classify("m.xline.xmpd.msky130_fd_pr__pfet_01v8") == "common"
    assert nz.classify("r.xline.xr1.xrz.rbody") == "other"
    assert nz.classify("r.xline.xrb.rbody") == "common"     # a kit resistor of tv_line itself


def test_check_pump_currents():
    nz.check_pump_currents(98e-6, 99e-6)
    nz.check_pump_currents(99e-6, 98e-6)
    for up, dn in ((98e-6, 4e-6), (4e-6, 98e-6)):          # one side off, both orders
        with pytest.raises(SimError):
            nz.check_pump_currents(up, dn)
    for up, dn in ((100e-6, 40e-6), (40e-6, 100e-6)):      # 2.5x apart, both orders
        with pytest.raises(SimError):
            nz.check_pump_currents(up, dn)
    with pytest.raises(SimError):                          # DN read with the wrong sign
        nz.check_pump_currents(98e-6, -98e-6)


def test_trapz_window_closes_with_zeros():
    # 0 at 0.0, 1 at 0.1, 2 at 0.2, 1 at 0.3, 0 at 0.4: area 0.05 + 0.15 + 0.15 + 0.05 = 0.4
    assert nz._trapz_window([0.1, 0.2, 0.3], [1.0, 2.0, 1.0]) == pytest.approx(0.4)
    assert nz._trapz_window([0.3, 0.1, 0.2], [1.0, 1.0, 2.0]) == pytest.approx(0.4)


def test_jitter_at_corner_refuses_another_corners_parameters():
    # the parameters file and the environment must be of one corner (checked before any run)
    with pytest.raises(SimError, match="corner"):
        nz.jitter_at_corner({"SIGNOFF_CORNER": "ff_cold"}, {"corner": "tt"}, "/nonexistent")
    with pytest.raises(SimError, match="corner"):
        nz.jitter_at_corner({"SIGNOFF_CORNER": "ff_cold"}, {}, "/nonexistent")


def test_pfd_deck_ends_after_the_second_edges_pulses(tmp_path):
    """The PFD's run holds its two reference edges (2 and 14.5 ns) and the second's both-on
    pulses (about 0.5 ns), and no third edge (27 ns): pfd_on_time reads the second's."""
    import re
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt tv_pfdcp vdd vss ref fb win en ib_cp ib_op vctl\n.ends\n"
                     ".subckt tv_bias vdd vss en ib_cp ib_op\n.ends\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(cells),
           "SIGNOFF_VDD": "1.8"}
    deck = nz.pfd_deck(env, 0.85)
    tstop = float(re.search(r"^tran 1p (\S+)n 0 2p$", deck, re.MULTILINE).group(1)) * 1e-9
    edges = [float(x) * 1e-9 for x in re.search(r"^Vr rs 0 pulse\(0 \{vdd\} (\S+)n \S+ \S+ \S+ "
                                                r"(\S+)n\)", deck, re.MULTILINE).groups()]
    second = edges[0] + edges[1]
    assert second + 1.0e-9 < tstop < edges[0] + 2 * edges[1]


def test_kick_runs_step_at_200_a_cycle(tmp_path, monkeypatch):
    """The kick transients give the ISF behind the jitter figure: their largest time step is
    T / 200 (the design notes' rule for jitter figures), trapezoidal; a run that fails stops
    the estimate."""
    import re
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        raise SimError("no ngspice in this test")

    monkeypatch.setattr(nz.spice, "run", fake_run)
    monkeypatch.setattr(nz, "ring_core", lambda env, band, vctl, **kw: "* ring\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "c"),
           "SIGNOFF_VDD": "1.8"}
    with pytest.raises(SimError):
        nz.kick_run(env, 11, 0.85, T, nz.KICK_Q, tmp_path)
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", decks[0], re.MULTILINE)
    assert float(tran.group(3)) == pytest.approx(T / 200)
    assert ".options method=trap" in decks[0]

"""Known-answer tests of the line bench's measurements (periods, crossings, band overlap)."""
import math
import re

import numpy as np
import pytest

from benches import line as lb


def _sine(period, n_periods=20, phase=0.3, amp=0.9, offset=0.9, seed=1):
    # irregular time steps (as a variable-step simulator gives), about 60 a period
    rng = np.random.default_rng(seed)
    dt = period / 60 * rng.uniform(0.5, 1.5, size=int(n_periods * 60 * 1.2))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    t = t[t <= n_periods * period]
    return t, offset + amp * np.sin(2 * math.pi * t / period + phase)


def test_mean_period_of_a_sine():
    period = 1.5625e-9
    t, v = _sine(period)
    got = lb.mean_period(t, v, 0.9, skip=3, count=10)
    assert got == pytest.approx(period, rel=2e-3)


def test_mean_period_counts_rising_edges_only():
    # a factor of 2 (both edges counted) or a wrong level must show
    period = 2.5e-9
    t, v = _sine(period, n_periods=16)
    assert lb.mean_period(t, v, 0.9) == pytest.approx(period, rel=2e-3)
    assert lb.mean_period(t, v, 1.2) == pytest.approx(period, rel=2e-3)


def test_crossings_interpolate_and_tell_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert lb.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert lb.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


def test_mean_period_too_few_cycles_raises():
    t, v = _sine(1e-9, n_periods=8)
    with pytest.raises(ValueError):
        lb.mean_period(t, v, 0.9, skip=3, count=10)


@pytest.mark.parametrize("t, v", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        lb.mean_period(t, v, 0.5, skip=0, count=1)


def test_flat_waveform_has_no_period():
    t = np.linspace(0, 1e-8, 500)
    with pytest.raises(ValueError):
        lb.mean_period(t, np.full_like(t, 1.8), 0.9)


def test_band_overlap_known_answer_both_orders():
    slow, fast = (400e6, 600e6), (500e6, 800e6)        # spans 200 and 300 MHz, 100 MHz common
    assert lb.band_overlap_pct(slow, fast) == pytest.approx(50.0)
    assert lb.band_overlap_pct(fast, slow) == pytest.approx(50.0)


def test_band_overlap_uses_the_narrower_span():
    # same common part (100 MHz), narrower band first or second
    assert lb.band_overlap_pct((450e6, 600e6), (500e6, 900e6)) == pytest.approx(100 / 150 * 100)
    assert lb.band_overlap_pct((300e6, 600e6), (500e6, 650e6)) == pytest.approx(100 / 150 * 100)


def test_band_gap_is_negative():
    assert lb.band_overlap_pct((400e6, 500e6), (550e6, 700e6)) == pytest.approx(-50.0)


def test_overlap_min_finds_the_worst_pair_first_or_last():
    good = [(100.0, 200.0), (150.0, 250.0), (200.0, 300.0), (250.0, 350.0)]   # 50, 50, 50 %
    worst_first = [(100.0, 200.0), (190.0, 290.0)] + good[2:]                  # 10 % at pair 0
    worst_last = good[:3] + [(290.0, 390.0)]                                   # 10 % at pair 2
    assert lb.overlap_min_pct(good) == (pytest.approx(50.0), 0)
    assert lb.overlap_min_pct(worst_first) == (pytest.approx(10.0), 0)
    assert lb.overlap_min_pct(worst_last) == (pytest.approx(10.0), 2)
    # same bands listed fastest first: same worst value
    assert lb.overlap_min_pct(worst_last[::-1])[0] == pytest.approx(10.0)


@pytest.mark.parametrize("bands", [
    [],
    [(400e6, 600e6)],
    [(400e6, 600e6), (700e6, 650e6)],          # 1.3 V slower than 0.4 V: wrong sense
    [(400e6, 600e6), (float("nan"), 900e6)],
    [(0.0, 600e6), (500e6, 900e6)],
    [(400e6, 600e6), ("x", 900e6)],
])
def test_garbled_bands_raise(bands):
    with pytest.raises(ValueError):
        lb.overlap_min_pct(bands)


def test_ring_deck_sets_band_bits_and_loads():
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}
    deck = lb.ring_deck(env, 5, 0.85, 40e-9)                 # 5 = b3..b0 0101
    bits = dict(re.findall(r"^Vb(\d) bs\d vss \{(\w+)\}", deck, re.MULTILINE))
    assert bits == {"0": "vdd", "1": "0", "2": "vdd", "3": "0"}
    assert "Vctl vctl vss 0.850000" in deck
    assert ".include /h.spice" in deck and ".include /n.spice" in deck
    assert "Xline vdd vss lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line" in deck
    assert "Xmux vdd vss ref fbk win force byp lin ref_pd fb_pd frcb tv_mux" in deck
    with pytest.raises(ValueError):
        lb.ring_deck(env, 16, 0.85, 40e-9)


def _step(t, t0, rising, vdd=1.8, edge=70e-12):
    x = np.clip((t - t0) / edge, 0.0, 1.0)
    return vdd * (x if rising else 1.0 - x)


def test_edge_delay_known_answer_and_sense():
    t = np.linspace(0, 4e-9, 4001)
    a = _step(t, 1.0e-9, True) - _step(t, 2.0e-9, True) + 0.0     # pulse: rises 1 ns, falls 2 ns
    b = _step(t, 1.030e-9, True) - _step(t, 2.045e-9, True)       # 30 ps and 45 ps later
    assert lb.edge_delay(t, a, b, 0.9, True) == pytest.approx(30e-12, abs=0.5e-12)
    assert lb.edge_delay(t, a, b, 0.9, False) == pytest.approx(45e-12, abs=0.5e-12)
    # swapped input and output: the output edge before the input is not taken
    with pytest.raises(ValueError):
        lb.edge_delay(t, b, a, 0.9, True)


def test_edge_delay_inverting_takes_the_other_sense():
    t = np.linspace(0, 4e-9, 4001)
    a = _step(t, 1.0e-9, True) - _step(t, 2.0e-9, True)          # rises 1 ns, falls 2 ns
    b = 1.8 - (_step(t, 1.040e-9, True) - _step(t, 2.025e-9, True))   # falls 40 ps, rises 25 ps later
    assert lb.edge_delay(t, a, b, 0.9, True, inverting=True) == pytest.approx(40e-12, abs=0.5e-12)
    assert lb.edge_delay(t, a, b, 0.9, False, inverting=True) == pytest.approx(25e-12, abs=0.5e-12)
    # the same sense on an inverted output takes the wrong edge: a rise of b after a's rise is
    # its second edge, 1.025 ns later
    assert lb.edge_delay(t, a, b, 0.9, True) == pytest.approx(1.025e-9, abs=0.5e-12)


def test_edge_delay_missing_edge_raises():
    t = np.linspace(0, 4e-9, 401)
    flat = np.zeros_like(t)
    a = _step(t, 1e-9, True)
    with pytest.raises(ValueError):
        lb.edge_delay(t, flat, a, 0.9, True)
    with pytest.raises(ValueError):
        lb.edge_delay(t, a, flat, 0.9, True)


def test_period_window_brackets_count_periods():
    period = 1.25e-9
    t, v = _sine(period, n_periods=20, phase=-0.3)
    t0, t1 = lb.period_window(t, v, 0.9, skip=3, count=10)
    # rising crossings of the offset at (k + 0.3 / 2 pi) * period, k = 0, 1, ...
    first = 0.3 / (2 * math.pi) * period
    assert t0 == pytest.approx(first + 3 * period, abs=period * 2e-3)
    assert t1 == pytest.approx(first + 13 * period, abs=period * 2e-3)


def test_rerun_length_known_answer():
    # crossings from 2.3 ns every 4.5 ns (a slow ring): 2.3 + 9 x 4.5 = 42.8 -> 43 ns, 22.5 ps
    c = 2.3e-9 + 4.5e-9 * np.arange(5)
    tstop, tmax = lb.rerun_length(c)
    assert tstop == pytest.approx(43e-9) and tmax == pytest.approx(22.5e-12)
    # a fast ring keeps the first runs' step; the stop time covers crossing SKIP + NPER
    c = 0.5e-9 + 1.0e-9 * np.arange(4)
    tstop, tmax = lb.rerun_length(c)
    assert tmax == lb.TMAX and tstop == pytest.approx(10e-9)
    assert tstop > c[0] + (lb.SKIP + lb.NPER) * 1.0e-9


@pytest.mark.parametrize("c", [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9], [1e-9, float("nan"), 3e-9], []])
def test_rerun_length_garbled_crossings_raise(c):
    with pytest.raises(ValueError):
        lb.rerun_length(c)


def test_ring_commands_set_the_points_band_and_vctl():
    env = {"SIGNOFF_HEADER": "/h", "SIGNOFF_NETLIST": "/n", "SIGNOFF_VDD": "1.71"}
    cmd = lb.ring_commands(env, 5, 0.4, 25e-9, 8e-12, "/x/ring.txt").splitlines()
    assert cmd[:4] == ["alter vb0 1.71", "alter vb1 0.0", "alter vb2 1.71", "alter vb3 0.0"]
    assert "alter vctl 0.400000" in cmd and "tran 8e-12 2.5e-08 0 8e-12" in cmd
    assert cmd[-1] == "wrdata /x/ring.txt v(fbk) i(Vdd)"
    # the deck of a point is the circuit with its analysis, the circuit the pipe's deck
    deck = lb.ring_deck(env, 5, 0.4, 25e-9)
    assert deck.startswith(lb.ring_circuit(env, 5, 0.4)[:-len(".end\n")])
    assert ".control" not in lb.ring_circuit(env, 5, 0.4)
    with pytest.raises(ValueError):
        lb.ring_commands(env, 16, 0.4, 25e-9, 8e-12, "/x/ring.txt")


def test_probe_plan_known_answers():
    # a 4.5 ns ring from 2.3 ns: crossing 8 at 38.3 ns, far past 25: straight to the rerun,
    # as rerun_length has it from these crossings
    c = 2.3e-9 + 4.5e-9 * np.arange(5)
    assert lb.probe_plan(c) == ("rerun", lb.rerun_length(c))
    # a 2.0 ns ring from 1 ns: crossing 8 at 17 ns: the first run to 19 ns
    c = 1e-9 + 2.0e-9 * np.arange(12)
    what, tstop = lb.probe_plan(c)
    assert what == "first" and tstop == pytest.approx(19e-9)
    # crossing 8 within the guard of 25 ns either side: the full first run
    c = 1e-9 + 2.96e-9 * np.arange(9)           # crossing 8 at 24.68 ns
    assert lb.probe_plan(c) == ("full", None)
    c = 1e-9 + 3.05e-9 * np.arange(8)           # crossing 8 would come at 25.4 ns
    assert lb.probe_plan(c) == ("full", None)
    # too few crossings to tell: the full first run
    assert lb.probe_plan([3e-9, 9e-9]) == ("full", None)


@pytest.mark.parametrize("c", [[1e-9, 3e-9, 2e-9], [1e-9, float("nan"), 3e-9, 4e-9]])
def test_probe_plan_garbled_crossings_raise(c):
    with pytest.raises(ValueError):
        lb.probe_plan(c)

"""Known-answer tests of the modes bench's measurements (benches/modes.py, benches/lockwin.py).

Each test builds edge times with a known answer: tight enough to catch a factor of 2, a swapped
edge or a swapped sign; where a function picks a worst, unequal values in both orders; and a
missing or garbled input, which must fail.
"""
import numpy as np
import pytest

from benches import lockwin, modes
from benches.measure import MeasureError

T = 1.5625e-9          # the locked output period at 640 MHz


# ---- half-periods ------------------------------------------------------------------------------

def test_half_periods_known_answer():
    r = np.array([0.0, 1.0, 2.0]) * T
    f = np.array([0.4, 1.4]) * T
    hp = modes.half_periods(r, f)
    assert hp == pytest.approx(np.array([0.4, 0.6, 0.4, 0.6]) * T, rel=1e-12)


def test_narrowest_half_period_both_orders():
    # a narrow high half (0.3 T) in one record, a narrow low half (0.35 T) in the other
    r = np.array([0.0, 1.0, 2.0, 3.0]) * T
    f_high = np.array([0.5, 1.3, 2.5]) * T       # high 0.5, 0.3, 0.5
    f_low = np.array([0.5, 1.65, 2.5]) * T       # low 0.5, 0.35, 0.5
    share, at = modes.narrowest_half_period(r, f_high, T)
    assert share == pytest.approx(0.3, abs=1e-9) and at == pytest.approx(1.0 * T)
    share, at = modes.narrowest_half_period(r, f_low, T)
    assert share == pytest.approx(0.35, abs=1e-9) and at == pytest.approx(1.65 * T)
    # the same narrow half placed first, then last
    share, _ = modes.narrowest_half_period(r, np.array([0.2, 1.5, 2.5]) * T, T)
    assert share == pytest.approx(0.2, abs=1e-9)
    share, _ = modes.narrowest_half_period(r, np.array([0.5, 1.5, 2.8]) * T, T)
    assert share == pytest.approx(0.2, abs=1e-9)


def test_narrowest_half_period_scales_with_period():
    r = np.array([0.0, 1.0, 2.0]) * T
    f = np.array([0.45, 1.45]) * T
    assert modes.narrowest_half_period(r, f, T)[0] == pytest.approx(0.45)
    assert modes.narrowest_half_period(r, f, 2 * T)[0] == pytest.approx(0.225)


def test_half_periods_long_bypass_half_counts_as_long():
    # a bypass stretch: half-periods of the reference (4 T) between ring halves of 0.5 T
    r = np.array([0.0, 1.0, 9.0]) * T
    f = np.array([0.5, 5.0]) * T
    assert modes.narrowest_half_period(r, f, T)[0] == pytest.approx(0.5)


def test_half_periods_reject_bad_input():
    with pytest.raises(MeasureError):
        modes.half_periods(np.array([0.0, 0.5]) * T, np.array([1.0]) * T)   # two rises in a row
    with pytest.raises(MeasureError):
        modes.half_periods(None, np.array([1.0]))
    with pytest.raises(MeasureError):
        modes.half_periods(np.array([0.0, np.nan]), np.array([0.5]))
    with pytest.raises(MeasureError):
        modes.half_periods("garbled", np.array([0.5]))
    with pytest.raises(MeasureError):
        modes.narrowest_half_period(np.array([0.0, 1.0]), np.array([0.5]), 0.0)


# ---- the first window after a restart ------------------------------------------------------------

def test_first_window_holds_the_eighth_edge():
    fbk = np.arange(1, 20) * T                # rising edges 1 T, 2 T, ... after a release at 0
    assert modes.first_window_holds(0.0, fbk, [7.7 * T], [8.3 * T]) == (True, pytest.approx(8 * T))
    # around the 7th or the 9th edge: a miss (an off-by-one count must not pass)
    assert modes.first_window_holds(0.0, fbk, [6.7 * T], [7.3 * T])[0] is False
    assert modes.first_window_holds(0.0, fbk, [8.7 * T], [9.3 * T])[0] is False
    # opening after the edge, or closing before it
    assert modes.first_window_holds(0.0, fbk, [8.05 * T], [8.3 * T])[0] is False
    assert modes.first_window_holds(0.0, fbk, [7.7 * T], [7.95 * T])[0] is False
    # only the first window after the release counts; an earlier one is ignored
    assert modes.first_window_holds(0.5 * T, fbk + 0.5 * T, [0.2 * T, 8.2 * T],
                                    [0.4 * T, 8.8 * T])[0] is True


def test_first_window_holds_rejects_short_records():
    with pytest.raises(MeasureError):
        modes.first_window_holds(0.0, np.arange(1, 6) * T, [7.7 * T], [8.3 * T])
    with pytest.raises(MeasureError):
        modes.first_window_holds(10 * T, np.arange(1, 30) * T, [7.7 * T], [8.3 * T])
    with pytest.raises(MeasureError):
        modes.first_window_holds(None, np.arange(1, 30) * T, [7.7 * T], [8.3 * T])


# ---- the lock window: errors per window ----------------------------------------------------------

def test_armed_errors_signs_and_values():
    fbk = np.arange(0, 20) * T
    win_r, win_f = np.array([7.7, 15.7]) * T, np.array([8.3, 16.3]) * T
    ref = np.array([7.9, 16.2]) * T            # 0.1 T early, then 0.2 T late
    t_f, e, t_close = lockwin.armed_errors(win_r, win_f, fbk, ref, T)
    assert t_f == pytest.approx(np.array([8.0, 16.0]) * T)
    assert e == pytest.approx(np.array([-0.1, 0.2]) * T, abs=1e-15)
    assert t_close == pytest.approx(win_f)


def test_armed_errors_no_reference_near_is_nan():
    fbk = np.arange(0, 40) * T
    t_f, e, _ = lockwin.armed_errors([7.7 * T, 15.7 * T], [8.3 * T, 16.3 * T], fbk, [8.0 * T], T)
    assert e[0] == pytest.approx(0.0, abs=1e-15) and np.isnan(e[1])
    _, e, _ = lockwin.armed_errors([7.7 * T], [8.3 * T], fbk, [], T)
    assert np.isnan(e[0])


def test_armed_errors_reject_bad_windows():
    fbk = np.arange(0, 20) * T
    with pytest.raises(MeasureError):           # a window holding two fbk edges
        lockwin.armed_errors([7.5 * T], [9.2 * T], fbk, [8 * T], T)
    # a runt window holding no fbk edge: NaN, for the bench to count
    t_f, e, _ = lockwin.armed_errors([7.7 * T, 8.45 * T], [8.3 * T, 8.55 * T], fbk, [8 * T], T)
    assert t_f[0] == pytest.approx(8 * T) and np.isnan(t_f[1]) and np.isnan(e[1])
    with pytest.raises(MeasureError):
        lockwin.armed_errors([7.7 * T], [8.3 * T], None, [8 * T], T)
    with pytest.raises(MeasureError):
        lockwin.armed_errors([7.7 * T], [8.3 * T], fbk, [8 * T], -T)


def test_levels_at():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    assert list(lockwin.levels_at(t, v, [0.5, 2.5], 1.8)) == [False, True]
    with pytest.raises(MeasureError):           # half-way up the edge: no level
        lockwin.levels_at(t, v, [1.5], 1.8)
    with pytest.raises(MeasureError):           # outside the record
        lockwin.levels_at(t, v, [3.5], 1.8)
    with pytest.raises(MeasureError):
        lockwin.levels_at(t, v[:3], [0.5], 1.8)


# ---- the lock window: wrong flags and the tolerance ------------------------------------------------

def test_wrong_flags_known_answer():
    e = np.array([0.0, -0.2, 0.2, 0.05, np.nan]) * T
    early = np.array([False, True, False, False, True])
    late = np.array([False, False, True, True, True])
    assert lockwin.wrong_flags(e, early, late, 20e-12, 0.12 * T) == (0, 3)
    # early and late swapped: the two flagged cycles are wrong
    assert lockwin.wrong_flags(e, late, early, 20e-12, 0.12 * T) == (2, 3)
    # a clean cycle flagged, and an early cycle with both flags
    assert lockwin.wrong_flags(e, early | np.array([True, False, False, False, False]), late,
                               20e-12, 0.12 * T) == (1, 3)
    assert lockwin.wrong_flags(e, early, late | np.array([False, True, False, False, False]),
                               20e-12, 0.12 * T) == (1, 3)
    # a missed flag
    assert lockwin.wrong_flags(e, np.zeros(5, bool), late, 20e-12, 0.12 * T) == (1, 3)


def test_wrong_flags_reject_bad_input():
    e = np.array([0.05, 0.06]) * T
    with pytest.raises(MeasureError):           # nothing judged
        lockwin.wrong_flags(e, np.zeros(2, bool), np.zeros(2, bool), 20e-12, 0.12 * T)
    with pytest.raises(MeasureError):
        lockwin.wrong_flags(np.array([0.0]), np.array([0.0]), np.array([False]), 20e-12, 0.12 * T)
    with pytest.raises(MeasureError):
        lockwin.wrong_flags(np.array([0.0]), np.array([False]), np.array([False]), 0.2 * T, 0.1 * T)
    with pytest.raises(MeasureError):
        lockwin.wrong_flags(np.array([]), np.array([], bool), np.array([], bool), 20e-12, 0.12 * T)


def test_tolerance_known_answer_both_sides():
    e = np.array([-0.02, -0.04, -0.06, -0.08, 0.02, 0.04, 0.06, 0.08]) * T
    early = np.array([False, False, True, True, False, False, False, False])
    late = np.array([False, False, False, False, False, True, True, True])
    tol, width = lockwin.tolerance(e, early, "early")
    assert tol == pytest.approx(0.05 * T) and width == pytest.approx(0.02 * T)
    tol, width = lockwin.tolerance(e, late, "late")
    assert tol == pytest.approx(0.03 * T) and width == pytest.approx(0.02 * T)
    # the cycles in the other order give the same answer
    tol, _ = lockwin.tolerance(e[::-1], early[::-1], "early")
    assert tol == pytest.approx(0.05 * T)


def test_tolerance_rejects_non_monotonic_and_one_sided():
    e = np.array([-0.02, -0.04, -0.06, -0.08]) * T
    with pytest.raises(MeasureError):
        lockwin.tolerance(e, np.array([False, True, False, True]), "early")
    with pytest.raises(MeasureError):
        lockwin.tolerance(e, np.ones(4, bool), "early")
    with pytest.raises(MeasureError):
        lockwin.tolerance(e, np.zeros(4, bool), "early")
    with pytest.raises(MeasureError):           # no late cycles at all
        lockwin.tolerance(e, np.array([False, False, True, True]), "late")
    with pytest.raises(MeasureError):
        lockwin.tolerance(e, np.array([False, False, True, True]), "sideways")
    with pytest.raises(MeasureError):
        lockwin.tolerance(np.array([np.nan, -0.05]), np.array([False, True]), "early")


# ---- the bench's sources -----------------------------------------------------------------------

def test_reference_changes_and_stuck():
    r = [2e-9, 14.5e-9, 27e-9]
    ch = modes.ref_changes(r)
    assert ch == [(2e-9, 1), (2e-9 + modes.T_REF / 2, 0), (14.5e-9, 1),
                  (14.5e-9 + modes.T_REF / 2, 0), (27e-9, 1), (27e-9 + modes.T_REF / 2, 0)]
    assert modes.ref_changes(r, stuck_high_at=1)[-1] == (14.5e-9, 1)
    assert len(modes.ref_changes(r, stuck_high_at=1)) == 3
    assert modes.ref_changes(r, stuck_low_after=1)[-1] == (14.5e-9 + modes.T_REF / 2, 0)
    assert modes.ref_changes(r, falls={0: 9e-9})[1] == (9e-9, 0)


def test_pwl_ramps():
    text = modes.pwl([(1e-9, 1), (3e-9, 0)])
    assert text == "pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)"
    assert modes.pwl([], initial=1) == "pwl(0 {vdd})"


def test_deck_time_step():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    r = [modes.T0, modes.T0 + modes.T_REF]
    text = modes.deck(env, 11, 0.86, r, {}, 1.6e-8)
    assert ".tran 5p 16n 0 7.8125p" in text                  # 200 steps a cycle
    text = modes.deck(env, 11, 0.86, r, {}, 9.5e-9, tmax=modes.TMAX_BAND)
    assert ".tran 5p 9.5n 0 31.25p" in text                  # the band search's: 50 a cycle
    assert modes.T_OUT / modes.TMAX == pytest.approx(200)
    assert modes.T_OUT / modes.TMAX_BAND == pytest.approx(50)


def test_tap_code():
    assert modes.tap_code(0.222 * 1.8, 1.8) == 0
    assert modes.tap_code((0.222 + 0.00794 * 31) * 1.8, 1.8) == 31
    assert modes.tap_code((0.222 + 0.00794 * 31) * 1.71, 1.71) == 31
    assert modes.tap_code(2.0, 1.8) == 63


# ---- vctl while the ladder is on -----------------------------------------------------------------

def test_vctl_excursion_known_answer_both_signs():
    t = np.linspace(0.0, 100e-9, 1001)
    base = 0.86 - 2.7e-3 * (t > 30e-9) * (1 - np.exp(-(t - 30e-9) / 23e-9))   # to the tap
    kick = 32e-3 * (t > 26e-9) * np.exp(-np.clip(t - 26e-9, 0, None) / 20e-9)
    peak = 32e-3 * np.exp(-0.1 / 20)             # the first sample after 26 ns, at 26.1 ns
    dv, t_x = modes.vctl_excursion(t, base + kick, 20e-9, 80e-9)
    assert dv == pytest.approx(peak, rel=1e-6) and t_x == pytest.approx(26.1e-9, abs=1e-12)
    dv, _ = modes.vctl_excursion(t, base - kick, 20e-9, 80e-9)
    assert dv == pytest.approx(-peak, rel=1e-6)
    # quantisation alone: vctl goes to the tap, the end of the window is the largest move
    dv, t_x = modes.vctl_excursion(t, base, 20e-9, 80e-9)
    assert dv == pytest.approx(-2.7e-3 * (1 - np.exp(-50 / 23)), rel=1e-3)
    assert t_x == pytest.approx(80e-9)
    # measured from v(t_on), not from the record's start
    dv, _ = modes.vctl_excursion(t, base + 0.1, 20e-9, 80e-9)
    assert dv == pytest.approx(-2.7e-3 * (1 - np.exp(-50 / 23)), rel=1e-3)


def test_vctl_excursion_rejects_bad_input():
    t = np.linspace(0.0, 100e-9, 101)
    v = np.full(t.size, 0.86)
    for args in ((t, v, 50e-9, 50e-9), (t, v, 60e-9, 50e-9), (t, v, -1e-9, 50e-9),
                 (t, v, 10e-9, 101e-9), (t, v[:-1], 10e-9, 50e-9), (t[::-1], v, 10e-9, 50e-9),
                 (t, np.where(t > 40e-9, np.nan, v), 10e-9, 50e-9), (t, "vctl", 10e-9, 50e-9),
                 (t, v, None, 50e-9)):
        with pytest.raises(MeasureError):
            modes.vctl_excursion(*args)


def test_holdover_case_holds_the_ladder_past_its_enable_delay():
    r, c, tstop, meta = modes.case_holdover()
    (t_on, up), (t_off, down) = c["vc_en"][1]
    assert (up, down) == (1, 0)
    assert t_off - t_on == pytest.approx((modes.HOLD_PERIODS + 0.25) * modes.T_REF)
    assert t_off - t_on > 60e-9                    # 33 ns to the gate's closing at ss_hot, then tau
    # the exit: the ladder off before the align request, the request's reference edge early
    k = meta["exit_check"]
    assert r[k] > t_off and meta["release"] == k + 1
    assert r[k] - (modes.T0 + k * modes.T_REF) == pytest.approx(-0.1 * modes.T_OUT)
    assert r[k - 1] == pytest.approx(modes.T0 + (k - 1) * modes.T_REF)
    assert c["force"][1] == [(r[k] + modes.CLK_Q, 1), (r[k + 1] + modes.CLK_Q, 0)]
    assert tstop == pytest.approx(r[k + 2] + 0.4 * modes.T_REF)
    # one period of holdover gives the former case
    r1, c1, _, m1 = modes.case_holdover(n=1)
    assert m1["exit_check"] == 4 and m1["release"] == 5
    assert c1["vc_en"][1][1][0] == pytest.approx(r1[3] + 0.75 * modes.T_REF)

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


def test_first_window_holds_the_sixteenth_edge_after_a_late_inj_en():
    # the bypass cases' align: inj_en comes after the divider's retiming, so the first window
    # surrounds fbk's 16th rising edge after the release; around the 8th it is a miss
    fbk = np.arange(1, 30) * T
    assert modes.first_window_holds(0.0, fbk, [15.7 * T], [16.3 * T], 16) == (
        True, pytest.approx(16 * T))
    assert modes.first_window_holds(0.0, fbk, [7.7 * T], [8.3 * T], 16)[0] is False
    assert modes.first_window_holds(0.0, fbk, [15.7 * T], [16.3 * T], 8)[0] is False
    with pytest.raises(MeasureError):
        modes.first_window_holds(0.0, fbk[:12], [15.7 * T], [16.3 * T], 16)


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
    # trapezoidal integration (the repeat at reltol 1e-4 rewrites this line), the operating
    # point's iteration limit
    assert ".options method=trap\n" in text and ".options itl1=1000\n" in text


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
    part = meta["parts"]["holdover"]
    assert meta["ladder"] is True
    (t_on, up), (t_off, down) = c["vc_en"][1]
    assert (up, down) == (1, 0)
    assert t_off - t_on == pytest.approx((modes.HOLD_PERIODS + 0.25) * modes.T_REF)
    assert t_off - t_on > 60e-9                    # 33 ns to the gate's closing at ss_hot, then tau
    # the exit: the ladder off before the align request, the request's reference edge early
    k = part["exit_check"]
    assert r[k] > t_off and part["release"] == k + 1
    assert r[k] - (modes.T0 + k * modes.T_REF) == pytest.approx(-0.1 * modes.T_OUT)
    assert r[k - 1] == pytest.approx(modes.T0 + (k - 1) * modes.T_REF)
    assert c["force"][1] == [(r[k] + modes.CLK_Q, 1), (r[k + 1] + modes.CLK_Q, 0)]
    # the run ends TAIL after the locked window's reference edge, its span the whole run
    assert tstop == pytest.approx(r[k + 2] + modes.TAIL * modes.T_REF)
    assert part["span"] == (0.0, tstop)
    # one period of holdover gives the former case
    r1, c1, _, m1 = modes.case_holdover(n=1)
    assert m1["parts"]["holdover"]["exit_check"] == 4 and m1["parts"]["holdover"]["release"] == 5
    assert c1["vc_en"][1][1][0] == pytest.approx(r1[3] + 0.75 * modes.T_REF)


def test_tail_covers_the_last_window_and_its_half_periods():
    # the window closes about 0.33 T after its edge; the narrowest half-period after the
    # injection ends 0.91 ns after it, the next 1.72 ns after it (holdover, tt)
    assert modes.TAIL * modes.T_REF > 1.72e-9 + 0.33 * modes.T_OUT
    r, _, tstop, _ = modes.case_bypass()
    assert tstop == pytest.approx(r[6] + modes.TAIL * modes.T_REF)


# ---- the chained runs ------------------------------------------------------------------------------

def test_align_chain_meets_the_ring_at_each_phase():
    phases = (0, 40, 90)
    r, c, tstop, meta = modes.case_align_stuck_high(phases)
    parts, falls = meta["parts"], meta["falls"]
    assert meta["stuck"] == "high" and "ladder" not in meta
    assert list(parts) == ["align_00", "align_40", "align_90", "stuck_high"]
    force, inj = c["force"], c["inj_en"]
    assert force[0] == 0 and inj[0] == 0
    for k, pct in enumerate(phases):
        p = parts["align_%02d" % pct]
        b, d = p["release"] - 1, pct / 100.0 * modes.T_OUT
        assert b == 2 * k
        # the reference's fall after the base edge, and the release, come d late on its grid
        assert falls[b] == pytest.approx(r[b] + modes.T_REF / 2 + d)
        assert r[b + 1] == pytest.approx(r[b] + modes.T_REF + d)
        assert r[b + 2] == pytest.approx(r[b + 1] + modes.T_REF)
        # the request over one reference period, injection off over it
        assert force[1][2 * k] == (r[b] + modes.CLK_Q, 1)
        assert force[1][2 * k + 1] == (r[b + 1] + modes.CLK_Q, 0)
        assert (r[b + 1] + modes.CLK_Q, 1) in inj[1]
        if k:
            assert (r[b] + modes.CLK_Q, 0) in inj[1]
        # the part's stretch holds the fall that sets the flop, the release and the first
        # window; the request before it has no effect until that fall
        a, e = p["span"]
        assert r[b] + modes.CLK_Q < falls[b] and a < falls[b] < r[b + 1] < r[b + 2] < e
    # the first align is the former run of its own: the restart at T0, the first fall T/2 later
    assert r[0] == modes.T0 and falls[0] == pytest.approx(modes.T0 + modes.T_REF / 2)
    assert parts["align_00"]["span"][0] == 0.0
    # the spans tile the run; stuck high after two locked windows, 2.45 periods to the end
    spans = [p["span"] for p in parts.values()]
    assert all(x[1] == y[0] for x, y in zip(spans[:-1], spans[1:])) and spans[-1][1] == tstop
    s = parts["stuck_high"]
    assert s["stop"] == len(r) - 1 == 2 * len(phases) + 2
    assert r[-1] - r[-3] == pytest.approx(2 * modes.T_REF)
    assert tstop == pytest.approx(r[-1] + 2.45 * modes.T_REF)
    assert modes.stuck_times(r, s) == (r[-1], r[-1])
    # the reference's sources: it rises at the stop and stays high
    ch = modes.ref_changes(r, stuck_high_at=s["stop"], falls=falls)
    assert ch[-1] == (r[-1], 1) and ch[-2][1] == 0


def test_tolerance_align_and_stuck_low_chain():
    r, c, tstop, meta = modes.case_tol_stuck_low(tol_steps=((0.02, 0.04),), phases=(90,))
    parts, falls = meta["parts"], meta["falls"]
    assert meta["stuck"] == "low"
    assert list(parts) == ["tol_0", "align_90", "stuck_low"]
    ph = [(x - modes.T0 - k * modes.T_REF) / modes.T_OUT for k, x in enumerate(r)]
    # tol: the restart and one window on the grid, then -0.02 0 -0.04 0; the align's release and
    # the two windows after it 0.9 T late on the grid
    assert ph == pytest.approx([0, 0, -0.02, 0, -0.04, 0, 0.9, 0.9, 0.9], abs=1e-12)
    assert parts["tol_0"] == {"span": (0.0, r[5] + modes.T_REF / 4), "flags": True}
    # the align from the sweep's last window: injection on before it, off over the request
    assert c["inj_en"] == (1, [(r[5] + modes.CLK_Q, 0), (r[6] + modes.CLK_Q, 1)])
    assert c["force"] == (0, [(r[5] + modes.CLK_Q, 1), (r[6] + modes.CLK_Q, 0)])
    assert falls == {5: pytest.approx(r[5] + modes.T_REF / 2 + 0.9 * modes.T_OUT)}
    assert parts["align_90"] == {"span": (r[5] + modes.T_REF / 4, r[7] + modes.T_REF / 4),
                                 "release": 6}
    s = parts["stuck_low"]
    assert s["stop"] == 8 and tstop == pytest.approx(r[8] + 3.45 * modes.T_REF)
    assert s["span"] == (r[7] + modes.T_REF / 4, tstop)
    # counted from the rise it misses; its last edge the last fall
    assert modes.stuck_times(r, s) == (pytest.approx(r[8] + modes.T_REF),
                                       pytest.approx(r[8] + modes.T_REF / 2))
    ch = modes.ref_changes(r, stuck_low_after=s["stop"], falls=falls)
    assert ch[-1] == (r[8] + modes.T_REF / 2, 0)
    assert (falls[5], 0) in ch
    # two sweeps: each its own stretch, the second from one period on the grid
    r, _, _, meta = modes.case_tol_stuck_low(tol_steps=((0.02,), (0.04,)), phases=(90,))
    ph = [(x - modes.T0 - k * modes.T_REF) / modes.T_OUT for k, x in enumerate(r)]
    assert ph[:6] == pytest.approx([0, 0, -0.02, 0, 0, -0.04], abs=1e-12)
    assert meta["parts"]["tol_0"]["span"] == (0.0, r[4] - modes.T_REF / 2)
    assert meta["parts"]["tol_1"]["span"] == (r[4] - modes.T_REF / 2, r[6] + modes.T_REF / 4)
    # the bench's own: the former tolerance run's 10 periods, an align, one more
    r, _, _, meta = modes.case_tol_stuck_low()
    assert len(r) == 2 + 2 * len(modes.TOL_STEPS[0]) + 2 + 1
    # every align phase once over the two runs
    both = list(modes.case_align_stuck_high()[3]["parts"]) + list(meta["parts"])
    assert sorted(n for n in both if n.startswith("align_")) == sorted(
        "align_%02d" % p for p in modes.ALIGN_PHASES)


def test_flags_run_alone():
    r, c, tstop, meta = modes.case_flags((0, -0.15, 0))
    assert c == {"inj_en": (1, [])} and "stuck" not in meta
    assert meta["parts"] == {"flags": {"span": (0.0, tstop), "flags": True}}
    assert r == pytest.approx([modes.T0, modes.T0 + modes.T_REF - 0.15 * modes.T_OUT,
                               modes.T0 + 2 * modes.T_REF])
    assert tstop == pytest.approx(r[-1] + 0.45 * modes.T_REF)


def test_narrowest_over_spans_never_across_a_gap():
    T = modes.T_OUT
    # crossings every half period: 0.5 T; in [4 T, 6 T) one high half of 0.3 T
    r = np.arange(0, 12) * T
    f = r + 0.5 * T
    f[4] = 4.3 * T
    share, at = modes.narrowest_over(r, f, [(0.0, 2.1 * T), (3.9 * T, 6.1 * T)], T)
    assert share == pytest.approx(0.3) and at == pytest.approx(4 * T)
    # the narrow half outside both spans is not read
    share, _ = modes.narrowest_over(r, f, [(0.0, 2.1 * T), (6.9 * T, 9.1 * T)], T)
    assert share == pytest.approx(0.5)
    # the gap (2.1 T .. 6.9 T) is no half-period: a span ending on a rise and the next starting
    # on a rise would be two rises in a row if merged
    share, _ = modes.narrowest_over(r, f, [(0.0, 2.0 * T + 1e-15), (7.0 * T, 9.1 * T)], T)
    assert share == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        modes.narrowest_over(r, f, [], T)


def test_case_spans_add_the_restart():
    assert modes.case_spans({"span": (0.0, 5e-8)}) == [(0.0, 5e-8)]
    assert modes.case_spans({"span": (6e-8, 9e-8)}) == [(0.0, modes.RESTART_END), (6e-8, 9e-8)]
    assert modes.RESTART_END == pytest.approx(modes.T0 + modes.T_REF / 2)


def test_in_span():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    assert list(modes.in_span(x, (2.0, 4.0))) == [2.0, 3.0]
    assert modes.in_span(x, (5.0, 6.0)).size == 0


# ---- the bypass entries as tv_seq drives them -------------------------------------------------------

def test_bypass_from_lock_controls_as_tv_seq_drives_them():
    r, c, tstop, meta = modes.case_bypass_entries(phases=())
    T_REF, Q = modes.T_REF, modes.CLK_Q
    assert meta["ladder"] is True and meta["falls"] == {}
    # the restart and two locked windows, 2 periods of bypass, the check, align, a free period
    # and the locked window: every edge on the grid
    assert r == pytest.approx([modes.T0 + k * T_REF for k in range(9)])
    # on r_2's fall inj_en low, the ladder on and byp high together, no align request
    fall = lambda k: r[k] + T_REF / 2 + Q
    assert c["inj_en"] == (1, [(fall(2), 0), (fall(6), 1)])
    assert c["vc_en"] == (0, [(fall(2), 1), (fall(6), 0)])
    assert c["byp"] == (0, [(fall(2), 1), (fall(4), 0)])
    # align rise to rise r_5 .. r_6, after byp's fall (enter_check), inj_en after its end
    assert c["force"] == (0, [(r[5] + Q, 1), (r[6] + Q, 0)])
    assert c["force"][1][0][0] > c["byp"][1][1][0]
    p = meta["parts"]["bypass_from_lock"]
    # the first window after align's release at r_6 is r_8's: fbk's 16th rising edge
    assert p["release"] == 6 and p["edge"] == 2 * modes.N
    assert p["span"] == (0.0, tstop) and tstop == pytest.approx(r[8] + modes.TAIL * T_REF)


def test_bypass_from_hold_meets_the_ring_at_each_phase():
    r, c, tstop, meta = modes.case_bypass_entries(phases=(25, 75))
    T_REF, T, Q = modes.T_REF, modes.T_OUT, modes.CLK_Q
    parts, falls = meta["parts"], meta["falls"]
    assert list(parts) == ["bypass_from_lock", "bypass_from_hold_25", "bypass_from_hold_75"]
    # each segment: 6 periods from the previous locked window, the grid moved by its phase
    ph = [(x - modes.T0 - k * T_REF) / T for k, x in enumerate(r)]
    assert ph == pytest.approx([0] * 10 + [0.25] * 6 + [1.0] * 5, abs=1e-12)
    assert len(r) == 9 + 2 * 6
    byp, inj, vc, force = c["byp"][1], c["inj_en"][1], c["vc_en"][1], c["force"][1]
    for k, (pct, b) in enumerate(((25, 8), (75, 14))):
        d = pct / 100.0 * T
        e = b + 1
        # holdover on the locked window's fall: inj_en low, the ladder on, byp still low
        assert inj[2 + 2 * k] == (r[b] + T_REF / 2 + Q, 0)
        assert vc[2 + 2 * k] == (r[b] + T_REF / 2 + Q, 1)
        # r_(b+1) on the previous grid (its window armed before the fall), its fall d late
        assert r[e] == pytest.approx(r[b] + T_REF)
        assert falls[e] == pytest.approx(r[e] + T_REF / 2 + d)
        # byp high CLK_Q after that fall, low on the next one (one period of bypass)
        assert byp[2 + 2 * k] == (pytest.approx(falls[e] + Q), 1)
        assert byp[3 + 2 * k] == (pytest.approx(r[e + 1] + T_REF / 2 + Q), 0)
        # align r_(e+2) .. r_(e+3), inj_en high and the ladder off on the next fall
        assert force[2 + 2 * k] == (r[e + 2] + Q, 1)
        assert force[3 + 2 * k] == (r[e + 3] + Q, 0)
        assert inj[3 + 2 * k] == (r[e + 3] + T_REF / 2 + Q, 1)
        assert vc[3 + 2 * k] == (r[e + 3] + T_REF / 2 + Q, 0)
        p = parts["bypass_from_hold_%02d" % pct]
        assert p["release"] == e + 3 and p["edge"] == 2 * modes.N
        # the part's stretch: from the previous one's end to a quarter period after its window
        assert p["span"][1] == pytest.approx(tstop if k else r[e + 5] + T_REF / 4)
        assert p["span"][0] < r[b] + T_REF / 2 < byp[2 + 2 * k][0] < r[e + 5] < p["span"][1]
    # the controls alternate and each source starts at its initial level
    for name, (init, ch) in c.items():
        levels = [lv for _, lv in ch]
        assert levels == [1 - init, init] * (len(levels) // 2), name
        assert all(t2 > t1 for (t1, _), (t2, _) in zip(ch[:-1], ch[1:])), name
    # the spans tile the run; the last ends with it, TAIL after its locked window
    spans = [p["span"] for p in parts.values()]
    assert spans[0][0] == 0.0 and spans[-1][1] == tstop
    assert all(x[1] == y[0] for x, y in zip(spans[:-1], spans[1:]))
    assert tstop == pytest.approx(r[-1] + modes.TAIL * T_REF)
    # the reference's source: the moved fall lands in the changes
    ch = modes.ref_changes(r, falls=falls)
    assert (falls[9], 0) in ch and (falls[15], 0) in ch


def test_bypass_entries_in_the_bench():
    r, _, _, meta = modes.case_bypass_entries()
    names = ["bypass_from_lock"] + ["bypass_from_hold_%02d" % p for p in modes.BYPASS_PHASES]
    assert list(meta["parts"]) == names
    assert len(modes.BYPASS_PHASES) >= 4 and max(modes.BYPASS_PHASES) < 100
    # none is a flags case: every one enters min_half_period_pct
    assert not any(p.get("flags") for p in meta["parts"].values())
    # each phase's delay, and the bypass ahead of it, in order on the run's grid
    ph = [(x - modes.T0 - k * modes.T_REF) / modes.T_OUT for k, x in enumerate(r)]
    assert ph[-1] == pytest.approx(sum(modes.BYPASS_PHASES) / 100.0)

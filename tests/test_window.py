"""Known-answer tests of the window bench's measurements (benches/window.py)."""
import numpy as np
import pytest

from benches import measure
from benches import window as wb

T = 1.5625e-9   # output period, 640 MHz


def _ring(n=20, t0=1e-9):
    """fbk rising edges every T from t0 + T."""
    return t0 + T * np.arange(1, n + 1)


def test_window_fracs_known_answer_and_sign():
    fbk = _ring()
    edge = fbk[7]                                   # the window surrounds fbk's 8th edge
    wr = np.array([edge - 0.35 * T])
    wf = np.array([edge + 0.27 * T])
    o, c = wb.window_fracs(wr, wf, fbk, T)
    assert o[0] == pytest.approx(0.35, abs=1e-9)     # advance before the edge: positive
    assert c[0] == pytest.approx(0.27, abs=1e-9)     # lag after it: positive
    # swapped opening and closing widths give swapped answers (no symmetric mix-up)
    o2, c2 = wb.window_fracs(np.array([edge - 0.27 * T]), np.array([edge + 0.35 * T]), fbk, T)
    assert (o2[0], c2[0]) == (pytest.approx(0.27), pytest.approx(0.35))


def test_window_fracs_period_scales_the_answer():
    fbk = _ring()
    edge = fbk[7]
    o, c = wb.window_fracs([edge - 0.3 * T], [edge + 0.25 * T], fbk, 2 * T)   # a factor of 2
    assert o[0] == pytest.approx(0.15) and c[0] == pytest.approx(0.125)


def test_window_missing_the_edge_fails():
    fbk = _ring()
    edge = fbk[7]
    with pytest.raises(measure.MeasureError):
        wb.window_fracs([edge + 0.1 * T], [edge + 0.3 * T], fbk, T)     # opens after the edge
    with pytest.raises(measure.MeasureError):
        wb.window_fracs([edge - 0.3 * T], [edge + 1.2 * T], fbk, T)     # holds two edges


def test_delays_to_next_known_answer():
    t_in = np.array([1.0e-9, 3.0e-9])
    t_out = np.array([0.5e-9, 1.120e-9, 2.0e-9, 3.095e-9])
    d = wb.delays_to_next(t_in, t_out)
    assert d == pytest.approx([120e-12, 95e-12])


def test_delays_to_next_missing_output_fails():
    with pytest.raises(measure.MeasureError):
        wb.delays_to_next([1e-9, 3e-9], [1.1e-9])
    with pytest.raises(measure.MeasureError):
        wb.delays_to_next([], [1.1e-9])
    with pytest.raises(measure.MeasureError):
        wb.delays_to_next([1e-9, np.nan], [1.1e-9, 4e-9])


def _paths(d_ref=103e-12, d_fbk=100e-12):
    fbk = _ring()
    out = np.sort(np.concatenate([fbk[:7] + d_fbk, [fbk[7] - 2e-12 + d_ref], fbk[8:] + d_fbk]))
    ref = np.array([fbk[7] - 2e-12])                # the reference 2 ps before fbk's 8th edge
    wr = np.array([fbk[7] - 0.35 * T])
    wf = np.array([fbk[7] + 0.27 * T])
    return ref, fbk, out, wr, wf


def test_window_paths_known_answer_both_signs():
    for d_ref, d_fbk in ((103e-12, 100e-12), (100e-12, 103e-12)):
        r, c = wb.window_paths(*_paths(d_ref, d_fbk))
        assert r[0] == pytest.approx(d_ref, abs=1e-15)
        assert c[0] == pytest.approx(d_fbk, abs=1e-15)
        assert (r - c)[0] == pytest.approx(d_ref - d_fbk, abs=1e-15)


def test_window_paths_averages_the_cycles_before_the_window():
    ref, fbk, out, wr, wf = _paths()
    # fbk->out of 90, 100, 110 ps in the three cycles before the window: mean 100 ps
    out = out.copy()
    for k, d in zip((4, 5, 6), (90e-12, 100e-12, 110e-12)):
        out[k] = fbk[k] + d
    _, c = wb.window_paths(ref, fbk, out, wr, wf, nfbk=3)
    assert c[0] == pytest.approx(100e-12, abs=1e-15)


def test_window_paths_fail_without_reference_or_after_close():
    ref, fbk, out, wr, wf = _paths()
    with pytest.raises(measure.MeasureError):
        wb.window_paths(ref + 0.5 * T, fbk, out, wr, wf)          # reference after the close
    with pytest.raises(measure.MeasureError):
        wb.window_paths(ref, fbk, out + 0.4 * T, wr, wf)          # injected edge after the close
    with pytest.raises(measure.MeasureError):
        wb.window_paths(ref, fbk, out, wr, wf, nfbk=30)           # too few cycles before it
    with pytest.raises(measure.MeasureError):
        wb.window_paths(ref, fbk, out, [], wf)


def test_periods_before_known_answer():
    fbk = _ring()
    fbk[3] += 10e-12                                 # inner jitter does not change the mean
    p = wb.periods_before(fbk, [fbk[7] - 0.35 * T], count=5)
    assert p[0] == pytest.approx(T, rel=1e-9)
    p2 = wb.periods_before(2 * fbk, [2 * fbk[7] - 0.35 * T], count=5)
    assert p2[0] == pytest.approx(2 * T, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        wb.periods_before(fbk, [fbk[2]], count=5)


def test_largest_abs_picks_the_worst_in_either_order():
    assert wb.largest_abs([1.0, -2.5, 2.0]) == -2.5
    assert wb.largest_abs([2.0, -2.5, 1.0][::-1]) == -2.5
    assert wb.largest_abs([-1.0, 3.0]) == 3.0
    assert wb.largest_abs([3.0, -1.0]) == 3.0
    with pytest.raises(measure.MeasureError):
        wb.largest_abs([])
    with pytest.raises(measure.MeasureError):
        wb.largest_abs([1.0, float("nan")])


def test_window_deck_wires_the_cells_and_the_reference():
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}
    deck = wb.window_deck(env, 5, 0.85, 80e6, 30e-9, 6e-12)
    assert "Xmux vdd vss ref fbk win force byp lin ref_pd fb_pd frcb tv_mux" in deck
    assert "Xline vdd vss lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line" in deck
    assert "Xdiv vdd vss tap1 tap2 frcb inj_en win div q0 q1 q2 q3 tv_div8" in deck
    assert "Rref refs ref 300" in deck
    assert ".options method=trap" in deck
    # 100 ps edges, 12.5 ns period
    assert "PULSE(0 {vdd} 9.5e-10 1e-10 1e-10 6.15e-09 1.25e-08)" in deck


def test_band_guess_interpolates_the_period():
    # period linear in the code: band 0 at 200 MHz (5 ns), band 15 at 1 GHz (1 ns)
    assert wb.band_guess(200e6, 1e9, 1e9) == 15
    assert wb.band_guess(200e6, 1e9, 200e6) == 0
    assert wb.band_guess(200e6, 1e9, 1 / 3e-9) == 8          # 3 ns: 7.5 rounds to 8
    assert wb.band_guess(200e6, 1e9, 1 / 4.2e-9) == 3         # 4.2 ns: 3.0
    assert wb.band_guess(200e6, 1e9, 100e6) == 0              # clamped
    assert wb.band_guess(200e6, 1e9, 2e9) == 15

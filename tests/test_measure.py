"""Known-answer tests of benches/measure.py: each catches a factor of 2, a swapped edge or sign;
each worst-picker sees unequal values in both orders; bad input must raise."""
from pathlib import Path

import numpy as np
import pytest

from benches import measure as ms
from benches.measure import MeasureError
from benches.spice import SimError, read_wrdata

CASES = Path(__file__).parent / "cases"
F_REF = 80e6
T_REF = 1 / F_REF
N = 8
T_OUT = T_REF / N
PS = 1e-12


# ---- crossings ---------------------------------------------------------------------------------

def test_crossings_interpolate_rise_and_fall():
    t = np.array([0, 1, 2, 3, 4, 5]) * 1e-10
    v = np.array([0.0, 0.6, 1.8, 1.8, 0.3, 0.0])
    rise = ms.crossings(t, v, 0.9, "rise")
    fall = ms.crossings(t, v, 0.9, "fall")
    assert rise == pytest.approx([1.25e-10], abs=1e-16)   # 0.3 of 1.2 V past sample 1
    assert fall == pytest.approx([3.6e-10], abs=1e-16)    # 0.9 of 1.5 V past sample 3
    assert not np.isin(rise, t).any() and not np.isin(fall, t).any()


def test_crossings_alternate_on_a_touching_sample():
    t = np.arange(5) * 1e-10
    v = np.array([0.0, 0.9, 0.0, 1.8, 0.0])               # touches the level at sample 1
    rise = ms.crossings(t, v, 0.9, "rise")
    fall = ms.crossings(t, v, 0.9, "fall")
    assert len(rise) == 2 and len(fall) == 2              # a zero-width pulse, then a pulse
    assert rise[0] == fall[0] == pytest.approx(1e-10, abs=1e-16)
    assert rise[1] > fall[0] and fall[1] > rise[1]


def test_crossings_from_a_wrdata_file():
    t, (v1, v2) = read_wrdata(CASES / "wrdata_clock.txt", 2)
    assert ms.crossings(t, v1, 0.9, "rise") == pytest.approx([2.25e-10], abs=1e-16)
    assert ms.crossings(t, v1, 0.9, "fall") == pytest.approx([5.5e-10], abs=1e-16)
    assert ms.crossings(t, v2, 0.9, "fall") == pytest.approx([2.25e-10], abs=1e-16)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_nan.txt", "no_such_file.txt"])
def test_bad_wrdata_files_raise(name):
    with pytest.raises(SimError):
        read_wrdata(CASES / name, 2)


@pytest.mark.parametrize("t, v, level, edge", [
    (None, [0, 1], 0.5, "rise"),                           # missing
    ([], [], 0.5, "rise"),                                 # empty
    ([0.0], [0.0], 0.5, "rise"),                           # too short
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),              # NaN
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),                   # time not increasing
    ([0, 1, 2], ["0", "x", "1"], 0.5, "rise"),             # garbled
    ([0, 1, 2], [0, 1], 0.5, "rise"),                      # lengths differ
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),                     # unknown edge
    ([0, 1, 2], [0, 0.2, 0], 0.5, "rise"),                 # never crosses
])
def test_crossings_bad_input_raises(t, v, level, edge):
    with pytest.raises(MeasureError):
        ms.crossings(t, v, level, edge)


def test_crossings_at_least_zero_accepts_none():
    assert ms.crossings([0, 1, 2], [0, 0.2, 0], 0.5, "rise", at_least=0).size == 0


# ---- phase error, residual -------------------------------------------------------------------

def _fbk(offsets):
    """fbk rising edges: one per output period, edge k*N shifted by offsets[k]."""
    t = np.arange(len(offsets) * N + N // 2) * T_OUT + 0.3 * T_OUT
    t[:len(offsets) * N] -= 0.3 * T_OUT
    for k, o in enumerate(offsets):
        t[k * N] += o
    return t


def test_pair_errors_sign_and_nearest_edge():
    ref = np.arange(4) * T_REF
    off = np.array([50, -30, 0.4, -0.4]) * PS
    e = ms.pair_errors(ref, _fbk(off), T_OUT)
    assert e == pytest.approx(off, abs=1e-18)             # fbk late -> e > 0 (ring slow, UP)


def test_pair_errors_missing_edge_raises():
    ref = np.arange(4) * T_REF
    fbk = _fbk(np.zeros(4))
    fbk = np.delete(fbk, 2 * N)                            # the ring misses the edge at ref 2
    with pytest.raises(MeasureError, match="reference edge 2"):
        ms.pair_errors(ref, fbk, T_OUT)
    with pytest.raises(MeasureError):                      # a reference before the record
        ms.pair_errors(np.r_[-T_REF, ref], _fbk(np.zeros(4)), T_OUT)
    with pytest.raises(MeasureError):
        ms.pair_errors(ref, [], T_OUT)
    with pytest.raises(MeasureError):
        ms.pair_errors(ref, _fbk(np.zeros(4)), 0.0)


def test_residual_pp_last_ten():
    e = np.r_[[50, -40], np.linspace(-1, 2, 10)] * PS
    assert ms.residual_pp(e) == pytest.approx(3 * PS)
    assert ms.residual_pp(e, last=12) == pytest.approx(90 * PS)
    with pytest.raises(MeasureError):
        ms.residual_pp(e[:9])
    with pytest.raises(MeasureError):
        ms.residual_pp(np.r_[e[:11], np.nan])


# ---- edge count ------------------------------------------------------------------------------

def _edges_with_counts(counts, start=0.2 * T_OUT):
    ref = np.arange(len(counts) + 1) * T_REF
    out = np.concatenate([r + start + np.arange(c) * (T_REF - 2 * start) / max(c - 1, 1)
                          for r, c in zip(ref[:-1], counts)])
    return out, ref


def test_edges_per_ref_counts_each_cycle():
    counts = [8, 8, 9, 8, 7, 8, 8, 8, 8, 8, 8]
    out, ref = _edges_with_counts(counts)
    assert list(ms.edges_per_ref(out, ref)) == counts


def test_edges_per_ref_half_open_and_delay():
    ref = np.arange(3) * T_REF
    out = np.arange(2 * N + 1) * T_OUT                    # edges exactly on the reference edges
    assert list(ms.edges_per_ref(out, ref)) == [8, 8]
    one = np.r_[(np.arange(N) + 0.5) * T_OUT, T_REF, T_REF + (np.arange(1, N) + 0.5) * T_OUT]
    assert list(ms.edges_per_ref(one, ref)) == [8, 8]     # the edge on ref 1 counts in cycle 1
    late = out + 1 * PS
    early = out - 1 * PS
    assert list(ms.edges_per_ref(late, ref)) == [8, 8]
    assert list(ms.edges_per_ref(early, ref)) == [8, 8]
    mixed = out + np.where(np.arange(out.size) == N, 1, -1) * PS
    assert list(ms.edges_per_ref(mixed, ref)) == [7, 9]   # the flip the delay argument avoids
    assert list(ms.edges_per_ref(mixed, ref, delay=T_OUT / 4)) == [8, 8]


@pytest.mark.parametrize("counts, want", [
    ([8, 7] + [8] * 4 + [9] + [8] * 5, (8, 9)),            # the 7 is outside the last 10
    ([8] * 3 + [9] + [8] * 3 + [7] + [8] * 3, (7, 9)),
    ([8] * 3 + [7] + [8] * 3 + [9] + [8] * 3, (7, 9)),
])
def test_edge_count_extremes_both_orders(counts, want):
    assert ms.edge_count_extremes(counts) == want


def test_edges_bad_input_raises():
    with pytest.raises(MeasureError):
        ms.edges_per_ref([1e-9, 2e-9], [0.0])
    with pytest.raises(MeasureError):
        ms.edges_per_ref([2e-9, 1e-9], [0.0, 3e-9])
    with pytest.raises(MeasureError):
        ms.edge_count_extremes([8] * 9)


# ---- injected period error (static offset at the output) --------------------------------------

def _mdll_edges(cycles, slow, delay):
    """Output rising edges of an MDLL whose free ring is SLOW seconds late after N periods.

    Each injection puts the edge at ref + DELAY; the ring then runs N - 1 periods of
    (T_REF + slow) / N, so the injected cycle is short by SLOW."""
    tp = (T_REF + slow) / N
    out = [k * T_REF + delay + i * tp for k in range(cycles) for i in range(N)]
    return np.array(out), np.arange(cycles) * T_REF


@pytest.mark.parametrize("slow", [20 * PS, -12 * PS])
def test_injected_period_error_sign(slow):
    out, ref = _mdll_edges(12, slow, delay=80 * PS)        # the mux output: ref + mux delay
    d = ms.injected_period_error(out, ref[:-1])
    assert d.size == 10
    assert d == pytest.approx(np.full(10, -slow), abs=1e-16)   # ring slow -> short -> negative
    assert ms.mean_last(d) == pytest.approx(-slow, abs=1e-16)


def test_injected_period_error_delay_picks_the_disturbed_cycle():
    slow = 20 * PS
    out, ref = _mdll_edges(12, slow, delay=80 * PS)
    later = out + T_OUT + 150 * PS                         # e.g. fbk / a non-inverting buffer
    wrong = ms.injected_period_error(later, ref[1:-1])     # the short cycle among the others
    right = ms.injected_period_error(later, ref[1:-1], delay=T_OUT / 2)
    assert right == pytest.approx(np.full(9, -slow), abs=1e-16)
    assert wrong == pytest.approx(np.full(9, slow / (N - 1)), abs=1e-16)


def test_injected_period_error_bad_input_raises():
    out, ref = _mdll_edges(6, 20 * PS, delay=80 * PS)
    with pytest.raises(MeasureError, match="expected 8"):
        ms.injected_period_error(np.delete(out, 20), ref[:-1])
    with pytest.raises(MeasureError):                      # reference past the last edge
        ms.injected_period_error(out, np.r_[ref, ref[-1] + T_REF])
    with pytest.raises(MeasureError):
        ms.injected_period_error(out, ref[:1])
    with pytest.raises(MeasureError):
        ms.injected_period_error(out[::-1], ref[:-1])


# ---- spur ------------------------------------------------------------------------------------

def _edges_with_tie(tie_fn, cycles=20, f_out=N * F_REF, t0=3.1e-6):
    j = np.arange(cycles * N)
    return t0 + j / f_out + tie_fn(j)


def test_spur_sine_exact():
    a = 2 * PS
    f_out = N * F_REF
    t = _edges_with_tie(lambda j: a * np.sin(2 * np.pi * j / N + 0.3))
    m, s = ms.spur_sidebands(t, F_REF)
    assert list(m) == [1, 2, 3, 4]
    assert s[0] == pytest.approx(20 * np.log10(np.pi * f_out * a), abs=0.001)
    assert ms.spur_dbc(t, F_REF) == pytest.approx(20 * np.log10(np.pi * f_out * a), abs=0.001)
    t2 = _edges_with_tie(lambda j: a * np.sin(2 * np.pi * j / N + 0.3), cycles=2)
    assert ms.spur_dbc(t2, F_REF) == pytest.approx(20 * np.log10(np.pi * f_out * a), abs=0.001)
    assert np.all(s[1:] < s[0] - 40)


def test_spur_sawtooth_rule():
    step = 20 * PS                                         # injected-cycle error 20 ps
    f_out = N * F_REF
    t = _edges_with_tie(lambda j: step * (j % N) / N)
    s = ms.spur_dbc(t, F_REF)
    # N samples of a ramp a cycle: 0.22 dB above the continuous sawtooth's rule; the DFT at the
    # edge times (not the grid's) moves it by 2 pi f_ref TIE, 0.03 dB here
    assert s == pytest.approx(20 * np.log10(np.pi * f_out * step / (N * np.sin(np.pi / N))),
                              abs=0.05)
    drift = _edges_with_tie(lambda j: step * (j % N) / N + 3e-3 * PS * j, cycles=10)
    assert ms.spur_dbc(drift, F_REF) == pytest.approx(s, abs=0.001)   # a drift is fitted out
    assert s == pytest.approx(20 * np.log10(step * f_out), abs=0.3)   # -37.9 dBc
    assert -38.2 < s < -37.3


@pytest.mark.parametrize("a1, a2", [(1 * PS, 3 * PS), (3 * PS, 1 * PS)])
def test_spur_takes_the_worst_harmonic_both_orders(a1, a2):
    f_out = N * F_REF
    t = _edges_with_tie(lambda j: a1 * np.sin(2 * np.pi * j / N)
                        + a2 * np.cos(2 * np.pi * 2 * j / N))
    want = 20 * np.log10(np.pi * f_out * max(a1, a2))
    assert ms.spur_dbc(t, F_REF) == pytest.approx(want, abs=0.02)


def test_spur_at_400_mhz_from_50_mhz():
    a = 5 * PS
    t = _edges_with_tie(lambda j: a * np.sin(2 * np.pi * 3 * j / N), f_out=400e6)
    assert ms.spur_dbc(t, 50e6) == pytest.approx(20 * np.log10(np.pi * 400e6 * a), abs=0.02)


def test_spur_guards():
    t = _edges_with_tie(lambda j: 1 * PS * np.sin(2 * np.pi * j / N), cycles=3)
    ms.spur_dbc(t[:2 * N], F_REF)                          # two whole cycles: measured
    with pytest.raises(MeasureError, match="fewer than 2"):
        ms.spur_dbc(t[:2 * N - 1], F_REF)
    with pytest.raises(MeasureError, match="integer"):     # 1 % off: not locked
        ms.spur_dbc(t, F_REF * 1.01 * 8 / 8.5)
    with pytest.raises(MeasureError):
        ms.spur_dbc(np.r_[t[:-1], np.nan], F_REF)
    with pytest.raises(MeasureError):
        ms.spur_dbc(t, 0.0)
    with pytest.raises(MeasureError, match="zero"):
        ms.spur_dbc(np.arange(4 * N) * 0.125, 1.0)        # an exact grid: nothing to measure


# ---- loop gain -------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, beta", [(0.843, 0.157), (1.157, -0.157), (0.5, 0.5)])
def test_loop_beta_known(ratio, beta):
    e = 50 * PS * ratio ** np.arange(12)
    assert ms.loop_beta(e) == pytest.approx(beta, abs=1e-9)
    assert ms.loop_beta(-e) == pytest.approx(beta, abs=1e-9)      # either sign of step


def test_loop_beta_about_a_settled_offset():
    # a decay of ratio 0.9 toward -17 ps from -95 ps: beta 0.1 only when fitted about -17 ps
    e = (-17 + (-95 + 17) * 0.9 ** np.arange(12)) * PS
    assert ms.loop_beta(e, e_ss=-17 * PS) == pytest.approx(0.1, abs=1e-9)
    assert ms.loop_beta(e) < 0.09                               # through zero it reads low
    # the offset's sign matters: +17 ps is the wrong settled point for this run
    assert ms.loop_beta(e, e_ss=17 * PS) < 0.07
    with pytest.raises(MeasureError):
        ms.loop_beta(e, e_ss=np.nan)


def test_loop_beta_skips_the_noise_floor():
    e = np.array([20, 10, 5, 0.4, -8]) * PS
    assert ms.loop_beta(e, first=4) == pytest.approx(1 - 252 / 525, abs=1e-9)
    assert ms.loop_beta(e, first=4, floor=0.0) == pytest.approx(1 - 248.8 / 525.16, abs=1e-9)


def test_loop_beta_bad_input_raises():
    with pytest.raises(MeasureError):
        ms.loop_beta(np.full(8, 0.1 * PS))                   # all below the floor
    with pytest.raises(MeasureError):
        ms.loop_beta(np.array([50, 40, 30]) * PS)           # too short for 6 cycles
    with pytest.raises(MeasureError):
        ms.loop_beta(np.r_[50, np.nan, 30, 20, 10, 5, 2] * PS)
    with pytest.raises(MeasureError):
        ms.loop_beta(None)


# ---- duty ------------------------------------------------------------------------------------

def test_duty_known_and_not_swapped():
    r = np.arange(4) * T_OUT
    f = r[:-1] + 0.4 * T_OUT
    assert ms.duty_cycles(r, f) == pytest.approx([0.4, 0.4, 0.4])
    assert ms.duty(r, f).worst == pytest.approx(0.4)
    assert ms.duty(f, r[1:]).worst == pytest.approx(0.6)    # the complement


@pytest.mark.parametrize("duties, worst, low, high", [
    ([0.48, 0.53], 0.53, 0.48, 0.53),
    ([0.53, 0.48], 0.53, 0.48, 0.53),
    ([0.46, 0.52], 0.46, 0.46, 0.52),
    ([0.52, 0.46], 0.46, 0.46, 0.52),
])
def test_duty_worst_both_orders(duties, worst, low, high):
    r = np.arange(len(duties) + 1) * T_OUT
    f = r[:-1] + np.array(duties) * T_OUT
    d_worst, d_low, d_high = ms.duty(np.r_[r, r[-1] + T_OUT],
                                     np.r_[-0.5 * T_OUT, f, r[-1] + 0.5 * T_OUT])
    assert d_worst == pytest.approx(worst)
    assert (d_low, d_high) == pytest.approx((low, high))


def test_duty_bad_input_raises():
    r = np.arange(4) * T_OUT
    with pytest.raises(MeasureError, match="holds 0"):
        ms.duty(r, [0.5 * T_OUT, 2.5 * T_OUT])
    with pytest.raises(MeasureError, match="holds 2"):
        ms.duty(r, [0.3 * T_OUT, 0.6 * T_OUT, 1.5 * T_OUT, 2.5 * T_OUT])
    with pytest.raises(MeasureError):
        ms.duty(r[:1], [0.5 * T_OUT])
    with pytest.raises(MeasureError):
        ms.duty(r, [0.5 * T_OUT, np.nan, 2.5 * T_OUT])


# ---- power -----------------------------------------------------------------------------------

def test_mean_power_ngspice_sign_and_window():
    t = np.linspace(0, 1e-6, 11)
    i = -(1e-3 + 1e-3 * t / 1e-6)                          # the source delivers 1 to 2 mA
    p = ms.mean_power(t, i, 1.8, 0.25e-6, 0.75e-6)         # window ends between samples
    assert p == pytest.approx(1.8 * 1.5e-3, rel=1e-12)
    assert ms.mean_power(t, -i, 1.8, 0, 1e-6, delivering_sign=1) == pytest.approx(2.7e-3)
    assert ms.mean_power(t, i, np.full(11, 1.71), 0, 1e-6) == pytest.approx(1.71 * 1.5e-3)


def test_mean_power_bad_input_raises():
    t = np.linspace(0, 1e-6, 11)
    i = np.full(11, -1e-3)
    with pytest.raises(MeasureError, match="negative"):
        ms.mean_power(t, -i, 1.8, 0, 1e-6)                 # the sign swapped
    with pytest.raises(MeasureError):
        ms.mean_power(t, i, 1.8, 0.5e-6, 2e-6)             # window past the record
    with pytest.raises(MeasureError):
        ms.mean_power(t, i, 1.8, 0.5e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        ms.mean_power(t, i[:-1], 1.8, 0, 1e-6)
    with pytest.raises(MeasureError):
        ms.mean_power(t, np.r_[i[:-1], np.nan], 1.8, 0, 1e-6)
    with pytest.raises(MeasureError):
        ms.mean_power(t, i, None, 0, 1e-6)
    with pytest.raises(MeasureError):
        ms.mean_power(t, i, 1.8, 0, 1e-6, delivering_sign=0)


# ---- window ----------------------------------------------------------------------------------

def test_window_edges_known():
    fbk = np.arange(3 * N) * T_OUT + 7 * T_OUT            # all of fbk's rising edges
    inwin = fbk[::N]
    wr = np.r_[inwin - 0.04 * T_OUT]
    wf = np.r_[inwin + 0.30 * T_OUT]
    w = ms.window_edges(np.r_[wr, fbk[-1] + 0.5 * T_OUT],  # a last rise with no fall: dropped
                        np.r_[wr[0] - 0.1 * T_OUT, wf], fbk, T_OUT)
    assert w.opening == pytest.approx(np.full(3, -0.04))
    assert w.closing == pytest.approx(np.full(3, 0.30))


def test_window_edges_bad_input_raises():
    fbk = np.arange(3 * N) * T_OUT + 7 * T_OUT
    inwin = fbk[::N]
    with pytest.raises(MeasureError, match="holds 0"):      # window opens after the edge
        ms.window_edges(inwin + 0.02 * T_OUT, inwin + 0.3 * T_OUT, fbk, T_OUT)
    with pytest.raises(MeasureError, match="holds 2"):      # a window over a period
        ms.window_edges(inwin - 0.5 * T_OUT, inwin + 1.2 * T_OUT, fbk, T_OUT)
    with pytest.raises(MeasureError, match="alternate"):
        ms.window_edges(inwin - 0.04 * T_OUT, np.sort(np.r_[inwin + 0.3 * T_OUT,
                                                           inwin[1] + 0.4 * T_OUT]), fbk, T_OUT)
    with pytest.raises(MeasureError):
        ms.window_edges(inwin - 0.04 * T_OUT, inwin + 0.3 * T_OUT, fbk, -T_OUT)
    with pytest.raises(MeasureError):
        ms.window_edges([], inwin + 0.3 * T_OUT, fbk, T_OUT)


# ---- the model's agreement with a step run ---------------------------------------------------

def test_model_agreement_known_answer_positive_step():
    """Settled at +7.6 ps, the run from +57.6 ps: a step of +50 ps; the model off by 1, 3, 2 ps:
    3 / 50 = 6 %."""
    e_ss = 7.6e-12
    meas = np.array([57.6, 48.0, 40.0, 33.0]) * 1e-12
    model = meas + np.array([0.0, 1.0, -3.0, 2.0]) * 1e-12
    agree, step = ms.model_agreement(model, meas, e_ss, 25e-12)
    assert step == pytest.approx(50e-12, rel=1e-9)
    assert agree == pytest.approx(0.06, rel=1e-9)


def test_model_agreement_negative_step_gives_a_positive_share():
    """Settled at +51.7 ps, the run from +1.7 ps (a step of -50 ps): the model 4 ps off once,
    8 % (never -8 %); the largest |difference| counted in either order and either sign."""
    e_ss = 51.7e-12
    meas = np.array([1.7, 10.0, 17.0, 23.0]) * 1e-12
    for d in ([0.0, -4.0, 1.0, 0.5], [0.0, 1.0, 0.5, 4.0], [0.0, 4.0, -1.0, 0.5]):
        agree, step = ms.model_agreement(meas + np.array(d) * 1e-12, meas, e_ss, 25e-12)
        assert step == pytest.approx(-50e-12, rel=1e-9)
        assert agree == pytest.approx(0.08, rel=1e-9)


def test_model_agreement_divides_by_the_step_applied_not_by_50_ps():
    """Settled at -21.3 ps, the run from +49.7 ps: a 71 ps step; 7.1 ps off is 10 %, not 14.2 %."""
    meas = np.array([49.7, 40.0, 30.0]) * 1e-12
    model = meas + np.array([0.0, 7.1, 0.0]) * 1e-12
    agree, step = ms.model_agreement(model, meas, -21.3e-12, 25e-12)
    assert step == pytest.approx(71e-12, rel=1e-9)
    assert agree == pytest.approx(0.10, rel=1e-9)


@pytest.mark.parametrize("model, meas, e_ss", [
    ([1e-12, 2e-12], [1e-12], 0.0),                       # unequal lengths
    ([1e-12], [1e-12], -50e-12),                          # one cycle
    (None, [51e-12, 40e-12], 0.0),                        # missing
    ([51e-12, "x"], [51e-12, 40e-12], 0.0),               # garbled
    ([51e-12, np.nan], [51e-12, 40e-12], 0.0),            # not finite
    ([51e-12, 40e-12], [51e-12, 40e-12], None),           # no settled error
    ([53.4e-12, 52e-12], [53.4e-12, 52e-12], 51.7e-12),   # a 1.7 ps "step" (ff_cold, before)
])
def test_model_agreement_bad_input_or_no_step_fails(model, meas, e_ss):
    with pytest.raises(MeasureError):
        ms.model_agreement(model, meas, e_ss, 25e-12)


def test_held_errors_reads_a_lost_cycle_as_half_a_period_either_way():
    """Feedback edges 3 ps late and 7 ps early, then a cycle with its edge 900 ps late (T/2 is
    781.25 ps at 640 MHz) and one 900 ps early: those read +T/2 and -T/2, two lost; the rest as
    pair_errors gives them."""
    t_out = 1 / 640e6
    t_ref = np.array([10e-9, 22.5e-9, 35e-9, 47.5e-9])
    t_fbk = np.concatenate((t_ref + np.array([3e-12, -7e-12, 900e-12, -900e-12]),
                            [60e-9]))
    t_fbk = np.sort(t_fbk)
    e, lost = ms.held_errors(t_ref, t_fbk, t_out)
    assert lost == 2
    assert e[:2] == pytest.approx([3e-12, -7e-12], abs=1e-18)
    assert e[2:] == pytest.approx([t_out / 2, -t_out / 2], abs=1e-18)
    e2, lost2 = ms.held_errors(t_ref[:2], t_fbk, t_out)
    assert lost2 == 0 and e2 == pytest.approx(ms.pair_errors(t_ref[:2], t_fbk, t_out))


def test_held_errors_refuses_garbled_input():
    with pytest.raises(MeasureError):
        ms.held_errors([], [1e-9], 1.5e-9)
    with pytest.raises(MeasureError):
        ms.held_errors([1e-9], [2e-9, 1e-9], 1.5e-9)
    with pytest.raises(MeasureError):
        ms.held_errors([1e-9], [1e-9], 0.0)

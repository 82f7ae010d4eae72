"""Known-answer tests of the settling run's helpers (benches/settle.py) and the loop bench's
preset step (benches/loop.py), no simulation: the period's pwl, the switch's reach, the
correction's sign, the secant."""
import re

import numpy as np
import pytest

from benches import loop, settle
from benches.measure import MeasureError

PS = 1e-12
NS = 1e-9


def _pairs(pwl):
    nums = [float(x) for x in re.findall(r"[-+0-9.eE]+", pwl.split("v(vctl),", 1)[1])]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_period_pwl_samples_the_curve_end_to_end():
    fn = lambda v: 2 * NS - 0.5 * NS * v                   # noqa: E731
    s = settle.period_pwl(fn, 0.5, 0.6, step=0.025)
    assert s.startswith("pwl(v(vctl), ")
    v, t = _pairs(s)
    assert np.allclose(v, [0.5, 0.525, 0.55, 0.575, 0.6])
    assert np.allclose(t, [1.75 * NS, 1.7375 * NS, 1.725 * NS, 1.7125 * NS, 1.7 * NS], rtol=1e-5)
    # a step that does not divide the span still ends at the top
    v, _ = _pairs(settle.period_pwl(fn, 0.5, 0.61, step=0.025))
    assert v[0] == 0.5 and v[-1] == pytest.approx(0.61)
    assert np.all(np.diff(v) <= 0.025 + 1e-12)


@pytest.mark.parametrize("fn, lo, hi", [
    (lambda v: 1 * NS, 0.6, 0.6),                          # empty range
    (lambda v: 1 * NS, 0.7, 0.6),                          # reversed
    (lambda v: -1 * NS, 0.5, 0.6),                         # negative period
    (lambda v: float("nan"), 0.5, 0.6),                    # not finite
    (lambda v: 1 * NS, float("nan"), 0.6),
])
def test_period_pwl_refuses_bad_input(fn, lo, hi):
    with pytest.raises(MeasureError):
        settle.period_pwl(fn, lo, hi)


def test_check_errors_bounds():
    t_out = 1562.5 * PS
    hi = (settle.SWITCH_FRAC - settle.MARGIN_FRAC) * t_out  # 140.6 ps
    settle.check_errors([50 * PS, -20 * PS, hi - 1 * PS], t_out)
    with pytest.raises(MeasureError, match="outside"):
        settle.check_errors([50 * PS, hi + 1 * PS], t_out)
    with pytest.raises(MeasureError, match="outside"):
        settle.check_errors([-0.5 * t_out - 1 * PS], t_out)
    with pytest.raises(MeasureError):
        settle.check_errors([], t_out)


def test_correction_sign():
    e = 2 * PS + 48 * PS * 0.84 ** np.arange(11)            # 50 ps falling to a 2 ps null
    assert settle.correction_sign_ok(e, 2 * PS)
    assert not settle.correction_sign_ok(e[::-1], 2 * PS)   # growing: the wrong sense
    # the mirror image: an early ring (negative error) rising to the null
    assert settle.correction_sign_ok(-e + 4 * PS, 2 * PS)
    # overshoot through the null by more than the start: wrong
    assert not settle.correction_sign_ok(np.array([10, -12, 14]) * PS, 0.0)
    # a step against the null larger than 0.5 ps fails even if the end is nearer
    assert not settle.correction_sign_ok(np.array([10, 11, 3]) * PS, 0.0)
    # steps under 0.5 ps either way are noise
    assert settle.correction_sign_ok(np.array([1.0, 1.3, 0.2]) * PS, 0.0)
    with pytest.raises(MeasureError):
        settle.correction_sign_ok([1 * PS, 0.5 * PS], 0.0)


def test_secant_towards_target():
    kt = 0.1 * NS                                           # s/V
    # e = 40 ps at 0.90 V, 30 ps at 0.91 V: slope -1 ps/mV, so 10 ps is at 0.93 V
    pts = [(0.90, 40 * PS), (0.91, 30 * PS)]
    assert loop._secant(pts, 10 * PS, kt) == pytest.approx(0.93)
    assert loop._secant(pts[::-1], 10 * PS, kt) == pytest.approx(0.93)
    # the two points nearest the target are used
    pts3 = [(0.80, 140 * PS)] + pts
    assert loop._secant(pts3, 10 * PS, kt) == pytest.approx(0.93)
    # a slope of the wrong sign falls back to the line gain: -N kt = -0.8 ns/V
    bad = [(0.90, 40 * PS), (0.91, 50 * PS)]
    assert loop._secant(bad, 10 * PS, kt) == pytest.approx(0.90 + 30 * PS / (0.8 * NS))

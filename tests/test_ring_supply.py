"""The bring-up script's fit of a ring's period modulation (benches/dev/ring_supply.py)."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

_SPEC = importlib.util.spec_from_file_location(
    "ring_supply", Path(__file__).resolve().parent.parent / "benches/dev/ring_supply.py")
rs = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(rs)


def edges(t_mean, a, b=0.0, f=1e6, t0=20e-9, n=1600):
    """Edges whose period at its midpoint is t_mean + a sin + b cos (iterated to the midpoint)."""
    out = [0.0]
    for _ in range(n):
        p = t_mean
        for _ in range(4):
            ph = 2 * math.pi * f * (out[-1] + p / 2 - t0)
            p = t_mean + a * math.sin(ph) + b * math.cos(ph)
        out.append(out[-1] + p)
    return np.array(out)


@pytest.mark.parametrize("a", [-31.4e-12, 3.4e-12])
def test_known_modulation_and_sign(a):
    mean, s, c = rs.period_modulation(edges(1.56e-9, a), 1e6, 20e-9, 200e-9)
    assert mean == pytest.approx(1.56e-9, rel=1e-4)
    assert s == pytest.approx(a, rel=0.01)
    assert abs(c) < 0.01 * abs(a)


def test_quadrature_apart():
    _, s, c = rs.period_modulation(edges(1.56e-9, 2e-12, -5e-12), 1e6, 20e-9, 200e-9)
    assert s == pytest.approx(2e-12, abs=0.05e-12)
    assert c == pytest.approx(-5e-12, abs=0.05e-12)


@pytest.mark.parametrize("bad", [np.array([]), np.array([1e-9, 2e-9]),
                                 np.array([3e-9, 2e-9, 1e-9, 4e-9]),
                                 np.array([0.0, 1e-9, np.nan, 3e-9])])
def test_garbled_edges_fail(bad):
    with pytest.raises(ValueError):
        rs.period_modulation(bad, 1e6, 20e-9, 0.0)


def test_short_record_fails():
    with pytest.raises(ValueError):
        rs.period_modulation(edges(1.56e-9, 1e-12, n=200), 1e6, 20e-9, 200e-9)

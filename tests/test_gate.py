"""Known answers of the logic bench's reference count (tb/gate.py): a ring edge driven in the
instant of a reference rise is before that rise's sample, at the gate's opening as at its close."""
import sys
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parent.parent / "tb"
if str(TB) not in sys.path:
    sys.path.insert(0, str(TB))
from gate import gate_count  # noqa: E402

A, B = 1_000, 801_000          # gate edges (ps), 64 reference cycles of 12.5 ns
T = 1_563                      # a ring period (ps)


def lattice(first, n):
    return [first + k * T for k in range(n)]


@pytest.mark.parametrize("shift, want", [
    (0, 0),       # edge on A: in A's sample, not counted
    (-1, 0),      # 1 ps before A
    (1, 1),       # 1 ps after A
])
def test_edge_at_opening(shift, want):
    assert gate_count([A + shift], A, B) == want


@pytest.mark.parametrize("shift, want", [
    (0, 1),       # edge on B: in B's sample, counted
    (-1, 1),      # 1 ps before B
    (1, 0),       # 1 ps after B
])
def test_edge_at_close(shift, want):
    assert gate_count([B + shift], A, B) == want


@pytest.mark.parametrize("shift", [-1, 0, 1])
def test_edges_on_both_gate_edges(shift):
    # a reference of exactly 8 ring periods with an edge on (or 1 ps beside) every rise:
    # 64 cycles read 512 edges whichever side of the gate edges they fall
    t_ref = 8 * T
    a, b = A, A + 64 * t_ref
    edges = lattice(A + shift - 3 * T, 512 + 6)
    assert gate_count(edges, a, b) == 512


def test_many_edges_between():
    edges = lattice(A - 2 * T + 7, 600)
    want = sum(1 for e in edges if A < e <= B)
    assert gate_count(edges, A, B) == want == 512


def test_gate_closed_before_open_raises():
    with pytest.raises(ValueError):
        gate_count([], B, A)

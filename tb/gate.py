"""The count that tv_count must read over one gate, from the instants at which the bench drove the
ring's edges (the logic's notes, "The count"; tests/test_gate.py).

The RTL sees the ring on a 1 ps grid: the harness drives every model event of one instant (those
within 0.4 ps of the first, rounded to the picosecond) together, and the reference domain's
sampling flops take q, g and h once all of them are in. So a ring edge driven in the same instant
as a reference rise is before that rise's sample, at the gate's opening A as at its close B:

    count = ring edges driven at an instant s with  a < s <= b

a, b and s being the simulator's instants (integer picoseconds) of A, of B and of each edge. An
edge on A belongs to the sample of A (not counted); an edge on B to the sample of B (counted).
A real flop resolves an edge inside its aperture either way; each way is one of the two sides
of this rule (the edge just before or just after the gate edge), and the design's count is exact
for both: the known-answer case count_ties puts ring edges on, and 1 ps either side of, both
gate edges.
"""


def gate_count(edge_instants, a, b):
    """Ring edges that a count gated from instant a to instant b must read (a < s <= b)."""
    if b < a:
        raise ValueError("the gate closes (%r) before it opens (%r)" % (b, a))
    return sum(1 for s in edge_instants if a < s <= b)

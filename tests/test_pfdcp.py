"""Known-answer tests of the pfdcp bench's measurement (benches/pfdcp.py), no simulation: the
charges read from the log, the settling check, the null's search and interpolation, the deck's
edges (the reference first for a positive skew)."""
import re
from pathlib import Path

import numpy as np
import pytest

from benches import pfdcp
from benches.pfdcp import NullError

PS = 1e-12
CASES = Path(__file__).resolve().parent / "cases"


def test_read_charges_known_log():
    qa, qb = pfdcp.read_charges((CASES / "pfdcp_null.log").read_text(), 3)
    assert qa == pytest.approx([-1.896e-15, -8.5e-17, 1.693e-15])
    assert qb == pytest.approx([-1.8962e-15, -8.52e-17, 1.6931e-15])


def test_read_charges_missing_garbled_or_repeated_fails():
    text = (CASES / "pfdcp_null.log").read_text()
    with pytest.raises(NullError, match="q3_a"):
        pfdcp.read_charges(text, 4)
    with pytest.raises(NullError, match="garbled"):
        pfdcp.read_charges((CASES / "pfdcp_null_garbled.log").read_text(), 3)
    with pytest.raises(NullError, match="twice"):
        pfdcp.read_charges(text + "q2_b 1.7E-15\n", 3)
    with pytest.raises(NullError, match="non-finite"):
        pfdcp.read_charges(text.replace("q2_a 1.693E-15", "q2_a nan"), 3)


def test_settled_judges_the_worst_copy_in_either_order():
    fc = 1e-15
    assert pfdcp.settled([1 * fc, 2 * fc], [1.01 * fc, 2.04 * fc])
    assert not pfdcp.settled([1 * fc, 2 * fc], [1.2 * fc, 2.0 * fc])
    assert not pfdcp.settled([2 * fc, 1 * fc], [2.0 * fc, 1.2 * fc])
    with pytest.raises(NullError):
        pfdcp.settled([1 * fc], [1 * fc, 2 * fc])


def _line(x, g, x0):
    return g * (np.asarray(x) - x0)


def test_null_known_answer_both_signs():
    x = np.array([-40, -20, 0, 20, 40]) * PS
    null, gain = pfdcp.null_and_gain(x, _line(x, 90e-6, 3 * PS))
    assert null == pytest.approx(3 * PS, abs=1e-16)
    assert gain == pytest.approx(90e-6)
    null, gain = pfdcp.null_and_gain(x, _line(x, 45e-6, -13 * PS))
    assert null == pytest.approx(-13 * PS, abs=1e-16)
    assert gain == pytest.approx(45e-6)


def test_null_interpolates_inside_the_straddling_pair_only():
    # a bent curve: the far points must not pull the null (a fit through all would)
    x = np.array([-40, -20, 0, 4, 20, 40]) * PS
    q = np.array([-8.0, -3.0, -0.2, 0.2, 5.0, 12.0]) * 1e-15
    null, gain = pfdcp.null_and_gain(x, q)
    assert null == pytest.approx(2 * PS)
    assert gain == pytest.approx(0.4e-15 / (4 * PS))
    assert pfdcp.straddle(x, q) == (2, 3)


def test_null_exact_zero_at_a_point():
    x = np.array([-20, 0, 20]) * PS
    q = np.array([-1.0, 0.0, 1.0]) * 1e-15
    null, _ = pfdcp.null_and_gain(x, q)
    assert null == pytest.approx(0.0, abs=1e-18)


def test_null_wrong_sense_no_crossing_or_garbled_fails():
    x = np.array([-20, 0, 20]) * PS
    with pytest.raises(NullError, match="falls"):          # a swapped sign: UP and DN crossed
        pfdcp.null_and_gain(x, _line(x, -90e-6, 0))
    with pytest.raises(NullError, match="0 times"):
        pfdcp.null_and_gain(x, _line(x, 90e-6, 50 * PS))   # the null beyond the skews
    with pytest.raises(NullError, match="falls"):
        pfdcp.null_and_gain(np.array([-20, 0, 20, 40]) * PS, np.array([-1, 1, -1, 1]) * 1e-15)
    with pytest.raises(NullError, match="rise"):
        pfdcp.null_and_gain(x[::-1], _line(x, 90e-6, 0))
    with pytest.raises(NullError):
        pfdcp.null_and_gain(x, [1e-15, float("nan"), 2e-15])
    with pytest.raises(NullError):
        pfdcp.null_and_gain(x, [1e-15, 2e-15])


def test_fine_skews_inside_the_bracket():
    assert pfdcp.fine_skews(0.0, 20.0, 4) == pytest.approx([4.0, 8.0, 12.0, 16.0])
    assert pfdcp.fine_skews(-40.0, -20.0, 1) == pytest.approx([-30.0])
    with pytest.raises(NullError):
        pfdcp.fine_skews(20.0, 0.0)



def test_fine_first_runs_the_cell_where_the_coarse_line_crosses_zero():
    # tt's coarse pair (0 ps -0.031 fC, 20 ps +1.821 fC): the line crosses at 0.33 ps, in the
    # cell 0..4 ps, whose low end is the coarse skew: one run
    assert pfdcp.fine_first(0.0, 20.0, -0.031e-15, 1.821e-15) == pytest.approx([4.0])
    # a crossing at -7.6 ps between -20 and 0: the cell -8..-4, two runs
    assert pfdcp.fine_first(-20.0, 0.0, -1.24e-15, 0.76e-15) == pytest.approx([-8.0, -4.0])
    # near the high end: the cell 16..20, one run; the sign of the charges matters
    assert pfdcp.fine_first(0.0, 20.0, -1.9e-15, 0.05e-15) == pytest.approx([16.0])
    assert pfdcp.fine_first(0.0, 20.0, -0.05e-15, 1.9e-15) == pytest.approx([4.0])
    # each skew run first is a point of the whole grid
    for q in (-0.1, -0.5, -1.0, -1.5, -1.99):
        got = pfdcp.fine_first(0.0, 20.0, q * 1e-15, (2 + q) * 1e-15)
        assert all(any(abs(g - f) < 1e-12 for f in pfdcp.fine_skews(0.0, 20.0)) for g in got)
    for bad in ((0.5e-15, 1e-15), (-1e-15, -0.5e-15), (float("nan"), 1e-15)):
        with pytest.raises(NullError):
            pfdcp.fine_first(0.0, 20.0, *bad)


def test_fine_between_gives_the_rest_of_the_grid_inside_a_pair():
    assert pfdcp.fine_between(0.0, 20.0, 4.0, 20.0) == pytest.approx([8.0, 12.0, 16.0])
    assert pfdcp.fine_between(0.0, 20.0, 0.0, 4.0) == []
    assert pfdcp.fine_between(-20.0, 0.0, -20.0, -8.0) == pytest.approx([-16.0, -12.0])

def _pulse(deck, name):
    m = re.search(r"^%s \S+ 0 pulse\(0 \{vdd\} ([-0-9.]+)p ([0-9.]+)p [0-9.]+p ([0-9.]+)p"
                  % name, deck, re.MULTILINE)
    assert m, name
    td, tr, pw = (float(v) for v in m.groups())
    return td + tr / 2, td + tr + pw + tr / 2          # the 50 % points of its rise and fall


def test_deck_reference_first_for_a_positive_skew(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "c.spice")}
    deck = pfdcp.skew_deck(env, [-30.0, 30.0], 0.875)
    r0, f0 = _pulse(deck, "Vr0"), _pulse(deck, "Vf0")
    r1, f1 = _pulse(deck, "Vr1"), _pulse(deck, "Vf1")
    w1 = _pulse(deck, "Vw1")
    assert f1[0] - r1[0] == pytest.approx(30.0)          # copy 1: ref 30 ps before fb
    assert r0[0] - f0[0] == pytest.approx(30.0)          # copy 0: fb first
    t_out = pfdcp.T_OUT / PS
    mid = (r1[0] + f1[0]) / 2
    assert mid - w1[0] == pytest.approx(pfdcp.WIN_OPEN * t_out, abs=0.002)     # %.3f ps in the deck
    assert w1[1] - mid == pytest.approx(pfdcp.WIN_CLOSE * t_out, abs=0.002)
    assert r1[1] == pytest.approx(w1[1], abs=0.002) and f1[1] == pytest.approx(w1[1], abs=0.002)   # fall at the close
    # each charge spans one reference period centred on an edge, the last two of the run: the
    # meter on copy 1's vctl source read at three bounds
    assert "Fq1 0 nq1 Vc1 1" in deck and "v(nq1)=0" in deck
    at = [float(a) for a in re.findall(r"meas tran m1[abc] find v\(nq1\) at=([0-9.]+)p", deck)]
    assert len(at) == 3
    spans = [(at[0], at[1]), (at[1], at[2])]
    for a, b in spans:
        assert b - a == pytest.approx(pfdcp.T_REF / PS)
        assert ((a + b) / 2 - mid) % (pfdcp.T_REF / PS) == pytest.approx(0.0, abs=1e-6)
    assert at[2] < float(re.search(r"^\.tran 1p ([0-9.]+)p", deck, re.M).group(1))
    assert "Vc1 vc1 0 0.87500" in deck


# ---- the both-on width -------------------------------------------------------------------

EDGES = "upon0_t 2.1610e-08\nupoff0_t 2.1810e-08\ndnon0_t 2.1630e-08\ndnoff0_t 2.1820e-08\n"


def test_both_on_known_answer_either_output_first():
    # UP on at 21.610 ns, DN at 21.630; UP off at 21.810, DN at 21.820: both on 180 ps
    e = pfdcp.read_edges("noise line\n" + EDGES, 0)
    assert e == (21.61e-9, 21.81e-9, 21.63e-9, 21.82e-9)
    assert pfdcp.both_on(*e) == pytest.approx(180e-12, abs=1e-15)
    # the same pulses with UP and DN swapped: the same overlap
    assert pfdcp.both_on(21.63e-9, 21.82e-9, 21.61e-9, 21.81e-9) == pytest.approx(180e-12, abs=1e-15)
    # unequal overlaps: DN on late by 100 ps gives 100 ps, not 200 (a swapped edge would)
    assert pfdcp.both_on(21.61e-9, 21.81e-9, 21.71e-9, 21.91e-9) == pytest.approx(100e-12, abs=1e-15)


def test_both_on_bad_edges_fail():
    with pytest.raises(pfdcp.NullError):
        pfdcp.both_on(21.81e-9, 21.61e-9, 21.63e-9, 21.82e-9)     # UP off before on
    with pytest.raises(pfdcp.NullError):
        pfdcp.both_on(21.0e-9, 21.1e-9, 21.2e-9, 21.3e-9)         # no overlap
    with pytest.raises(pfdcp.NullError):
        pfdcp.read_edges(EDGES.replace("dnoff0_t 2.1820e-08\n", ""), 0)   # missing
    with pytest.raises(pfdcp.NullError):
        pfdcp.read_edges(EDGES.replace("2.1630e-08", "failed"), 0)       # garbled
    with pytest.raises(pfdcp.NullError):
        pfdcp.read_edges(EDGES + "upon0_t 2.2e-08\n", 0)                  # repeated
    with pytest.raises(pfdcp.NullError):
        pfdcp.read_edges(EDGES, 1)                                        # another copy's


# ---- the charge meter (runs ngspice: a missing ngspice fails the test) ------------------------

def _meter_log(tmp_path, bounds_ps):
    """A known current through a 0 V source, read by the meter: +100 uA for 200 ps (20 fC) at
    5 ns, then -50 uA for 100 ps (-5 fC) at 15 ns."""
    from benches import spice
    meter, ic = pfdcp.charge_meter(3, "Vm")
    deck = """* charge meter known answer
I1 0 x pwl(0 0 5n 0 5.001n 100u 5.201n 100u 5.202n 0 15n 0 15.001n -50u 15.101n -50u 15.102n 0)
Vm x 0 0
{meter}
.ic {ic}
.tran 1p 22n 0 50p
.control
run
{meas}
.endc
.end
""".format(meter=meter, ic=ic, meas="\n".join(pfdcp.charge_meas(3, bounds_ps)))
    return spice.run(deck, tmp_path, "meter")


def test_charge_meter_known_answer_and_sign(tmp_path):
    qa, qb = pfdcp.read_charges(_meter_log(tmp_path, (1000.0, 11000.0, 21000.0)).replace(
        "q3_", "q0_"), 1)
    # within 1 %: a factor of 2, a lost sign or the periods swapped would be far off
    assert qa[0] == pytest.approx(20e-15, rel=0.01)
    assert qb[0] == pytest.approx(-5e-15, rel=0.01)


def test_charge_meter_bounds_must_rise():
    with pytest.raises(ValueError):
        pfdcp.charge_meas(0, (11000.0, 1000.0, 21000.0))
    with pytest.raises(ValueError):
        pfdcp.charge_meas(0, (1000.0, 11000.0, 11000.0))


def _charges_of(q, runs):
    def charges(skews, tag):
        runs.append((tag, list(skews)))
        return [q(x) for x in skews]
    return charges


def test_fine_grid_charges_give_the_whole_grids_pair_with_fewer_runs():
    grid = [0.0] + pfdcp.fine_skews(0.0, 20.0) + [20.0]
    # a straight line (tt's coarse pair): one fine run, the same pair as the whole grid
    q = lambda x: (-0.031 + 0.0926 * x) * 1e-15
    runs = []
    xs, qs = pfdcp.fine_grid_charges(0.0, 20.0, q(0.0), q(20.0), _charges_of(q, runs))
    assert runs == [("fine", [4.0])]
    whole = pfdcp.null_and_gain(np.array(grid) * 1e-12, [q(x) for x in grid])
    assert pfdcp.null_and_gain(np.array(xs) * 1e-12, qs) == pytest.approx(whole)
    # a bent curve whose null sits off the coarse line's: the rest of the grid between the pair
    q = lambda x: ((x / 20.0) ** 3 * 2.0 - 0.5) * 1e-15        # null at 12.6 ps, the line's 5 ps
    runs = []
    xs, qs = pfdcp.fine_grid_charges(0.0, 20.0, q(0.0), q(20.0), _charges_of(q, runs))
    assert runs[0] == ("fine", [4.0, 8.0]) and runs[1] == ("fine_more", [12.0, 16.0])
    whole = pfdcp.null_and_gain(np.array(grid) * 1e-12, [q(x) for x in grid])
    assert pfdcp.null_and_gain(np.array(xs) * 1e-12, qs) == pytest.approx(whole)
    assert 12.0e-12 < whole[0] < 16.0e-12
    # a missing charge fails
    with pytest.raises(NullError):
        pfdcp.fine_grid_charges(0.0, 20.0, q(0.0), q(20.0), lambda s, t: [])

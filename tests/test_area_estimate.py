"""Known-answer tests of the area estimate (scripts/area_estimate.py), on small netlists."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area_estimate as ae  # noqa: E402

NET = """* a drawn block, an undrawn one and a top
.subckt tv_pfdcp a b
* MOS 1 x 1: (1 + 0.6) x (1 + 1) = 3.2; MIM 9 x 9: 10 x 10 = 100
XM1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends
.subckt blk a b
.param wr=0.2
* MOS 2.4 x 1, m=2: 2 x 3 x 2 = 12; resistor 0.2 x 7: 1 x 10 = 10; through a child
XM2 a b b b sky130_fd_pr__pfet_01v8 w=2.4 l=1 m=2
XK a b child
.ends
.subckt child a b
XR1 a b b sky130_fd_pr__res_high_po w={wr} l=7
.ends
.subckt top a b
X1 a b tv_pfdcp
X2 a b blk
.ends
"""


def _defs(text=NET):
    return ae.subckts(text)


def test_known_answer():
    # drawn 116 = 100 (tile) + 5 x 3.2 (mos): K = 5; blk = 10 + 5 x 12 = 70
    defs = _defs(NET.replace("XR1 a b b sky130_fd_pr__res_high_po w={wr} l=7",
                             "XR1 a b b sky130_fd_pr__res_high_po w=0.2 l=7"))
    k, rows = ae.estimate(defs, "top", 116.0)
    assert k == pytest.approx(5.0)
    assert rows == [("tv_pfdcp", pytest.approx(103.2), 116.0), ("blk", pytest.approx(22.0), pytest.approx(70.0))]


def test_a_parameter_it_cannot_find_fails():
    # the estimate reads a parameter from its own subcircuit's .param lines or the file's, and
    # passes no parent's down (a simplification): child's {wr}, blk's, fails rather than guess
    with pytest.raises(ae.AreaError):
        ae.estimate(_defs(), "top", 116.0)


def test_bad_netlists_fail():
    with pytest.raises(ae.AreaError):       # a kit device with no footprint
        ae.block_sum("x", ae.subckts(".subckt x a\nXD a 0 sky130_fd_pr__diode_pw2nd_05v5 w=1 l=1\n.ends\n"))
    with pytest.raises(ae.AreaError):       # no l
        ae.block_sum("x", ae.subckts(".subckt x a\nXM a 0 0 0 sky130_fd_pr__nfet_01v8 w=1\n.ends\n"))
    with pytest.raises(ae.AreaError):       # a subcircuit not defined
        ae.block_sum("x", ae.subckts(".subckt x a\nXA a y\n.ends\n"))
    with pytest.raises(ae.AreaError):       # a garbled value
        ae.subckts(".subckt x a\nXM a 0 0 0 sky130_fd_pr__nfet_01v8 w=1u2 l=1\n.ends\n")


def test_bbox_area_reads_the_layout_log_and_fails_without_it():
    assert ae.bbox_area("route up 1\nbbox_um -4.7 0.75 129.2 285.735\n") == pytest.approx(
        133.9 * 284.985)
    with pytest.raises(ae.AreaError):
        ae.bbox_area("route up 1\n")
    with pytest.raises(ae.AreaError):
        ae.bbox_area("bbox_um 1 2 3\n")
    with pytest.raises(ae.AreaError):
        ae.bbox_area("bbox_um 5 0 1 3\n")

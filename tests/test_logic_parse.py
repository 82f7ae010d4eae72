"""Known-answer tests of what benches/logic.py reads: the reset test's count, the cocotb bench's
case records and cocotb's results.xml. A missing or garbled result must raise, never read as 0."""
import json

import pytest

from benches import logic
from benches.logic import BenchError


def rec(case, oks, figures=None):
    items = [{"name": "c%d" % k, "ok": ok, "detail": ""} for k, ok in enumerate(oks)]
    return json.dumps({"case": case, "checks": len(items), "failed": sum(not o for o in oks),
                       "items": items, "figures": figures or {}})


# ---- reset test ---------------------------------------------------------------------------

def test_reset_count_read():
    out = ("unknown after reset (inputs low): bypass\nunknown after reset (inputs low): gsel[4]\n"
           "reset_outputs_checked = 38\nreset_unknown_outputs = 2\n")
    assert logic.parse_reset(out) == 2
    assert logic.parse_reset("reset_outputs_checked = 38\nreset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("out", [
    "",                                                                   # nothing printed
    "reset_outputs_checked = 38\n",                                       # no count
    "reset_unknown_outputs = 0\n",                                        # bits checked missing
    "reset_outputs_checked = 38\nreset_unknown_outputs = x\n",            # garbled
    "reset_outputs_checked = 38\nreset_unknown_outputs = -1\n",           # negative
    "reset_outputs_checked = 14\nreset_unknown_outputs = 0\n",            # half the outputs
    "reset_outputs_checked = 28\nreset_unknown_outputs = 0\n",            # without the selects (t[5:0])
    "reset_outputs_checked = 38\nreset_unknown_outputs = 39\n",           # more unknown than checked
    "reset_outputs_checked = 38\nreset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",  # twice
])
def test_reset_count_bad(out):
    with pytest.raises(BenchError):
        logic.parse_reset(out)


# ---- case records -------------------------------------------------------------------------

def test_records_sum_failures_and_checks():
    text = "\n".join([rec("a", [True, False, False], {"lock_time_us tt 80 MHz": 12.9}),
                      rec("b", [True, True])]) + "\n"
    failures, checks, figures, missing, _ = logic.parse_records(text, ("a", "b"))
    assert (failures, checks, missing) == (2, 5, [])
    assert figures == {"a: lock_time_us tt 80 MHz": 12.9}


def test_records_order_does_not_matter():
    one = [rec("a", [False]), rec("b", [True, True, False])]
    for text in ("\n".join(one), "\n".join(one[::-1])):
        assert logic.parse_records(text, ("a", "b"))[:2] == (2, 4)


def test_missing_case_counts_as_failure():
    failures, checks, _, missing, _ = logic.parse_records(rec("a", [True]), ("a", "b", "c"))
    assert failures == 2 and missing == ["b", "c"] and checks == 1


def test_no_record_at_all_fails_every_case():
    failures, _, _, missing, _ = logic.parse_records("", ("a", "b"))
    assert failures == 2 and missing == ["a", "b"]


@pytest.mark.parametrize("text", [
    "not json\n",
    json.dumps({"case": "a"}) + "\n",                                               # no items
    json.dumps({"case": "a", "items": [{"name": "x", "ok": "yes"}], "failed": 0,
                "figures": {}}),                                                     # ok not bool
    json.dumps({"case": "a", "items": [{"name": "x", "ok": False}], "failed": 0,
                "figures": {}}),                                                     # count disagrees
    json.dumps({"case": "a", "items": [], "failed": 0, "figures": {}}),              # no check ran
    rec("a", [True]) + "\n" + rec("a", [True]),                                      # twice
])
def test_records_garbled(text):
    with pytest.raises(BenchError):
        logic.parse_records(text, ("a",))


# ---- results.xml --------------------------------------------------------------------------

def test_junit_pass_and_fail():
    xml = ('<testsuites><testsuite name="t"><testcase name="a" /><testcase name="b">'
           '<failure message="boom" /></testcase></testsuite></testsuites>')
    assert logic.parse_junit(xml) == {"a": True, "b": False}


@pytest.mark.parametrize("xml", ["", "<testsuites>", "<testsuites></testsuites>",
                                 "<testsuites><testcase /></testsuites>"])
def test_junit_bad(xml):
    with pytest.raises(BenchError):
        logic.parse_junit(xml)


def test_pump_start_row_is_the_sequencers_wait_at_100_mhz():
    """The row pump_start (signoff/tervane.toml) bounds the pump's start by the logic's wait:
    CP_SETTLE reference cycles (rtl/tv_seq.sv's default) at 100 MHz, the fastest reference."""
    import re
    import tomllib
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    m = re.findall(r"parameter\s+int\s+CP_SETTLE\s*=\s*(\d+)", (root / "rtl/tv_seq.sv").read_text())
    assert len(m) == 1
    rows = [r for r in tomllib.loads((root / "signoff/tervane.toml").read_text())["spec"]
            if r["name"] == "pump_start"]
    assert len(rows) == 1 and rows[0]["unit"] == "us"
    assert rows[0]["max"] == pytest.approx(int(m[0]) / 100e6 * 1e6, rel=1e-12)

"""Known-answer tests of the sweeps' readers and statistics (scripts/sweeplib.py,
scripts/sweep_pump.py, scripts/sweep_lock.py). A missing or garbled input must raise, never read
as a zero or a pass. Inputs in tests/cases/sweeps (its README says what each is)."""
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sweep_lock  # noqa: E402
import sweep_pump  # noqa: E402
import sweeplib  # noqa: E402
from sweeplib import SweepError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sweeps"


def case(name):
    return (CASES / name).read_text()


# ---------------- statistics ----------------

def test_stats_known_answer():
    st = sweeplib.stats([1.0, 2.0, 3.5, 0.5], 3.0)
    assert st["n"] == 4
    assert st["mean"] == pytest.approx(1.75)
    # sample sigma: squares 0.5625 + 0.0625 + 3.0625 + 1.5625 = 5.25, over 3
    assert st["sigma"] == pytest.approx(math.sqrt(1.75))
    assert st["worst"] == 3.5 and st["worst_at"] == 2
    assert st["least"] == 0.5
    assert st["over"] == 1


def test_stats_worst_in_both_orders():
    a = sweeplib.stats([0.4, 2.9], 3.0)
    b = sweeplib.stats([2.9, 0.4], 3.0)
    assert a["worst"] == b["worst"] == 2.9
    assert (a["worst_at"], b["worst_at"]) == (1, 0)
    assert a["over"] == b["over"] == 0
    assert sweeplib.stats([3.0, 3.01], 3.0)["over"] == 1        # at the limit meets it


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")],
                                    [1.0, "2"], [1.0, None]])
def test_stats_refuses(values):
    with pytest.raises(SweepError):
        sweeplib.stats(values, 3.0)


def test_median():
    assert sweeplib.median([3, 1, 2]) == 2
    assert sweeplib.median([4, 1, 2, 3]) == 2.5
    with pytest.raises(SweepError):
        sweeplib.median([])


def test_load_summary_needs_samples():
    rec = {"cores": 8, "watch": ["ngspice"], "load_samples": [
        {"t_s": 0, "load1": 10.0, "others": 4, "mine": 2},
        {"t_s": 30, "load1": 2.0, "others": 0, "mine": 1}]}
    s = sweeplib.load_summary(rec)
    assert "at most 2" in s and "2.0-10.0" in s and "0-4" in s
    with pytest.raises(SweepError):
        sweeplib.load_summary({"cores": 8, "watch": [], "load_samples": []})


# ---------------- the pump sweep ----------------

def test_values_known_answer():
    got = sweep_pump.read_values(case("values.csv"), "pump_mismatch_seeds", "tt")
    assert got == {1: 0.8030028, 2: 0.182446, 3: 3.4483419}
    assert sweep_pump.read_values_nominal(case("values.csv")) == pytest.approx(0.2021282)


@pytest.mark.parametrize("text", [
    "",                                                                        # empty
    "row,where,value\npump_mismatch_seeds,tt sample 1,0.8\n",                  # wrong header
    "row,where,value,unit,netlist\npump_mismatch_seeds,tt sample 1,0.8,%\n",   # short line
    "row,where,value,unit,netlist\npump_mismatch_seeds,tt,0.8,%,schematic\n",  # no sample number
    "row,where,value,unit,netlist\npump_mismatch_seeds,tt sample 1,0.8,%,schematic\n"
    "pump_mismatch_seeds,tt sample 1,0.9,%,schematic\n",                       # sample twice
    "row,where,value,unit,netlist\npump_mismatch_seeds,tt sample 1,nan,%,schematic\n",
    "row,where,value,unit,netlist\npump_mismatch_seeds,tt sample 1,0.8,mA,schematic\n",
])
def test_values_garbled(text):
    with pytest.raises(SweepError):
        sweep_pump.read_values(text, "pump_mismatch_seeds", "tt")


def test_values_garbled_case():
    with pytest.raises(SweepError):
        sweep_pump.read_values(case("values_garbled.csv"), "pump_mismatch_seeds", "tt")


def test_log_figure_known_answer():
    log = case("pump_run.log")
    assert sweep_pump.read_log_figure(log, "mismatch_pct") == pytest.approx(0.8030028)
    assert sweep_pump.read_log_figure(log, "pulse_offset_ps") == pytest.approx(-13.97992690)


@pytest.mark.parametrize("text", ["", "mismatch_pct = 0.8\nmismatch_pct = 0.9\n",
                                  "mismatch_pct = 0.8e\n", "mismatch_pct =\n"])
def test_log_figure_garbled(text):
    with pytest.raises(SweepError):
        sweep_pump.read_log_figure(text, "mismatch_pct")


def test_seed():
    assert sweep_pump.read_seed("* run\n.option seed=17 \n.temp 27\n") == 17
    for bad in ("* no seed\n", ".option seed=1\n.option seed=2\n"):
        with pytest.raises(SweepError):
            sweep_pump.read_seed(bad)


def test_row_limit(tmp_path):
    assert sweep_pump.row_limit(ROOT / "signoff" / "tervane.limits.toml",
                                "pump_mismatch_seeds") == (3.0, 30)
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]]\nname = \"pump_mismatch_seeds\"\nmax = \n")
    with pytest.raises(SweepError):
        sweep_pump.row_limit(bad, "pump_mismatch_seeds")
    with pytest.raises(SweepError):
        sweep_pump.row_limit(ROOT / "signoff" / "tervane.limits.toml", "no_such_row")


def fake_run(root, n, values="values.csv"):
    spec = root / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / values, spec / "values.csv")
    vals = sweep_pump.read_values(case(values), "pump_mismatch_seeds", "tt")
    for k in range(1, n + 1):
        d = spec / "pump" / ("tt_sample_%d" % k)
        d.mkdir(parents=True)
        if k in vals:
            (d / "run.log").write_text("mismatch_pct = %.7e at= 4e-01\n" % vals[k])
        (d / "run.sp").write_text("* run\n.option seed=%d\n" % k)
    return spec


def test_collect_known_answer(tmp_path):
    fake_run(tmp_path, 3)
    got, problems, nom = sweep_pump.collect(tmp_path, 3)
    assert problems == []
    assert got == {1: (0.8030028, 1), 2: (0.182446, 2), 3: (3.4483419, 3)}
    assert nom == pytest.approx(0.2021282)


def test_collect_missing_and_disagreeing(tmp_path):
    spec = fake_run(tmp_path, 4)                      # sample 4: no value, no log
    (spec / "pump" / "tt_sample_2" / "run.log").write_text("mismatch_pct = 0.5 at= 0.4\n")
    got, problems, _ = sweep_pump.collect(tmp_path, 4)
    assert sorted(got) == [1, 3]
    assert len(problems) == 2
    assert problems[0].startswith("sample 2") and problems[1].startswith("sample 4")


def test_collect_no_values(tmp_path):
    with pytest.raises(SweepError):
        sweep_pump.collect(tmp_path, 3)


def test_histogram_bins():
    assert sweep_pump.histogram_bins([0.0, 0.12, 0.26], 0.1) == pytest.approx([0, 0.1, 0.2, 0.3])


# ---------------- the lock sweep ----------------

def test_printed():
    out = "search_residual_pct = -0.035\nlock_time_us = 20.650\n"
    assert sweep_lock.read_printed(out, "lock_time_us") == pytest.approx(20.65)
    assert sweep_lock.read_printed(out, "search_residual_pct") == pytest.approx(-0.035)
    assert sweep_lock.read_printed("", "lock_time_us") is None
    for bad in ("lock_time_us = x\n", "lock_time_us = 1\nlock_time_us = 2\n", "lock_time_us = nan\n"):
        with pytest.raises(SweepError):
            sweep_lock.read_printed(bad, "lock_time_us")


def test_record_known_answer():
    bad, figures = sweep_lock.read_record(case("results_locked.jsonl"))
    assert bad == []
    assert sweep_lock.record_figure(figures, "lock_time_us") == pytest.approx(20.65)
    bad, figures = sweep_lock.read_record(case("results_calfail.jsonl"))
    assert bad == ["locks from power-up (tt 45 MHz) within 4000 reference cycles: state CALFAIL, cal_fail 1"]
    assert sweep_lock.record_figure(figures, "lock_time_us") is None


@pytest.mark.parametrize("text", [
    "",                                                                      # no record
    "{not json\n",
    '{"case": "holdover", "checks": 0, "failed": 0, "items": [], "figures": {}}\n',
    '{"case": "cold_start", "checks": 1, "failed": 0, "items": [{"name": "a", "ok": false, '
    '"detail": ""}], "figures": {}}\n',                                      # counts disagree
    '{"case": "cold_start", "checks": 0, "failed": 0, "figures": {}}\n',     # no items
])
def test_record_garbled(text):
    with pytest.raises(SweepError):
        sweep_lock.read_record(text)


def test_trace_known_answer():
    at_lock, last = sweep_lock.read_trace(case("trace_locked.txt"))
    assert at_lock == (6, 32, "LOCKED")          # the search's tap trial 33 cleared to 32
    assert last == (6, 32, "LOCKED")
    at_lock, last = sweep_lock.read_trace(case("trace_calfail.txt"))
    assert at_lock is None and last == (0, 0, "CALFAIL")


@pytest.mark.parametrize("text", ["", "# only a header\n", "1e-8 BIAS 8 32 0.0 0.0\n",
                                  "1e-8 BIAS 8 x 0.0 0.0 0\n"])
def test_trace_garbled(text):
    with pytest.raises(SweepError):
        sweep_lock.read_trace(text)


def test_judge_locked():
    r = sweep_lock.judge(0, "search_residual_pct = -0.035\nlock_time_us = 20.650\n",
                         case("results_locked.jsonl"), case("trace_locked.txt"), 25.0)
    assert r["miss"] == []
    assert (r["lock_us"], r["band"], r["tap"]) == (20.65, 6, 32)
    assert r["residual_pct"] == pytest.approx(-0.035)


def test_judge_over_limit_is_a_miss():
    r = sweep_lock.judge(0, "lock_time_us = 20.650\n", case("results_locked.jsonl"),
                         case("trace_locked.txt"), 20.0)
    assert r["miss"] == ["lock time 20.650 us over the 20 us limit"]


def test_judge_calfail_is_a_miss():
    r = sweep_lock.judge(1, "", case("results_calfail.jsonl"), case("trace_calfail.txt"), 25.0)
    assert r["lock_us"] is None and r["band"] is None
    assert "no lock" in r["miss"]
    assert any("cal_fail 1" in m for m in r["miss"])
    assert r["last"] == [0, 0, "CALFAIL"]


def test_judge_refuses():
    with pytest.raises(SweepError):            # no record: the simulation did not finish
        sweep_lock.judge(1, "", None, None, 25.0)
    with pytest.raises(SweepError):            # exit 0 with a failed check
        sweep_lock.judge(0, "lock_time_us = 1.0\n", case("results_calfail.jsonl"),
                         case("trace_calfail.txt"), 25.0)
    with pytest.raises(SweepError):            # printed and recorded lock times disagree
        sweep_lock.judge(0, "lock_time_us = 10.650\n", case("results_locked.jsonl"),
                         case("trace_locked.txt"), 25.0)


def test_judge_no_trace_is_a_miss():
    r = sweep_lock.judge(0, "lock_time_us = 20.650\n", case("results_locked.jsonl"), None, 25.0)
    assert r["miss"] == ["no trace"]


def test_lock_limit():
    assert sweep_lock.limit_of(ROOT / "signoff" / "tervane.limits.toml") == 25.0

"""The time table of a sign-off run (scripts/time_table.py): its reading of the run's folders,
with known answers, and inputs that must stop it."""
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("time_table", ROOT / "scripts/time_table.py")
tt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tt)


def bench_run(root, bench, point, start, end, cpu=None, deck=False, runs=()):
    """A bench run's folder as signoff leaves it: the command line written at START, the log last
    written at END (seconds), bench.time with CPU, and RUNS: (relative path, wall, cpu)."""
    run = root / "spec" / bench / point
    run.mkdir(parents=True)
    log = run / ("run.log" if deck else "command.log")
    cmd = run / (log.name + ".cmd")
    cmd.write_text("cd x && y\n")
    log.write_text("figure = 1\n")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))
    if cpu is not None:
        (run / "bench.time").write_text("wall_s %.3f cpu_s %.3f\n" % (end - start, cpu))
    for rel, wall, c in runs:
        f = run / rel
        f.parent.mkdir(parents=True, exist_ok=True)
        with open(f, "a") as out:                   # a retry in the same folder adds a line
            out.write("wall_s %.3f cpu_s %.3f\n" % (wall, c))
    return run


def test_a_run_reads_back_its_times_and_parts(tmp_path):
    root = tmp_path / "tervane"
    t0 = 1.7e9
    bench_run(root, "loop", "tt", t0 + 60, t0 + 1260, cpu=2100.0, runs=[
        ("blocks/ring/band08/run0/ring.log.time", 40, 38),
        ("blocks/ring/band11/run0/ring.log.time", 42, 41),
        ("blocks/pdpump/x+0/pd.log.time", 20, 19),
        ("settle/settle.log.time", 300, 290),
        ("step/preset0/mdll.log.time", 90, 88),
        ("lock/preset0/mdll.log.time", 85, 84),
        ("step/mdll/mdll.log.time", 320, 318),
        ("lock/mdll/mdll.log.time", 300, 299)])
    bench_run(root, "pump", "tt", t0, t0 + 5, deck=True)
    runs = tt.bench_runs(root)
    loop = [r for r in runs if r["bench"] == "loop"][0]
    assert loop["end"] - loop["start"] == pytest.approx(1200)
    assert loop["cpu"] == pytest.approx(2100)
    parts = loop["parts"]
    assert parts["block measurements: ring table"] == [2, pytest.approx(79), pytest.approx(82)]
    assert parts["preset tries"] == [2, pytest.approx(172), pytest.approx(175)]
    assert parts["transistor runs"] == [2, pytest.approx(617), pytest.approx(620)]
    assert parts["settling run"][0] == 1
    pump = [r for r in runs if r["bench"] == "pump"][0]
    assert pump["deck"] and pump["cpu"] is None
    text = tt.table(runs, "a test run")
    # the loop started a minute after the first bench; its line carries its own figures
    line = [ln for ln in text.splitlines() if ln.startswith("| loop | tt |")][0]
    assert "| 1.0 | 1200 | 2100 |" in line
    assert "(deck) 5" in text
    # every bench together: 2100 s of the loop and 5 s of the deck bench
    assert "35.1 CPU minutes" in text


def test_a_retried_run_in_the_same_folder_counts_both_runs(tmp_path):
    """Two lines in one .time file (a point run again, longer): 2 runs, wall 3 + 5, CPU 2 + 4."""
    root = tmp_path / "tervane"
    bench_run(root, "line", "tt", 1.7e9, 1.7e9 + 60, cpu=7.0, runs=[
        ("line/b00_v040/ring.log.time", 3, 2), ("line/b00_v040/ring.log.time", 5, 4)])
    f = root / "spec/line/tt/line/b00_v040/ring.log.time"
    assert tt.read_time(f) == (8.0, 6.0)
    assert tt.read_time(f, runs=True) == (8.0, 6.0, 2)
    assert tt.bench_runs(root)[0]["parts"]["line"] == [2, 6.0, 8.0]


def test_parts_are_named_by_what_they_measure():
    assert tt.part_of(("blocks", "noise", "kick", "kick.log.time")) == "noise"
    assert tt.part_of(("blocks", "lockwin", "f640", "rec.log.time")) == "block measurements: lockwin"
    assert tt.part_of(("step", "preset3", "mdll.log.time")) == "preset tries"
    assert tt.part_of(("step", "mdll", "mdll.log.time")) == "transistor runs"
    assert tt.part_of(("ripple1", "supply.log.time")) == "transistor runs"
    assert tt.part_of(("op", "ring", "band08", "run0", "ring.log.time")) == "operating point"
    assert tt.part_of(("coldstart_50mhz", "coldstart.log.time")) == "cold starts"
    assert tt.part_of(("div8", "part0", "div8_states.log.time")) == "div8"


def test_a_fault_run_is_grouped_under_its_fault(tmp_path):
    root = tmp_path / "tervane"
    t0 = 1.7e9
    bench_run(root, "model", "tt", t0, t0 + 100, cpu=150.0)
    bench_run(root / "faults" / "loopcap_four_units" / "run", "model", "tt", t0 + 200, t0 + 500,
              cpu=400.0)
    runs = tt.bench_runs(root)
    faults = sorted(r["fault"] for r in runs)
    assert faults == ["", "loopcap_four_units"]
    assert "fault loopcap_four_units" in tt.table(runs, "x")


@pytest.mark.parametrize("text", ["wall_s 12\n", "wall_s 12 cpu_s x\n", "", "wall_s -1 cpu_s 2\n",
                                  "wall_s 1 cpu_s 1\ncpu_s 2 wall_s 1\n"])
def test_a_garbled_time_file_stops_it(tmp_path, text):
    f = tmp_path / "a.time"
    f.write_text(text)
    with pytest.raises(tt.TimeError):
        tt.read_time(f)


def test_a_command_bench_without_its_bench_time_or_log_stops_it(tmp_path):
    root = tmp_path / "tervane"
    bench_run(root, "line", "tt", 1.7e9, 1.7e9 + 100)          # no bench.time
    with pytest.raises(tt.TimeError, match="bench.time"):
        tt.bench_runs(root)
    other = tmp_path / "other"
    run = bench_run(other, "line", "tt", 1.7e9, 1.7e9 + 100, cpu=10.0)
    (run / "command.log").unlink()
    with pytest.raises(tt.TimeError, match="no command.log"):
        tt.bench_runs(other)


def test_a_folder_without_bench_runs_stops_it(tmp_path):
    with pytest.raises(tt.TimeError):
        tt.bench_runs(tmp_path)
    with pytest.raises(tt.TimeError):
        tt.bench_runs(tmp_path / "missing")

"""Where a sign-off run's time goes: a table of every bench run, by part, from the run's logs.

    python3 scripts/time_table.py [--out doc/ci-time.md] [--run "words naming the run"] FOLDER...

FOLDER: a sign-off run's output (build/signoff/tervane, build/signoff/pfdcp), or any folder above
one. Every bench run of it, the planted faults' runs included, is a folder .../spec/BENCH/POINT
that signoff made, holding the command's log (command.log, a command bench) or the deck's
(run.log) and the command line signoff wrote beside it when it started the run (*.log.cmd):
- the bench's start is that command line's file time, its end the log's last write;
- its CPU time is bench.time (benches/__init__.py: the bench process and every child it waited
  for), or for a deck bench, one ngspice run, its wall time;
- its parts are the ngspice runs (and the model bench's cold starts) under it, each with its own
  NAME.log.time (benches/spice.py's timed(): a line 'wall_s X cpu_s Y' a run, a retry in the
  same folder adding its own), grouped by what they measure
  (part_of()).
The table gives each bench at each corner: its start from the run's first, its wall time, its CPU
time, and every part's runs, CPU and summed wall time (runs of one part may overlap). Missing or
garbled timing files fail: a bench folder with a command log and no bench.time, a .time file
without both numbers, a log without its command line.
"""
import argparse
import re
import sys
from pathlib import Path

CMD_LOGS = ("command.log", "run.log")


class TimeError(RuntimeError):
    """A run folder whose times can't be read."""


def read_time(path, runs=False):
    """(wall_s, cpu_s) of a .time file, summed over its lines, one 'wall_s X cpu_s Y' a run
    (a run made again in the same folder adds its line); with RUNS, (wall, cpu, lines).
    TimeError when the file is missing or empty, or a line is garbled or negative."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise TimeError("%s: %s" % (path, exc)) from None
    wall = cpu = 0.0
    lines = text.splitlines()
    for line in lines:
        m = re.fullmatch(r"\s*wall_s\s+([0-9]+(?:\.[0-9]*)?)\s+cpu_s\s+([0-9]+(?:\.[0-9]*)?)\s*",
                         line)
        if not m:
            raise TimeError("%s: unreadable line %r" % (path, line))
        wall += float(m.group(1))
        cpu += float(m.group(2))
    if not lines:
        raise TimeError("%s: holds no run" % path)
    return (wall, cpu, len(lines)) if runs else (wall, cpu)


def part_of(rel):
    """The part of a bench that an ngspice run (its .time file's path below the bench run's
    folder, as a tuple of names) belongs to."""
    top = rel[0]
    if top == "blocks":
        if len(rel) > 2 and rel[1] == "noise":
            return "noise"
        if len(rel) > 2 and rel[1] == "ring":
            return "block measurements: ring table"
        return "block measurements: %s" % (rel[1] if len(rel) > 2 else "other")
    if top == "settle":
        return "settling run"
    if top in ("entry", "step", "lock"):     # step and lock: the transistor runs of older logs
        return "transistor runs" if rel[1] == "mdll" else "preset tries"
    if top == "preset":
        return "preset tries"
    if top.startswith("ripple") or top == "quiet":
        return "transistor runs"
    if top == "op":
        return "operating point"
    if top.startswith("coldstart"):
        return "cold starts"
    if len(rel) == 1:
        return "runs"
    return top


def bench_runs(folder):
    """Every bench run below FOLDER: dicts of config (the run's folder name above spec), fault
    (the fault's name, or ''), bench, point, start, end, cpu, deck, parts {part: [runs, cpu,
    wall]}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimeError("%s is not a folder" % folder)
    found = []
    for cmd in sorted(folder.rglob("*.log.cmd")):
        run = cmd.parent
        parts = run.relative_to(folder.parent).parts
        if len(parts) < 4 or parts[-3] != "spec" or cmd.name[:-4] not in CMD_LOGS:
            continue
        log = run / cmd.name[:-4]
        if not log.is_file():
            raise TimeError("%s has no %s" % (run, log.name))
        deck = log.name == "run.log"
        start, end = cmd.stat().st_mtime, log.stat().st_mtime
        above = parts[:-3]
        fault = ""
        if "faults" in above or any(p.startswith("fault") for p in above):
            fault = above[-2] if len(above) >= 2 and above[-1] == "run" else above[-1]
        rec = {"config": above[0], "fault": fault, "bench": parts[-2], "point": parts[-1],
               "start": start, "end": end, "deck": deck, "parts": {}}
        if deck:
            rec["cpu"] = None
        else:
            if not (run / "bench.time").is_file():
                raise TimeError("%s: a command bench's run without bench.time" % run)
            rec["cpu"] = read_time(run / "bench.time")[1]
        for t in sorted(run.rglob("*.time")):
            if t.name == "bench.time":
                continue
            rel = t.relative_to(run).parts
            wall, cpu, n = read_time(t, runs=True)
            agg = rec["parts"].setdefault(part_of(rel), [0, 0.0, 0.0])
            agg[0] += n
            agg[1] += cpu
            agg[2] += wall
        found.append(rec)
    if not found:
        raise TimeError("no bench run (spec/BENCH/POINT with a command line and its log) "
                        "below %s" % folder)
    return found


def _point_key(point):
    corner = point.split()[0]
    order = {"tt": 0, "ss_hot": 1, "ff_cold": 2}
    m = re.search(r"sample (\d+)", point)
    return (order.get(corner, 9), corner, int(m.group(1)) if m else 0)


def table(runs, name):
    """The report's markdown text."""
    t0 = min(r["start"] for r in runs)
    t1 = max(r["end"] for r in runs)
    lines = ["# Where the sign-off run's time goes", "",
             "Generated by `scripts/time_table.py` from the logs of %s; do not edit." % name, "",
             "Start is minutes from the run's first bench; wall and CPU are seconds. CPU is the "
             "bench process with every child it waited for (`bench.time`); a deck bench (one "
             "ngspice run, signoff's own) gives its wall time only. Parts: ngspice runs (and "
             "cold starts) by what they measure, `runs / CPU s / summed wall s` (runs of a part "
             "overlap where the bench runs two at a time). From the first bench's start to the "
             "last bench's end: %.1f min." % ((t1 - t0) / 60), ""]
    groups = {}
    for r in runs:
        groups.setdefault((r["config"], r["fault"]), []).append(r)
    total_cpu, total_wall = 0.0, 0.0
    for (config, fault), rs in sorted(groups.items(), key=lambda kv: (kv[0][1] != "", kv[0])):
        title = "configuration %s" % config + (", fault %s" % fault if fault else "")
        lines += ["## %s" % title, "",
                  "| bench | corner | start (min) | wall (s) | CPU (s) | parts |",
                  "|---|---|---|---|---|---|"]
        samples = [r for r in rs if "sample" in r["point"]]
        plain = [r for r in rs if "sample" not in r["point"]]
        for r in sorted(plain, key=lambda r: (r["start"], r["bench"])):
            wall = r["end"] - r["start"]
            cpu = r["cpu"]
            total_wall += wall
            total_cpu += cpu if cpu is not None else wall
            parts = "; ".join("%s %d / %.0f / %.0f" % (k, n, c, w)
                              for k, (n, c, w) in sorted(r["parts"].items(),
                                                         key=lambda kv: -kv[1][1]))
            lines.append("| %s | %s | %.1f | %.0f | %s | %s |"
                         % (r["bench"], r["point"], (r["start"] - t0) / 60, wall,
                            "%.0f" % cpu if cpu is not None else "(deck) %.0f" % wall,
                            parts or "-"))
        by_bench = {}
        for r in samples:
            by_bench.setdefault(r["bench"], []).append(r)
        for bench, ss in sorted(by_bench.items()):
            wall = sum(r["end"] - r["start"] for r in ss)
            cpu = sum(r["cpu"] if r["cpu"] is not None else r["end"] - r["start"] for r in ss)
            total_wall += wall
            total_cpu += cpu
            lines.append("| %s | %d mismatch samples | %.1f | %.0f (summed) | %.0f | - |"
                         % (bench, len(ss), (min(r["start"] for r in ss) - t0) / 60, wall, cpu))
        lines.append("")
    lines += ["Every bench run together: %.1f CPU minutes (a deck bench counted by its wall "
              "time), %.1f minutes of summed wall time." % (total_cpu / 60, total_wall / 60), ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+")
    ap.add_argument("--out", help="write the table here (default: print it)")
    ap.add_argument("--run", default=None, help="words naming the run, for the table's heading")
    a = ap.parse_args(argv)
    runs = []
    for f in a.folders:
        runs += bench_runs(f)
    text = table(runs, a.run or "the sign-off run in %s" % ", ".join(a.folders))
    if a.out:
        Path(a.out).write_text(text)
    else:
        print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TimeError as exc:
        print("time_table: %s" % exc, file=sys.stderr)
        sys.exit(1)

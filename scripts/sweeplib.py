"""Shared parts of the sweeps (scripts/sweep_pump.py, scripts/sweep_lock.py): the run record
(commit, command, wall time, processes, the machine's load while it ran) and the readers and
statistics that the sweeps' reports are made from. Readers raise SweepError on a missing or
garbled input; nothing unread is ever taken as a zero or a pass (tests/test_sweeps.py).
"""
import json
import math
import os
import subprocess
import threading
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SweepError(Exception):
    """A sweep's run or one of its inputs is missing, failed or garbled."""


# ---------------- the run record ----------------

def git(*args):
    p = subprocess.run(["git"] + list(args), cwd=ROOT, stdout=subprocess.PIPE,
                       stderr=subprocess.PIPE, text=True)
    if p.returncode != 0:
        raise SweepError("git %s failed: %s" % (" ".join(args), p.stderr.strip()))
    return p.stdout.rstrip("\n")


def commit_state(paths):
    """(commit, dirty paths) of the worktree: the sources under PATHS that differ from HEAD."""
    head = git("rev-parse", "--short=7", "HEAD").strip()
    dirty = [line[3:] for line in git("status", "--porcelain", "--", *paths).splitlines() if line.strip()]
    return head, dirty


def other_processes(names, mine):
    """How many processes named in NAMES run on the machine and are not in the set MINE."""
    n = 0
    for d in Path("/proc").iterdir():
        if not d.name.isdigit() or int(d.name) in mine:
            continue
        try:
            comm = (d / "comm").read_text().strip()
        except OSError:
            continue
        if comm in names:
            n += 1
    return n


def descendants(pid):
    """The pids below PID (children, grandchildren, ...), from /proc."""
    kids = {}
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            ppid = int((d / "stat").read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        kids.setdefault(ppid, []).append(int(d.name))
    out, todo = set(), [pid]
    while todo:
        for k in kids.get(todo.pop(), []):
            if k not in out:
                out.add(k)
                todo.append(k)
    return out


class Sampler:
    """Every EVERY_S seconds, in a thread: the 1-minute load average, this process's own
    simulator processes (its descendants named in WATCH) and every other one on the machine."""

    def __init__(self, every_s=30.0, watch=("ngspice", "vvp", "iverilog")):
        self.every_s, self.watch, self.samples = every_s, tuple(watch), []
        self._stop = threading.Event()
        self._t0 = time.time()
        self._th = threading.Thread(target=self._loop, daemon=True)

    def _loop(self):
        while not self._stop.is_set():
            mine = descendants(os.getpid()) | {os.getpid()}
            self.samples.append({"t_s": round(time.time() - self._t0, 1),
                                 "load1": round(os.getloadavg()[0], 2),
                                 "others": other_processes(self.watch, mine),
                                 "mine": sum(1 for p in mine if _comm(p) in self.watch)})
            self._stop.wait(self.every_s)

    def __enter__(self):
        self._t0 = time.time()
        self.start = datetime.now(timezone.utc)
        self._th.start()
        return self

    def __exit__(self, *exc):
        self._stop.set()
        self._th.join()
        self.end = datetime.now(timezone.utc)
        self.wall_s = round(time.time() - self._t0, 1)
        return False

    def record(self):
        return {"start_utc": self.start.strftime("%Y-%m-%d %H:%M:%S"),
                "end_utc": self.end.strftime("%Y-%m-%d %H:%M:%S"), "wall_s": self.wall_s,
                "cores": os.cpu_count(), "watch": list(self.watch), "load_samples": self.samples}


def timed_run(cmd, log_path, every_s=30.0, watch=("ngspice", "vvp", "iverilog")):
    """Run CMD (a list) from the project's root, its output to LOG_PATH, under a Sampler.
    Returns the record: command, start and end (UTC), wall seconds, exit code, load samples."""
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log, Sampler(every_s, watch) as smp:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True).returncode
    rec = {"command": " ".join(cmd), "exit": rc}
    rec.update(smp.record())
    return rec


def _comm(pid):
    try:
        return (Path("/proc") / str(pid) / "comm").read_text().strip()
    except OSError:
        return ""


def load_summary(rec):
    """Words for what else ran, from a run record's samples."""
    s = rec.get("load_samples") or []
    if not s:
        raise SweepError("the run record has no load samples")
    loads = [x["load1"] for x in s]
    others = [x["others"] for x in s]
    mine = [x["mine"] for x in s]
    return ("%d cores; this run's simulator processes at most %d (sampled every 30 s); the 1-minute "
            "load average %.1f-%.1f (median %.1f); other simulator processes on the machine "
            "(%s, not this run's) %d-%d, median %d"
            % (rec["cores"], max(mine), min(loads), max(loads), median(loads),
               ", ".join(rec["watch"]), min(others), max(others), int(median(others))))


def wall_words(seconds):
    m, s = divmod(int(round(seconds)), 60)
    return "%d min %02d s" % (m, s) if m else "%d s" % s


# ---------------- statistics ----------------

def median(xs):
    xs = sorted(xs)
    if not xs:
        raise SweepError("median of nothing")
    n = len(xs)
    return xs[n // 2] if n % 2 else 0.5 * (xs[n // 2 - 1] + xs[n // 2])


def stats(values, limit):
    """Mean, sample sigma (n-1), worst (largest), where the worst is (its index), and the count
    over LIMIT, of a list of finite numbers (at least two)."""
    if len(values) < 2:
        raise SweepError("%d values: a sigma needs at least two" % len(values))
    for v in values:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SweepError("a value is not a finite number: %r" % (v,))
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    k = max(range(n), key=lambda i: values[i])
    return {"n": n, "mean": mean, "sigma": sigma, "worst": values[k], "worst_at": k,
            "least": min(values), "over": sum(1 for v in values if v > limit)}


def write_json(path, obj):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(obj, indent=1) + "\n")


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise SweepError("no %s: %s" % (what, path))
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise SweepError("garbled %s %s: %s" % (what, path, exc)) from None

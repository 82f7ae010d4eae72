"""The model's lock time from power-up over every reference from 50 to 100 MHz in 5 MHz steps,
at the three corners: runs the sweep and writes its report (make sweep-lock).

    python3 scripts/sweep_lock.py [--jobs J] [--report-only]

For each corner (tt, ss_hot, ff_cold) and reference, tb/coldstart.py (the logic, tv_logic, in
Icarus through cocotb around the model's Mdll, the model bench's cold start) on the corner's
measured parameters tests/cases/params_<corner>.json, seed 1 (the model bench's), with --trace;
J cold starts at a time. Each run's folder is build/sweeps/lock/<corner>_<MHz>mhz (coldstart.log,
results.jsonl, trace.txt). From each: the lock time (printed, and the case record's figure), the
search's residual (printed), the band and tap at which the logic first reads locked (the trace),
every failed check of the case (cal_fail, no lock within the bench's 4000 reference cycles, ...)
as the bench words it. Writes doc/sweeps/lock_time.md (generated: its first lines say so) against
the specification's 25 us (read from signoff/tervane.limits.toml, row lock_time) and the run
record build/sweeps/lock_run.json. --report-only rewrites the report from the runs on disk.
Exits non-zero when a cold start misses the limit, fails, or can't be read; the report is
written first, with every miss listed.
"""
import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sweeplib as sl  # noqa: E402
from sweeplib import ROOT, SweepError  # noqa: E402

OUT = ROOT / "build" / "sweeps" / "lock"
DOC = ROOT / "doc" / "sweeps" / "lock_time.md"
CORNERS = ("tt", "ss_hot", "ff_cold")
FREFS_MHZ = tuple(range(50, 101, 5))
SEED = 1                     # the model bench's cold-start seed (benches/model.py, SEED)
N = 8
COLDSTART = ROOT / "tb" / "coldstart.py"
PARAMS = "tests/cases/params_%s.json"


# ---------------- readers (tests/test_sweeps.py) ----------------

def read_printed(text, name):
    """The value of 'name = X' printed once by tb/coldstart.py; None when not printed."""
    got = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), text, re.MULTILINE)
    if not got:
        return None
    if len(got) > 1:
        raise SweepError("%s printed %d times" % (name, len(got)))
    try:
        v = float(got[0])
    except ValueError:
        raise SweepError("%s printed garbled: %r" % (name, got[0])) from None
    if not math.isfinite(v):
        raise SweepError("%s printed %r" % (name, got[0]))
    return v


def read_record(text):
    """The one cold_start record of results.jsonl: (failed items as 'name: detail', figures)."""
    recs = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            recs.append(json.loads(line))
        except json.JSONDecodeError:
            raise SweepError("results.jsonl: a garbled line: %r" % line[:80]) from None
    if len(recs) != 1 or recs[0].get("case") != "cold_start":
        raise SweepError("results.jsonl: %d records, not one cold_start record" % len(recs))
    r = recs[0]
    try:
        items = r["items"]
        bad = ["%s%s" % (i["name"], (": " + i["detail"]) if i["detail"] else "")
               for i in items if not i["ok"]]
        if int(r["failed"]) != len(bad) or int(r["checks"]) != len(items):
            raise SweepError("results.jsonl: the record's counts disagree with its items")
        figures = dict(r["figures"])
    except (KeyError, TypeError, ValueError) as exc:
        raise SweepError("results.jsonl: a record without %s" % exc) from None
    return bad, figures


def record_figure(figures, prefix):
    got = [v for k, v in figures.items() if k.split(" ")[0] == prefix]
    if len(got) > 1:
        raise SweepError("the record has %d %s figures" % (len(got), prefix))
    return float(got[0]) if got else None


def read_trace(text):
    """(band, tap, state) at the first reference rise where the logic reads locked, and (band,
    tap, state) at the trace's last row. Locked is None when it never locks."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 7:
            raise SweepError("trace: a line of %d fields: %r" % (len(f), line[:80]))
        try:
            rows.append((float(f[0]), f[1], int(f[2]), int(f[3]), float(f[4]), float(f[5]),
                         int(f[6])))
        except ValueError:
            raise SweepError("trace: a garbled line: %r" % line[:80]) from None
    if not rows:
        raise SweepError("trace: no rows")
    first = next((r for r in rows if r[6] == 1), None)
    last = rows[-1]
    return ((first[2], first[3], first[1]) if first else None), (last[2], last[3], last[1])


def judge(rc, stdout, record_text, trace_text, limit_us):
    """One cold start's result: lock time (us or None), residual (% or None), band and tap at
    lock, the final state, and its misses (a list of words; empty when it met everything)."""
    miss = []
    lock_p = read_printed(stdout, "lock_time_us")
    res_p = read_printed(stdout, "search_residual_pct")
    if record_text is None:
        raise SweepError("no case record (the simulation did not run to its end)")
    bad, figures = read_record(record_text)
    lock_r = record_figure(figures, "lock_time_us")
    res_r = record_figure(figures, "search_residual_pct")
    if lock_p is not None and (lock_r is None or abs(lock_p - lock_r) > 0.0015):
        raise SweepError("printed lock time %s and the record's %s disagree" % (lock_p, lock_r))
    lock_us = lock_p if lock_p is not None else lock_r
    res = res_p if res_p is not None else res_r
    at_lock, last = read_trace(trace_text) if trace_text is not None else (None, None)
    if trace_text is None:
        miss.append("no trace")
    miss += bad
    if rc != 0 and not bad:
        miss.append("tb/coldstart.py exited %d" % rc)
    if rc == 0 and (bad or lock_p is None):
        raise SweepError("exit 0 with failed checks or no lock time printed")
    if lock_us is None:
        miss.append("no lock")
    elif lock_us > limit_us:
        miss.append("lock time %.3f us over the %g us limit" % (lock_us, limit_us))
    if at_lock is not None and last is not None and at_lock[:2] != last[:2]:
        miss.append("band and tap moved after lock: %d/%d to %d/%d"
                    % (at_lock[0], at_lock[1], last[0], last[1]))
    return {"lock_us": lock_us, "residual_pct": res,
            "band": at_lock[0] if at_lock else None, "tap": at_lock[1] if at_lock else None,
            "last": list(last) if last else None, "miss": miss}


def limit_of(limits_path, row="lock_time"):
    import tomllib
    try:
        d = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SweepError("cannot read %s: %s" % (limits_path, exc)) from None
    got = [s for s in d.get("spec", []) if s.get("name") == row and "max" in s]
    if len(got) != 1:
        raise SweepError("%s: %d rows %s with a max" % (limits_path, len(got), row))
    return float(got[0]["max"])


# ---------------- the run ----------------

def one(corner, f_mhz):
    folder = OUT / ("%s_%dmhz" % (corner, f_mhz))
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("results.jsonl", "trace.txt", "coldstart.log"):
        (folder / stale).unlink(missing_ok=True)
    cmd = [sys.executable, str(COLDSTART.relative_to(ROOT)), "--params", PARAMS % corner,
           "--fref", "%.6g" % (f_mhz * 1e6), "--seed", str(SEED), "--dir", str(folder),
           "--trace", str(folder / "trace.txt")]
    p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (folder / "coldstart.log").write_text(p.stdout + p.stderr)
    (folder / "run.json").write_text(json.dumps({"command": cmd, "exit": p.returncode,
                                                 "stdout": p.stdout, "stderr": p.stderr}) + "\n")
    return p.returncode


def run_all(jobs):
    commit, dirty = sl.commit_state(["rtl", "tb", "model", "tests/cases", "scripts", "Makefile"])
    OUT.mkdir(parents=True, exist_ok=True)
    print("sweep-lock: %d cold starts, %d at a time (commit %s%s)"
          % (len(CORNERS) * len(FREFS_MHZ), jobs, commit,
             ", sources modified: " + " ".join(dirty) if dirty else ""), flush=True)
    with sl.Sampler() as smp, ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [(c, f, ex.submit(one, c, f)) for c in CORNERS for f in FREFS_MHZ]
        for c, f, fut in futs:
            print("  %s %d MHz: exit %d" % (c, f, fut.result()), flush=True)
    rec = {"command": "python3 scripts/sweep_lock.py --jobs %d" % jobs, "commit": commit,
           "dirty": dirty, "jobs": jobs}
    rec.update(smp.record())
    sl.write_json(OUT.parent / "lock_run.json", rec)


# ---------------- the report ----------------

def report():
    rec = sl.read_json(OUT.parent / "lock_run.json", "run record (make sweep-lock first)")
    limit = limit_of(ROOT / "signoff" / "tervane.limits.toml")
    results, unread = {}, []
    for c in CORNERS:
        for f in FREFS_MHZ:
            folder = OUT / ("%s_%dmhz" % (c, f))
            try:
                run = sl.read_json(folder / "run.json", "cold-start record")
                rj = folder / "results.jsonl"
                tr = folder / "trace.txt"
                results[(c, f)] = judge(run["exit"], run["stdout"],
                                        rj.read_text() if rj.is_file() else None,
                                        tr.read_text() if tr.is_file() else None, limit)
                results[(c, f)]["stderr"] = [x for x in run["stderr"].splitlines()
                                             if x.startswith("coldstart:")]
            except (SweepError, OSError, KeyError) as exc:
                unread.append("%s %d MHz: %s" % (c, f, exc))
    abouts = {}
    for c in CORNERS:
        d = sl.read_json(ROOT / (PARAMS % c), "parameters file")
        if d.get("corner") != c:
            raise SweepError("%s is the %s corner's file" % (PARAMS % c, d.get("corner")))
        abouts[c] = d.get("about", "(no about text)")
    misses = [(k, r) for k, r in results.items() if r["miss"]]
    lines = [
        "<!-- Generated by scripts/sweep_lock.py (make sweep-lock) from the runs in build/sweeps/lock;",
        "     do not edit by hand. -->",
        "# Lock time from power-up over 50-100 MHz references, three corners (model)",
        "",
        "Generated by `scripts/sweep_lock.py` (`make sweep-lock`). Each entry is one cold start of "
        "`tb/coldstart.py`: the logic (`rtl/`, tv_logic) in Icarus through cocotb around the "
        "edge-by-edge model (`tervane_model.Mdll`), from power-up through bias, band search, "
        "alignment and tracking to `locked`, seed %d, the same cold start as the model bench's "
        "lock-time rows. Lock time is from the release of reset to `locked`; band and tap are the "
        "search's codes when `locked` first reads 1 (the cold start's trace); the residual is "
        "the ring's free-running frequency error against N f_ref when the search hands over to "
        "alignment, as the cold start prints it. Kind: **model**, on measured parameters of the "
        "schematic." % SEED,
        "",
        "## Parameters",
        "",
    ]
    for c in CORNERS:
        lines.append("- %s: `%s`, whose \"about\" text reads: \"%s\"" % (c, PARAMS % c, abouts[c]))
    lines += [
        "",
        "These are the block measurements of one named run (the run and commit that the about "
        "text names), not of the commit below: the sweep is the model and the logic at this "
        "commit on those measured blocks. The sign-off's lock-time rows (80, 50 and 100 MHz) come "
        "from the model bench, which measures the blocks afresh in its own run, so its figures "
        "there may differ from these by the difference between the two measurements.",
        "",
        "## Run",
        "",
        "- Command: `%s` (from `make sweep-lock`); each cold start `python3 tb/coldstart.py "
        "--params tests/cases/params_<corner>.json --fref F --seed %d --dir build/sweeps/lock/"
        "<corner>_<MHz>mhz --trace .../trace.txt`" % (rec["command"], SEED),
        "- Commit: %s%s" % (rec["commit"], " (sources modified from it: %s)" % ", ".join(rec["dirty"])
                            if rec["dirty"] else "; the logic, bench, model and parameters "
                            "unmodified from it"),
        "- Wall time: %s (%s to %s UTC) for %d cold starts, %d at a time (each one Python process "
        "and one vvp)" % (sl.wall_words(rec["wall_s"]), rec["start_utc"], rec["end_utc"],
                          len(CORNERS) * len(FREFS_MHZ), rec["jobs"]),
        "- What else ran: %s" % sl.load_summary(rec),
        "",
        "## Result",
        "",
        "Limit: lock from power-up within %g us at every corner (specification, rows lock_time, "
        "lock_time_50mhz, lock_time_100mhz, which bind 80, 50 and 100 MHz; this sweep holds every "
        "reference between to the same figure)." % limit,
        "",
        "| f_ref | f_out | " + " | ".join("%s: lock time, band/tap, residual" % c for c in CORNERS)
        + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for f in FREFS_MHZ:
        cells = []
        for c in CORNERS:
            r = results.get((c, f))
            if r is None:
                cells.append("not read")
                continue
            t = "%.2f us" % r["lock_us"] if r["lock_us"] is not None else "no lock"
            bt = "%d/%d" % (r["band"], r["tap"]) if r["band"] is not None else "-"
            res = "%+.3f %%" % r["residual_pct"] if r["residual_pct"] is not None else "-"
            cells.append("%s%s, %s, %s" % (t, " **(miss)**" if r["miss"] else "", bt, res))
        lines.append("| %d MHz | %d MHz | %s |" % (f, N * f, " | ".join(cells)))
    lines.append("")
    for c in CORNERS:
        got = [(r["lock_us"], f) for (cc, f), r in results.items() if cc == c and r["lock_us"] is not None]
        if got:
            worst = max(got)
            lines.append("- %s: longest lock %.2f us at %d MHz (%.1f us under the limit); %d of %d "
                         "references locked within %g us" % (c, worst[0], worst[1], limit - worst[0],
                                                            sum(1 for t, _ in got if t <= limit),
                                                            len(FREFS_MHZ), limit))
        else:
            lines.append("- %s: no reference locked" % c)
    lines.append("")
    if misses or unread:
        lines.append("Misses and failures, as the cold start reports them:")
        lines.append("")
        for (c, f), r in sorted(misses, key=lambda x: (CORNERS.index(x[0][0]), x[0][1])):
            last = (r["last"][2], r["last"][0], r["last"][1]) if r["last"] else ("-", "-", "-")
            lines.append("- %s %d MHz: %s (last state %s, band %s, tap %s)"
                         % ((c, f, "; ".join(r["miss"])) + last))
        lines += ["- %s (not read)" % u for u in unread]
    else:
        lines.append("No miss: every cold start locked within %g us with every check of the "
                     "cold-start case met (residual within 0.6 %%, no cal_fail or loss of lock on "
                     "the way, lock held 200 reference cycles, every count exact)." % limit)
    lines.append("")
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(lines))
    print("wrote %s: %d cold starts read, %d misses, %d not read"
          % (DOC.relative_to(ROOT), len(results), len(misses), len(unread)))
    return 1 if (misses or unread) else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report-only", action="store_true")
    a = ap.parse_args()
    try:
        if not a.report_only:
            run_all(a.jobs)
        return report()
    except SweepError as exc:
        print("sweep-lock: %s" % exc, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

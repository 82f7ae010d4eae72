"""The pump's mismatch over 300 fixed seeds at tt: runs the sweep and writes its report.

    python3 scripts/sweep_pump.py run [--jobs J] [--samples N]   (make sweep-pump runs both steps)
    python3 scripts/sweep_pump.py report

run:    signoff sim signoff/tervane.toml pump --corner tt --samples N -j J --out build/sweeps/pump
        (the pump bench, benches/pump.sp, with the kit's mismatch drawn by the row
        pump_mismatch_seeds, seeds 1..N), its output in build/sweeps/pump/signoff.log and the run
        record (commit, command, wall time, processes, the machine's load) in
        build/sweeps/pump/run.json.
report: reads signoff's per-sample figures (spec/values.csv, checked against each sample's
        run.log and its deck's seed), and writes doc/sweeps/pump_seeds.md and the histogram
        doc/img/pump_seeds_tt.png (both generated: their first lines say so). The limit is the
        row's own, read from signoff/tervane.limits.toml. Exits non-zero when the run failed,
        a sample is missing, voided or garbled, or a sample misses the limit (the report is
        written first and lists what was read, what was not, and every miss).
"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sweeplib as sl  # noqa: E402
from sweeplib import ROOT, SweepError  # noqa: E402

OUT = ROOT / "build" / "sweeps" / "pump"
DOC = ROOT / "doc" / "sweeps" / "pump_seeds.md"
PNG = ROOT / "doc" / "img" / "pump_seeds_tt.png"
ROW = "pump_mismatch_seeds"
NOMINAL_ROW = "pump_mismatch"
FIGURE = "mismatch_pct"
CORNER = "tt"
CI_SAMPLES = 30             # the row's own samples in the limits file: CI's run


# ---------------- readers (tests/test_sweeps.py) ----------------

def row_limit(limits_path, row):
    """(max, samples) of ROW in the locked limits file."""
    try:
        d = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SweepError("cannot read %s: %s" % (limits_path, exc)) from None
    got = [s for s in d.get("spec", []) if s.get("name") == row]
    if len(got) != 1 or "max" not in got[0]:
        raise SweepError("%s has %d rows named %s with a max" % (limits_path, len(got), row))
    return float(got[0]["max"]), int(got[0].get("samples", 0))


def read_values(text, row, corner):
    """From signoff's spec/values.csv: {sample: value} of ROW's samples at CORNER ('CORNER
    sample N'), and the nominal value of the row without samples, if printed, under 'nominal'."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise SweepError("values.csv: header %r, not row,where,value,unit,netlist"
                         % (lines[0] if lines else ""))
    out = {}
    for rec in csv.reader(lines[1:]):
        if not rec:
            continue
        if len(rec) != 5:
            raise SweepError("values.csv: a line of %d fields: %r" % (len(rec), rec))
        name, where, value, unit, netlist = rec
        if name != row:
            continue
        m = re.fullmatch(r"%s sample (\d+)" % re.escape(corner), where.strip())
        if not m:
            raise SweepError("values.csv: %s at %r, not '%s sample N'" % (row, where, corner))
        k = int(m.group(1))
        if k in out:
            raise SweepError("values.csv: sample %d of %s twice" % (k, row))
        out[k] = _number(value, "values.csv, sample %d" % k)
        if unit != "%":
            raise SweepError("values.csv: sample %d in %r, not %%" % (k, unit))
    return out


def read_log_figure(text, name):
    """The one value that a run.log prints for NAME: a meas line ('name = X at= ...') or a print
    line ('name = X')."""
    got = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), text, re.MULTILINE)
    if len(got) != 1:
        raise SweepError("the log prints %s %d times (once expected)" % (name, len(got)))
    return _number(got[0], name)


def read_seed(deck_text):
    got = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", deck_text, re.MULTILINE | re.IGNORECASE)
    if len(got) != 1:
        raise SweepError("the deck sets the seed %d times (once expected)" % len(got))
    return int(got[0])


def _number(s, where):
    try:
        v = float(s)
    except ValueError:
        raise SweepError("%s: garbled number %r" % (where, s)) from None
    if not math.isfinite(v):
        raise SweepError("%s: %r is not finite" % (where, s))
    return v


def collect(out_dir, n):
    """Every sample 1..N: value from values.csv, the same from its run.log, its seed. Returns
    ({sample: (value, seed)}, [problems], nominal or None)."""
    spec = Path(out_dir) / "spec"
    vpath = spec / "values.csv"
    if not vpath.is_file():
        raise SweepError("no %s: the run wrote no per-sample figures" % vpath)
    text = vpath.read_text()
    vals = read_values(text, ROW, CORNER)
    nom = read_values_nominal(text)
    got, problems = {}, []
    for k in range(1, n + 1):
        run = spec / "pump" / ("%s_sample_%d" % (CORNER, k))
        try:
            if k not in vals:
                raise SweepError("no value in values.csv")
            log_v = read_log_figure((run / "run.log").read_text(), FIGURE)
            if abs(log_v - vals[k]) > 1e-4 * max(1.0, abs(log_v)):
                raise SweepError("values.csv %.6g and run.log %.6g disagree" % (vals[k], log_v))
            seed = read_seed((run / "run.sp").read_text())
            got[k] = (vals[k], seed)
        except (SweepError, OSError) as exc:
            problems.append("sample %d: %s" % (k, exc))
    extra = sorted(set(vals) - set(range(1, n + 1)))
    if extra:
        problems.append("values.csv has samples beyond %d: %s" % (n, extra[:5]))
    seeds = [s for _, s in got.values()]
    if len(set(seeds)) != len(seeds):
        problems.append("two samples share a seed")
    return got, problems, nom


def read_values_nominal(text):
    for rec in csv.reader(text.splitlines()[1:]):
        if len(rec) == 5 and rec[0] == NOMINAL_ROW and rec[1].strip() == CORNER:
            return _number(rec[2], "values.csv, %s" % NOMINAL_ROW)
    return None


def histogram_bins(values, width):
    """Bin edges of WIDTH from 0 past the largest value."""
    top = max(values)
    n = int(math.floor(top / width)) + 1
    return [k * width for k in range(n + 1)]


# ---------------- the two steps ----------------

def do_run(jobs, samples):
    commit, dirty = sl.commit_state(["spice", "benches", "signoff", "Makefile", "scripts"])
    cmd = ["signoff", "sim", "signoff/tervane.toml", "pump", "--corner", CORNER, "--samples",
           str(samples), "-j", str(jobs), "--out", str(OUT.relative_to(ROOT))]
    print("sweep-pump: %s (commit %s%s)" % (" ".join(cmd), commit, ", sources modified: "
                                             + " ".join(dirty) if dirty else ""), flush=True)
    # the output folder is emptied by signoff itself (--out); the record goes beside it after
    rec = sl.timed_run(cmd, OUT.parent / "pump_signoff.log")
    rec.update({"commit": commit, "dirty": dirty, "jobs": jobs, "samples": samples,
                "corner": CORNER})
    sl.write_json(OUT.parent / "pump_run.json", rec)
    print("sweep-pump: signoff exited %d after %s" % (rec["exit"], sl.wall_words(rec["wall_s"])))
    return 0          # the report judges the run (a failed row is a result; a voided run is not)


def do_report():
    rec = sl.read_json(OUT.parent / "pump_run.json", "run record (make sweep-pump first)")
    n = int(rec["samples"])
    limit, ci_n = row_limit(ROOT / "signoff" / "tervane.limits.toml", ROW)
    got, problems, nominal = collect(OUT, n)
    slog = (OUT.parent / "pump_signoff.log").read_text()
    summary = [line for line in slog.splitlines() if line.startswith(("row ", "pump tt"))]
    keys = sorted(got)
    values = [got[k][0] for k in keys]
    st = sl.stats(values, limit)
    worst_k = keys[st["worst_at"]]
    ci_keys = [k for k in keys if k <= ci_n]
    ci_worst = max((got[k][0], k) for k in ci_keys) if ci_keys else None
    over = [(k, got[k][0]) for k in keys if got[k][0] > limit]
    seeds = sorted(s for _, s in got.values())
    plot(values, limit, rec, st)
    lines = [
        "<!-- Generated by scripts/sweep_pump.py (make sweep-pump) from the run in build/sweeps/;",
        "     do not edit by hand. -->",
        "# Pump mismatch over %d fixed mismatch seeds at tt" % n,
        "",
        "Generated by `scripts/sweep_pump.py report` (`make sweep-pump`) from signoff's per-sample "
        "figures of the run below (`spec/values.csv`, each checked against its sample's `run.log` "
        "and its deck's seed). Schematic: tv_pump and tv_bias as hand-written SPICE, the kit's "
        "mismatch models (sections `_mm`) drawn once a sample; not a sign-off (a `signoff sim` "
        "run; the sign-off's own row, pump_mismatch_seeds, runs %d seeds in CI)." % ci_n,
        "",
        "## Run",
        "",
        "- Command: `%s` (from `make sweep-pump`)" % rec["command"],
        "- Commit: %s%s; corner tt (1.8 V, 27 C); bench `benches/pump.sp` (UP and DN currents "
        "swept over 0.4-1.3 V, mismatch_pct = max |Iup - Idn| / mean)" % (
            rec["commit"], " (sources modified from it: %s)" % ", ".join(rec["dirty"])
            if rec["dirty"] else ", the benches, circuits and configuration unmodified from it"),
        "- Seeds: %s (`.option seed` of each sample's deck), fixed: signoff's default draw"
        % (("%d-%d" % (seeds[0], seeds[-1])) if seeds == list(range(seeds[0], seeds[-1] + 1))
           else ", ".join(map(str, seeds))),
        "- Wall time: %s (%s to %s UTC), %d ngspice processes at a time (`-j %d`), one thread each"
        % (sl.wall_words(rec["wall_s"]), rec["start_utc"], rec["end_utc"], rec["jobs"], rec["jobs"]),
        "- What else ran: %s" % sl.load_summary(rec),
        "- signoff's exit code: %d" % rec["exit"],
        "",
        "## Result",
        "",
        "| figure | value |",
        "|---|---|",
        "| samples read | %d of %d |" % (st["n"], n),
        "| mean | %.3f %% |" % st["mean"],
        "| sigma (sample, n-1) | %.3f %% |" % st["sigma"],
        "| least | %.3f %% |" % st["least"],
        "| worst | %.3f %% (sample %d, seed %d) |" % (st["worst"], worst_k, got[worst_k][1]),
        "| mean + 3 sigma | %.3f %% |" % (st["mean"] + 3 * st["sigma"]),
        "| over the %g %% limit | %d of %d |" % (limit, st["over"], st["n"]),
    ]
    if ci_worst:
        lines.append("| worst of samples 1-%d (the seeds of CI's row) | %.3f %% (sample %d) |"
                     % (ci_n, ci_worst[0], ci_worst[1]))
    if nominal is not None:
        lines.append("| no mismatch (row pump_mismatch, same run) | %.3f %% |" % nominal)
    lines += ["", "Limit: %g %% at every sample (specification, row pump_mismatch_seeds, at most "
              "%g %%). The figure is a magnitude, the largest over the sweep of 0.4-1.3 V, so its "
              "spread is not normal: mean + 3 sigma is a guide, not a yield." % (limit, limit), ""]
    if over:
        lines.append("Samples over the limit (a miss, listed as run):")
        lines.append("")
        lines += ["- sample %d (seed %d): %.3f %%" % (k, got[k][1], v) for k, v in over]
    else:
        lines.append("No sample is over the limit.")
    lines.append("")
    if problems:
        lines.append("Samples not read (each a failure of this sweep):")
        lines.append("")
        lines += ["- %s" % p for p in problems]
        lines.append("")
    lines += ["signoff's summary lines of the run:", "", "```"] + summary + ["```", "",
              "![Histogram of the pump's UP/DN mismatch over %d seeds at tt, schematic, commit %s "
              "(generated by scripts/sweep_pump.py)](../img/%s)" % (st["n"], rec["commit"], PNG.name),
              ""]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(lines))
    print("wrote %s and %s: mean %.3f %%, sigma %.3f %%, worst %.3f %% (sample %d), %d over %g %%"
          % (DOC.relative_to(ROOT), PNG.relative_to(ROOT), st["mean"], st["sigma"], st["worst"],
             worst_k, st["over"], limit))
    fail = []
    if rec["exit"] != 0:
        fail.append("signoff exited %d" % rec["exit"])
    if problems:
        fail.append("%d sample(s) not read" % len(problems))
    if st["over"]:
        fail.append("%d sample(s) over the %g %% limit" % (st["over"], limit))
    if fail:
        print("sweep-pump: %s" % "; ".join(fail), file=sys.stderr)
        return 1
    return 0


def plot(values, limit, rec, st):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    width = 0.05 if max(values) < 2 * limit else 0.1
    ax.hist(values, bins=histogram_bins(values + [0.0], width), color="#4477aa", edgecolor="white")
    ax.axvline(limit, color="#cc3311", lw=1.5, label="limit %g %%" % limit)
    ax.axvline(st["mean"], color="k", lw=1, ls="--", label="mean %.2f %%" % st["mean"])
    ax.set_xlim(0, max(limit, st["worst"]) * 1.05)
    ax.set_xlabel("UP/DN mismatch over 0.4-1.3 V (%)")
    ax.set_ylabel("samples")
    ax.set_title("Pump mismatch, %d seeds, tt, schematic (commit %s)" % (st["n"], rec["commit"]),
                 fontsize=9)
    ax.legend(fontsize=8)
    fig.text(0.99, 0.01, "generated by scripts/sweep_pump.py", ha="right", fontsize=6, color="0.4")
    fig.tight_layout()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PNG, metadata={"Software": "scripts/sweep_pump.py"})


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=("run", "report"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--samples", type=int, default=300)
    a = ap.parse_args()
    try:
        return do_run(a.jobs, a.samples) if a.step == "run" else do_report()
    except SweepError as exc:
        print("sweep-pump: %s" % exc, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Crossings: each block's shortest bench at the corners that the specification's ranges allow
outside the three sign-off corners (specification, "The check", last paragraph), and the table
doc/crossings.md.

    python3 scripts/crossings.py                  run every crossing, then write the table
    python3 scripts/crossings.py --only ss_cold   run one crossing (its record in build/crossings)
    python3 scripts/crossings.py --table          write the table from the records already made

`make crossings` runs the first form. signoff knows only the sign-off corners, so this driver
does for each crossing what signoff does for a corner: it writes the header (the kit's .include
lines with the crossing's fet, resistor and capacitor sets, .temp, .param vdd and vsup, seed 1)
and the netlist (the bench's cells from spice/, as signoff lists them: a command bench's `cell`
list, a deck's instances and the cells inside them), sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _SEED, and runs the bench: a command bench
as its command from the repository's root, a plain deck (pump, bias) in ngspice with {vdd} from
the header. The benches run one after another; each holds at most 2 ngspice processes.

A bench fails when it exits non-zero, when it runs past its `minutes` (the configuration's
time-out, 30 when it has none), or when a deck's log holds an ngspice error. Each figure that a
row of signoff/tervane.limits.toml or signoff/tervane.toml names is read from what the bench
printed ("name = number") and compared with that row's min and max: every value printed under
the name must hold. This is the table's reading, not a sign-off: signoff judges only its own
three corners. A row whose bench failed, or whose figure is missing or garbled, is a failure.
"""
import argparse
import datetime
import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tervane.toml"
BUILD = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.md"
PROCS = 2                                   # ngspice processes a bench holds at most
DEFAULT_MINUTES = 30                        # a bench's time-out when its entry names none
DESIGN = ("spice", "benches", "signoff")    # what a crossing's figures depend on

# The crossings. Temperature and supply of the two passive crossings: the sign-off corner of
# the same transistors, whose values put those transistors at their extreme (ss slowest at
# 125 C and 1.71 V, ff fastest at -40 C and 1.89 V), so that each passive crossing differs from
# a sign-off corner in its resistors and capacitors alone and pits the slowest transistors
# against the fastest passives and the reverse.
CROSSINGS = (
    {"name": "ss_cold", "fet": "ss", "res": "high", "cap": "high", "temp": -40, "vdd": 1.71,
     "about": "slow and cold: ss, -40 C, 1.71 V, R and C high (as ss_hot)"},
    {"name": "ff_hot", "fet": "ff", "res": "low", "cap": "low", "temp": 125, "vdd": 1.71,
     "about": "fast and hot at low supply: ff, 125 C, 1.71 V, R and C low (as ff_cold)"},
    {"name": "ss_rclow", "fet": "ss", "res": "low", "cap": "low", "temp": 125, "vdd": 1.71,
     "about": "slow transistors against fast passives: ss, 125 C, 1.71 V, R and C low"},
    {"name": "ff_rchigh", "fet": "ff", "res": "high", "cap": "high", "temp": -40, "vdd": 1.89,
     "about": "fast transistors against slow passives: ff, -40 C, 1.89 V, R and C high"},
)
# Each block's shortest bench, in the order run (the short decks first).
BENCHES = ("bias", "pump", "line", "window", "div8", "modes")

KIT = "sky130A/libs.tech/combined"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$")
_MEAS_TAIL = re.compile(r"^\s*((at|from|to|targ|trig)\s*=\s*%s\s*)*$" % _NUMBER)
_DECK_ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|unknown subckt|no such|"
                         r"timestep too small|singular matrix|simulation interrupted|"
                         r"measure.*failed", re.IGNORECASE | re.MULTILINE)


class CrossingError(RuntimeError):
    """A configuration, bench output or record that can't be read."""


# ---- configuration --------------------------------------------------------------------------

def load_config(path=CONFIG):
    """The configuration with its included file merged: (corners, benches, specs, library, cells)."""
    path = Path(path)
    with open(path, "rb") as fh:
        top = tomllib.load(fh)
    inc = top.get("include")
    base = {}
    if inc:
        with open(ROOT / inc if not Path(inc).is_absolute() else inc, "rb") as fh:
            base = tomllib.load(fh)
    specs = base.get("spec", []) + top.get("spec", [])
    benches = {b["name"]: b for b in base.get("bench", []) + top.get("bench", [])}
    return {"corners": base.get("corner", []) + top.get("corner", []), "benches": benches,
            "specs": specs, "library": top.get("library", {}), "cells": top.get("cell", [])}


def rows_for(specs, benches):
    """The rows whose figure is printed by one of BENCHES, in the configuration's order:
    dicts (name, bench, figure, min, max, unit, stretch, skip). skip names why a row is not
    read at a crossing (a mismatch-sample row, a row bound at named corners only)."""
    rows = []
    for s in specs:
        fig = s.get("figure", "")
        if "." not in fig:
            raise CrossingError("row %s: figure '%s' is not BENCH.NAME" % (s.get("name"), fig))
        bench, name = fig.split(".", 1)
        if bench not in benches:
            continue
        if "min" not in s and "max" not in s:
            raise CrossingError("row %s has neither min nor max" % s.get("name"))
        skip = None
        if "samples" in s:
            skip = "%d mismatch seeds at the typical corner" % s["samples"]
        elif "corners" in s:
            skip = "bound at %s only" % ", ".join(s["corners"])
        rows.append({"name": s["name"], "bench": bench, "figure": name, "min": s.get("min"),
                     "max": s.get("max"), "unit": s.get("unit", ""),
                     "stretch": bool(s.get("stretch")), "skip": skip})
    return rows


# ---- header and netlist ---------------------------------------------------------------------

def header_text(x, pdk_root):
    """The crossing's header: the kit's .include lines for its fet, resistor and capacitor sets
    (as the kit's .lib sections and signoff's header), temperature, vdd and vsup, seed 1."""
    rp = {"high": "high", "low": "low", "typical": "nom"}[x["res"]]
    cp = {"high": "high", "low": "low", "typical": "nom"}[x["cap"]]
    c = "%s/%s" % (pdk_root, KIT)
    fet = x["fet"]
    lines = ["* crossing %s: fet %s, res %s, cap %s, %g C, %g V" % (x["name"], fet, x["res"],
                                                                x["cap"], x["temp"], x["vdd"]),
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in ("continuous/parameters_fet_%s.spice" % fet, "continuous/parameters_res_%s.spice" % rp,
              "continuous/parameters_cap_%s.spice" % cp, "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice",
              "continuous/models_diodes.spice", "continuous/models_resistors.spice",
              "continuous/models_capacitors.spice", "corners/%s.spice" % fet,
              "corners/%s/specialized_cells.spice" % fet,
              "rescap/res_%s__cap_%s.spice" % (x["res"], x["cap"]),
              "rescap/res_%s__cap_%s__lin.spice" % (x["res"], x["cap"])):
        if not Path(c, f).is_file():
            raise CrossingError("the kit has no %s/%s" % (c, f))
        lines.append(".include %s/%s" % (c, f))
    lines += [".option seed=1", ".temp %g" % x["temp"], ".param vdd=%g" % x["vdd"],
              ".param vsup=%g" % x["vdd"]]
    return "\n".join(lines) + "\n"


def subckts(text):
    """Names of the .subckt definitions in TEXT (lower case)."""
    return [m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text,
                                                     re.IGNORECASE | re.MULTILINE)]


def instances(text):
    """Subcircuit names that TEXT's X lines call (the last token that is no parameter)."""
    out = set()
    for line in text.splitlines():
        s = line.strip()
        if not s or s[0] not in "xX":
            continue
        toks = [t for t in s.split() if "=" not in t]
        if len(toks) >= 2:
            out.add(toks[-1].lower())
    return out


def bench_cells(bench, cfg, deck_text=None):
    """The cells signoff puts in a bench's netlist: a command bench's `cell` list; for a deck,
    the library cells it instantiates and those inside them, in the library's order."""
    lib = cfg["library"]["cells"]
    if "command" in bench:
        cells = bench.get("cell") or []
        cells = [cells] if isinstance(cells, str) else list(cells)
        bad = [c for c in cells if c not in lib]
        if bad:
            raise CrossingError("bench %s names cells outside the library: %s" % (bench["name"], bad))
        return cells
    want, todo = set(), [deck_text or ""]
    while todo:
        for name in instances(todo.pop()):
            if name in lib and name not in want:
                want.add(name)
                todo.append(cell_file(name, cfg).read_text())
    return [c for c in lib if c in want]


def cell_file(cell, cfg):
    path = ROOT / cfg["library"]["schematic"].format(cell=cell)
    if not path.is_file():
        raise CrossingError("no schematic for cell %s: %s" % (cell, path))
    return path


def netlist_text(bench_name, cells, cfg):
    parts = ["* The cells of bench %s (crossings driver)" % bench_name]
    for c in cells:
        parts.append("* %s\n%s" % (c, cell_file(c, cfg).read_text().rstrip("\n")))
    return "\n".join(parts) + "\n"


# ---- reading what a bench printed -----------------------------------------------------------

def parse_figures(text):
    """{name: [values]} of the lines 'name = number' in TEXT (an ngspice measure's trailing
    'at=' or 'from= to=' allowed), and [lines] that look like a figure but hold no number."""
    figs, garbled = {}, []
    for line in text.splitlines():
        if line.lstrip().startswith(("#", "*")):
            continue
        m = _FIGURE.match(line)
        if not m:
            continue
        name, val, tail = m.groups()
        if re.fullmatch(_NUMBER, val) and _MEAS_TAIL.match(tail):
            v = float(val)
            if v != v or v in (float("inf"), float("-inf")):
                garbled.append(line.strip())
                continue
            figs.setdefault(name, []).append(v)
        elif not tail.strip() or _MEAS_TAIL.match(tail):
            garbled.append(line.strip())
    return figs, garbled


def judge(row, values):
    """The table's reading of one row on the values printed under its figure: (verdict, worst).
    verdict is 'met', 'missed' or 'no figure'; worst is the value farthest on the wrong side
    (the smallest against a min, the largest against a max; with both, the one that misses)."""
    if not values:
        return "no figure", None
    lo, hi = row.get("min"), row.get("max")
    if lo is None and hi is None:
        raise CrossingError("row %s has no limit" % row.get("name"))
    vmin, vmax = min(values), max(values)
    if lo is not None and vmin < lo:
        return "missed", vmin
    if hi is not None and vmax > hi:
        return "missed", vmax
    if lo is not None and hi is not None:
        return "met", vmin if (vmin - lo) <= (hi - vmax) else vmax
    return "met", vmin if lo is not None else vmax


# ---- running ----------------------------------------------------------------------------------

class LoadWatch:
    """Samples the machine's 1-minute load average every PERIOD s while a crossing runs."""

    def __init__(self, period=20.0):
        self.period, self.samples, self.ngspice = period, [], []
        self._stop = threading.Event()
        self._t = threading.Thread(target=self._run, daemon=True)

    def _run(self):
        while not self._stop.is_set():
            try:
                self.samples.append(os.getloadavg()[0])
            except OSError:
                pass
            self.ngspice.append(count_procs("ngspice"))
            self._stop.wait(self.period)

    def __enter__(self):
        self._t.start()
        return self

    def __exit__(self, *exc):
        self._stop.set()
        self._t.join()


def count_procs(name):
    """Processes named NAME on the machine, every user's (from /proc)."""
    n = 0
    for p in Path("/proc").iterdir():
        if p.name.isdigit():
            try:
                n += (p / "comm").read_text().strip() == name
            except OSError:
                pass
    return n


def run_proc(cmd, cwd, env, out_path, err_path, timeout_s):
    """Run CMD in its own process group; on time-out kill the group. Returns (rc, timed_out)."""
    with open(out_path, "w") as out, open(err_path, "w") as err:
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=out, stderr=err, start_new_session=True)
        try:
            return p.wait(timeout=timeout_s), False
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            return p.returncode, True


def run_bench(x, bench, cfg, pdk_root, folder):
    """Run one bench at crossing X in FOLDER. Returns its record: status, wall time, figures,
    failure text."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(x, pdk_root))
    deck = None
    if "deck" in bench:
        deck = (ROOT / bench["deck"]).read_text()
    cells = bench_cells(bench, cfg, deck)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text(bench["name"], cells, cfg))
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": x["name"],
                "SIGNOFF_PROCESS": x["fet"], "SIGNOFF_VDD": "%g" % x["vdd"],
                "SIGNOFF_TEMP": "%g" % x["temp"], "SIGNOFF_SEED": "1",
                "TERVANE_WORKERS": str(PROCS), "ROOT": str(ROOT)})
    minutes = bench.get("minutes", DEFAULT_MINUTES)
    out, err = folder / "stdout.log", folder / "stderr.log"
    t0 = time.time()
    if deck is not None:
        body = deck.splitlines()[1:]
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(
            "* %s bench at crossing %s\n.include %s\n.include %s\n%s\n"
            % (bench["name"], x["name"], header, netlist, "\n".join(body)))
        rc, timed_out = run_proc(["ngspice", "-b", "run.sp"], folder, env, out, err, minutes * 60)
    else:
        rc, timed_out = run_proc(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], ROOT,
                                 env, out, err, minutes * 60)
    wall = time.time() - t0
    text = out.read_text()
    failure = None
    if timed_out:
        failure = "timed out after %d minutes" % minutes
    elif rc != 0:
        failure = "exited %d" % rc
    elif deck is not None:
        bad = _DECK_ERROR.search(text + "\n" + err.read_text())
        if bad:
            failure = "ngspice reported '%s'" % (text + "\n" + err.read_text())[bad.start():].splitlines()[0].strip()
    figs, garbled = parse_figures(text)
    tail = ""
    if failure:
        lines = [l for l in (err.read_text() + "\n" + text).splitlines() if l.strip()]
        tail = "\n".join(lines[-6:])
    return {"bench": bench["name"], "cells": cells, "wall_s": round(wall, 1),
            "failure": failure, "tail": tail, "figures": figs, "garbled": garbled,
            "folder": str(folder.relative_to(ROOT))}


def git(*args):
    p = subprocess.run(["git", *args], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                       text=True)
    if p.returncode != 0:
        raise CrossingError("git %s failed: %s" % (" ".join(args), p.stderr.strip()))
    return p.stdout.strip()


def design_commit(commit):
    """The last commit up to COMMIT that changed the circuits, benches or configuration."""
    return git("log", "-1", "--format=%h", commit, "--", *DESIGN)


def run_crossing(x, cfg, pdk_root, command):
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", *DESIGN)
    folder = BUILD / x["name"]
    rec = {"crossing": x, "commit": commit, "design_commit": design_commit(commit),
           "dirty": bool(dirty), "procs": PROCS, "command": command,
           "cores": os.cpu_count(), "start": datetime.datetime.now(datetime.timezone.utc)
           .strftime("%Y-%m-%d %H:%M UTC"), "benches": []}
    t0 = time.time()
    with LoadWatch() as lw:
        for name in BENCHES:
            if name not in cfg["benches"]:
                raise CrossingError("signoff/tervane.toml has no bench %s" % name)
            print("crossing %s: bench %s ..." % (x["name"], name), flush=True)
            r = run_bench(x, cfg["benches"][name], cfg, pdk_root, folder / name)
            print("crossing %s: bench %s %s in %.0f s" % (x["name"], name, r["failure"] or "ran",
                                                           r["wall_s"]), flush=True)
            rec["benches"].append(r)
    rec["wall_s"] = round(time.time() - t0, 1)
    rec["load"] = {"mean": round(sum(lw.samples) / len(lw.samples), 1) if lw.samples else None,
                   "max": round(max(lw.samples), 1) if lw.samples else None}
    rec["ngspice"] = {"mean": round(sum(lw.ngspice) / len(lw.ngspice), 1) if lw.ngspice else None,
                      "max": max(lw.ngspice) if lw.ngspice else None}
    (folder / "record.json").write_text(json.dumps(rec, indent=1))
    return rec


# ---- the table --------------------------------------------------------------------------------

def fmt(v):
    if v is None:
        return "-"
    return ("%.5g" % v) if abs(v) < 1e5 else ("%.0f" % v)


def limit_text(row):
    u = (" " + row["unit"]) if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return "%s-%s%s" % (fmt(row["min"]), fmt(row["max"]), u) if row["min"] != row["max"] \
            else "= %s%s" % (fmt(row["min"]), u)
    if row["min"] is not None:
        return ">= %s%s" % (fmt(row["min"]), u)
    return "<= %s%s" % (fmt(row["max"]), u)


def readings(rec, rows):
    """{row name: (verdict, worst)} for one crossing's record."""
    by_bench = {b["bench"]: b for b in rec["benches"]}
    out = {}
    for row in rows:
        if row["skip"]:
            out[row["name"]] = ("not run", None)
            continue
        b = by_bench.get(row["bench"])
        if b is None:
            out[row["name"]] = ("bench not run", None)
        elif b["failure"]:
            out[row["name"]] = ("bench failed", None)
        elif any(re.match(r"%s\s*=" % re.escape(row["figure"]), g) for g in b["garbled"]):
            out[row["name"]] = ("garbled", None)
        else:
            out[row["name"]] = judge(row, b["figures"].get(row["figure"], []))
    return out


def table_text(records, rows, command):
    """doc/crossings.md from the crossings' records (in CROSSINGS order)."""
    names = [x["name"] for x in CROSSINGS]
    recs = {r["crossing"]["name"]: r for r in records}
    L = ["<!-- Generated by scripts/crossings.py (`make crossings`) from its records in",
         "     build/crossings/*/record.json; do not edit by hand. -->", "",
         "# Crossings", "",
         "Each block's shortest bench run once, outside CI, at the crossings that the "
         "specification's ranges allow (specification, \"The check\", last paragraph): the "
         "transistors of a sign-off corner at the other end of the temperature range, and "
         "against the passives of the opposite corner. Schematic (hand-written SPICE with "
         "junction areas and estimated wire loads), seed 1, no mismatch.", "",
         "| crossing | transistors | R and C | temperature | supply |", "|---|---|---|---|---|"]
    for x in CROSSINGS:
        L.append("| %s | %s | %s | %g C | %g V |" % (x["name"], x["fet"], x["res"], x["temp"], x["vdd"]))
    L += ["",
          "The two passive crossings keep the temperature and supply of the sign-off corner of "
          "their transistors (ss at 125 C and 1.71 V, ff at -40 C and 1.89 V): there the "
          "transistors are at their slowest and fastest (the ring's top and bottom frequency, "
          "the divider, the window and the mux path, whose rows are nearest their limits at "
          "ss_hot and ff_cold), so these are the harder cases for the blocks when the passives "
          "move the other way, and each differs from a sign-off corner in R and C alone. The passive "
          "crossings at the other temperature and supply were not run.", "",
          "**Reading.** Each figure is what the bench printed, compared with the row's min and "
          "max in the specification's locked rows and the project's rows of the sign-off "
          "configuration; every value printed under the name must hold. This is the table's "
          "reading, not a sign-off: signoff runs the three sign-off corners only. A bench that "
          "failed (non-zero exit, time-out, ngspice error) fails all its rows; a missing or "
          "garbled figure fails its row.", ""]
    head = "| row (limit) | bench | " + " | ".join(names) + " |"
    L += [head, "|" + "---|" * (2 + len(names))]
    misses = []
    reads = {n: readings(recs[n], rows) for n in names if n in recs}
    for row in rows:
        cells = []
        for n in names:
            if n not in reads:
                cells.append("not run")
                continue
            verdict, worst = reads[n][row["name"]]
            if verdict in ("met", "missed"):
                cells.append("%s %s%s" % (fmt(worst), "met" if verdict == "met" else "**missed**",
                                          "" if not row["stretch"] else " (stretch)"))
                if verdict == "missed":
                    misses.append((n, row, worst))
            elif verdict == "not run":
                cells.append("not run")
            else:
                cells.append("**%s**" % verdict)
                misses.append((n, row, None))
        L.append("| %s (%s)%s | %s | %s |" % (row["name"], limit_text(row),
                                              " stretch" if row["stretch"] else
                                              (" %s, not a crossing's" % row["skip"]
                                               if row["skip"] else ""), row["bench"],
                                              " | ".join(cells)))
    L += ["", "## Misses and failures", ""]
    fails = [(n, b) for n in names if n in recs for b in recs[n]["benches"] if b["failure"]]
    if not misses and not fails:
        L.append("None: every row read met at every crossing run.")
    for n, row, worst in misses:
        if worst is None:
            L.append("- %s, row %s: %s." % (n, row["name"], reads[n][row["name"]][0]))
        else:
            L.append("- %s, row %s%s: %s %s against %s." % (
                n, row["name"], " (stretch, gates nothing)" if row["stretch"] else "",
                fmt(worst), row["unit"], limit_text(row)))
    for n, b in fails:
        L.append("- %s, bench %s failed: %s. Last lines:" % (n, b["bench"], b["failure"]))
        L += ["", "  ```"] + ["  " + l for l in b["tail"].splitlines()] + ["  ```"]
    L += ["", "## Runs", "",
          "`%s` runs every crossing; a crossing alone is `python3 scripts/crossings.py --only "
          "NAME` (with build/venv first on PATH, as make sets it). Each bench holds at most %d "
          "ngspice processes (one thread each); the benches of a crossing run one after another. "
          "Commit: the checkout the crossing ran on, and in brackets the last commit before it "
          "that changed spice/, benches/ or signoff/ (the circuits, benches and configuration "
          "its figures depend on)." % (command, PROCS), "",
          "| crossing | command | commit (circuits and benches) | started | wall time | " + " | ".join(BENCHES) +
          " | machine load (1-min average, mean / max) | ngspice processes on the machine, "
          "every user's (mean / max) |",
          "|---|---|---|---|---|" + "---|" * len(BENCHES) + "---|---|"]
    for n in names:
        if n not in recs:
            L.append("| %s | not run |" % n + " |" * (5 + len(BENCHES)))
            continue
        r = recs[n]
        bt = {b["bench"]: b for b in r["benches"]}
        ng = r.get("ngspice") or {}
        L.append("| %s | `%s` | %s (%s)%s | %s | %.1f min | %s | %s / %s on %s cores | %s |" % (
            n, r.get("command", "not recorded"), r["commit"], r.get("design_commit", "-"),
            " with uncommitted changes to them" if r["dirty"] else "", r["start"],
            r["wall_s"] / 60, " | ".join("%.0f s%s" % (bt[b]["wall_s"], " (failed)" if bt[b]["failure"] else "")
                                          if b in bt else "-" for b in BENCHES),
            fmt(r["load"]["mean"]), fmt(r["load"]["max"]), r["cores"],
            "%s / %s" % (fmt(ng.get("mean")), fmt(ng.get("max"))) if ng else "not sampled"))
    L += ["", "Load and ngspice processes are the machine's, sampled every 20 s during the "
          "crossing: they count the crossing's own processes (at most %d ngspice) and whatever "
          "else ran on the machine at that time." % PROCS, "",
          "## Figures printed that no row reads", ""]
    for b in BENCHES:
        extra = sorted({k for n in names if n in recs for bb in recs[n]["benches"]
                        if bb["bench"] == b for k in bb["figures"]}
                       - {r["figure"] for r in rows if r["bench"] == b})
        if not extra:
            continue
        L += ["Bench %s:" % b, "", "| figure | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
        for k in extra:
            vals = []
            for n in names:
                bb = [x for x in recs[n]["benches"] if x["bench"] == b] if n in recs else []
                v = bb[0]["figures"].get(k) if bb else None
                vals.append(" / ".join(fmt(u) for u in v) if v else "-")
            L.append("| %s | %s |" % (k, " | ".join(vals)))
        L.append("")
    return "\n".join(L).rstrip("\n") + "\n"


def load_records():
    recs = []
    for x in CROSSINGS:
        p = BUILD / x["name"] / "record.json"
        if p.is_file():
            try:
                recs.append(json.loads(p.read_text()))
            except json.JSONDecodeError as exc:
                raise CrossingError("garbled record %s: %s" % (p, exc)) from None
    return recs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--only", action="append", choices=[x["name"] for x in CROSSINGS],
                    help="run this crossing only (repeatable)")
    ap.add_argument("--table", action="store_true", help="write the table from the records only")
    args = ap.parse_args(argv)
    cfg = load_config()
    rows = rows_for(cfg["specs"], BENCHES)
    failed = False
    if not args.table:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not Path(pdk_root).is_dir():
            raise CrossingError("PDK_ROOT unset or missing")
        for x in CROSSINGS:
            if args.only and x["name"] not in args.only:
                continue
            rec = run_crossing(x, cfg, pdk_root, " ".join(
                ["python3", "scripts/crossings.py"] + list(sys.argv[1:] if argv is None else argv)))
            failed |= any(b["failure"] for b in rec["benches"])
    records = load_records()
    if not records:
        raise CrossingError("no crossing has a record in %s" % BUILD)
    for r in records:
        if "design_commit" not in r:
            r["design_commit"] = design_commit(r["commit"])
    TABLE.write_text(table_text(records, rows, "make crossings"))
    print("wrote %s (%d of %d crossings)" % (TABLE, len(records), len(CROSSINGS)))
    for r in records:
        stretch = {row["name"] for row in rows if row["stretch"]}
        for n, (v, w) in readings(r, rows).items():
            if v not in ("met", "not run") and not (v == "missed" and n in stretch):
                failed = True
                print("crossing %s: row %s %s%s" % (r["crossing"]["name"], n, v,
                                                     "" if w is None else " (%s)" % fmt(w)))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as exc:
        print("crossings: %s" % exc, file=sys.stderr)
        sys.exit(2)

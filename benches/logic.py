"""The `logic` bench: the logic's self-checking cocotb bench around the model, and its reset test.

Run once by signoff (python3 -m benches.logic; no_corners: the corners enter through the model's
parameters, one file a corner from CORNER_PARAMS below). In $SIGNOFF_DIR/logic (build/logic when
run by hand):
  1. the reset test (tb/tv_reset_tb.sv, Icarus): output bits of tv_logic (38, the ladder's 16
     one-hot selects among them) still X or Z after reset;
  2. tv_logic built once for cocotb (tb/run.py), then the bench's cases (tb/test_logic.py) in two
     simulations side by side; each case writes one record of its checks.
Prints failures (failed checks of every case, a case that did not run or crashed counted as a
failure), reset_unknown_outputs, cases, checks, and each case's figures (lock times) as text.
Exits non-zero when a simulation cannot run, a case record is missing, or a result is garbled.
"""
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
CASES = ("cold_start", "count_sign", "cal_fail", "lor_high", "lor_low", "holdover", "bypass",
         "reset_search", "registers", "count_states", "count_ties", "lol", "ring_stopped",
         "select_codes", "select_search", "pump_settle")
# two simulations side by side, about equal in length
PARTS = (("cold_start", "holdover", "count_states", "lol", "select_codes", "select_search"),
         ("count_sign", "cal_fail", "lor_high", "lor_low", "bypass", "reset_search", "registers",
          "count_ties", "ring_stopped", "pump_settle"))
# the model's parameters at each corner: the first is the typical one (all cases); the others
# add the cold starts. Each file is a block-measurement run's parameters at that corner, copied
# by scripts/take_params.py (its 'about' names the run).
CORNER_PARAMS = (("tt", "tests/cases/params_tt.json"),
                 ("ss_hot", "tests/cases/params_ss_hot.json"),
                 ("ff_cold", "tests/cases/params_ff_cold.json"))
RESET_OUTPUT_BITS = 38


class BenchError(Exception):
    """The bench could not run, or a result it reads is missing or garbled."""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# ---------------- parsing (tests/test_logic_parse.py) ----------------

def parse_reset(text):
    """reset_unknown_outputs from the reset test's output; it must also report every output bit
    checked (reset_outputs_checked = 38)."""
    got = re.findall(r"^reset_unknown_outputs = (\S+)\s*$", text, re.MULTILINE)
    chk = re.findall(r"^reset_outputs_checked = (\S+)\s*$", text, re.MULTILINE)
    if len(got) != 1 or len(chk) != 1:
        raise BenchError("the reset test printed %d reset_unknown_outputs and %d "
                         "reset_outputs_checked lines (one each expected)" % (len(got), len(chk)))
    try:
        n, m = int(got[0]), int(chk[0])
    except ValueError:
        raise BenchError("the reset test printed a garbled count: %r, %r" % (got[0], chk[0])) from None
    if m != RESET_OUTPUT_BITS or not 0 <= n <= m:
        raise BenchError("the reset test checked %d output bits and found %d unknown "
                         "(%d bits expected)" % (m, n, RESET_OUTPUT_BITS))
    return n


def parse_records(text, expected):
    """The bench's case records (JSON lines) -> (failures, checks, figures, missing).
    A case expected but absent is missing; a record that is not what the bench writes raises."""
    recs = {}
    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            r = json.loads(line)
            case, items, failed = r["case"], r["items"], r["failed"]
            figures = r["figures"]
        except (ValueError, KeyError, TypeError) as exc:
            raise BenchError("case record %d is garbled (%s)" % (k, exc)) from None
        if not isinstance(items, list) or not isinstance(figures, dict) or not isinstance(failed, int):
            raise BenchError("case record %d is garbled (types)" % k)
        n_bad = 0
        for it in items:
            if not isinstance(it, dict) or not isinstance(it.get("ok"), bool) or "name" not in it:
                raise BenchError("case record %d holds a garbled check" % k)
            n_bad += not it["ok"]
        if n_bad != failed:
            raise BenchError("case record %d: %d failed checks listed, %d counted" % (k, n_bad, failed))
        if case in recs:
            raise BenchError("case %s recorded twice" % case)
        if not items:
            raise BenchError("case %s ran no check" % case)
        recs[case] = r
    missing = [c for c in expected if c not in recs]
    failures = sum(r["failed"] for r in recs.values()) + len(missing)
    checks = sum(len(r["items"]) for r in recs.values())
    figures = {}
    for c, r in recs.items():
        for k, v in r["figures"].items():
            figures["%s: %s" % (c, k)] = v
    return failures, checks, figures, missing, recs


def parse_junit(text):
    """cocotb's results.xml -> {test name: passed}; raises on a file that is not one."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as exc:
        raise BenchError("results.xml is not XML (%s)" % exc) from None
    out = {}
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise BenchError("results.xml holds a test case with no name")
        out[name] = tc.find("failure") is None and tc.find("error") is None
    if not out:
        raise BenchError("results.xml lists no test case")
    return out


# ---------------- running ----------------

def reset_test(folder):
    vvp = folder / "reset.vvp"
    srcs = [str(TB / "tv_reset_tb.sv")] + [str(p) for p in sorted((ROOT / "rtl").glob("*.sv"))]
    p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tv_reset_tb"] + srcs,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "reset_build.log").write_text(p.stdout)
    if p.returncode != 0:
        raise BenchError("iverilog failed on the reset test (see %s)" % (folder / "reset_build.log"))
    p = subprocess.run(["vvp", "-n", str(vvp)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, timeout=120)
    (folder / "reset.log").write_text(p.stdout)
    if p.returncode != 0:
        raise BenchError("the reset test's simulation exited %d (see %s)" % (p.returncode, folder / "reset.log"))
    for line in p.stdout.splitlines():
        if line.startswith("unknown after reset"):
            log("reset test: " + line)
    return parse_reset(p.stdout)


def cocotb_bench(folder, params):
    sys.path.insert(0, str(TB))
    import run as tbrun
    build_dir = folder / "sim_build"
    try:
        tbrun.build(build_dir, log_file=folder / "build.log")
    except SystemExit as exc:
        raise BenchError("the logic did not build for cocotb (%s; see %s)" % (exc, folder / "build.log")) from None
    procs = []
    for k, cases in enumerate(PARTS):
        part = folder / ("part%d" % (k + 1))
        part.mkdir(parents=True, exist_ok=True)
        cmd = [sys.executable, str(TB / "run.py"), "--no-build", "--build-dir", str(build_dir),
               "--dir", str(part), "--params", os.pathsep.join(params), "--cases", ",".join(cases)]
        out = open(part / "run.log", "w")
        procs.append((part, cases, subprocess.Popen(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT), out))
    text, ok_run, junit = "", True, {}
    for part, cases, pr, out in procs:
        rc = pr.wait()
        out.close()
        res = part / "results.jsonl"
        if rc != 0:
            ok_run = False
            log("logic bench: the simulation of %s exited %d (see %s)" % (", ".join(cases), rc, part / "run.log"))
        if res.exists():
            text += res.read_text()
        xml = part / "results.xml"
        if xml.exists():
            junit.update(parse_junit(xml.read_text()))
        else:
            ok_run = False
            log("logic bench: no results.xml in %s" % part)
    return text, ok_run, junit


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    params = []
    for corner, rel in CORNER_PARAMS:
        f = ROOT / rel
        if not f.is_file():
            raise BenchError("no parameters file for %s: %s" % (corner, rel))
        params.append(str(f))
    n_unknown = reset_test(folder)
    text, ok_run, junit = cocotb_bench(folder, params)
    failures, checks, figures, missing, recs = parse_records(text, CASES)
    for c in missing:
        log("logic bench: case %s did not run or left no record (counted as a failure)" % c)
    crashed = [c for c in CASES if c in recs and junit.get(c) is False and recs[c]["failed"] == 0]
    failures += len(crashed)
    for c in crashed:
        log("logic bench: case %s failed in cocotb with no failed check recorded (counted)" % c)
    for c in CASES:
        if c in recs:
            r = recs[c]
            log("case %-13s %3d checks, %d failed" % (c, len(r["items"]), r["failed"]))
            for it in r["items"]:
                if not it["ok"]:
                    log("    FAIL %s (%s)" % (it["name"], it["detail"]))
    for k, v in figures.items():
        log("figure %s: %s" % (k, v))
    print("failures = %d" % failures)
    print("reset_unknown_outputs = %d" % n_unknown)
    print("cases = %d" % (len(CASES) - len(missing)))
    print("checks = %d" % checks)
    if not ok_run or missing:
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print("logic bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

"""Build the logic for Icarus and run cases of the cocotb bench (tb/test_logic.py) around the model.

    python3 tb/run.py --dir DIR --params F[:F...] [--cases a,b] [--fref HZ --seed S] [--no-build]

Builds tv_logic from rtl/*.sv into DIR/sim_build (unless --no-build), runs the cases in DIR
(results.xml, sim.log and results.jsonl there: one JSON record a case, written by the bench).
Exits non-zero when the build or the simulator fails or no case record was written; the cases'
own failures are in the records (benches/logic.py counts them).
"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "tb") not in sys.path:
    sys.path.insert(0, str(ROOT / "tb"))      # the runner hands sys.path to the simulator's Python
CASES = ("cold_start", "count_sign", "cal_fail", "lor_high", "lor_low", "holdover", "bypass",
         "reset_search", "registers", "count_states", "count_ties", "lol", "ring_stopped",
         "select_codes", "select_search", "pump_settle")


def sources():
    return sorted((ROOT / "rtl").glob("*.sv"))


def build(build_dir, log_file=None):
    from cocotb_tools.runner import get_runner
    r = get_runner("icarus")
    r.build(sources=sources(), hdl_toplevel="tv_logic", build_dir=build_dir,
            timescale=("1ns", "1ps"), always=True, log_file=log_file)


def run(folder, params, cases=None, fref=None, seed=None, build_dir=None, trace=None):
    """Run the cases in folder; returns the path of the JSON-lines records."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = Path(build_dir) if build_dir else folder / "sim_build"
    results = folder / "results.jsonl"
    if results.exists():
        results.unlink()
    env = {"TV_PARAMS": os.pathsep.join(str(Path(p).resolve()) for p in params),
           "TV_RESULTS": str(results), "TV_CASES": ",".join(cases or CASES),
           "PYTHONPATH": os.pathsep.join([str(ROOT / "tb")] + [x for x in [os.environ.get("PYTHONPATH")] if x]),
           "COCOTB_RANDOM_SEED": "1"}
    if fref is not None:
        env["TV_FREF"] = "%.9g" % fref
        env["TV_SEED"] = str(seed or 0)
    if trace:
        env["TV_TRACE"] = str(Path(trace).resolve())
    r = get_runner("icarus")
    r.test(test_module="test_logic", hdl_toplevel="tv_logic", hdl_toplevel_lang="verilog",
           build_dir=build_dir,
           test_dir=folder, extra_env=env, results_xml=str(folder / "results.xml"),
           log_file=folder / "sim.log", seed=1)
    return results


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", required=True)
    ap.add_argument("--params", required=True, help="parameter files, os.pathsep-separated")
    ap.add_argument("--cases", default=",".join(CASES))
    ap.add_argument("--fref", type=float)
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--build-dir")
    ap.add_argument("--no-build", action="store_true")
    a = ap.parse_args()
    folder = Path(a.dir).resolve()
    build_dir = Path(a.build_dir).resolve() if a.build_dir else folder / "sim_build"
    if not a.no_build:
        folder.mkdir(parents=True, exist_ok=True)
        build(build_dir, log_file=folder / "build.log")
    cases = [c for c in a.cases.split(",") if c]
    unknown = [c for c in cases if c not in CASES]
    if unknown:
        print("tb/run.py: unknown case(s) %s" % ", ".join(unknown), file=sys.stderr)
        return 2
    res = run(folder, a.params.split(os.pathsep), cases, a.fref, a.seed, build_dir)
    if not res.exists() or not res.read_text().strip():
        print("tb/run.py: the bench wrote no case record (%s)" % res, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cold start of the logic around the model: tv_logic from power-up, in Icarus, closed through
tervane_model.Mdll at one reference frequency and one corner's parameters.

    python3 tb/coldstart.py --params FILE --fref HZ --seed S --dir DIR [--trace FILE]

Prints `lock_time_us = X`, the time from rst_n's release to `locked`. Exits non-zero if the
logic does not lock within the bench's bound (4000 reference cycles from the release), reports
cal_fail, fails any other check of the cold-start case (tb/test_logic.py: the search's residual
within 0.6 %, lock held 200 cycles, the output invariants, every count exact), or the simulation
does not run. Run folder DIR: sim_build, sim.log, results.jsonl. --trace writes the state, codes,
vctl and the ring's frequency error at each reference rise (scripts/plot_coldstart.py plots it).
"""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run as tbrun  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--fref", type=float, required=True)
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--trace")
    a = ap.parse_args()
    if not Path(a.params).is_file():
        print("coldstart: no parameters file %s" % a.params, file=sys.stderr)
        return 2
    folder = Path(a.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        tbrun.build(folder / "sim_build", log_file=folder / "build.log")
        res = tbrun.run(folder, [a.params], ["cold_start"], fref=a.fref, seed=a.seed, trace=a.trace)
    except SystemExit as exc:
        print("coldstart: the simulation failed (%s); see %s" % (exc, folder / "sim.log"), file=sys.stderr)
        return 1
    recs = [json.loads(line) for line in res.read_text().splitlines() if line.strip()] if res.exists() else []
    if len(recs) != 1 or recs[0].get("case") != "cold_start":
        print("coldstart: no cold-start record in %s" % res, file=sys.stderr)
        return 1
    r = recs[0]
    for item in r["items"]:
        if not item["ok"]:
            print("coldstart: FAIL %s %s" % (item["name"], item["detail"]), file=sys.stderr)
    lock = [v for k, v in r["figures"].items() if k.startswith("lock_time_us")]
    if r["failed"] or len(lock) != 1:
        print("coldstart: %d failed check(s); no lock time" % r["failed"] if len(lock) != 1 else
              "coldstart: %d failed check(s)" % r["failed"], file=sys.stderr)
        return 1
    res_pct = [v for k, v in r["figures"].items() if k.startswith("search_residual_pct")]
    if res_pct:
        print("search_residual_pct = %.3f" % res_pct[0])
    print("lock_time_us = %.3f" % lock[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Copies a model parameters file that a bench run wrote (benches/blocks.py's measure_blocks:
params.json) into tests/cases/params_<corner>.json for the logic bench (benches/logic.py), with
its "about" text extended to name the run it came from.

    python3 scripts/take_params.py PARAMS_JSON CORNER "RUN DESCRIPTION"

The copy is generated: it is the run's measurement as written, checked by the model's own
reader (tervane_model.Params), with the run named; nothing in it is edited by hand.
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import tervane_model as tm  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    src, corner, run = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    d = json.loads(src.read_text())
    if d.get("corner") != corner:
        sys.exit("%s is a %s file, not %s" % (src, d.get("corner"), corner))
    tm.Params.from_json(d)                       # the model's reader: refuses a garbled file
    d["about"] = ("MEASURED, copied by scripts/take_params.py from %s (%s). %s"
                  % (src.name, run, d.get("about", "")))
    out = ROOT / "tests" / "cases" / ("params_%s.json" % corner)
    out.write_text(json.dumps(d, indent=1) + "\n")
    print("wrote %s" % out)


if __name__ == "__main__":
    main()

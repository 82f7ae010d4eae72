"""The pump's start from cp_en at the sign-off corners and two crossings (bring-up, not a
sign-off bench).

    build/venv/bin/python3 benches/dev/pump_start.py [CORNER ...]

CORNER: tt, ss_hot, ff_cold, ss_cold (ss, R and C high, -40 C, 1.71 V: the crossings driver's)
and ff_hot_1v89 (ff, R and C low, 125 C, 1.89 V); all five when none is named. For each: the ladder's taps
(benches.blocks.ladder_taps), then benches.blocks.pump_startup at tap 32's voltage, as the
model bench runs them. The header: at tt, build/signoff/tervane.sim.loop/spec/loop/tt/header.spice
(a `signoff sim` of the loop bench), with that run's cells.spice; at the other corners,
scripts/crossings.py's header_text for the corner's fet, resistor and capacitor sets,
temperature and supply, with the cells tv_bias, tv_pump_opamp, tv_pump, tv_loopcap and tv_vcinit
from spice/ (crossings.netlist_text). Writes build/dev/pump_start/<corner>/ and prints, for each
corner, UP's and DN's start (us after cp_en's mid-crossing) to 5 %, 1 % and 0.5 % of the final
current, each side's current 0.4 us after cp_en and its final current. At most 2 ngspice
processes at a time (benches/spice.py's WORKERS). Exits non-zero when a run or a measurement
fails.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np                              # noqa: E402

import crossings                                # noqa: E402
from benches import blocks, spice               # noqa: E402

LOOP_TT = ROOT / "build/signoff/tervane.sim.loop/spec/loop/tt"
CELLS = ["tv_bias", "tv_pump_opamp", "tv_pump", "tv_loopcap", "tv_vcinit"]
CORNERS = {   # in the form of scripts/crossings.py's CROSSINGS entries
    "ss_hot": {"name": "ss_hot", "fet": "ss", "res": "high", "cap": "high", "temp": 125,
               "vdd": 1.71},
    "ff_cold": {"name": "ff_cold", "fet": "ff", "res": "low", "cap": "low", "temp": -40,
                "vdd": 1.89},
    "ss_cold": [x for x in crossings.CROSSINGS if x["name"] == "ss_cold"][0],
    "ff_hot_1v89": {"name": "ff_hot_1v89", "fet": "ff", "res": "low", "cap": "low", "temp": 125,
                    "vdd": 1.89},
}
TOLS = (0.05, 0.01, 0.005)
OUT = ROOT / "build/dev/pump_start"


def corner_env(name):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    if name == "tt":
        header, cells = LOOP_TT / "header.spice", LOOP_TT / "cells.spice"
        for f in (header, cells):
            if not f.is_file():
                raise SystemExit("no %s: run `signoff sim signoff/tervane.toml loop --corner tt` "
                                 "first" % f)
        vdd, temp = 1.8, 27
    else:
        x = CORNERS[name]
        header, cells = folder / "header.spice", folder / "cells.spice"
        header.write_text(crossings.header_text(x, os.environ.get("PDK_ROOT", "/opt/pdk")))
        cells.write_text(crossings.netlist_text("pump_start", CELLS, crossings.load_config()))
        vdd, temp = x["vdd"], x["temp"]
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": "%g" % vdd,
            "SIGNOFF_TEMP": "%g" % temp}


def one(name):
    env = corner_env(name)
    folder = Path(env["SIGNOFF_DIR"])
    v = blocks.ladder_taps(env, folder / "ladder")[32]
    blocks.pump_startup(env, folder / "start", v)
    t, (v_en, i1, i2) = spice.read_wrdata(folder / "start" / "pumpstart.txt", 3)
    figs = [blocks.pump_start_figures(t, v_en, i1, i2, float(env["SIGNOFF_VDD"]), tol)
            for tol in TOLS]
    tm, up = blocks.box_mean(t, i1, blocks.PUMP_BOX_S)
    _, dn = blocks.box_mean(t, -i2, blocks.PUMP_BOX_S)
    return v, figs, float(np.mean(up[-10:])), float(np.mean(dn[-10:]))


def main():
    names = sys.argv[1:] or ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_1v89"]
    bad = [n for n in names if n != "tt" and n not in CORNERS]
    if bad:
        raise SystemExit("unknown corner(s) %s" % ", ".join(bad))
    with ThreadPoolExecutor(max_workers=spice.WORKERS) as ex:
        res = dict(zip(names, ex.map(one, names)))
    print("corner | vctl (tap 32) | UP 5 / 1 / 0.5 % (us) | DN 5 / 1 / 0.5 % (us) | "
          "UP, DN at 0.4 us (uA) | UP, DN final (uA)")
    for n in names:
        v, figs, up, dn = res[n]
        print("%s | %.4f V | %s | %s | %.2f, %.2f | %.2f, %.2f"
              % (n, v, " / ".join("%.3f" % (f["up_s"] * 1e6) for f in figs),
                 " / ".join("%.3f" % (f["dn_s"] * 1e6) for f in figs),
                 figs[0]["up_early_a"] * 1e6, figs[0]["dn_early_a"] * 1e6, up * 1e6, dn * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())

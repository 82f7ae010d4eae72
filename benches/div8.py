"""The `div8` bench: tv_div8's recovery from all 16 power-up states, at one corner.

Run by signoff once a corner (python3 -m benches.div8). The deck benches/dev/div8_states.sp
holds sixteen dividers, each preset by .ic to one of the 16 states of its four flops, clocked at
640 MHz through kit inverters with rstb and inj_en high; after 10 clocks each must run the 8-state
Johnson sequence (q3 every 8 clocks, high 4; one window every 8 clocks). This script runs that deck
on signoff's corner header and cells (with the kit's standard cells for the clock drivers) and
prints states_failing, the number of the 16 that do not recover (second design review, S2).
Any failed simulation or missing figure exits non-zero.
"""
import os
import re
import sys
from pathlib import Path

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dev" / "div8_states.sp"
KIT_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def deck_text(env):
    """The bring-up deck on signoff's header, cells and supply (the dev runner's own include
    lines dropped, its supply parameter vsup mapped to the corner's vdd)."""
    body = [line for line in DECK.read_text().splitlines()
            if not line.lower().startswith(".include")]
    text = "\n".join(body[1:]).replace("{vsup}", "{vdd}").replace("vsup", "vdd")
    return "%s\n%s.include %s\n%s\n" % (body[0], spice.preamble(env), KIT_HD, text)


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"]) / "div8"
    out = spice.run(deck_text(env), folder, "div8_states")
    m = re.search(r"^\s*states_failing\s*=\s*([-+0-9.eE]+)", out, re.MULTILINE)
    if not m:
        raise spice.SimError("the 16-state deck printed no states_failing; see %s" % folder)
    print("states_failing = %d" % round(float(m.group(1))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as exc:
        print("div8 bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

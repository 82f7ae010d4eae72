"""CPU of one whole-loop deck, for comparing netlists side by side (bring-up, not a sign-off bench).

    python3 benches/dev/loop_cpu.py --tree DIR --header H --cells C --dir RUN [--band 11]
                                    [--vctl 0.8638] [--repeat 1]

Writes the loop bench's preset deck (benches.loop.loop_deck of the tree DIR: the whole tv_mdll
on transistors from the force flop's restart, 2 reference cycles and the preset's tail, about
2.2 cycles at 80 MHz) with signoff's header H and cell netlist C (the files a `signoff sim` of
the loop bench writes under build/signoff/tervane.sim.loop/spec/loop/CORNER: header.spice and
cells.spice; without a loop run, the same two files built as scripts/crossings.py builds a
crossing's, by header_text and netlist_text, for the corner and the tree's schematics), runs it
in RUN with ngspice in batch mode, one thread, and prints the child's CPU time (user + system,
the reaped child's, and each alone) and ngspice's own count of equations, iterations and time
points. Exits non-zero when ngspice fails or prints no count. The same deck on the same machine
at another hour costs another CPU time: compare only runs made alternately, side by side.
"""
import argparse
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path


def write_deck(tree, header, cells, folder, band, vctl, corner, vdd):
    sys.path.insert(0, str(tree))
    loop = importlib.import_module("benches.loop")
    if Path(loop.__file__).resolve().parent.parent != Path(tree).resolve():
        raise SystemExit("benches.loop came from %s, not from %s" % (loop.__file__, tree))
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(folder),
           "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(vdd)}
    text = loop.loop_deck(env, band, vctl, loop.PRESET_HALT)
    # ngspice's own count of the run's work, printed after the analysis
    text = text.replace("\n.endc\n", "\nrusage equations totiter traniter tranpoints\n.endc\n", 1)
    if "rusage" not in text:
        raise SystemExit("the loop deck has no control section to count in")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run_once(folder):
    proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    out = proc.communicate()[0]
    (folder / "ngspice.log").write_text(out)
    if proc.returncode != 0:
        raise SystemExit("ngspice failed (%d); see %s" % (proc.returncode, folder / "ngspice.log"))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tree", required=True, type=Path)
    ap.add_argument("--header", required=True, type=Path)
    ap.add_argument("--cells", required=True, type=Path)
    ap.add_argument("--dir", required=True, type=Path)
    ap.add_argument("--band", type=int, default=11)
    ap.add_argument("--vctl", type=float, default=0.8638)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    a = ap.parse_args()
    for f in (a.header, a.cells):
        if not f.is_file():
            raise SystemExit("no file %s" % f)
    a.dir.mkdir(parents=True, exist_ok=True)
    write_deck(a.tree.resolve(), a.header.resolve(), a.cells.resolve(), a.dir.resolve(), a.band,
               a.vctl, a.corner, a.vdd)
    before = os.times()
    out = run_once(a.dir)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    counts = {}
    for key, label in (("equations", "Circuit Equations"), ("iterations", "Total iterations"),
                       ("tran_iterations", "Transient iterations"),
                       ("tran_points", "Transient timepoints")):
        m = re.search(r"^\s*%s\s*=\s*([0-9]+)\s*$" % label, out, re.MULTILINE)
        if not m:
            raise SystemExit("ngspice printed no '%s'; see %s" % (label, a.dir / "ngspice.log"))
        counts[key] = int(m.group(1))
    print("cpu_s = %.2f" % cpu)
    print("user_s = %.2f" % (after.children_user - before.children_user))
    print("system_s = %.2f" % (after.children_system - before.children_system))
    for key, v in counts.items():
        print("%s = %d" % (key, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())

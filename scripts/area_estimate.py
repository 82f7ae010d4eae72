"""Area estimate of Tervane's analog blocks from their schematics, scaled by the drawn block.

Only tv_pfdcp (the PFD and the pump) is drawn. For every analog block of the top level
(spice/tv_mdll.spice's instances) this script sums a footprint for each kit device of the
block's schematic, through its subcircuits:

  MOS (nfet, pfet, any flavour)   (w + 0.6) x (l + 1.0) um2   contacted source and drain
                                                              (0.5 um each side), poly end caps
  MIM (cap_mim_m3_1)              (w + 1.0) x (l + 1.0) um2   the plate and its enclosure
  poly resistor (res_*_po)        (w + 0.8) x (l + 3.0) um2   the body and its two heads

each times its m=. The footprints leave out wiring, spacing, wells and taps: the drawn block
gives the transistors' share, K = (drawn area less its MIM and resistor footprint) / its
transistors' footprint (tv_pfdcp's schematic), and each undrawn block's estimate is its MIM
and resistor footprint (arrays of like parts tile densely, their wiring over them) plus K
times its transistors'. It is an estimate, not a drawn figure: the blocks differ from the PFD
and pump in how much of them is wiring, so it is good to about a factor of two.

Usage: python3 scripts/area_estimate.py --drawn-um2 AREA [--spice spice] [--out FILE]
(AREA: the drawn tv_pfdcp's box, from `make layout`'s bbox_um line, or --layout-log to read
it there). Writes a markdown table. A device line it can't read, a kit device of a kind it
has no footprint for, a missing subcircuit or a missing w or l fails (exit 1).
"""
import argparse
import re
import sys
from pathlib import Path

DRAWN = "tv_pfdcp"
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_")
RES = re.compile(r"^sky130_fd_pr__res_[a-z]*high_po")


class AreaError(ValueError):
    """A netlist the estimate can't read."""


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise AreaError("a continuation with no line before it: %r" % raw)
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _value(text, names, where):
    """A parameter's number: a number, or {expression} of numbers, names in NAMES and + - * /."""
    s = text.strip()
    if s.startswith("{") and s.endswith("}"):
        s = s[1:-1]
    if not re.fullmatch(r"[0-9A-Za-z_.+\-*/() eE]+", s):
        raise AreaError("%s: can't read %r" % (where, text))
    try:
        v = eval(s, {"__builtins__": {}}, dict(names))      # only numbers, names and + - * /
    except Exception:
        raise AreaError("%s: can't read %r" % (where, text)) from None
    if not isinstance(v, (int, float)):
        raise AreaError("%s: %r is not a number" % (where, text))
    return float(v)


def subckts(text):
    """{name: [(inst, target, params)]} of every .subckt in TEXT; TARGET is the instance's
    model or subcircuit (an X line's last word that is not a param=value); each param's value
    a number, the subcircuit's own .param lines and the file's put in (a parent's parameters
    are not passed down: a name found in neither fails)."""
    defs, cur = {}, None
    top = {}
    local = {}
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".param":
            scope = local if cur is not None else top
            for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(words[0]):]):
                scope[k.lower()] = _value(v, {**top, **local}, ".param " + k)
        elif key == ".subckt":
            cur = words[1]
            defs[cur] = []
            local = {}
        elif key == ".ends":
            cur = None
        elif cur is not None and key[0] == "x":
            params = {}
            names = []
            for w in words[1:]:
                if "=" in w:
                    k, _, v = w.partition("=")
                    params[k.lower()] = _value(v, {**top, **local}, words[0])
                else:
                    names.append(w)
            if not names:
                raise AreaError("instance %s names no subcircuit" % words[0])
            defs[cur].append((words[0], names[-1], params))
    return defs


def _num(params, key, inst):
    if key not in params:
        raise AreaError("%s has no %s=" % (inst, key))
    return params[key]


def footprint(inst, model, params):
    """(kind, um2) of one kit device (times its m=); kind "tile" (MIM, resistor) or "mos"."""
    m = _num(params, "m", inst) if "m" in params else 1.0
    w, l = _num(params, "w", inst), _num(params, "l", inst)
    if MOS.match(model):
        return "mos", m * (w + 0.6) * (l + 1.0)
    if MIM.match(model):
        return "tile", m * (w + 1.0) * (l + 1.0)
    if RES.match(model):
        return "tile", m * (w + 0.8) * (l + 3.0)
    raise AreaError("%s: no footprint for the kit device %s" % (inst, model))


def block_sum(name, defs, seen=()):
    """{"tile": um2, "mos": um2}: the footprint sums of subcircuit NAME through its subcircuits,
    MIM capacitors and resistors apart from the transistors."""
    if name not in defs:
        raise AreaError("subcircuit %s is not defined" % name)
    if name in seen:
        raise AreaError("subcircuit %s contains itself" % name)
    total = {"tile": 0.0, "mos": 0.0}
    for inst, target, params in defs[name]:
        if target.startswith("sky130_fd_pr__"):
            kind, a = footprint(inst, target, params)
            total[kind] += a
        else:
            for kind, a in block_sum(target, defs, seen + (name,)).items():
                total[kind] += a
    return total


def bbox_area(log_text):
    """um2 of the bbox_um line 'bbox_um x0 y0 x1 y1' of `make layout`'s log."""
    for line in log_text.splitlines():
        w = line.split()
        if w and w[0] == "bbox_um":
            if len(w) != 5:
                raise AreaError("garbled bbox line: %r" % line)
            x0, y0, x1, y1 = (float(v) for v in w[1:])
            if not (x1 > x0 and y1 > y0):
                raise AreaError("an empty box: %r" % line)
            return (x1 - x0) * (y1 - y0)
    raise AreaError("no bbox_um line in the layout log")


def estimate(defs, top, drawn_um2):
    """(K, rows): rows of (block, footprint um2, estimate um2) for every subcircuit instance of
    TOP, in its order. A block's estimate is its MIM and resistor footprint plus K times its
    transistors'; K is the drawn block's: (its drawn area less its MIM and resistor footprint)
    over its transistors' footprint. The drawn block's row holds its drawn area."""
    fp = block_sum(DRAWN, defs)
    if not drawn_um2 > fp["tile"] or not fp["mos"] > 0:
        raise AreaError("the drawn area must exceed its MIM and resistor footprint, and it "
                        "must hold transistors")
    k = (drawn_um2 - fp["tile"]) / fp["mos"]
    rows = []
    for inst, target, params in defs[top]:
        if target.startswith("sky130_fd_pr__"):
            continue
        s = block_sum(target, defs)
        rows.append((target, s["tile"] + s["mos"],
                     drawn_um2 if target == DRAWN else s["tile"] + k * s["mos"]))
    return k, rows


def table(k, rows, drawn_um2):
    lines = ["| block | device footprint (um2) | area (um2) | from |", "|---|---|---|---|"]
    for name, fp, est in rows:
        src = ("drawn (`make layout`'s box)" if name == DRAWN
               else "estimate: MIM and resistors + %.2f x the transistors" % k)
        lines.append("| %s | %s | %s | %s |" % (name, "{:,.0f}".format(fp), "{:,.0f}".format(est), src))
    total = sum(r[2] for r in rows)
    lines.append("| analog blocks together | %s | %s | %s drawn, the rest estimated |"
                 % ("{:,.0f}".format(sum(r[1] for r in rows)), "{:,.0f}".format(total),
                    "{:,.0f}".format(drawn_um2)))
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spice", default="spice")
    ap.add_argument("--top", default="tv_mdll")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--drawn-um2", type=float)
    g.add_argument("--layout-log")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        files = sorted(Path(a.spice).glob("*.spice"))
        if not files:
            raise AreaError("no .spice files in %s" % a.spice)
        defs = {}
        for f in files:
            defs.update(subckts(f.read_text()))
        drawn = a.drawn_um2 if a.drawn_um2 else bbox_area(Path(a.layout_log).read_text())
        if a.top not in defs:
            raise AreaError("no subcircuit %s" % a.top)
        k, rows = estimate(defs, a.top, drawn)
    except (AreaError, OSError) as exc:
        print("area estimate failed: %s" % exc, file=sys.stderr)
        return 1
    text = table(k, rows, drawn)
    if a.out:
        Path(a.out).write_text(
            "# Area of the analog blocks\n\nGenerated by `scripts/area_estimate.py` (`make area`) from "
            "the schematics in spice/ and the drawn PFD and pump's box (`make layout`); do not "
            "edit. Reported, not bound. Only tv_pfdcp is drawn; every other figure is an estimate "
            "from its schematic's device footprints, scaled by the drawn block (the script's "
            "opening text gives the footprints), good to about a factor of two.\n\n"
            + text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

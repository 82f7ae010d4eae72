"""Writes doc/datasheet.md: the hand-written parts of doc/datasheet.in.md with, at its line
{{ROWS}}, the table of every row of the specification and of the project's own configuration,
each with its limit, its figure at every corner, the worst corner, the margin there and whether
the figure comes from the model, the schematic or an extracted layout.

    python3 scripts/gen_datasheet.py VALUES_CSV "RUN NAME" [OUT]

VALUES_CSV is the spec/values.csv that `signoff run` (or `signoff sim`) leaves in its folder
(columns row, where, value, unit, netlist); RUN NAME names that run in the datasheet ("the fresh-
clone CI run of commit X"). The rows, limits, units, corners and stretch flags are read from
signoff/tervane.limits.toml and signoff/tervane.toml. A row with no figure in the file is printed
as not measured. The table is the datasheet's reading of the figures; the verdict on each row is
signoff's. A missing file, a garbled line or a value that is not a number stops the script.

At its line {{POWER_ROWS}} (inside the power table) it writes the power by block of the same
run: the whole analog top level from the row `power` of values.csv; the line, mux, divider,
lock window, output and reference buffers and their sum from the power bench's log at each
corner (SPEC/power/CORNER/command.log beside values.csv, its 'name = number' lines); the logic
from the flow bench's log (SPEC/flow/*/command.log, power_logic_mw: an estimate from OpenSTA's
default switching activity). values.csv holds the rows' figures alone, and the power by block is
no row (the specification bounds only the whole), so the bench's printed figures are read from
its log in the run's folder. A bench that did not run in that run reads "not measured in this
run"; a figure printed twice, or a value that is not a number, stops the script.
"""
import re
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/tervane.limits.toml", "signoff/tervane.toml")
CORNERS = ("tt", "ss_hot", "ff_cold")
KIND = {"schematic": "schematic", "extracted": "extracted layout", "configured": "model / RTL",
        "rc": "extracted layout", "c": "extracted layout"}


def load_rows(paths):
    """The [[spec]] rows of the configuration files, in their order."""
    rows = []
    for p in paths:
        with open(p, "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    if not rows:
        raise ValueError("no [[spec]] rows in %s" % ", ".join(map(str, paths)))
    for r in rows:
        if "name" not in r or ("min" not in r and "max" not in r):
            raise ValueError("row without a name or a limit: %r" % r)
    return rows


def load_values(path):
    """{row: [(where, value, unit, netlist), ...]} from signoff's values.csv."""
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError("%s: not a values.csv (header %r)" % (path, lines[:1]))
    out = {}
    for k, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise ValueError("%s:%d: %d columns, expected 5" % (path, k, len(line)))
        row, where, value, unit, netlist = line
        try:
            v = float(value)
        except ValueError:
            raise ValueError("%s:%d: value %r is not a number" % (path, k, value)) from None
        out.setdefault(row, []).append((where, v, unit, netlist))
    return out


def margin(row, value):
    """Distance from the value to the nearest bound, positive inside the limits (in the row's
    unit)."""
    m = []
    if "min" in row:
        m.append(value - row["min"])
    if "max" in row:
        m.append(row["max"] - value)
    return min(m)


def worst(row, entries):
    """The entry (where, value, ...) nearest its bound or furthest past it."""
    if not entries:
        raise ValueError("row %s: no figures" % row["name"])
    return min(entries, key=lambda e: margin(row, e[1]))


def fmt(v):
    return ("%.5g" % v) if abs(v) < 1e5 else ("%.0f" % v)


def kind(row, netlist):
    """Where a figure comes from: the model's rows run the model on blocks simulated from the
    named netlist."""
    k = KIND.get(netlist, netlist)
    if row.get("figure", "").startswith("flow."):
        return "the logic's routed layout"
    if netlist != "configured" and "(model" in row.get("about", ""):
        return "model (blocks: %s)" % k
    return k


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "%s to %s%s" % (fmt(row["min"]), fmt(row["max"]), unit)
    return ("at least %s%s" % (fmt(row["min"]), unit) if "min" in row
            else "at most %s%s" % (fmt(row["max"]), unit))


def cell(row, entries, corner):
    at = [e for e in entries if e[0] == corner]
    samples = [e for e in entries if e[0].startswith(corner + " sample ")]
    if at:
        text = fmt(at[0][1])
    elif samples:
        w = worst(row, samples)
        text = "%s (worst of %d samples, %s)" % (fmt(w[1]), len(samples), w[0].split()[-1])
    else:
        return "-"
    return text


def table(rows, values):
    head = ["| row | limit | tt | ss_hot | ff_cold | worst at | margin there | from |",
            "|---|---|---|---|---|---|---|---|"]
    out = []
    for r in rows:
        entries = values.get(r["name"], [])
        name = r["name"] + (" (stretch)" if r.get("stretch") else "")
        about = r.get("about", "").replace("|", "\\|")
        if not entries:
            out.append("| %s: %s | %s | not measured | | | | | |" % (name, about, limit_text(r)))
            continue
        w = worst(r, entries)
        m = margin(r, w[1])
        kinds = sorted({kind(r, e[3]) for e in entries})
        out.append("| %s: %s | %s | %s | %s | %s | %s | %s%s%s | %s |" % (
            name, about, limit_text(r), cell(r, entries, "tt"), cell(r, entries, "ss_hot"),
            cell(r, entries, "ff_cold"), w[0], "" if m >= 0 else "**missed by** ",
            fmt(abs(m)), (" " + r["unit"]) if r.get("unit") else "", ", ".join(kinds)))
    return "\n".join(head + out)


# The power bench's figures, in table order: (figure, block)
POWER_BLOCKS = (("power_line_mw", "line (tv_line: five starved stages, band capacitors, taps)"),
                ("power_mux_mw", "mux (tv_mux: select, PFD gates, force flop)"),
                ("power_div_mw", "divider (tv_div8: TSPC Johnson /8, window)"),
                ("power_lockwin_mw", "lock window (tv_lockwin)"),
                ("power_outbuf_mw", "output buffer (tv_outbuf) into the serializer's input"),
                ("power_refbuf_mw", "reference buffer (tv_refbuf) at 80 MHz"),
                ("power_sum_mw", "the six above together"))
POWER_SOURCE = "power bench, schematic"
LOGIC_SOURCE = ("flow bench: OpenSTA's report_power on the routed logic with extracted "
                "parasitics, typical Liberty (tt, 1.8 V, 25 C), clocks at 80 MHz; an estimate "
                "from the tool's default switching activity, not a simulated one")


def bench_figures(path, names):
    """{name: value} of the 'name = number' lines of a bench's log for each of NAMES that it
    prints; None when the log is missing (the bench did not run). A name printed twice, or a
    value that is not a number, raises ValueError."""
    path = Path(path)
    if not path.is_file():
        return None
    text = path.read_text()
    out = {}
    for n in names:
        got = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(n), text, re.MULTILINE)
        if len(got) > 1:
            raise ValueError("%s: %s printed %d times" % (path, n, len(got)))
        if got:
            try:
                v = float(got[0])
            except ValueError:
                raise ValueError("%s: %s = %r is not a number" % (path, n, got[0])) from None
            if v != v or v in (float("inf"), float("-inf")):
                raise ValueError("%s: %s is not finite" % (path, n))
            out[n] = v
    return out


def flow_log(spec_dir):
    """The flow bench's log in the run's folder (it runs once, with no corner), or None."""
    logs = sorted(Path(spec_dir).glob("flow/*/command.log"))
    if len(logs) > 1:
        raise ValueError("%d flow bench logs under %s, expected one" % (len(logs), spec_dir))
    return logs[0] if logs else None


def mw(v):
    """Three significant figures (six decimals where that would take an exponent)."""
    t = ("%#.3g" % v).rstrip(".")
    return ("%.6f" % v if "e" in t else t) + " mW"


def power_rows(values, spec_dir):
    """The generated rows of the power table: | block | tt | ss_hot | ff_cold | source |."""
    out = []
    top = {e[0]: e[1] for e in values.get("power", [])}
    if top:
        out.append("| whole analog top level in lock, output buffer and its load (limit 12 mW at "
                   "tt) | %s | %s | %s | loop bench, lock run, schematic (row `power`) |"
                   % tuple(mw(top[c]) if c in top else "-" for c in CORNERS))
    else:
        out.append("| whole analog top level in lock (limit 12 mW at tt) | not measured in this "
                   "run | | | loop bench |")
    names = [n for n, _ in POWER_BLOCKS]
    per = {c: bench_figures(Path(spec_dir) / "power" / c / "command.log", names) for c in CORNERS}
    if all(v is None for v in per.values()):
        out.append("| line, mux, divider, lock window, output and reference buffers | not "
                   "measured in this run | | | power bench |")
    else:
        for n, label in POWER_BLOCKS:
            cells = []
            for c in CORNERS:
                f = per[c]
                cells.append("-" if f is None else (mw(f[n]) if n in f else "not measured"))
            out.append("| %s | %s | %s | %s | %s |" % (label, cells[0], cells[1], cells[2],
                                                       POWER_SOURCE))
    fl = flow_log(spec_dir)
    f = bench_figures(fl, ["power_logic_mw"]) if fl else None
    if f and "power_logic_mw" in f:
        out.append("| logic (tv_logic, routed), estimate | %s | - | - | %s |"
                   % (mw(f["power_logic_mw"]), LOGIC_SOURCE))
    else:
        out.append("| logic (tv_logic, routed) | not measured in this run | | | flow bench |")
    return "\n".join(out)


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    values = load_values(argv[1])
    rows = load_rows([ROOT / p for p in CONFIGS])
    known = {r["name"] for r in rows}
    stray = sorted(set(values) - known)
    if stray:
        raise ValueError("figures of rows not in the configuration: %s" % ", ".join(stray))
    tmpl = (ROOT / "doc/datasheet.in.md").read_text()
    if (tmpl.count("{{ROWS}}") != 1 or tmpl.count("{{RUN}}") < 1
            or tmpl.count("{{POWER_ROWS}}") != 1):
        raise ValueError("doc/datasheet.in.md needs one {{ROWS}} line, one {{POWER_ROWS}} line "
                         "and a {{RUN}}")
    head = ("<!-- GENERATED by scripts/gen_datasheet.py from doc/datasheet.in.md and the figures "
            "of %s; edit those, not this file. -->\n" % argv[2])
    text = head + tmpl.replace("{{RUN}}", argv[2]).replace("{{ROWS}}", table(rows, values)) \
        .replace("{{POWER_ROWS}}", power_rows(values, Path(argv[1]).parent))
    out = Path(argv[3]) if len(argv) == 4 else ROOT / "doc/datasheet.md"
    out.write_text(text)
    print("wrote %s (%d rows, %d measured)" % (out, len(rows),
                                               sum(1 for r in rows if r["name"] in values)))


if __name__ == "__main__":
    main(sys.argv)

"""Writes doc/datasheet.md: the hand-written parts of doc/datasheet.in.md with, at its line
{{ROWS}}, the table of every row of the specification and of the project's own configuration,
each with its limit, its figure at every corner, the worst corner, the margin there and whether
the figure comes from the model, the schematic or an extracted layout; at {{STATUS}}, what is
drawn.

    python3 scripts/gen_datasheet.py VALUES_CSV "RUN NAME" [OUT]
    python3 scripts/gen_datasheet.py VALUES_CSV "RUN NAME" --readme [README]

With --readme it writes, in place of doc/datasheet.md, the README's compact results table (row,
limit, the three corners, the margin at the worst corner, the source in a word) between the
README's two marker lines (README_BEGIN, README_END), the rest of the README untouched.

VALUES_CSV is the spec/values.csv that `signoff run` (or `signoff sim`) leaves in its folder
(columns row, where, value, unit, netlist); RUN NAME names that run in the datasheet ("the fresh-
clone CI run of commit X"). The rows, limits, units, corners and stretch flags, the benches and
the cells are read from signoff/tervane.limits.toml and signoff/tervane.toml. The table is the
datasheet's reading of the figures; the verdict on each row is signoff's. A missing file, a
garbled line or a value that is not a number stops the script, and so does a row of values.csv
that the configuration does not hold.

Figures that values.csv lacks. signoff leaves out of values.csv every figure of a row whose bench
gave no value at one of its corners (it exited non-zero, timed out, or did not print the figure).
For each of a row's corners (its `corners`, or tt, ss_hot and ff_cold) with no entry in values.csv,
the figure BENCH.NAME is read from that bench's log in the same run: SPEC/BENCH/CORNER/command.log
beside values.csv (a bench with `no_corners` runs once: its one log SPEC/BENCH/*/command.log, read
for the row's first corner). Its figures are the lines 'NAME = number' (the first word after '=',
as signoff reads them); a figure printed more than once gives each value, and the table shows the
worst, as signoff judges every value printed under a name. A corner counts as stopped when its log
holds the bench's own line 'BENCH bench failed: ...', or when the run's report.json (SPEC/../
report.json, if there is one) says of that corner "at CORNER, the command of bench BENCH exited
with" (or "had not finished"). A stopped corner's figures were not judged by signoff: the table
shows them marked "(bench stopped)", or "bench stopped" where the log has none, and leaves them out
of the worst corner and its margin; the other corners' figures stand. A log with no line of the
figure reads "not printed"; no log at all, "-". A row that values.csv lacks although every one of
its corners printed the figure and none stopped stops the script: signoff refused it for a reason
this reading cannot see (report.json says which). A row with no figure in values.csv or in the
logs reads "not measured". Rows with `samples` or `at` are not read from
logs (their runs' folders are per sample or condition): they read "not measured" when values.csv
lacks them. Only command benches leave command.log: a deck bench's row that values.csv lacks reads
"not measured" too.

What is drawn. A cell with a `layout` key in the configuration is drawn; a bench whose `cell` list
holds one simulates its extraction with the other cells' schematics. values.csv's netlist word
"schematic" means that some cell of the bench had no layout (signoff writes it so for the whole
bench), so for a bench that holds a drawn cell the table says "extracted layout (CELL) with
schematics"; a figure read from a log gets the same words, or "schematic" for a bench of undrawn
cells, or the model / RTL for a command bench with no cells. This assumes the run simulated the
configuration's layouts (`signoff run`, not `signoff sim --schematic`).

At its line {{POWER_ROWS}} (inside the power table) it writes the power by block of the same
run: the whole analog top level from the row `power` of values.csv; the line, mux, divider,
lock window, output and reference buffers and their sum from the modes bench's log at each
corner (its power run; SPEC/modes/CORNER/command.log beside values.csv, its 'name = number' lines); the logic
from the flow bench's log (SPEC/flow/*/command.log, power_logic_mw: an estimate from OpenSTA's
default switching activity). values.csv holds the rows' figures alone, and the power by block is
no row (the specification bounds only the whole), so the bench's printed figures are read from
its log in the run's folder. A bench that did not run in that run reads "not measured in this
run"; a figure printed twice, or a value that is not a number, stops the script.
"""
import re
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/tervane.limits.toml", "signoff/tervane.toml")
CORNERS = ("tt", "ss_hot", "ff_cold")
KIND = {"schematic": "schematic", "extracted": "extracted layout", "configured": "model / RTL",
        "rc": "extracted layout", "c": "extracted layout"}


def load_entries(paths, key):
    """The [[KEY]] entries of the configuration files, in their order."""
    out = []
    for p in paths:
        with open(p, "rb") as f:
            out += tomllib.load(f).get(key, [])
    return out


def load_rows(paths):
    """The [[spec]] rows of the configuration files, in their order."""
    rows = load_entries(paths, "spec")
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


# Figures that a bench holding a drawn cell measures on a cell's own schematic: the model bench's
# pump start runs tv_pump by name (benches/blocks.py, pump_startup), not the drawn tv_pfdcp.
SCHEMATIC_FIGURES = ("model.pump_start_us",)


def kind(row, netlist):
    """Where a figure comes from: the model's rows run the model on blocks simulated from the
    named netlist."""
    k = KIND.get(netlist, netlist)
    if row.get("figure", "").startswith("flow."):
        return "the logic's routed layout"
    if row.get("figure") in SCHEMATIC_FIGURES:
        return "schematic"
    if netlist != "configured" and "(model" in row.get("about", ""):
        return "model (blocks: %s)" % k
    return k


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "%s to %s%s" % (fmt(row["min"]), fmt(row["max"]), unit)
    return ("at least %s%s" % (fmt(row["min"]), unit) if "min" in row
            else "at most %s%s" % (fmt(row["max"]), unit))


def cell(row, entries, corner, note="-"):
    """The figure at a corner: the worst of its entries, the worst of its samples, or NOTE."""
    at = [e for e in entries if e[0] == corner]
    samples = [e for e in entries if e[0].startswith(corner + " sample ")]
    if at:
        return fmt(worst(row, at)[1])
    if samples:
        w = worst(row, samples)
        return "%s (worst of %d samples, %s)" % (fmt(w[1]), len(samples), w[0].split()[-1])
    return note


# The run that makes a row's figure, by its figure (BENCH.NAME); a figure not named here is its
# bench's one run ("the line bench", ...). The loop bench's figures come from three runs
# (benches/loop.py): the settling run, with the ring and divider behavioural; the step run, the
# whole loop on transistors for ten cycles from a 50 ps step; and the entry run, the whole loop
# on transistors from the end of ALIGN into TRACK, 64 reference cycles from its first window.
RUNS = {
    "loop.spo_ps": "entry run, its last 10 of 64 cycles (whole loop on transistors)",
    "loop.spur_dbc": "entry run, its last 10 of 64 cycles (whole loop on transistors)",
    "loop.power_mw": "entry run, its last 10 of 64 cycles (whole loop on transistors)",
    "loop.edges_per_ref": "step run's last 10 cycles and entry run's every cycle (whole loop "
                          "on transistors)",
    "loop.entry_error_max_ps": "entry run, its 64 cycles (whole loop on transistors)",
    "loop.model_error_pct": "step run's 10 cycles (whole loop on transistors) against the model",
    "loop.lock_residual_ps": "settling run, its last 10 cycles: ring and divider behavioural",
    "supply.tie_pp_ps": "supply bench: whole loop on transistors with 1 MHz ripple",
    "model.lock_time_us": "model bench: the RTL around the model",
    "model.lock_time_50mhz_us": "model bench: the RTL around the model",
    "model.lock_time_100mhz_us": "model bench: the RTL around the model",
    "model.jitter_rms_ps": "model bench: an estimate from .noise and impulse sensitivities",
}


def run_words(row):
    """The run that makes ROW's figure: RUNS, else its bench ("BENCH bench")."""
    fig = row.get("figure", "")
    if fig in RUNS:
        return RUNS[fig]
    bench = fig.partition(".")[0]
    if not bench:
        raise ValueError("row %s names no figure" % row.get("name"))
    return "%s bench" % bench


def row_parts(r, values, notes):
    """What both tables take of a row: (name, its judged entries, its cells at the three
    corners, the sources of its figures, whether any corner has a note in place of a judged
    figure)."""
    entries = values.get(r["name"], [])
    said = (notes or {}).get(r["name"], {})
    name = r["name"] + (" (stretch)" if r.get("stretch") else "")
    cells = [cell(r, entries, c, said.get(c, "-")) for c in CORNERS]
    kinds = {kind(r, e[3]) for e in entries} | set(said.get("from", []))
    return name, entries, cells, kinds, bool(said)


def table(rows, values, notes=None):
    """The rows' table. values: {row: entries}, the judged figures; notes: {row: {corner: text}}
    for corners with no judged figure ("55.67 (bench stopped)", "not printed"), with under "from"
    the netlist words of those figures."""
    head = ["| row | limit | tt | ss_hot | ff_cold | worst at | margin there | from | run |",
            "|---|---|---|---|---|---|---|---|---|"]
    out = []
    for r in rows:
        name, entries, cells, kinds, said = row_parts(r, values, notes)
        about = r.get("about", "").replace("|", "\\|")
        if not entries and not said:
            out.append("| %s: %s | %s | not measured | | | | | | %s |" % (name, about, limit_text(r),
                                                                         run_words(r)))
            continue
        kinds = ", ".join(sorted(kinds))
        if not entries:
            out.append("| %s: %s | %s | %s | %s | %s | none judged | | %s | %s |" % (
                name, about, limit_text(r), cells[0], cells[1], cells[2], kinds, run_words(r)))
            continue
        w = worst(r, entries)
        m = margin(r, w[1])
        out.append("| %s: %s | %s | %s | %s | %s | %s | %s%s%s | %s | %s |" % (
            name, about, limit_text(r), cells[0], cells[1], cells[2], w[0],
            "" if m >= 0 else "**missed by** ", fmt(abs(m)),
            (" " + r["unit"]) if r.get("unit") else "", kinds, run_words(r)))
    return "\n".join(head + out)


SHORT_FROM = (("model (", "model"), ("extracted layout (", "extracted PFD and pump"),
              ("the logic's routed layout", "routed logic"), ("model / RTL", "RTL and model"),
              ("schematic", "schematic"))


def short_from(words):
    """The README's word for a figure's source."""
    for head, short in SHORT_FROM:
        if words.startswith(head):
            return short
    raise ValueError("no short word for the source %r" % words)


def readme_table(rows, values, notes=None):
    """The README's compact table: | row | limit | tt | ss_hot | ff_cold | margin | from |, the
    margin at the worst judged corner (or the miss), the source in a word or two."""
    head = ["| row | limit | tt | ss_hot | ff_cold | margin (worst corner) | from | run |",
            "|---|---|---|---|---|---|---|---|"]
    out = []
    for r in rows:
        name, entries, cells, kinds, said = row_parts(r, values, notes)
        src = ", ".join(sorted({short_from(k) for k in kinds})) or "-"
        unit = (" " + r["unit"]) if r.get("unit") else ""
        if entries:
            w = worst(r, entries)
            m = margin(r, w[1])
            mtext = "%s%s%s (%s)" % ("" if m >= 0 else "**missed by** ", fmt(abs(m)), unit,
                                     w[0].replace(" sample ", ", seed "))
        else:
            mtext = "none judged" if said else "not measured"
        out.append("| %s | %s | %s | %s | %s | %s | %s | %s |"
                   % (name, limit_text(r), cells[0], cells[1], cells[2], mtext, src,
                      run_words(r)))
    return "\n".join(head + out)


README_BEGIN = "<!-- results table: written by scripts/gen_datasheet.py --readme"
README_END = "<!-- end of the results table -->"


def drawn_words(bench, drawn):
    """What a bench simulates, by the configuration: "extracted layout (CELL) with schematics"
    when its cell list holds a drawn cell, else None."""
    d = [c for c in bench.get("cell", []) if c in drawn]
    if not d:
        return None
    rest = len(bench["cell"]) > len(d)
    return "extracted layout (%s)%s" % (", ".join(d), " with schematics" if rest else "")


def log_netlist(bench, drawn):
    """The netlist word of a figure read from a bench's log."""
    if drawn_words(bench, drawn):
        return drawn_words(bench, drawn)
    return "schematic" if "cell" in bench or "deck" in bench else "configured"


def log_values(path, bench, name):
    """(values, stopped) of one bench log: the distinct values printed as 'NAME = number' (the first
    word after '=', as signoff reads it), and whether the log holds the line 'BENCH bench failed:'.
    A value that is not a finite number raises ValueError."""
    text = Path(path).read_text()
    values = []
    for got in re.findall(r"^\s*%s\s*=\s*(\S*)" % re.escape(name), text, re.MULTILINE | re.I):
        try:
            v = float(got)
        except ValueError:
            raise ValueError("%s: %s = %r is not a number" % (path, name, got)) from None
        if v != v or v in (float("inf"), float("-inf")):
            raise ValueError("%s: %s is not finite" % (path, name))
        values.append(v)
    stopped = re.search(r"^\s*%s bench failed:" % re.escape(bench), text, re.MULTILINE)
    return list(dict.fromkeys(values)), stopped is not None


def report_stops(spec_dir):
    """{(bench, corner)} of the runs that the run's report.json (SPEC/../report.json) says exited
    non-zero or timed out; empty when there is no report.json."""
    path = Path(spec_dir).parent / "report.json"
    if not path.is_file():
        return set()
    text = path.read_text()
    json.loads(text)                  # a garbled report stops the script
    return {(b, c) for c, b in re.findall(
        r"at ([\w.+-]+), the command of bench ([\w.+-]+) (?:exited with|had not finished)", text)}


def bench_log(spec_dir, bench, corner, row_corners):
    """The log of BENCH's run at CORNER in the run's folder, or None."""
    if bench.get("no_corners"):
        logs = sorted(Path(spec_dir).glob("%s/*/command.log" % bench["name"]))
        if len(logs) > 1:
            raise ValueError("%d %s bench logs under %s, expected one" % (len(logs), bench["name"],
                                                                        spec_dir))
        return logs[0] if logs and corner == row_corners[0] else None
    log = Path(spec_dir) / bench["name"] / corner / "command.log"
    return log if log.is_file() else None


def read_rows(rows, values, spec_dir, benches, cells):
    """The rows' figures: ({row: judged entries}, {row: {corner: note, "from": [netlist]}}).
    values.csv's entries, with "schematic" named after the drawn cells of a bench that holds one;
    then, at each corner of a row that values.csv lacks, the bench's log's figures (see the
    module's text)."""
    drawn = {c["name"] for c in cells if "layout" in c}
    by_name = {b["name"]: b for b in benches}
    stops = report_stops(spec_dir)
    judged, notes = {}, {}
    for r in rows:
        bname, _, figure = r.get("figure", "").partition(".")
        bench = by_name.get(bname)
        words = drawn_words(bench, drawn) if bench else None
        entries = [(w, v, u, words if n == "schematic" and words else n)
                   for w, v, u, n in values.get(r["name"], [])]
        judged[r["name"]] = entries
        if not bench or "samples" in r or "at" in r:
            continue
        corners = r.get("corners", list(CORNERS))
        said, netlist, printed = {}, log_netlist(bench, drawn), 0
        for c in corners:
            if any(e[0] == c for e in entries):
                continue
            log = bench_log(spec_dir, bench, c, corners)
            if log is None:
                continue
            got, stopped = log_values(log, bname, figure)
            if stopped or (bname, c) in stops:
                said[c] = ("%s (bench stopped)" % fmt(worst(r, [(c, v) for v in got])[1])
                           if got else "bench stopped")
            elif got:
                entries += [(c, v, r.get("unit", ""), netlist) for v in got]
                printed += 1
            else:
                said[c] = "not printed"
        if said:
            said["from"] = [kind(r, netlist)]
            notes[r["name"]] = said
        elif printed and printed == len(corners) and r["name"] not in values:
            raise ValueError("row %s: signoff left it out of values.csv, yet its bench printed "
                             "%s at every corner and no log or report.json says it stopped; see "
                             "the run's report.json for why" % (r["name"], figure))
    return judged, notes


def status(cells, benches):
    """The datasheet's status sentence on what is drawn, from the configuration."""
    drawn = [c["name"] for c in cells if "layout" in c]
    if not drawn:
        return ("Every figure below is from hand-written schematics with estimated wire loads, or "
                "from the model on blocks measured in the same run; no analog block is drawn yet; "
                "the logic's timing is on its routed layout.")
    users = [b["name"] for b in benches if set(b.get("cell", [])) & set(drawn)]
    return ("Drawn analog blocks: %s. The %s benches simulate %s extracted layout with the other "
            "blocks' hand-written schematics (estimated wire loads); the other benches simulate "
            "the schematics alone, and the model's figures come from blocks measured in the same "
            "run; the logic's timing is on its routed layout."
            % (", ".join(drawn), and_list(users), "its" if len(drawn) == 1 else "their"))


def and_list(words):
    return words[0] if len(words) < 2 else "%s and %s" % (", ".join(words[:-1]), words[-1])


# The modes bench's power figures (its power run), in table order: (figure, block)
POWER_BLOCKS = (("power_line_mw", "line (tv_line: five starved stages, band capacitors, taps)"),
                ("power_mux_mw", "mux (tv_mux: select, PFD gates, force flop)"),
                ("power_div_mw", "divider (tv_div8: TSPC Johnson /8, window)"),
                ("power_lockwin_mw", "lock window (tv_lockwin)"),
                ("power_outbuf_mw", "output buffer (tv_outbuf) into the serializer's input"),
                ("power_refbuf_mw", "reference buffer (tv_refbuf) at 80 MHz"),
                ("power_sum_mw", "the six above together"))
POWER_SOURCE = "modes bench (its power run), schematic"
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


def power_rows(values, spec_dir, top_from="schematic"):
    """The generated rows of the power table: | block | tt | ss_hot | ff_cold | source |.
    TOP_FROM says what the loop bench simulates (the row `power`'s netlist)."""
    out = []
    top = {e[0]: e[1] for e in values.get("power", [])}
    if top:
        out.append("| whole analog top level in lock, output buffer and its load (limit 12 mW at "
                   "tt) | %s | %s | %s | loop bench, the entry run's last 10 cycles, %s (row "
                   "`power`) |"
                   % (tuple(mw(top[c]) if c in top else "-" for c in CORNERS) + (top_from,)))
    else:
        out.append("| whole analog top level in lock (limit 12 mW at tt) | not measured in this "
                   "run | | | loop bench |")
    names = [n for n, _ in POWER_BLOCKS]
    per = {c: bench_figures(Path(spec_dir) / "modes" / c / "command.log", names) for c in CORNERS}
    if all(v is None for v in per.values()):
        out.append("| line, mux, divider, lock window, output and reference buffers | not "
                   "measured in this run | | | modes bench (its power run) |")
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


LOOP_RUN_FIGURES = ("band", "entry_drift_last10_ps", "lock_hold_pp_ps", "settle_error_ps",
                    "drift_last10_ps")


def loop_runs_text(spec_dir):
    """The paragraph under the rows on the loop bench's two runs at each corner, from its logs in
    the run's folder (SPEC/loop/CORNER/command.log): the band the search picks (the offset is
    read there), and how still each run was over the ten cycles its figures take: the entry
    run's move (entry_drift_last10_ps) and spread (lock_hold_pp_ps), the settling run's move
    (drift_last10_ps). A corner whose log is missing or lacks a figure says so."""
    per = {c: bench_figures(Path(spec_dir) / "loop" / c / "command.log", LOOP_RUN_FIGURES)
           for c in CORNERS}

    def col(name, fmt_):
        out = []
        for c in CORNERS:
            f = per[c]
            out.append("-" if f is None else (fmt_ % f[name] if name in f else "not printed"))
        return " / ".join(out)
    if all(v is None for v in per.values()):
        return "The loop bench's runs: not measured in this run."
    return ("The loop bench's figures come from three runs at each corner (tt / ss_hot / ff_cold), "
            "in the band the search picks (%s): the offset grows where the loop sits at a lower "
            "control voltage in another band. The entry run, the whole loop on transistors from "
            "the end of ALIGN into TRACK (its controls as the logic drives them), gives spo, spur "
            "and power over its last 10 of 64 cycles, over which its error moved %s ps (first to "
            "last) and spanned %s ps (peak to peak); track_entry over its 64 cycles; edge_count "
            "over every cycle of it and the last 10 of the step run. The step run, the whole loop "
            "on transistors for ten cycles from a 50 ps step, gives the model's agreement. The "
            "settling run, with the ring and divider behavioural and the rest on transistors, "
            "gives lock_tt and lock_corners, its residual over its last 10 cycles, over which it "
            "moved %s ps; it settles at %s ps."
            % (col("band", "band %d"), col("entry_drift_last10_ps", "%.4f"),
               col("lock_hold_pp_ps", "%.4f"), col("drift_last10_ps", "%.4f"),
               col("settle_error_ps", "%.2f")))


def main(argv):
    readme = "--readme" in argv
    argv = [a for a in argv if a != "--readme"]
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    values = load_values(argv[1])
    configs = [ROOT / p for p in CONFIGS]
    rows = load_rows(configs)
    benches, cells = load_entries(configs, "bench"), load_entries(configs, "cell")
    known = {r["name"] for r in rows}
    stray = sorted(set(values) - known)
    if stray:
        raise ValueError("figures of rows not in the configuration: %s" % ", ".join(stray))
    tmpl = (ROOT / "doc/datasheet.in.md").read_text()
    if (tmpl.count("{{ROWS}}") != 1 or tmpl.count("{{RUN}}") < 1
            or tmpl.count("{{POWER_ROWS}}") != 1 or tmpl.count("{{STATUS}}") != 1
            or tmpl.count("{{LOOP_RUNS}}") != 1):
        raise ValueError("doc/datasheet.in.md needs one {{ROWS}} line, one {{POWER_ROWS}} line, "
                         "one {{STATUS}}, one {{LOOP_RUNS}} and a {{RUN}}")
    spec_dir = Path(argv[1]).parent
    judged, notes = read_rows(rows, values, spec_dir, benches, cells)
    if readme:
        path = Path(argv[3]) if len(argv) == 4 else ROOT / "README.md"
        text = path.read_text()
        if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
            raise ValueError("%s needs one line starting %r and one %r"
                             % (path, README_BEGIN, README_END))
        a = text.index(README_BEGIN)
        b = text.index(README_END)
        if b < a:
            raise ValueError("%s: the table's end marker comes before its start" % path)
        block = ("%s from the figures of %s; edit those, not this table -->\n%s\n"
                 % (README_BEGIN, argv[2], readme_table(rows, judged, notes)))
        path.write_text(text[:a] + block + text[b:])
        print("wrote the results table of %s (%d rows)" % (path, len(rows)))
        return
    loop = [b for b in benches if b["name"] == "loop"]
    top_from = (drawn_words(loop[0], {c["name"] for c in cells if "layout" in c})
                if loop else None) or "schematic"
    head = ("<!-- GENERATED by scripts/gen_datasheet.py from doc/datasheet.in.md and the figures "
            "of %s; edit those, not this file. -->\n" % argv[2])
    text = head + tmpl.replace("{{RUN}}", argv[2]).replace("{{ROWS}}", table(rows, judged, notes)) \
        .replace("{{POWER_ROWS}}", power_rows(values, spec_dir, top_from)) \
        .replace("{{STATUS}}", status(cells, benches)) \
        .replace("{{LOOP_RUNS}}", loop_runs_text(spec_dir))
    out = Path(argv[3]) if len(argv) == 4 else ROOT / "doc/datasheet.md"
    out.write_text(text)
    print("wrote %s (%d rows, %d with judged figures, %d read from bench logs)"
          % (out, len(rows), sum(1 for r in rows if judged[r["name"]]),
             sum(1 for r in rows if judged[r["name"]] and r["name"] not in values)))


if __name__ == "__main__":
    main(sys.argv)

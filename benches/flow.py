"""The `flow` bench: the logic through the kit's stock OpenROAD flow, then its sign-off timing.

Run once by signoff (python3 -m benches.flow; no_corners: it times its own slow and fast
corners). In $SIGNOFF_DIR/flow (build/flow when run by hand), emptied first:
  1. flow/run.sh takes rtl/ (top tv_logic) through the flow, platform sky130hd, with NUM_CORES
     threads (default 2); its work folder is WORK below, its log flow.log;
  2. the routed design is timed by OpenSTA one Liberty at a time, each in its own OpenSTA run: the
     routed netlist (6_final.v) with the flow's extracted parasitics (6_final.spef, OpenRCX on
     the routed layout), the committed SDC (flow/constraint.sdc, with the tree built: clocks
     propagated) and the 5 % derate set again by this bench, early 0.95 and late 1.05:
       slow  sky130_fd_sc_hd__ss_n40C_1v60: setup (and hold, printed);
       fast  sky130_fd_sc_hd__ff_n40C_1v95: hold (and setup, printed);
     the same two views the flow repaired with (flow/config.mk says why these two);
  3. route violations from the flow's detailed-routing log: its last DRC count and the antenna
     check after it (violating nets), with the DRC report checked against the count;
  4. the ladder's 16 one-hot selects (tsel, gsel) in the routed netlist: each from its own flop
     through one-input cells only (buffers), no gate after the flop (select_drivers);
  5. the logic's power, an estimate: OpenSTA's report_power on the same routed netlist and
     parasitics at the typical Liberty (sky130_fd_sc_hd__tt_025C_1v80), with the SDC's four
     clocks (ref_clk, div, early, late) set to the 80 MHz reference's period, 12.5 ns (div is
     the line divided by 8, 80 MHz at 640 MHz), and the tool's default switching activity on
     every other net (no simulated activity: early and late, which pulse only off lock, are
     counted as clocks toggling every period, so the figure errs high). A timing run of its
     own, after the two above, which it does not touch.
Prints setup_slack_slow_ns, hold_slack_fast_ns, route_violations, then setup_slack_fast_ns,
hold_slack_slow_ns, drc_violations, antenna_nets, antenna_pins, core_area_um2, cell_area_um2,
instances, select_ports_from_flops, power_logic_mw, power_logic_internal_mw, power_logic_switching_mw,
power_logic_leakage_mw. Exits non-zero when the flow or a timing run fails, a report or log it reads is
missing or garbled, the parasitics leave a net unannotated, the SDC names nothing, or a
select of the ladder is not straight from a flop.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = (("slow", "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
           ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
DESIGN = ("sky130hd", "tervane_logic", "base")     # PLATFORM, DESIGN_NICKNAME, FLOW_VARIANT
ENDPOINTS = 100000                                  # paths a group in the endpoint tables
POWER_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"     # the typical view, for the power estimate
POWER_CLOCKS = ("ref_clk", "div", "early", "late")  # the SDC's clocks, all at the reference's
POWER_PERIOD_NS = 12.5                              # period: 80 MHz (div: 640 MHz / 8)


class BenchError(Exception):
    """The bench could not run, or a report it reads is missing or garbled."""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# ---------------- parsing (tests/test_flow.py) ----------------

_END_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$")


def worst_endpoint(text):
    """OpenSTA's endpoint tables (report_checks -format end) -> (worst slack, endpoint).
    Every row must be an endpoint, its required and arrival times, its slack and the matching
    verdict; a table with no row, or a row that does not read, raises."""
    rows, in_table = [], False
    for line in text.splitlines():
        if re.match(r"^Endpoint\s+.*Slack\s*$", line):
            in_table = True
            continue
        if not in_table:
            continue
        if re.match(r"^-+\s*$", line):
            continue
        if not line.strip():
            in_table = False
            continue
        m = _END_ROW.match(line)
        if not m:
            raise BenchError("an endpoint table's row does not read: %r" % line)
        slack = float(m.group(4))
        if (m.group(5) == "MET") != (slack >= 0):
            raise BenchError("an endpoint's slack and verdict disagree: %r" % line)
        rows.append((slack, m.group(1).strip()))
    if not rows:
        raise BenchError("no endpoint table in the timing report")
    return min(rows)


def worst_slack_line(text, kind):
    """'worst slack max|min X' (report_worst_slack) -> X; exactly one such line."""
    got = re.findall(r"^worst slack %s (\S+)\s*$" % kind, text, re.MULTILINE)
    if len(got) != 1:
        raise BenchError("the timing report holds %d 'worst slack %s' lines (one expected)" % (len(got), kind))
    try:
        return float(got[0])
    except ValueError:
        raise BenchError("garbled worst slack: %r" % got[0]) from None


def unannotated(text):
    """The timing run's annotation check -> number of drivers that have loads but no parasitics.
    The SPEF has no net for a driver with no load (an unused input port, a clock tree's dummy
    load, a tie cell's unused output): the run lists the unannotated drivers, then counts
    those whose net reaches another pin. Both lines must be there."""
    summary = re.findall(r"^Found (\d+) unannotated drivers\.\s*$", text, re.MULTILINE)
    loaded = re.findall(r"^tv_unannotated_loaded_count = (\S+)\s*$", text, re.MULTILINE)
    if len(summary) != 1 or len(loaded) != 1:
        raise BenchError("no parasitic annotation summary in the timing report")
    try:
        n = int(loaded[0])
    except ValueError:
        raise BenchError("garbled count of unannotated drivers: %r" % loaded[0]) from None
    if not 0 <= n <= int(summary[0]):
        raise BenchError("%d loaded drivers unannotated of %s unannotated" % (n, summary[0]))
    return n


def route_counts(text):
    """The detailed-routing log -> (DRC violations, antenna violating nets, antenna violating
    pins): the last 'Number of violations' of the router and the antenna check that follows
    it. A log without either raises."""
    drc = [(m.start(), int(m.group(1)))
           for m in re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)]
    if not drc:
        raise BenchError("the routing log holds no DRC count (DRT-0199)")
    last_at, n_drc = drc[-1]
    done = text.find("[INFO DRT-0198] Complete detail routing.", last_at)
    if done < 0:
        raise BenchError("the routing log does not say that detailed routing completed")
    tail = text[done:]
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", tail, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", tail, re.MULTILINE)
    if not nets or not pins:
        raise BenchError("the routing log holds no antenna check after detailed routing")
    return n_drc, int(nets[-1]), int(pins[-1])


def drc_report_agrees(text, n_drc):
    """The router's DRC report lists one 'violation type' a violation: empty with a count of
    0, not empty with a count above 0."""
    n = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if (n == 0) != (n_drc == 0):
        raise BenchError("the DRC report lists %d violations, the routing log counts %d" % (n, n_drc))
    return n


def area(metrics):
    """The final report's metrics (JSON text) -> (core area um2, cell area um2, instances)."""
    try:
        d = json.loads(metrics)
        core = float(d["finish__design__core__area"])
        cells = float(d["finish__design__instance__area__stdcell"])
        count = int(d["finish__design__instance__count__stdcell"])
    except (ValueError, KeyError, TypeError) as exc:
        raise BenchError("the final report's metrics are garbled (%s)" % exc) from None
    if not 0 < cells < core or count <= 0:
        raise BenchError("the final report's areas do not add up: core %g, cells %g, %d instances"
                         % (core, cells, count))
    return core, cells, count


def sta_problems(text):
    """Lines of an OpenSTA run that make its figures untrustworthy: errors, and warnings
    (an SDC name that matches nothing, a SPEF net not found, a missing delay input)."""
    return [ln for ln in text.splitlines() if re.match(r"^(Error|Warning)\b", ln)]


_POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+(\S+)%)?\s*$")


def power_report(text):
    """OpenSTA's report_power (one corner) -> {'internal', 'switching', 'leakage', 'total'} in W,
    from its Total line. Every group row and the Total row must read as four numbers; the
    Total's parts must add up to its total, and the groups' totals to it, within 1 %; one table
    only. A missing, doubled or garbled table raises."""
    tables = len(re.findall(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.MULTILINE))
    if tables != 1:
        raise BenchError("the power run holds %d report_power tables (one expected)" % tables)
    body = text[re.search(r"^Group\s+Internal", text, re.MULTILINE).start():]
    groups, total = {}, None
    for line in body.splitlines()[2:]:
        if re.match(r"^-+\s*$", line):
            continue
        m = _POWER_ROW.match(line)
        if not m:
            if total is not None:
                break           # the shares line under Total, or what follows the table
            raise BenchError("a report_power row does not read: %r" % line)
        try:
            vals = [float(m.group(k)) for k in range(2, 6)]
        except ValueError:
            raise BenchError("a report_power row holds a value that is not a number: %r" % line) from None
        if not all(v >= 0 and v == v and v != float("inf") for v in vals):
            raise BenchError("a report_power row holds a negative or non-finite value: %r" % line)
        if m.group(1) == "Total":
            total = vals
        else:
            groups[m.group(1)] = vals
    if total is None or not groups:
        raise BenchError("the report_power table has no Total row or no group rows")
    internal, switching, leakage, tot = total
    tol = 0.01 * tot + 1e-12
    if abs(internal + switching + leakage - tot) > tol:
        raise BenchError("report_power's Total parts (%g + %g + %g) do not add up to %g"
                         % (internal, switching, leakage, tot))
    if abs(sum(g[3] for g in groups.values()) - tot) > tol:
        raise BenchError("report_power's groups do not add up to its Total %g" % tot)
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": tot}


# The ladder's selects (design review W6): each straight from its own flop, so that no decode
# glitch reaches the ladder's gates. The flow may buffer a port (buffers, delay cells,
# inverters: one input each, no glitch), never put a gate of two inputs or more after the flop.
SELECT_PORTS = tuple("tsel[%d]" % k for k in range(8)) + tuple("gsel[%d]" % k for k in range(8))
_OUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
_POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}
_INST = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
_CONN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")


def _net(name):
    return name.strip().lstrip("\\").strip()


def select_drivers(netlist, ports=SELECT_PORTS):
    """The routed netlist (6_final.v) -> {port: [cell types, from the port back to its flop]}.
    Each port must be driven by a flop (a kit df* cell) through cells of one input only
    (buffers, delay cells, inverters), each port its own flop; a port driven through a gate of
    more inputs, by no cell, by no flop within 8 cells, or by another port's flop, raises."""
    drivers, n_inst, flops = {}, 0, {}
    for ctype, name, body in _INST.findall(netlist):
        n_inst += 1
        pins = {p: _net(n) for p, n in _CONN.findall(body)}
        for p, n in pins.items():
            if p in _OUT_PINS and n:
                drivers[n] = (ctype[len("sky130_fd_sc_hd__"):], name.strip(), pins)
    if not n_inst:
        raise BenchError("the routed netlist holds no kit cell")
    out = {}
    for port in ports:
        chain, net = [], port
        for _ in range(8):
            d = drivers.get(net)
            if d is None:
                raise BenchError("select %s: no cell drives net %s in the routed netlist" % (port, net))
            ctype, name, pins = d
            chain.append(ctype)
            if re.match(r"(df|edf|sdf)", ctype):
                if name.strip() in flops:
                    raise BenchError("selects %s and %s come from one flop (%s)"
                                     % (flops[name.strip()], port, name.strip()))
                flops[name.strip()] = port
                break
            inputs = set(pins) - _OUT_PINS - _POWER_PINS
            if inputs != {"A"}:
                raise BenchError("select %s passes through %s (%s, inputs %s) after its flop"
                                 % (port, name, ctype, ", ".join(sorted(inputs))))
            net = pins["A"]
        else:
            raise BenchError("select %s: no flop within 8 cells of the port (%s)" % (port, " <- ".join(chain)))
        out[port] = chain
    return out


def clock_periods(text):
    """report_clock_properties -> {clock: period in ns}; a table with no clock raises."""
    got = re.findall(r"^(\S+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s*$", text, re.MULTILINE)
    if not got:
        raise BenchError("no clock table in the power run")
    return {name: float(period) for name, period, _, _ in got}


# ---------------- running ----------------

# Lists the unannotated drivers, then counts those whose net reaches another pin or a port (an
# unknown name counts as loaded).
ANNOTATION_TCL = r"""sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set tv_ann [sta::redirect_string_end]
puts $tv_ann
set tv_loaded 0
foreach tv_line [split $tv_ann "\n"] {
  set tv_name [string trim $tv_line]
  if {$tv_name eq "" || [string match "Found *" $tv_name]} { continue }
  set tv_n 1
  set tv_net ""
  if {[get_ports -quiet $tv_name] ne ""} {
    set tv_n 0
    set tv_net [get_nets -quiet $tv_name]
  } elseif {[get_pins -quiet $tv_name] ne ""} {
    set tv_n 0
    set tv_net [get_nets -quiet -of_objects [get_pins $tv_name]]
  }
  if {$tv_n == 0} {
    if {$tv_net ne "" && $tv_net ne "NULL"} {
      set tv_n [expr {[llength [get_pins -quiet -of_objects $tv_net]] + [llength [get_ports -quiet -of_objects $tv_net]] - 1}]
    }
  }
  if {$tv_n > 0} { puts "unannotated with loads: $tv_name"; incr tv_loaded }
}
puts "tv_unannotated_loaded_count = $tv_loaded"
"""

def sta_script(corner_lib, folder, sdc):
    res = folder / "work/results" / "/".join(DESIGN)
    return "\n".join([
        "set ::clock_tree_built 1",
        "read_liberty {%s}" % corner_lib,
        "read_verilog {%s}" % (res / "6_final.v"),
        "link_design tv_logic",
        "read_sdc {%s}" % sdc,
        "read_spef {%s}" % (res / "6_final.spef"),
        "set_timing_derate -early 0.95",
        "set_timing_derate -late 1.05",
        ANNOTATION_TCL,
        "check_setup -verbose",
        "report_checks -path_delay max -group_path_count %d -endpoint_path_count 1 -format end -digits 4" % ENDPOINTS,
        "report_worst_slack -max -digits 4",
        "report_checks -path_delay min -group_path_count %d -endpoint_path_count 1 -format end -digits 4" % ENDPOINTS,
        "report_worst_slack -min -digits 4",
        "report_checks -path_delay max -group_path_count 3 -format full_clock -digits 4",
        "report_checks -path_delay min -group_path_count 3 -format full_clock -digits 4",
        "exit", ""])


def power_script(lib, folder, sdc):
    """The power run: the routed design as timed above, its clocks at POWER_PERIOD_NS."""
    res = folder / "work/results" / "/".join(DESIGN)
    clocks = ["create_clock -name %s -period %g [get_ports %s]" % (c, POWER_PERIOD_NS, c)
              for c in POWER_CLOCKS]
    return "\n".join([
        "set ::clock_tree_built 1",
        "read_liberty {%s}" % lib,
        "read_verilog {%s}" % (res / "6_final.v"),
        "link_design tv_logic",
        "read_sdc {%s}" % sdc,
        "read_spef {%s}" % (res / "6_final.spef"),
        ANNOTATION_TCL,
        "# the SDC's clocks at the 80 MHz reference's period; every other net at the tool's",
        "# default activity"] + clocks + [
        "set_propagated_clock [all_clocks]",
        "report_clock_properties",
        "report_power -digits 6",
        "exit", ""])


def logic_power(lib, folder):
    """The power run (power_script) -> power_report's figures, in W."""
    script = folder / "sta_power.tcl"
    script.write_text(power_script(lib, folder, ROOT / "flow/constraint.sdc"))
    p = subprocess.run(["sta", "-no_splash", "-exit", str(script)], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    out = folder / "sta_power.log"
    out.write_text(p.stdout)
    if p.returncode != 0:
        raise BenchError("OpenSTA exited %d in the power run (see %s)" % (p.returncode, out))
    bad = sta_problems(p.stdout)
    if bad:
        raise BenchError("OpenSTA in the power run: %s (see %s)" % (bad[0], out))
    n_un = unannotated(p.stdout)
    if n_un:
        raise BenchError("%d drivers without parasitics in the power run (see %s)" % (n_un, out))
    periods = clock_periods(p.stdout)
    for c in POWER_CLOCKS:
        if abs(periods.get(c, -1) - POWER_PERIOD_NS) > 1e-6:
            raise BenchError("the power run's clock %s has period %s ns, not %g (see %s)"
                             % (c, periods.get(c), POWER_PERIOD_NS, out))
    pw = power_report(p.stdout)
    log("power (%s, clocks at %g ns, default activity): %.4f mW (see %s)"
        % (Path(lib).name, POWER_PERIOD_NS, pw["total"] * 1e3, out))
    return pw


def split_reports(text):
    """The timing run's output -> (max part, min part), split at 'worst slack max'."""
    i = text.find("worst slack max")
    if i < 0:
        raise BenchError("the timing run printed no worst setup slack")
    return text[:i], text[i:]


def time_corner(name, lib, folder):
    script = folder / ("sta_%s.tcl" % name)
    script.write_text(sta_script(lib, folder, ROOT / "flow/constraint.sdc"))
    p = subprocess.run(["sta", "-no_splash", "-exit", str(script)], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    out = folder / ("sta_%s.log" % name)
    out.write_text(p.stdout)
    if p.returncode != 0:
        raise BenchError("OpenSTA exited %d at %s (see %s)" % (p.returncode, name, out))
    bad = sta_problems(p.stdout)
    if bad:
        raise BenchError("OpenSTA at %s: %s (see %s)" % (name, bad[0], out))
    n_un = unannotated(p.stdout)
    if n_un:
        raise BenchError("%d drivers without parasitics at %s (see %s)" % (n_un, name, out))
    part_max, part_min = split_reports(p.stdout)
    setup, setup_at = worst_endpoint(part_max)
    hold, hold_at = worst_endpoint(part_min)
    ws_max = worst_slack_line(p.stdout, "max")
    ws_min = worst_slack_line(p.stdout, "min")
    if abs(ws_max - setup) > 1e-3 or abs(ws_min - hold) > 1e-3:
        raise BenchError("at %s the endpoint tables' worst (%g, %g) and report_worst_slack's (%g, %g) differ"
                         % (name, setup, hold, ws_max, ws_min))
    log("timing %s (%s): worst setup slack %.4f ns at %s; worst hold slack %.4f ns at %s"
        % (name, Path(lib).name, setup, setup_at, hold, hold_at))
    return setup, hold


def main():
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve()
    folder = base / "flow"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.environ.get("FLOW_HOME"):
        raise BenchError("PDK_ROOT and FLOW_HOME must name the kit and its flow")
    for tool in ("make", "sta", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError("%s is not on PATH" % tool)
    libs = [(n, Path(pdk) / LIB_DIR / f) for n, f in CORNERS]
    for n, f in libs:
        if not f.is_file():
            raise BenchError("no %s Liberty: %s" % (n, f))
    power_lib = Path(pdk) / LIB_DIR / POWER_LIB
    if not power_lib.is_file():
        raise BenchError("no typical Liberty for the power estimate: %s" % power_lib)

    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    log("flow: flow/run.sh %s (NUM_CORES=%s); log %s" % (folder / "work", env["NUM_CORES"], folder / "flow.log"))
    # one of the machine's slots when the sign-off shares them out (benches/spice.py), for the
    # flow's OpenROAD and Yosys (its NUM_CORES threads)
    with spice.slot():
        code, _ = spice.timed([str(ROOT / "flow/run.sh"), str(folder / "work")], ROOT,
                              folder / "flow.log", env=env)
    if code != 0:
        raise BenchError("the flow exited %d (see %s)" % (code, folder / "flow.log"))

    sub = "/".join(DESIGN)
    res, logs, reps = (folder / "work" / k / sub for k in ("results", "logs", "reports"))
    for f in (res / "6_final.v", res / "6_final.spef", logs / "5_2_route.log",
              reps / "5_route_drc.rpt", logs / "6_report.json"):
        if not f.is_file():
            raise BenchError("the flow left no %s" % f)

    n_drc, ant_nets, ant_pins = route_counts((logs / "5_2_route.log").read_text())
    drc_report_agrees((reps / "5_route_drc.rpt").read_text(), n_drc)
    core, cells, count = area((logs / "6_report.json").read_text())
    sel = select_drivers((res / "6_final.v").read_text())
    log("selects (routed netlist): %s" % "; ".join("%s <- %s" % (p, " <- ".join(c)) for p, c in sel.items()))

    slack = {n: time_corner(n, str(f), folder) for n, f in libs}
    pw = logic_power(str(power_lib), folder)

    print("setup_slack_slow_ns = %.4f" % slack["slow"][0])
    print("hold_slack_fast_ns = %.4f" % slack["fast"][1])
    print("route_violations = %d" % (n_drc + ant_nets))
    print("setup_slack_fast_ns = %.4f" % slack["fast"][0])
    print("hold_slack_slow_ns = %.4f" % slack["slow"][1])
    print("drc_violations = %d" % n_drc)
    print("antenna_nets = %d" % ant_nets)
    print("antenna_pins = %d" % ant_pins)
    print("core_area_um2 = %.1f" % core)
    print("cell_area_um2 = %.1f" % cells)
    print("instances = %d" % count)
    print("select_ports_from_flops = %d" % len(sel))
    # an estimate from the tool's default switching activity (see the module's text, step 4)
    print("power_logic_mw = %.4f" % (pw["total"] * 1e3))
    print("power_logic_internal_mw = %.4f" % (pw["internal"] * 1e3))
    print("power_logic_switching_mw = %.4f" % (pw["switching"] * 1e3))
    print("power_logic_leakage_mw = %.6f" % (pw["leakage"] * 1e3))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print("flow bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

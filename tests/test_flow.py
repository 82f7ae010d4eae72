"""The flow bench's reading of OpenSTA's reports and the flow's logs (benches/flow.py).
Inputs are short excerpts written here, in tests/cases/flow_*."""
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_negative_setup_slack_and_its_endpoint():
    part_max, part_min = flow.split_reports(read("flow_sta_neg.txt"))
    slack, at = flow.worst_endpoint(part_max)
    assert slack == pytest.approx(-1.543)
    assert at.startswith("u_count.count[10]")
    assert flow.worst_slack_line(read("flow_sta_neg.txt"), "max") == pytest.approx(-1.543)
    assert flow.worst_endpoint(part_min)[0] == pytest.approx(0.109)


def test_positive_slacks():
    text = read("flow_sta_pos.txt")
    part_max, part_min = flow.split_reports(text)
    assert flow.worst_endpoint(part_max) == (pytest.approx(0.139), "cp_en (output)")
    assert flow.worst_endpoint(part_min)[0] == pytest.approx(0.0921)
    assert flow.worst_slack_line(text, "min") == pytest.approx(0.0921)


def test_worst_endpoint_in_both_orders():
    text = read("flow_sta_neg.txt")
    part_max = flow.split_reports(text)[0]
    lines = part_max.splitlines()
    rows = [i for i, ln in enumerate(lines) if ln.endswith("(VIOLATED)") or ln.endswith("(MET)")]
    first_table = rows[:3]
    swapped = list(lines)
    swapped[first_table[0]], swapped[first_table[2]] = lines[first_table[2]], lines[first_table[0]]
    assert flow.worst_endpoint("\n".join(lines))[0] == pytest.approx(-1.543)
    assert flow.worst_endpoint("\n".join(swapped))[0] == pytest.approx(-1.543)
    # the worst is found in a second table too
    assert flow.worst_endpoint("\n".join(lines[rows[3] - 2:] + lines[:rows[3] - 2]))[0] == pytest.approx(-1.543)


def test_garbled_and_missing_timing_reports_fail():
    with pytest.raises(flow.BenchError):
        flow.worst_endpoint(read("flow_sta_garbled.txt"))
    with pytest.raises(flow.BenchError):
        flow.worst_endpoint("")
    with pytest.raises(flow.BenchError):
        flow.worst_slack_line("worst slack max 0.1\nworst slack max 0.2\n", "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack_line("worst slack max O.1\n", "max")
    with pytest.raises(flow.BenchError):
        flow.split_reports("Endpoint  Delay  Delay  Slack\n")


def test_a_slack_and_its_verdict_must_agree():
    row = "Endpoint   Delay   Delay   Slack\n----\nb[3] (output)   7.9000   7.9620   -0.0620 (MET)\n"
    with pytest.raises(flow.BenchError):
        flow.worst_endpoint(row)


def test_unannotated_drivers():
    assert flow.unannotated(read("flow_sta_neg.txt")) == 0
    loaded = "Found 3 unannotated drivers.\ntv_unannotated_loaded_count = 2\n"
    assert flow.unannotated(loaded) == 2
    with pytest.raises(flow.BenchError):
        flow.unannotated("Found 3 unannotated drivers.\n")
    with pytest.raises(flow.BenchError):
        flow.unannotated("Found 1 unannotated drivers.\ntv_unannotated_loaded_count = 4\n")


def test_route_counts_take_the_check_after_detailed_routing():
    assert flow.route_counts(read("flow_route_clean.log")) == (0, 0, 0)
    # the global router's antenna count (7 nets) comes before detailed routing: not taken
    assert flow.route_counts(read("flow_route_dirty.log")) == (3, 2, 4)


def test_truncated_or_missing_route_log_fails():
    with pytest.raises(flow.BenchError):
        flow.route_counts(read("flow_route_truncated.log"))
    with pytest.raises(flow.BenchError):
        flow.route_counts("")
    # routing completed but no antenna check after it
    text = read("flow_route_clean.log").split("[INFO GRT-0012]")[0]
    with pytest.raises(flow.BenchError):
        flow.route_counts(text)


def test_drc_report_against_the_count():
    assert flow.drc_report_agrees(read("flow_drc_three.rpt"), 3) == 3
    assert flow.drc_report_agrees("", 0) == 0
    with pytest.raises(flow.BenchError):
        flow.drc_report_agrees("", 3)
    with pytest.raises(flow.BenchError):
        flow.drc_report_agrees(read("flow_drc_three.rpt"), 0)


def test_area_from_the_final_metrics():
    core, cells, count = flow.area(read("flow_metrics.json"))
    assert core == pytest.approx(45771.4)
    assert cells == pytest.approx(17087.6)
    assert count == 2218
    with pytest.raises(flow.BenchError):
        flow.area('{"finish__design__core__area": 45771.4}')
    with pytest.raises(flow.BenchError):
        flow.area("{not json")
    with pytest.raises(flow.BenchError):      # cells larger than the core: swapped keys
        flow.area('{"finish__design__core__area": 17087.6, '
                  '"finish__design__instance__area__stdcell": 45771.4, '
                  '"finish__design__instance__count__stdcell": 2218}')


def test_timing_run_problems():
    text = "Found 0 unannotated drivers.\nWarning: There is 1 output port missing set_output_delay.\n" \
           "Error 100: sta.tcl line 1, unsupported object type Port.\nworst slack max 0.1\n"
    assert len(flow.sta_problems(text)) == 2
    assert flow.sta_problems(read("flow_sta_pos.txt")) == []


def test_logic_power_from_report_power():
    pw = flow.power_report(read("flow_power.txt"))
    assert pw["total"] == pytest.approx(3.215991e-3)
    assert pw["internal"] == pytest.approx(2.106126e-3)
    assert pw["switching"] == pytest.approx(1.109858e-3)
    assert pw["leakage"] == pytest.approx(7.413062e-9)
    periods = flow.clock_periods(read("flow_power.txt"))
    assert periods == {"ref_clk": 12.5, "div": 12.5, "early": 12.5, "late": 12.5}


def test_power_report_whose_parts_do_not_add_up_fails():
    text = read("flow_power.txt")
    # the Total's internal part doubled: its parts no longer make its total
    bad = text.replace("Total                2.106126e-03", "Total                4.212252e-03")
    with pytest.raises(flow.BenchError, match="add up"):
        flow.power_report(bad)
    # a group's total halved: the groups no longer make the Total
    bad = text.replace("1.020470e-03  31.7%", "0.510235e-03  31.7%")
    with pytest.raises(flow.BenchError, match="groups"):
        flow.power_report(bad)


def test_garbled_missing_or_doubled_power_report_fails():
    with pytest.raises(flow.BenchError, match="not a number"):
        flow.power_report(read("flow_power_garbled.txt"))
    with pytest.raises(flow.BenchError, match="0 report_power"):
        flow.power_report("")
    text = read("flow_power.txt")
    with pytest.raises(flow.BenchError, match="2 report_power"):
        flow.power_report(text + text)
    no_total = "\n".join(ln for ln in text.splitlines() if not ln.startswith("Total"))
    with pytest.raises(flow.BenchError):
        flow.power_report(no_total)
    with pytest.raises(flow.BenchError, match="no clock table"):
        flow.clock_periods("")


# ---- the ladder's selects in the routed netlist -------------------------------------------

def _select_netlist(extra="", drop=None, gate_on=None, share=None):
    """A routed netlist in the flow's form: each select port buffered from its own flop."""
    lines = ["module tv_logic (tsel, gsel);", " output [7:0] tsel;", " output [7:0] gsel;"]
    for k, port in enumerate(flow.SELECT_PORTS):
        if port == drop:
            continue
        q = "net%d" % k
        if port == share:               # buffered from tsel[0]'s flop
            lines.append(" sky130_fd_sc_hd__clkdlybuf4s15_1 output%d (.A(net0),\n    .X(%s));" % (k, port))
            continue
        lines.append(" sky130_fd_sc_hd__clkdlybuf4s15_1 output%d (.A(%s),\n    .X(%s));" % (k, q, port))
        if port == gate_on:             # a gate between the flop and the port's buffer
            lines.append(" sky130_fd_sc_hd__and2_1 _g%d_ (.A(%s_q),\n    .B(en),\n    .X(%s));" % (k, q, q))
            q = q + "_q"
        lines.append(" sky130_fd_sc_hd__dfrtn_1 \\u_seq.%s$_DFF_NN0_  (.D(d%d),\n    .Q(%s),\n"
                     "    .RESET_B(rst),\n    .CLK_N(clk));" % (port, k, q))
    return "\n".join(lines + [extra, "endmodule", ""])


def test_selects_straight_from_flops():
    got = flow.select_drivers(_select_netlist())
    assert sorted(got) == sorted(flow.SELECT_PORTS)
    assert all(c == ["clkdlybuf4s15_1", "dfrtn_1"] for c in got.values())


@pytest.mark.parametrize("kw", [{"gate_on": "gsel[3]"}, {"drop": "tsel[5]"}, {"share": "gsel[7]"}])
def test_select_through_a_gate_undriven_or_shared_fails(kw):
    with pytest.raises(flow.BenchError):
        flow.select_drivers(_select_netlist(**kw))


def test_select_check_on_an_empty_netlist_fails():
    with pytest.raises(flow.BenchError):
        flow.select_drivers("module tv_logic ();\nendmodule\n")

"""The datasheet's reading of a sign-off run's figures (scripts/gen_datasheet.py): the worst
corner and its margin for each kind of limit, samples, and inputs that must stop it."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_datasheet", ROOT / "scripts/gen_datasheet.py")
gd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gd)

MAX = {"name": "spo", "max": 20, "unit": "ps"}
MIN = {"name": "half_period", "min": 40, "unit": "%"}
BAND = {"name": "bandwidth", "min": 1.6, "max": 2.4, "unit": "MHz"}


def e(where, v):
    return (where, v, "", "schematic")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest_in_either_order(order):
    entries = [e("tt", 1.0), e("ss_hot", 7.6), e("ff_cold", 14.8)][::order]
    assert gd.worst(MAX, entries)[0] == "ff_cold"
    assert gd.margin(MAX, 14.8) == pytest.approx(5.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest_in_either_order(order):
    entries = [e("tt", 45.3), e("ss_hot", 46.9), e("ff_cold", 48.3)][::order]
    assert gd.worst(MIN, entries)[0] == "tt"
    assert gd.margin(MIN, 45.3) == pytest.approx(5.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_row_is_the_nearest_bound(order):
    # 1.65 is 0.05 above the floor; 2.30 is 0.10 under the ceiling
    entries = [e("tt", 1.65), e("ff_cold", 2.30)][::order]
    assert gd.worst(BAND, entries)[0] == "tt"
    assert gd.margin(BAND, 2.30) == pytest.approx(0.10)


def test_a_miss_has_a_negative_margin_and_the_table_says_missed():
    assert gd.margin(MAX, 25.0) == pytest.approx(-5.0)
    assert gd.margin(MIN, 19.2) == pytest.approx(-20.8)
    text = gd.table([MAX], {"spo": [e("tt", 1.0), e("ff_cold", 25.0)]})
    assert "**missed by** 5 ps" in text and "| ff_cold |" in text


def test_samples_report_their_worst_seed():
    row = {"name": "pump_mismatch_seeds", "max": 3, "unit": "%"}
    entries = [e("tt sample 1", 0.8), e("tt sample 2", 1.3), e("tt sample 3", 0.2)]
    assert gd.cell(row, entries, "tt") == "1.3 (worst of 3 samples, 2)"
    assert gd.cell(row, entries, "ss_hot") == "-"


def test_a_row_without_figures_reads_not_measured():
    assert "not measured" in gd.table([MAX], {})


def test_a_value_that_is_not_a_number_stops_it():
    with pytest.raises(ValueError, match="not a number"):
        gd.load_values(ROOT / "tests/cases/values_garbled.csv")


def test_a_file_without_the_header_stops_it(tmp_path):
    p = tmp_path / "v.csv"
    p.write_text("spo,tt,1.0,ps,schematic\n")
    with pytest.raises(ValueError, match="not a values.csv"):
        gd.load_values(p)


def test_a_short_line_stops_it(tmp_path):
    p = tmp_path / "v.csv"
    p.write_text("row,where,value,unit,netlist\nspo,tt,1.0\n")
    with pytest.raises(ValueError, match="columns"):
        gd.load_values(p)


def test_the_configuration_rows_all_have_limits():
    rows = gd.load_rows([ROOT / p for p in gd.CONFIGS])
    assert {"spo", "spur", "half_period", "window_path"} <= {r["name"] for r in rows}


RUN = ROOT / "tests/cases/datasheet_run"


def test_power_rows_read_the_run_folder():
    values = gd.load_values(RUN / "values.csv")
    text = gd.power_rows(values, RUN)
    lines = text.splitlines()
    top = lines[0]
    assert "| 4.14 mW | 3.29 mW | - |" in top and "row `power`" in top
    line = [ln for ln in lines if ln.startswith("| line ")][0]
    # tt read, ss_hot's bench did not run, ff_cold's stopped after the mux
    assert "| 2.42 mW | - | 3.47 mW |" in line
    mux = [ln for ln in lines if ln.startswith("| mux ")][0]
    assert "| 0.245 mW | - | 0.259 mW |" in mux
    div = [ln for ln in lines if ln.startswith("| divider ")][0]
    assert "| 0.262 mW | - | not measured |" in div
    ref = [ln for ln in lines if ln.startswith("| reference buffer ")][0]
    assert "| 0.0147 mW |" in ref
    logic = [ln for ln in lines if ln.startswith("| logic ")][0]
    assert "| 3.22 mW |" in logic and "estimate" in logic and "default switching activity" in logic
    assert sum(1 for ln in lines if "power bench, schematic" in ln) == 7


def test_power_rows_of_a_run_without_the_benches_say_so(tmp_path):
    text = gd.power_rows({}, tmp_path)
    assert text.count("not measured in this run") == 3


def test_a_power_figure_that_is_garbled_or_printed_twice_stops_it(tmp_path):
    (tmp_path / "power" / "tt").mkdir(parents=True)
    log = tmp_path / "power" / "tt" / "command.log"
    log.write_text("power_line_mw = 2.4O\n")
    with pytest.raises(ValueError, match="not a number"):
        gd.power_rows({}, tmp_path)
    log.write_text("power_line_mw = 2.4\npower_line_mw = 2.5\n")
    with pytest.raises(ValueError, match="2 times"):
        gd.power_rows({}, tmp_path)
    log.write_text("power_line_mw = nan\n")
    with pytest.raises(ValueError, match="not finite"):
        gd.power_rows({}, tmp_path)


def test_the_template_holds_the_power_rows_once():
    tmpl = (ROOT / "doc/datasheet.in.md").read_text()
    assert tmpl.count("{{POWER_ROWS}}") == 1 and tmpl.count("{{ROWS}}") == 1

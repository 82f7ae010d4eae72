"""The datasheet's reading of a sign-off run's figures (scripts/gen_datasheet.py): the worst
corner and its margin for each kind of limit, samples, and inputs that must stop it."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_datasheet", ROOT / "scripts/gen_datasheet.py")
gd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gd)

MAX = {"name": "spo", "max": 20, "unit": "ps", "figure": "loop.spo_ps"}
MIN = {"name": "half_period", "min": 40, "unit": "%", "figure": "modes.min_half_period_pct"}
BAND = {"name": "bandwidth", "min": 1.6, "max": 2.4, "unit": "MHz", "figure": "model.bandwidth_mhz"}
SPO_RUN = "entry run, its last 10 of 64 cycles (whole loop on transistors)"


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
    assert sum(1 for ln in lines if "modes bench (its power run), schematic" in ln) == 7


def test_power_rows_of_a_run_without_the_benches_say_so(tmp_path):
    text = gd.power_rows({}, tmp_path)
    assert text.count("not measured in this run") == 3


def test_a_power_figure_that_is_garbled_or_printed_twice_stops_it(tmp_path):
    (tmp_path / "modes" / "tt").mkdir(parents=True)
    log = tmp_path / "modes" / "tt" / "command.log"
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


# ---- a run whose loop bench stopped at one corner (figures read from the bench's logs) ----

STOPPED = ROOT / "tests/cases/datasheet_run_stopped"
CONFIGS = [ROOT / p for p in gd.CONFIGS]
BENCHES, CELLS = gd.load_entries(CONFIGS, "bench"), gd.load_entries(CONFIGS, "cell")
ROWS = {r["name"]: r for r in gd.load_rows(CONFIGS)}
EXTRACTED = "extracted layout (tv_pfdcp) with schematics"


def row_line(text, name):
    got = [ln for ln in text.splitlines() if re.match(r"\| %s( \(stretch\))?: " % name, ln)]
    assert len(got) == 1, name
    return got[0]


@pytest.fixture(scope="module")
def stopped_sheet(tmp_path_factory):
    out = tmp_path_factory.mktemp("sheet") / "datasheet.md"
    gd.main(["gen_datasheet.py", str(STOPPED / "values.csv"), "the stopped run", str(out)])
    return out.read_text()


@pytest.mark.parametrize("name, cells", [
    ("spo", "| 13.76 | 5.71 | 55.67 (bench stopped) | tt | 6.24 ps |"),
    ("spur", "| -41.34 | -47.56 | -28.87 (bench stopped) | tt | 6.34 dBc |"),
    ("spur_stretch", "| -41.34 | -47.56 | -28.87 (bench stopped) | tt | 1.34 dBc |"),
    ("edge_count", "| 8 | 8 | 8 (bench stopped) | tt | 0 |"),
    ("lock_corners", "| 0.0268 | 0.0032 | 0.0255 (bench stopped) | tt | 1.9732 ps |"),
    # printed before the stop at tt and ss_hot only; settle_model_error_pct is another line
    ("model_agreement", "| 3.25 | 46.97 | bench stopped | ss_hot | **missed by** 26.97 % |"),
])
def test_a_stopped_corner_costs_that_corner_only(stopped_sheet, name, cells):
    # ff_cold's 55.67 ps would be the worst (missed by 35.67) if it counted
    line = row_line(stopped_sheet, name)
    assert cells in line
    assert line.endswith("| %s | %s |" % (EXTRACTED, gd.run_words(ROWS[name])))


def test_the_rows_in_values_csv_stand_and_say_what_is_drawn(stopped_sheet):
    assert ("| 0.0268 | - | - | tt | 1.9732 ps | %s | settling run, its last 10 cycles: ring and "
            "divider behavioural |" % EXTRACTED) in row_line(stopped_sheet, "lock_tt")
    assert "| 4.2544 | - | - | tt | 7.7456 mW | %s | %s |" % (EXTRACTED, SPO_RUN) in row_line(
        stopped_sheet, "power")
    # the line bench holds no drawn cell; the model's rows name their blocks
    assert row_line(stopped_sheet, "range_low").endswith("| 221.6 | 145.2 | 351.5 | ff_cold | "
                                                         "48.5 MHz | schematic | line bench |")
    assert row_line(stopped_sheet, "jitter").endswith(
        "| model (blocks: %s) | model bench: an estimate from .noise and impulse "
        "sensitivities |" % EXTRACTED)
    # no model bench log in the run: its rows that values.csv lacks are not measured
    assert "| not measured |" in row_line(stopped_sheet, "lock_time")
    assert "loop bench, the entry run's last 10 cycles, %s (row `power`)" % EXTRACTED in stopped_sheet


def test_the_status_names_the_drawn_block(stopped_sheet):
    text = gd.status(CELLS, BENCHES)
    assert text.startswith("Drawn analog blocks: tv_pfdcp. The model, loop and supply benches")
    assert "**Status: not signed off.** " + text in stopped_sheet
    assert "no analog block is drawn yet" not in stopped_sheet
    undrawn = [{k: v for k, v in c.items() if k != "layout"} for c in CELLS]
    assert "no analog block is drawn yet" in gd.status(undrawn, BENCHES)
    tmpl = (ROOT / "doc/datasheet.in.md").read_text()
    assert tmpl.count("{{STATUS}}") == 1 and "no analog block is drawn yet" not in tmpl


def write_log(spec, corner, text, bench="loop"):
    (spec / bench / corner).mkdir(parents=True, exist_ok=True)
    (spec / bench / corner / "command.log").write_text(text)


@pytest.mark.parametrize("first, second, shown, missed", [
    (8, 9, "9", "**missed by** 1"), (9, 8, "9", "**missed by** 1"),
    (7, 8, "7", "**missed by** 1"), (8, 7, "7", "**missed by** 1")])
def test_a_two_sided_row_printed_twice_shows_its_worst(tmp_path, first, second, shown, missed):
    write_log(tmp_path, "ss_hot", "edges_per_ref = %d\nedges_per_ref = %d\n" % (first, second))
    write_log(tmp_path, "tt", "edges_per_ref = 8\nedges_per_ref = 8\n")
    judged, notes = gd.read_rows([ROWS["edge_count"]], {}, tmp_path, BENCHES, CELLS)
    assert sorted(e[1] for e in judged["edge_count"] if e[0] == "ss_hot") == sorted([first,
                                                                                   second])
    line = gd.table([ROWS["edge_count"]], judged, notes)
    assert "| 8 | %s | - | ss_hot | %s |" % (shown, missed) in line


@pytest.mark.parametrize("order", [1, -1])
def test_a_corner_with_two_values_shows_the_worst(order):
    entries = [e("tt", 1.0), e("tt", 14.8)][::order]
    assert gd.cell(MAX, entries, "tt") == "14.8"


def test_a_garbled_figure_in_a_log_stops_it(tmp_path):
    write_log(tmp_path, "tt", "spo_ps = 13.7O\nloop bench wall time 9 s\n")
    with pytest.raises(ValueError, match="not a number"):
        gd.read_rows([ROWS["spo"]], {}, tmp_path, BENCHES, CELLS)
    write_log(tmp_path, "tt", "spo_ps = nan\n")
    with pytest.raises(ValueError, match="not finite"):
        gd.read_rows([ROWS["spo"]], {}, tmp_path, BENCHES, CELLS)


def test_a_left_out_row_that_no_log_explains_stops_it(tmp_path):
    spec = tmp_path / "spec"
    for c, v in (("tt", 13.76), ("ss_hot", 5.71), ("ff_cold", 55.67)):
        write_log(spec, c, "spo_ps = %.2f\n" % v)
    with pytest.raises(ValueError, match="left it out"):
        gd.read_rows([ROWS["spo"]], {}, spec, BENCHES, CELLS)
    # the run's report says which run exited non-zero
    (tmp_path / "report.json").write_text(
        '{"checks": {"spec": {"items": [{"name": "spo", "status": "error", "text": "1 of 3 runs '
        'gave no value: at ss_hot, the command of bench loop exited with 1: ...; see '
        'build/signoff/tervane/spec/loop/ss_hot/command.log"}]}}}\n')
    judged, notes = gd.read_rows([ROWS["spo"]], {}, spec, BENCHES, CELLS)
    line = gd.table([ROWS["spo"]], judged, notes)
    assert "| 13.76 | 5.71 (bench stopped) | 55.67 | ff_cold | **missed by** 35.67 ps |" in line
    (tmp_path / "report.json").write_text('{"checks": ')
    with pytest.raises(ValueError):
        gd.read_rows([ROWS["spo"]], {}, spec, BENCHES, CELLS)


def test_a_log_without_the_figure_says_so(tmp_path):
    write_log(tmp_path, "tt", "spo_ps = 13.76\n")
    write_log(tmp_path, "ss_hot", "spur_dbc = -47.56\n")
    write_log(tmp_path, "ff_cold", "loop bench failed: a simulation stopped\n")
    judged, notes = gd.read_rows([ROWS["spo"]], {}, tmp_path, BENCHES, CELLS)
    line = gd.table([ROWS["spo"]], judged, notes)
    assert "| 13.76 | not printed | bench stopped | tt | 6.24 ps |" in line


def test_a_row_not_in_the_configuration_or_a_missing_file_stops_it(tmp_path):
    v = tmp_path / "values.csv"
    v.write_text("row,where,value,unit,netlist\nspo_trimmed,tt,1.0,ps,schematic\n")
    with pytest.raises(ValueError, match="not in the configuration"):
        gd.main(["gen_datasheet.py", str(v), "run", str(tmp_path / "out.md")])
    with pytest.raises(FileNotFoundError):
        gd.main(["gen_datasheet.py", str(tmp_path / "none.csv"), "run", str(tmp_path / "o.md")])
    assert not (tmp_path / "out.md").exists() and not (tmp_path / "o.md").exists()


def test_the_readme_table_is_written_between_its_markers(tmp_path):
    """--readme: the compact rows of the stopped run between the README's two markers, the
    rest of the file kept; the worst judged corner's margin, ff_cold marked stopped."""
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\nbefore\n\n%s -->\nold table\n%s\n\nafter\n"
                      % (gd.README_BEGIN, gd.README_END))
    gd.main(["gen_datasheet.py", str(STOPPED / "values.csv"), "the stopped run", "--readme",
             str(readme)])
    text = readme.read_text()
    assert text.startswith("# Title\n\nbefore\n\n") and text.endswith("%s\n\nafter\n" % gd.README_END)
    assert "old table" not in text and "the figures of the stopped run" in text
    spo = [ln for ln in text.splitlines() if ln.startswith("| spo |")]
    assert spo == ["| spo | at most 20 ps | 13.76 | 5.71 | 55.67 (bench stopped) | 6.24 ps (tt) "
                   "| extracted PFD and pump | %s |" % SPO_RUN]
    agree = [ln for ln in text.splitlines() if ln.startswith("| model_agreement |")][0]
    assert "| **missed by** 26.97 % (ss_hot) |" in agree


def test_the_readme_table_needs_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\nno markers\n")
    with pytest.raises(ValueError, match="needs one line"):
        gd.main(["gen_datasheet.py", str(STOPPED / "values.csv"), "x", "--readme", str(readme)])


def test_each_row_names_its_run():
    """The loop bench's figures name their run (settling or entry), the others their bench; a row
    with no figure stops it."""
    assert gd.run_words(MAX) == SPO_RUN
    assert gd.run_words({"name": "lock_tt", "figure": "loop.lock_residual_ps"}).startswith(
        "settling run")
    assert gd.run_words(MIN) == "modes bench"
    with pytest.raises(ValueError):
        gd.run_words({"name": "spo"})


def test_every_source_has_its_short_word():
    assert gd.short_from("model (blocks: schematic)") == "model"
    assert gd.short_from(EXTRACTED) == "extracted PFD and pump"
    assert gd.short_from("schematic") == "schematic"
    with pytest.raises(ValueError):
        gd.short_from("a source nobody wrote")


def test_the_loop_runs_paragraph_reads_each_corners_log(tmp_path):
    """Each corner's band and stillness figures from its loop log, in corner order; a missing
    corner reads '-', a missing figure 'not printed', no log at all says so, a garbled figure
    stops it."""
    write_log(tmp_path, "tt", "band = 11\nentry_drift_last10_ps = -0.0120\nlock_hold_pp_ps = "
                              "0.0400\ndrift_last10_ps = -0.0175\nsettle_error_ps = 4.894\n")
    write_log(tmp_path, "ff_cold", "band = 6\nentry_drift_last10_ps = 0.2500\n")
    text = gd.loop_runs_text(tmp_path)
    assert "(band 11 / - / band 6)" in text
    assert "moved -0.0120 / - / 0.2500 ps (first to last)" in text
    assert "spanned 0.0400 / - / not printed ps" in text
    assert "it settles at 4.89 / - / not printed ps" in text
    assert gd.loop_runs_text(tmp_path / "none") == "The loop bench's runs: not measured in this run."
    write_log(tmp_path, "ss_hot", "band = 13\nlock_hold_pp_ps = 1.2.3\n")
    with pytest.raises(ValueError):
        gd.loop_runs_text(tmp_path)


def test_the_pump_start_reads_schematic_though_its_bench_holds_the_drawn_block():
    row = {"name": "pump_start", "figure": "model.pump_start_us", "about": "(transistors, ...)"}
    assert gd.kind(row, EXTRACTED) == "schematic"
    assert gd.kind({"name": "x", "figure": "model.other", "about": ""}, EXTRACTED) == EXTRACTED

"""The power run's measurements and wiring (benches/power.py, a part of the modes bench): the averaging window of whole
output periods from interpolated crossings, each block's mean power from its sensed supply, and
every block of tv_mdll's ring on a supply of its own."""
import numpy as np
import pytest

from benches import power, spice
from benches.measure import MeasureError

T = 1.5625e-9           # 640 MHz
VDD = 1.8


def clock(n_periods, phase=0.37, steps=200):
    """A sine clock of period T (rising through 0.9 V at (k + phase) T) and its time axis."""
    t = np.linspace(0, n_periods * T, n_periods * steps + 1)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * (t / T - phase))


def supply_current(t, mean, swing, phase=0.2):
    """MEAN plus a swing of SWING * MEAN at the clock's period: its mean over whole periods is
    MEAN, over a part period up to SWING * MEAN * 2 / pi more or less."""
    return mean * (1 + swing * np.sin(2 * np.pi * (t / T - phase)))


def test_the_run_holds_the_latest_averaging_window():
    # the window starts at clkout's first rise at or after MEAS_FROM (within one period) and
    # spans N_MEAS periods: the run must hold its latest end and half a period more, and the
    # reference's rise that closes the last counted cycle
    latest_end = power.MEAS_FROM + (power.N_MEAS + 1) * power.T_OUT
    assert power.TSTOP >= latest_end + 0.5 * power.T_OUT
    assert power.TSTOP > power.T0 + 4 * power.T_REF + power.T_OUT
    assert power.TSTOP < power.T0 + 4.4 * power.T_REF


def test_whole_periods_span_n_periods_from_crossings():
    t, v = clock(20)
    from benches import measure
    rises = measure.crossings(t, v, 0.9, "rise")
    t0, t1 = power.whole_periods(rises, 3.2 * T, 16)
    assert t0 == pytest.approx(3.37 * T, abs=1e-14)      # the first rise at or after 3.2 T
    assert t1 - t0 == pytest.approx(16 * T, rel=1e-6)


def test_too_few_crossings_or_garbled_input_fails():
    t, v = clock(10)
    from benches import measure
    rises = measure.crossings(t, v, 0.9, "rise")
    with pytest.raises(MeasureError, match="need 17"):
        power.whole_periods(rises, 0.0, 16)
    with pytest.raises(MeasureError):
        power.whole_periods(None, 0.0, 4)
    with pytest.raises(MeasureError):
        power.whole_periods([1e-9, float("nan"), 3e-9], 0.0, 1)
    with pytest.raises(MeasureError):
        power.whole_periods(rises, 0.0, 0)


def test_block_power_known_answer_over_whole_periods():
    t, v = clock(24, steps=400)
    from benches import measure
    rises = measure.crossings(t, v, 0.9, "rise")
    t0, t1 = power.whole_periods(rises, 2 * T, 16)
    # 1 mA mean: 1.8 mW; 0.2 mA mean: 0.36 mW
    p = power.block_powers(t, {"line": supply_current(t, 1e-3, 0.8),
                               "mux": supply_current(t, 0.2e-3, 1.0)}, VDD, t0, t1)
    assert p["line"] == pytest.approx(1.8e-3, rel=1e-4)
    assert p["mux"] == pytest.approx(0.36e-3, rel=1e-4)
    # the same in the other order of blocks
    q = power.block_powers(t, {"mux": supply_current(t, 0.2e-3, 1.0),
                               "line": supply_current(t, 1e-3, 0.8)}, VDD, t0, t1)
    assert q == pytest.approx(p)
    # half a period more is no longer the mean (the window must be whole periods)
    r = power.block_powers(t, {"line": supply_current(t, 1e-3, 0.8)}, VDD, t0, t1 + 0.5 * T)
    assert abs(r["line"] / 1.8e-3 - 1) > 0.003        # 0.7 % off, against 1e-4 above


def test_a_current_of_the_wrong_sign_or_a_missing_one_fails():
    t, _ = clock(4)
    with pytest.raises(MeasureError, match="negative"):
        power.block_powers(t, {"line": -supply_current(t, 1e-3, 0.5)}, VDD, 0.5 * T, 2.5 * T)
    with pytest.raises(MeasureError):
        power.block_powers(t, {}, VDD, 0.5 * T, 2.5 * T)
    with pytest.raises(MeasureError):
        power.block_powers(t, {"line": None}, VDD, 0.5 * T, 2.5 * T)
    with pytest.raises(MeasureError):
        power.block_powers(t, {"line": supply_current(t, 1e-3, 0.5)[:-5]}, VDD, 0.5 * T, 2.5 * T)


def fake_env(tmp_path):
    """signoff's netlist stood in for by the project's cell files, concatenated."""
    net = tmp_path / "cells.spice"
    net.write_text("\n".join((power.blocks.ROOT / "spice" / ("%s.spice" % c)).read_text()
                             for c in list(power.BLOCKS) + ["tv_loopcap"]))
    hdr = tmp_path / "header.spice"
    hdr.write_text("* header\n")
    return {"SIGNOFF_NETLIST": str(net), "SIGNOFF_HEADER": str(hdr), "SIGNOFF_CORNER": "tt"}


def test_every_block_on_its_own_sensed_supply(tmp_path):
    text, cols = power.deck(fake_env(tmp_path), 11, 0.863)
    inst = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln.startswith("x")}
    for name, cell in (("xline", "tv_line"), ("xmux", "tv_mux"), ("xdiv", "tv_div8"),
                       ("xlw", "tv_lockwin"), ("xout", "tv_outbuf"), ("xref", "tv_refbuf")):
        assert inst[name][-1] == cell
        assert inst[name][1] == "vdd_" + power.BLOCKS[cell]        # vdd is each cell's first port
        assert "vdd" not in inst[name][1:]
    for m in power.METERS:
        assert "Vm_%s vdd vdd_%s 0" % (m, m) in text
        assert "i(Vm_%s)" % m in cols
    assert "xpfd" not in inst and "xpump" not in inst and "xbias" not in inst
    # the top level's reset gate on its own meter
    assert all("vdd " not in ln + " " or "vdd_rstgate" in ln
               for ln in text.splitlines() if ln.startswith("XMRP"))
    # trapezoidal integration, the operating point's iteration limit, the run's end
    assert ".options method=trap\n" in text and ".options itl1=1000\n" in text
    assert ".tran 5p %gn 0 7.8125p" % (power.TSTOP * 1e9) in text


def test_an_unknown_cell_in_the_top_level_stops_the_bench(tmp_path):
    mdll = (power.blocks.MDLL).read_text().replace(
        "xout  vdd vss fbk clkout tv_outbuf", "xout  vdd vss fbk clkout tv_outbuf\nxnew vdd vss fbk tv_newblock")
    with pytest.raises(spice.SimError, match="tv_newblock"):
        power.deck(fake_env(tmp_path), 11, 0.863, mdll_text=mdll)

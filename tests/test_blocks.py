"""Known-answer tests of the block measurements in benches/blocks.py (no simulation): each catches
a factor of 2, a swapped edge or sign; a worst or best pick sees unequal values in both orders;
missing or garbled input must raise."""
import math
from pathlib import Path

import numpy as np
import pytest

from benches import blocks as bl
from benches import loop
from benches.measure import MeasureError
from benches.spice import SimError

NS = 1e-9
PS = 1e-12


# ---- netlist reading ---------------------------------------------------------------------------

MDLL = """* a top level
.subckt tv_mdll vdd vss refin clkout b0
+ vctl_out
xref vdd vss refin ref tv_refbuf
xl vdd vss ref fbk vctl b0 tv_line   ; a comment
* a comment line
xp vdd vss vctl tv_pump
Cw1 fbk vss 4f
.ends tv_mdll
.subckt other a b
.ends
"""


def test_subckt_joins_continuations_and_drops_comments():
    ports, body = bl.subckt(MDLL, "tv_mdll")
    assert ports == ["vdd", "vss", "refin", "clkout", "b0", "vctl_out"]
    assert body[1] == "xl vdd vss ref fbk vctl b0 tv_line"
    assert len(body) == 4


def test_mdll_parts_names_cells_and_nets():
    ports, insts, caps = bl.mdll_parts(MDLL)
    assert [(x[0], x[1]) for x in insts] == [("xref", "tv_refbuf"), ("xl", "tv_line"),
                                              ("xp", "tv_pump")]
    assert insts[1][2] == ["vdd", "vss", "ref", "fbk", "vctl", "b0"]
    assert caps == [(["fbk", "vss"], "Cw1 fbk vss 4f")]


def _ring_env(tmp_path):
    """signoff's environment for a ring deck on the project's own tv_mdll: a netlist that
    defines every cell tv_mdll instantiates (empty bodies: the deck is only written)."""
    _, insts, _ = bl.mdll_parts()
    net = tmp_path / "cells.spice"
    net.write_text("".join(".subckt %s a\n.ends\n" % c for c in sorted(set(x[1] for x in insts))))
    (tmp_path / "h.spice").write_text("* header\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(net),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


def _cells_of(deck):
    return set(line.split()[-1] for line in deck.splitlines()
               if line[:1] in "xX" and line.split()[-1].startswith("tv_"))


def test_free_ring_deck_leaves_out_the_idle_pfd_pump_and_bias(tmp_path):
    """Injection off: the PFD and pump and the bias are left out with the control cells (their
    inputs stand still), the mux with its PFD gates, divider, lock window and buffers stay, and
    the pump's enable source goes with them; injection on: both are back."""
    env = _ring_env(tmp_path)
    free = bl.ring_deck(env, 8, "0.85", 10e-9, 15e-12)
    inj = bl.ring_deck(env, 8, "0.85", 10e-9, 15e-12, inject=True)
    assert _cells_of(free) == {"tv_refbuf", "tv_mux", "tv_line", "tv_div8", "tv_lockwin",
                               "tv_outbuf"}
    assert _cells_of(inj) == _cells_of(free) | {"tv_pfdcp", "tv_bias"}
    assert "V_cp_en" not in free and "V_cp_en" in inj
    assert "V_inj_en s_inj_en vss {0}" in free and "V_inj_en s_inj_en vss {vdd}" in inj
    # the mux still drives ref_pd and fb_pd (its own gates), into nothing of the PFD's
    assert " ref_pd fb_pd " in [x for x in free.splitlines() if x.split()[-1] == "tv_mux"][0]


def test_subckt_missing_or_unclosed_raises():
    with pytest.raises(SimError):
        bl.subckt(MDLL, "tv_none")
    with pytest.raises(SimError):
        bl.subckt(".subckt tv_a x y\nR1 x y 1k\n", "tv_a")


def test_instance_by_name_not_position():
    line = bl.instance("x1", "tv_a", ["vdd", "vss", "in", "out"],
                       {"out": "o", "in": "i", "vss": "0", "vdd": "vdd"})
    assert line == "x1 vdd 0 i o tv_a"
    with pytest.raises(SimError, match="byp"):
        bl.instance("x1", "tv_mux", ["vdd", "byp"], {"vdd": "vdd"})


# ---- ring periods --------------------------------------------------------------------------------

def _edges(segments, t0=0.3 * NS):
    """Rising edges of a ring stepping through SEGMENTS [(length, period)], the first period
    after each step 1 % long and the second 0.1 % long (the bias settling)."""
    t, out, starts = t0, [], []
    for length, per in segments:
        starts.append(t)
        end = t + length
        e = t + 0.05 * NS + 0.3 * per
        k = 0
        while e < end:
            out.append(e)
            e += per * (1.01 if k == 0 else 1.001 if k == 1 else 1.0)
            k += 1
        t = end
    return np.array(out), np.array(starts)


def test_segment_periods_known_answer_skips_settling():
    per = [2.0 * NS, 1.5 * NS]
    edges, starts = _edges([(16 * NS, per[0]), (12 * NS, per[1])])
    ends = np.r_[starts[1:], starts[-1] + 12 * NS]
    got = bl.segment_periods(edges, starts, ends, skip=2, count=3)
    assert got == pytest.approx(per, rel=1e-9)
    raw = bl.segment_periods(edges, starts, ends, skip=0, count=3)
    assert raw[0] > per[0] * 1.003                 # the settling periods, if not skipped


def test_segment_periods_too_few_edges_names_the_segment():
    edges, starts = _edges([(16 * NS, 2 * NS), (5 * NS, 1.5 * NS)])
    ends = np.r_[starts[1:], starts[-1] + 5 * NS]
    with pytest.raises(bl.SegmentShort) as exc:
        bl.segment_periods(edges, starts, ends, skip=2, count=3)
    assert exc.value.index == 1 and exc.value.edges.size == 3


@pytest.mark.parametrize("edges, starts, ends", [
    (None, [0.0], [1.0]),
    ([0.0, np.nan, 2.0], [0.0], [3.0]),
    ([0.0, 2.0, 1.0], [0.0], [3.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [3.0]),        # a start without its end
    ([0.0, 1.0, 2.0], [2.0], [1.0]),             # an end before its start
    (["a", "b"], [0.0], [1.0]),
])
def test_segment_periods_bad_input_raises(edges, starts, ends):
    with pytest.raises(MeasureError):
        bl.segment_periods(edges, starts, ends)


def test_stepped_vctl_steps_at_the_starts():
    s = bl.stepped_vctl([0.4, 0.85, 1.3], [0.0, 10 * NS, 20 * NS])
    assert s == ("pwl(0 0.400000 10.0000n 0.400000 10.1000n 0.850000 "
                 "20.0000n 0.850000 20.1000n 1.300000)")
    with pytest.raises(SimError):
        bl.stepped_vctl([0.4, 0.85], [0.0])


def test_segment_lengths_hold_the_step_and_the_counted_periods():
    """The first segment: the ramp and SKIP + COUNT + 1 periods of its own (the restart); a later
    one: the ramp, the point before's period (the one that holds the step) and SKIP + COUNT of
    its own, each RING_MARGIN long."""
    m, k = bl.RING_MARGIN, bl.RING_SKIP + bl.RING_COUNT
    got = bl.segment_lengths([4 * NS, 2 * NS])
    assert got == pytest.approx([bl.SEG_RAMP + m * (k + 1) * 4 * NS,
                                 bl.SEG_RAMP + m * (4 * NS + k * 2 * NS)], rel=1e-12)
    assert 1.0 < m < 1.2 and k == 3
    for bad in ([], [1 * NS, 0.0], [1 * NS, float("nan")], [1 * NS, -2 * NS]):
        with pytest.raises(MeasureError):
            bl.segment_lengths(bad)


def test_band_estimate_moves_on_by_the_chains_ratio_never_past_the_guess():
    """GUESS alone when no slower band is known; GUESS^2 / SLOWER where shorter (a band 5 %
    faster than the last: 5 % under the guess); never over GUESS (a chain that slowed)."""
    g = [2.0 * NS, 1.0 * NS]
    assert bl.band_estimate(g) == pytest.approx(g)
    assert bl.band_estimate(g, [2.1 * NS, 1.05 * NS]) == pytest.approx(
        [2.0 * NS * 2.0 / 2.1, 1.0 * NS / 1.05], rel=1e-12)
    assert bl.band_estimate(g, [1.9 * NS, 1.05 * NS]) == pytest.approx(
        [2.0 * NS, 1.0 * NS / 1.05], rel=1e-12)
    with pytest.raises(MeasureError):
        bl.band_estimate(g, [2.1 * NS])


def test_ring_alters_set_the_band_bits_and_the_stepped_vctl():
    """Band 5 is b3..b0 = 0101: b0 and b2 at the supply; the pwl the deck's own stepped_vctl,
    nanoseconds as e-9."""
    got = bl.ring_alters(5, [0.4, 1.3], [0.5 * NS, 20 * NS], "1.62").splitlines()
    assert got[:4] == ["alter V_b0 dc=1.62", "alter V_b1 dc=0", "alter V_b2 dc=1.62",
                       "alter V_b3 dc=0"]
    assert got[4] == ("alter @vctl[pwl] = [ 0 0.400000 20.0000e-9 0.400000 20.1000e-9 "
                      "1.300000 ]")
    with pytest.raises(SimError):
        bl.ring_alters(16, [0.4], [0.5 * NS], "1.8")


def test_vctl_grid_spans_range_and_ladder():
    assert bl.vctl_grid(0.3996, 1.3, 6) == pytest.approx([0.3996, 0.5797, 0.7598, 0.9398,
                                                          1.1199, 1.3], abs=1e-4)
    g = bl.vctl_grid(0.415, 1.3634, 5)               # ff_cold: the ladder reaches past 1.3 V
    assert g[0] == 0.4 and g[-1] == pytest.approx(1.3634)
    g = bl.vctl_grid(0.385, 1.2367, 5)               # ss_hot: the range's end stays in
    assert g[0] == pytest.approx(0.385) and g[-1] == 1.3


# ---- PFD and pump: the charge table ----------------------------------------------------------------

def test_charge_table_known_answer_each_side_its_own_slope():
    """DN side 80 uA, UP side 100 uA, null +5 ps: the charge table's gain and null are the UP
    segment's (the null lies in it), and the table's own points come back."""
    x = np.array([-80, -40, 0, 40, 80]) * PS
    q = np.where(x < 0, 80e-6 * x, 100e-6 * x) - 100e-6 * 5 * PS
    t = bl.charge_table(x, q)
    assert t.null == pytest.approx(5 * PS, rel=1e-9)
    assert t.gain == pytest.approx(100e-6, rel=1e-9)
    assert list(t.e) == pytest.approx(list(x), rel=1e-12)
    # the null on the DN side: the DN slope is the gain
    t2 = bl.charge_table(x, q + 100e-6 * 5 * PS + 80e-6 * 10 * PS)
    assert t2.null == pytest.approx(-10 * PS, rel=1e-9)
    assert t2.gain == pytest.approx(80e-6, rel=1e-9)


@pytest.mark.parametrize("x, q", [([0.0], [1.0]), ([0.0, 0.0], [1.0, 2.0]), ([0.0, 1.0], [1.0]),
                                  ([0.0, 1.0], [np.nan, 1.0]), ([0.0, 1.0], [2.0, 1.0]),
                                  ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0])])
def test_charge_table_bad_input_raises(x, q):
    """Too short, repeated errors, unequal lengths, a NaN, a charge that falls (the wrong
    sense) or stands still: MeasureError."""
    with pytest.raises(MeasureError):
        bl.charge_table(np.array(x) * PS, np.array(q) * 1e-15)


NETLIST_PFDCP = """.subckt tv_bias vdd vss en ib_cp ib_op
.ends
.subckt tv_pfdcp vdd vss ref fb win en ib_cp ib_op vctl
.ends
.subckt tv_loopcap vctl vss
.ends
"""


def _pulse_crossings(deck, name, edge=50.0):
    """(rise, fall) mid-crossings (ps) of the pulse source NAME in DECK."""
    line = [x for x in deck.splitlines() if x.split()[:1] == [name]][0]
    args = line[line.index("pulse(") + 6:line.rindex(")")].split()
    td, tr, tf, pw = (float(a.rstrip("p")) for a in args[2:6])
    assert tr == tf == edge
    return td + tr / 2, td + tr + pw + tf / 2


@pytest.mark.parametrize("x_ps", [-80.0, 60.0])
def test_pd_pump_deck_window_and_pulses_as_the_loop_gives_them(tmp_path, x_ps):
    """At 640 MHz (T 1562.5 ps), a window 0.3 T before and 0.25 T after fbk's edge at 2000 ps:
    win from 1531.25 to 2390.625 ps, fb_pd from 2000, ref_pd from 2000 - X (the reference first
    for X > 0), both cut at the close; the charge into the capacitor over the last two whole
    periods centred on the edges (PD_CYCLES 5: 33250-45750-58250 ps)."""
    net = tmp_path / "n.spice"
    net.write_text(NETLIST_PFDCP)
    env = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(net)}
    deck = bl.pd_pump_deck(env, 0.9, x_ps, 0.3, 0.25)
    assert _pulse_crossings(deck, "Vw") == pytest.approx((1531.25, 2390.625), abs=1e-3)
    assert _pulse_crossings(deck, "Vf") == pytest.approx((2000.0, 2390.625), abs=1e-3)
    assert _pulse_crossings(deck, "Vr") == pytest.approx((2000.0 - x_ps, 2390.625), abs=1e-3)
    assert "xc vcap 0 tv_loopcap" in deck and "Vm vctl vcap 0" in deck
    assert ".ic v(vcap)=0.90000" in deck
    assert bl.PD_CYCLES == 5
    # the meter on Vm read at the bounds of the last two periods, centred on the edges
    assert "Fq0 0 nq0 Vm 1" in deck and "v(nq0)=0" in deck
    for tag, at in (("a", "33250.000"), ("b", "45750.000"), ("c", "58250.000")):
        assert "meas tran m0%s find v(nq0) at=%sp" % (tag, at) in deck


def test_pd_pump_deck_refuses_a_reference_outside_the_window(tmp_path):
    """A reference 80 ps late against a window closing 0.05 T (78 ps) after fbk: MeasureError."""
    net = tmp_path / "n.spice"
    net.write_text(NETLIST_PFDCP)
    env = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(net)}
    with pytest.raises(MeasureError):
        bl.pd_pump_deck(env, 0.9, -80.0, 0.3, 0.05)


def test_window_at_picks_640_mhz_and_fails_without_it():
    w = {"freq_hz": [400e6, 640e6, 800e6], "open_frac": [0.31, 0.323, 0.35],
         "close_frac": [0.27, 0.283, 0.29]}
    assert bl.window_at(w, 640e6) == (0.323, 0.283)
    with pytest.raises(MeasureError):
        bl.window_at(dict(w, freq_hz=[400e6, 600e6, 800e6]), 640e6)


def test_pump_section_writes_the_table_and_its_gain_and_null():
    """The parameters' pump section holds the table as measured and its gain and null, which the
    model reads back unchanged."""
    x = np.array([-80, 0, 80]) * PS
    q = np.array([-7.0, 0.5, 8.5]) * 1e-15
    t = bl.charge_table(x, q)
    w = {"freq_hz": [640e6], "open_frac": [0.323], "close_frac": [0.283]}
    sec = bl.pump_section(t, 101e-6, 99e-6, 1e-12, 0.9, w)
    assert sec["table_charge_c"] == pytest.approx(list(q), rel=1e-12)
    assert sec["null_s"] == pytest.approx(-80 * PS * 0.5 / 7.5, rel=1e-9)   # -5.333 ps
    assert sec["gain_a"] == pytest.approx(7.5e-15 / (80 * PS), rel=1e-9)    # 93.75 uA
    assert sec["icp_a"] == pytest.approx(100e-6)


# ---- ladder settling, bias start-up --------------------------------------------------------------

def _step(t, t0, v0, v1, tau, slew_until=0.0):
    return np.where(t < t0, v0, v1 + (v0 - v1) * np.exp(-(t - t0) / tau))


@pytest.mark.parametrize("v0, v1", [(0.4, 1.3), (1.3, 0.4)])
def test_settle_tau_known_answer_both_senses(v0, v1):
    t = np.linspace(0, 400 * NS, 4001)
    v = _step(t, 2 * NS, v0, v1, 15 * NS)
    assert bl.settle_tau(t, v, 2 * NS) == pytest.approx(15 * NS, rel=1e-3)
    v = _step(t, 2 * NS, v0, v1, 30 * NS)
    assert bl.settle_tau(t, v, 2 * NS) == pytest.approx(30 * NS, rel=1e-3)


def test_settle_tau_ignores_the_slewing_head():
    t = np.linspace(0, 400 * NS, 4001)
    tail = _step(t, 2 * NS, 0.4, 1.3, 15 * NS)
    v = np.where(t < 20 * NS, np.minimum(0.4 + (t - 2 * NS).clip(0) * 0.02e9, tail), tail)
    assert bl.settle_tau(t, v, 2 * NS) == pytest.approx(15 * NS, rel=2e-3)


def test_settle_tau_bad_input_raises():
    t = np.linspace(0, 400 * NS, 401)
    with pytest.raises(MeasureError):
        bl.settle_tau(t, np.full(t.size, 0.85), 2 * NS)         # no step
    with pytest.raises(MeasureError):
        bl.settle_tau(t, _step(t, 2 * NS, 0.4, 1.3, 15 * NS), 500 * NS)
    with pytest.raises(MeasureError):
        bl.settle_tau(t[:2], [0.4, 1.3], 0.0)
    with pytest.raises(MeasureError):
        bl.settle_tau(t, np.r_[_step(t, 2 * NS, 0.4, 1.3, 15 * NS)[:-1], np.nan], 2 * NS)


def test_settle_time_known_answer():
    t = np.linspace(0, 3000 * NS, 30001)
    x = _step(t, 2 * NS, 0.0, 98e-6, 100 * NS)
    # within 5 %: exp(-dt / tau) = 0.05
    assert bl.settle_time(t, x, 2 * NS) == pytest.approx(100 * NS * math.log(20), rel=1e-3)
    assert bl.settle_time(t, x, 2 * NS, tol=0.1) == pytest.approx(100 * NS * math.log(10), rel=1e-3)


def test_settle_time_overshoot_counts_the_last_exit():
    t = np.linspace(0, 3000 * NS, 30001)
    x = np.full(t.size, 1.0)
    x[(t > 100 * NS) & (t < 300 * NS)] = 1.2        # leaves the band late, from above
    assert bl.settle_time(t, x, 0.0) == pytest.approx(300 * NS, abs=0.2 * NS)
    assert bl.settle_time(t, np.ones(t.size), 0.0) == 0.0


def test_settle_time_bad_input_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        bl.settle_time(t, np.zeros(11), 0.0)
    with pytest.raises(MeasureError):
        bl.settle_time(t, np.r_[np.ones(10), np.nan], 0.0)
    with pytest.raises(MeasureError):
        bl.settle_time(t, np.ones(11), 2.0)
    t = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="not settled"):   # still ramping at the end
        bl.settle_time(t, 1.0 + t, 0.0)


# ---- the pump's start from cp_en -----------------------------------------------------------------

US = 1e-6
T_EN = 2.75 * NS     # cp_en's mid-crossing in _start_record (a ramp from 2.0 to 3.5 ns), off its
                     # samples


def _start_record(up=(0.8 * US, 100 * NS), dn=(0.2 * US, 200 * NS), i_up=100e-6, i_dn=90e-6,
                  tstop=4 * US):
    """A pump_startup record at 0.5 ns steps: cp_en (1.8 V) rising linearly from 2.0 to 3.5 ns,
    so its mid-crossing lies at 2.75 ns, off the samples; each side's current zero until (delay,
    tau) after it, then rising to its final value with TAU; i(Vc1) = +UP, i(Vc2) = -DN, as ngspice
    gives the two sources' currents."""
    t = np.arange(0, int(round(tstop / (0.5 * NS))) + 1) * 0.5 * NS
    v_en = np.clip((t - 2.0 * NS) / (1.5 * NS), 0.0, 1.0) * 1.8

    def side(delay, tau, final):
        s = T_EN + delay
        return np.where(t < s, 0.0, final * (1.0 - np.exp(-np.maximum(t - s, 0.0) / tau)))
    return t, v_en, side(*up, i_up), -side(*dn, i_dn)


def test_enable_rise_interpolates_the_mid_crossing():
    t, v_en, _, _ = _start_record(tstop=100 * NS)
    assert bl.enable_rise(t, v_en, 1.8) == pytest.approx(T_EN, abs=1e-15)
    # a supply of 1.71 V: the crossing of 0.855 V on the same ramp of 1.8 V
    assert bl.enable_rise(t, v_en, 1.71) == pytest.approx(2.0 * NS + 1.5 * NS * 0.475, abs=1e-15)


@pytest.mark.parametrize("bad", ["falls", "never", "twice", "drops_back"])
def test_enable_rise_refuses_a_swapped_missing_or_repeated_edge(bad):
    t, v_en, _, _ = _start_record(tstop=100 * NS)
    if bad == "falls":
        v_en = 1.8 - v_en
    elif bad == "never":
        v_en = np.zeros(t.size)
    elif bad == "twice":
        v_en = np.where((t > 40 * NS) & (t < 60 * NS), 0.0, v_en)
    else:
        v_en = np.where(t > 60 * NS, 0.0, v_en)
    with pytest.raises(MeasureError, match="cp_en"):
        bl.enable_rise(t, v_en, 1.8)


def test_pump_start_known_answer_the_later_side_in_both_orders():
    """To 0.5 %: delay + tau ln 200 from cp_en. UP 0.8 us + 100 ns ln 200 = 1.3298 us, DN 0.2 us +
    200 ns ln 200 = 1.2597 us: UP's; swapped, DN's. Each side's current 0.4 us after cp_en: UP
    none yet, DN 90 uA (1 - e^-1) = 56.89 uA."""
    a = 0.8 * US + 100 * NS * math.log(200)
    b = 0.2 * US + 200 * NS * math.log(200)
    f = bl.pump_start_figures(*_start_record(), 1.8)
    assert f["t_en_s"] == pytest.approx(T_EN, abs=1e-15)
    assert f["up_s"] == pytest.approx(a, rel=1e-3)
    assert f["dn_s"] == pytest.approx(b, rel=1e-3)
    assert f["start_s"] == f["up_s"]
    assert f["up_early_a"] == pytest.approx(0.0, abs=1e-12)
    assert f["dn_early_a"] == pytest.approx(90e-6 * (1 - math.exp(-1)), rel=2e-3)
    g = bl.pump_start_figures(*_start_record(up=(0.2 * US, 200 * NS), dn=(0.8 * US, 100 * NS)), 1.8)
    assert g["up_s"] == pytest.approx(b, rel=1e-3) and g["dn_s"] == pytest.approx(a, rel=1e-3)
    assert g["start_s"] == g["dn_s"]
    assert g["up_early_a"] == pytest.approx(100e-6 * (1 - math.exp(-1)), rel=2e-3)
    assert g["dn_early_a"] == pytest.approx(0.0, abs=1e-12)
    # to 5 %: tau ln 20
    h = bl.pump_start_figures(*_start_record(), 1.8, tol=0.05)
    assert h["start_s"] == pytest.approx(0.8 * US + 100 * NS * math.log(20), rel=1e-3)
    assert bl.PUMP_START_TOL == 0.005 and bl.PUMP_EARLY_S == 0.4 * US


def test_pump_start_counts_from_cp_en_not_from_the_buffers_input():
    """cp_en 1 ns later moves nothing relative to it: the times are from its crossing."""
    t, v_en, i1, i2 = _start_record()
    f = bl.pump_start_figures(t, v_en, i1, i2, 1.8)
    late = np.interp(t - 1 * NS, t, v_en)
    shift = lambda x: np.interp(t - 1 * NS, t, x)        # noqa: E731
    g = bl.pump_start_figures(t, late, shift(i1), shift(i2), 1.8)
    assert g["t_en_s"] == pytest.approx(T_EN + 1 * NS, abs=1e-15)
    assert g["start_s"] == pytest.approx(f["start_s"], abs=0.05 * NS)


@pytest.mark.parametrize("which", ["up", "dn"])
def test_pump_start_refuses_a_current_of_the_wrong_sign(which):
    t, v_en, i1, i2 = _start_record()
    if which == "up":
        i1 = -i1
    else:
        i2 = -i2                      # DN's source then carries current into vc2: UP's sense
    with pytest.raises(MeasureError, match="wrong sign"):
        bl.pump_start_figures(t, v_en, i1, i2, 1.8)


def test_pump_start_refuses_an_unsettled_record_and_a_pump_on_before_cp_en():
    with pytest.raises(MeasureError, match="not settled"):
        bl.pump_start_figures(*_start_record(dn=(0.2 * US, 2 * US)), 1.8)
    t, v_en, i1, i2 = _start_record()
    with pytest.raises(MeasureError, match="did not start"):
        bl.pump_start_figures(t, v_en, np.full(t.size, 100e-6), i2, 1.8)


def test_pump_start_refuses_garbled_or_missing_input():
    t, v_en, i1, i2 = _start_record()
    for args in ((t, v_en, np.r_[i1[:-1], np.nan], i2), (t, v_en, i1, i2[:-1]),
                 (t, v_en, None, i2), (t, None, i1, i2), (t[::-1], v_en, i1, i2),
                 (t, v_en, i1, ["x"] * t.size)):
        with pytest.raises(MeasureError):
            bl.pump_start_figures(*args, 1.8)
    with pytest.raises(MeasureError):
        bl.pump_start_figures(t, v_en, i1, i2, "1.8 V")
    # cp_en rising after the early reading's time: no start to read
    with pytest.raises(MeasureError):
        bl.pump_start_figures(t, np.where(t > 1 * US, 1.8, 0.0), i1, i2, 1.8)


def _pump_env(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt tv_bias vdd vss en ib_cp ib_op\n.ends\n"
                   ".subckt tv_pump vdd vss upb dn en ib_cp ib_op vctl\n.ends\n")
    (tmp_path / "h.spice").write_text("* header\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(net),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


def test_pump_start_deck_one_cp_en_from_a_kit_buffer_two_held_sides(tmp_path):
    deck = bl.pump_start_deck(_pump_env(tmp_path), 0.8569)
    lines = deck.splitlines()
    inst = {x.split()[0]: x.split()[1:] for x in lines if x[:1] == "x"}
    # tv_bias: vdd vss en ib_cp ib_op; tv_pump: vdd vss upb dn en ib_cp ib_op vctl
    assert inst["xb1"] == ["vdd", "0", "vdd", "ibcp1", "ibop1", "tv_bias"]
    assert inst["xb2"] == ["vdd", "0", "vdd", "ibcp2", "ibop2", "tv_bias"]
    assert inst["xp1"] == ["vdd", "0", "0", "0", "cp_en", "ibcp1", "ibop1", "vc1", "tv_pump"]
    assert inst["xp2"] == ["vdd", "0", "vdd", "vdd", "cp_en", "ibcp2", "ibop2", "vc2", "tv_pump"]
    # buf_2: A VGND VNB VPB VPWR X, on its own supply; its input steps at 2 ns in 100 ps
    assert inst["xbuf"] == ["cpa", "0", "0", "vbuf", "vbuf", "cp_en", "sky130_fd_sc_hd__buf_2"]
    assert "Vbuf vbuf 0 1.8" in lines and "Vcpa cpa 0 pwl(0 0 2n 0 2.1n 1.8)" in lines
    assert "Vc1 vc1 0 0.85690" in lines and "Vc2 vc2 0 0.85690" in lines
    assert ".include %s" % bl.KIT_HD in lines
    assert "tran 1n 4u 0 2n" in lines
    assert "wrdata pumpstart.txt v(cp_en) i(Vc1) i(Vc2)" in lines


@pytest.mark.parametrize("record", [None, "0 0 0 1\n1e-9 1 1e-9 2\n", "garbled\n"])
def test_pump_startup_fails_on_a_missing_or_garbled_record(monkeypatch, tmp_path, record):
    def fake_run(deck, folder, name, klu=True):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if record is not None:
            (Path(folder) / "pumpstart.txt").write_text(record)
        return ""
    monkeypatch.setattr(bl, "run", fake_run)
    with pytest.raises(SimError):
        bl.pump_startup(_pump_env(tmp_path), tmp_path / "run", 0.85)


def test_pump_startup_reads_the_record_it_wrote(monkeypatch, tmp_path):
    t, v_en, i1, i2 = _start_record()

    def fake_run(deck, folder, name, klu=True):
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "pumpstart.txt", np.column_stack((t, v_en, t, i1, t, i2)))
        return ""
    monkeypatch.setattr(bl, "run", fake_run)
    f = bl.pump_startup(_pump_env(tmp_path), tmp_path / "run", 0.85)
    assert f["start_s"] == pytest.approx(0.8 * US + 100 * NS * math.log(200), rel=1e-3)
    assert "UP within 0.5 % of its final current 1.330 us after cp_en, DN 1.260 us" \
        in bl.pump_start_log(0.85, f)


# ---- the search ----------------------------------------------------------------------------------

def _ring(band, v):
    """A ring whose frequency rises with band and vctl: f = 400 MHz * (1 + 0.06 band) * (0.8 + 0.4 v)."""
    return 1.0 / (400e6 * (1 + 0.06 * band) * (0.8 + 0.4 * v))


TAPS = list(np.linspace(0.4, 1.3, 64))


def test_sar_finds_the_largest_code_not_fast():
    for want in (0, 1, 7, 8, 9, 14, 15):
        assert bl.sar(lambda c: c > want, 4) == want
    assert bl.sar(lambda c: True, 4) == 0            # every code fast
    assert bl.sar(lambda c: False, 6) == 63          # none fast


def test_search_band_at_the_middle_tap_then_the_tap():
    f = 640e6
    band, tap, f_tap = bl.search(_ring, TAPS, f)
    v_mid = TAPS[32]
    assert 1 / _ring(band, v_mid) <= f < 1 / _ring(band + 1, v_mid)
    f_lo, f_hi = 1 / _ring(band, TAPS[tap - 1]), 1 / _ring(band, TAPS[tap + 1])
    assert f_lo < f < f_hi                           # the nearest tap: its neighbours bracket f
    assert f_tap == pytest.approx(1 / _ring(band, TAPS[tap]))
    assert abs(f_tap - f) <= min(abs(f_lo - f), abs(f_hi - f))
    # a faster ring picks a slower band
    band2, _, _ = bl.search(lambda b, v: _ring(b, v) / 1.2, TAPS, f)
    assert band2 < band
    with pytest.raises(MeasureError):
        bl.search(_ring, TAPS[:63], f)


def test_search_moves_one_band_when_the_taps_do_not_reach():
    # bands 0.25 apart spanning 9 %: band 6 tops out at 1080 MHz, band 7 starts at 1089 MHz
    def gappy(band, v):
        return 1.0 / (400e6 * (1 + 0.25 * band) * (0.95 + 0.1 * v))
    assert 1 / gappy(6, 1.3) == pytest.approx(1080e6) and 1 / gappy(7, 0.4) == pytest.approx(1089e6)
    band, tap, f_tap = bl.search(gappy, TAPS, 1085e6)     # 0.46 % slow at the top: kept
    assert (band, tap) == (6, 63)
    band, tap, f_tap = bl.search(gappy, TAPS, 1087e6)     # 0.64 % slow: the band above,
    assert (band, tap) == (7, 0)                           # and no way back down
    assert f_tap == pytest.approx(1089e6)
    band, tap, f_tap = bl.search(gappy, TAPS, 1070e6)
    assert band == 6 and abs(f_tap / 1070e6 - 1) < 0.002


def test_vctl_at_inverts_the_period_and_refuses_out_of_reach():
    band = 9
    v = bl.vctl_at(_ring, band, _ring(band, 0.9), 0.4, 1.3)
    assert v == pytest.approx(0.9, abs=1e-9)
    v = bl.vctl_at(_ring, band, _ring(band, 0.5), 0.4, 1.3)
    assert v == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(MeasureError):
        bl.vctl_at(_ring, band, _ring(band, 1.5), 0.4, 1.3)
    with pytest.raises(MeasureError):
        bl.vctl_at(_ring, band, _ring(band, 0.2), 0.4, 1.3)


def test_table_period_interpolates_linearly():
    vg = [0.4, 0.85, 1.3]
    row = [2.0 * NS, 1.6 * NS, 1.4 * NS]
    assert bl.table_period(vg, row, 0.625) == pytest.approx(1.8 * NS)
    assert bl.table_period(vg, row, 1.075) == pytest.approx(1.5 * NS)


# ---- the loop bench: settling rule, the top level by port names -----------------------------------

def test_settled_by_drift_or_by_cycles():
    from benches import loop
    k = np.arange(40)
    e = 50 * PS * 0.8 ** k                       # beta 0.2: 5 / beta = 25 cycles
    ok, drift = loop.settled(e, 0.2)
    assert ok and drift == pytest.approx(e[-1] - e[-11])
    assert drift < 0                             # falling toward the null: negative
    ok, drift = loop.settled(e[:20], 0.2)        # 19 cycles past the first: too few, and
    assert not ok and abs(drift) > 0.2 * PS      # still moving
    ramp = np.linspace(0, 3, 40) * PS            # still drifting 0.77 ps over 10 cycles
    ok, drift = loop.settled(ramp, 0.05)         # 5 / beta = 100 cycles not reached
    assert not ok and drift == pytest.approx(30 / 39 * PS)
    ok, drift = loop.settled(-ramp, 0.05)
    assert not ok and drift == pytest.approx(-30 / 39 * PS)
    assert loop.settled(np.full(12, 7 * PS), -0.1)[0]   # flat: settled, whatever beta
    assert not loop.settled(np.linspace(0, 12, 12) * PS, 1.5)[0]
    with pytest.raises(MeasureError):
        loop.settled(e[:10], 0.2)


MDLL_PORTS = """.subckt tv_mdll vdd vss refin clkout bias_en b0 b1 b2 b3 vc_en
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 gsel0 gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7
+ cp_en inj_en align bypass div q0 q1 q2 q3 early late
.ends tv_mdll
"""


def test_ladder_selects_one_hot_by_code():
    sel = bl.ladder_selects(37)                      # 37 = 100 101: group 4, tap 5 within it
    assert [p for p, v in sel.items() if v == "vdd"] == ["tsel5", "gsel4"]
    assert sorted(sel) == sorted(bl.LADDER_SELECTS) and len(sel) == 16
    assert bl.ladder_selects(5)["tsel5"] == "vdd" and bl.ladder_selects(5)["gsel0"] == "vdd"
    assert bl.ladder_selects(40)["gsel5"] == "vdd" and bl.ladder_selects(40)["tsel0"] == "vdd"
    seen = set()
    for code in range(64):
        s = bl.ladder_selects(code, hi=1, lo=0)
        t = [k for k in range(8) if s["tsel%d" % k]]
        g = [k for k in range(8) if s["gsel%d" % k]]
        assert len(t) == 1 and len(g) == 1 and 8 * g[0] + t[0] == code
        seen.add((t[0], g[0]))
    assert len(seen) == 64
    for bad in (-1, 64, 3.0, None):
        with pytest.raises(ValueError):
            bl.ladder_selects(bad)


def test_mdll_instance_by_port_names():
    from benches import loop
    line, ports = loop.mdll_instance(11, inject=True, mdll_text=MDLL_PORTS)
    tok = line.split()
    conn = dict(zip(ports, tok[1:-1]))
    assert tok[0] == "xdut" and tok[-1] == "tv_mdll"
    assert [conn["b%d" % k] for k in range(4)] == ["vdd", "vdd", "0", "vdd"]   # 11 = 1011
    assert conn["inj_en"] == "vdd" and conn["cp_en"] == "vdd" and conn["vc_en"] == "0"
    assert conn["align"] == "0" and conn["bypass"] == "0" and conn["vss"] == "0"
    # the ladder off at code 0: tap 0 of group 0 selected, as the logic leaves it
    assert [p for p in ports if p[1:4] == "sel" and conn[p] == "vdd"] == ["tsel0", "gsel0"]
    assert all(conn["tsel%d" % k] == "0" and conn["gsel%d" % k] == "0" for k in range(1, 8))
    off, _ = loop.mdll_instance(4, inject=False, mdll_text=MDLL_PORTS)
    conn = dict(zip(ports, off.split()[1:-1]))
    assert conn["inj_en"] == "0" and conn["b2"] == "vdd" and conn["b0"] == "0"
    # a port the bench does not know fails, never wired by position
    with pytest.raises(SimError, match="trim"):
        loop.mdll_instance(4, mdll_text=MDLL_PORTS.replace("early late", "early late trim"))


def test_box_mean_removes_trap_ringing():
    t = np.arange(0, 3001) * 2 * NS
    x = 100e-6 + np.where(np.arange(t.size) % 2, -4e-6, 4e-6)
    tm, m = bl.box_mean(t, x, 10 * NS)
    assert m == pytest.approx(np.full(m.size, 100e-6), rel=2e-3)
    assert tm[0] == pytest.approx(5 * NS) and tm[1] - tm[0] == pytest.approx(10 * NS)
    ramp = t * 1e3                                   # a ramp: the mean is the mid value
    tm, m = bl.box_mean(t, ramp, 10 * NS)
    assert m == pytest.approx(tm * 1e3, rel=1e-9)
    with pytest.raises(MeasureError):
        bl.box_mean(t[:5], x[:5], 10 * NS)
    with pytest.raises(MeasureError):
        bl.box_mean(t, x[:-1], 10 * NS)


def test_following_edge_reads_the_gate_sense():
    t_in = np.arange(10) * 1.5 * NS
    rise_after, fall_after = t_in + 0.1 * NS, t_in + 0.85 * NS    # non-inverting: rise first
    assert bl.following_edge(t_in, rise_after, fall_after) == "rise"
    assert bl.following_edge(t_in, fall_after, rise_after) == "fall"   # inverting
    with pytest.raises(MeasureError):
        bl.following_edge(t_in, rise_after[:-1], fall_after)            # the last has none
    with pytest.raises(MeasureError):
        bl.following_edge(t_in, rise_after, rise_after.copy())
    with pytest.raises(MeasureError):
        bl.following_edge([], rise_after, fall_after)


# ---- the loop bench's preset: the step rule -------------------------------------------------------

def _converge(e_of_v, v0, target, kt, tol=2.0, tries=loop.PRESET_TRIES):
    """The preset's loop (benches/loop.py, preset()) on a function e1(v) in ps: the tries made."""
    pts, v = [], v0
    for _ in range(tries):
        pts.append((v, e_of_v(v)))
        if abs(pts[-1][1] - target) < tol:
            return pts
        v = loop._secant([(a, b * PS) for a, b in pts], target * PS, kt)
    return pts


def test_preset_step_on_a_line_takes_the_secant():
    """e1 = -8 ps/mV (v - 0.87 V): from 0.88 V (-80 ps) the line gain's step (kt 0.8 ns/V, 6.4
    ps/mV) lands at 0.8675 V (20 ps), then the secant hits 50 ps exactly (0.86375 V)."""
    e = lambda v: -8000.0 * (v - 0.87)                       # noqa: E731
    pts = _converge(e, 0.88, 50.0, 0.8e-9)
    assert len(pts) == 3
    assert pts[1][0] == pytest.approx(0.88 - 130e-12 / (8 * 0.8e-9), abs=1e-9)
    assert pts[2][0] == pytest.approx(0.86375, abs=1e-9)


def test_preset_step_stays_inside_the_bracket_the_ss_hot_case():
    """The tries of the loop bench at ss_hot (fresh-clone run of 67b3aa1): -58.10 ps at 0.88762 V,
    0.01 at 0.87269, 162.10 at 0.85984 for a 50 ps target. The secant through the two nearest
    came back to 0.85984 V; the bracket's interpolation gives 0.86873 V."""
    pts = [(0.88762, -58.10 * PS), (0.87269, 0.01 * PS), (0.85984, 162.10 * PS)]
    v = loop._secant(pts, 50 * PS, 0.905e-9)
    assert v == pytest.approx(0.87269 - 49.99 / 162.09 * 0.01285, abs=1e-7)
    assert 0.85984 < v < 0.87269
    # the same tries in the other order give the same step
    assert loop._secant(pts[::-1], 50 * PS, 0.905e-9) == pytest.approx(v, abs=1e-12)


@pytest.mark.parametrize("start", [0.8876, 0.8550])
def test_preset_converges_on_a_bent_curve_from_either_side(start):
    """e1 bending as at ss_hot (4 ps/mV at 0.88 V, 13 at 0.86 V): within 2 ps of 50 ps in the
    tries allowed, from a first try under the target or over it."""
    e = lambda v: 0.01 + 3.9e3 * (0.87269 - v) + 2.4e5 * max(0.0, 0.87269 - v) ** 2   # noqa: E731
    pts = _converge(e, start, 50.0, 0.905e-9)
    assert abs(pts[-1][1] - 50.0) < 2.0, pts
    assert len(pts) <= loop.PRESET_TRIES


def test_first_preset_try_aims_the_restart_cycle_through_the_offset():
    """A loop whose restart cycle stands DELTA off the free ring (e0 = e_free(v) + DELTA) and
    corrects it as the model says (e1 = e0 - beta (e0 - e_null)): the first try lands e1 on the
    target exactly, for an offset of either sign; a later offset asks a faster ring (higher
    vctl); without the restart cycle, the free ring's own vctl for the target."""
    tm = bl.model_module()
    p = tm.Params.from_json(Path(__file__).parent / "cases" / "params_example_tt.json")
    band, f = 11, bl.F_REF
    v_op = tm.vctl_for_error(p, band, f, 0.0)
    beta = tm.loop_gain(p, band, v_op)

    def e_free(v):
        return 8 * tm.ring_period(p, band, v) - 1 / f + p.inject_path

    got = {}
    for delta in (-80 * PS, +30 * PS):
        restart = (v_op, e_free(v_op) + delta)          # the window run's restart cycle
        v, offset = loop.first_guess(tm, p, band, v_op, 0.8e-9, 50 * PS, restart)
        assert offset == pytest.approx(delta, abs=1e-16)
        e0 = e_free(v) + delta
        assert e0 - beta * (e0 - p.pump_null) == pytest.approx(50 * PS, abs=1e-15)
        got[delta] = v
    assert got[30 * PS] > got[-80 * PS]
    v, offset = loop.first_guess(tm, p, band, v_op, 0.8e-9, 50 * PS)
    assert offset is None and v == tm.vctl_for_error(p, band, f, 50 * PS)


@pytest.mark.parametrize("late_ps", [30.0, -45.0])
def test_restart_error_reads_the_edge_at_the_second_reference_edge(late_ps):
    """Square waves: the reference rises at 0.3 and 12.8 ns; fbk's rising edges every 1.5625 ns,
    its 8th after the restart LATE_PS off the second reference edge: e0 = LATE_PS (either sign;
    the first edge, the restart's, is not the one measured)."""
    t = np.arange(0, 15e-9, 1e-12)
    ref = np.where(((t > 0.3e-9) & (t < 6.55e-9)) | (t > 12.8e-9), 1.8, 0.0)
    t_edges = 12.8e-9 + late_ps * PS + (np.arange(9) - 8) * 1.5625e-9
    fbk = np.zeros_like(t)
    for te in t_edges:
        fbk[(t > te) & (t < te + 0.7e-9)] = 1.8
    v, e0 = bl.restart_error({"SIGNOFF_VDD": "1.8"}, 0.87, {"t": t, "ref": ref, "fbk": fbk})
    assert v == 0.87
    assert e0 == pytest.approx(late_ps * PS, abs=1.5 * PS)


def test_restart_error_without_a_second_reference_edge_fails():
    t = np.arange(0, 5e-9, 1e-12)
    ref = np.where(t > 0.3e-9, 1.8, 0.0)
    fbk = np.where((t % 1.5625e-9) < 0.7e-9, 1.8, 0.0)
    with pytest.raises(MeasureError):
        bl.restart_error({"SIGNOFF_VDD": "1.8"}, 0.87, {"t": t, "ref": ref, "fbk": fbk})


def test_netlist_source_names_the_extracted_cells(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text("* The cells of bench model\n* tv_pfdcp, extracted by Magic\n.subckt tv_pfdcp a b\n"
                 ".ends\n* tv_bias\n.subckt tv_bias a\n.ends\n")
    assert bl.netlist_source({"SIGNOFF_NETLIST": str(f)}) == "schematic, the extracted layout of tv_pfdcp"
    f.write_text("* The cells of bench line\n* tv_line\n.subckt tv_line a\n.ends\n")
    assert bl.netlist_source({"SIGNOFF_NETLIST": str(f)}) == "schematic"


# ---- the block measurements put together (every simulation replaced) ------------------------------

def _fake_blocks(monkeypatch, calls):
    """Every simulating function of blocks.py replaced by a known answer: a ring whose band 11
    runs at 640 MHz at 0.85 V, a window 0.31 T / 0.29 T, and a PFD and pump of 80 uA on the DN
    side below -20 ps and 100 uA above it, about a +3 ps null."""
    def period(band, v):
        return 1.5625e-9 * (1 + 0.04 * (11 - band)) * (1 - 0.3 * (v - 0.85))

    def pd_charge(env, vctl, x_ps, window, folder, pipe=None):
        assert isinstance(pipe, bl.DeckPipe)          # the table's runs in pipes
        calls.append((x_ps, bl.window_at(window, 640e6)))
        if x_ps >= -20.0:
            return 100e-6 * (x_ps - 3.0) * PS
        return 100e-6 * (-23.0) * PS + 80e-6 * (x_ps + 20.0) * PS

    def window_params(env, folder, period_fn, v_taps, vgrid, refs=bl.WINDOW_REFS, cycles=2,
                      tail=0.6, first=None):
        calls.append(("window", cycles, tail))
        n = len(refs)
        if first is not None:
            first({"freq_hz": [bl.N * bl.F_REF], "open_frac": [0.31], "close_frac": [0.29]})
        return ({"freq_hz": [bl.N * f for f in refs], "open_frac": [0.31] * n,
                 "close_frac": [0.29] * n}, {"path_s": 1e-12}, "fake", {bl.F_REF: (11, 0.85, None)})
    monkeypatch.setattr(bl, "ladder_taps", lambda env, folder: list(np.linspace(0.4, 1.3, 64)))
    monkeypatch.setattr(bl, "loop_capacitance", lambda env, folder: 4.05e-12)
    monkeypatch.setattr(bl, "band_periods",
                        lambda env, band, vgrid, folder, guess: [period(band, v) for v in vgrid])
    monkeypatch.setattr(bl, "period_table", lambda env, folder, vgrid, workers=2:
                        [[period(b, v) for v in vgrid] for b in bl.BANDS])
    monkeypatch.setattr(bl, "ladder_tau", lambda env, v, folder: 20e-9)
    monkeypatch.setattr(bl, "bias_startup", lambda env, folder: 1e-6)

    def pump_startup(env, folder, vctl):
        calls.append(("pump_start", vctl))
        return {"start_s": 1.937e-6, "up_s": 1.937e-6, "dn_s": 1.933e-6, "up_early_a": 0.0,
                "dn_early_a": 1.24e-6, "t_en_s": 2.31e-9}
    monkeypatch.setattr(bl, "pump_startup", pump_startup)
    monkeypatch.setattr(bl, "window_params", window_params)
    monkeypatch.setattr(bl, "restart_error", lambda env, vctl, rec: (vctl, 10 * PS))
    monkeypatch.setattr(bl, "pump_currents", lambda env, v, folder: (101e-6, 99e-6))
    monkeypatch.setattr(bl, "vctl_leak", lambda env, v, folder: 1e-12)
    monkeypatch.setattr(bl, "pd_charge", pd_charge)
    monkeypatch.setattr(bl, "netlist_source", lambda env: "schematic")
    monkeypatch.setattr(bl.lockwin, "lockwin_params", lambda env, folder, records: (
        {"freq_hz": [400e6, 640e6, 800e6], "tol_early_frac": [0.05] * 3,
         "tol_late_frac": [0.06] * 3}, []))


@pytest.mark.parametrize("which", ["loop", "model"])
def test_block_measurements_write_a_file_the_model_reads(monkeypatch, tmp_path, which):
    """The loop bench's (scope track) and the model bench's parameters: written as JSON and read
    by the model, the PFD and pump's table taken at every error from -80 to +80 ps with the
    measured window at 640 MHz; its null +3 ps and gain 100 uA (the segment where the null
    lies); -43 ps on the DN side's 80 uA: -2.3 - 1.84 = -4.14 fC; the ring's rows kept as
    measured."""
    import json
    import tervane_model as tm
    calls = []
    _fake_blocks(monkeypatch, calls)
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    if which == "loop":
        params, info = bl.measure_loop_blocks(env, tmp_path)
    else:
        params, info = bl.measure_blocks(env, tmp_path)
    p = tm.Params.from_json(json.loads(json.dumps(params)))
    # the loop bench's window runs two cycles; the model bench's, the lock window's record
    # length: one cycle and REC_TAIL periods
    assert [c for c in calls if c[0] == "window"] == (
        [("window", 2, 0.6)] if which == "loop" else [("window", 1, bl.lockwin.REC_TAIL)])
    # the pump's start from cp_en: the model bench's alone, at tap 32's voltage
    assert [c for c in calls if c[0] == "pump_start"] == (
        [] if which == "loop" else [("pump_start", pytest.approx(np.linspace(0.4, 1.3, 64)[32]))])
    if which == "model":
        assert params["bias"] == {"startup_s": 1e-6, "pump_startup_s": 1.937e-6}
        assert p.pump_startup == 1.937e-6 and p.bias_startup == 1e-6
        assert info["pump_start"]["dn_early_a"] == 1.24e-6
    else:
        assert "bias" not in params
    calls[:] = [c for c in calls if c[0] not in ("window", "pump_start")]
    assert bl.lockwin.REC_TAIL == 1.5
    points = bl.LOOP_PD_ERRORS_PS if which == "loop" else bl.PD_ERRORS_PS
    assert sorted(x for x, _ in calls) == sorted(points)
    assert bl.PD_ERRORS_PS[0] == -80.0 and bl.PD_ERRORS_PS[-1] == 80.0
    assert bl.LOOP_PD_ERRORS_PS == (-20.0, 0.0, 20.0, 40.0, 60.0, 80.0)
    assert [round(x * 1e12, 6) for x in params["pump"]["table_error_s"]] == list(points)
    assert all(w == (0.31, 0.29) for _, w in calls)
    assert p.pump_null == pytest.approx(3 * PS, rel=1e-9)
    assert p.pump_gain == pytest.approx(100e-6, rel=1e-9)
    assert p.pump_charge(-43 * PS) == pytest.approx(-4.14e-15, rel=1e-9)
    b = info["band"]
    assert p.ring_period[b][0] == pytest.approx(1.5625e-9 * (1 + 0.04 * (11 - b))
                                                * (1 - 0.3 * (p.ring_vctl[0] - 0.85)), rel=1e-12)


def test_the_pump_start_is_printed_as_a_figure_and_carried_provisionally(monkeypatch, tmp_path,
                                                                         capsys):
    """The model bench prints pump_start_us to 4 significant digits (1.937e-6 s: 1.937, not
    1937 or 0.001937), once; the parameters' log names it in words; the provisional parameters
    carry the measured start."""
    from benches import model
    _fake_blocks(monkeypatch, [])
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    params, info = bl.measure_blocks(env, tmp_path)
    capsys.readouterr()
    model.print_block_figures(params, info)
    figs = [x for x in capsys.readouterr().out.splitlines() if x.startswith("pump_start_us")]
    assert figs == ["pump_start_us = 1.937"]
    bl.print_params(params)
    out = capsys.readouterr().out
    assert "the pump's start from cp_en 1.937 us" in out and "=" not in out
    prov = bl.provisional(env, [0.4, 1.3], [[1e-9, 1e-9]] * 16, list(np.linspace(0.4, 1.3, 64)),
                          {"tau": 2e-8, "bias": 1e-6, "pump_start": {"start_s": 1.5e-6}}, 4e-12)
    assert prov["bias"] == {"startup_s": 1e-6, "pump_startup_s": 1.5e-6}


def test_the_loop_benchs_table_fails_when_the_null_lies_below_it(monkeypatch, tmp_path):
    """The loop bench's charge table starts at -20 ps: a PFD and pump whose null lies at -25 ps
    (every charge above zero there) fails the block measurements, not a table run off its end."""
    _fake_blocks(monkeypatch, [])
    monkeypatch.setattr(bl, "pd_charge", lambda env, vctl, x, window, folder, ds=None:
                        100e-6 * (x + 25.0) * PS)
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(MeasureError):
        bl.measure_loop_blocks(env, tmp_path)


def test_table_span_names_the_runs_past_the_charge_table():
    params = {"pump": {"table_error_s": [x * PS for x in bl.LOOP_PD_ERRORS_PS]}}
    inside = [("a", np.array([55.0, 30.0, 5.0, -7.6]) * PS)]
    assert loop.table_span(params, inside) == []
    out = loop.table_span(params, inside + [("b", np.array([85.0, 40.0]) * PS),
                                            ("c", np.array([0.0, -21.0]) * PS)])
    assert len(out) == 2 and out[0].startswith("b: errors 40.00 to 85.00 ps")
    assert out[1].startswith("c: errors -21.00 to 0.00 ps")


class _FakeRun:
    """A halted try (spice.Halted) as the preset's tests see it: ended or kept."""

    def __init__(self, folder, v0):
        self.sp, self.v0, self.ended = Path(folder) / "mdll.sp", v0, False

    def end(self):
        self.ended = True


@pytest.mark.parametrize("code", [None, 33])
def test_try_until_keeps_the_try_that_lands_and_ends_the_others(monkeypatch, tmp_path, code):
    """The aimed error e[AIM] = -8 ps/mV (v - 0.87 V): from two probes (0.866 V, 32 ps; 0.8705
    V, -4 ps) the secant lands on 50 ps at 0.86375 V first time: that try is kept, nothing
    ended, and the run's kind (CODE: None, the step run's deck; a ladder code, the entry run's)
    reaches every try; a target the tries can't reach within the count raises, every try ended."""
    made, codes = [], []

    def start_try(env, band, v0, folder, code_=None):
        run = _FakeRun(folder, v0)
        made.append(run)
        codes.append(code_)
        e = np.full(loop.AIM + 1, 77 * PS)      # the restart cycle: not the one aimed at
        e[loop.AIM] = -8000.0 * (v0 - 0.87) * PS
        return run, e
    monkeypatch.setattr(loop, "start_try", start_try)
    probes = [(0.866, 32 * PS), (0.8705, -4 * PS)]
    v, e1, pts, run = loop.try_until({}, 11, 0.8e-9, 50 * PS, 2 * PS, tmp_path, probes, code=code)
    assert v == pytest.approx(0.86375, abs=1e-9) and e1 == pytest.approx(50 * PS, abs=1e-15)
    assert run is made[0] and not run.ended and len(pts) == 3 and pts[:2] == probes
    assert run.sp.parent == tmp_path / "try0" and codes == [code]
    made.clear()
    monkeypatch.setattr(loop, "start_try", lambda env, band, v0, folder, code_=None: (
        made.append(_FakeRun(folder, v0)) or made[-1], np.full(loop.AIM + 1, 500 * PS)))
    with pytest.raises(SimError):
        loop.try_until({}, 11, 0.8e-9, 50 * PS, 2 * PS, tmp_path, probes, tries=3, code=code)
    assert len(made) == 3 and all(r.ended for r in made)
    with pytest.raises(MeasureError):
        loop.try_until({}, 11, 0.8e-9, 50 * PS, 2 * PS, tmp_path, [], code=code)


def test_nearest_tap_picks_the_closest_code_and_refuses_a_garbled_ladder():
    taps = np.linspace(0.4, 1.3, 64)
    step = taps[1] - taps[0]
    assert loop.nearest_tap(taps, taps[33] + 0.4 * step) == 33
    assert loop.nearest_tap(taps, taps[33] + 0.6 * step) == 34
    assert loop.nearest_tap(taps, 0.0) == 0 and loop.nearest_tap(taps, 1.8) == 63
    for bad in (taps[:63], taps[::-1], np.where(np.arange(64) == 5, np.nan, taps)):
        with pytest.raises(MeasureError):
            loop.nearest_tap(bad, 0.85)


def test_entry_deck_drives_the_controls_as_the_sequencer_does(tmp_path):
    """The entry deck: align's buffer input falls CLK_Q after the restart's rising edge; vc_en's
    falls and inj_en's rises CLK_Q after the next reference fall; cp_en's is high from the
    operating point (the sequencer raised it at the search's start); each control through
    its own kit buf_2 onto tv_mdll's pin of that name; the ladder's selects for the code given;
    the force flop and vctl preset; the halt where asked."""
    import re
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("* header\n")
    cells.write_text("".join(".subckt %s a\n.ends\n" % c for c in
                             ("tv_refbuf", "tv_mux", "tv_line", "tv_div8", "tv_lockwin", "tv_bias",
                              "tv_pfdcp", "tv_loopcap", "tv_vcinit", "tv_outbuf")))
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": "tt"}
    deck = loop.entry_deck(env, 11, 42, 0.8638, loop.tr_tstop(loop.ENTRY_CYC), halt=loop.PRESET_HALT)

    def step_at(name):
        m = re.search(r"^V%s %s_d 0 pwl\(0 (\S+) ([0-9.e+-]+)n \S+ [0-9.e+-]+n (\S+)\)$"
                      % (name, name), deck, re.MULTILINE)
        assert m, name
        assert re.search(r"^xb%s %s_d 0 0 vlog vlog %s sky130_fd_sc_hd__buf_2$"
                         % (name, name, name), deck, re.MULTILINE), name
        return float(m.group(2)) * 1e-9, m.group(1), m.group(3)
    t_rel = loop.T_START + loop.CLK_Q
    t_trk = loop.T_START + loop.T_REF / 2 + loop.CLK_Q
    assert step_at("align") == (pytest.approx(t_rel, abs=1e-15), "{vdd}", "0")
    assert step_at("vc_en") == (pytest.approx(t_trk, abs=1e-15), "{vdd}", "0")
    assert step_at("inj_en") == (pytest.approx(t_trk, abs=1e-15), "0", "{vdd}")
    assert re.search(r"^Vcp_en cp_en_d 0 dc \{vdd\}$", deck, re.MULTILINE)
    assert "xbcp_en cp_en_d 0 0 vlog vlog cp_en sky130_fd_sc_hd__buf_2" in deck
    inst = [l for l in deck.splitlines() if l.startswith("xdut ")][0].split()
    ports, _, _ = bl.mdll_parts()
    pin = dict(zip(ports, inst[1:-1]))
    assert pin["tsel2"] == "vdd" and pin["gsel5"] == "vdd"       # code 42 = 8 * 5 + 2
    assert sum(pin[p] == "vdd" for p in bl.LADDER_SELECTS) == 2
    for name in ("align", "vc_en", "inj_en", "cp_en"):
        assert pin[name] == name
    assert pin["bypass"] == "0" and pin["bias_en"] == "vdd"
    assert [pin["b%d" % k] for k in range(4)] == ["vdd", "vdd", "0", "vdd"]   # band 11
    assert ".ic v(xdut.vctl)=0.86380 v(xdut.xmux.frc)={vdd}" in deck
    assert "stop when time > %.6e" % loop.PRESET_HALT in deck


def test_entry_guess_puts_two_free_cycles_and_the_restart_on_the_target():
    """The first window sees ENTRY_FREE free cycles and the restart's offset: 2 e_free(v) + delta
    = target, for an offset of either sign; without a restart, 2 e_free(v) = target."""
    tm = bl.model_module()
    p = tm.Params.from_json(Path(__file__).parent / "cases" / "params_example_tt.json")
    band, f = 11, bl.F_REF
    v_op = tm.vctl_for_error(p, band, f, 0.0)

    def e_free(v):
        return 8 * tm.ring_period(p, band, v) - 1 / f + p.inject_path
    got = {}
    for delta in (-80 * PS, +30 * PS):
        restart = (v_op, e_free(v_op) + delta)
        v, offset = loop.entry_guess(tm, p, band, v_op, 0.8e-9, 50 * PS, restart)
        assert offset == pytest.approx(delta, abs=1e-16)
        assert loop.ENTRY_FREE * e_free(v) + delta == pytest.approx(50 * PS, abs=1e-15)
        got[delta] = v
    assert got[30 * PS] > got[-80 * PS]
    v, offset = loop.entry_guess(tm, p, band, v_op, 0.8e-9, 50 * PS)
    assert offset is None and loop.ENTRY_FREE * e_free(v) == pytest.approx(50 * PS, abs=1e-15)


def _loop_waves(e, d=1 * PS, n_cyc=loop.ENTRY_CYC, drop=None):
    """Waveforms (t, [ref, fbk, out, win, vctl, idd]) of a loop whose error at reference edge
    k + 1 is e[k] (s): ring edges j = 1..8 after each injected edge at t_k + d, evenly, the 8th
    e[k] after the next reference edge; out follows fbk; the window 0.31 T before to 0.29 T after
    each 8th edge; the ring runs on for 3 periods after the last; every edge 20 ps from 0 to
    1.8 V. DROP: (cycle k, edge j) of a ring edge left out, a cycle with a missing pulse."""
    t_ref = loop.T_START + loop.T_REF * np.arange(n_cyc + 1)
    rises, win_r, win_f = [], [], []
    for k in range(n_cyc):
        per = (loop.T_REF + e[k] - d) / loop.N
        edges = t_ref[k] + d + per * np.arange(1, loop.N + 1)
        rises += [x for j, x in enumerate(edges, 1) if (k, j) != drop]
        win_r.append(edges[-1] - 0.31 * per)
        win_f.append(edges[-1] + 0.29 * per)
    rises += list(edges[-1] + per * np.arange(1, 4))     # the ring runs on past the last edge
    rises = np.array(rises)
    falls = rises + np.diff(np.concatenate((rises, [rises[-1] + loop.T_OUT]))) / 2

    def pwl(up, down):
        pts = sorted([(x - 10 * PS, 0.0) for x in up] + [(x + 10 * PS, 1.8) for x in up]
                     + [(x - 10 * PS, 1.8) for x in down] + [(x + 10 * PS, 0.0) for x in down])
        return np.array([p[0] for p in pts]), np.array([p[1] for p in pts])
    sigs = [pwl(t_ref, t_ref + loop.T_REF / 2), pwl(rises, falls), pwl(win_r, win_f)]
    t = np.unique(np.concatenate([s[0] for s in sigs] + [[0.0, t_ref[-1] + 0.3 * loop.T_REF]]))
    ref, fbk, win = (np.interp(t, *s) for s in sigs)
    return t, [ref, fbk, fbk.copy(), win, np.full(t.size, 0.9), np.full(t.size, -2.3e-3)]


def _entry_bench(monkeypatch, tmp_path, capsys, e_of_run, drop=None):
    """The loop bench after its block runs, every simulation replaced: the model's null -0.6 ps
    (the example), the settling run settling at +5 ps at beta 0.15; two probes of each run while
    it runs, then the step run's and the entry run's tries both aiming at +55 ps, each kept try
    resumed as its run: the step run falls at beta 0.15 towards +5 ps from its first injected
    cycle; the entry run's errors (one a reference edge after the restart) E_OF_RUN(target)
    gives, DROP a ring edge left out (_loop_waves). Returns (status, figures, the output,
    targets, resumed)."""
    import tervane_model as tm
    p = tm.Params.from_json(Path(__file__).parent / "cases" / "params_example_tt.json")
    params = p.to_dict()
    params["pump"]["table_error_s"] = [x * PS for x in bl.LOOP_PD_ERRORS_PS]
    params["pump"]["table_charge_c"] = [p.pump_charge(x * PS) for x in bl.LOOP_PD_ERRORS_PS]
    e_ss, beta = 5 * PS, 0.15
    targets, probes, resumed = [], [], []
    band, v_op = 11, tm.lock_vctl(p, 11, loop.F_REF)

    def settling(env, p_, band, e_first, folder):
        assert e_first == pytest.approx(p.pump_null + 50 * PS, rel=1e-12)
        e = e_ss + (e_first - e_ss) * (1 - beta) ** np.arange(120)
        return e, tm.vctl_for_error(p, band, loop.F_REF, e_first), 120

    def probe(env, band_, v0, folder, code=None):
        probes.append((v0, code, folder.name))
        e = np.full(loop.AIM + 1, 30 * PS)
        e[loop.AIM] = (58.0 if len(probes) % 2 == 1 else 2.0) * PS
        return e

    def try_until(env, band_, kt, target, tol, folder, pts, tries=8, code=None):
        targets.append((folder.name, target))
        return target, target, list(pts) + [(target, target)], _FakeRun(folder / "try0", target)

    def resume_run(run, folder, time_folder, n_cyc):
        resumed.append((folder, time_folder.parent.name, n_cyc))
        if n_cyc == loop.TR_CYC:                 # the step run
            e = e_ss + (run.v0 - e_ss) * (1 - beta) ** np.arange(loop.TR_CYC)
            return _loop_waves(np.concatenate(([-3 * PS], e[:-1])), n_cyc=loop.TR_CYC)
        return _loop_waves(e_of_run(run.v0, e_ss, beta), drop=drop)
    monkeypatch.setattr(loop, "settling", settling)
    monkeypatch.setattr(loop, "probe", probe)
    monkeypatch.setattr(loop, "try_until", try_until)
    monkeypatch.setattr(loop, "resume_run", resume_run)
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    status = loop.loop_runs(env, tmp_path, params, band, v_op, "test", 0.0)
    out = capsys.readouterr().out
    fig = {}
    for line in out.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            fig.setdefault(k, []).append(float(v))
    kt = abs(tm.line_gain(p, band, v_op))
    miss = 58 * PS - (p.pump_null + 50 * PS)
    want = []
    for guess in (loop.first_guess, loop.entry_guess):
        want += [guess(tm, p, band, v_op, kt, p.pump_null + 50 * PS)[0],
                 guess(tm, p, band, v_op, kt, p.pump_null - miss)[0]]
    assert [v for v, _, _ in probes] == pytest.approx(want, abs=1e-12)
    code = loop.nearest_tap(params["ladder"]["v_tap_v"], want[2])
    assert [c for _, c, _ in probes] == [None, None, code, code]
    assert [f for _, _, f in probes] == ["step_probe0", "step_probe1", "entry_probe0",
                                         "entry_probe1"]
    return status, fig, out, targets, resumed


def _settling_from(target, e_ss, beta):
    """An entry run's errors: the restart cycle (-3 ps), then from the first window at TARGET
    towards E_SS at BETA a cycle, ENTRY_HOLD of them."""
    e = e_ss + (target - e_ss) * (1 - beta) ** np.arange(loop.ENTRY_HOLD)
    return np.concatenate(([-3 * PS] * loop.FIRST_WIN, e))


def test_loop_runs_the_step_and_entry_runs_from_the_settled_error(monkeypatch, tmp_path, capsys):
    """Both presets aim at the settled error + 50 ps; each kept try is resumed as its run. The
    step run's first injected cycle is the step (applied +50 ps, the null less the settled
    error -5.6 ps), falling at beta 0.15; the entry run from its first window at +55 ps: 8 edges
    in every cycle, the largest error of its 64 cycles the first, 55 ps, none lost, settled at
    its end."""
    status, fig, out, targets, resumed = _entry_bench(monkeypatch, tmp_path, capsys,
                                                      _settling_from)
    assert sorted(targets) == [("entry", pytest.approx(55 * PS, rel=1e-12)),
                               ("step", pytest.approx(55 * PS, rel=1e-12))]
    assert sorted(resumed) == [(tmp_path / "entry" / "try0", "entry", loop.ENTRY_CYC),
                               (tmp_path / "step" / "try0", "step", loop.TR_CYC)]
    assert fig["preset_runs"] == [6]
    assert fig["step_applied_ps"] == pytest.approx([50.0], abs=1e-3)
    assert fig["pd_null_less_settled_ps"] == pytest.approx([-5.6], abs=1e-3)
    assert fig["step_first_error_ps"] == pytest.approx([55.0], abs=1e-3)
    assert fig["entry_error_max_ps"] == pytest.approx([55.0], abs=1e-3)
    assert fig["entry_cycles"] == [loop.ENTRY_HOLD] and fig["entry_lost_cycles"] == [0]
    assert fig["edges_per_ref"] == [8, 8]
    assert abs(fig["entry_drift_last10_ps"][0]) < 0.01
    assert fig["settle_error_ps"] == pytest.approx([5.0], abs=1e-3)
    assert fig["model_error_pct"][0] >= 0 and fig["beta"] == pytest.approx([0.15], abs=1e-3)
    assert status == 0, out


def test_loop_runs_flags_an_entry_that_runs_away(monkeypatch, tmp_path, capsys):
    """An entry run that holds its first 30 windows and then runs away (+20 ps a cycle from the
    settled error, one cycle at 450 ps): the largest error of the 64 is the runaway's, 685 ps,
    its drift over the last ten 200 ps, no cycle lost (each has an edge within half a period);
    the output is then no whole multiple of the reference, so the spur's measurement fails the
    bench (MeasureError), those figures out."""
    def runaway(target, e_ss, beta):
        e = _settling_from(target, e_ss, beta)
        k = loop.FIRST_WIN + 30
        e[k:] = e_ss + 20 * PS * np.arange(1, e.size - k + 1)
        e[-5] = 450 * PS
        return e
    with pytest.raises(MeasureError):
        _entry_bench(monkeypatch, tmp_path, capsys, runaway)
    out = capsys.readouterr().out
    assert "entry_error_max_ps = 685.000" in out
    assert "entry_drift_last10_ps = 200.0000" in out
    assert "entry_lost_cycles = 0\n" in out


def test_loop_runs_counts_a_missing_edge_before_it_fails(monkeypatch, tmp_path, capsys):
    """A ring edge missing in the entry run's 40th cycle: the fewest edges in a cycle reads 7 and
    the largest error is printed; then the offset's count of 8 periods a cycle fails the bench
    (MeasureError), the entry's figures already out."""
    with pytest.raises(MeasureError):
        _entry_bench(monkeypatch, tmp_path, capsys, _settling_from, drop=(40, 3))
    out = capsys.readouterr().out
    assert "edges_per_ref = 7\nedges_per_ref = 8\n" in out
    assert "entry_error_max_ps = 55.000" in out


def test_window_params_runs_640_mhz_first_and_hands_it_on(monkeypatch, tmp_path):
    """The window's runs: 640 MHz first, FIRST called with its window alone before the 400 and
    800 MHz runs, the figures returned in the references' order (400, 640, 800 MHz), each run's
    own; without FIRST the same figures."""
    seen = []
    fracs = {50e6: (0.30, 0.27), 80e6: (0.31, 0.29), 100e6: (0.35, 0.21)}

    def fake_window(env, band, v, folder, f_ref, cycles, tail, pipe):
        seen.append(("run", f_ref))
        return (f_ref, None, None, None, None, {"f": f_ref})

    def fake_figures(env, f_ref, ref, fbk, lin, win, t_out, wb):
        o, c = fracs[f_ref]
        return o, c, 1e-12 * f_ref / 80e6

    class FakePipe:
        def __init__(self, *a, **k):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *a):
            return False

    monkeypatch.setattr(bl, "window_in_ring", fake_window)
    monkeypatch.setattr(bl, "window_figures", fake_figures)
    monkeypatch.setattr(bl, "search", lambda fn, taps, f: (int(f // 100e6), 32, f))
    monkeypatch.setattr(bl, "vctl_at", lambda fn, band, p, lo, hi: 0.8)
    monkeypatch.setattr(bl, "DeckPipe", FakePipe)
    env = {"SIGNOFF_VDD": "1.8"}
    first = lambda w: seen.append(("first", w))                           # noqa: E731
    window, inject, _, records = bl.window_params(env, tmp_path, None, [0.4] * 64, [0.4, 1.3],
                                                  first=first)
    assert [s[0] for s in seen] == ["run", "first", "run", "run"]
    assert seen[0] == ("run", 80e6) and [s[1] for s in seen[2:]] == [50e6, 100e6]
    assert seen[1][1] == {"freq_hz": [640e6], "open_frac": [0.31], "close_frac": [0.29]}
    assert window == {"freq_hz": [400e6, 640e6, 800e6], "open_frac": [0.30, 0.31, 0.35],
                      "close_frac": [0.27, 0.29, 0.21]}
    assert inject["path_s"] == pytest.approx(1e-12)
    assert sorted(records) == [50e6, 80e6, 100e6]
    seen.clear()
    again = bl.window_params(env, tmp_path, None, [0.4] * 64, [0.4, 1.3])
    assert again[0] == window and [s[0] for s in seen] == ["run", "run", "run"]

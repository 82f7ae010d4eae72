"""Known-answer tests of the supply bench's time-error measurement (benches/measure.py's
time_error) and of its span and deck (benches/supply.py): a sine phase modulation of known
amplitude reads back its peak to peak at every phase, a frequency offset is removed by the fit,
one late or early edge in either order reads as itself, and missing or garbled input raises."""
from pathlib import Path

import numpy as np
import pytest

from benches import measure as ms
from benches import supply
from benches.measure import MeasureError
from benches import spice
from benches.spice import SimError

T_OUT = 1 / 640e6
T_REF = 8 * T_OUT
PS = 1e-12
L = 640                     # output periods in one 1 MHz ripple period
ROOT = Path(__file__).resolve().parent.parent


def grid(period=T_OUT, n=L, t0=3.1e-7):
    return t0 + np.arange(n + 1) * period


def sine_pm(amp, phase, periods=1, n=L, period=T_OUT):
    """Phase modulation of AMP (s) at PERIODS cycles over N output periods."""
    k = np.arange(n + 1)
    return amp * np.sin(2 * np.pi * periods * k / n + phase)


# ---- time_error: known answers ----------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 0.7, np.pi / 2, 2.0, np.pi])
def test_sine_modulation_reads_its_peak_to_peak_at_any_phase(phase):
    amp = 20 * PS
    te = ms.time_error(grid() + sine_pm(amp, phase), T_OUT)
    # 640 samples a modulation period: the sampled peak is within 1.2e-5 of the sine's
    assert te.pp == pytest.approx(2 * amp, abs=0.002 * PS)
    assert te.period == pytest.approx(T_OUT, rel=1e-12)
    assert te.tie == pytest.approx(sine_pm(amp, phase) - np.mean(sine_pm(amp, phase)), abs=1e-18)


def test_least_squares_line_would_tilt_with_one_sine_period():
    # the reason the grid's period is the span's mean: a least-squares line through one period of
    # a sine tilts with it (at phase pi / 3 the residual reads 1.137 of the sine's peak to peak)
    amp = 20 * PS
    t = grid() + sine_pm(amp, np.pi / 3)
    k = np.arange(t.size)
    fit = np.polyval(np.polyfit(k, t - t[0], 1), k)
    lsq_pp = np.ptp(t - t[0] - fit)
    assert lsq_pp == pytest.approx(1.137 * 2 * amp, rel=0.002)
    assert ms.time_error(t, T_OUT).pp == pytest.approx(2 * amp, abs=0.002 * PS)


@pytest.mark.parametrize("f_out", [641e6, 639e6])
def test_constant_frequency_offset_is_removed(f_out):
    period = 1 / f_out                                    # 0.16 % off the nominal, both ways
    clean = ms.time_error(grid(period), T_OUT)
    assert clean.pp < 1e-6 * PS
    assert clean.period == pytest.approx(period, rel=1e-12)
    amp = 15 * PS
    te = ms.time_error(grid(period) + sine_pm(amp, 1.1, periods=2), T_OUT)
    assert te.pp == pytest.approx(2 * amp, abs=0.002 * PS)


def test_phase_gives_zero_mean():
    t = grid() + sine_pm(10 * PS, 0.3) + 7 * PS
    te = ms.time_error(t, T_OUT)
    assert abs(np.mean(te.tie)) < 1e-21
    assert te.t0 == pytest.approx(grid()[0] + 7 * PS + np.mean(sine_pm(10 * PS, 0.3)), abs=1e-18)


@pytest.mark.parametrize("late, early", [(9 * PS, 4 * PS), (4 * PS, 9 * PS)])
@pytest.mark.parametrize("order", [(100, 300), (300, 100)])
def test_one_late_and_one_early_edge_in_both_orders(late, early, order):
    t = grid()
    t[order[0]] += late
    t[order[1]] -= early
    te = ms.time_error(t, T_OUT)
    assert te.pp == pytest.approx(late + early, abs=1e-18)
    assert te.tie[order[0]] > 0 > te.tie[order[1]]        # a late edge reads positive
    assert np.argmax(te.tie) == order[0] and np.argmin(te.tie) == order[1]


# ---- time_error: bad input --------------------------------------------------------------------

def _missing_edge():
    return np.delete(grid(), 200)


def _extra_edge():
    t = grid()
    return np.sort(np.append(t, t[200] + 0.3 * T_OUT))


@pytest.mark.parametrize("t_edges", [
    None, [], [1e-9, 2e-9],                                # missing, empty, too short
    "not edges",                                           # garbled
    np.array([0.0, T_OUT, np.nan, 3 * T_OUT]),             # NaN
    np.array([0.0, 2 * T_OUT, T_OUT, 3 * T_OUT]),          # not increasing
    np.array([[0.0, T_OUT], [2 * T_OUT, 3 * T_OUT]]),      # two-dimensional
    _missing_edge(), _extra_edge(),                        # an edge missing or extra
])
def test_bad_edges_raise(t_edges):
    with pytest.raises(MeasureError):
        ms.time_error(t_edges, T_OUT)


@pytest.mark.parametrize("period", [None, 0.0, -T_OUT, np.nan, "x"])
def test_bad_nominal_period_raises(period):
    with pytest.raises(MeasureError):
        ms.time_error(grid(), period)


# ---- the bench's span --------------------------------------------------------------------------

def _loop_edges(n_ref=30, e=-1 * PS, delay=60 * PS):
    """A locked loop's reference edges and clkout edges: 8 a reference cycle, the first DELAY
    after the reference edge plus E."""
    t_ref = 2e-9 + np.arange(n_ref) * 8 * T_OUT
    t_out = (t_ref[:, None] + delay + e + np.arange(8)[None, :] * T_OUT).ravel()
    return t_ref, t_out


def test_span_takes_whole_reference_cycles_from_the_lead():
    t_ref, t_out = _loop_edges()
    edges, counts = supply.span_edges(t_out, t_ref, lead=5, span=20)
    assert edges.size == 8 * 20 + 1
    assert edges[0] == pytest.approx(t_ref[5] + 59 * PS + T_OUT, abs=1e-18)   # first after T/2
    assert edges[-1] - edges[0] == pytest.approx(20 * 8 * T_OUT, rel=1e-12)
    assert list(counts) == [8] * 20


def test_span_counts_a_lost_edge_and_a_short_record():
    t_ref, t_out = _loop_edges()
    _, counts = supply.span_edges(np.delete(t_out, 8 * 10 + 3), t_ref, lead=5, span=20)
    assert counts.min() == 7 and counts.max() == 8
    with pytest.raises(MeasureError):
        supply.span_edges(t_out[:8 * 24], t_ref, lead=5, span=20)
    with pytest.raises(MeasureError):
        supply.span_edges(t_out, t_ref[:20], lead=5, span=20)


# ---- the bench's deck ----------------------------------------------------------------------------

@pytest.fixture
def env(tmp_path):
    cells = [p for p in sorted((ROOT / "spice").glob("tv_*.spice")) if p.name != "tv_mdll.spice"]
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(p.read_text() for p in cells))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


def test_deck_puts_the_ripple_on_vdd_only(env):
    deck = supply.supply_deck(env, 11, 0.87, 3, 0.02)
    assert "Vdd vdd 0 sin({vdd} 20m 1meg 0 0 0)" in deck
    assert "Vdd vdd 0 {vdd}\n" not in deck
    assert "Vser vser 0 {vdd}" in deck                    # the serializer's supply stays clean
    assert "pulse(0 {vdd}" in deck                        # and the reference's pad source
    assert supply.SAVE in deck and supply.KEEP in deck
    assert ".options klu" in spice.with_solver(deck)      # the runner's solver for it
    late = supply.supply_deck(env, 11, 0.87, 3, 0.02, phase_deg=180)
    assert "Vdd vdd 0 sin({vdd} 20m 1meg 0 0 180)" in late
    quiet = supply.supply_deck(env, 11, 0.87, 3, 0.0)
    assert "Vdd vdd 0 {vdd}\n" in quiet and "sin(" not in quiet


def test_the_ripple_runs_take_the_default_reltol_and_the_loop_bench_keeps_its_own(env):
    deck = supply.supply_deck(env, 11, 0.87, 3, 0.02)
    assert "\n.options method=trap\n" in deck and "reltol" not in deck
    loop_deck = supply.loop.loop_deck(env, 11, 0.87, 40e-9)
    assert "\n.options method=trap reltol=1e-4\n" in loop_deck


def _pm_edges(t0, n_edges, amp, phase=0.0):
    """Output edges of a loop in lock with a sine phase modulation of AMP at RIPPLE_HZ: edge k at
    t0 + k T_OUT + AMP sin(2 pi f (t0 + k T_OUT) + PHASE)."""
    t = t0 + np.arange(n_edges) * T_OUT
    return t + amp * np.sin(2 * np.pi * supply.RIPPLE_HZ * t + phase)


def test_two_halves_join_into_the_one_run_span():
    """A 1 MHz phase modulation of 100 ps amplitude over one ripple period (640 output periods):
    the one run's edges give pp 200 ps; cut in two at the half period, the second half taken from
    a run whose ripple starts 180 degrees on (its time 40 reference periods behind), the joined
    edges are the one run's exactly, and so is the figure."""
    t0 = 2e-9 + 20 * T_REF + T_OUT / 2
    one = _pm_edges(t0, 8 * 80 + 1, 100 * PS)
    first = one[:8 * 40 + 1]
    second = _pm_edges(t0, 8 * 40 + 1, 100 * PS, phase=np.pi)     # the 180-degree run's time
    joined = supply.joined_edges([first, second], 40)
    np.testing.assert_allclose(joined, one, rtol=0, atol=1e-18)
    assert ms.time_error(joined, T_OUT).pp == pytest.approx(200 * PS, rel=1e-3)
    # the halves in the wrong order move the second by the wrong 40 reference periods
    assert np.abs(supply.joined_edges([second, first], 40) - one).max() > 50 * PS


def test_a_half_with_an_edge_missing_at_the_seam_fails():
    t0 = 2e-9 + 20 * T_REF + T_OUT / 2
    first = _pm_edges(t0, 8 * 40 + 1, 0.0)
    second = _pm_edges(t0, 8 * 40 + 1, 0.0)
    with pytest.raises(MeasureError):
        supply.joined_edges([first, second[1:]], 40)
    assert supply.joined_edges([first, second], 40).size == 8 * 80 + 1


def test_swap_fails_on_a_changed_deck():
    with pytest.raises(SimError):
        supply.swap("Vdd vdd 0 1.8\n", supply.VDD_FROM, "x\n")
    with pytest.raises(SimError):
        supply.swap(supply.VDD_FROM * 2, supply.VDD_FROM, "x\n")


def test_the_seam_reads_the_same_edge_from_both_runs_in_either_sign():
    """The first run's last edge and the second run's first edge, moved 40 reference periods on,
    are one edge of the one run: 0 when they agree; the second run 3 ps late reads -3 ps, 2 ps
    early +2 ps."""
    t0 = 2e-9 + 20 * T_REF + T_OUT / 2
    first = _pm_edges(t0, 8 * 40 + 1, 100 * PS)
    second = _pm_edges(t0, 8 * 40 + 1, 100 * PS, phase=np.pi)
    assert supply.seam_errors([first, second], 40) == [pytest.approx(0.0, abs=1e-18)]
    assert supply.seam_errors([first, second + 3 * PS], 40)[0] == pytest.approx(-3 * PS, abs=1e-18)
    assert supply.seam_errors([first, second - 2 * PS], 40)[0] == pytest.approx(2 * PS, abs=1e-18)


def test_vctl_seams_read_each_join_and_the_wrap_in_their_signs():
    """Two parts: the second starts 0.4 mV over the first's end (its lead-in residue), the first
    starts 1.5 mV under the second's end one ripple period on (the first's residue)."""
    joins, wrap = supply.vctl_seams([0.8635, 0.8704], [0.8700, 0.8650])
    assert joins == [pytest.approx(0.4e-3, abs=1e-12)]
    assert wrap == pytest.approx(-1.5e-3, abs=1e-12)
    joins, wrap = supply.vctl_seams([0.86, 0.87, 0.88], [0.865, 0.875, 0.86])
    assert joins == [pytest.approx(0.005, abs=1e-12), pytest.approx(0.005, abs=1e-12)]
    assert wrap == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("starts, ends", [
    ([0.86], [0.86]),                      # one part: no join
    ([0.86, 0.87], [0.86]),                # a part's end missing
    ([0.86, float("nan")], [0.86, 0.87]),  # garbled
])
def test_vctl_seams_bad_input_raises(starts, ends):
    with pytest.raises(MeasureError):
        supply.vctl_seams(starts, ends)


def test_onset_phases_are_whole_reference_cycles_and_half_a_period_apart():
    assert supply.onset_phases(5, 2, 80) == [pytest.approx(22.5), pytest.approx(202.5)]
    assert supply.onset_phases(0, 2, 80) == [0.0, 180.0]
    ph = supply.onset_phases()
    cyc = ph[0] * supply.SPAN_CYC / 360.0
    assert cyc == pytest.approx(round(cyc), abs=1e-12)       # the same reference-ripple phases
    assert ph[1] - ph[0] == pytest.approx(180.0)


def test_lead_in_settled_holds_each_join_and_the_wrap_to_the_20_cycle_residue():
    b = supply.LEAD_RESIDUE_V
    assert b == pytest.approx(0.505e-3)
    # the run of dacc1c7 (0.446 and 0.162 mV) holds; a residue in either sign past the bound fails
    assert supply.lead_in_settled([0.446e-3], 0.162e-3) == []
    assert [n for n, _ in supply.lead_in_settled([0.6e-3], 0.1e-3)] == ["seam_vctl_mv 1"]
    assert [n for n, _ in supply.lead_in_settled([0.1e-3], -0.6e-3)] == ["wrap_vctl_mv"]
    assert len(supply.lead_in_settled([-0.51e-3, 0.2e-3], 0.51e-3)) == 2
    # a twice-too-large residue (the 20-cycle run's seam doubled) fails, and so does a NaN
    assert supply.lead_in_settled([2 * 0.505e-3], 0.0) != []
    assert supply.lead_in_settled([float("nan")], 0.0) != []

"""Known-answer tests of the edge-by-edge model (model/tervane_model). Each answer is worked by
hand in the docstring, tight enough to catch a factor of 2 or a swapped sign; worst-pickers see
unequal values in both orders; bad parameters must fail with a clear error."""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

import tervane_model as tm
from tervane_model import Params, ParamsError, Mdll, track
from tervane_model.jitter import JitterError, one_over_f, ring_period_noise, spectrum

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "params_example_tt.json"
PS = 1e-12
F_REF = 80e6
T_REF = 1 / F_REF


def approx(x, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any two
    times in seconds below a picosecond."""
    return pytest.approx(x, rel=rel, abs=abs)


def example_dict():
    return json.loads(EXAMPLE.read_text())


def linear(kt=-0.79e-9, g=86e-6, cap=4.05e-12, null=0.0, path=0.0, leak=0.0, t04=None,
           noise=None):
    """A hand-made parameter set whose ring is linear in vctl: T = T(0.4) + kt (v - 0.4) in every
    band (band b shifted by 1 % a band), so Kt = kt exactly (PCHIP is exact on a line). With
    the default T(0.4), band 8 is 640 MHz (1.5625 ns) at 0.8 V."""
    d = example_dict()
    vs = [0.4 + 0.1 * i for i in range(10)]
    base = 1.5625e-9 - kt * 0.4 if t04 is None else t04
    d["ring"] = {"vctl_v": vs,
                 "period_s": [[base + kt * (v - 0.4) + 15.625e-12 * (8 - b) for v in vs]
                              for b in range(16)]}
    d["pump"] = {"gain_a": g, "null_s": null, "icp_a": 100e-6, "leak_a": leak}
    d["cap_f"] = cap
    d["inject"]["path_s"] = path
    if noise is not None:
        d["noise"] = noise
    return Params.from_json(d)


# ---- parameters file --------------------------------------------------------------------------

def test_params_reads_the_example_and_round_trips(tmp_path):
    """The example file: N 8, C 4.05 pF, 64 taps from 0.4 to 1.3 V, 16 bands of 10 points; written
    and read back it is the same."""
    p = Params.from_json(EXAMPLE)
    assert p.n == 8 and p.cap == 4.05e-12 and p.ring_period.shape == (16, 10)
    assert len(p.ladder_v) == 64 and p.ladder_v[0] == 0.4 and p.ladder_v[-1] == 1.3
    assert p.window_fracs(640e6) == (0.35, 0.28)
    assert (p.bias_startup, p.pump_startup) == (0.85e-6, 1.8e-6)
    out = tmp_path / "p.json"
    p.to_json(out)
    q = Params.from_json(out)
    assert q.to_dict() == p.to_dict()


def test_params_missing_file_fails():
    with pytest.raises(ParamsError, match="not found"):
        Params.from_json(CASES / "no_such_params.json")


def test_params_garbled_file_fails():
    """tests/cases/params_garbled.json is the example cut off after 600 characters."""
    with pytest.raises(ParamsError, match="not JSON"):
        Params.from_json(CASES / "params_garbled.json")


@pytest.mark.parametrize("edit, key", [
    (lambda d: d.pop("cap_f"), "cap_f"),
    (lambda d: d["pump"].pop("null_s"), "pump.null_s"),
    (lambda d: d["ring"]["period_s"].pop(), "16 bands"),
    (lambda d: d["ring"]["period_s"][3].pop(), r"ring.period_s\[3\]"),
    (lambda d: d["ring"]["vctl_v"].reverse(), "ascending"),
    (lambda d: d["ladder"]["v_tap_v"].pop(), "64 expected"),
    (lambda d: d["pump"].update(gain_a="86u"), "pump.gain_a"),
    (lambda d: d["pump"].update(gain_a=float("nan")), "finite"),
    (lambda d: d["ring"]["period_s"][0].__setitem__(2, -1e-9), "must be >"),
    (lambda d: d["window"].update(open_frac=[0.35, 0.6, 0.35]), "below 0.5"),
    (lambda d: d.update(cap=4e-12), "unknown key"),
    (lambda d: d["noise"].pop("pump_on_s"), "noise.pump_on_s"),
    (lambda d: d.update(n=8.0), "'n'"),
    (lambda d: d["bias"].pop("pump_startup_s"), r"bias.pump_startup_s' missing"),
    (lambda d: d["bias"].update(pump_startup_s=-1e-6), "bias.pump_startup_s' = -1e-06 must be >= 0"),
    (lambda d: d["bias"].update(pump_startup_s="1.8u"), "bias.pump_startup_s' must be a number"),
    (lambda d: d["bias"].update(pump_start_s=1.8e-6), "unknown key"),
])
def test_params_garbled_content_fails(edit, key):
    d = example_dict()
    edit(d)
    with pytest.raises(ParamsError, match=key):
        Params.from_json(d)


# ---- ring and loop gain -------------------------------------------------------------------------

def test_ring_table_interpolates_and_gives_a_negative_line_gain():
    """On a line T = T(0.4) + Kt (v - 0.4) with Kt = -0.79 ns/V, band 8 (1.5625 ns at 0.8 V):
    T(0.8) = 1.5625 ns, T(0.85) = 1.5625 - 0.0395 = 1.5230 ns, Kt = -0.79 ns/V; outside the table
    the period holds at the end value (Kt = 0)."""
    p = linear()
    assert tm.ring_period(p, 8, 0.8) == approx(1.5625e-9, rel=1e-12)
    assert tm.ring_period(p, 8, 0.85) == approx(1.5230e-9, rel=1e-12)
    assert tm.line_gain(p, 8, 0.85) == approx(-0.79e-9, rel=1e-9)
    assert tm.ring_period(p, 8, 1.6) == tm.ring_period(p, 8, 1.3)
    assert tm.line_gain(p, 8, 1.6) == 0.0
    ex = Params.from_json(EXAMPLE)
    assert tm.ring_period(ex, 11, 0.9) == approx(1.637e-9, rel=1e-12)   # a table point
    assert all(tm.line_gain(ex, b, v) < 0 for b in (0, 8, 15) for v in (0.45, 0.8, 1.25))


def test_loop_gain_and_bandwidth_known_answer():
    """beta = N G |Kt| / C = 8 x 86 uA x 0.79 ns/V / 4.05 pF = 5.4352e-13 / 4.05e-12 = 0.13420;
    f_bw = beta f_ref / (2 pi) = 0.13420 x 80 MHz / 6.2832 = 1.7087 MHz."""
    p = linear()
    beta = tm.loop_gain(p, 8, 0.8)
    assert beta == approx(0.13420, rel=1e-4)
    assert tm.bandwidth_hz(beta, 80e6) == approx(1.7087e6, rel=1e-4)


def test_loop_gain_is_negative_with_a_wrong_sense():
    """A ring that slows with vctl (Kt = +0.79 ns/V) gives beta = -0.13420."""
    p = linear(kt=+0.79e-9, t04=1.5625e-9 - 0.79e-9 * 0.4)
    assert tm.loop_gain(p, 8, 0.8) == approx(-0.13420, rel=1e-4)


@pytest.mark.parametrize("steep_band", [3, 12])
def test_beta_range_picks_the_extremes_in_either_order(steep_band):
    """Two slopes: every band Kt = -0.79 ns/V except one at -1.58 ns/V (beta 0.2684 against
    0.1342), placed below and above the others: beta_min 0.1342, beta_max 0.2684 at that band."""
    d = linear().to_dict()
    vs = d["ring"]["vctl_v"]
    t = 1.5625e-9 + 1.58e-9 * 0.4
    d["ring"]["period_s"][steep_band] = [t - 1.58e-9 * (v - 0.4) * 1.0 for v in vs]
    p = Params.from_json(d)
    bmin, bmax, wmin, wmax = tm.beta_range(p, 400e6, 800e6)
    assert bmin == approx(0.13420, rel=1e-3)
    assert bmax == approx(0.26840, rel=1e-3)
    assert wmax[0] == steep_band and wmin[0] != steep_band


# ---- the sampled loop -------------------------------------------------------------------------

def test_track_decays_as_one_minus_beta_to_the_k():
    """Linear ring, null 0, path 0: from the preset (ring 50 ps late), e[k] = 50 ps (1 - beta)^k
    with beta = 0.13420: e[10] = 50 x 0.86580^10 = 11.84 ps."""
    p = linear()
    v0 = tm.vctl_for_error(p, 8, F_REF, 50 * PS)
    e, v = track(p, 8, v0, 50 * PS, 40, F_REF)
    beta = tm.loop_gain(p, 8, 0.8)
    np.testing.assert_allclose(e, 50 * PS * (1 - beta) ** np.arange(40), rtol=1e-6, atol=1e-18)
    assert e[10] == approx(11.84 * PS, rel=1e-3)


def test_track_decay_on_the_curved_example_matches_beta_within_a_few_percent():
    """Example table, band 11 at 80 MHz: the decay ratio of (e - e0) over cycles 5..30 gives the
    measured beta, within 3 % of N G |Kt| / C at the lock voltage (0.130)."""
    p = Params.from_json(EXAMPLE)
    v0 = tm.vctl_for_error(p, 11, F_REF, 50 * PS)
    e, _ = track(p, 11, v0, 50 * PS, 120, F_REF)
    x = e - p.pump_null
    measured = 1 - (x[30] / x[5]) ** (1 / 25)
    beta = tm.loop_gain(p, 11, tm.lock_vctl(p, 11, F_REF))
    assert beta == approx(0.130, abs=0.002)
    assert measured == approx(beta, rel=0.03)
    assert e[-1] == approx(p.pump_null, abs=0.01 * PS)      # settles on the pump's null


# ---- the PFD and pump's charge table ----------------------------------------------------------------

def with_table(p, errors_ps, charges_fc):
    """P with the pump's charge table ERRORS_PS (ps) / CHARGES_FC (fC), gain and null left to it."""
    d = p.to_dict()
    d["pump"] = {"table_error_s": [x * PS for x in errors_ps],
                 "table_charge_c": [q * 1e-15 for q in charges_fc],
                 "icp_a": d["pump"]["icp_a"], "leak_a": d["pump"]["leak_a"]}
    return Params.from_json(d)


def test_charge_table_interpolates_inside_and_keeps_the_end_slopes_outside():
    """Q at -80, -40, 0, +40, +80 ps: -8, -4.4, -0.4, +3.6, +8 fC (DN 90 uA, then 100, 100,
    110 uA a segment). Inside: Q(-60 ps) = -6.2 fC, Q(+60) = +5.8; outside on the end slopes:
    Q(-100) = -8 - 20 x 0.09 = -9.8 fC, Q(+100) = 8 + 20 x 0.11 = +10.2 fC. The null lies in
    (0, 40): 0.4 / 0.1 = +4 ps, the gain there 100 uA."""
    t = tm.ChargeTable(np.array([-80, -40, 0, 40, 80]) * PS,
                       np.array([-8.0, -4.4, -0.4, 3.6, 8.0]) * 1e-15)
    for e_ps, q_fc in ((-60, -6.2), (60, 5.8), (-100, -9.8), (100, 10.2), (-40, -4.4)):
        assert t.charge(e_ps * PS) == approx(q_fc * 1e-15, rel=1e-9), e_ps
    assert t.null == approx(4 * PS, rel=1e-9)
    assert t.gain == approx(100e-6, rel=1e-9)


def test_charge_table_null_outside_or_on_a_point():
    """All charges above zero (-2, +6 fC at 0, +80 ps): the null on the DN end's line, -20 ps;
    all below (-10, -2 fC): on the UP end's, +100 ps. On a table point between 80 and 120 uA
    segments: the null there, the gain their mean, 100 uA."""
    t = tm.ChargeTable([0.0, 80 * PS], [2e-15, 10e-15])
    assert t.null == approx(-20 * PS, rel=1e-9) and t.gain == approx(100e-6, rel=1e-9)
    t = tm.ChargeTable([0.0, 80 * PS], [-10e-15, -2e-15])
    assert t.null == approx(100 * PS, rel=1e-9)
    t = tm.ChargeTable([-10 * PS, 0.0, 10 * PS], [-0.8e-15, 0.0, 1.2e-15])
    assert t.null == 0.0 and t.gain == approx(100e-6, rel=1e-9)


def test_params_with_a_table_derive_gain_and_null_and_round_trip(tmp_path):
    """The table's gain and null become the file's; written and read back the table is the same;
    gain_a and null_s given beside it must agree with it."""
    p = with_table(linear(), [-80, 0, 80], [-8.0, -0.4, 8.4])
    assert p.pump_null == approx(80 * PS * 0.4 / 8.8, rel=1e-9)       # +3.636 ps
    assert p.pump_gain == approx(8.8e-15 / (80 * PS), rel=1e-9)        # 110 uA
    assert p.pump_charge(-40 * PS) == approx(-4.2e-15, rel=1e-9)
    p.to_json(tmp_path / "p.json")
    q = Params.from_json(tmp_path / "p.json")
    assert list(q.pump_table.q) == list(p.pump_table.q) and q.pump_null == p.pump_null
    d = p.to_dict()
    d["pump"]["gain_a"] *= 2
    with pytest.raises(ParamsError, match="gain_a"):
        Params.from_json(d)
    d = p.to_dict()
    d["pump"]["null_s"] = -d["pump"]["null_s"]
    with pytest.raises(ParamsError, match="null_s"):
        Params.from_json(d)


@pytest.mark.parametrize("edit, key", [
    (lambda s: s.pop("table_charge_c"), "table_error_s"),
    (lambda s: s.update(table_charge_c=[1e-15, -1e-15, 2e-15]), "rise"),
    (lambda s: s.update(table_charge_c=[1e-15, 2e-15]), "table_charge_c"),
    (lambda s: s.update(table_error_s=[0.0, -1e-11, 1e-11]), "ascending"),
    (lambda s: s.update(table_charge_c=[1e-15, "2f", 3e-15]), "table_charge_c"),
])
def test_params_garbled_charge_table_fails(edit, key):
    d = with_table(linear(), [-80, 0, 80], [-8.0, -0.4, 8.4]).to_dict()
    edit(d["pump"])
    with pytest.raises(ParamsError, match=key):
        Params.from_json(d)


def test_track_on_a_table_takes_each_side_its_own_gain():
    """Linear ring (beta 0.13420 at 86 uA), the table's null at 0 between a DN side of 43 uA and
    an UP side of 86 uA: from +50 ps e[10] = 50 x 0.86580^10 = 11.84 ps; from -50 ps the DN side
    at half the gain, e[10] = -50 x 0.93290^10 = -24.97 ps. The file's gain is the two sides'
    mean at the null, 64.5 uA."""
    p = with_table(linear(), [-80, 0, 80], [-80 * 0.043, 0.0, 80 * 0.086])
    assert p.pump_gain == approx(64.5e-6, rel=1e-9) and p.pump_null == 0.0
    for e0, e10 in ((50, 11.84), (-50, -24.97)):
        v0 = tm.vctl_for_error(p, 8, F_REF, e0 * PS)
        e, _ = track(p, 8, v0, e0 * PS, 11, F_REF)
        assert e[10] == approx(e10 * PS, rel=1e-3), e0
        m = Mdll(p, F_REF)
        m.preset_track(8, v0, e0 * PS)
        m.advance_to(12 * T_REF)
        got = np.array([x[1] for x in m.errors[:11]])
        np.testing.assert_allclose(got, e, rtol=0, atol=1e-15)


def track_dict(bands=(8, 10, 11, 12)):
    """The example as the loop bench writes it (scope "track"): only BANDS' rows, the window at
    640 MHz alone, no lock window, bias start-up or ladder settling."""
    d = example_dict()
    d["scope"] = "track"
    d["ring"]["period_s"] = [r if b in bands else None for b, r in enumerate(d["ring"]["period_s"])]
    d["window"] = {"freq_hz": [640e6], "open_frac": [d["window"]["open_frac"][0]],
                   "close_frac": [d["window"]["close_frac"][0]]}
    del d["lockwin"], d["bias"], d["ladder"]["tau_s"]
    return d


def test_a_track_file_tracks_as_the_full_file_on_its_bands():
    """Band 11 of the example: track() from a 50 ps preset gives the same errors on the full
    file (its window at 640 MHz kept alone) and on a track file holding bands 8, 10, 11, 12."""
    full = example_dict()
    full["window"] = track_dict()["window"]
    pf, pt = Params.from_json(full), Params.from_json(track_dict())
    assert pt.scope == "track" and pt.ring_bands == (8, 10, 11, 12)
    v0 = tm.vctl_for_error(pf, 11, F_REF, 50 * PS)
    assert tm.vctl_for_error(pt, 11, F_REF, 50 * PS) == v0
    ef, _ = track(pf, 11, v0, 50 * PS, 30, F_REF)
    et, _ = track(pt, 11, v0, 50 * PS, 30, F_REF)
    np.testing.assert_array_equal(ef, et)
    assert tm.loop_gain(pt, 11, 0.9) == tm.loop_gain(pf, 11, 0.9)


def test_a_track_file_refuses_what_it_does_not_hold(tmp_path):
    p = Params.from_json(track_dict())
    with pytest.raises(ValueError, match="band 3 is not measured"):
        tm.ring_period(p, 3, 0.9)
    with pytest.raises(ValueError, match="band 15 is not measured"):
        tm.line_gain(p, 15, 0.9)
    with pytest.raises(ParamsError, match="full parameters file"):
        Mdll(p, F_REF)
    with pytest.raises(ParamsError, match="no lock window"):
        p.lockwin_tols(640e6)
    with pytest.raises(ValueError, match="all 16 bands"):
        tm.beta_range(p)
    out = tmp_path / "t.json"
    p.to_json(out)                                   # round trip keeps the scope and the gaps
    q = Params.from_json(out)
    assert q.to_dict() == p.to_dict() and q.ring_bands == p.ring_bands


@pytest.mark.parametrize("edit, msg", [
    (lambda d: d["ring"]["period_s"].__setitem__(3, None), "no row for band"),
    (lambda d: d.__setitem__("scope", "partial"), "'scope' must be one of"),
])
def test_a_full_file_with_a_band_left_out_or_a_strange_scope_fails(edit, msg):
    d = example_dict()
    edit(d)
    with pytest.raises(ParamsError, match=msg):
        Params.from_json(d)


@pytest.mark.parametrize("edit, msg", [
    (lambda d: d.__setitem__("bias", {"startup_s": 1e-6}), "leaves out bias"),
    (lambda d: d["ladder"].__setitem__("tau_s", 2e-8), "leaves out ladder.tau_s"),
    (lambda d: d["ring"].__setitem__("period_s", [None] * 16), "holds no band"),
    (lambda d: d.pop("window"), "'window' missing"),
])
def test_a_track_file_with_too_much_or_too_little_fails(edit, msg):
    d = track_dict()
    edit(d)
    with pytest.raises(ParamsError, match=msg):
        Params.from_json(d)


def test_settling_cycles_from_50_ps_to_1_ps():
    """beta = 0.16: ln(1/50) / ln(0.84) = -3.9120 / -0.17435 = 22.44, so 23 cycles: e[22] =
    50 x 0.84^22 = 1.080 ps, e[23] = 0.907 ps. The linear ring with C = 8 G 0.79 ns / 0.16 =
    3.3971 pF settles so in track."""
    assert tm.settle_cycles(0.16, 50 * PS, 1 * PS) == 23
    p = linear(cap=8 * 86e-6 * 0.79e-9 / 0.16)
    assert tm.loop_gain(p, 8, 0.8) == approx(0.16, rel=1e-9)
    e, _ = track(p, 8, tm.vctl_for_error(p, 8, F_REF, 50 * PS), 50 * PS, 30, F_REF)
    assert e[22] == approx(1.080 * PS, rel=1e-3) and e[23] == approx(0.907 * PS, rel=1e-3)
    assert np.argmax(np.abs(e) < 1 * PS) == 23


def test_sense_slow_ring_pumps_up_and_vctl_rises():
    """A ring 50 ps late (slow) gives UP: vctl rises by G (e - e0) / C = 86 uA x 50 ps / 4.05 pF
    = 1.0617 mV at the first window, and the ring speeds up; 50 ps early gives the same down."""
    p = linear()
    for e0, sign in ((50 * PS, +1), (-50 * PS, -1)):
        v0 = tm.vctl_for_error(p, 8, F_REF, e0)
        e, v = track(p, 8, v0, e0, 3, F_REF)
        assert v[1] - v[0] == approx(sign * 1.0617e-3, rel=1e-3)
        assert abs(e[1]) < abs(e[0]) and np.sign(e[1]) == sign


# ---- window and injection ----------------------------------------------------------------------

T0 = T_REF / 8


@pytest.mark.parametrize("e0_frac, e_pd_frac, e1_frac, what", [
    (0.20, 0.20, 0.0, "inside: reset"),
    (0.45, 0.35, 0.10, "early: injected at the opening, 0.35 T"),
    (-0.40, -0.28, -0.12, "late: the line's edge at the close, 0.28 T"),
])
def test_window_clipping_in_track_and_in_the_event_model(e0_frac, e_pd_frac, e1_frac, what):
    """Linear ring at 640 MHz exactly (path d = 2 ps, so the ring runs at (T_ref - d) / 8), pump
    off (G tiny), window 0.35 T before and 0.28 T after the ring's own edge. Own edge e0 after the
    reference: inside, the PFD sees e0 and the next error is 0; early by 0.45 T, the reference is
    high at the opening: the PFD sees 0.35 T and the next error is 0.45 - 0.35 = 0.10 T; late by
    0.40 T, the close (0.28 T) comes first: the PFD sees -0.28 T, the line's edge leaves at the
    close with no path d, next error -0.12 T - d."""
    d = 2 * PS
    p = linear(g=1e-15, path=d, t04=(T_REF - d) / 8 + 0.79e-9 * 0.4)
    v = 0.8
    T = tm.ring_period(p, 8, v)
    assert T == approx((T_REF - d) / 8, rel=1e-12)
    e, _ = track(p, 8, v, e0_frac * T, 2, F_REF)
    late_path = -d if e0_frac < -0.28 else 0.0
    assert e[0] == approx(e_pd_frac * T, abs=1e-16), what
    assert e[1] == approx(e1_frac * T + late_path, abs=1e-15), what
    m = Mdll(p, F_REF)
    m.preset_track(8, v, e0_frac * T)
    m.advance_to(3 * T_REF)
    got = [x[1] for x in m.errors]
    assert got[0] == approx(e[0], abs=1e-16) and got[1] == approx(e[1], abs=1e-15)


def test_event_model_matches_track_in_lock_acquisition():
    """Example table, band 11, from 50 ps late: the event model's errors equal track's (same rules,
    vctl held between windows) to 1e-15 s over 60 windows."""
    p = Params.from_json(EXAMPLE)
    v0 = tm.vctl_for_error(p, 11, F_REF, 50 * PS)
    e, _ = track(p, 11, v0, 50 * PS, 60, F_REF)
    m = Mdll(p, F_REF)
    m.preset_track(11, v0, 50 * PS)
    m.advance_to(61 * T_REF)
    got = np.array([x[1] for x in m.errors[:60]])
    np.testing.assert_allclose(got, e, rtol=0, atol=1e-15)


# ---- divider ---------------------------------------------------------------------------------

def test_johnson_sequence_and_recovery():
    """From 0000: 1000, 1100, 1110, 1111, 0111, 0011, 0001 (bit k = q_k: 1, 3, 7, 15, 14, 12, 8),
    back to 0000 on the 8th clock; each of the 8 other states joins the cycle within 5 clocks."""
    q, seq = 0, [0]
    for _ in range(8):
        q = tm.johnson_next(q)
        seq.append(q)
    assert seq == [0, 1, 3, 7, 15, 14, 12, 8, 0]
    for s in set(range(16)) - set(tm.JOHNSON_CYCLE):
        for _ in range(5):
            s = tm.johnson_next(s)
        assert s in tm.JOHNSON_CYCLE


def test_divider_counts_and_arms_the_window_on_state_zero():
    """In lock, q steps through the Johnson cycle once a reference period (8 changes), div = q3
    (rises on 1111, falls on 0000, one each a period), and every window's own edge comes while
    q = 0000, 0.5 T after the clock that entered it."""
    p = Params.from_json(EXAMPLE)
    m = Mdll(p, F_REF)
    v = tm.lock_vctl(p, 11, F_REF)
    m.preset_track(11, v, 0.0)
    evs = m.advance_to(20 * T_REF)
    qs = [(t, x) for t, n, x in evs if n == "q" and t > 2 * T_REF]
    vals = [x for _, x in qs]
    i = vals.index(0)
    assert vals[i:i + 9] == [0, 1, 3, 7, 15, 14, 12, 8, 0]
    per = [t for t, x in qs if x == 0]
    assert np.diff(per) == approx(T_REF, rel=1e-6)
    divs = [(t, x) for t, n, x in evs if n == "div"]
    for t, x in divs:
        q_then = [qq for tt, qq in qs if tt == t]
        if q_then:
            assert x == (1 if q_then[0] == 15 else 0)
    tq0 = [t for t, x in qs if x == 0]
    for tf, _ in m.errors[3:10]:
        before = max(t for t in tq0 if t < tf)
        assert tf - before == approx(0.5 * tm.ring_period(p, 11, m.vctl), rel=0.01)


# ---- ladder, leakage, bias -------------------------------------------------------------------

def test_ladder_settles_with_tau():
    """vc_en on tap 40 (0.4 + 0.9 x 40/63 = 0.97143 V) from 0 V, tau 20 ns: vctl(40 ns) =
    0.97143 (1 - e^-2) = 0.84000 V; vctl(200 ns) within 0.1 mV of the tap."""
    p = Params.from_json(EXAMPLE)
    m = Mdll(p, F_REF)
    m.vc_en, m.tap = 1, 40
    m.advance_to(40e-9)
    assert m.vctl == approx(0.97143 * (1 - math.exp(-2)), rel=1e-4)
    m.advance_to(200e-9)
    assert m.vctl == approx(0.97143, abs=1e-4)


@pytest.mark.parametrize("t_bias, t_cp, t_ready", [
    (1e-6, 1e-6, 2.8e-6),        # together: the pump's own start (1.8 us) is the later
    (0.0, 1e-6, 2.8e-6),         # bias running 1 us before cp_en: cp_en + 1.8 us
    (1e-6, 0.0, 1.85e-6),        # cp_en 1 us before bias_en: bias_en + 0.85 us
])
def test_leakage_discharges_vctl_until_the_pump_is_usable(t_bias, t_cp, t_ready):
    """leak 1 nA on 4.05 pF: dv/dt = -0.2469136 V/ms, so 1.0 V falls by 2.469136e-4 V a us. The
    pump is usable from max(t_bias + 0.85 us, t_cp + 1.8 us) (bias.startup_s, bias.pump_startup_s
    of the example): vctl leaks until then and holds after it (no window: injection off). Each
    order of bias_en and cp_en gives its own instant: 2.8, 2.8 and 1.85 us."""
    p = linear(leak=1e-9)
    assert (p.bias_startup, p.pump_startup) == (0.85e-6, 1.8e-6)
    m = Mdll(p, F_REF, vctl0=1.0)
    for t, ctl in sorted([(t_bias, "bias_en"), (t_cp, "cp_en")]):
        m.advance_to(t)
        setattr(m, ctl, 1)
    m.advance_to(t_ready)
    v1 = m.vctl
    assert v1 == approx(1.0 - 2.469136e-4 * t_ready / 1e-6, abs=1e-9)
    m.advance_to(4e-6)
    assert m.vctl == v1


TABLE = {"table_error_s": [-80e-12, 0.0, 80e-12], "table_charge_c": [-8e-15, 0.5e-15, 9e-15],
         "icp_a": 100e-6, "leak_a": 0.0}


@pytest.mark.parametrize("cp_break, t_ready", [
    (None, 1.8e-6),                      # cp_en raised at 0: usable 1.8 us later
    ((0.5e-6, 0.525e-6), 2.325e-6),      # low from 0.5 to 0.525 us: the start begins again
])
def test_pump_charges_only_once_cp_en_has_been_high_for_its_start(cp_break, t_ready):
    """Track from 50 ps late (band 11, 80 MHz, no leakage; the bias started long before) with
    cp_en raised at 0: every window before the pump is usable charges nothing (the error stays
    50 ps, vctl stays), from t_ready = 1.8 us after cp_en's last rise on; a break in cp_en starts
    the wait again (0.525 + 1.8 = 2.325 us). The reference rises at 6.25 ns + k 12.5 ns, so the
    charges fall 6.25 ns away from t_ready either side. The first window after it puts the
    table's charge: Q(50 ps) = 0.5 fC + 50/80 x 8.5 fC = 5.8125 fC, vctl up by 5.8125 fC /
    4.05 pF = 1.43519 mV. With cp_en low again the next four windows charge nothing."""
    d = example_dict()
    d["pump"] = dict(TABLE)
    p = Params.from_json(d).replace(**{"pump.leak_a": 0.0})
    assert p.pump_charge(50 * PS) == approx(5.8125e-15, rel=1e-9)
    v0 = tm.vctl_for_error(p, 11, F_REF, 50 * PS)
    m = Mdll(p, F_REF)
    m.preset_track(11, v0, 50 * PS)
    m.cp_en = 0
    m.cp_en = 1                          # the pump's bias from its rails now (t = 0)
    if cp_break:
        m.advance_to(cp_break[0])
        m.cp_en = 0
        m.advance_to(cp_break[1])
        m.cp_en = 1
    m.advance_to(t_ready)
    e = [x[1] for x in m.errors]
    assert len(e) == round(t_ready * F_REF) and all(abs(x - 50 * PS) < 1e-15 for x in e)
    assert m.vctl == v0
    m.advance_to(t_ready + T_REF)
    assert len(m.errors) == len(e) + 1 and m.errors[-1][1] == approx(50 * PS, abs=1e-15)
    assert m.vctl - v0 == approx(1.43519e-3, rel=1e-5)
    v1, n = m.vctl, len(m.errors)
    m.cp_en = 0                          # the pump's bias off: the next windows charge nothing
    m.advance_to(t_ready + 5 * T_REF)
    assert len(m.errors) == n + 4 and m.vctl == v1


def test_pump_acts_only_after_the_bias_start_up():
    """Track from 50 ps late with bias_en raised at the preset (cp_en high long before): windows
    before start-up (0.85 us, 68 windows at 80 MHz) charge nothing (the error stays 50 ps, vctl
    only leaks); then it converges."""
    p = Params.from_json(EXAMPLE).replace(**{"pump.leak_a": 0.0})
    v0 = tm.vctl_for_error(p, 11, F_REF, 50 * PS)
    m = Mdll(p, F_REF)
    m.preset_track(11, v0, 50 * PS)
    m._t_bias = m.t                   # bias raised now: the pump waits for its start-up
    m.advance_to(0.8e-6)
    e = [x[1] for x in m.errors]
    assert len(e) >= 60 and all(abs(x - 50 * PS) < 1e-15 for x in e)
    assert m.vctl == v0
    m.advance_to(3e-6)
    assert abs(m.errors[-1][1] - p.pump_null) < 0.1 * PS


# ---- lock window, stuck reference, align, bypass -------------------------------------------------

def _flags(evs, name):
    return [t for t, n, v in evs if n == name and v == 1]


def test_stuck_reference_high_and_low():
    """Reference stuck high: every window injects at the opening and pumps UP (early flags, vctl
    rises); stuck low: the line's edge at the close, DN (late flags, vctl falls). One flag a
    window, each a pulse of 4 ring periods."""
    p = Params.from_json(EXAMPLE)
    v = tm.lock_vctl(p, 11, F_REF)
    for mode, flag, sign in (("high", "early", +1), ("low", "late", -1)):
        m = Mdll(p, F_REF)
        m.preset_track(11, v, 0.0)
        m.advance_to(4 * T_REF)
        m.ref_mode = mode
        v_before = m.vctl
        n_win = len(m.errors)
        evs = m.advance_to(14 * T_REF)
        n_win = len(m.errors) - n_win
        assert n_win >= 9 and len(_flags(evs, flag)) == n_win
        assert not _flags(evs, "late" if flag == "early" else "early")
        ups = [t for t, n, x in evs if n == flag]
        assert ups[1] - ups[0] == approx(4 * tm.ring_period(p, 11, v), rel=0.05)
        assert np.sign(m.vctl - v_before) == sign
        assert not [1 for t, n, x in evs if n == "ref" and t > 4 * T_REF + 1e-15]


def _flag_read(p, frac):
    """The flags raised in the first window with the ring's own edge FRAC T after the
    reference's rise (band 8, 0.8 V: 640 MHz on the linear ring; G tiny, so the error is held
    by the preset alone)."""
    T = tm.ring_period(p, 8, 0.8)
    m = Mdll(p, F_REF)
    m.preset_track(8, 0.8, frac * T)
    evs = m.advance_to(0.9 * T_REF)
    return [n for t, n, v in evs if n in ("early", "late") and v == 1]


def test_lock_window_flags_early_and_late_by_the_tolerance():
    """One tolerance of 0.05 T both sides: a ring 0.1 T late (reference early) flags early,
    0.1 T early flags late, 0.02 T either way flags nothing."""
    p = linear(g=1e-15).replace(**{"lockwin": {"tol_early_frac": 0.05, "tol_late_frac": 0.05}})
    for frac, want in ((0.1, "early"), (-0.1, "late"), (0.02, None), (-0.02, None)):
        assert _flag_read(p, frac) == ([want] if want else []), frac


def test_lock_window_uses_each_side_its_own_tolerance():
    """Early from 0.03 T, late from 0.08 T: the reference 0.05 T early (ring late) flags early,
    0.05 T late does not flag, 0.09 T late flags late, 0.025 T early does not; with the two
    tolerances swapped, each answer turns round."""
    p = linear(g=1e-15).replace(**{"lockwin": {"tol_early_frac": 0.03, "tol_late_frac": 0.08}})
    for frac, want in ((0.05, ["early"]), (-0.05, []), (-0.09, ["late"]), (0.025, [])):
        assert _flag_read(p, frac) == want, frac
    q = p.replace(**{"lockwin": {"tol_early_frac": 0.08, "tol_late_frac": 0.03}})
    for frac, want in ((0.05, []), (-0.05, ["late"]), (0.09, ["early"]), (-0.025, [])):
        assert _flag_read(q, frac) == want, frac


def test_lock_window_tolerance_follows_frequency():
    """Tolerances by frequency, early 0.04 / 0.064 / 0.08 T and late 0.05 / 0.08 / 0.10 T at
    400 / 640 / 800 MHz (a fixed delay, 100 and 125 ps): at 640 MHz a reference 0.07 T early
    flags early (0.064) and 0.07 T late does not (0.08); between the points linear, at 520 MHz
    0.052 T and 0.065 T; held at the ends."""
    lw = {"freq_hz": [400e6, 640e6, 800e6], "tol_early_frac": [0.04, 0.064, 0.08],
          "tol_late_frac": [0.05, 0.08, 0.10]}
    p = linear(g=1e-15).replace(lockwin=lw)
    assert p.lockwin_tols(520e6) == (approx(0.052), approx(0.065))
    assert p.lockwin_tols(300e6) == (approx(0.04), approx(0.05))
    assert p.lockwin_tols(900e6) == (approx(0.08), approx(0.10))
    assert _flag_read(p, 0.07) == ["early"]
    assert _flag_read(p, -0.07) == []
    assert _flag_read(p, -0.085) == ["late"]
    assert _flag_read(p, 0.06) == []


def test_params_lockwin_forms_and_an_older_single_tolerance():
    """Numbers without frequencies hold at every frequency; an older file's single tol_frac is
    read as both tolerances and written back in the two-key form."""
    d = example_dict()
    d["lockwin"] = {"tol_early_frac": 0.045, "tol_late_frac": 0.07, "about": "text"}
    p = Params.from_json(d)
    assert p.lockwin_tols(400e6) == (0.045, 0.07) and p.lockwin_tols(800e6) == (0.045, 0.07)
    d["lockwin"] = {"tol_frac": 0.05}
    p = Params.from_json(d)
    assert p.lockwin_tols(640e6) == (0.05, 0.05)
    assert p.to_dict()["lockwin"] == {"tol_early_frac": 0.05, "tol_late_frac": 0.05}
    assert Params.from_json(p.to_dict()).lockwin_tols(500e6) == (0.05, 0.05)


@pytest.mark.parametrize("lw, key", [
    ({"tol_frac": 0.05, "tol_early_frac": 0.05}, "stands alone"),
    ({"tol_early_frac": 0.05}, "tol_late_frac' missing"),
    ({"tol_early_frac": 0.05, "tol_late_frac": 0.05, "tol": 0.05}, "unknown key"),
    ({"tol_early_frac": 0.5, "tol_late_frac": 0.05}, "tol_early_frac"),
    ({"tol_early_frac": 0.05, "tol_late_frac": -0.01}, "tol_late_frac"),
    ({"tol_early_frac": 0.40, "tol_late_frac": 0.05}, "inside the window"),
    ({"tol_early_frac": 0.05, "tol_late_frac": 0.30}, "inside the window"),
    ({"freq_hz": [400e6, 800e6], "tol_early_frac": [0.04, 0.08, 0.1],
      "tol_late_frac": [0.05, 0.1]}, "3 values, 2 expected"),
    ({"freq_hz": [800e6, 400e6], "tol_early_frac": [0.04, 0.08],
      "tol_late_frac": [0.05, 0.1]}, "ascending"),
    ({"freq_hz": [400e6, 800e6], "tol_early_frac": [0.04, 0.08],
      "tol_late_frac": [0.05, 0.29]}, "at 800 MHz"),
    ({"freq_hz": [400e6, 800e6], "tol_early_frac": 0.04, "tol_late_frac": [0.05, 0.1]},
     "list of numbers"),
    ("0.05", "must be an object"),
])
def test_params_garbled_lockwin_fails(lw, key):
    d = example_dict()
    d["lockwin"] = lw
    with pytest.raises(ParamsError, match=key):
        Params.from_json(d)


def test_align_holds_the_line_and_restarts_on_the_reference():
    """align held through one reference cycle: the line and divider stop (q = 0) at a line fall
    while the reference is low; the next reference rise is edge 0; with injection on after it
    (the pump's bias on from the start), the first window's own edge lies 8 T + d after that
    rise."""
    p = Params.from_json(EXAMPLE)
    band = 11
    v = tm.lock_vctl(p, band, F_REF)
    m = Mdll(p, F_REF, vctl0=v)
    m.bias_en, m.cp_en, m.band = 1, 1, band
    m.advance_to(2e-6)
    rises = []
    state = 0
    while len(rises) < 2:
        t, n, x = m.next_event()
        if n == "ref" and x == 1:
            rises.append(t)
            if state == 0:
                m.align, state = 1, 1
            elif state == 1:
                m.align, m.inj_en, state = 0, 1, 2
        if n == "q" and state == 1 and m._frc:
            assert x == 0
    release = rises[1]
    evs = m.advance_to(release + 3 * T_REF)
    tf0 = m.errors[0][0]
    T = tm.ring_period(p, band, v)
    assert tf0 - release == approx(8 * T + p.inject_path, rel=1e-6)
    t_q1 = next(t for t, n, x in evs if n == "q")
    assert t_q1 - release == approx(p.inject_path + T / 2, rel=1e-6)   # first clock: state 1000
    assert next(x for t, n, x in evs if n == "q") == 1


def test_bypass_holds_the_divider_and_passes_the_reference():
    """In bypass q = 0, div = 0 and no divider events come; reference edges keep coming every half
    period (6.25 ns); on leaving it the divider counts again."""
    p = Params.from_json(EXAMPLE)
    m = Mdll(p, F_REF, vctl0=0.95)
    m.bias_en, m.band = 1, 11
    m.advance_to(1e-6)
    m.bypass = 1
    evs = m.advance_to(2e-6)
    assert m.q == 0 and m.div == 0
    assert all(n == "ref" for t, n, x in evs if t > 1e-6)
    refs = [t for t, n, x in evs if n == "ref"]
    assert np.diff(refs) == approx(0.5 * T_REF, rel=1e-9)
    m.bypass = 0
    evs = m.advance_to(2.2e-6)
    assert sum(1 for t, n, x in evs if n == "q") > 50


def _in_bypass_at(edge, after):
    """The example's model at band 11 and its lock vctl, in bypass for 4 reference periods, then
    at the reference's next EDGE (1 rise, 0 fall): returns (m, t_edge, v) with m stopped AFTER
    seconds after that edge (no event in between)."""
    p = Params.from_json(EXAMPLE)
    v = tm.lock_vctl(p, 11, F_REF)
    m = Mdll(p, F_REF, vctl0=v)
    m.bias_en, m.band = 1, 11
    m.advance_to(1e-6)
    m.bypass = 1
    m.advance_to(1e-6 + 4 * T_REF)
    while True:
        t, n, x = m.next_event()
        if n == "ref" and x == edge:
            break
    assert m.advance_to(t + after) == []
    return m, t, v


def test_bypass_exit_with_the_reference_low_restarts_at_the_next_rise():
    """bypass falls 0.3 ns after a reference fall: ring and divider stay held (no q event) until
    the reference's next rise, 6.25 ns after that fall, which is edge 0 as align's release: the
    divider's first clock (state 1000) d + T/2 after it."""
    m, t_f, v = _in_bypass_at(0, 0.3e-9)
    m.bypass = 0
    evs = m.advance_to(t_f + T_REF)
    t_r = next(t for t, n, x in evs if n == "ref" and x == 1)
    assert t_r - t_f == approx(0.5 * T_REF, rel=1e-9)
    qs = [(t, x) for t, n, x in evs if n == "q"]
    T = tm.ring_period(m.p, 11, v)
    assert qs[0][0] - t_r == approx(m.p.inject_path + T / 2, rel=1e-6) and qs[0][1] == 1
    assert all(t > t_r for t, x in qs) and [x for t, x in qs] == [1, 3, 7, 15]


def test_bypass_exit_with_the_reference_high_restarts_at_once():
    """bypass falls while the reference is high: the flop clears at once. 0.3 ns after the rise
    (fbk still high, the line's edge the rise's own, d after it): the first clock d + T/2 after
    the rise; 3 ns after it (fbk fallen): the line's next edge now, its clock at once. Both before
    the reference's next fall, 6.25 ns after the rise."""
    for after in (0.3e-9, 3e-9):
        m, t_r, v = _in_bypass_at(1, after)
        m.bypass = 0
        evs = m.advance_to(t_r + T_REF)
        t_f = next(t for t, n, x in evs if n == "ref" and x == 0)
        q0 = next(t for t, n, x in evs if n == "q")
        T = tm.ring_period(m.p, 11, v)
        want = m.p.inject_path + T / 2 if after < 1e-9 else after
        assert q0 - t_r == approx(want, rel=1e-6), after
        assert q0 < t_f and t_f - t_r == approx(0.5 * T_REF, rel=1e-9)


def test_event_api_time_order_under_changing_controls():
    """A cold start driven by hand (ladder, band steps, align, track, stuck reference, frequency
    change, holdover): time never goes back, every name is one of the five, values are in range,
    and the reference's edges are half a period apart while it runs."""
    p = Params.from_json(EXAMPLE)
    m = Mdll(p, 50e6, seed=3)
    m.set(bias_en=1, vc_en=1, tap=32, band=4)
    last, n = -1.0, 0
    plan = {2000: dict(band=8), 4000: dict(align=1), 4010: dict(align=0, vc_en=0, inj_en=1, cp_en=1),
            6000: dict(ref_mode="low"), 6300: dict(ref_mode="run"), 7000: dict(f_ref_hz=51e6),
            9000: dict(inj_en=0, cp_en=0), 10000: dict(bypass=1), 10500: dict(bypass=0)}
    refs = []
    while n < 12000:
        t, name, v = m.next_event()
        assert t >= last
        last = t
        assert name in ("ref", "div", "q", "early", "late")
        assert v in (range(16) if name == "q" else (0, 1))
        if name == "ref" and n < 5900:
            refs.append(t)
        n += 1
        if n in plan:
            m.set(**plan[n])
    assert np.diff(refs) == approx(0.5 / 50e6, rel=1e-9)


def test_event_model_is_repeatable_by_seed():
    """Same seed, same events; another seed moves the ring's power-up phase."""
    p = Params.from_json(EXAMPLE)

    def run(seed):
        m = Mdll(p, F_REF, seed=seed)
        m.set(bias_en=1, band=11, vc_en=1, tap=40)
        return m.advance_to(0.3e-6)
    a, b, c = run(1), run(1), run(2)
    assert a == b and a != c


def test_injection_enable_is_retimed_on_the_entry_to_1111():
    """inj_en raised after the divider has entered 1111 (here at its next state, 0111) does not
    open the window of this cycle: the first window surrounds the ring's edge one reference
    cycle (8 periods) later than that cycle's 0000 entry."""
    p = Params.from_json(EXAMPLE)
    m = Mdll(p, F_REF, vctl0=tm.lock_vctl(p, 11, F_REF))
    m.set(bias_en=1, cp_en=1, band=11)
    m.advance_to(1e-6)
    while True:
        t, n, x = m.next_event()
        if n == "q" and x == 14:
            m.set(inj_en=1)
            break
    first_zero = None
    while not m.errors:
        t, n, x = m.next_event()
        if n == "q" and x == 0 and first_zero is None:
            first_zero = t
    T = tm.ring_period(p, 11, tm.lock_vctl(p, 11, F_REF))      # vctl before the first charge
    assert m.errors[0][0] - first_zero == approx(8.5 * T, rel=1e-4)


def test_event_model_ring_jitter_option():
    """ring_jitter adds white period noise sigma_T^2 = c T, c = a (1 MHz)^2 / f0^2 = 3.16e-10 x
    1e12 / 640e6^2 = 7.715e-16 s: free-running, 8 periods between div rises spread by
    sqrt(8 c T) (T = 1.5625 ns near 640 MHz: 3.105 ps), within 10 % over 1500 intervals."""
    p = Params.from_json(EXAMPLE)
    v = tm.lock_vctl(p, 11, F_REF)
    m = Mdll(p, F_REF, seed=4, vctl0=v, ring_jitter=True)
    m.set(bias_en=1, band=11)
    rises = [t for t, n, x in m.advance_to(20e-6) if n == "div" and x == 1]
    T = tm.ring_period(p, 11, v)
    want = math.sqrt(8 * 3.16e-10 * 1e12 / 640e6 ** 2 * T)
    assert want == approx(3.105e-12, rel=0.01)
    assert len(rises) > 1500
    assert np.std(np.diff(rises)) == approx(want, rel=0.10)
    with pytest.raises(ValueError):
        d = example_dict()
        d.pop("noise")
        Mdll(Params.from_json(d), F_REF, ring_jitter=True)


def test_bad_controls_fail():
    m = Mdll(Params.from_json(EXAMPLE), F_REF)
    for k, v in (("band", 16), ("tap", 64), ("ref_mode", "stuck"), ("band", 2.5)):
        with pytest.raises(ValueError):
            setattr(m, k, v)
    with pytest.raises(AttributeError):
        m.set(cp_on=1)


# ---- jitter estimate -------------------------------------------------------------------------

NOISE0 = {"f0_hz": 640e6, "ring_thermal_l1mhz": 0.0, "ring_flicker_l1mhz": 0.0,
          "pump_white_a2_hz": 0.0, "pump_flicker_a2": 0.0, "pump_on_s": 200e-12,
          "refbuf_sigma_s": 0.0, "outbuf_sigma_s": 0.0}
FS = 640e6
F1, F2 = 10e3, 40e6


def _thermal_closed_form(sigma2, n=8, fs=FS, f1=F1, f2=F2):
    """Injection every n periods, ring thermal only, no pump: x[nk + j] = sum_{i<j} w[nk + i].
    A draw w[nk + i] reaches edges j = i+1 .. n-1 (m = n-1-i of them), so the time-averaged
    two-sided PSD is (sigma^2 / (n fs)) sum_m |sum of m unit phasors|^2 =
    (sigma^2 / (n fs)) (A_0 + 2 sum_{d>=1} A_d cos(2 pi f d / fs)), A_0 = n (n-1) / 2,
    A_d = (n-1-d)(n-d)/2. One-sided, integrated from f1 to f2:
    (2 sigma^2 / (n fs)) [A_0 (f2 - f1) + 2 sum_d A_d fs/(2 pi d) (sin(2 pi f2 d/fs) - sin(2 pi f1 d/fs))].
    Over 0..fs/2 this is sigma^2 (n-1)/2, the mean of j sigma^2 over j = 0..n-1."""
    a0 = n * (n - 1) / 2
    acc = a0 * (f2 - f1)
    for d in range(1, n - 1):
        ad = (n - 1 - d) * (n - d) / 2
        acc += 2 * ad * fs / (2 * math.pi * d) * (math.sin(2 * math.pi * f2 * d / fs) - math.sin(2 * math.pi * f1 * d / fs))
    return 2 * sigma2 / (n * fs) * acc


def test_thermal_closed_form_is_right_over_the_full_band():
    """Check of the closed form itself: 0..fs/2 gives 3.5 sigma^2 for n = 8."""
    assert _thermal_closed_form(1.0, f1=0.0, f2=FS / 2) == approx(3.5, rel=1e-12)


def test_jitter_ring_thermal_alone_follows_the_closed_form():
    """a = L(1 MHz) = 1e-9 (-90 dBc/Hz) at 640 MHz: c = 1e-9 x 1e12 / 640e6^2 = 2.4414e-15 s,
    sigma_T^2 = c T = 3.8147e-24 s^2 (1.9531 ps); pump gain tiny so only injection acts. The
    estimate over 10 kHz-40 MHz matches the closed form (2.70 ps; 3.65 ps over 0..fs/2) within 3 %."""
    nz = dict(NOISE0, ring_thermal_l1mhz=1e-9)
    p = linear(g=1e-12, noise=nz)
    sigma2 = 1e-9 * 1e12 / FS ** 2 / FS
    assert math.sqrt(sigma2) == approx(1.9531e-12, rel=1e-4)
    want = math.sqrt(_thermal_closed_form(sigma2))
    got = tm.jitter(p, 8, 0.8, F_REF, seed=1)
    assert got == approx(want, rel=0.03)
    assert want == approx(2.70e-12, rel=0.01)


@pytest.mark.parametrize("f_ref", [50e6, 100e6])
def test_jitter_ring_thermal_at_the_ends_of_the_reference_range(f_ref):
    """The same closed form at 400 MHz and 800 MHz out (fs = 8 f_ref, sigma_T^2 = c / fs with c
    from the same L at the parameters' f0 of 640 MHz), 10 kHz-40 MHz, within 3 %."""
    nz = dict(NOISE0, ring_thermal_l1mhz=1e-9)
    p = linear(g=1e-12, noise=nz, t04=1 / (8 * f_ref) + 0.79e-9 * 0.4)
    fs = 8 * f_ref
    assert tm.ring_period(p, 8, 0.8) == approx(1 / fs, rel=1e-12)
    sigma2 = 1e-9 * 1e12 / FS ** 2 / fs
    want = math.sqrt(_thermal_closed_form(sigma2, fs=fs))
    assert tm.jitter(p, 8, 0.8, f_ref, seed=10) == approx(want, rel=0.03)


def test_jitter_buffers_alone_follow_closed_forms():
    """Output buffer only (100 fs white a edge): the one-sided PSD is 2 s^2 / fs, so in band
    s sqrt(2 (f2 - f1) / fs) = 100 fs x sqrt(0.124969) = 35.35 fs. Reference buffer only (100 fs a
    reference edge), no pump: every edge of a cycle copies r_k, a hold of n = 8: two-sided PSD
    (s^2 / (n fs)) |sum_{j<8} phasors|^2 = (s^2/(n fs)) (8 + 2 sum_{d=1}^{7} (8-d) cos(2 pi f d / fs))."""
    p = linear(g=1e-12, noise=dict(NOISE0, outbuf_sigma_s=100e-15))
    assert tm.jitter(p, 8, 0.8, F_REF, seed=2) == approx(35.35e-15, rel=0.03)
    p = linear(g=1e-12, noise=dict(NOISE0, refbuf_sigma_s=100e-15))
    s2, n = (100e-15) ** 2, 8
    acc = 8 * (F2 - F1) + sum(2 * (8 - d) * FS / (2 * math.pi * d) *
                              (math.sin(2 * math.pi * F2 * d / FS) - math.sin(2 * math.pi * F1 * d / FS))
                              for d in range(1, 8))
    want = math.sqrt(2 * s2 / (n * FS) * acc)
    assert tm.jitter(p, 8, 0.8, F_REF, seed=3) == approx(want, rel=0.03)


def test_jitter_pump_white_noise_through_the_loop():
    """Pump white noise w = 1e-22 A^2/Hz for 200 ps a window: charge variance w t_on / 2 = 1e-32 C^2;
    per cycle S moves by N Kt q / C (sigma_in = 8 x 0.79 ns/V x 1e-16 C / 4.05 pF = 1.5605e-13 s)
    and decays as (1 - beta): S is AR(1) with two-sided density sigma_in^2 / f_ref /
    |1 - (1 - beta) e^{-j 2 pi f / f_ref}|^2; the edges carry the ramp j/8 of it, so
    P_x(f) = |sum_j (j/8) e^{-j 2 pi f j / fs}|^2 P_S(f) / 8^2, integrated (one-sided) numerically."""
    from scipy.integrate import quad
    p = linear(noise=dict(NOISE0, pump_white_a2_hz=1e-22))
    beta = tm.loop_gain(p, 8, 0.8)
    sig_in2 = (8 * 0.79e-9 * 1e-16 / 4.05e-12) ** 2
    assert math.sqrt(sig_in2) == approx(1.5605e-13, rel=1e-4)
    g = np.arange(8) / 8

    def px(f):
        gf = abs(np.sum(g * np.exp(-2j * math.pi * f * np.arange(8) / FS))) ** 2
        ps = sig_in2 / F_REF / abs(1 - (1 - beta) * np.exp(-2j * math.pi * f / F_REF)) ** 2
        return 2 * gf * ps / 64
    want = math.sqrt(quad(px, F1, F2, limit=400, points=[1e5, 1e6, 3e6])[0])
    assert tm.jitter(p, 8, 0.8, F_REF, seed=4) == approx(want, rel=0.04)


def _pump_or_ref_through_loop(beta, sig2_per_hz, pattern_of):
    """One-sided in-band integral of P_x(f) = 2 |sum_j pattern_j(f) e^{-j 2 pi f j / fs}|^2
    P_src(f) / 64 (the edges of a cycle are a pattern of one per-cycle source)."""
    from scipy.integrate import quad

    def px(f):
        w = 2 * math.pi * f / FS
        zeta = np.exp(2j * math.pi * f / F_REF)
        pat = pattern_of(zeta)
        gf = abs(np.sum(pat * np.exp(-1j * w * np.arange(8)))) ** 2
        return 2 * gf * sig2_per_hz(f) / 64
    return math.sqrt(quad(px, F1, F2, limit=800, points=[1e5, 1e6, 3e6, 1e7])[0])


def test_jitter_reference_buffer_through_the_loop():
    """Reference buffer only (200 fs a reference edge), loop on (beta 0.1342): the PFD sees
    e[k+1] = r_k - r_{k+1} + S_k, so S[k+1] - (1 - beta) S_k = -beta (r_k - r_{k+1}), i.e.
    S = H R with H(z) = beta (z - 1) / (z - 1 + beta); edge j of a cycle is r_k + (j/8) S_k, the
    pattern 1 + (j/8) H(zeta), zeta = e^{j 2 pi f / f_ref}, and R's two-sided density s^2 / f_ref.
    A swapped sign of the PFD's reference term gives 1 - (j/8) H and a different figure."""
    p = linear(noise=dict(NOISE0, refbuf_sigma_s=200e-15))
    beta = tm.loop_gain(p, 8, 0.8)
    j = np.arange(8) / 8

    def h(z):
        return beta * (z - 1) / (z - 1 + beta)
    want = _pump_or_ref_through_loop(beta, lambda f: (200e-15) ** 2 / F_REF, lambda z: 1 + j * h(z))
    wrong = _pump_or_ref_through_loop(beta, lambda f: (200e-15) ** 2 / F_REF, lambda z: 1 - j * h(z))
    assert abs(want / wrong - 1) > 0.08
    assert tm.jitter(p, 8, 0.8, F_REF, seed=11) == approx(want, rel=0.03)


def test_jitter_pump_flicker_through_the_loop():
    """Pump flicker k = 1e-16 A^2 (one-sided k/f) for t_on = 200 ps: the window's charge is
    t_on i_f, two-sided density t_on^2 k / (2 |f|) below f_ref / 2, plus the flicker from f_ref/2 to
    1/(2 t_on) = 2.5 GHz folded in as white, variance t_on^2 k ln(2.5 GHz / 40 MHz) = t_on^2 k 4.1352;
    S moves by 8 Kt q / C and decays by (1 - beta) a cycle, the edges carry its ramp j/8. Within
    10 %: the flicker's power sits in the lowest bins, so a seed scatters by a few % (seeds 12
    and 13 give -7.6 % and -2.9 %); a factor of 2 in k moves the figure by 41 %."""
    k, t_on = 1e-16, 200e-12
    p = linear(noise=dict(NOISE0, pump_flicker_a2=k, pump_on_s=t_on))
    beta = tm.loop_gain(p, 8, 0.8)
    assert math.log(2.5e9 / 40e6) == approx(4.1352, rel=1e-4)
    gain2 = (8 * 0.79e-9 / 4.05e-12) ** 2

    def sq(f):
        zeta = np.exp(2j * math.pi * f / F_REF)
        src = t_on ** 2 * k / (2 * f) + t_on ** 2 * k * 4.1352 / F_REF
        return gain2 * src / abs(1 - (1 - beta) / zeta) ** 2
    want = _pump_or_ref_through_loop(beta, sq, lambda z: np.arange(8) / 8)
    assert tm.jitter(p, 8, 0.8, F_REF, seed=12) == approx(want, rel=0.10)


def test_jitter_scales_with_the_noise_and_adds_by_source():
    """Four times L gives twice the jitter (same seed); the total is the root sum of squares of the
    sources alone within 2 %, and the spectra are labelled estimates."""
    p = Params.from_json(EXAMPLE)
    tot, info = tm.jitter(p, 11, None, F_REF, seed=5, by_source=True)
    assert "estimate" in info["label"]
    rss = math.sqrt(sum(v * v for v in info["sources"].values()))
    assert tot == approx(rss, rel=0.02)
    nz = dict(p.noise)
    for k in ("ring_thermal_l1mhz", "ring_flicker_l1mhz", "pump_white_a2_hz", "pump_flicker_a2"):
        nz[k] *= 4
    nz["refbuf_sigma_s"] *= 2
    nz["outbuf_sigma_s"] *= 2
    p4 = p.replace(noise=nz)
    assert tm.jitter(p4, 11, None, F_REF, seed=5) == approx(2 * tot, rel=1e-6)
    assert len(info["offset_hz"]) == len(info["l_dbc_hz"]["total"]) > 50


def test_phase_noise_spectrum_level_of_the_output_buffer():
    """Output buffer alone, 100 fs white a edge at 640 MHz: S_x = 2 s^2 / fs one-sided, so
    L = (2 pi fs)^2 S_x / 2 = (2 pi fs)^2 s^2 / fs = 1.6171e19 x 1e-26 / 6.4e8 = 2.527e-16,
    -155.97 dBc/Hz at every offset (within 0.5 dB averaged over the spectrum)."""
    p = linear(g=1e-12, noise=dict(NOISE0, outbuf_sigma_s=100e-15))
    _, info = tm.jitter(p, 8, 0.8, F_REF, seed=6, by_source=True)
    lv = info["l_dbc_hz"]["outbuf"]
    assert np.mean(lv) == approx(-155.97, rel=0, abs=0.5)
    assert info["sources"]["ring_thermal"] == 0.0


def test_free_running_ring_noise_reproduces_l_at_1mhz():
    """Without injection the ring's time error is the running sum of its period deviations and
    L(f) = (2 pi f0)^2 S_x(f) / 2 must return the given L(1 MHz): a = -90 dBc/Hz (thermal) and
    b = -95 dBc/Hz (flicker), each within 10 % (0.4 dB) averaged over 0.8-1.25 MHz, and the
    slopes -20 and -30 dB/decade between 0.3 and 3 MHz within 2 dB/decade."""
    T = 1 / 640e6
    n = 1 << 20
    for key, val, slope in (("ring_thermal_l1mhz", 1e-9, -20), ("ring_flicker_l1mhz", 10 ** -9.5, -30)):
        nz = dict(NOISE0, **{key: val})
        th, fl = ring_period_noise(nz, T, n, np.random.default_rng(7), np.random.default_rng(8))
        x = np.cumsum(th + fl)
        f, s = spectrum(x, 640e6, 1 << 16)
        L = (2 * math.pi * 640e6) ** 2 * s / 2
        band = (f > 0.8e6) & (f < 1.25e6)
        ref = val * (1e6 / f[band]) ** (-slope / 10)
        assert np.mean(L[band] / ref) == approx(1.0, rel=0.10), key
        lo = np.mean(L[(f > 0.28e6) & (f < 0.32e6)])
        hi = np.mean(L[(f > 2.8e6) & (f < 3.2e6)])
        assert 10 * math.log10(hi / lo) == approx(slope, abs=2), key


def test_one_over_f_generator_level():
    """h / |f| two-sided with h = 1: the one-sided Welch PSD is 2 / f: within 10 % at 1 kHz-100 kHz
    (fs = 1 MHz)."""
    x = one_over_f(1 << 20, 1e6, 1.0, np.random.default_rng(9))
    f, s = spectrum(x, 1e6, 1 << 14)
    m = (f > 1e3) & (f < 1e5)
    assert np.mean(s[m] * f[m] / 2) == approx(1.0, rel=0.10)


def test_jitter_needs_noise_terms_and_a_lock():
    """No noise section, a band that never reaches 640 MHz, or a wrong sense: each fails clearly."""
    d = example_dict()
    d.pop("noise")
    with pytest.raises(JitterError, match="noise"):
        tm.jitter(Params.from_json(d), 11, None, F_REF, seed=0)
    p = Params.from_json(EXAMPLE)
    with pytest.raises(JitterError, match="does not reach"):
        tm.jitter(p, 0, None, F_REF, seed=0)
    bad = linear(kt=+0.79e-9, t04=1.5625e-9 - 0.79e-9 * 0.4, noise=dict(NOISE0))
    with pytest.raises(JitterError, match="loop gain"):
        tm.jitter(bad, 8, 0.8, F_REF, seed=0)

"""Known-answer tests of the lock window's tolerance measurement for the model (benches/lockwin.py:
the record's window, the replay's sources and flags, the bisection). Synthetic waveforms and
flag oracles with known tolerances; each answer tight enough to catch a factor of 2 or a swapped
sign; garbled input must fail."""
import numpy as np
import pytest

from benches import lockwin
from benches.measure import MeasureError

T = 1.5625e-9          # 640 MHz
VDD = 1.8
PS = 1e-12


def _edge(t, t0, rise=True, width=20 * PS):
    """A smooth edge of VDD crossing VDD / 2 at t0."""
    x = VDD / (1.0 + np.exp(np.clip(-(t - t0) / (width / 4), -50, 50)))
    return x if rise else VDD - x


def _square(t, t_rise, period):
    """A 50 % square wave rising at t_rise + k period, as smooth edges."""
    v = np.zeros_like(t)
    for k in range(-1, int((t[-1] - t_rise) / period) + 2):
        r = t_rise + k * period
        v += _edge(t, r) - _edge(t, r + period / 2)
    return np.clip(v, 0, VDD)


# ---- the record's window ---------------------------------------------------------------------

def test_armed_window_finds_the_window_and_the_reference_offset():
    """fbk rises every T from 0; the window opens 0.3 T before fbk's 8th edge (8 T) and closes
    0.25 T after; the reference rises 0.04 T before it: e = -0.04 T, t_f = 8 T, the first of
    two windows."""
    t = np.linspace(0, 17.5 * T, 40001)
    fbk = _square(t, 0.0, T)
    win = (_edge(t, 7.7 * T) - _edge(t, 8.25 * T)) + (_edge(t, 15.7 * T) - _edge(t, 16.25 * T))
    ref = _edge(t, 7.96 * T) - _edge(t, 11.96 * T) + _edge(t, 15.96 * T)
    w = lockwin.armed_window(t, ref, fbk, win, VDD, T)
    assert w["t_f"] == pytest.approx(8 * T, abs=0.05 * PS)
    assert w["e"] == pytest.approx(-0.04 * T, abs=0.05 * PS)          # early: negative
    assert w["t_open"] == pytest.approx(7.7 * T, abs=0.05 * PS)
    assert w["t_close"] == pytest.approx(8.25 * T, abs=0.05 * PS)
    # a reference 0.04 T late reads +0.04 T
    w = lockwin.armed_window(t, _edge(t, 8.04 * T), fbk, win, VDD, T)
    assert w["e"] == pytest.approx(0.04 * T, abs=0.05 * PS)


def test_armed_window_rejects_a_record_without_a_window():
    t = np.linspace(0, 10 * T, 5001)
    fbk = _square(t, 0.0, T)
    with pytest.raises(MeasureError):            # win never rises
        lockwin.armed_window(t, _edge(t, 5 * T), fbk, np.zeros_like(t), VDD, T)
    with pytest.raises(MeasureError):            # no reference edge at all
        lockwin.armed_window(t, np.zeros_like(t), fbk, _edge(t, 7.7 * T) - _edge(t, 8.25 * T),
                             VDD, T)
    with pytest.raises(MeasureError):            # garbled
        lockwin.armed_window(t, np.full_like(t, np.nan), fbk, fbk, VDD, T)


# ---- the replay's sources ----------------------------------------------------------------------

def test_replay_points_move_the_edge_by_the_shift_within_the_tolerance():
    """An edge at 0.5 ns moved by -37 ps crosses at 0.463 ns, i.e. 0.263 ns from the segment's
    start at 0.2 ns; the few points kept stay within 2 mV of the moved edge everywhere."""
    t = np.linspace(0, 1e-9, 4001)
    v = _edge(t, 0.5e-9, width=40 * PS)
    tt, vv = lockwin.replay_points(t, v, -37 * PS, 0.2e-9, 0.9e-9)
    assert tt[0] == 0.0 and tt[-1] == pytest.approx(0.7e-9)
    assert len(tt) < 60                                   # simplified, not every sample
    x = np.interp(0.9, vv, tt)                            # the rising crossing of 0.9 V
    assert x == pytest.approx(0.263e-9, abs=0.05 * PS)
    fine = np.linspace(0, 0.7e-9, 20001)
    exact = _edge(fine + 0.2e-9, 0.463e-9, width=40 * PS)
    assert np.max(np.abs(np.interp(fine, tt, vv) - exact)) < 2.5e-3
    # beyond the record's end the value holds: a shift of +0.4 ns reads the record's start
    tt, vv = lockwin.replay_points(t, v, 0.4e-9, 0.0, 0.3e-9)
    assert np.allclose(vv, v[0], atol=1e-6)


def test_replay_points_reject_garbled_input():
    t = np.linspace(0, 1e-9, 101)
    v = _edge(t, 0.5e-9)
    with pytest.raises(MeasureError):
        lockwin.replay_points(t, v[:-1], 0.0, 0.1e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        lockwin.replay_points(t, np.where(t > 0.5e-9, np.nan, v), 0.0, 0.1e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        lockwin.replay_points(t, v, 0.0, 0.9e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        lockwin.replay_points(t[::-1], v, 0.0, 0.1e-9, 0.9e-9)


def test_pwl_text_holds_every_point():
    text = lockwin.pwl_text([0.0, 1e-12, 2e-12, 3e-12, 4e-12], [0, 0.9, 1.8, 1.8, 0])
    assert text.startswith("pwl(") and text.endswith(")")
    body = text[len("pwl("):-1].replace("\n+ ", " ").split()
    assert [float(x) for x in body[::2]] == [0.0, 1e-12, 2e-12, 3e-12, 4e-12]
    assert [float(x) for x in body[1::2]] == [0, 0.9, 1.8, 1.8, 0]


# ---- flags and tolerances from replayed waveforms ------------------------------------------------

def _copies(tol_early, tol_late, step=0.005, span=0.2):
    """Synthetic replay: copies at offsets e = k step T (k != 0) within +-span T; a copy's early
    output rises at the close (1.0 ns) if e < -tol_early T, its late output if e > tol_late T.
    Returns (t, early waves, late waves, e)."""
    t = np.linspace(0, 1.5e-9, 1501)
    n = int(round(span / step))
    e = np.array([k * step * T for k in range(-n, n + 1) if k])
    up = _edge(t, 1.0e-9)
    early = [up if x < -tol_early * T else np.zeros_like(t) for x in e]
    late = [up if x > tol_late * T else np.zeros_like(t) for x in e]
    return t, early, late, e


def test_replay_tolerances_known_answer():
    """Early flag from 0.0612 T, late from 0.0733 T, copies every 0.005 T: the early tolerance
    is the middle of 0.060 .. 0.065 T, the late one of 0.070 .. 0.075 T, brackets 0.005 T."""
    t, early, late, e = _copies(0.0612, 0.0733)
    (te, we), (tl, wl) = lockwin.replay_tolerances(t, early, late, e, 1.2e-9, VDD, T)
    assert te == pytest.approx(0.0625, abs=1e-9) and we == pytest.approx(0.005, abs=1e-9)
    assert tl == pytest.approx(0.0725, abs=1e-9) and wl == pytest.approx(0.005, abs=1e-9)
    # unequal tolerances the other way round come out the other way round
    t, early, late, e = _copies(0.0733, 0.0612)
    (te, _), (tl, _) = lockwin.replay_tolerances(t, early, late, e, 1.2e-9, VDD, T)
    assert (te, tl) == (pytest.approx(0.0725, abs=1e-9), pytest.approx(0.0625, abs=1e-9))
    # read before the outputs rise, nothing is flagged: no tolerance (each side needs a flag)
    with pytest.raises(MeasureError):
        lockwin.replay_tolerances(t, early, late, e, 0.5e-9, VDD, T)


def test_replay_tolerances_catch_swapped_outputs_and_garbled_input():
    t, early, late, e = _copies(0.06, 0.07)
    with pytest.raises(MeasureError, match="swapped"):           # early and late swapped
        lockwin.replay_tolerances(t, late, early, e, 1.2e-9, VDD, T)
    with pytest.raises(MeasureError, match="swapped"):           # the offsets' sign swapped
        lockwin.replay_tolerances(t, early, late, -e, 1.2e-9, VDD, T)
    with pytest.raises(MeasureError):                            # one waveform missing
        lockwin.replay_tolerances(t, early[:-1], late, e, 1.2e-9, VDD, T)
    with pytest.raises(MeasureError):                            # one offset missing
        lockwin.replay_tolerances(t, early, late, e[:-1], 1.2e-9, VDD, T)
    with pytest.raises(MeasureError):                            # a NaN in a waveform
        bad = list(early)
        bad[3] = np.where(t > 0.2e-9, np.nan, bad[3])
        lockwin.replay_tolerances(t, bad, late, e, 1.2e-9, VDD, T)
    with pytest.raises(MeasureError):                            # read outside the record
        lockwin.replay_tolerances(t, early, late, e, 2e-9, VDD, T)
    with pytest.raises(MeasureError, match="both"):              # both flags on one copy
        bad = list(late)
        bad[0] = early[0]
        lockwin.replay_tolerances(t, early, bad, e, 1.2e-9, VDD, T)
    with pytest.raises(MeasureError, match="monotonic"):         # a clean copy past a flagged one
        bad = list(early)
        bad[0] = np.zeros_like(t)                                # e = -0.2 T reads clean
        lockwin.replay_tolerances(t, bad, late, e, 1.2e-9, VDD, T)


def test_replay_flags_read_half_the_supply_and_count_mid_levels():
    """A flag caught at 0.6 V (a sampler at its threshold) reads clean and counts as a mid
    level; at 1.2 V it reads flagged, also a mid level; 1.7 V and 0.1 V are levels."""
    t = np.array([0.0, 1e-9])
    waves = [np.full(2, x) for x in (0.6, 1.2, 1.7, 0.1)]
    early, late, mid = lockwin.replay_flags(t, waves, waves, 0.5e-9, VDD)
    assert list(early) == [False, True, True, False] and list(late) == list(early)
    assert mid == 4


# ---- the bisection ---------------------------------------------------------------------------------

def _oracle(tol_early, tol_late, log):
    def read(targets):
        log.append(list(targets))
        return ([x < -tol_early * T for x in targets], [x > tol_late * T for x in targets])
    return read


def test_bisect_sides_finds_known_thresholds():
    """Flags from 0.0613 T early and 0.0722 T late, the first point clean at -0.01 T: eight reads
    halve (0.01, 0.2) T and (0, 0.2) T to under 0.001 T; both answers within half of that, the
    first reads at -0.105 T and +0.1 T."""
    log = []
    ((te, we), (tl, wl)), n = lockwin.bisect_sides(_oracle(0.0613, 0.0722, log), T,
                                                   -0.01 * T, (False, False))
    assert n == 8 and len(log) == 8
    assert log[0] == [pytest.approx(-0.105 * T), pytest.approx(0.1 * T)]
    assert abs(te - 0.0613) <= we / 2 and we <= 0.001
    assert abs(tl - 0.0722) <= wl / 2 and wl <= 0.001
    assert te == pytest.approx(0.0613, abs=0.0005) and tl == pytest.approx(0.0722, abs=0.0005)


def test_bisect_sides_takes_the_first_point_and_fails_clearly():
    # a first point flagged early at -0.08 T starts the early bracket at (0, 0.08) T
    log = []
    lockwin.bisect_sides(_oracle(0.05, 0.05, log), T, -0.08 * T, (True, False))
    assert log[0][0] == pytest.approx(-0.04 * T)
    # early and late swapped by the reader
    def swapped(targets):
        early, late = _oracle(0.06, 0.07, [])(targets)
        return late, early
    with pytest.raises(MeasureError, match="swapped"):
        lockwin.bisect_sides(swapped, T, 0.0, (False, False))
    # a sampler that never flags: no flagged point on either side
    with pytest.raises(MeasureError):
        lockwin.bisect_sides(lambda x: ([False, False], [False, False]), T, 0.0, (False, False))
    # a first point with both flags, and a reader that gives one flag
    with pytest.raises(MeasureError, match="both"):
        lockwin.bisect_sides(_oracle(0.06, 0.07, []), T, 0.0, (True, True))
    with pytest.raises(MeasureError):
        lockwin.bisect_sides(lambda x: ([False], [False]), T, 0.0, (False, False))
    # too few reads allowed for the resolution
    with pytest.raises(MeasureError, match="no bracket"):
        lockwin.bisect_sides(_oracle(0.06, 0.07, []), T, 0.0, (False, False), max_runs=5)


def test_narrow():
    assert lockwin.narrow((0.0, 0.2), 0.1, True) == (0.0, 0.1)
    assert lockwin.narrow((0.0, 0.2), 0.1, False) == (0.1, 0.2)
    with pytest.raises(MeasureError):
        lockwin.narrow((0.05, 0.1), 0.12, False)


# ---- the replay's deck -----------------------------------------------------------------------------

def test_replay_deck_wires_each_copy_by_port_name(tmp_path):
    """Two shifts: two reference sources and two cells, each cell's pins by name (the netlist's
    port order, not the bench's), copy 0's clocks and sampled reference saved, then both copies'
    flags; the second source's edge moved by the shift."""
    net = tmp_path / "cells.spice"
    net.write_text(".subckt tv_lockwin vss vdd fbk ref win taps4 late early\n.ends\n")
    head = tmp_path / "header.spice"
    head.write_text("* header\n")
    env = {"SIGNOFF_NETLIST": str(net), "SIGNOFF_HEADER": str(head), "SIGNOFF_CORNER": "tt"}
    t = np.linspace(0, 2e-9, 2001)
    rec = {"t": t, "fbk": _edge(t, 1.0e-9), "taps4": _edge(t, 0.99e-9),
           "win": _edge(t, 0.6e-9) - _edge(t, 1.4e-9), "ref": _edge(t, 1.01e-9)}
    text = lockwin.replay_deck(env, rec, (0.5e-9, 1.8e-9), [0.0, -50 * PS], "test")
    lines = text.splitlines()
    cells = [x for x in lines if x.startswith("xlw")]
    assert cells == ["xlw0 vss vdd fbk ref0 win taps4 l0 e0 tv_lockwin",
                     "xlw1 vss vdd fbk ref1 win taps4 l1 e1 tv_lockwin"]
    saves = [x for x in lines if x.startswith("save ")]
    assert saves == ["save v(xlw0.cke) v(xlw0.ckl) v(xlw0.refe) v(e0) v(l0) v(e1) v(l1)"]
    assert ".include %s" % head in text and ".include %s" % net in text

    def pwl_of(name):
        start = text.index("\n%s " % name) + 1
        body = text[text.index("pwl(", start) + 4:text.index(")", start)]
        x = np.array([float(v) for v in body.replace("\n+ ", " ").split()])
        return x[::2], x[1::2]
    for name, want in (("Vr0", 0.51e-9), ("Vr1", 0.46e-9), ("Vfbk", 0.5e-9)):
        tt, vv = pwl_of(name)
        assert np.interp(0.9, vv, tt) == pytest.approx(want, abs=0.05 * PS), name

"""The `modes` bench: the ring through every mode switch, on transistors, at one corner.

Run by signoff once a corner (python3 -m benches.modes). Every run is an ngspice transient
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST of: tv_refbuf (the reference from a pulse source
with 100 ps edges behind 300 ohm), tv_mux, tv_line, tv_div8, tv_lockwin, tv_outbuf into the
serializer's input (a kit sky130_fd_sc_hd__clkbuf_16 and 50 fF of wire, as the loop bench),
tv_vcinit and tv_loopcap on vctl, and the top level's divider-reset gate read from
spice/tv_mdll.spice (bias_en held high). The PFD's inputs are capacitor estimates (5 fF on
ref_pd and fb_pd, 8 fF on win: its win devices and wire). There is no pump: vctl sits on the
loop capacitor, preset to the control voltage at which the free ring's 8th edge meets the next
reference edge (found first, below), and the ladder drives it in holdover and bypass (second
design review S4). So "locked" here is injection on at a held vctl, not the pump's tracking.

The logic is not in this bench: its controls (force = the align request, byp, inj_en, vc_en)
come from sources with 100 ps edges behind 300 ohm, timed from the bench's own reference as the
reference-domain logic would time them, between windows. Cases (r_k: the k-th reference rising
edge; r_0 releases the force flop, preset by .ic, and restarts ring and divider):
  holdover       locked -> holdover (inj_en low, ladder on at the tap nearest vctl) -> align ->
                 locked, the reference stepped 0.1 T early during holdover (design review R10):
                 the exit goes through align
  bypass         locked -> bypass (force flop set, then byp held; the ladder on) -> align ->
                 locked
  bypass_from_lock
                 locked -> bypass as tv_seq enters it (on one reference fall inj_en low, the
                 ladder on and byp high together, no align request) -> its exit as tv_seq
                 drives it (byp low on a fall, the ring free, align for one reference period,
                 inj_en high and the ladder off on the next fall) -> a locked window
  bypass_from_hold_PP
                 locked -> holdover -> the reference PP/100 of T late -> bypass as tv_seq
                 enters it, the free ring PP % of T later in its cycle than from lock -> the
                 same exit -> a locked window (PP 10, 20, 40, 70; phase 0 is
                 bypass_from_lock's)
  align_PP       the ring free (injection off) with the reference PP/100 of T out of phase, then
                 an align request of one reference period (design review R7): every half-period
                 >= 40 %, and the first window holds fbk's 8th rising edge after the restart
  stuck_high     in lock, the reference stops high (design review R6)
  stuck_low      in lock, the reference stops low
  flags          in lock, the reference stepped early and late by a few tolerances, beyond the
                 window's close, and back (the lock window's flags)
  tol_0          the reference stepped early by growing steps and back, one a cycle: the lock
                 window's tolerance on each side, as a fraction of T
in six runs: holdover, and bypass, each a run of its own with the ladder (both start from the
preset vctl); bypass_from_lock and bypass_from_hold_10 to _70 one after another, each from the
previous one's locked window, a run with the ladder; align_00 to align_80 one after another and
then stuck_high; flags (the ring is off the reference's grid at its end); tol_0, align_90 and
then stuck_low (each stuck reference after an align's release and a locked window, as the
former runs of their own after the restart). Each case is read over its own stretch of its
run (its half-periods also over the run's restart from the preset force flop, which its former
run of its own began with).
Figures: min_half_period_pct (narrowest half-period at clkout, over every case but flags and
tol_*, which place the reference where no mode switch does, as a share of the locked period T);
duty_min_pct, duty_max_pct (at clkout, in lock before any switch); lockwin_wrong_flags (cycles
flagged wrongly or missed, flags and tol_* cases, judged cycles only); lockwin_tol_early_frac,
lockwin_tol_late_frac; align_window_misses; holdover_vctl_excursion_mv and
bypass_vctl_excursion_mv (vctl's largest move while the ladder is on); and per-case figures.
Beside the cases, from the same band and vctl, the ring's power by block in lock with vctl held
by a source (benches/power.py: power_*_mw, power_sum_mw for the project's row ring_power; a
bench of its own before, which set the ring up again). Any failed simulation or measurement
exits non-zero.
"""
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import blocks, lockwin, measure, power, spice
from benches.loop import KIT_HD
from benches.measure import MeasureError

N = 8
F_REF = 80e6
T_REF = 1.0 / F_REF
T_OUT = T_REF / N
T0 = 2e-9                  # first reference edge (ramp start): releases the preset force flop
EDGE = 100e-12             # reference and control edges, 0-100 %
R_SRC = 300                # source impedance of the reference and of every control
TMAX = T_OUT / 200          # largest time step (7.8 ps at 640 MHz; the loop bench's)
TMAX_BAND = T_OUT / 50      # the band search's: its runs give a period (a frequency figure: 50
#                             steps a cycle), read only to pick the band nearest N f_ref; every
#                             run that gives a time (the secant's first errors, the cases) is at
#                             TMAX
VC_MID = 0.85              # the band search's control voltage (middle of 0.4-1.3 V)
WORKERS = spice.WORKERS    # ngspice processes at a time (benches/spice.py: TERVANE_WORKERS)
CLK_Q = 0.3e-9             # the logic's clock-to-output after a reference edge
CLEAN_MAX = 20e-12         # |e| judged clean (the in-lock offset bound)
FLAG_MIN_FRAC = 0.12       # |e| >= 0.12 T judged flagged (about 2.5 tolerances of 0.05 T)
HOLD_PERIODS = 5           # reference periods with the ladder on in the holdover case: tv_vcinit
#                            closes its enable gate 19-33 ns after vc_en rises (make before break),
#                            so the case holds it for 5.25 periods (66 ns), the closing and 1-2 of
#                            its time constants into the loop capacitor
ALIGN_PHASES = (0, 20, 40, 60, 80, 90)   # the reference's delay against the ring, % of T;
# 90: the reference 0.1 T early against the ring's edge when align is requested (design review
# R10: the exit from holdover with the reference back early, through align)
ROOT = Path(__file__).resolve().parent.parent
MDLL = ROOT / "spice" / "tv_mdll.spice"

PORTS = {
    "tv_refbuf": "vdd vss refin ref",
    "tv_mux": "vdd vss ref fbk win force byp out ref_pd fb_pd frcb",
    "tv_line": "vdd vss in out tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3",
    "tv_div8": "vdd vss tap1 tap2 rstb inj_en win div q0 q1 q2 q3",
    "tv_lockwin": "vdd vss ref fbk taps4 win early late",
    "tv_outbuf": "vdd vss in out",
    "tv_vcinit": "vdd vss en %s vctl" % " ".join(blocks.LADDER_SELECTS),
    "tv_loopcap": "vctl vss",
}
COLUMNS = ("ref", "fbk", "clkout", "win", "early", "late", "frcb", "vctl", "ilw")
PROBES = {"ilw": "i(Vlw)"}     # the lock window's own supply current


def log(msg):
    """Plain text for the bench log (never in 'name = number' form)."""
    print(msg.replace("=", ":"), flush=True)


# ---- measurements ------------------------------------------------------------------------------

def half_periods(t_rise, t_fall):
    """Every half-period between consecutive crossings of one signal: an array of durations.

    Rising and falling crossings are merged in time order; they must alternate (else
    MeasureError: a missed or doubled crossing). The first half-period starts at the first
    crossing and the last ends at the last one, so the record's partial ends do not count.
    """
    r = measure._times(t_rise, "t_rise", 1)
    f = measure._times(t_fall, "t_fall", 1)
    t = np.concatenate((r, f))
    kind = np.concatenate((np.ones(r.size, int), np.zeros(f.size, int)))
    order = np.argsort(t, kind="stable")
    t, kind = t[order], kind[order]
    if np.any(np.diff(t) <= 0):
        raise MeasureError("a rising and a falling crossing coincide")
    if np.any(kind[1:] == kind[:-1]):
        k = int(np.flatnonzero(kind[1:] == kind[:-1])[0])
        raise MeasureError("two %s crossings in a row at %.6g s" %
                           ("rising" if kind[k] else "falling", t[k]))
    if t.size < 2:
        raise MeasureError("fewer than two crossings: no half-period")
    return np.diff(t)


def narrowest_half_period(t_rise, t_fall, period):
    """(share, time): the narrowest half-period of half_periods as a fraction of PERIOD (the
    locked output period), and the time at which it starts."""
    per = measure._scalar(period, "period", positive=True)
    hp = half_periods(t_rise, t_fall)
    t = np.sort(np.concatenate((measure._times(t_rise, "t_rise", 1),
                                measure._times(t_fall, "t_fall", 1))))
    k = int(np.argmin(hp))
    return float(hp[k] / per), float(t[k])


def first_window_holds(t_release, t_fbk_rise, t_win_rise, t_win_fall, n=N):
    """Whether the first window after the restart holds fbk's N-th rising edge after it.

    T_RELEASE: the restart (the reference's rising crossing that releases the force flop).
    Returns (holds, t_n): the N-th rising edge of fbk after T_RELEASE, and whether the first
    window opening after T_RELEASE opens before it and closes after it. Too few edges, or no
    window, raise MeasureError.
    """
    t_rel = measure._scalar(t_release, "t_release")
    tf = measure._times(t_fbk_rise, "t_fbk_rise", 1)
    wr = measure._times(t_win_rise, "t_win_rise", 1)
    wf = measure._times(t_win_fall, "t_win_fall", 1)
    n = measure._count(n, "n", 1)
    after = tf[tf > t_rel]
    if after.size < n:
        raise MeasureError("%d fbk rising edges after the restart, need %d" % (after.size, n))
    t_n = float(after[n - 1])
    opens = wr[wr > t_rel]
    if opens.size == 0:
        raise MeasureError("no window opens after the restart at %.6g s" % t_rel)
    closes = wf[wf > opens[0]]
    if closes.size == 0:
        raise MeasureError("the first window after the restart does not close")
    return bool(opens[0] < t_n < closes[0]), t_n


def duty_pct(t_rise, t_fall):
    """(min, max) duty at clkout over the given crossings, in % (measure.duty)."""
    d = measure.duty(t_rise, t_fall)
    return 100.0 * d.low, 100.0 * d.high


def vctl_excursion(t, v, t_on, t_off):
    """(dv, t_x): the signed excursion dv = v(t_x) - v(t_on) of largest magnitude over
    [T_ON, T_OFF], V (vctl) interpolated linearly at both ends, which must lie within the
    record. While the ladder drives vctl this is the tap's quantisation (vctl going to the
    tap, at most half a step) plus the kick of the ladder's switching on."""
    t = measure._times(t, "t", 2)
    v = measure._array(v, "v", 2)
    if v.size != t.size:
        raise MeasureError("t and v differ in length (%d, %d)" % (t.size, v.size))
    t_on, t_off = measure._scalar(t_on, "t_on"), measure._scalar(t_off, "t_off")
    if not t[0] <= t_on < t_off <= t[-1]:
        raise MeasureError("window [%g, %g] s is empty or outside the record [%g, %g] s"
                           % (t_on, t_off, t[0], t[-1]))
    inside = (t > t_on) & (t < t_off)
    v0 = np.interp(t_on, t, v)
    tw = np.concatenate(([t_on], t[inside], [t_off]))
    d = np.concatenate(([v0], v[inside], [np.interp(t_off, t, v)])) - v0
    k = int(np.argmax(np.abs(d)))
    return float(d[k]), float(tw[k])


# ---- the deck ----------------------------------------------------------------------------------

def pwl(changes, vdd_expr="{vdd}", initial=0):
    """A PWL source's points from (t, level) changes (level 0 or 1), EDGE-long ramps."""
    pts = ["0 %s" % (vdd_expr if initial else "0")]
    level = initial
    for t, new in sorted(changes):
        if new == level:
            continue
        a, b = (vdd_expr, "0") if level else ("0", vdd_expr)
        pts.append("%.6gn %s" % (t * 1e9, a))
        pts.append("%.6gn %s" % ((t + EDGE) * 1e9, b))
        level = new
    return "pwl(" + " ".join(pts) + ")"


def ref_changes(rises, stuck_high_at=None, stuck_low_after=None, falls=None):
    """Reference transitions: each rise at r (ramp start), its fall at r + T_REF / 2 (or at
    FALLS[k], a dict by index). A stuck reference: STUCK_HIGH_AT, the index of the rise after
    which it stays high; STUCK_LOW_AFTER, the index of the rise whose fall is the last edge."""
    ch = []
    falls = falls or {}
    for k, r in enumerate(rises):
        ch.append((r, 1))
        if stuck_high_at is not None and k >= stuck_high_at:
            break
        ch.append((falls.get(k, r + T_REF / 2), 0))
        if stuck_low_after is not None and k >= stuck_low_after:
            break
    return ch


def netlist_ports(env):
    """{cell: ports} of the .subckt lines of $SIGNOFF_NETLIST; SimError where a cell the bench
    wires is missing or its ports differ from PORTS (a cell is never wired by a stale order)."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    found = {}
    for m in re.finditer(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)", text, re.IGNORECASE | re.MULTILINE):
        found[m.group(1).lower()] = " ".join(p for p in m.group(2).split() if "=" not in p)
    for cell, ports in PORTS.items():
        if cell not in found:
            raise spice.SimError("the netlist holds no cell %s" % cell)
        if found[cell] != ports:
            raise spice.SimError("%s has ports '%s'; the bench wires '%s'" % (cell, found[cell], ports))
    return found


def reset_gate_lines():
    """The top level's divider-reset gate (rstd = frcb AND bias_en) and its wire, read from
    tv_mdll: its devices XMR* and Cwrst, as they stand there."""
    body, inside = [], False
    for line in MDLL.read_text().splitlines():
        s = line.strip()
        if s.lower().startswith(".subckt tv_mdll"):
            inside = True
        elif s.lower().startswith(".ends"):
            inside = False
        elif inside and (s.startswith("XMR") or s.startswith("Cwrst")):
            body.append(s)
    if not any(s.startswith("XMR") for s in body) or not any("rstd" in s.split()[1:4] for s in body):
        raise spice.SimError("tv_mdll holds no divider-reset gate driving rstd")
    return "\n".join(body)


def tap_code(v, vdd):
    """The ladder's tap nearest V: taps at about (0.222 + 0.00794 code) vdd (tv_vcinit)."""
    return int(min(63, max(0, round((v / vdd - 0.222) / 0.00794))))


def deck(env, band, v0, rises, controls, tstop, stuck=None, code=None, title="modes",
         ref_falls=None, tmax=TMAX):
    """One run. CONTROLS: {name: (initial, [(t, level), ...])} for force, byp, inj_en, vc_en.
    CODE: the ladder's tap, or None for a run in which the ladder stays off: tv_vcinit is then
    left out (its one off gate on vctl is a load of well under 1 fF against the loop
    capacitor's 4 pF, and it halves the run's time). REF_FALLS: {k: t} fall times in place of
    r_k + T_REF / 2. TMAX: the run's largest time step."""
    bits = ["vdd" if (band >> k) & 1 else "vss" for k in range(4)]
    if code is None:
        vci = "* the ladder stays off in this run: tv_vcinit left out"
        if "vc_en" in controls:
            raise spice.SimError("a run without the ladder cannot switch vc_en")
    else:
        sel = blocks.ladder_selects(code, hi="vdd", lo="vss")
        vci = "xvci  vdd vss vc_en %s vctl tv_vcinit" % " ".join(sel[p] for p in blocks.LADDER_SELECTS)
    kw = {}
    if stuck == "high":
        kw["stuck_high_at"] = len(rises) - 1
    elif stuck == "low":
        kw["stuck_low_after"] = len(rises) - 1
    src = ["Vref refsrc vss %s" % pwl(ref_changes(rises, falls=ref_falls, **kw)),
           "Rref refsrc refin %d" % R_SRC]
    for name in ("force", "byp", "inj_en") + (("vc_en",) if code is not None else ()):
        init, ch = controls.get(name, (0, []))
        src.append("V%s s%s vss %s" % (name, name, pwl(ch, initial=init)))
        src.append("R%s s%s %s %d" % (name, name, name, R_SRC))
    return """* Tervane modes bench, {title}: corner {corner}, band {band}, vctl preset {v0:.5f} V
{pre}
.include {kit}
.options method=trap
* the operating point: at ff_cold plain Newton does not converge in the default 100
* iterations (nor in 3000); with 1000 a try, dynamic gmin stepping finishes where it failed
* and true gmin or source stepping then took 3500-7100 iterations, 2.5-4.7 s a run
.options itl1=1000
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vbias sbias vss {{vdd}}
Rbias sbias bias_en {rsrc}
* the reference (a pad driver: 100 ps edges behind {rsrc} ohm) and the logic's controls
{src}
xref  vdd vss refin ref tv_refbuf
xmux  vdd vss ref fbk win force byp lin ref_pd fb_pd frcb tv_mux
xline vdd vss lin fbk tap1 tap2 taps1 taps4 vctl {b0} {b1} {b2} {b3} tv_line
xdiv  vdd vss tap1 tap2 rstd inj_en win div q0 q1 q2 q3 tv_div8
* the lock window on its own source from the same supply, so that its power can be read
Vlw vlw 0 {{vdd}}
xlw   vlw vss ref fbk taps4 win early late tv_lockwin
xout  vdd vss fbk clkout tv_outbuf
{vci}
xcap  vctl vss tv_loopcap
* the top level's divider reset, from tv_mdll
{rst}
* the PFD's inputs (estimates: its input gates and wire); the logic's inputs
Cpr ref_pd vss 5f
Cpf fb_pd vss 5f
Cpw win vss 8f
Cdiv div vss 10f
Cq0 q0 vss 5f
Cq1 q1 vss 5f
Cq2 q2 vss 5f
Cq3 q3 vss 5f
Ce early vss 5f
Cl late vss 5f
Cs1 taps1 vss 2f
* the serializer's clock input: a kit clkbuf_16 on its own supply, plus 50 fF of wire
Vser vser 0 {{vdd}}
xser clkout vss vss vser vser serck sky130_fd_sc_hd__clkbuf_16
Cser serck vss 20f
Cwout clkout vss 50f
.ic v(vctl)={v0:.6f} v(xmux.frc)={{vdd}}
.tran 5p {tstop:.6g}n 0 {tmax:g}p
* only the vectors read back are kept (every node's made the runs a few per cent slower)
.save {cols}
.control
run
wrdata modes.dat {cols}
.endc
.end
""".format(title=title, corner=env["SIGNOFF_CORNER"], band=band, v0=v0, pre=spice.preamble(env),
           kit=KIT_HD, rsrc=R_SRC, src="\n".join(src), b0=bits[0], b1=bits[1], b2=bits[2],
           b3=bits[3], vci=vci,
           rst=reset_gate_lines(), tstop=tstop * 1e9, tmax=tmax * 1e12,
           cols=" ".join(PROBES.get(c, "v(%s)" % c) for c in COLUMNS))


def run_case(env, folder, text):
    """Run one deck in FOLDER; returns (t, {column: vector}).

    At ngspice's default tolerance a run can stop with 'timestep too small' at a source's
    breakpoint (seen once at tt, the reference's ramp meeting fbk's edge); that run, and only
    that, is repeated once at reltol = 1e-4 and the log says so. Any other failure, or a second
    one, stands."""
    try:
        spice.run(text, folder, "modes")
    except spice.SimError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        log("%s: %s; repeated at reltol 1e-4" % (Path(folder).name, exc))
        spice.run(text.replace(".options method=trap\n", ".options method=trap reltol=1e-4\n"),
                  folder, "modes")
    t, vecs = spice.read_wrdata(Path(folder) / "modes.dat", len(COLUMNS))
    return t, dict(zip(COLUMNS, vecs))


def edges(t, w, name, vdd, edge, at_least=0):
    return measure.crossings(t, w[name], vdd / 2, edge, at_least=at_least)


# ---- setting the ring up -------------------------------------------------------------------------

def free_run(env, folder, band, v, period_only=False):
    """The ring restarted by the reference with injection off: (first error, mean period).

    first error = fbk's 8th rising edge after the restart less the next reference edge at the
    mux's pins (positive: the ring late, slow); the mean period of fbk's rising edges 2..8.
    PERIOD_ONLY: a run of 0.6 reference periods at TMAX_BAND, for the period alone (first error
    None): the band search's."""
    rises = [T0, T0 + T_REF]
    tstop = T0 + (0.6 if period_only else 1.15) * T_REF
    t, w = run_case(env, folder, deck(env, band, v, rises, {}, tstop, title="free ring",
                                      tmax=TMAX_BAND if period_only else TMAX))
    vdd = float(env["SIGNOFF_VDD"])
    tr = edges(t, w, "ref", vdd, "rise", 1 if period_only else 2)
    tf = edges(t, w, "fbk", vdd, "rise")
    after = tf[tf > tr[0]]
    if period_only and after.size < 3:
        # a band far slower than N f_ref (ss_hot's slow bands): its period is at least the run
        # over the edges seen, enough for the search to go faster
        log("band %d at %.3f V: %d rising edges in %.1f ns, slower than %.0f MHz" % (
            band, v, after.size, (tstop - tr[0]) * 1e9, 1e-6 * (after.size + 1) / (tstop - tr[0])))
        return None, float((tstop - tr[0]) / (after.size + 1))
    if after.size < 3:
        raise spice.SimError("the free ring gave %d rising edges in %.1f ns at band %d, %.3f V"
                             % (after.size, (tstop - T0) * 1e9, band, v))
    period = float(np.mean(np.diff(after[1:N])))
    if period_only or after.size < N:
        return None, period         # a ring too slow for 8 edges: its period only
    return float(after[N - 1] - tr[1]), period


def set_up_ring(env, folder):
    """Band by binary search at VC_MID (nearest N f_ref), then vctl by secant steps on the first
    error until it is within 2 ps; returns (band, v0, kt) with kt = |dT/dvctl| per period."""
    target = T_OUT
    lo, hi, tried = 0, 15, {}
    while lo <= hi:
        b = (lo + hi) // 2
        tried[b] = free_run(env, folder / ("band%d" % b), b, VC_MID, period_only=True)[1]
        if tried[b] > target:       # too slow: a faster band
            lo = b + 1
        else:
            hi = b - 1
    band = min(tried, key=lambda b: abs(tried[b] - target))
    log("band search at %.2f V: %s -> band %d" % (VC_MID, ", ".join(
        "b%d %.1f MHz" % (b, 1e-6 / p) for b, p in sorted(tried.items())), band))
    va, vb = VC_MID, VC_MID + 0.04
    with ThreadPoolExecutor(WORKERS) as ex:
        fa = ex.submit(free_run, env, folder / "v0", band, va)
        fb = ex.submit(free_run, env, folder / "v1", band, vb)
        ea, eb = fa.result()[0], fb.result()[0]
    if ea is None or eb is None:
        raise spice.SimError("the free ring is too slow for 8 edges at band %d near %.2f V"
                             % (band, VC_MID))
    for k in range(2, 8):
        if eb == ea:
            raise spice.SimError("the first error does not move with vctl (band %d)" % band)
        vn = vb - eb * (vb - va) / (eb - ea)
        if not 0.35 <= vn <= 1.35:
            raise spice.SimError("no control voltage in 0.4-1.3 V puts the free ring's 8th edge "
                                 "on the reference (band %d, step to %.3f V)" % (band, vn))
        va, ea = vb, eb
        vb, eb = vn, free_run(env, folder / ("v%d" % k), band, vn)[0]
        if eb is None:
            raise spice.SimError("the free ring is too slow for 8 edges at band %d, %.3f V"
                                 % (band, vn))
        log("vctl %.5f V: first error %.2f ps" % (vb, eb * 1e12))
        if abs(eb) < 2e-12:
            kt = abs((eb - ea) / (vb - va)) / N
            return band, vb, kt
    raise spice.SimError("no vctl within 2 ps of lock after 6 secant steps (band %d)" % band)


# ---- the cases -----------------------------------------------------------------------------------
#
# A run is a list of reference rising edges, the controls' changes, its end, and its parts: the
# cases it holds, each with the stretch of the record that is its own ("span") and what the
# reading needs (a restart's reference edge, a stop, the lock periods). Holdover and bypass are a
# run each (the ladder on; their vctl must start from the same preset); the bypass entries as
# tv_seq drives them one run with the ladder, each from the previous one's locked window (an
# align's release restarts ring and divider on the grid). The ring-only cases run
# one after another where a case leaves the ring on the reference's grid, so that they share one
# restart and its lead-in: the aligns at 0-80 % and then the reference stuck high; the tolerance
# sweep, the align at 90 % and then the reference stuck low. The flag steps leave the ring off
# the grid and are a run of their own. A stuck reference ends its run. Loss of reference, which
# would mask injection after 4 divided cycles, is the logic's and not in this bench (design
# review R6).

RESTART_END = T0 + T_REF / 2    # the run's restart: from t = 0 to the reference's first fall
TAIL = 0.2      # reference periods from a run's last locked window to its end: that window closes
#                 about 0.33 T after its reference edge and the injected edge's half-periods are
#                 the locked ones again 1.5 T after it (holdover, tt, e5ce577's bench: the
#                 narrowest half-period starts 0.20 ns after the edge and ends 0.91 ns after it;
#                 the next one, 51.98 %, ends 1.72 ns after it)


def rises_from(phases):
    """Reference rising edges r_k = T0 + k T_REF + phase_k (phase in seconds)."""
    return [T0 + k * T_REF + p for k, p in enumerate(phases)]


def case_holdover(early_frac=0.1, n=HOLD_PERIODS):
    """Locked for 2 windows (r_1, r_2); holdover from r_2 + T_REF/2 (inj_en low, the ladder on
    at the tap nearest vctl: second design review S4); the reference EARLY_FRAC of T early
    from r_(3+N) on (design review R10: the reference back early after drift); exit: the ladder
    off at r_(2+N) + 3/4 T_REF, align requested for r_(3+N)..r_(4+N) (the force flop sets on the
    ring's first falling edge after the reference falls, the reference's rise at r_(4+N)
    restarts ring and divider), inj_en high with the request's end at r_(4+N) (the divider
    retimes it to its next state 1111, so it acts between windows); a locked window at
    r_(5+N)."""
    ph = [0.0] * (3 + n) + [-early_frac * T_OUT] * 3
    r = rises_from(ph)
    c = {"inj_en": (1, [(r[2] + T_REF / 2, 0), (r[4 + n] + CLK_Q, 1)]),
         "vc_en": (0, [(r[2] + T_REF / 2, 1), (r[2 + n] + 0.75 * T_REF, 0)]),
         "force": (0, [(r[3 + n] + CLK_Q, 1), (r[4 + n] + CLK_Q, 0)])}
    tstop = r[5 + n] + TAIL * T_REF
    return r, c, tstop, {"ladder": True, "parts": {"holdover": {
        "span": (0.0, tstop), "release": 4 + n, "lock": (1, 2), "exit_check": 3 + n}}}


def case_bypass():
    """Locked for 2 windows; inj_en low and the ladder on at r_2 + T_REF/2; align requested for
    r_3..r_4 and byp high at r_3 + 3/4 T_REF (the force flop set, the line on the low
    reference): bypass from r_4 (the output is the reference through line and buffer); exit:
    align for r_4..r_5, byp low and the ladder off at r_4 + 3/4 T_REF, release at r_5, inj_en
    high with the request's end; a locked window at r_6."""
    r = rises_from([0.0] * 7)
    c = {"inj_en": (1, [(r[2] + T_REF / 2, 0), (r[5] + CLK_Q, 1)]),
         "vc_en": (0, [(r[2] + T_REF / 2, 1), (r[4] + 0.75 * T_REF, 0)]),
         "force": (0, [(r[3] + CLK_Q, 1), (r[5] + CLK_Q, 0)]),
         "byp": (0, [(r[3] + 0.75 * T_REF, 1), (r[4] + 0.75 * T_REF, 0)])}
    tstop = r[6] + TAIL * T_REF
    return r, c, tstop, {"ladder": True, "parts": {"bypass": {
        "span": (0.0, tstop), "release": 5, "lock": (1, 2)}}}


def add_align(r, falls, force, inj, pct, name, parts, start, inj_on=True):
    """Append one align at PCT % of T to a run's reference edges R (design review R7, R10).

    From the base edge r_b, R's last (the restart from the preset force flop, or a locked
    window: the ring ran on the reference's grid up to it): the request from r_b + CLK_Q to
    r_(b+1) + CLK_Q, injection off over it (inj_en low with the request where it was on); the
    reference's fall after r_b comes d = PCT/100 T late, and every later edge with it, so the
    ring's falling edge that sets the flop, and the release at r_(b+1), meet the ring at that
    phase; inj_en high with the request's end (the divider retimes it to act between windows);
    the first window at r_(b+2) = r_b + 2 T_REF + d. INJ_ON: injection on up to r_b. FALLS,
    FORCE, INJ: the reference's falls by edge and the two controls' changes, added to. Adds the
    part NAME to PARTS, its stretch from START to a quarter period after its first window;
    returns that end."""
    d = pct / 100.0 * T_OUT
    b = len(r) - 1
    if inj_on:
        inj.append((r[b] + CLK_Q, 0))
    force.append((r[b] + CLK_Q, 1))
    falls[b] = r[b] + T_REF / 2 + d
    r.append(r[b] + T_REF + d)                      # the release, r_(b+1)
    force.append((r[b + 1] + CLK_Q, 0))
    inj.append((r[b + 1] + CLK_Q, 1))
    r.append(r[b + 1] + T_REF)                      # the first window, r_(b+2)
    end = r[b + 2] + T_REF / 4
    parts[name] = {"span": (start, end), "release": b + 1}
    return end


def add_bypass(r, falls, ch, name, parts, start, pct=None, hold=1):
    """Append one bypass, entered and left as tv_seq drives it, to a run's reference edges R.

    tv_seq's controls come from its falling-edge flops (CLK_Q after the reference's fall): from
    the base edge r_b, R's last (a locked window), on r_b's fall:
    - PCT None, bypass from lock (enter_bypass): inj_en low, the ladder on (vc_en) and byp high
      together, with no align request; byp rises on fall e = b;
    - PCT given, bypass from holdover: inj_en low and the ladder on (enter_hold); r_(b+1) on the
      grid (the divider retimed inj_en before the fall, so its window is still armed); the
      reference's fall after r_(b+1) and every later edge PCT/100 T late, so the free ring meets
      byp, high on that fall (e = b + 1), PCT % of T later in its cycle than from lock.
    Bypass for HOLD reference periods; byp low on the fall of r_(e+HOLD) (enter_check: the
    ladder stays on, injection off); align for one reference period from r_(e+HOLD+1) to
    r_(e+HOLD+2) (rise to rise; the free ring counts over r_(e+HOLD)..r_(e+HOLD+1) here, its
    CHECK and ALIGN waits in the logic); inj_en high and the ladder off on the fall of
    r_(e+HOLD+2) (ALIGN -> TRACK), after the divider's retiming at its entry to S4 about
    3.6 T after the release, so the first window is at r_(e+HOLD+4) and holds fbk's 16th rising
    edge after the release, one locked window. FALLS, CH ({control: [(t, level)]}): added to.
    Adds the part NAME to PARTS, its stretch from START to a quarter period after that window;
    returns that end."""
    b = len(r) - 1
    t_in = r[b] + T_REF / 2 + CLK_Q
    ch["inj_en"].append((t_in, 0))
    ch["vc_en"].append((t_in, 1))
    d = 0.0
    if pct is None:
        e = b
    else:
        d = pct / 100.0 * T_OUT
        r.append(r[b] + T_REF)                      # r_(b+1), on the grid
        e = b + 1
        falls[e] = r[e] + T_REF / 2 + d
    ch["byp"].append((r[e] + T_REF / 2 + d + CLK_Q, 1))
    r.append(r[e] + T_REF + d)                      # bypass: r_(e+1) .. r_(e+HOLD)
    for _ in range(hold - 1):
        r.append(r[-1] + T_REF)
    ch["byp"].append((r[-1] + T_REF / 2 + CLK_Q, 0))
    r.append(r[-1] + T_REF)                         # r_(e+HOLD+1): the align request
    ch["force"].append((r[-1] + CLK_Q, 1))
    r.append(r[-1] + T_REF)                         # r_(e+HOLD+2): align's release
    k_rel = len(r) - 1
    ch["force"].append((r[-1] + CLK_Q, 0))
    ch["inj_en"].append((r[-1] + T_REF / 2 + CLK_Q, 1))
    ch["vc_en"].append((r[-1] + T_REF / 2 + CLK_Q, 0))
    r.append(r[-1] + T_REF)                         # free: its window not yet armed
    r.append(r[-1] + T_REF)                         # the locked window
    end = r[-1] + T_REF / 4
    parts[name] = {"span": (start, end), "release": k_rel, "edge": 2 * N}
    return end


BYPASS_PHASES = (10, 20, 40, 70)   # bypass from holdover: the ring's phase at byp's rise, % of
# T later than from lock (phase 0 is bypass_from_lock's). A select that turns to the low reference
# as byp rises can cut only the line's low half (lin low from fbk's rise for about T/2): the
# phases sample it 0.1 T apart and the high half at two points. With byp straight into the
# select, clkout's half-period fell below 40 % at every corner only for byp 0.4-0.6 ns after the
# reference's fall starts, 0.1-0.3 ns after the bench's CLK_Q (scratch runs of the free ring with
# byp in 0.05-0.1 ns steps: 15-18 % at 0.4 ns, 29-30 % at 0.5, 38 % at 0.6, 44.5-45 % at 0.7; at
# 0.3 ns, 0.35 at ff_cold, the line swallowed the runt): phases 0.25 T apart missed it at tt and
# ss_hot
BYPASS_LOCK_HOLD = 2              # reference periods of bypass entered from lock
BYPASS_HOLD_HOLD = 1              # and from holdover (the entry's phase is what each case is for)


def case_bypass_entries(phases=BYPASS_PHASES):
    """Bypass from lock, then from holdover at each phase of PHASES, in one run with the ladder,
    every control as tv_seq drives it (add_bypass).

    From the restart at r_0 and two locked windows (r_1, r_2): bypass_from_lock on r_2's fall,
    held BYPASS_LOCK_HOLD periods; then bypass_from_hold_PP for each phase of PHASES, each from
    the previous one's locked window, held BYPASS_HOLD_HOLD periods. The run ends TAIL after the
    last locked window, the last part's stretch with it."""
    r, falls, parts = [T0, T0 + T_REF, T0 + 2 * T_REF], {}, {}
    ch = {"inj_en": [], "vc_en": [], "byp": [], "force": []}
    start = add_bypass(r, falls, ch, "bypass_from_lock", parts, 0.0, hold=BYPASS_LOCK_HOLD)
    for pct in phases:
        start = add_bypass(r, falls, ch, "bypass_from_hold_%02d" % pct, parts, start, pct=pct,
                           hold=BYPASS_HOLD_HOLD)
    tstop = r[-1] + TAIL * T_REF
    last = list(parts)[-1]
    parts[last]["span"] = (parts[last]["span"][0], tstop)
    c = {"inj_en": (1, ch["inj_en"]), "vc_en": (0, ch["vc_en"]), "byp": (0, ch["byp"]),
         "force": (0, ch["force"])}
    return r, c, tstop, {"ladder": True, "falls": falls, "parts": parts}


STUCK_HIGH_ALIGNS = ALIGN_PHASES[:-1]   # the aligns before the stuck-high stop
STUCK_LOW_ALIGNS = ALIGN_PHASES[-1:]    # after the tolerance sweep, before the stuck-low stop


def case_align_stuck_high(phases=STUCK_HIGH_ALIGNS):
    """Align at each phase of PHASES in turn, then the reference stuck high (design review R6),
    in one run with injection on only between an align's release and its next request.

    The first align starts from the restart at r_0, injection off from the start (the former run
    of its own to its first window); each next one from the previous one's first window
    (add_align). Then, locked for 2 windows (the last align's first window and one more), the
    reference stops high at the next rise, and the run goes on for 2 more reference periods and
    the flags' reading (the former stuck-high run from its stop on)."""
    r, falls, force, inj, parts = [T0], {}, [], [], {}
    start = 0.0
    for k, pct in enumerate(phases):
        start = add_align(r, falls, force, inj, pct, "align_%02d" % pct, parts, start,
                          inj_on=k > 0)
    r.append(r[-1] + T_REF)                         # the second locked window
    r.append(r[-1] + T_REF)                         # the reference rises and stays high
    tstop = r[-1] + 2.45 * T_REF
    parts["stuck_high"] = {"span": (start, tstop), "stuck": "high", "stop": len(r) - 1}
    c = {"inj_en": (0, inj), "force": (0, force)}
    return r, c, tstop, {"stuck": "high", "falls": falls, "parts": parts}


FLAG_STEPS = (0, -0.15, -0.15, 0, 0.45, 0.30, 0.15, 0, 0)
TOL_STEPS = ((0.02, 0.04, 0.06, 0.08),)


def case_flags(steps=FLAG_STEPS):
    """In lock, the reference's phase (fractions of T) per period: STEPS. An injected step
    moves the ring with it: -0.15 is one early cycle and the step back one late cycle of 0.15 T;
    +0.45 lies past the window's close (not injected: the ring keeps its phase), +0.30 too, and
    the steps back come in 0.15 T, a few tolerances each, as in track (a larger early step would
    be injected at the window's opening and cut a half-period short: the architecture sends every
    larger step through align). Each cycle is judged by its measured error e. A run of its own:
    the ring does not come back onto the reference's grid within the run (at tt the last two
    periods on the grid read -0.19 T and -0.09 T; at ss_hot two early steps have thrown it into
    runts), so no case can follow it."""
    r = rises_from([f * T_OUT for f in steps])
    tstop = r[-1] + 0.45 * T_REF
    return r, {"inj_en": (1, [])}, tstop, {"parts": {"flags": {"span": (0.0, tstop),
                                                               "flags": True}}}


def case_tol_stuck_low(tol_steps=TOL_STEPS, phases=STUCK_LOW_ALIGNS):
    """The lock window's tolerance sweeps, aligns, and the reference stuck low, in one run,
    injection on but over the aligns' requests.

    tol_k: in lock for one window (after the restart for the first, r_0 then r_1), then for each
    step a of TOL_STEPS[k]: the reference a T early for one period and back the next, so one
    cycle reads e = -a and the next +a (the injected edge takes the ring along): both tolerances
    from one sweep. The first is the former run of its own up to its last window.
    align_PP for each phase of PHASES (add_align), the first from the last sweep's last window
    (the step back: the ring follows the injected edge onto the reference's grid), each next one
    from the previous one's first window.
    stuck_low: locked for 2 windows (the last align's first window and one more), the reference
    stops low after the second one's fall, and the run goes on for 2 more windows and the flags'
    reading (the former stuck-low run from its last window on)."""
    ph, bounds = [0.0], []
    for steps in tol_steps:
        bounds.append(len(ph))
        ph.append(0.0)
        for a in steps:
            ph += [-a * T_OUT, 0.0]
    r = rises_from(ph)
    parts = {}
    # each sweep's windows: those of its reference edges (a window opens about 0.3 T before the
    # edge and closes 0.33 T after it); the last ends a quarter period after its last edge
    ends = [r[k] - T_REF / 2 for k in bounds[1:]] + [r[-1] + T_REF / 4]
    start = 0.0
    for k, end in enumerate(ends):
        parts["tol_%d" % k] = {"span": (start, end), "flags": True}
        start = end
    falls, force, inj = {}, [], []
    for pct in phases:
        start = add_align(r, falls, force, inj, pct, "align_%02d" % pct, parts, start)
    r.append(r[-1] + T_REF)                         # the second locked window, the last rise
    tstop = r[-1] + 3.45 * T_REF
    parts["stuck_low"] = {"span": (start, tstop), "stuck": "low", "stop": len(r) - 1}
    c = {"inj_en": (1, inj), "force": (0, force)}
    return r, c, tstop, {"stuck": "low", "falls": falls, "parts": parts}


# ---- reading a run -------------------------------------------------------------------------------

def read_flags(t, w, vdd, span=None):
    """(t_f, e, early, late) per complete window of the run (lockwin.armed_errors), the flags
    read 2 T after the window's close (after the samplers' update, long before the next
    window). SPAN (a, b): only the windows that close within it."""
    wr, wf = edges(t, w, "win", vdd, "rise", 1), edges(t, w, "win", vdd, "fall", 1)
    tf = edges(t, w, "fbk", vdd, "rise", 1)
    tr = edges(t, w, "ref", vdd, "rise", 0)
    t_f, e, t_close = lockwin.armed_errors(wr, wf, tf, tr, T_OUT)
    when = t_close + 2 * T_OUT
    keep = when < t[-1]
    if span is not None:
        keep &= (t_close >= span[0]) & (t_close < span[1])
    t_f, e, when = t_f[keep], e[keep], when[keep]
    return (t_f, e, lockwin.levels_at(t, w["early"], when, vdd),
            lockwin.levels_at(t, w["late"], when, vdd))


def narrowest_over(t_rise, t_fall, spans, period):
    """(share, time): narrowest_half_period over the crossings within each of SPANS [(a, b), ...]
    in turn (never a half-period across the gap between two spans), the narrowest of them."""
    if not spans:
        raise MeasureError("no span to read")
    best = None
    for sp in spans:
        x = narrowest_half_period(in_span(t_rise, sp), in_span(t_fall, sp), period)
        if best is None or x[0] < best[0]:
            best = x
    return best


def case_spans(part):
    """The stretches over which a case's half-periods are read: its own, and the run's restart
    from the preset force flop (up to the reference's first fall, the same in every run) where
    its own starts later, as its former run of its own held both."""
    a, b = part["span"]
    return [(a, b)] if a <= 0.0 else [(0.0, RESTART_END), (a, b)]


def in_span(x, span):
    """The times of X within SPAN (a, b), a <= x < b."""
    x = np.asarray(x, dtype=float)
    return x[(x >= span[0]) & (x < span[1])]


def stuck_times(r, part):
    """(t_last, last_edge) of a stuck part: t_last, the reference rise at which it stops (high)
    or the one it misses (low), from which the output's edges are counted a period at a time;
    last_edge, the reference's last edge (that rise, or the last fall)."""
    k = part["stop"]
    if part["stuck"] == "high":
        return r[k], r[k]
    return r[k] + T_REF, r[k] + T_REF / 2


def main():
    t_wall = time.time()
    env = spice.signoff_env()
    netlist_ports(env)
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"]) / "modes"
    band, v0, kt = set_up_ring(env, folder / "setup")
    code = tap_code(v0, vdd)
    log("band %d, vctl %.5f V (ladder tap %d in holdover and bypass), Kt %.3f ns/V" % (
        band, v0, code, kt * 1e9))
    print("band = %d" % band)
    print("vlock_v = %.5f" % v0)
    print("kt_ns_per_v = %.4f" % (kt * 1e9))

    runs_def = {"holdover": case_holdover(), "bypass": case_bypass(),
                "bypass_entries": case_bypass_entries(),
                "align_stuck_high": case_align_stuck_high(), "flags": case_flags(),
                "tol_stuck_low": case_tol_stuck_low()}
    # every case: (its run, its part)
    cases = {}
    for run, (_, _, _, meta) in runs_def.items():
        for name, part in meta["parts"].items():
            cases[name] = (run, part)
    first = ["holdover", "bypass", "stuck_high", "stuck_low"]
    cases = {n: cases[n] for n in first + [n for n in cases if n not in first]}
    t_sim = time.time()

    def one(run):
        r, c, tstop, meta = runs_def[run]
        text = deck(env, band, v0, r, c, tstop, stuck=meta.get("stuck"),
                    code=code if meta.get("ladder") else None, title=run,
                    ref_falls=meta.get("falls"))
        return run_case(env, folder / run, text)

    # the longest runs first (a run with the ladder costs about twice a ring-only one a
    # nanosecond), so that two workers finish together
    order = sorted(runs_def, key=lambda n: -runs_def[n][2] * (2 if runs_def[n][3].get("ladder")
                                                                   else 1))
    # the ring's power by block from the same band and vctl (benches/power.py), beside the cases
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {n: ex.submit(one, n) for n in order}
        f_power = ex.submit(power.measure_power, env, folder / "power", band, v0)
        runs = {n: futs[n].result() for n in order}
        power_figures = f_power.result()
    log("%d runs and the power run: %.0f s of wall time with %d ngspice processes"
        % (len(runs), time.time() - t_sim, WORKERS))
    for name, text in power_figures:
        print("%s = %s" % (name, text))

    def rises(run):
        return runs_def[run][0]

    # half-periods at clkout over every mode-switch case, each over its own stretch of its run
    # and the run's restart
    worst = (1e9, "")
    for name, (run, part) in cases.items():
        if part.get("flags"):
            continue        # the reference placed where no mode switch puts it
        t, w = runs[run]
        rr, ff = edges(t, w, "clkout", vdd, "rise", 2), edges(t, w, "clkout", vdd, "fall", 2)
        share, at = narrowest_over(rr, ff, case_spans(part), T_OUT)
        log("%s: narrowest half-period at clkout %.2f %% of T, at %.3f ns" % (name, 100 * share,
                                                                             at * 1e9))
        print("hp_%s_pct = %.3f" % (name, 100 * share))
        if share < worst[0]:
            worst = (share, name)
    print("min_half_period_pct = %.3f" % (100 * worst[0]))
    log("narrowest half-period in %s" % worst[1])

    # duty in lock, before any switch: holdover and bypass runs, reference periods 1..2
    lows, highs = [], []
    for name in ("holdover", "bypass"):
        t, w = runs[name]
        r = rises(name)
        lock = cases[name][1]["lock"]
        a, b = r[lock[0]], r[lock[1] + 1]
        rr, ff = edges(t, w, "clkout", vdd, "rise", 2), edges(t, w, "clkout", vdd, "fall", 2)
        lo, hi = duty_pct(rr[(rr > a) & (rr < b)], ff[(ff > a) & (ff < b)])
        lows.append(lo)
        highs.append(hi)
    # the lock window's power, in lock (holdover run, reference periods 1..2: two windows)
    t, w = runs["holdover"]
    r = rises("holdover")
    p_lw = measure.mean_power(t, w["ilw"], vdd, r[1], r[3])
    print("lockwin_power_uw = %.3f" % (p_lw * 1e6))
    print("duty_min_pct = %.3f" % min(lows))
    print("duty_max_pct = %.3f" % max(highs))

    # align: the first window after each restart holds the restart's 8th edge (R7); after the
    # bypass cases' align, whose inj_en comes on the fall after the release as tv_seq raises it,
    # the 16th
    misses = 0
    for name, (run, part) in cases.items():
        if "release" not in part:
            continue
        t, w = runs[run]
        k = part["release"]
        tr = edges(t, w, "ref", vdd, "rise", k + 1)
        t_rel = tr[k]
        n = part.get("edge", N)
        holds, t_n = first_window_holds(t_rel, edges(t, w, "fbk", vdd, "rise", 1),
                                        edges(t, w, "win", vdd, "rise", 1),
                                        edges(t, w, "win", vdd, "fall", 1), n)
        log("%s: restart at %.3f ns, edge %d %.3f ns, first window %s it" % (
            name, t_rel * 1e9, n, t_n * 1e9, "holds" if holds else "MISSES"))
        misses += 0 if holds else 1
    print("align_window_misses = %d" % misses)

    # holdover exit: where the reference stood against the ring when the exit was requested
    t, w = runs["holdover"]
    k = cases["holdover"][1]["exit_check"]
    tr = edges(t, w, "ref", vdd, "rise", k + 1)
    tf = edges(t, w, "fbk", vdd, "rise", 1)
    e_exit = float(measure.pair_errors(tr[k:k + 1], tf, T_OUT)[0])
    print("holdover_exit_ref_frac = %.4f" % (-e_exit / T_OUT))
    log("holdover exit: the reference %.3f T %s than the ring's edge" % (
        abs(e_exit) / T_OUT, "earlier" if e_exit > 0 else "later"))

    # vctl while the ladder is on (holdover, bypass): quantisation and the switching-on kick
    for name in ("holdover", "bypass"):
        t, w = runs[name]
        on, off = [x for x, _ in runs_def[name][1]["vc_en"][1]]
        dv, t_x = vctl_excursion(t, w["vctl"], on, off)
        print("%s_vctl_excursion_mv = %.3f" % (name, dv * 1e3))
        log("%s: vctl moved at most %+.2f mV (at %.2f ns) while the ladder was on, %.2f-%.2f ns" % (
            name, dv * 1e3, t_x * 1e9, on * 1e9, off * 1e9))

    # stuck reference: the ring keeps running (edges per reference period after the stop)
    for name in ("stuck_high", "stuck_low"):
        run, part = cases[name]
        t, w = runs[run]
        rr = edges(t, w, "clkout", vdd, "rise", 2)
        t_last, _ = stuck_times(rises(run), part)
        bounds = t_last + T_REF * np.arange(0, 3)
        counts = np.diff(np.searchsorted(rr, bounds))
        print("%s_edges_min = %d" % (name, int(counts.min())))
        print("%s_edges_max = %d" % (name, int(counts.max())))

    # windows holding no fbk rising edge (runt windows), in every run
    runts = 0
    for name in runs_def:
        t, w = runs[name]
        wr, wf = edges(t, w, "win", vdd, "rise", 0), edges(t, w, "win", vdd, "fall", 0)
        if wr.size == 0 or wf.size == 0 or wf[-1] <= wr[0]:
            continue
        t_f = lockwin.armed_errors(wr, wf, edges(t, w, "fbk", vdd, "rise", 1),
                                   edges(t, w, "ref", vdd, "rise", 0), T_OUT)[0]
        n = int(np.sum(np.isnan(t_f)))
        if n:
            log("%s: %d window(s) holding no fbk rising edge" % (name, n))
        runts += n
    print("runt_windows = %d" % runts)

    # the lock window's flags
    wrong, judged = 0, 0
    sweep = {}
    for name in ["flags"] + ["tol_%d" % k for k in range(len(TOL_STEPS))]:
        run, part = cases[name]
        t, w = runs[run]
        _, e, early, late = read_flags(t, w, vdd, part["span"])
        log("%s: e/T and flags (E early, L late): %s" % (name, " ".join(
            "%+.3f%s%s" % (x / T_OUT, "E" if a else "", "L" if b else "")
            for x, a, b in zip(e, early, late))))
        wn, jn = lockwin.wrong_flags(e, early, late, CLEAN_MAX, FLAG_MIN_FRAC * T_OUT)
        wrong, judged = wrong + wn, judged + jn
        sweep[name] = (e, early, late)
    # a stuck reference must read early (stuck high) or late (stuck low) at every window that
    # follows its last edge by over a period
    for name in ("stuck_high", "stuck_low"):
        run, part = cases[name]
        t, w = runs[run]
        _, last_edge = stuck_times(rises(run), part)
        t_f, e, early, late = read_flags(t, w, vdd)
        sel = t_f > last_edge + T_OUT
        want_e = name == "stuck_high"
        if not np.any(sel):
            # no window came after the stop (the ring or the divider stopped): the flags keep
            # the last clean sample, so the stuck reference is missed: one wrong period
            log("%s: no window after the reference stopped: the stuck reference is missed" % name)
            wrong, judged = wrong + 1, judged + 1
            continue
        bad = int(np.sum((early[sel] != want_e) | (late[sel] == want_e)))
        log("%s: %d windows after the stop, flags %s" % (name, int(np.sum(sel)), " ".join(
            "%s%s" % ("E" if a else "-", "L" if b else "-") for a, b in zip(early[sel], late[sel]))))
        wrong, judged = wrong + bad, judged + int(np.sum(sel))
    print("lockwin_wrong_flags = %d" % wrong)
    print("lockwin_judged_cycles = %d" % judged)
    e = np.concatenate([sweep[n][0] for n in sweep])
    early = np.concatenate([sweep[n][1] for n in sweep])
    late = np.concatenate([sweep[n][2] for n in sweep])
    ok = np.isfinite(e)
    tol_e, res_e = lockwin.tolerance(e[ok], early[ok], "early")
    tol_l, res_l = lockwin.tolerance(e[ok], late[ok], "late")
    print("lockwin_tol_early_frac = %.4f" % (tol_e / T_OUT))
    print("lockwin_tol_late_frac = %.4f" % (tol_l / T_OUT))
    print("lockwin_tol_early_ps = %.2f" % (tol_e * 1e12))
    print("lockwin_tol_late_ps = %.2f" % (tol_l * 1e12))
    log("tolerance bracket widths: early %.2f ps, late %.2f ps" % (res_e * 1e12, res_l * 1e12))
    log("modes bench wall time %.0f s" % (time.time() - t_wall))
    return 0



if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as exc:
        print("modes bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

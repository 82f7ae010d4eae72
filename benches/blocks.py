"""Block measurements of the `model` and `loop` benches, at one corner, on transistors.

Each measurement is an ngspice run (or a few) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in
its own folder under the bench's, one ngspice thread, at most WORKERS at a time. Together they
give the model's parameters file (the contract in model/README.md), `params.json` in
$SIGNOFF_DIR:

- ring: the free-running output period T(band, vctl) of the ring as it sits in tv_mdll (mux,
  line, and every block that loads them there: divider, the mux's PFD gates, output buffer
  with the serializer's input, lock window if present; the PFD and pump and the bias, whose
  inputs stand still while the ring runs free, left out), restarted from the force flop as
  align does,
  for all 16 bands at VCTL_POINTS control voltages spanning 0.4-1.3 V and the ladder's reach
  (the tuning curve's foot is in the grid: design review, T3);
- pump: Icp (DC, UP then DN, with tv_bias: the pump's schematic, tv_pump, its switches held)
  and the leakage that drifts vctl while the pump is off (the drawn block tv_pfdcp disabled,
  the ladder disabled, bias on);
- cap: the loop capacitor (AC);
- the charge table (and its gain and null): the drawn PFD and pump (tv_pfdcp) into the loop
  capacitor, the charge a reference period at phase errors of -80..+80 ps, with the window the
  bench measures at 640 MHz and ref_pd and fb_pd cut at its close, as the mux gives them;
- ladder: tv_vcinit's 64 tap voltages (DC) and the time constant of one step onto tv_loopcap;
- window, inject: the window's opening and closing against fbk at 400, 640 and 800 MHz and the
  reference's path against fbk's in the window, from the window bench's measuring functions
  (benches/window.py) when that module offers them; otherwise the window at 640 MHz alone, in
  the ring with injection on, and the path from the line bench's static mux match check, each
  said so in the log and in the parameters file's "about" text;
- lockwin: tv_lockwin's early and late tolerances at 400, 640 and 800 MHz, each the
  reference's offset at which the flag starts, from benches/lockwin.py's lockwin_params (a
  window of the ring as tv_mdll builds it, replayed into copies of the cell with the reference
  moved, bisected to 0.001 T);
- bias: the time from bias_en's rise until the pump's current is within 5 % of its final value;
  the pump's start: the time from cp_en's rise (the bias running) until its UP and DN currents
  both stay within PUMP_START_TOL of their final values, at tap 32's voltage.

Sense (architecture, section 1): higher vctl, faster line; the reference first, UP, vctl up.
Every time is in seconds, voltage in volts, current in amperes, capacitance in farads.
A failed simulation or measurement raises spice.SimError or measure.MeasureError.
"""
import contextlib
import json
import math
import os
import re
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import lockwin, measure, spice

N = 8                      # multiply ratio
F_REF = 80e6               # the specification's reference, Hz
T_REF = 1.0 / F_REF
BANDS = tuple(range(16))   # band 15 fastest
VCTL_LO, VCTL_HI = 0.4, 1.3
VCTL_POINTS = 5            # control voltages a band (design review T3: enough to follow the foot;
                           # 0.4 and 0.625 V bound it at tt)
WORKERS = spice.WORKERS     # ngspice processes at a time (benches/spice.py: TERVANE_WORKERS)
RING_STEPS = 100           # largest time step: the band's shortest guessed period / 100; the
                           # period reads about 0.15 % long against 5 ps steps (tt, band 11:
                           # 0.2 % at 90 steps a period, 0.05 % at 180), the same share at
                           # every point, so the line gain is kept
RING_SKIP = 1              # periods skipped after a vctl step (tt, band 11, a 0.18 V step: the
                           # first is 0.5 % off, the second 0.06 %, then within 0.01 %)
RING_COUNT = 2             # periods averaged (they alternate by about 0.1 ps)
                           # (one alone, tried: frequencies of the search moved up to 0.3 %,
                           # the bandwidth at tt 2.06 -> 2.01 MHz, and the model bench saved 5 %)
RING_TRIES = 4
RING_MARGIN = 1.08         # the last segment's periods are its estimates times this
SEG_RAMP = 0.1e-9          # s, vctl's step from one point to the next
FIRST_GUESS = 5.5e-9       # s, period guess of a chain's first band at 0.4 V (lengthened if
                           # short; tt band 0: 5.1 ns at 0.4 V)
T_RESTART = 0.3e-9         # the reference's rise that releases the force flop
LOCKWIN_TOL = 0.05         # the architecture's tolerance (section 2): a placeholder in the
                           # provisional parameters only; the file holds tv_lockwin's measured ones
ROOT = Path(__file__).resolve().parent.parent
MDLL = ROOT / "spice" / "tv_mdll.spice"
KIT_HD = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
          / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
# the control-voltage side of tv_mdll: left out of the ring deck, where a source sets vctl.
CONTROL_CELLS = ("tv_loopcap", "tv_vcinit")
# left out of the free ring's deck (injection off) too: the drawn PFD and pump (tv_pfdcp, whole:
# the block can't be split once its extraction stands in for it) and tv_bias, which feeds only
# the pump. With inj_en low the divider holds armb high and win low, so the mux's PFD gates
# (ref_pd = ref AND win, fb_pd = fbk AND win, inside tv_mux and kept) hold both PFD inputs low,
# and the pump (cp_en low) is off on the source-held vctl: the block sees no edge and takes no
# charge from the ring. Left out, the free ring's period moved +4.9 fs in 2120 ps (2.3 ppm; tt,
# band 8 at 0.85 V, five periods) and its run took 45 % less CPU. A deck with injection on
# (the window's and the lock window's) keeps both: there win and the PFD gates switch, and the
# PFD's win input loads win.
IDLE_CELLS = ("tv_pfdcp", "tv_bias")
# tv_vcinit's tap selects, as the logic drives them: one-hot tsel0..7 (the tap within its group,
# the code's bits 2..0) and one-hot gsel0..7 (the group, bits 5..3).
LADDER_SELECTS = tuple("tsel%d" % k for k in range(8)) + tuple("gsel%d" % k for k in range(8))


def ladder_selects(code, hi="vdd", lo="0"):
    """The ladder's select pins for tap CODE (0..63): {pin: HI or LO}, exactly one tsel and one
    gsel at HI (tsel<code mod 8>, gsel<code div 8>)."""
    if not (isinstance(code, int) and 0 <= code <= 63):
        raise ValueError("the ladder's code is 0..63, not %r" % (code,))
    sel = {p: lo for p in LADDER_SELECTS}
    sel["tsel%d" % (code & 7)] = hi
    sel["gsel%d" % (code >> 3)] = hi
    return sel



# The serializer's clock input as the output's load, on its own supply (not counted in any
# block's power), and 50 fF of wire: the ring decks of this module and of the modes bench's power run.
SERIALIZER_LOAD = """* the serializer's clock input on its own supply, plus 50 fF of wire
Vser vser 0 {vdd}
xser clkout vss vss vser vser serck sky130_fd_sc_hd__clkbuf_16
Cser serck vss 20f
Cwout clkout vss 50f"""

def log(msg):
    """Plain text for the bench log (never in 'name = number' form)."""
    print(msg.replace("=", ":"), flush=True)


def run(deck, folder, name, klu=True):
    """spice.run (at most WORKERS at a time in this process, whatever the threads)."""
    return spice.run(deck, folder, name, klu=klu)


class DeckPipe:
    """Batch decks of one circuit, run one after another in one ngspice pipe
    (spice.Pipe.run_deck: the decks may differ only in their sources' values), its deck the
    first one's circuit, opened when the first deck comes and closed by `with`'s end: the
    circuit read and expanded once for them all. Runs one deck at a time, whatever the threads
    that call it."""

    def __init__(self, env, folder, name, klu=True):
        self.env, self.folder, self.name, self.klu = env, Path(folder), name, klu
        self.pipe = None
        self.lock = threading.Lock()

    def run(self, deck):
        with self.lock:
            if self.pipe is None:
                circuit, _, _ = spice.split_deck(deck)
                self.pipe = spice.Pipe("\n".join(circuit) + "\n", self.folder, self.name,
                                             klu=self.klu)
                self.pipe.__enter__()
            return self.pipe.run_deck(deck, {"vdd": self.env["SIGNOFF_VDD"]})

    def __enter__(self):
        return self

    def __exit__(self, kind, value, tb):
        if self.pipe is not None:
            self.pipe.__exit__(kind, value, tb)
        return False


# ---- netlist reading -------------------------------------------------------------------------

def _logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise spice.SimError("netlist starts with a continuation line")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt(text, name):
    """(ports, body lines) of subcircuit NAME in netlist TEXT; SimError if absent or unclosed."""
    lines = _logical_lines(text)
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name.lower():
            ports = [p for p in tok[2:] if "=" not in p]
            body = []
            for inner in lines[i + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise spice.SimError("subcircuit %s has no .ends" % name)
    raise spice.SimError("no subcircuit %s" % name)


def instance(inst, cell, ports, conn):
    """An instance line of CELL with PORTS, each connected by name from CONN (a dict).

    A port that CONN does not name raises SimError: a cell whose ports changed must not be
    wired by position."""
    missing = [p for p in ports if p not in conn]
    if missing:
        raise spice.SimError("%s: the bench does not know port(s) %s of %s"
                             % (inst, ", ".join(missing), cell))
    return "%s %s %s" % (inst, " ".join(conn[p] for p in ports), cell)


def mdll_parts(mdll_text=None):
    """tv_mdll read by names: (ports, instances, capacitors). instances: list of (name, cell,
    nets, line); capacitors: list of (nets, line) of its wire loads (C lines). The text is
    spice/tv_mdll.spice's unless MDLL_TEXT is given."""
    text = MDLL.read_text() if mdll_text is None else mdll_text
    ports, body = subckt(text, "tv_mdll")
    insts, caps = [], []
    for line in body:
        tok = line.split()
        kind = tok[0][0].lower()
        if kind == "x":
            nets = [t for t in tok[1:-1] if "=" not in t]
            cell = [t for t in tok[1:] if "=" not in t][-1]
            insts.append((tok[0], cell, nets, line))
        elif kind == "c":
            caps.append((tok[1:3], line))
        elif kind in "r":
            raise spice.SimError("tv_mdll holds a resistor line the ring deck can't place: %s" % line)
    return ports, insts, caps


def require_cells(env, cells):
    """SimError unless every cell in CELLS is defined in signoff's netlist of this run."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    have = set(m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    missing = sorted(set(c for c in cells if c.lower().startswith("tv_") and c.lower() not in have))
    if missing:
        raise spice.SimError("tv_mdll uses %s, not among the cells signoff supplies (%s)"
                             % (", ".join(missing), env["SIGNOFF_NETLIST"]))


# ---- the ring: free-running period ----------------------------------------------------------

def ring_deck(env, band, vctl_src, tstop, tmax, ref_src=None, inject=False, save="v(fbk)",
              out="ring.txt", mdll_text=None, control=True):
    """The ring as tv_mdll builds it, control side removed and vctl set by a source.

    Every tv_mdll instance except the control-voltage cells (CONTROL_CELLS) is kept, with its
    wire loads, so the line sees the divider, the mux's PFD gates, the lock window and the
    output buffer it drives in the loop; without INJECT the PFD and pump and the bias
    (IDLE_CELLS) are left out as well, whose inputs then stand still. Ports: refin from a pad source (100 ps edges behind 300 ohm; by default low until
    T_RESTART and then held high: the force flop, preset, holds the line, the reference's rise
    restarts ring and divider as align does, and held high the flop stays clear, so the mux
    passes fbk); bias_en high; band bits, inj_en (low unless INJECT), align, bypass through
    300 ohm; clkout into a kit clkbuf_16 and 50 fF; div, q, early, late into small loads.
    VCTL_SRC: the source's value (a number or 'pwl(..)'); REF_SRC: the reference source's value
    in place of the default. SAVE: the vectors written to OUT. CONTROL False: no .control
    section (a spice.Pipe's deck, whose analyses come as commands: ring_commands)."""
    ports, insts, caps = mdll_parts(mdll_text)
    left_out = CONTROL_CELLS + (() if inject else IDLE_CELLS)
    keep = [x for x in insts if x[1] not in left_out]
    used = set(n for x in keep for n in x[2])
    for need in ("vctl", "fbk", "ref"):
        if need not in used:
            raise spice.SimError("tv_mdll's ring holds no net %s" % need)
    mux = [x[0] for x in keep if x[1] == "tv_mux"]
    if len(mux) != 1:
        raise spice.SimError("tv_mdll holds %d tv_mux instances, expected 1" % len(mux))
    require_cells(env, [x[1] for x in keep])
    lines = []
    statics = {"bias_en": "vdd", "inj_en": "vdd" if inject else "0", "align": "0",
               "bypass": "0", "vc_en": "0", "cp_en": "0"}
    for k in range(4):
        statics["b%d" % k] = "vdd" if (band >> k) & 1 else "0"
    statics.update(ladder_selects(0))    # the ladder is left out; its selects held at code 0
    loads = {"div": "10f", "q0": "5f", "q1": "5f", "q2": "5f", "q3": "5f", "early": "5f",
             "late": "5f"}
    for p in ports:
        if p in ("vdd", "vss", "refin", "clkout"):
            continue
        if p in statics:
            if p in used:
                lines.append("V_%s s_%s vss {%s}\nR_%s s_%s %s 300"
                             % (p, p, "vdd" if statics[p] == "vdd" else "0", p, p, p))
        elif p in loads:
            if p in used:
                lines.append("C_%s %s vss %s" % (p, p, loads[p]))
        elif p in used:
            raise spice.SimError("the ring deck does not know tv_mdll's port %s" % p)
    wires = [c[1] for c in caps if all(n in used or n in ("vss", "0", "vdd") for n in c[0])]
    if ref_src is None:
        ref_src = "pwl(0 0 %gn 0 %gn {vdd})" % (T_RESTART * 1e9, T_RESTART * 1e9 + 0.1)
    return """* ring as in tv_mdll: band {band}, corner {corner}
{pre}.include {kit}
.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vctl vctl vss {vsrc}
* the reference, from a pad source behind 300 ohm
Vrs refs vss {rsrc}
Rrs refs refin 300
{statics}
{serializer}
* tv_mdll's ring and its loads
{insts}
{wires}
.ic v({mux}.frc)={{vdd}}
{control}.end
""".format(control=(".control\n%s.endc\n" % ring_commands(tstop, tmax, out, save)) if control
           else "", serializer=SERIALIZER_LOAD, band=band, corner=env["SIGNOFF_CORNER"], pre=spice.preamble(env), kit=KIT_HD,
           vsrc=vctl_src, rsrc=ref_src, statics="\n".join(lines),
           insts="\n".join(x[3] for x in keep), wires="\n".join(wires), mux=mux[0],
           )


def ring_commands(tstop, tmax, out, save="v(fbk)"):
    """The ring deck's analysis as ngspice commands: the transient to TSTOP at steps of at most
    TMAX, then SAVE written to OUT."""
    return "tran {tmax:g}p {tstop:g}n 0 {tmax:g}p\nwrdata {out} {save}\n".format(
        tmax=tmax * 1e12, tstop=tstop * 1e9, out=out, save=save)


def stepped_vctl(vgrid, seg_starts):
    """A pwl source value: vgrid[0] from the start, stepping to vgrid[i] at seg_starts[i] in
    SEG_RAMP."""
    if len(seg_starts) != len(vgrid):
        raise spice.SimError("%d segment starts for %d control voltages"
                             % (len(seg_starts), len(vgrid)))
    pwl = ["0 %.6f" % vgrid[0]]
    for i in range(1, len(vgrid)):
        pwl.append("%.4fn %.6f %.4fn %.6f" % (seg_starts[i] * 1e9, vgrid[i - 1],
                                              (seg_starts[i] + SEG_RAMP) * 1e9, vgrid[i]))
    return "pwl(%s)" % " ".join(pwl)


def segment_periods(t_rise, seg_starts, seg_ends, skip=RING_SKIP, count=RING_COUNT):
    """Mean period in each segment [seg_starts[i] + SEG_RAMP, seg_ends[i]) of rising edges
    T_RISE: the first edge in the segment ends a period that may hold the step, so periods are
    counted from it: skip SKIP periods (the line's bias settling after the step), then the mean
    of the next COUNT, (t[skip + count] - t[skip]) / count. Returns a list, one per segment;
    MeasureError names the first segment with too few edges (with the edges it holds)."""
    t = measure._times(t_rise, "t_rise", 1)
    s = measure._times(seg_starts, "seg_starts", 1)
    e = measure._times(seg_ends, "seg_ends", 1)
    skip = measure._count(skip, "skip", 0)
    count = measure._count(count, "count", 1)
    if s.size != e.size or np.any(e <= s):
        raise measure.MeasureError("segments must pair a start with a later end")
    out = []
    for i, (a, b) in enumerate(zip(s, e)):
        edges = t[(t >= a + SEG_RAMP) & (t < b)]
        if edges.size < skip + count + 1:
            raise SegmentShort(i, edges)
        out.append(float((edges[skip + count] - edges[skip]) / count))
    return out


class SegmentShort(measure.MeasureError):
    """A segment of the stepped ring run holds too few edges."""

    def __init__(self, index, edges):
        super().__init__("segment %d holds %d rising edges, needs %d"
                         % (index, len(edges), RING_SKIP + RING_COUNT + 1))
        self.index = index
        self.edges = np.asarray(edges, dtype=float)


def segment_lengths(est):
    """Each segment's length (s) for the estimated periods EST (one a point, in the run's order:
    slower first): the step's ramp, then the period that holds the step (at most the point
    before's, EST[i - 1]; the first segment's is the restart's, EST[0]) and the SKIP + COUNT
    periods after it, all RING_MARGIN long. The edge counted last lay within 0.993 of those
    periods at their measured lengths (tt, every point of the 16 bands, the bench's run on
    e5ce577), and an estimate from the two slower bands of a chain (band_estimate) lay at
    0.968-1.068 of the measured period. Only the last segment's end is set so (band_periods):
    a step's time moves the readings after it by up to 0.18 % (design notes, "CI time: the
    model bench")."""
    e = [float(x) for x in est]
    if not e or any(not (x > 0 and math.isfinite(x)) for x in e):
        raise measure.MeasureError("segment lengths need positive period estimates, have %r" % (est,))
    lens = []
    for i, x in enumerate(e):
        held = e[i - 1] if i else x
        lens.append(SEG_RAMP + RING_MARGIN * (held + (RING_SKIP + RING_COUNT) * x))
    return lens


def band_estimate(guess, slower=None):
    """The periods a band's segments are sized for: GUESS (the chain's previous band, slower,
    so no shorter than the band's own), or where the band before that is known too (SLOWER),
    GUESS moved on by the ratio between the two, GUESS^2 / SLOWER, where that is shorter."""
    g = [float(x) for x in guess]
    if slower is None:
        return g
    if len(slower) != len(g):
        raise measure.MeasureError("%d slower periods for %d guesses" % (len(slower), len(g)))
    return [min(a, a * a / float(b)) for a, b in zip(g, slower)]


def band_periods(env, band, vgrid, folder, guess, est=None, pipe=None):
    """Free-running period at BAND for every vgrid point (s), stepped runs in FOLDER.

    GUESS: a period at each point no shorter than the real one (from a slower band): the time
    step is the shortest guess / RING_STEPS, and a segment lasts (SKIP + COUNT + 1.6) guessed
    periods, but the last, which lasts as long as segment_lengths gives for EST (the periods
    estimated: GUESS when not given), when that is shorter. PIPE: a spice.Pipe on a ring deck
    (ring_deck, control False) whose band bits and vctl source the runs set by `alter`; without
    one, each run is its own ngspice batch run. When a segment holds too few edges, the
    segments before it are kept and the rest runs again from it, lengthened from the edges it
    held (at most RING_TRIES runs)."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    g = [float(x) for x in guess]
    L = [float(x) for x in (guess if est is None else est)]
    if len(L) != len(g) or len(g) != len(vgrid):
        raise measure.MeasureError("%d guesses and %d estimates for %d points"
                                   % (len(g), len(L), len(vgrid)))
    done = []
    for attempt in range(RING_TRIES):
        first = len(done)
        pts, gs = vgrid[first:], g[first:]
        lens = [SEG_RAMP + (RING_SKIP + RING_COUNT + 1.6) * gi for gi in gs]
        # no step follows the last segment, so its end moves no reading: it lasts only as long
        # as its periods need (segment_lengths), when that is shorter
        lens[-1] = min(lens[-1], segment_lengths(L[first:])[-1])
        starts = [T_RESTART + 0.2e-9]
        for ln in lens[:-1]:
            starts.append(starts[-1] + ln)
        starts = [math.ceil(x * 1e11) * 1e-11 for x in starts]
        tstop = math.ceil((starts[-1] + lens[-1]) * 1e10) * 1e-10
        ends = starts[1:] + [tstop]
        tmax = min(gs) / RING_STEPS
        sub = folder / ("run%d" % attempt)
        out = sub / "ring.txt"
        src = stepped_vctl(pts, starts)
        if pipe is None:
            run(ring_deck(env, band, src, tstop, tmax), sub, "ring")
        else:
            sub.mkdir(parents=True, exist_ok=True)
            if out.exists():
                out.unlink()
            cmds = (ring_alters(band, pts, starts, env["SIGNOFF_VDD"])
                    + ring_commands(tstop, tmax, os.path.relpath(out, pipe.folder)))
            (sub / "ring.cmd").write_text(cmds)
            pipe.commands(cmds + "destroy all\n")
        t, (fbk,) = spice.read_wrdata(out, 1)
        c = measure.crossings(t, fbk, vdd / 2, "rise", at_least=0)
        try:
            return done + segment_periods(c, starts, ends)
        except SegmentShort as short:
            i, edges = short.index, short.edges
            if i > 0:
                done += segment_periods(c, starts[:i], ends[:i])
            est_i = float(np.mean(np.diff(edges))) if edges.size >= 2 else 2.5 * L[first + i]
            # the short point and every later (faster) one get at least the estimate
            g = [max(gj, 1.2 * est_i) if j >= first + i else gj for j, gj in enumerate(g)]
            L = [max(x, 1.2 * est_i) if j >= first + i else x for j, x in enumerate(L)]
            log("ring band %d: the %.3f V point held %d edges; the rest again, longer"
                % (band, vgrid[first + i], edges.size))
    raise spice.SimError("ring at band %d: too few edges after %d runs in %s"
                         % (band, RING_TRIES, folder))


def ring_alters(band, pts, starts, vdd):
    """ngspice commands that set a ring pipe's deck to BAND (its band-bit sources, high at
    VDD, the supply as signoff gives it) and to the stepped vctl of stepped_vctl(PTS, STARTS)
    (its source Vctl, a pwl: the same numbers, nanoseconds written as e-9)."""
    if band not in BANDS:
        raise spice.SimError("no band %r" % (band,))
    lines = ["alter V_b%d dc=%s" % (k, vdd if (band >> k) & 1 else "0") for k in range(4)]
    src = stepped_vctl(pts, starts)
    vals = [x[:-1] + "e-9" if x.endswith("n") else x for x in src[len("pwl("):-1].split()]
    lines.append("alter @vctl[pwl] = [ %s ]" % " ".join(vals))
    return "\n".join(lines) + "\n"


def vctl_grid(v_tap0, v_tap63, points=VCTL_POINTS):
    """Control voltages of the period table: POINTS evenly over [min(0.4, tap 0), max(1.3,
    tap 63)], so the table holds the whole control range and every ladder tap."""
    lo = min(VCTL_LO, float(v_tap0))
    hi = max(VCTL_HI, float(v_tap63))
    return [round(float(v), 4) for v in np.linspace(lo, hi, points)]


def period_table(env, folder, vgrid, workers=WORKERS):
    """T[band][i] at every band and vgrid[i]: two chains of bands (0, 2, 4, .. and 1, 3, ..), on
    WORKERS threads, one ngspice pipe a chain (spice.Pipe on the ring deck) and one
    stepped run a band in it, each run's time step and segments sized from the chain's previous
    (slower) band, its last segment's end from the two before it (band_estimate)."""
    folder = Path(folder)
    table = [None] * len(BANDS)

    def chain(name, bands):
        # the chain's first band: from FIRST_GUESS at the lowest vctl to 2/3 of it at the highest
        guess = list(np.linspace(FIRST_GUESS, FIRST_GUESS / 1.5, len(vgrid)))
        rows = []
        deck = ring_deck(env, bands[0], stepped_vctl(vgrid, [0.0] + [1e-9 * (k + 1) for k in
                                                                   range(len(vgrid) - 1)]),
                         1e-9, 1e-11, control=False)
        with spice.Pipe(deck, folder / name, "ring") as pipe:
            for b in bands:
                est = band_estimate(guess, rows[-2] if len(rows) >= 2 else None)
                table[b] = band_periods(env, b, vgrid, folder / ("band%02d" % b), guess, est,
                                        pipe)
                rows.append(table[b])
                guess = table[b]

    # always the same two chains, whatever the workers, so the time steps (from each chain's
    # previous band) and so the table do not depend on how many run at once
    groups = [("chain0", BANDS[0::2]), ("chain1", BANDS[1::2])]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        for f in [ex.submit(chain, *g) for g in groups]:
            f.result()
    return table


def table_period(vgrid, periods, v):
    """T at V by linear interpolation in one band's row (clipped at the grid's ends)."""
    return float(np.interp(v, vgrid, periods))


# ---- cells by port name ------------------------------------------------------------------------

def cell_line(env, inst, cell, conn):
    """An instance line of CELL as signoff's netlist defines it, its ports by name (CONN)."""
    ports, _ = subckt(Path(env["SIGNOFF_NETLIST"]).read_text(), cell)
    return instance(inst, cell, ports, conn)


def _echo_values(out, names, folder):
    """The numbers of echo lines 'NAME value' in an ngspice log, for each of NAMES."""
    vals = {}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in names:
            try:
                vals[parts[0]] = float(parts[1])
            except ValueError:
                raise spice.SimError("garbled value on '%s' in %s" % (line, folder)) from None
    missing = [n for n in names if n not in vals]
    if missing:
        raise spice.SimError("no value for %s; see %s" % (", ".join(missing), folder))
    return vals


# ---- pump: DC current and leakage --------------------------------------------------------------

def pump_currents(env, vctl, folder):
    """(I_up, I_dn) of tv_pump fed by tv_bias at vctl, DC: UP on (upb low, dn low) in one copy,
    DN on (upb high, dn high) in the other; both positive in the loop's sense.

    The pump's own schematic (tv_pump), as the pump bench judges it (rows pump_mismatch and
    pump_mismatch_seeds): its switch inputs are inner nets of the drawn block tv_pfdcp, which a
    DC run can't hold. The drawn pump's current enters the model through the gain of the PFD
    and pump together (pd_charge, the charge table), which the loop's rows judge."""
    vdd = float(env["SIGNOFF_VDD"])
    b1 = cell_line(env, "xb1", "tv_bias", {"vdd": "vdd", "vss": "0", "en": "vdd",
                                            "ib_cp": "ibcp1", "ib_op": "ibop1"})
    p1 = cell_line(env, "xp1", "tv_pump", {"vdd": "vdd", "vss": "0", "upb": "0", "dn": "0",
                                            "en": "vdd", "ib_cp": "ibcp1", "ib_op": "ibop1",
                                            "vctl": "vc1"})
    b2 = cell_line(env, "xb2", "tv_bias", {"vdd": "vdd", "vss": "0", "en": "vdd",
                                            "ib_cp": "ibcp2", "ib_op": "ibop2"})
    p2 = cell_line(env, "xp2", "tv_pump", {"vdd": "vdd", "vss": "0", "upb": "vdd", "dn": "vdd",
                                            "en": "vdd", "ib_cp": "ibcp2", "ib_op": "ibop2",
                                            "vctl": "vc2"})
    deck = """* pump currents at vctl = {v:.4f} V
{pre}.options method=trap
Vdd vdd 0 {vdd}
* UP on (upb low, dn low)
{b1}
{p1}
Vc1 vc1 0 {v:.5f}
* DN on (upb high, dn high)
{b2}
{p2}
Vc2 vc2 0 {v:.5f}
.control
op
echo "iup_a $&i(Vc1)"
echo "idn_a $&i(Vc2)"
.endc
.end
""".format(v=vctl, pre=spice.preamble(env), vdd=vdd, b1=b1, p1=p1, b2=b2, p2=p2)
    out = run(deck, folder, "pump_op")
    vals = _echo_values(out, ("iup_a", "idn_a"), folder)
    # ngspice: a source's current is positive flowing into its + node from the circuit; UP
    # pushes current into vc1 and so into Vc1's + terminal: positive. DN draws it out.
    i_up, i_dn = vals["iup_a"], -vals["idn_a"]
    if i_up <= 0 or i_dn <= 0:
        raise spice.SimError("pump currents have the wrong sign: up %.3g A, dn %.3g A" % (i_up, i_dn))
    return i_up, i_dn


def vctl_leak(env, vctl, folder):
    """The current that leaks off vctl while the pump is off (A, positive = discharging vctl):
    everything on vctl in tv_mdll with the bias on, the drawn PFD and pump (tv_pfdcp) disabled
    (en low; ref, fb and win low, so the PFD holds both switches off),
    the ladder disabled (en low, code 32), the loop capacitor, held at VCTL by a source; DC, so
    the drift in the loop is leak / C (a transient of pA on pF would sit under the solver's
    tolerance)."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        cell_line(env, "xb", "tv_bias", {"vdd": "vdd", "vss": "0", "en": "vdd",
                                          "ib_cp": "ibcp", "ib_op": "ibop"}),
        cell_line(env, "xpc", "tv_pfdcp", {"vdd": "vdd", "vss": "0", "ref": "0", "fb": "0",
                                            "win": "0", "en": "0", "ib_cp": "ibcp",
                                            "ib_op": "ibop", "vctl": "vctl"}),
        cell_line(env, "xv", "tv_vcinit", dict({"vdd": "vdd", "vss": "0", "en": "0",
                                                 "vctl": "vctl"}, **ladder_selects(32))),
        cell_line(env, "xc", "tv_loopcap", {"vctl": "vctl", "vss": "0"}),
    ]
    deck = """* leakage off vctl, pump and ladder off, at vctl = {v:.4f} V
{pre}Vdd vdd 0 {vdd}
{body}
Vc vctl 0 {v:.5f}
.control
op
echo "ileak_a $&i(Vc)"
.endc
.end
""".format(v=vctl, pre=spice.preamble(env), vdd=vdd, body="\n".join(lines))
    out = run(deck, folder, "leak")
    # Vc holds vctl: a circuit that discharges vctl draws current out of Vc's + node, which
    # ngspice reports as negative: leak = -i(Vc)
    return -_echo_values(out, ("ileak_a",), folder)["ileak_a"]


# ---- loop capacitor, PFD and pump --------------------------------------------------------------

def loop_capacitance(env, folder):
    """The loop capacitor's value from a 1 MHz AC run: C = |Im I| / (2 pi f V)."""
    deck = """* loop capacitor
{pre}Vc vctl 0 dc 0.85 ac 1
{cap}
.control
ac lin 1 1e6 1e6
let cap = abs(imag(i(Vc)))/(2*pi*1e6)
echo "cap_f $&cap"
.endc
.end
""".format(pre=spice.preamble(env), cap=cell_line(env, "xc", "tv_loopcap", {"vctl": "vctl", "vss": "0"}))
    out = run(deck, folder, "loopcap")
    c = _echo_values(out, ("cap_f",), folder)["cap_f"]
    if not 0.1e-12 < c < 100e-12:
        raise spice.SimError("loop capacitance out of any sense: %.3g F" % c)
    return c


PD_ERRORS_PS = tuple(float(x) for x in range(-80, 81, 20))   # the charge table's phase errors:
                           # the reference's rise this long before (+) or after (-) fbk's
LOOP_PD_ERRORS_PS = tuple(x for x in PD_ERRORS_PS if x >= -20.0)   # the loop bench's: the
                           # errors its runs and the model's tracking of them reach (the settled
                           # error, the null, down to -7.6 ps at ss_hot; the step's start, up to
                           # +66 ps at ff_cold) lie on the table's lines from -20 to +80 ps, which
                           # three more points below -20 ps leave as they are (loop.table_span)
PD_EDGE0 = 2e-9            # s, the first feedback edge of a table run
PD_TMAX = T_REF / N / 200  # s, largest time step: the loop runs' (7.8 ps). The charge is the
                           # simulator's own integral (pfdcp.charge_meter), so the step needs no
                           # bound to sample the pulses: against 2 ps steps, tt, extracted, the
                           # charge at -80, 0, +80 ps moved -0.002, -0.003, +0.002 fC (0.03 ps of
                           # phase) and the run took 16 s in place of 50
PD_CYCLES = 5              # reference periods a table run; the charge is the last one's, and the
                           # last two must agree within pfdcp.SETTLE_FC. The block settles slowly
                           # from the run's start: at +80 ps (tt, extracted) the charge a period
                           # moved 0.055, 0.025, 0.013 fC from the second period to the fifth
                           # (with vctl held by a source: 0.021, 0.012, 0.011 fC)


def pd_pump_deck(env, vctl, x_ps, open_frac, close_frac):
    """The drawn PFD and pump (tv_pfdcp, with tv_bias) into tv_loopcap through a 0 V source Vm,
    once a reference period, as the mux gives them in lock at 640 MHz: the window win opening
    OPEN_FRAC of the output period before fbk's rising edge and closing CLOSE_FRAC after it (the
    window the bench measured in the ring at 640 MHz), fb_pd rising with fbk and ref_pd X_PS
    before it (X > 0: the reference first, the ring late), both falling when the window closes
    (the mux's AND gates); every input from a source with pfdcp.EDGE_PS edges behind 300 ohm,
    each crossing half the supply at its instant. vctl floats on the capacitor from VCTL, as in
    the loop. Echoes q0_a and q0_b: the charge (C) into the capacitor over the last two of
    PD_CYCLES reference periods, each centred on the edges, from pfdcp.charge_meter (i(Vm)
    integrated by the simulator itself, read at the periods' quiet bounds). The time step is
    the loop runs' (PD_TMAX). The wires from the PFD to the pump are the block's own (its
    extraction once drawn)."""
    from benches import pfdcp
    edge = pfdcp.EDGE_PS
    t_out = T_REF / N * 1e12
    t_fb = PD_EDGE0 * 1e12
    t_ref = t_fb - x_ps
    t_open = t_fb - open_frac * t_out
    t_close = t_fb + close_frac * t_out
    if not t_open + edge < t_ref < t_close - edge:
        raise measure.MeasureError("a reference %+g ps from fbk lies outside the window "
                                   "(%.3f T before, %.3f T after)" % (x_ps, open_frac, close_frac))
    tref = T_REF * 1e12

    def pulse(t_rise, t_fall):
        # crossing half the supply at t_rise and t_fall (an edge is centred on its instant)
        return "pulse(0 {vdd} %.3fp %gp %gp %.3fp %gp)" % (t_rise - edge / 2, edge, edge,
                                                           t_fall - t_rise - edge, tref)
    lines = [
        cell_line(env, "xb", "tv_bias", {"vdd": "vdd", "vss": "0", "en": "vdd",
                                          "ib_cp": "ibcp", "ib_op": "ibop"}),
        cell_line(env, "xpc", "tv_pfdcp", {"vdd": "vdd", "vss": "0", "ref": "rpd", "fb": "fpd",
                                            "win": "win", "en": "vdd", "ib_cp": "ibcp",
                                            "ib_op": "ibop", "vctl": "vctl"}),
        cell_line(env, "xc", "tv_loopcap", {"vctl": "vcap", "vss": "0"}),
    ]
    k = PD_CYCLES
    t_a, t_b, t_c = [t_fb + (k - m) * tref for m in (2.5, 1.5, 0.5)]
    meter, ic = pfdcp.charge_meter(0, "Vm")
    return """* PFD and pump into the loop capacitor: reference {x:+g} ps from fbk, window {o:.4f} T
* before and {cl:.4f} T after fbk's edge
{pre}.options method=trap reltol=1e-4
Vdd vdd 0 {{vdd}}
{body}
* the charge into the capacitor: vctl floats on it through a 0 V source
Vm vctl vcap 0
{meter}
Vw ws 0 {pw}
Rw ws win 300
Vr rs 0 {pr}
Rr rs rpd 300
Vf fs 0 {pf}
Rf fs fpd 300
.ic v(vcap)={v:.5f} {ic}
.tran 1p {tstop:.0f}p 0 {tmax:g}p
.control
run
{meas}
.endc
.end
""".format(x=x_ps, v=vctl, o=open_frac, cl=close_frac, pre=spice.preamble(env), body="\n".join(lines),
           pw=pulse(t_open, t_close), pr=pulse(t_ref, t_close), pf=pulse(t_fb, t_close),
           tstop=t_c + 10.0, tmax=PD_TMAX * 1e12, meter=meter, ic=ic,
           meas="\n".join(pfdcp.charge_meas(0, (t_a, t_b, t_c))))


def pd_charge(env, vctl, x_ps, window, folder, pipe=None):
    """The charge a reference period (C) that the PFD and pump put on the loop capacitor at phase
    error X_PS (ps), vctl starting at VCTL, the window at 640 MHz from WINDOW (the parameters'
    window section): the last period's of PD_CYCLES. MeasureError when the last two periods
    differ by more than pfdcp.SETTLE_FC, or a value is missing or garbled. PIPE: a
    DeckPipe to run the deck in (its copy and ngspice's output for it left in FOLDER), else
    its own batch run."""
    from benches import pfdcp
    o, c = window_at(window, N * F_REF)
    deck = pd_pump_deck(env, vctl, x_ps, o, c)
    if pipe is None:
        out = run(deck, folder, "pdpump")
    else:
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "pdpump.sp").write_text(deck)
        out = pipe.run(deck)
        (Path(folder) / "pdpump.out").write_text(out)
    qa, qb = pfdcp.read_charges(out, 1)
    if not pfdcp.settled(qa, qb):
        raise measure.MeasureError("the PFD and pump at %+g ps: the last two periods' charges "
                                   "differ by %.3f fC (at most %g); see %s"
                                   % (x_ps, abs(qb[0] - qa[0]) * 1e15, pfdcp.SETTLE_FC, folder))
    return qb[0]


def window_at(window, f_out):
    """(open_frac, close_frac) of the parameters' window section at F_OUT, which it must hold."""
    for f, o, c in zip(window["freq_hz"], window["open_frac"], window["close_frac"]):
        if abs(f - f_out) < 1.0:
            return float(o), float(c)
    raise measure.MeasureError("the window was not measured at %.0f MHz" % (f_out / 1e6))


def charge_table(errors_s, charges_c):
    """The model's charge table (tervane_model.ChargeTable) of the measured charges: its null and
    gain are the parameters' null_s and gain_a. A table the model refuses (too short, a value
    not finite, the charge not rising with the error) raises MeasureError."""
    tm = model_module()
    if tm is None:
        raise measure.MeasureError("the model package is missing: the charge table is its")
    try:
        return tm.ChargeTable(errors_s, charges_c)
    except ValueError as exc:
        raise measure.MeasureError("PFD and pump: %s" % exc) from None


PD_PIPES = 3            # ngspice pipes of the charge table (DeckPipe), each a share of
                           # its errors one after another: the block read and expanded three
                           # times, not nine (about 2 s of CPU each); the same charges to the
                           # last digit as batch runs (tt, -40 and +40 ps). Three, not two: the
                           # table follows the window at 640 MHz on the model bench's longest
                           # chain of runs at the operating point (three errors a pipe)


def pd_table(env, vctl, window, folder, ex, errors_ps=PD_ERRORS_PS, pipes=PD_PIPES):
    """Futures of the charge a period at every error of ERRORS_PS (in its order): PIPES jobs on the
    pool EX, job k running the errors k, k + PIPES, .. in one DeckPipe (folder pipeK);
    a failed run fails the futures of its job's errors still open."""
    folder = Path(folder)
    futs = {x: Future() for x in errors_ps}

    def job(k, xs):
        try:
            with DeckPipe(env, folder / ("pipe%d" % k), "pdpump") as ds:
                for x in xs:
                    futs[x].set_result(pd_charge(env, vctl, x, window,
                                                 folder / ("x%+d" % int(x)), ds))
        except BaseException as exc:
            for x in xs:
                if not futs[x].done():
                    futs[x].set_exception(exc)

    for k in range(pipes):
        ex.submit(job, k, list(errors_ps)[k::pipes])
    return [futs[x] for x in errors_ps]


# ---- ladder ------------------------------------------------------------------------------------

def ladder_taps(env, folder):
    """tv_vcinit's 64 tap voltages onto vctl (DC, en high, vctl loaded by tv_loopcap only), code
    0..63 (its one-hot selects from sources, set for each code), one operating point a code in
    one ngspice run."""
    vdd = float(env["SIGNOFF_VDD"])
    conn = {"vdd": "vdd", "vss": "0", "en": "en", "vctl": "vctl"}
    conn.update({p: p for p in LADDER_SELECTS})
    ctrl = []
    for code in range(64):
        for p, level in sorted(ladder_selects(code, hi=vdd, lo=0.0).items()):
            ctrl.append("alter V%s dc=%g" % (p, level))
        ctrl.append("op")
        ctrl.append("let vt = v(vctl)")
        ctrl.append('echo "tap%02d_v $&vt"' % code)
    deck = """* ladder taps, DC
{pre}Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{src}
{lad}
{cap}
.control
{ctrl}
.endc
.end
""".format(pre=spice.preamble(env), vdd=vdd,
           src="\n".join("V%s %s 0 0" % (p, p) for p in LADDER_SELECTS),
           lad=cell_line(env, "xv", "tv_vcinit", conn),
           cap=cell_line(env, "xc", "tv_loopcap", {"vctl": "vctl", "vss": "0"}),
           ctrl="\n".join(ctrl))
    out = run(deck, folder, "taps")
    names = ["tap%02d_v" % c for c in range(64)]
    vals = _echo_values(out, names, folder)
    v = [vals[n] for n in names]
    if np.any(np.diff(v) <= 0):
        raise spice.SimError("ladder taps do not ascend with the code; see %s" % folder)
    return v


def settle_tau(t, v, t0, lo=0.02, hi=0.3):
    """Time constant of a settling step: v from its value at T0 toward its final value v[-1].

    With r(t) = |v(t) - v_final| and the step s = |v(t0) - v_final|, the samples after T0 with
    lo s <= r <= hi s (the tail, past the gates' slewing) are fitted as ln r = a - t / tau by
    least squares; returns tau (s). Either sense of step. MeasureError when the tail holds fewer
    than 5 samples or does not decay."""
    t = measure._times(t, "t", 3)
    v = measure._array(v, "v", 3)
    if v.size != t.size:
        raise measure.MeasureError("t and v differ in length (%d, %d)" % (t.size, v.size))
    t0 = measure._scalar(t0, "t0")
    if not t[0] <= t0 < t[-1]:
        raise measure.MeasureError("t0 %.4g s is outside the record" % t0)
    v_final = v[-1]
    step = abs(np.interp(t0, t, v) - v_final)
    if step <= 0:
        raise measure.MeasureError("no step to settle")
    r = np.abs(v - v_final)
    use = (t > t0) & (r >= lo * step) & (r <= hi * step)
    if np.count_nonzero(use) < 5:
        raise measure.MeasureError("the settling tail holds %d samples" % np.count_nonzero(use))
    slope = np.polyfit(t[use], np.log(r[use]), 1)[0]
    if not slope < 0:
        raise measure.MeasureError("the step does not settle (slope %.3g /s)" % slope)
    return float(-1.0 / slope)


def ladder_tau(env, v_from, folder):
    """The ladder's settling time constant onto vctl (tv_loopcap, and the disabled PFD and pump,
    tv_pfdcp, on it):
    vctl preset at V_FROM (tap 0), code 63, en rising at 2 ns through 300 ohm with a 100 ps edge;
    settle_tau of the step from en's rise, over 400 ns."""
    vdd = float(env["SIGNOFF_VDD"])
    conn = {"vdd": "vdd", "vss": "0", "en": "en", "vctl": "vctl"}
    conn.update(ladder_selects(63))
    lines = [
        cell_line(env, "xv", "tv_vcinit", conn),
        cell_line(env, "xc", "tv_loopcap", {"vctl": "vctl", "vss": "0"}),
        cell_line(env, "xb", "tv_bias", {"vdd": "vdd", "vss": "0", "en": "vdd",
                                          "ib_cp": "ibcp", "ib_op": "ibop"}),
        cell_line(env, "xpc", "tv_pfdcp", {"vdd": "vdd", "vss": "0", "ref": "0", "fb": "0",
                                            "win": "0", "en": "0", "ib_cp": "ibcp",
                                            "ib_op": "ibop", "vctl": "vctl"}),
    ]
    deck = """* ladder step onto vctl: tap 0 -> tap 63
{pre}.options method=trap
Vdd vdd 0 {vdd}
Vens ens 0 pwl(0 0 2n 0 2.1n {vdd})
Rens ens en 300
{body}
.ic v(vctl)={v0:.5f}
.control
tran 0.2n 400n 0 0.5n
wrdata step.txt v(vctl)
.endc
.end
""".format(pre=spice.preamble(env), vdd=vdd, body="\n".join(lines), v0=v_from)
    run(deck, folder, "step")
    t, (v,) = spice.read_wrdata(Path(folder) / "step.txt", 1)
    return settle_tau(t, v, 2.05e-9)


# ---- bias start-up -----------------------------------------------------------------------------

def settle_time(t, x, t0, tol=0.05, tail=0.05):
    """Time from T0 after which X stays within TOL of its final value (the mean of the record's
    last TAIL share, which must itself lie within TOL / 5 of that mean): the last crossing of the
    band, interpolated; 0 if X never leaves it after T0. MeasureError on a zero final value, a
    record that has not settled, or bad input."""
    t = measure._times(t, "t", 3)
    x = measure._array(x, "x", 3)
    if x.size != t.size:
        raise measure.MeasureError("t and x differ in length (%d, %d)" % (t.size, x.size))
    t0 = measure._scalar(t0, "t0")
    if not t[0] <= t0 < t[-1]:
        raise measure.MeasureError("t0 %.4g s is outside the record" % t0)
    last = x[t >= t[-1] - tail * (t[-1] - t[0])]
    final = float(np.mean(last))
    if final == 0:
        raise measure.MeasureError("the final value is zero")
    if np.max(np.abs(last / final - 1.0)) > tol / 5:
        raise measure.MeasureError("not settled by the record's end: the last %g of the record "
                                   "spans %.3g of its mean" % (tail, np.ptp(last) / abs(final)))
    dev = np.abs(x / final - 1.0) - tol          # > 0 outside the band
    after = t >= t0
    out = np.flatnonzero(after & (dev > 0))
    if out.size == 0:
        return 0.0
    i = out[-1]
    if i + 1 >= t.size:
        raise measure.MeasureError("still outside the band at the record's end")
    # crossing between samples i (outside) and i+1 (inside)
    ti = t[i] + dev[i] / (dev[i] - dev[i + 1]) * (t[i + 1] - t[i])
    return float(ti - t0)


def box_mean(t, x, width):
    """X averaged over consecutive windows of WIDTH (s) from t[0]: (window mid-times, means),
    each mean the trapezoidal integral over the window / WIDTH (so a trapezoidal solver's
    sample-to-sample ringing of a current through a source averages out). MeasureError when
    the record holds fewer than 3 windows."""
    t = measure._times(t, "t", 2)
    x = measure._array(x, "x", 2)
    if x.size != t.size:
        raise measure.MeasureError("t and x differ in length (%d, %d)" % (t.size, x.size))
    width = measure._scalar(width, "width", positive=True)
    n = int((t[-1] - t[0]) / width)
    if n < 3:
        raise measure.MeasureError("the record holds %d windows of %g s" % (n, width))
    q = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))
    edges = t[0] + width * np.arange(n + 1)
    qe = np.interp(edges, t, q)
    return edges[:-1] + width / 2, np.diff(qe) / width


def bias_startup(env, folder):
    """Time from bias_en's rise (2 ns, through 300 ohm, 100 ps edge, supply on) until the pump's
    UP current into vctl (0.85 V, a source) is within 5 % of its final value (s): tv_bias
    feeding tv_pump with its switches set for UP and en high, as the sequencer starts them. The
    current is taken in 10 ns means (box_mean), 3 us in all. The pump's schematic: a held UP
    needs its switch input, an inner net of the drawn block (the row bias_startup is the bias
    bench's)."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        cell_line(env, "xb", "tv_bias", {"vdd": "vdd", "vss": "0", "en": "en",
                                          "ib_cp": "ibcp", "ib_op": "ibop"}),
        cell_line(env, "xp", "tv_pump", {"vdd": "vdd", "vss": "0", "upb": "0", "dn": "0",
                                          "en": "vdd", "ib_cp": "ibcp", "ib_op": "ibop",
                                          "vctl": "vctl"}),
    ]
    deck = """* bias start-up from bias_en, supply on
{pre}.options method=trap
Vdd vdd 0 {vdd}
Vens ens 0 pwl(0 0 2n 0 2.1n {vdd})
Rens ens en 300
{body}
Vc vctl 0 0.85
.control
tran 1n 3u 0 2n
wrdata bias.txt i(Vc)
.endc
.end
""".format(pre=spice.preamble(env), vdd=vdd, body="\n".join(lines))
    run(deck, folder, "bias")
    t, (i,) = spice.read_wrdata(Path(folder) / "bias.txt", 1)
    tm, im = box_mean(t, i, 10e-9)        # the source's current rings sample to sample (trap)
    if np.mean(im[-10:]) <= 0:
        raise spice.SimError("the pump's UP current is not positive after start-up; see %s" % folder)
    t_en = 2.05e-9                       # bias_en's mid-crossing
    return settle_time(tm, im, tm[0]) + (tm[0] - t_en)


# ---- the pump's start from cp_en ---------------------------------------------------------------

PUMP_START_TOL = 0.005     # each side within 0.5 % of its final current: an UP/DN imbalance of x
                           # moves the static offset by about x times the both-on time (348-474
                           # ps on the drawn block), so 0.5 % moves it by about 2 ps (4 ps with the
                           # two sides off in opposite senses): under the smallest margin of the
                           # spo row (3.7 of 20 ps, ff_cold) and at the lock rows' 2 ps, where 5 %
                           # would be 20 ps, the whole spo row
PUMP_START_RUN = 4e-6      # s, the record: the last side within 0.5 % 1.19-1.94 us after cp_en,
                           # both within 0.1 % from 1.30-2.13 us (tt, ss_hot, ff_cold and the ss
                           # 1.71 V -40 C and ff 1.89 V 125 C crossings at tap 32, 10 us records,
                           # benches/dev/pump_start.py), so settle_time's tail (the last 0.2 us)
                           # holds within its 0.1 %
PUMP_EN_AT = 2e-9          # s, the buffer's input steps here, in PUMP_EN_EDGE
PUMP_EN_EDGE = 100e-12
PUMP_EARLY_S = 0.4e-6      # s after cp_en: each side's current then, for the log
PUMP_BOX_S = 10e-9         # s, the currents' means (box_mean: the sources' trap ringing)


def pump_start_deck(env, vctl):
    """The deck of pump_startup at VCTL: writes pumpstart.txt (cp_en, i(Vc1), i(Vc2))."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = []
    for k, (upb, dn, side) in enumerate((("0", "0", "UP on (upb low, dn low)"),
                                         ("vdd", "vdd", "DN on (upb high, dn high)")), 1):
        lines.append("* %s, its own tv_bias running from the operating point" % side)
        lines.append(cell_line(env, "xb%d" % k, "tv_bias", {
            "vdd": "vdd", "vss": "0", "en": "vdd", "ib_cp": "ibcp%d" % k, "ib_op": "ibop%d" % k}))
        lines.append(cell_line(env, "xp%d" % k, "tv_pump", {
            "vdd": "vdd", "vss": "0", "upb": upb, "dn": dn, "en": "cp_en",
            "ib_cp": "ibcp%d" % k, "ib_op": "ibop%d" % k, "vctl": "vc%d" % k}))
        lines.append("Vc%d vc%d 0 %.5f" % (k, k, vctl))
    return """* the pump's start from cp_en at vctl = {v:.4f} V, tv_bias already running
{pre}.include {kit}
.options method=trap
Vdd vdd 0 {vdd}
* cp_en: a kit buf_2 on its own supply, its input stepping at {t0:g} ns in {edge:g} ps
Vbuf vbuf 0 {vdd}
Vcpa cpa 0 pwl(0 0 {t0:g}n 0 {t1:g}n {vdd})
xbuf cpa 0 0 vbuf vbuf cp_en sky130_fd_sc_hd__buf_2
{body}
.control
tran 1n {tstop:g}u 0 2n
wrdata pumpstart.txt v(cp_en) i(Vc1) i(Vc2)
.endc
.end
""".format(v=vctl, pre=spice.preamble(env), kit=KIT_HD, vdd=vdd, t0=PUMP_EN_AT * 1e9,
           t1=(PUMP_EN_AT + PUMP_EN_EDGE) * 1e9, edge=PUMP_EN_EDGE * 1e12,
           body="\n".join(lines), tstop=PUMP_START_RUN * 1e6)


def enable_rise(t, v, vdd):
    """The one mid-supply rising crossing of an enable V (interpolated): MeasureError unless V
    rises through VDD / 2 exactly once and never falls back."""
    vdd = measure._scalar(vdd, "vdd", positive=True)
    rises = measure.crossings(t, v, vdd / 2, "rise", at_least=0)
    falls = measure.crossings(t, v, vdd / 2, "fall", at_least=0)
    if rises.size != 1 or falls.size != 0:
        raise measure.MeasureError("cp_en rises %d and falls %d times through %g V, not once "
                                   "and never" % (rises.size, falls.size, vdd / 2))
    return float(rises[0])


def pump_start_figures(t, v_en, i_vc1, i_vc2, vdd, tol=PUMP_START_TOL, early=PUMP_EARLY_S):
    """The pump's start from a pump_startup record: T, cp_en (V_EN), the currents of the sources
    Vc1 (UP side) and Vc2 (DN side) as ngspice gives them (positive into the source's + node
    from the circuit: UP pushes current into vc1, DN draws it out of vc2). Returns a dict:
    t_en_s, cp_en's mid-crossing (enable_rise); up_s and dn_s, each side's time from it until
    its PUMP_BOX_S means stay within TOL of their final value (settle_time); start_s, the later
    of the two; up_early_a and dn_early_a, each side's current EARLY after cp_en (its means,
    interpolated). MeasureError on a final current of the wrong sign, a side already within TOL
    at its first mean (the pump on before cp_en), a record that has not settled, or bad input."""
    t = measure._times(t, "t", 3)
    t_en = enable_rise(t, v_en, vdd)
    out = {"t_en_s": t_en}
    for side, x in (("up", measure._array(i_vc1, "i_up", 3)),
                    ("dn", -measure._array(i_vc2, "i_dn", 3))):
        if x.size != t.size:
            raise measure.MeasureError("t and the %s current differ in length (%d, %d)"
                                       % (side, t.size, x.size))
        tm, xm = box_mean(t, x, PUMP_BOX_S)
        if not t_en < tm[0] < t_en + early < tm[-1]:
            raise measure.MeasureError("cp_en rises at %.4g s, outside the record's first mean "
                                       "(%.4g s) or too late in it" % (t_en, tm[0]))
        if np.mean(xm[-10:]) <= 0:
            raise measure.MeasureError("the pump's %s current ends at %.3g A: the wrong sign"
                                       % (side.upper(), np.mean(xm[-10:])))
        ts = settle_time(tm, xm, tm[0], tol=tol)
        if ts == 0.0:
            raise measure.MeasureError("the pump's %s current stood within %g of its final "
                                       "value from the record's first mean: it did not start "
                                       "from cp_en" % (side.upper(), tol))
        out[side + "_s"] = ts + (tm[0] - t_en)
        out[side + "_early_a"] = float(np.interp(t_en + early, tm, xm))
    out["start_s"] = max(out["up_s"], out["dn_s"])
    return out


def pump_startup(env, folder, vctl, tol=PUMP_START_TOL):
    """The pump's start from cp_en (architecture, section 2: cp_en rises at the search's start,
    the bias already running): the time (s) from cp_en's mid-crossing until both the UP and the
    DN current stay within TOL of their final values, as pump_start_figures gives it with its
    other figures (a dict: start_s, up_s, dn_s, up_early_a, dn_early_a, t_en_s).

    Two copies of the pump's schematic, tv_pump (its switch inputs are inner nets of the drawn
    block tv_pfdcp, which a held UP or DN needs), each fed by its own tv_bias, en high from the
    operating point: one with UP held on (upb low, dn low), one with DN held on (upb high, dn
    high), each output held at VCTL by a source. Both pumps' en is one net, cp_en, driven by a
    kit sky130_fd_sc_hd__buf_2 on its own supply whose input steps at PUMP_EN_AT in
    PUMP_EN_EDGE; cp_en's crossing is read from the buffer's output. PUMP_START_RUN of record,
    time step at most 2 ns (bias_startup's), both currents in PUMP_BOX_S means. A missing or
    garbled record raises SimError."""
    run(pump_start_deck(env, vctl), folder, "pumpstart")
    t, (v_en, i1, i2) = spice.read_wrdata(Path(folder) / "pumpstart.txt", 3)
    return pump_start_figures(t, v_en, i1, i2, float(env["SIGNOFF_VDD"]), tol)


def pump_start_log(vctl, f, tol=PUMP_START_TOL):
    """The log's line of pump_startup's figures F at VCTL."""
    return ("the pump's start from cp_en at %.4f V (tv_bias running): UP within %g %% of its "
            "final current %.3f us after cp_en, DN %.3f us: usable %.3f us after cp_en; %.3g us "
            "after cp_en UP carries %.2f uA, DN %.2f uA"
            % (vctl, 100 * tol, f["up_s"] * 1e6, f["dn_s"] * 1e6, f["start_s"] * 1e6,
               PUMP_EARLY_S * 1e6, f["up_early_a"] * 1e6, f["dn_early_a"] * 1e6))


# ---- the search, as the architecture's section 2 runs it ---------------------------------------

def sar(trial_fast, bits):
    """Successive approximation of a BITS-bit code, MSB first: each bit is set and kept unless
    trial_fast(code) says the ring runs faster than the target (more edges than expected).
    Returns the largest code that is not fast (0 if every code is fast), for a ring whose
    frequency rises with the code."""
    code = 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        if not trial_fast(trial):
            code = trial
    return code


def search(period_fn, v_taps, f_target, mid_tap=32, tol=0.006):
    """The start-up search (architecture, section 2, as tv_seq runs it) on a period function
    period_fn(band, vctl) (s): the band by SAR with vctl at the ladder's middle tap MID_TAP; then
    the tap by SAR in that band, keeping the nearest of the tap search's trials; if the band's
    taps do not reach the target (slow at tap 63, or fast at tap 0, by more than TOL), the next
    band that way, one way only. Returns (band, tap, f at the chosen band and tap)."""
    if len(v_taps) != 64:
        raise measure.MeasureError("the ladder needs 64 taps, has %d" % len(v_taps))
    f_target = measure._scalar(f_target, "f_target", positive=True)
    v_mid = float(v_taps[mid_tap])
    band = sar(lambda b: 1.0 / period_fn(b, v_mid) > f_target, 4)
    way = 0
    while True:
        f = lambda k: 1.0 / period_fn(band, float(v_taps[k]))      # noqa: E731
        trials = {}

        def fast(k):
            trials[k] = f(k)
            return trials[k] > f_target
        floor = sar(fast, 6)
        trials.setdefault(floor, f(floor))
        tap = min(trials, key=lambda k: (abs(trials[k] - f_target), k))
        if tap == 63 and trials[63] < f_target * (1 - tol) and band < 15 and way >= 0:
            band, way = band + 1, 1
        elif floor == 0 and trials[0] > f_target * (1 + tol) and band > 0 and way <= 0:
            band, way = band - 1, -1
        else:
            return band, tap, trials[tap]


# ---- window and injection path ----------------------------------------------------------------

def window_in_ring(env, band, vctl, folder, f_ref=F_REF, cycles=2, tail=0.6, pipe=None):
    """The ring of tv_mdll with injection on at VCTL (where the free ring runs at N f_ref), a
    reference at F_REF (pad source, 100 ps edges, 300 ohm) whose first rising edge restarts ring
    and divider from the preset force flop; CYCLES reference cycles and TAIL output periods,
    time step T / 250: a window a cycle, around the ring's 8th edge after each reference edge.
    Returns (t, ref, fbk, lin, win, record): record, the run's vectors by name as the lock
    window's measurement reads them (benches/lockwin.py, REC_COLUMNS and t), so that the model
    bench takes the lock window's tolerances at F_REF from this same run (its record deck is
    this deck at one cycle and lockwin.REC_TAIL periods). PIPE: a DeckPipe to run it in
    (the deck's copy left in FOLDER), else its own batch run."""
    from benches import lockwin
    t_ref = 1.0 / f_ref
    t_out = t_ref / N
    tr = 100e-12
    src = "pulse(0 {vdd} %gn %gp %gp %gp %gn)" % (T_RESTART * 1e9, tr * 1e12, tr * 1e12,
                                                 (t_ref / 2 - tr) * 1e12, t_ref * 1e9)
    tstop = math.ceil((T_RESTART + cycles * t_ref + tail * t_out) * 1e10) * 1e-10
    names = ["lin"] + list(lockwin.REC_COLUMNS)
    out = "win.txt" if pipe is None else os.path.relpath(Path(folder) / "win.txt",
                                                            pipe.folder)
    deck = ring_deck(env, band, "%.6f" % vctl, tstop, t_out / 250, ref_src=src, inject=True,
                     save=" ".join(lockwin.saved_vector(c) for c in names), out=out)
    if pipe is None:
        run(deck, folder, "win")
    else:
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "win.txt").unlink(missing_ok=True)
        (Path(folder) / "win.sp").write_text(deck)
        pipe.run(deck)
    t, vecs = spice.read_wrdata(Path(folder) / "win.txt", len(names))
    rec = dict(zip(names, vecs), t=t)
    return t, rec["ref"], rec["fbk"], rec["lin"], rec["win"], rec


def window_figures(env, t, ref, fbk, lin, win, t_out, wb):
    """(open_frac, close_frac, path_s) of one window run: means over its windows, measured by
    benches/window.py's functions (module WB) as its own bench measures them: the opening and
    closing against fbk's rising edge in the window in periods of the fbk cycles before it, the
    path ref->out less fbk->out. With WB None: the window by measure.window_edges at T_OUT and
    no path (None)."""
    h = float(env["SIGNOFF_VDD"]) / 2
    r_fbk = measure.crossings(t, fbk, h, "rise", N)
    r_win = measure.crossings(t, win, h, "rise", 1)
    f_win = measure.crossings(t, win, h, "fall", 1)
    if wb is None:
        we = measure.window_edges(r_win, f_win, r_fbk, t_out)
        return float(-np.mean(we.opening)), float(np.mean(we.closing)), None
    r_ref = measure.crossings(t, ref, h, "rise", 2)
    # the mux's out edge that follows fbk's rise: falling through an inverting mux, rising
    # through a non-inverting one (read from the run, not assumed)
    out_edges = {e: measure.crossings(t, lin, h, e, N) for e in ("rise", "fall")}
    # every fbk edge but the last has a whole period after it, where both of out's edges follow
    sense = following_edge(r_fbk[:-1], out_edges["rise"], out_edges["fall"])
    per = wb.periods_before(r_fbk, r_win)
    o, c = wb.window_fracs(r_win, f_win, r_fbk, per)
    d_ref, d_fbk = wb.window_paths(r_ref, r_fbk, out_edges[sense], r_win, f_win)
    return float(np.mean(o)), float(np.mean(c)), float(np.mean(np.asarray(d_ref) - np.asarray(d_fbk)))


def following_edge(t_in_rise, t_out_rise, t_out_fall):
    """'rise' or 'fall': the sense of the output edge that follows each input rising edge first
    (the smaller median delay from an input rise to the next output edge of that sense); a
    gate's output edge follows its input's within a fraction of the period, the other sense
    only half a period later. MeasureError when the medians are equal or an input is bad."""
    t_in = measure._times(t_in_rise, "t_in_rise", 1)
    d = {}
    for name, t_out in (("rise", t_out_rise), ("fall", t_out_fall)):
        t_out = measure._times(t_out, "t_out_" + name, 1)
        j = np.searchsorted(t_out, t_in, side="right")
        if np.any(j >= t_out.size):
            raise measure.MeasureError("an input edge has no later output %s" % name)
        d[name] = float(np.median(t_out[j] - t_in))
    if d["rise"] == d["fall"]:
        raise measure.MeasureError("output rises and falls equally long after the input")
    return "rise" if d["rise"] < d["fall"] else "fall"


WINDOW_REFS = (50e6, 80e6, 100e6)   # the window's references: 400, 640 and 800 MHz out


def window_params(env, folder, period_fn, v_taps, vgrid, refs=WINDOW_REFS, cycles=2, tail=0.6,
                  first=None):
    """The window at 400, 640 and 800 MHz (REFS: the references, 80 MHz among them) and the
    injection path, in the ring as tv_mdll loads it
    (window_in_ring: injection on, CYCLES reference cycles from the restart and TAIL periods;
    a window a cycle, the figures their means) at the band the search
    picks on PERIOD_FN and the vctl where the free ring runs at N f_ref (over VGRID), measured
    by benches/window.py's functions as the window bench measures them; the path is the 640 MHz
    run's. When window.py offers no such functions: the window by measure.window_edges and the
    path from the line bench's static mux match check, said so. The 640 MHz run comes first;
    FIRST, when given, is called with its window (a window section of that frequency alone)
    before the other runs, so that a caller starts what needs only it (the charge table).
    Returns (window, inject, about, records)."""
    try:
        from benches import window as wb          # the window bench's measurements
        if not all(hasattr(wb, f) for f in ("periods_before", "window_fracs", "window_paths")):
            wb = None
    except ImportError:
        wb = None
    if F_REF not in refs:
        raise measure.MeasureError("the window's references must hold %.0f MHz" % (F_REF / 1e6))
    points = []
    for f_ref in refs:
        band, _, _ = search(period_fn, v_taps, N * f_ref)
        points.append((f_ref, band, vctl_at(period_fn, band, 1.0 / (N * f_ref), vgrid[0], vgrid[-1])))

    records = {}
    # more than one run: one ngspice pipe for them all, one run after another (the ring
    # read and expanded once; the same edges as batch runs: design notes, "CI time: the model
    # bench")
    ds = DeckPipe(env, Path(folder) / "pipe", "win") if len(points) > 1 else None

    def one(pt):
        f_ref, band, v = pt
        w = window_in_ring(env, band, v, Path(folder) / ("f%03d" % round(f_ref / 1e6)), f_ref,
                           cycles, tail, ds)
        records[f_ref] = (band, v, w[5])
        return window_figures(env, *w[:5], t_out=1.0 / (N * f_ref), wb=wb)

    # the 640 MHz run first (FIRST waits for it alone); the figures in REFS' order
    order = sorted(range(len(points)), key=lambda i: points[i][0] != F_REF)
    res = [None] * len(points)
    with (ds if ds is not None else contextlib.nullcontext()):
        for i in order:
            res[i] = one(points[i])
            if first is not None and points[i][0] == F_REF:
                first({"freq_hz": [N * F_REF], "open_frac": [res[i][0]],
                       "close_frac": [res[i][1]]})
    for (f_ref, band, v), (o, c, d) in zip(points, res):
        log("window at %.0f MHz (band %d, %.4f V): opens %.4f T before fbk, closes %.4f T after%s"
            % (N * f_ref / 1e6, band, v, o, c,
               "" if d is None else "; ref->out less fbk->out %+.2f ps" % (d * 1e12)))
    about = ("window at %s MHz in the ring as tv_mdll loads it, injection on, at the band and vctl "
             "the search picks on the model's ring; measured by benches/window.py's functions"
             % ", ".join("%.0f" % (N * f / 1e6) for f in refs))
    path = res[list(refs).index(F_REF)][2]
    if path is None:
        from benches import line
        run(line.mux_match_deck(env), Path(folder) / "match", "match")
        t, vecs = spice.read_wrdata(Path(folder) / "match" / "match.txt", 8)
        h = float(env["SIGNOFF_VDD"]) / 2
        path = (line.edge_delay(t, vecs[0], vecs[1], h, True)
                - line.edge_delay(t, vecs[2], vecs[3], h, True))
        about = ("window at %s MHz in the ring as tv_mdll loads it (measure.window_edges: "
                 "benches/window.py offers no measuring functions); injection path from the line "
                 "bench's static mux match check, rising edges"
                 % ", ".join("%.0f" % (N * f / 1e6) for f in refs))
        log(about)
    return ({"freq_hz": [N * f for f in refs], "open_frac": [r[0] for r in res],
             "close_frac": [r[1] for r in res]}, {"path_s": path}, about, records)


def vctl_at(period_fn, band, period, v_lo, v_hi):
    """The vctl in [V_LO, V_HI] where period_fn(band, v) = PERIOD, by bisection (the period
    falls as vctl rises); MeasureError when the band does not reach it there."""
    f_lo = period_fn(band, v_lo) - period
    f_hi = period_fn(band, v_hi) - period
    if f_lo < 0 or f_hi > 0:
        raise measure.MeasureError("band %d does not reach a period of %.2f ps over %.3f-%.3f V"
                                   % (band, period * 1e12, v_lo, v_hi))
    lo, hi = float(v_lo), float(v_hi)
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if period_fn(band, mid) > period:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# ---- all of it: the parameters file ------------------------------------------------------------

def model_module():
    """The model package (model/tervane_model), or None when it can't be imported."""
    import sys
    path = str(ROOT / "model")
    if path not in sys.path:
        sys.path.insert(0, path)
    try:
        import tervane_model
    except ImportError as exc:
        log("the model package can't be imported: %s" % exc)
        return None
    return tervane_model


class BandRows:
    """The ring's period rows (band_periods on the ring as tv_mdll loads it), each band measured
    when the search first asks for it, through the model's PCHIP interpolation of its row: the
    search visits four or five bands of the sixteen. A band's guess (its segments' lengths and
    time step) is the nearest slower band measured, or the chains' first guess."""

    def __init__(self, env, vgrid, folder):
        from tervane_model.ring import RingTable
        self.env, self.vgrid, self.folder = env, list(vgrid), Path(folder)
        self.ring_table = RingTable
        self.rows, self.tables = {}, {}

    def _guess(self, band):
        slower = [b for b in self.rows if b < band]
        if slower:
            return self.rows[max(slower)]
        return list(np.linspace(FIRST_GUESS, FIRST_GUESS / 1.5, len(self.vgrid)))

    def period(self, band, v):
        if band not in self.rows:
            t0 = time.time()
            row = band_periods(self.env, band, self.vgrid, self.folder / ("band%02d" % band),
                               self._guess(band))
            self.rows[band] = row
            self.tables[band] = self.ring_table(self.vgrid, [row])
            log("ring band %d: %s MHz at %s V (%.0f s)"
                % (band, " ".join("%.1f" % (1e-6 / p) for p in row),
                   " ".join("%.3f" % v for v in self.vgrid), time.time() - t0))
        return self.tables[band].period(0, float(v))

    def slope(self, band, v):
        self.period(band, v)
        return self.tables[band].slope(0, float(v))


def pump_section(table, i_up, i_dn, leak, v_op, window):
    """The parameters file's pump section from the block runs: the charge table (TABLE, the
    model's ChargeTable of the measured charges) with its gain and null, the DC currents and the
    leakage."""
    o, c = window_at(window, N * F_REF)
    return {"table_error_s": list(table.e), "table_charge_c": list(table.q),
            "gain_a": table.gain, "null_s": table.null, "icp_a": 0.5 * (i_up + i_dn),
            "leak_a": leak,
            "about": "Icp DC at %.4f V (up %.3f uA, dn %.3f uA); the charge a reference period "
                     "of the PFD and pump into the loop capacitor at %s ps, the window %.4f T "
                     "before and %.4f T after fbk (the window measured at 640 MHz), ref_pd and "
                     "fb_pd cut at its close; gain and null: the table's slope and zero; "
                     "leakage DC with pump and ladder off"
                     % (v_op, i_up * 1e6, i_dn * 1e6,
                        ", ".join("%+g" % round(x * 1e12, 6) for x in table.e),
                        o, c)}


def netlist_source(env):
    """What the cells of this run are, from signoff's netlist: "schematic", or "schematic, the
    extracted layout of CELL[, CELL]" where signoff gave a cell's extraction (its comment line
    '* CELL, extracted by ...')."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    drawn = re.findall(r"^\*\s*(\S+), extracted by ", text, re.MULTILINE)
    return "schematic" if not drawn else "schematic, the extracted layout of %s" % ", ".join(drawn)


def restart_error(env, vctl, rec):
    """(VCTL, e0): the error of the restart cycle of a window run (window_in_ring's record REC,
    vctl held at VCTL, injection on): fbk's rising edge nearest the reference's second rising
    edge, less that edge (s); the first rising edge released the force flop."""
    h = float(env["SIGNOFF_VDD"]) / 2
    t_ref = measure.crossings(rec["t"], rec["ref"], h, "rise", at_least=2)
    t_fbk = measure.crossings(rec["t"], rec["fbk"], h, "rise", at_least=1)
    return float(vctl), float(measure.pair_errors(t_ref[1:2], t_fbk, 1.0 / (N * F_REF))[0])


def measure_loop_blocks(env, folder):
    """The loop bench's block measurements: what its runs and the model's tracking of them take,
    and no more. Returns (params, info), params of scope "track" (model/tervane_model/params.py):
    the ladder's taps (the search's middle tap and the tap search), the ring's rows of the bands
    the search visits for 640 MHz (BandRows), the loop capacitor, and at the operating point the
    window and injection path at 640 MHz, the pump's DC currents, the leakage and the PFD and
    pump's charge table: each as measure_blocks makes it. Not measured here (the model bench's
    alone, for its cold starts, search emulation and jitter): the other bands, the window at 400
    and 800 MHz, the lock window's tolerances, the ladder's settling and the bias start-up."""
    folder = Path(folder)
    if model_module() is None:
        raise spice.SimError("the model package is missing: its ring interpolation is the search's")
    info = {}
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_cap = ex.submit(loop_capacitance, env, folder / "cap")
        v_taps = ladder_taps(env, folder / "ladder")
        cap = f_cap.result()
    vgrid = vctl_grid(v_taps[0], v_taps[-1])
    rows = BandRows(env, vgrid, folder / "ring")
    band, tap, f_tap = search(rows.period, v_taps, N * F_REF)
    v_op = vctl_at(rows.period, band, 1.0 / (N * F_REF), vgrid[0], vgrid[-1])
    interp = "the model's interpolation of the band's row"
    info.update(band=band, tap=tap, f_tap=f_tap, v_op=v_op, interp=interp)
    log("640 MHz: the search picks band %d, tap %d (%.2f MHz); the free ring runs at 640 MHz at "
        "%.4f V (%s; bands measured: %s)" % (band, tap, f_tap / 1e6, v_op, interp,
                                             ", ".join(str(b) for b in sorted(rows.rows))))
    # the charge table's runs take the window that the window run measures
    with ThreadPoolExecutor(max_workers=len(PD_ERRORS_PS) + 3) as ex:
        fw = ex.submit(window_params, env, folder / "window", rows.period, v_taps, vgrid, (F_REF,))
        fi = ex.submit(pump_currents, env, v_op, folder / "pump")
        fl = ex.submit(vctl_leak, env, v_op, folder / "leak")
        window, inject, win_about, records = fw.result()
        fq = pd_table(env, v_op, window, folder / "pdpump", ex, LOOP_PD_ERRORS_PS)
        i_up, i_dn = fi.result()
        leak = fl.result()
        q = [f.result() for f in fq]
    q_table = charge_table(np.array(LOOP_PD_ERRORS_PS) * 1e-12, q)
    if not q[0] < 0.0 < q[-1]:
        raise measure.MeasureError("the PFD and pump's null lies outside the loop bench's charge "
                                   "table (%+g to %+g ps): the table's points need widening"
                                   % (LOOP_PD_ERRORS_PS[0], LOOP_PD_ERRORS_PS[-1]))
    info.update(i_up=i_up, i_dn=i_dn, charges=q, restart=restart_error(env, *records[F_REF][1:]))
    log("the window run's restart cycle at %.4f V: the ring's 8th edge %+.2f ps from the next "
        "reference edge" % (info["restart"][0], info["restart"][1] * 1e12))
    params = {
        "about": ("block measurements on transistors at corner %s by the loop bench: what the "
                  "loop in track takes (scope track); ring rows of the bands the search visits, "
                  "stepped runs of %d periods each" % (env["SIGNOFF_CORNER"], RING_COUNT)),
        "scope": "track",
        "corner": env["SIGNOFF_CORNER"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "source": netlist_source(env),
        "n": N,
        "ring": {"vctl_v": vgrid, "period_s": [rows.rows.get(b) for b in BANDS]},
        "pump": pump_section(q_table, i_up, i_dn, leak, v_op, window),
        "cap_f": cap,
        "ladder": {"v_tap_v": v_taps},
        "window": dict(window, about=win_about),
        "inject": inject,
    }
    return params, info


def measure_blocks(env, folder, workers=WORKERS, noise=False):
    """Every block measurement at this corner; returns (params dict, info dict).

    Phase 1, at most WORKERS ngspice runs at a time: the ladder's taps (first: they set the
    period table's grid), then its step, the loop capacitor, the bias start-up, the pump's start
    from cp_en (at tap 32's voltage) and the ring's period table. Phase 2, at the 640 MHz
    operating point that the search picks on the table, side by side: the window and injection
    path, the lock window's tolerances (400, 640, 800 MHz), the pump's DC currents, the leakage,
    and the PFD and pump's charge table (with the window at 640 MHz, so after that window's
    run); with NOISE, benches/noise.py's measure_noise at that point beside them. info holds the
    operating point, the measured figures for the log (the pump's start: pump_startup's figures,
    info["pump_start"]), and info["noise_error"] when the noise measurement failed (params then
    has no "noise")."""
    folder = Path(folder)
    info = {}
    v_taps = ladder_taps(env, folder / "ladder")
    vgrid = vctl_grid(v_taps[0], v_taps[-1])
    log("ladder: tap 0 %.4f V, tap 32 %.4f V, tap 63 %.4f V; period table at %s V"
        % (v_taps[0], v_taps[32], v_taps[-1], ", ".join("%.3f" % v for v in vgrid)))
    results = {}
    # threads wait on the WORKERS ngspice slots (run()), so at most WORKERS runs at a time
    with ThreadPoolExecutor(max_workers=5) as ex:
        jobs = {
            "tau": ex.submit(ladder_tau, env, v_taps[0], folder / "ladder_step"),
            "cap": ex.submit(loop_capacitance, env, folder / "cap"),
            "bias": ex.submit(bias_startup, env, folder / "bias"),
            "pump_start": ex.submit(pump_startup, env, folder / "pump_start", v_taps[32]),
            "table": ex.submit(period_table, env, folder / "ring", vgrid, workers),
        }
        for k, f in jobs.items():
            results[k] = f.result()
    log(pump_start_log(v_taps[32], results["pump_start"]))
    info["pump_start"] = results["pump_start"]
    table = results["table"]
    cap = results["cap"]
    tm = model_module()
    if tm is not None:
        p0 = tm.Params.from_json(provisional(env, vgrid, table, v_taps, results, cap))
        period_fn = lambda b, v: tm.ring_period(p0, b, v)           # noqa: E731
        interp = "the model's interpolation of the table"
    else:
        period_fn = lambda b, v: table_period(vgrid, table[b], v)   # noqa: E731
        interp = "linear interpolation of the table (the model package is missing)"
    band, tap, f_tap = search(period_fn, v_taps, N * F_REF)
    v_op = vctl_at(period_fn, band, 1.0 / (N * F_REF), vgrid[0], vgrid[-1])
    info.update(band=band, tap=tap, f_tap=f_tap, v_op=v_op, interp=interp)
    log("640 MHz: the search picks band %d, tap %d (%.2f MHz); the free ring runs at 640 MHz at "
        "%.4f V (%s)" % (band, tap, f_tap / 1e6, v_op, interp))
    with ThreadPoolExecutor(max_workers=len(PD_ERRORS_PS) + 3) as ex:
        fi = ex.submit(pump_currents, env, v_op, folder / "pump")
        fl = ex.submit(vctl_leak, env, v_op, folder / "leak")
        # the noise inputs need only the band and vctl: beside the rest (benches/noise.py runs
        # up to its own WORKERS at a time; every run here waits for the bench's WORKERS)
        fn = ex.submit(noise_at, env, folder / "noise", band, v_op) if noise else None
        fq = []
        # the window's runs at 400, 640 and 800 MHz are the lock window's records too, and the
        # charge table's runs take its window at 640 MHz, so they start once that run is read:
        # each the record deck's length, one reference cycle and lockwin.REC_TAIL periods, so
        # one window a run (a second one, in runs of two cycles, read within 0.0001 T of the
        # first, the path within 0.04 ps: tt, the bench's run on e5ce577)
        window, inject, win_about, records = window_params(
            env, folder / "window", period_fn, v_taps, vgrid, cycles=1, tail=lockwin.REC_TAIL,
            first=lambda w640: fq.extend(pd_table(env, v_op, w640, folder / "pdpump", ex)))
        if len(fq) != len(PD_ERRORS_PS):
            raise spice.SimError("the window at 640 MHz did not start the charge table")
        lockwin_section, lockwin_notes = lockwin.lockwin_params(env, folder / "lockwin", records)
        for note in lockwin_notes:
            log(note)
        i_up, i_dn = fi.result()
        leak = fl.result()
        q = [f.result() for f in fq]
        if fn is not None:
            try:
                info["noise"] = fn.result()
            except Exception as exc:              # reported; the jitter figure then fails
                info["noise_error"] = "%s: %s" % (type(exc).__name__, exc)
    q_table = charge_table(np.array(PD_ERRORS_PS) * 1e-12, q)
    info.update(i_up=i_up, i_dn=i_dn, charges=q)
    params = {
        "about": ("block measurements on transistors at corner %s by the %s bench; "
                  "ring table at %d control voltages, stepped runs of %d periods each"
                  % (env["SIGNOFF_CORNER"], os.environ.get("TERVANE_BENCH", "model"),
                     len(vgrid), RING_COUNT)),
        "corner": env["SIGNOFF_CORNER"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "source": netlist_source(env),
        "n": N,
        "ring": {"vctl_v": vgrid, "period_s": table},
        "pump": pump_section(q_table, i_up, i_dn, leak, v_op, window),
        "cap_f": cap,
        "ladder": {"v_tap_v": v_taps, "tau_s": results["tau"]},
        "window": dict(window, about=win_about),
        "inject": inject,
        "lockwin": lockwin_section,
        "bias": bias_section(results),
    }
    if "noise" in info:
        params["noise"] = dict(info["noise"])
    return params, info


def noise_at(env, folder, band, vctl):
    """benches/noise.py's measure_noise at BAND and VCTL (ImportError when the module is
    missing). Its runs wait for this process's WORKERS with the rest (measure_blocks runs it
    beside the operating point's other measurements)."""
    from benches import noise as nb
    if getattr(nb, "WORKERS", 1) > WORKERS:
        raise spice.SimError("benches/noise.py runs %d ngspice processes at a time, over %d"
                             % (nb.WORKERS, WORKERS))
    return nb.measure_noise(env, Path(folder), band, vctl)


def provisional(env, vgrid, table, v_taps, results, cap):
    """A parameters dict with the measured ring, ladder and capacitor and placeholders where the
    operating point's runs are still to come: for the model's ring interpolation only (the
    search's choice of band and vctl); never written or printed."""
    return {"corner": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]),
            "temp_c": float(env["SIGNOFF_TEMP"]), "source": "schematic (provisional)", "n": N,
            "ring": {"vctl_v": vgrid, "period_s": table},
            "pump": {"gain_a": 1e-4, "null_s": 0.0, "icp_a": 1e-4, "leak_a": 0.0},
            "cap_f": cap, "ladder": {"v_tap_v": v_taps, "tau_s": results["tau"]},
            "window": {"freq_hz": [640e6], "open_frac": [0.3], "close_frac": [0.3]},
            "inject": {"path_s": 0.0},
            "lockwin": {"tol_early_frac": LOCKWIN_TOL, "tol_late_frac": LOCKWIN_TOL},
            "bias": bias_section(results)}


def bias_section(results):
    """The parameters file's bias section from measure_blocks' phase-1 RESULTS: the bias
    start-up from bias_en and the pump's start from cp_en (pump_startup's start_s)."""
    return {"startup_s": results["bias"], "pump_startup_s": results["pump_start"]["start_s"]}


def write_params(params, folder):
    """params.json in FOLDER; returns its path."""
    path = Path(folder) / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    return path


def print_params(params):
    """What the parameters file holds, as plain text (no 'name = number' lines)."""
    r = params["ring"]
    log("parameters (%s, corner %s, %.3f V, %g C):" % (params["source"], params["corner"],
                                                      params["vdd"], params["temp_c"]))
    log("  ring period table, MHz, vctl " + " ".join("%.3f" % v for v in r["vctl_v"]))
    for b, row in enumerate(r["period_s"]):
        if row is not None:
            log("    band %2d: %s" % (b, " ".join("%7.1f" % (1e-6 / t) for t in row)))
    p = params["pump"]
    log("  pump: gain %.3f uA (%.1f %% of Icp), null %+.2f ps, Icp %.3f uA, leakage %.3g A"
        % (p["gain_a"] * 1e6, 100 * p["gain_a"] / p["icp_a"], p["null_s"] * 1e12,
           p["icp_a"] * 1e6, p["leak_a"]))
    if "table_error_s" in p:
        log("  PFD and pump, charge a period (fC) at phase error (ps): "
            + ", ".join("%+g %+.3f" % (e * 1e12, q * 1e15)
                        for e, q in zip(p["table_error_s"], p["table_charge_c"])))
    log("  loop capacitor %.4f pF" % (params["cap_f"] * 1e12))
    lad = params["ladder"]
    log("  ladder: taps %.4f .. %.4f V (tap 32 %.4f V)%s"
        % (lad["v_tap_v"][0], lad["v_tap_v"][-1], lad["v_tap_v"][32],
           ", settling tau %.2f ns" % (lad["tau_s"] * 1e9) if "tau_s" in lad else ""))
    w = params["window"]
    log("  window: " + "; ".join("%.0f MHz opens %.3f T before, closes %.3f T after"
                                 % (f / 1e6, o, c) for f, o, c in
                                 zip(w["freq_hz"], w["open_frac"], w["close_frac"])))
    log("  injection path %+.2f ps" % (params["inject"]["path_s"] * 1e12))
    if "bias" in params:
        log("  bias start-up %.1f ns; the pump's start from cp_en %.3f us"
            % (params["bias"]["startup_s"] * 1e9, params["bias"]["pump_startup_s"] * 1e6))
    if "lockwin" in params:
        lw = params["lockwin"]
        log("  lock window: " + "; ".join("%.0f MHz early %.4f T, late %.4f T" % (f / 1e6, a, b)
                                          for f, a, b in zip(lw["freq_hz"], lw["tol_early_frac"],
                                                             lw["tol_late_frac"])))
    if "noise" in params:
        log("  noise (estimate): " + ", ".join("%s %.4g" % kv for kv in params["noise"].items()
                                               if kv[0] != "about"))

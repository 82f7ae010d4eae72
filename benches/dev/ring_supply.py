"""Bring-up script (not a sign-off bench): the ring's period against its supply.

The ring of the line bench (tv_mux into tv_line, ref held high, win and force low, the next
stages' inputs as wire loads) at one band and a fixed vctl, its vdd a PWL: the corner's supply
for SEG, then +20 mV for SEG, then -20 mV for SEG (0.5 ns ramps). Each segment's period is the
mean over its rising edges of fbk (interpolated crossings of half the corner's supply) after
SKIP_NS; the sensitivity is (T(+20 mV) - T(-20 mV)) / 40 mV. Optional: the supply through a
regulator (tv_ldo or tv_lreg, its file and subcircuit named on the command line; the ring on
its output), or a 1 MHz sine of 20 mV amplitude for 1 us in place of the steps (--sine: the
periods after 200 ns fitted to the sine, period_modulation). The steps read the regulator's
response within 30 ns of a step, before its loop settles: with tv_ldo the sine is the figure.
The first segment is read in its second half (a regulator's start-up droop lies in the first).
Period sensitivity: the sine's in-phase part over its 20 mV, ps/mV; it agrees with the steps'
-1.569 ps/mV on the bare ring (tt, band 11, 0.87 V).

    build/venv/bin/python3 benches/dev/ring_supply.py CORNER BAND VCTL [--line FILE]
        [--seg NS] [--reg FILE:SUBCKT] [--sine] [--dv V] [--tag NAME]

Writes build/dev/ring_supply/<tag>_<corner>_b<band>_<vctl>/ (header, deck, log, ring.txt) and
prints one line of figures. Exits non-zero when ngspice fails or its log holds an error, or a
segment holds too few edges.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {  # fet, res/cap set, lin set, temperature, supply (as benches/dev/run.sh)
    "tt": ("tt", "typical", "nom", 27, 1.8),
    "ss_hot": ("ss", "high", "high", 125, 1.71),
    "ff_cold": ("ff", "low", "low", -40, 1.89),
}
STEP_V = 0.020     # V, the supply's step each way
SKIP_NS = 4.0      # ns after each step before the periods are counted
TMAX_PS = 4.0      # largest time step (about 390 a period at 640 MHz)


def header(corner):
    fet, rc, pc, temp, vsup = CORNERS[corner]
    c = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    inc = ["continuous/parameters_fet_%s.spice" % fet, "continuous/parameters_res_%s.spice" % pc,
           "continuous/parameters_cap_%s.spice" % pc, "continuous/models_global.spice",
           "continuous/models_fet.spice", "continuous/models_bjt.spice",
           "continuous/models_diodes.spice", "continuous/models_resistors.spice",
           "continuous/models_capacitors.spice", "corners/%s.spice" % fet,
           "corners/%s/specialized_cells.spice" % fet,
           "rescap/res_%s__cap_%s.spice" % (rc, rc), "rescap/res_%s__cap_%s__lin.spice" % (rc, rc)]
    lines = ["* corner %s" % corner] + [".param %s=%s" % (k, v) for k, v in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [".include %s" % (c / x) for x in inc]
    lines += [".temp %g" % temp, ".param vdd=%g" % vsup]
    return "\n".join(lines) + "\n", vsup


def deck(corner, band, vctl, line_file, seg_ns, reg, sine, dv=0.0):
    hdr, v0 = header(corner)
    v0 += dv
    if sine:
        tstop = 1000.0 + 20.0
        vsrc = "Vsup vsup 0 sin(%g %g 1meg 20n)" % (v0, STEP_V)
    else:
        tstop = 3 * seg_ns
        r = 0.5
        pts = [(0, v0), (seg_ns, v0), (seg_ns + r, v0 + STEP_V), (2 * seg_ns, v0 + STEP_V),
               (2 * seg_ns + r, v0 - STEP_V), (3 * seg_ns, v0 - STEP_V)]
        vsrc = "Vsup vsup 0 pwl(%s)" % " ".join("%gn %g" % p for p in pts)
    if reg:
        rfile, rname = reg.split(":")
        ports = re.search(r"^\.subckt\s+%s\s+(.*)$" % rname, Path(rfile).read_text(),
                          re.M | re.I).group(1).split()
        # vdd, vss, [en,] the regulated supply: en (when there) tied on
        conn = "vsup 0 vsup vdd" if len(ports) == 4 else "vsup 0 vdd"
        sup = ".include %s\nXreg %s %s\n" % (Path(rfile).resolve(), conn, rname)
    else:
        sup = "Vsense vsup vdd 0\n"
    bits = "".join("Vb%d bs%d 0 %g\nRb%d bs%d b%d 300\n"
                   % (k, k, v0 if (band >> k) & 1 else 0, k, k, k) for k in range(4))
    return """* ring of tv_mux and tv_line against its supply: %s, band %d, vctl %g V
%s.include %s
.include %s
.options method=trap
%s
%s* the ring's supply (regulated or direct): vdd
Vctl vctl 0 %g
Vref refs 0 %g
Rref refs ref 300
Vwin wins 0 0
Rwin wins win 300
Vfor fors 0 0
Rfor fors force 300
Rbyp byp 0 300
%sXmux vdd 0 ref fbk win force byp lin ref_pd fb_pd frcb tv_mux
Xline vdd 0 lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line
Cw1 ref_pd 0 5f
Cw2 fb_pd 0 5f
Cw3 frcb 0 10f
Cw4 tap1 0 18f
Cw5 tap2 0 18f
Cw6 fbk 0 10f
Cw7 taps1 0 10f
Cw8 taps4 0 10f
.ic v(lin)=0 v(xline.s1)=%g v(xline.s2)=0 v(xline.s3)=%g v(xline.s4)=0 v(xline.s5)=%g v(fbk)=%g
.control
tran %gp %gn 0 %gp
wrdata ring.txt v(fbk) v(vdd) v(vsup) i(Vsup)
.endc
.end
""" % (corner, band, vctl, hdr, ROOT / "spice/tv_mux.spice", Path(line_file).resolve(), vsrc,
       sup, vctl, v0, bits, v0, v0, v0, v0, TMAX_PS, tstop, TMAX_PS), v0, tstop


def crossings(t, v, level):
    hi = v >= level
    i = np.flatnonzero(~hi[:-1] & hi[1:])
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def period_modulation(edges, f, t0, t_from):
    """The periods between rising EDGES (s) after T_FROM, fitted by least squares to
    mean + a sin(2 pi F (t - T0)) + b cos(2 pi F (t - T0)), each period placed at its midpoint:
    returns (mean, a, b) in seconds. a > 0: the period grows with a supply of
    sin(2 pi F (t - T0)). ValueError on non-finite or non-increasing edges, or fewer than
    two of the sine's periods' worth of ten periods after T_FROM."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or e.size < 3 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise ValueError("edges: need a 1-D increasing finite array of at least 3")
    per = np.diff(e)
    tm = 0.5 * (e[1:] + e[:-1])
    sel = tm > t_from
    if sel.sum() < 10 or (tm[sel][-1] - tm[sel][0]) * f < 0.5:
        raise ValueError("%d periods after %g s: too few to fit a sine of %g Hz"
                         % (sel.sum(), t_from, f))
    ph = 2 * np.pi * f * (tm[sel] - t0)
    m = np.column_stack([np.ones(sel.sum()), np.sin(ph), np.cos(ph)])
    coef, *_ = np.linalg.lstsq(m, per[sel], rcond=None)
    return float(coef[0]), float(coef[1]), float(coef[2])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(CORNERS))
    ap.add_argument("band", type=int)
    ap.add_argument("vctl", type=float)
    ap.add_argument("--line", default=str(ROOT / "spice/tv_line.spice"))
    ap.add_argument("--seg", type=float, default=30.0)
    ap.add_argument("--reg", default="")
    ap.add_argument("--sine", action="store_true")
    ap.add_argument("--tag", default="ring")
    ap.add_argument("--dv", type=float, default=0.0, help="V added to the corner's supply")
    a = ap.parse_args()
    text, v0, tstop = deck(a.corner, a.band, a.vctl, a.line, a.seg, a.reg, a.sine, a.dv)
    d = ROOT / "build/dev/ring_supply" / ("%s_%s_b%d_%g%s%s" % (a.tag, a.corner, a.band, a.vctl, "_sine" if a.sine else "",
                                                                "_dv%g" % a.dv if a.dv else ""))
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    (d / "deck.sp").write_text(text)
    if (d / "ring.txt").exists():
        (d / "ring.txt").unlink()
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    (d / "deck.log").write_text(p.stdout)
    if p.returncode != 0 or re.search(r"^\s*(error|fatal)|timestep too small|singular matrix|"
                                      r"could not find|unknown subckt", p.stdout, re.I | re.M):
        sys.exit("ngspice failed in %s" % d)
    data = np.loadtxt(d / "ring.txt", ndmin=2)
    t, fbk, vdd, vsup, isup = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    c = crossings(t, fbk, v0 / 2)
    if a.sine:
        mean, sin_c, cos_c = period_modulation(c, 1e6, 20e-9, 200e-9)
        amp = math.hypot(sin_c, cos_c)
        sign = 1 if sin_c >= 0 else -1
        print("%s %s band %d vctl %g sine: T %.2f ps, 1 MHz modulation %.3f ps (in phase %+.3f, "
              "quadrature %+.3f), %.4f ps/mV; vdd at the ring %.2f mV pp"
              % (a.tag, a.corner, a.band, a.vctl, mean * 1e12, sign * amp * 1e12,
                 sin_c * 1e12, cos_c * 1e12, sign * amp * 1e12 / (STEP_V * 1e3),
                 (vdd[t > 200e-9].max() - vdd[t > 200e-9].min()) * 1e3))
        return
    s = a.seg * 1e-9
    res = []
    for k in range(3):
        # the first segment's second half: a regulator's start-up droop lies in its first
        lo, hi = k * s + (SKIP_NS * 1e-9 if k else s / 2), (k + 1) * s
        e = c[(c >= lo) & (c < hi)]
        if e.size < 4:
            sys.exit("segment %d holds %d edges in %s" % (k, e.size, d))
        sel = (t >= e[0]) & (t <= e[-1])
        res.append(((e[-1] - e[0]) / (e.size - 1),
                    np.mean(vdd[sel]),
                    -np.trapezoid(isup[sel] * vsup[sel], t[sel]) / (t[sel][-1] - t[sel][0]),
                    -np.trapezoid(isup[sel], t[sel]) / (t[sel][-1] - t[sel][0])))
    (t0, vr0, p0, i0), (tp, vrp, _, _), (tm, vrm, _, _) = res
    print("%s %s band %d vctl %g: T %.2f ps (%.1f MHz), T(+20 mV) %.2f, T(-20 mV) %.2f ps, "
          "%.4f ps/mV; ring supply %.4f / %.4f / %.4f V; supply current %.3f mA, power %.3f mW"
          % (a.tag, a.corner, a.band, a.vctl, t0 * 1e12, 1e-6 / t0, tp * 1e12, tm * 1e12,
             (tp - tm) * 1e12 / (2 * STEP_V * 1e3), vr0, vrp, vrm, i0 * 1e3, p0 * 1e3))


if __name__ == "__main__":
    main()

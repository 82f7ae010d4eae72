#!/usr/bin/env python3
"""Write spice/tv_vcinit.spice: the vctl preset ladder of the band and tap search.

A sky130_fd_pr__res_high_po string from vdd to vss, on only while en is high (a PMOS in series at
the top, an NMOS at the bottom), with 64 taps over 0.4-1.3 V at 1.8 V. CMOS transmission gates
pass the tap chosen by t5..t0 (t0 the LSB) onto vctl: a one-hot gate of eight onto a group bus
(decoded from t2..t0), a one-hot gate of eight onto the root (from t5..t3), and one gate on en
onto vctl, so with en low vctl sees a single off transmission gate.

    python3 scripts/gen_vcinit.py            # writes spice/tv_vcinit.spice
    python3 scripts/gen_vcinit.py --stdout   # prints it

Every size is set here; the .spice file is generated and is not edited by hand.
"""
import sys
from pathlib import Path

NBITS = 6
NTAPS = 1 << NBITS                  # 64 taps, code k on tap k
# Ladder in identical units, so the tap voltages are ratios of equal devices at every corner and
# temperature (an end resistor of another shape would carry a different head share and drift).
# 0.4 V : 0.9 V : 0.5 V of 1.8 V is 28 : 63 : 35 units; two units at each end are taken by the
# enable switch (sized near two units' resistance: a 16 um pfet measured 207 ohm, 2.6 units, and
# left code 63 at 1287 mV at tt).
# A unit is two w=5.73 l=1.5 segments in parallel (m=2): (59 ohm head + 99 ohm body) / 2 = 79 ohm
# at tt, so the ladder is near 10 kohm (about 180 uA): its Thevenin resistance, 2.0-2.5 kohm,
# is half of the 100 ns settling budget on 3.6 pF. (A single w=5.73 l=0.5 unit, 100 ohm, left
# vctl 100 ns from 0 to code 63 at tt.)
UNIT_W, UNIT_L, UNIT_M = 5.73, 1.5, 2
N_BOT = 28 - 2                      # units from tap 0 down to the bottom switch
N_TOP = 35 - 2                      # units from the top switch down to tap 63
# enable switches: about two units (160 ohm) each when on
SW_N = dict(w=5.0, l=0.15)
SW_P = dict(w=21.0, l=0.15)
# Selection in two decoded levels and a series enable gate: 64 gates at the taps (one-hot on
# t2..t0) onto 8 group buses, 8 gates (one-hot on t5..t3) onto the root node, one gate (en) onto
# vctl. Three gates in series, not six: a CMOS gate at mid-rail (0.85 V) is weak in both halves
# (body effect), and a six-deep binary tree of 2/4 um gates measured 11 kohm there at tt.
TG_TAP = dict(wn=6.0, wp=12.0, l=0.15)
TG_GRP = dict(wn=12.0, wp=24.0, l=0.15)
# The enable gate is the only device on vctl. Longer channels cut its subthreshold leakage:
# with l=0.15 (nfet 10, pfet 20 um) it leaked 0.8-2 nA onto vctl at ss_hot, and a 60 um l=0.15
# pfet 53-75 nA at ff 125 C. The pfet's threshold rises with length in this kit: at l=0.35 it
# measured 22.8 kohm at code 63 at ss 1.71 V -40 C (the nfet is cut off up there), so the pfet
# stays at l=0.25: 215 ohm at code 63 at tt, 1.1 kohm at ss -40 C, 0.29 nA leakage at ss_hot.
TG_EN = dict(wn=30.0, ln=0.5, wp=80.0, lp=0.25)
# logic: input inverters, NAND3 + inverter for each one-hot line
INV_SIZE = dict(wn=0.84, wp=1.68)       # a one-hot line drives 8 gates (or 16 for t's literals)
NAND3_SIZE = dict(wn=1.26, wp=0.84)     # three in series: 1.5x the inverter's NMOS
# Wire estimates (Cw*, removed once drawn): metal 1 / 2 at 0.16 fF/um (a 0.14 um wire over
# substrate with one neighbour at 0.3 um, from the kit's Magic tech file; the line's header gives
# the sums). Lengths from a floor plan of the ladder as 8 rows of 8 taps (about 8 um a unit), the
# tap gates beside their taps, the group gates and decoders at the row ends.
C_PER_UM = 0.16e-15
L_LADDER = 8      # um, unit to unit and into its tap gate (each ladder node)
L_BUS = 70        # um, a group bus along its row of eight tap gates and to its group gate
L_ROOT = 70       # um, the root along the eight group gates to the enable gate
L_VCTL = 50       # um, the enable gate to the block's vctl pin
L_ONEHOT = 70     # um, a one-hot line (and its complement) along the eight gates it drives
L_LITERAL = 40    # um, a t bit or its complement to its decoder's NAND3s
L_LOCAL = 3       # um, a gate's inner node


def mos(name, d, g, s, b, kind, w, l):
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    return ("%s %s %s %s %s sky130_fd_pr__%s_01v8 w=%g l=%g ad=%g as=%g pd=%g ps=%g"
            % (name, d, g, s, b, kind, w, l, a, a, p, p))


def tgate(name, a, b, gn, gp, size):
    ln = size.get("ln", size.get("l"))
    lp = size.get("lp", size.get("l"))
    return [mos("XN" + name, a, gn, b, "vss", "nfet", size["wn"], ln),
            mos("XP" + name, a, gp, b, "vdd", "pfet", size["wp"], lp)]


def inv(name, a, y, size):
    return [mos("XN" + name, y, a, "vss", "vss", "nfet", size["wn"], 0.15),
            mos("XP" + name, y, a, "vdd", "vdd", "pfet", size["wp"], 0.15)]


def nand3(name, a, b, c, y, size):
    return [mos("XN%sa" % name, y, a, "x%s1" % name, "vss", "nfet", size["wn"], 0.15),
            mos("XN%sb" % name, "x%s1" % name, b, "x%s2" % name, "vss", "nfet", size["wn"], 0.15),
            mos("XN%sc" % name, "x%s2" % name, c, "vss", "vss", "nfet", size["wn"], 0.15),
            mos("XP%sa" % name, y, a, "vdd", "vdd", "pfet", size["wp"], 0.15),
            mos("XP%sb" % name, y, b, "vdd", "vdd", "pfet", size["wp"], 0.15),
            mos("XP%sc" % name, y, c, "vdd", "vdd", "pfet", size["wp"], 0.15)]


def decoder(prefix, bits, out):
    """3-to-8 one-hot: line <prefix><k> high (and <prefix>b<k> low) when bits read k."""
    lines = []
    for k in range(8):
        lit = [bits[i] if (k >> i) & 1 else bits[i] + "b" for i in range(3)]
        lines += nand3("D%s%d" % (prefix, k), lit[0], lit[1], lit[2], "%sb%d" % (prefix, k),
                       NAND3_SIZE)
        lines += inv("D%s%di" % (prefix, k), "%sb%d" % (prefix, k), "%s%d" % (prefix, k),
                     INV_SIZE)
    out.extend(lines)


def res(name, a, b):
    return ("%s %s %s vss sky130_fd_pr__res_high_po w=%g l=%g m=%d"
            % (name, a, b, UNIT_W, UNIT_L, UNIT_M))


def cw(name, node, length_um):
    """A wire estimate: LENGTH_UM of metal 1 / 2 at C_PER_UM."""
    return "Cw%s %s vss %.3gf" % (name, node, length_um * C_PER_UM * 1e15)


def wires(ladder_nodes):
    """Wire estimates of every node that a wire joins (static nodes too)."""
    out = ["* --- wire estimates (see the script's C_PER_UM and lengths): ladder nodes %d um, group"
           " buses %d um, root %d um, vctl %d um, one-hot lines %d um, bits %d um, inner nodes %d um"
           % (L_LADDER, L_BUS, L_ROOT, L_VCTL, L_ONEHOT, L_LITERAL, L_LOCAL)]
    for n in ladder_nodes:
        out.append(cw(n, n, L_LADDER))
    for g in range(8):
        out.append(cw("bus%d" % g, "bus%d" % g, L_BUS))
    out.append(cw("root", "root", L_ROOT))
    out.append(cw("vctl", "vctl", L_VCTL))
    for pre in ("lo", "hi"):
        for k in range(8):
            out.append(cw("%s%d" % (pre, k), "%s%d" % (pre, k), L_ONEHOT))
            out.append(cw("%sb%d" % (pre, k), "%sb%d" % (pre, k), L_ONEHOT))
            out.append(cw("x%s%d" % (pre, k), "xD%s%d1" % (pre, k), L_LOCAL))
            out.append(cw("y%s%d" % (pre, k), "xD%s%d2" % (pre, k), L_LOCAL))
    for k in range(NBITS):
        out.append(cw("t%d" % k, "t%d" % k, L_LITERAL))
        out.append(cw("t%db" % k, "t%db" % k, L_LITERAL))
    out.append(cw("en", "en", L_LITERAL))
    out.append(cw("enb", "enb", L_ONEHOT))
    return out


def netlist():
    out = []
    w = out.append
    w("* tv_vcinit: GENERATED by scripts/gen_vcinit.py; edit the script, not this file.")
    w("* vctl preset for the band and tap search: res_high_po ladder 0.4-1.3 V (at 1.8 V; taps are")
    w("* fixed fractions of vdd), 64 taps, code t5..t0 (t0 LSB; 0 -> 0.4 V, 63 -> 1.3 V, 14.3 mV a")
    w("* step), the chosen tap passed onto vctl through three CMOS transmission gates while en is")
    w("* high (tap gate, one of 64, by t2..t0; group gate, one of 8, by t5..t3; enable gate).")
    w("* en low: the ladder's PMOS (top) and NMOS (bottom) switches are off, so it draws no")
    w("* current, and the enable gate is off: vctl sees one off gate.")
    w("* Ladder: %d identical units, each m=%d parallel w=%g l=%g um segments (79 ohm at tt):"
      % (N_TOP + N_BOT + NTAPS - 1, UNIT_M, UNIT_W, UNIT_L))
    w("* %d from the top switch to tap 63, 63 between taps, %d from tap 0 to the bottom switch;"
      % (N_TOP, N_BOT))
    w("* each switch stands for two units. The ladder is near 10 kohm: its Thevenin resistance")
    w("* (at most a quarter of that) plus three gates in series settles 3.6 pF within 100 ns.")
    w("* Bring-up deck vcinit.sp (schematic): taps 399.6 / 842.6 / 1300.0 mV at codes 0/31/63 at")
    w("* tt; 3.6 pF from 0 V to within 0.5 LSB of code 63 in 76 ns at tt (93 ns ss_hot, 166 ns at")
    w("* the ss 1.71 V -40 C crossing); ladder 181 uA (0.33 mW) at tt while en is high, during the")
    w("* search only; en low: 0.29 nA onto vctl at ss_hot (125 C), about 1 pA at tt (figures of the")
    w("* ladder before its wire estimates; the estimates, at the end, add about %.0f fF in all)."
      % (sum(float(x.split()[-1][:-1]) for x in wires(["n"] * (N_TOP + N_BOT + NTAPS + 1))[1:])))
    ntg = 2 * (NTAPS + 8 + 1)
    nlog = 2 * 7 + 2 * 8 * (6 + 2)
    w("* Transistors: %d (gates %d, enable switches 2, logic %d)." % (ntg + 2 + nlog, ntg, nlog))
    w(".subckt tv_vcinit vdd vss en t0 t1 t2 t3 t4 t5 vctl")
    w("* --- enable switches, two units' resistance each when on")
    w(mos("XMSP", "ltop", "enb", "vdd", "vdd", "pfet", SW_P["w"], SW_P["l"]))
    w(mos("XMSN", "lbot", "en", "vss", "vss", "nfet", SW_N["w"], SW_N["l"]))
    w("* --- ladder: top end, taps 63..0, bottom end (body terminal on vss)")
    nodes = ["ltop"] + ["lt%d" % i for i in range(1, N_TOP)] + ["tap%d" % k
                                                                for k in range(NTAPS - 1, -1, -1)]
    nodes += ["lb%d" % i for i in range(1, N_BOT)] + ["lbot"]
    for i in range(len(nodes) - 1):
        w(res("XR%d" % i, nodes[i], nodes[i + 1]))
    w("* --- control: complements, and two 3-to-8 one-hot decoders (lo: t2..t0, hi: t5..t3)")
    out.extend(inv("I_en", "en", "enb", INV_SIZE))
    for k in range(NBITS):
        out.extend(inv("I_t%d" % k, "t%d" % k, "t%db" % k, INV_SIZE))
    decoder("lo", ["t0", "t1", "t2"], out)
    decoder("hi", ["t3", "t4", "t5"], out)
    w("* --- tap gates: tap 8g+k onto bus g when t2..t0 = k; wn=%g wp=%g l=%g"
      % (TG_TAP["wn"], TG_TAP["wp"], TG_TAP["l"]))
    for g in range(8):
        for k in range(8):
            out.extend(tgate("T%d" % (8 * g + k), "tap%d" % (8 * g + k), "bus%d" % g,
                             "lo%d" % k, "lob%d" % k, TG_TAP))
    w("* --- group gates: bus g onto the root when t5..t3 = g; wn=%g wp=%g l=%g"
      % (TG_GRP["wn"], TG_GRP["wp"], TG_GRP["l"]))
    for g in range(8):
        out.extend(tgate("G%d" % g, "bus%d" % g, "root", "hi%d" % g, "hib%d" % g, TG_GRP))
    w("* --- enable gate: the root onto vctl while en is high, the only device on vctl;")
    w("* nfet w=%g l=%g, pfet w=%g l=%g (long: leakage)"
      % (TG_EN["wn"], TG_EN["ln"], TG_EN["wp"], TG_EN["lp"]))
    out.extend(tgate("E", "root", "vctl", "en", "enb", TG_EN))
    out.extend(wires(nodes))
    w(".ends tv_vcinit")
    return "\n".join(out) + "\n"


def main(argv):
    text = netlist()
    if "--stdout" in argv:
        sys.stdout.write(text)
        return 0
    path = Path(__file__).resolve().parent.parent / "spice" / "tv_vcinit.spice"
    path.write_text(text)
    print("wrote", path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

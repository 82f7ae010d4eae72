#!/usr/bin/env python3
"""Write spice/tv_vcinit.spice: the vctl preset ladder of the band and tap search.

A sky130_fd_pr__res_high_po string from vdd to vss, on only while en is high (a PMOS in series at
the top, an NMOS at the bottom), with 64 taps over 0.4-1.3 V at 1.8 V. CMOS transmission gates
pass the chosen tap onto vctl: a gate of eight onto a group bus (one-hot select tsel0..tsel7 from
the logic, the tap within its group: code bits 2..0), a gate of eight onto the root (one-hot
gsel0..gsel7, the group: code bits 5..3), and one enable gate onto vctl, so with en low vctl sees
a single off transmission gate. The logic (tv_seq) decodes the code and drives each select
straight from a flop; the block holds only a local inverter a select for the gates' PMOS halves.
Make before break: en turns the ladder on at once and the enable gate only after a delay (a
res_high_po RC, so it tracks the ladder's own settling), once ladder, buses and root stand at the
tap; en low opens the gate at once.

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
# Selection in two one-hot levels and a series enable gate: 64 gates at the taps (tsel0..7, the
# code's bits 2..0) onto 8 group buses, 8 gates (gsel0..7, bits 5..3) onto the root node, one gate
# (en) onto vctl. Three gates in series, not six: a CMOS gate at mid-rail (0.85 V) is weak in both halves
# (body effect), and a six-deep binary tree of 2/4 um gates measured 11 kohm there at tt.
TG_TAP = dict(wn=6.0, wp=12.0, l=0.15)
TG_GRP = dict(wn=12.0, wp=24.0, l=0.15)
# The enable gate is the only path onto vctl (its dummies, below, have source and drain on vctl).
# Longer channels cut its subthreshold leakage: with l=0.15 (nfet 10, pfet 20 um) it leaked
# 0.8-2 nA onto vctl at ss_hot, and a 60 um l=0.15 pfet 53-75 nA at ff 125 C. The pfet's
# threshold rises with length in this kit: at l=0.35 it measured 22.8 kohm at code 63 at ss
# 1.71 V -40 C (the nfet is cut off up there), so the pfet stays at l=0.25 (at 80 um: 215 ohm at
# code 63 at tt, 1.1 kohm at ss -40 C, 0.29 nA leakage at ss_hot). Its widths are set below.
# Make before break at enable. With en low the ladder floats (its switches off) and leakage
# leaves its taps, buses and root near 1.13 V at tt. Closing the enable gate together with the
# ladder's switches shared that charge with the loop capacitor before the ladder had settled
# (the ladder's slowest mode, about 4.4 ns at tt, through 3-4 pF of resistor body, tap-gate
# junctions and the eight group buses that the tap selects hang on it): vctl kicked +49 mV at code 32 and
# +111 mV at code 0 at tt (deck vcinit_kick.sp). So the gate closes only after a delay: a pfet
# (gate enb) charges node dly through a res_high_po (R_DLY, the ladder's material, so the delay
# follows the ladder's resistance over corners) onto an nfet gate capacitor (C_DLY); three
# inverters square the slow ramp, and s = NOR(enb, NOT dly) is high once en is high and the
# delay is over. en low discharges dly at once through an nfet and opens the gate five gate
# delays after en falls (the ladder, off by then, holds its charge for that time).
R_DLY = dict(w=0.35, l=100.0)          # res_high_po, about 100 kohm at tt
C_DLY = dict(w=8.0, l=8.0)             # nfet gate capacitor, about 530 fF on: 25 ns at tt, about
#                                        six of the ladder's time constants (0.73 V to 2 mV)
DLY_PN = dict(wn=0.84, wp=1.68)        # the charge / discharge pair on dly
NOR_S = dict(wn=0.84, wp=3.36)         # s: two pfets in series, twice the inverter's
# The enable gate's own channel charge: closing, it draws the channel's charge from vctl (vctl's
# 4 pF against the root's 0.3 pF); opening, it gives back about half to vctl, for good. With the
# first enable gate (nfet 30 x 0.5, pfet 80 x 0.25 um) that was +15 mV at code 0 (nfet) and
# -10 mV at code 63 (pfet) closing, -12 / +5 mV opening, at tt. Two measures: a smaller gate
# (the ladder's Thevenin resistance and the tap and group gates set the time constant into the
# loop capacitor, the enable gate little of it), and half-size dummies on vctl (source and drain
# both on vctl, the gates on the opposite phase), which take back the half that opening leaves
# and half of what closing draws. The dummies need the two phases at the same instant: gn from s
# through two inverters, gp from s through an always-on transmission gate and one inverter (the
# gate stands for the first inverter's delay).
TG_EN = dict(wn=10.0, ln=0.5, wp=40.0, lp=0.25)
TG_DUM = dict(wn=5.0, wp=20.0)         # half the enable gate's widths, its lengths
INV_G1 = dict(wn=0.84, wp=1.68)        # s -> sb, the first of gn's two inverters
TG_G1 = dict(wn=0.84, wp=1.68, l=0.15) # s -> sp, gp's path (gates tied on), as INV_G1's delay
INV_GN = dict(wn=2.0, wp=4.0)          # sb -> gn: the enable nfet and the dummy pfet (about 70 fF)
INV_GP = dict(wn=3.0, wp=4.0)          # sp -> gp: the enable pfet and the dummy nfet (about 100 fF)
# Selects: the logic decodes the code and drives each one-hot select straight from a flop, so a
# code change moves each select once and no decode glitch reaches a gate (the decoders, 142
# transistors here before, cost every whole-loop run about as much CPU as the rest of the block;
# design review W6). A select drives its gates' NFETs itself; one local inverter a select drives
# the PFETs (a tap select: the PFETs of eight tap gates, 96 um; a group select: one group gate's,
# 24 um), the size of the decoders' output inverters, which drove the same gates.
INV_SIZE = dict(wn=0.84, wp=1.68)
# Wire estimates (Cw*, removed once drawn): metal 1 / 2 at 0.16 fF/um (a 0.14 um wire over
# substrate with one neighbour at 0.3 um, from the kit's Magic tech file; the line's header gives
# the sums). Lengths from a floor plan of the ladder as 8 rows of 8 taps (about 8 um a unit), the
# tap gates beside their taps, the group gates and decoders at the row ends.
C_PER_UM = 0.16e-15
L_LADDER = 8      # um, unit to unit and into its tap gate (each ladder node)
L_BUS = 70        # um, a group bus along its row of eight tap gates and to its group gate
L_ROOT = 70       # um, the root along the eight group gates to the enable gate
L_VCTL = 50       # um, the enable gate to the block's vctl pin
L_ONEHOT = 70     # um, a select (and its complement) along the gates it drives from the pin
L_PIN = 40        # um, en from its pin to its inverter and switch
L_LOCAL = 3       # um, a gate's inner node
L_GATE = 20       # um, the delay's drivers to the enable gate's nfet and pfet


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


def nor2(name, a, b, y, size):
    return [mos("XN%sa" % name, y, a, "vss", "vss", "nfet", size["wn"], 0.15),
            mos("XN%sb" % name, y, b, "vss", "vss", "nfet", size["wn"], 0.15),
            mos("XP%sa" % name, "x%s1" % name, a, "vdd", "vdd", "pfet", size["wp"], 0.15),
            mos("XP%sb" % name, y, b, "x%s1" % name, "vdd", "pfet", size["wp"], 0.15)]


def enable_delay(out):
    """en high: dly rises through R_DLY onto C_DLY; once it is past the inverters' threshold,
    s = NOR(enb, NOT dly) rises and gn rises and gp falls together. en low: s, gn fall and gp
    rises within a few gate delays, and dly is discharged at once."""
    out.append(mos("XPDL", "dlr", "enb", "vdd", "vdd", "pfet", DLY_PN["wp"], 0.15))
    out.append("XRDL dlr dly vss sky130_fd_pr__res_high_po w=%g l=%g" % (R_DLY["w"], R_DLY["l"]))
    out.append(mos("XNDL", "dly", "enb", "vss", "vss", "nfet", DLY_PN["wn"], 0.15))
    out.append(mos("XCDL", "vss", "dly", "vss", "vss", "nfet", C_DLY["w"], C_DLY["l"]))
    out.extend(inv("I_d1", "dly", "dl1", INV_SIZE))
    out.extend(inv("I_d2", "dl1", "dl2", INV_SIZE))
    out.extend(inv("I_d3", "dl2", "dlyb", INV_SIZE))
    out.extend(nor2("N_s", "enb", "dlyb", "sen", NOR_S))
    out.extend(inv("I_g1", "sen", "senb", INV_G1))
    out.extend(inv("I_gn", "senb", "gn", INV_GN))
    out.extend(tgate("GP1", "sen", "senp", "vdd", "vss", TG_G1))
    out.extend(inv("I_gp", "senp", "gp", INV_GP))


def res(name, a, b):
    return ("%s %s %s vss sky130_fd_pr__res_high_po w=%g l=%g m=%d"
            % (name, a, b, UNIT_W, UNIT_L, UNIT_M))


def cw(name, node, length_um):
    """A wire estimate: LENGTH_UM of metal 1 / 2 at C_PER_UM."""
    return "Cw%s %s vss %.3gf" % (name, node, length_um * C_PER_UM * 1e15)


def wires(ladder_nodes):
    """Wire estimates of every node that a wire joins (static nodes too)."""
    out = ["* --- wire estimates (see the script's C_PER_UM and lengths): ladder nodes %d um, group"
           " buses %d um, root %d um, vctl %d um, selects %d um, en %d um, inner nodes %d um"
           % (L_LADDER, L_BUS, L_ROOT, L_VCTL, L_ONEHOT, L_PIN, L_LOCAL)]
    for n in ladder_nodes:
        out.append(cw(n, n, L_LADDER))
    for g in range(8):
        out.append(cw("bus%d" % g, "bus%d" % g, L_BUS))
    out.append(cw("root", "root", L_ROOT))
    out.append(cw("vctl", "vctl", L_VCTL))
    for pre in ("tsel", "gsel"):
        for k in range(8):
            out.append(cw("%s%d" % (pre, k), "%s%d" % (pre, k), L_ONEHOT))
            out.append(cw("%sb%d" % (pre, k), "%sb%d" % (pre, k), L_ONEHOT))
    out.append(cw("en", "en", L_PIN))
    out.append(cw("enb", "enb", L_ONEHOT))
    for n in ("dlr", "dly", "dl1", "dl2", "dlyb", "xN_s1", "sen", "senb", "senp"):
        out.append(cw(n, n, L_LOCAL))
    out.append(cw("gn", "gn", L_GATE))
    out.append(cw("gp", "gp", L_GATE))
    return out


def netlist():
    out = []
    w = out.append
    w("* tv_vcinit: GENERATED by scripts/gen_vcinit.py; edit the script, not this file.")
    w("* vctl preset for the band and tap search: res_high_po ladder 0.4-1.3 V (at 1.8 V; taps are")
    w("* fixed fractions of vdd), 64 taps, code 0..63 (0 -> 0.4 V, 63 -> 1.3 V, 14.3 mV a")
    w("* step), the chosen tap passed onto vctl through three CMOS transmission gates while en is")
    w("* high (tap gate, one of 64, by the one-hot tsel0..7: the code's bits 2..0; group gate, one")
    w("* of 8, by the one-hot gsel0..7: bits 5..3; enable gate). The logic decodes the code and")
    w("* drives each select from a flop; a local inverter a select drives the gates' PFETs.")
    w("* Make before break: en high turns the ladder on at once and closes the enable gate a")
    w("* res_high_po RC delay later (24 ns at tt), once ladder, buses and root stand at the tap;")
    w("* half-size dummies on vctl take back the enable gate's channel charge. en low opens the")
    w("* gate within 0.6 ns and turns the ladder's PMOS (top) and NMOS (bottom) switches off, so it")
    w("* draws no current: vctl then sees one off gate and the two dummies (source and drain on")
    w("* vctl).")
    w("* Ladder: %d identical units, each m=%d parallel w=%g l=%g um segments (79 ohm at tt):"
      % (N_TOP + N_BOT + NTAPS - 1, UNIT_M, UNIT_W, UNIT_L))
    w("* %d from the top switch to tap 63, 63 between taps, %d from tap 0 to the bottom switch;"
      % (N_TOP, N_BOT))
    w("* each switch stands for two units. The ladder is near 10 kohm: its Thevenin resistance")
    w("* (at most a quarter of that) plus three gates in series settles 3.6 pF within 100 ns.")
    w("* Deck vcinit_kick.sp at tt, ss_hot and ff_cold on the cell of c2cbc49 (schematic; vctl on")
    w("* tv_loopcap preset to the tap, codes 0, 32, 63, the selects static): vctl moves at most")
    w("* 2.5 mV (tt, code 63), 2.3 (ss_hot, code 63), 3.5 (ff_cold, code 63) when en rises, against")
    w("* a half step of 6.8-7.5 mV (+111 mV at code 0 and +49 mV at code 32 at tt before make")
    w("* before break); at most 4.5 mV when en falls (ff_cold, code 0); time constant into the loop")
    w("* capacitor 23.0 ns at tt (14.6 ff_cold, 33.5 ss_hot). The cell with its own decoders (of")
    w("* 29b284b) gave the same figures, to 0.1 mV and 0.1 ns. Taps, settling, current and leakage")
    w("* of the deck vcinit.sp: the block note. Wire estimates (Cw*, at the end) add about %.0f fF"
      " in all."
      % (sum(float(x.split()[-1][:-1]) for x in wires(["n"] * (N_TOP + N_BOT + NTAPS + 1))[1:])))
    ntg = 2 * (NTAPS + 8 + 1)
    nlog = 2 + 2 * 16                   # en's inverter, one inverter a select
    ndly = 3 + 2 * 3 + 4 + 2 * 4        # RC pair and capacitor, three inverters, NOR2, drivers
    ndum = 2 if TG_DUM else 0
    w("* Transistors: %d (gates %d, dummies %d, enable switches 2, en's and the selects' inverters %d,"
      % (ntg + ndum + 2 + nlog + ndly, ntg, ndum, nlog))
    w("* enable delay and drivers %d with its gate capacitor)." % ndly)
    w(".subckt tv_vcinit vdd vss en %s" % " ".join("tsel%d" % k for k in range(8)))
    w("+ %s vctl" % " ".join("gsel%d" % k for k in range(8)))
    w("* --- enable switches, two units' resistance each when on")
    w(mos("XMSP", "ltop", "enb", "vdd", "vdd", "pfet", SW_P["w"], SW_P["l"]))
    w(mos("XMSN", "lbot", "en", "vss", "vss", "nfet", SW_N["w"], SW_N["l"]))
    w("* --- ladder: top end, taps 63..0, bottom end (body terminal on vss)")
    nodes = ["ltop"] + ["lt%d" % i for i in range(1, N_TOP)] + ["tap%d" % k
                                                                for k in range(NTAPS - 1, -1, -1)]
    nodes += ["lb%d" % i for i in range(1, N_BOT)] + ["lbot"]
    for i in range(len(nodes) - 1):
        w(res("XR%d" % i, nodes[i], nodes[i + 1]))
    w("* --- control: en's complement, and each one-hot select's complement for its gates' PFETs")
    out.extend(inv("I_en", "en", "enb", INV_SIZE))
    for pre in ("tsel", "gsel"):
        for k in range(8):
            out.extend(inv("I_%s%d" % (pre, k), "%s%d" % (pre, k), "%sb%d" % (pre, k), INV_SIZE))
    w("* --- tap gates: tap 8g+k onto bus g while tsel<k> is high; wn=%g wp=%g l=%g"
      % (TG_TAP["wn"], TG_TAP["wp"], TG_TAP["l"]))
    for g in range(8):
        for k in range(8):
            out.extend(tgate("T%d" % (8 * g + k), "tap%d" % (8 * g + k), "bus%d" % g,
                             "tsel%d" % k, "tselb%d" % k, TG_TAP))
    w("* --- group gates: bus g onto the root while gsel<g> is high; wn=%g wp=%g l=%g"
      % (TG_GRP["wn"], TG_GRP["wp"], TG_GRP["l"]))
    for g in range(8):
        out.extend(tgate("G%d" % g, "bus%d" % g, "root", "gsel%d" % g, "gselb%d" % g, TG_GRP))
    w("* --- enable gate: the root onto vctl while gn is high (gp low), the only path onto vctl;")
    w("* nfet w=%g l=%g, pfet w=%g l=%g (long: leakage; narrow: channel charge)"
      % (TG_EN["wn"], TG_EN["ln"], TG_EN["wp"], TG_EN["lp"]))
    w("* --- make before break: the enable gate closes a delay after the ladder switches on")
    enable_delay(out)
    out.extend(tgate("E", "root", "vctl", "gn", "gp", TG_EN))
    if TG_DUM:
        w("* --- dummies: wn=%g wp=%g (the enable gate's lengths), source and drain on vctl"
          % (TG_DUM["wn"], TG_DUM["wp"]))
        out.extend(tgate("DUM", "vctl", "vctl", "gp", "gn",
                         dict(wn=TG_DUM["wn"], wp=TG_DUM["wp"], ln=TG_EN["ln"], lp=TG_EN["lp"])))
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

#!/usr/bin/env python3
"""Write spice/tv_vcinit.spice: the vctl preset ladder of the band and tap search.

A sky130_fd_pr__res_high_po string from vdd to vss, on only while en is high (a PMOS in series at
the top, an NMOS at the bottom), with 64 taps over 0.4-1.3 V at 1.8 V. Pass gates take the
chosen tap onto vctl: a gate of eight onto a group bus (one-hot select tsel0..tsel7 from the
logic, the tap within its group: code bits 2..0), a gate of eight onto the root (one-hot
gsel0..gsel7, the group: code bits 5..3), and one enable gate onto vctl, so with en low vctl sees
a single off transmission gate. The tap and group gates are CMOS transmission gates but in groups
0-1 (taps 0-15, up to 0.61 V at tt), where an nfet alone passes the tap. The logic (tv_seq)
decodes the code and drives each select straight from a flop; the block holds only a local
inverter a select for the gates' PMOS halves. Make before break: en turns the ladder on at once
and the enable gate only after a delay (a res_high_po RC, so it tracks the ladder's own
settling), once ladder, buses and root stand at the tap; en low opens the gate at once, and the
ladder's switches go off only once it is open.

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
# Gates of one device (design review W6: each kit transistor costs every whole-loop run its
# expansion, five equations and a BSIM4 evaluation a Newton iteration). Groups 0-1 (taps 0-15,
# 0.40-0.61 V at tt) pass through an nfet alone, which has 1.2 V or more of gate drive there.
# Wide, because a lone nfet also loses the pfet's help on a large swing down onto its tap (the
# pair's pfet, its source on vctl's side, is fully on then): with 7 / 14 um nfets code 15 settled
# from the supply 8 ns later than the pair at tt and 16 ns at ss_hot; at 14 / 36 um within
# -2.3..+2.5 ns of the pair at code 15 and 1.4-4.8 ns sooner at codes 0-8 (tt, ss_hot, ff_cold,
# the crossings), the CMOS codes up to 0.7 ns later (the nfets' junctions on ladder, buses and
# root), and the floating ladder lower with en low (their junctions to the substrate).
# Group 2 too (code 23, 0.73 V) would need wider still: at 14 / 36 um code 23 came 7 ns (tt) and
# 14 ns (ss_hot) later. No groups of a pfet alone: a lone pfet conducts only while its source,
# the tap (which sags under the swing's current through the ladder's 2-2.5 kohm), stays well above
# its threshold, and from vctl at 0 V it starved: code 48 with 13 / 26 um pfets alone settled in
# 246 ns against the pair's 163 at tt, and 1 us after en stood at 420 mV of its 1029 mV tap at
# the ss 1.71 V -40 C crossing (the pair: 994 mV).
GROUP_GATES = ("n", "n", "np", "np", "np", "np", "np", "np")
TG_TAP_N = dict(wn=14.0, l=0.15)       # a tap gate of groups 0-1, its nfet alone
TG_GRP_N = dict(wn=36.0, l=0.15)       # the group gates of groups 0-1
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
# Break before the ladder goes off. With the ladder's switches on en, en low turned the bottom
# switch off half a nanosecond before the enable gate opened; the top switch's current went on
# charging the ladder from the bottom up, the low taps rose (the root at code 0: +16 mV in 0.4 ns
# at tt) and vctl with them: an exit of +2.3 mV at code 0 at tt, +4.8 mV at ff_cold (deck
# vcinit_kick.sp). So the switches take lon = en OR NOT gp = NAND(enb, gp): on with en at once
# (make), off only once gp has risen and the enable gate is open (gn falls at the same instant).
# The NAND hangs on gp, not gn: on gn a NOR input moved the gate's closing skew 70 ps at tt.
NAND_L = dict(wn=0.84, wp=0.84)        # lon = NAND(enb, gp): the bottom switch's gate
INV_L = dict(wn=0.84, wp=1.68)         # lonb = NOT lon: the top switch's gate
# Selects: the logic decodes the code and drives each one-hot select straight from a flop, so a
# code change moves each select once and no decode glitch reaches a gate (the decoders, 142
# transistors here before, cost every whole-loop run about as much CPU as the rest of the block;
# design review W6). A select drives its gates' NFETs itself; one local inverter a select drives
# the PFETs (a tap select: the PFETs of the six CMOS groups' tap gates, 72 um; a group select of
# groups 2-7: one group gate's, 24 um; gsel0 and gsel1 drive nfets alone and have none), the
# size of the decoders' output inverters, which drove the same gates.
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


def pass_gate(name, a, b, gn, gp, kind, size):
    """A gate of KIND: "np" a CMOS transmission gate, "n" its nfet alone (gate gn); SIZE holds
    wn, wp (for "np") and l."""
    if kind not in ("np", "n"):
        raise ValueError("gate kind %r" % kind)
    out = [mos("XN" + name, a, gn, b, "vss", "nfet", size["wn"], size["l"])]
    if kind == "np":
        out.append(mos("XP" + name, a, gp, b, "vdd", "pfet", size["wp"], size["l"]))
    return out


def gsel_inverted(g):
    """Group G's select needs its local inverter: its group gate has a pfet."""
    return "p" in GROUP_GATES[g]


def inv(name, a, y, size):
    return [mos("XN" + name, y, a, "vss", "vss", "nfet", size["wn"], 0.15),
            mos("XP" + name, y, a, "vdd", "vdd", "pfet", size["wp"], 0.15)]


def nor2(name, a, b, y, size):
    return [mos("XN%sa" % name, y, a, "vss", "vss", "nfet", size["wn"], 0.15),
            mos("XN%sb" % name, y, b, "vss", "vss", "nfet", size["wn"], 0.15),
            mos("XP%sa" % name, "x%s1" % name, a, "vdd", "vdd", "pfet", size["wp"], 0.15),
            mos("XP%sb" % name, y, b, "x%s1" % name, "vdd", "pfet", size["wp"], 0.15)]


def nand2(name, a, b, y, size):
    return [mos("XN%sa" % name, y, a, "x%s1" % name, "vss", "nfet", size["wn"], 0.15),
            mos("XN%sb" % name, "x%s1" % name, b, "vss", "vss", "nfet", size["wn"], 0.15),
            mos("XP%sa" % name, y, a, "vdd", "vdd", "pfet", size["wp"], 0.15),
            mos("XP%sb" % name, y, b, "vdd", "vdd", "pfet", size["wp"], 0.15)]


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
            if pre == "tsel" or gsel_inverted(k):
                out.append(cw("%sb%d" % (pre, k), "%sb%d" % (pre, k), L_ONEHOT))
    out.append(cw("en", "en", L_PIN))
    out.append(cw("enb", "enb", L_ONEHOT))
    for n in ("dlr", "dly", "dl1", "dl2", "dlyb", "xN_s1", "sen", "senb", "senp", "xA_l1", "lon",
              "lonb"):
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
    w("* step), the chosen tap passed onto vctl through three gates in series while en is high")
    w("* (tap gate, one of 64, by the one-hot tsel0..7: the code's bits 2..0; group gate, one of 8,")
    w("* by the one-hot gsel0..7: bits 5..3; enable gate): CMOS transmission gates, but the tap and")
    w("* group gates of groups %s (taps 0-%d), an nfet alone. The logic decodes the code and drives"
      % (", ".join(str(g) for g in range(8) if GROUP_GATES[g] == "n"),
         8 * sum(1 for k in GROUP_GATES if k == "n") - 1))
    w("* each select from a flop; a local inverter a select drives the gates' PFETs.")
    w("* Make before break: en high turns the ladder on at once and closes the enable gate a")
    w("* res_high_po RC delay later (24 ns at tt), once ladder, buses and root stand at the tap;")
    w("* half-size dummies on vctl take back the enable gate's channel charge. en low opens the")
    w("* gate within 0.5 ns, and only then are the ladder's PMOS (top) and NMOS (bottom) switches")
    w("* turned off (lon = NAND(enb, gp)), so it draws no current: vctl then sees one off gate and")
    w("* the two dummies (source and drain on vctl).")
    w("* Ladder: %d identical units, each m=%d parallel w=%g l=%g um segments (79 ohm at tt):"
      % (N_TOP + N_BOT + NTAPS - 1, UNIT_M, UNIT_W, UNIT_L))
    w("* %d from the top switch to tap 63, 63 between taps, %d from tap 0 to the bottom switch;"
      % (N_TOP, N_BOT))
    w("* each switch stands for two units. The ladder is near 10 kohm; its Thevenin resistance is")
    w("* at most a quarter of that.")
    w("* Decks on this cell (schematic; vctl on tv_loopcap preset to the tap, codes 0, 15, 16, 32,")
    w("* 47, 48, 63, the selects static): vcinit_kick_fine.sp (20 ps step), vctl moves at most 2.8 mV")
    w("* (tt), 2.6 (ss_hot), 3.5 (ff_cold), 2.1 (ss 1.71 V -40 C), 3.7 (ff 1.71 V 125 C, code 63)")
    w("* when en rises, against a half step of 6.7-7.5 mV (+111 mV at code 0 and +49 mV at code 32")
    w("* at tt before make before break); vcinit_kick.sp, at most 0.5 mV when en falls (ff 1.71 V")
    w("* 125 C, code 63; 4.8 mV at ff_cold, code 0, with the switches on en) and a time constant")
    w("* into the loop capacitor of 23.1 ns at tt (14.7 ff_cold, 33.6 ss_hot). Taps, settling,")
    w("* current and leakage of the deck vcinit.sp: the block note. Wire estimates (Cw*, at the end)")
    w("* add about %.0f fF in all."
      % (sum(float(x.split()[-1][:-1]) for x in wires(["n"] * (N_TOP + N_BOT + NTAPS + 1))[1:])))
    gates, logic = [], []
    logic.extend(inv("I_en", "en", "enb", INV_SIZE))
    for k in range(8):
        logic.extend(inv("I_tsel%d" % k, "tsel%d" % k, "tselb%d" % k, INV_SIZE))
    for g in range(8):
        if gsel_inverted(g):
            logic.extend(inv("I_gsel%d" % g, "gsel%d" % g, "gselb%d" % g, INV_SIZE))
    for g in range(8):
        size = TG_TAP if GROUP_GATES[g] == "np" else TG_TAP_N
        gates.append("* group %d: tap gates %s" % (g, ", ".join(
            "%s=%g" % (key, v) for key, v in size.items())))
        for k in range(8):
            gates.extend(pass_gate("T%d" % (8 * g + k), "tap%d" % (8 * g + k), "bus%d" % g,
                                   "tsel%d" % k, "tselb%d" % k, GROUP_GATES[g], size))
    grp = []
    for g in range(8):
        size = TG_GRP if GROUP_GATES[g] == "np" else TG_GRP_N
        grp.append("* group %d: %s" % (g, ", ".join("%s=%g" % (key, v) for key, v in size.items())))
        grp.extend(pass_gate("G%d" % g, "bus%d" % g, "root", "gsel%d" % g, "gselb%d" % g,
                             GROUP_GATES[g], size))
    swdrv = nand2("A_l", "enb", "gp", "lon", NAND_L) + inv("I_l", "lon", "lonb", INV_L)
    dly = []
    enable_delay(dly)

    def nmos(lines):
        return sum(1 for x in lines if x.startswith("X") and "_01v8 " in x)
    ndly, ndrv, nlog = nmos(dly), nmos(swdrv), nmos(logic)
    ndum = 2 if TG_DUM else 0
    ntg = nmos(gates + grp) + 2         # the tap and group gates, the enable gate
    w("* Transistors: %d (gates %d, dummies %d, ladder switches 2 and their drive %d, en's and the"
      % (ntg + ndum + 2 + ndrv + nlog + ndly, ntg, ndum, ndrv))
    w("* selects' inverters %d, enable delay and drivers %d with its gate capacitor)." % (nlog, ndly))
    w(".subckt tv_vcinit vdd vss en %s" % " ".join("tsel%d" % k for k in range(8)))
    w("+ %s vctl" % " ".join("gsel%d" % k for k in range(8)))
    w("* --- enable switches, two units' resistance each when on")
    w(mos("XMSP", "ltop", "lonb", "vdd", "vdd", "pfet", SW_P["w"], SW_P["l"]))
    w(mos("XMSN", "lbot", "lon", "vss", "vss", "nfet", SW_N["w"], SW_N["l"]))
    w("* their gates: on with en, off once the enable gate is open (lon = NAND(enb, gp))")
    out.extend(swdrv)
    w("* --- ladder: top end, taps 63..0, bottom end (body terminal on vss)")
    nodes = ["ltop"] + ["lt%d" % i for i in range(1, N_TOP)] + ["tap%d" % k
                                                                for k in range(NTAPS - 1, -1, -1)]
    nodes += ["lb%d" % i for i in range(1, N_BOT)] + ["lbot"]
    for i in range(len(nodes) - 1):
        w(res("XR%d" % i, nodes[i], nodes[i + 1]))
    w("* --- control: en's complement, and the complement of each select whose gates have PFETs")
    w("* (every tsel; gsel of groups %s)" % ", ".join(str(g) for g in range(8) if gsel_inverted(g)))
    out.extend(logic)
    w("* --- tap gates: tap 8g+k onto bus g while tsel<k> is high; groups %s"
      % ", ".join("%d %s" % (g, {"np": "CMOS", "n": "NMOS", "p": "PMOS"}[GROUP_GATES[g]])
                  for g in range(8)))
    out.extend(gates)
    w("* --- group gates: bus g onto the root while gsel<g> is high")
    out.extend(grp)
    w("* --- enable gate: the root onto vctl while gn is high (gp low), the only path onto vctl;")
    w("* nfet w=%g l=%g, pfet w=%g l=%g (long: leakage; narrow: channel charge)"
      % (TG_EN["wn"], TG_EN["ln"], TG_EN["wp"], TG_EN["lp"]))
    w("* --- make before break: the enable gate closes a delay after the ladder switches on")
    out.extend(dly)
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

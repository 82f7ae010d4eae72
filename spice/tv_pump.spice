* tv_pump: Tervane's low-spur charge pump, Icp = 100 uA (98 uA at tt from tv_bias's 9.6 uA).
* After "A Charge Pump Design for Low-Spur PLL" (sections 3.2 and 3.3):
* - Switches at the mirrors' sources, away from vctl. UP: PMOS mirror MP1+MPT, node bu, UP
*   switch SW (PMOS, driven from upb, active low), node cu, cascode MP2, vctl. DN: NMOS mirror
*   MN1, node bd, DN switch SWN (NMOS, driven from dn, active high), node cd, cascode MN2, vctl.
*   vctl sees only the cascodes' drains.
* - Discharge devices on the switches' source nodes: SWD (UP) and SWND (DN), each with a
*   cascode of the same size into the discharge node vdis (MP2D, MN2D), held at vctl by a
*   follower (XOPF, a second tv_pump_opamp). While a switch is open its
*   mirror's current leaves bu (bd) through this second path, so the big mirrors never turn
*   off and bu, bd stay near their on-voltages; SW and SWD (SWN and SWND) change over at the
*   crossing of complementary gate signals.
* - Replica branch MP1X/MPTX/SWX/MP2X over MN2X/SWNX/MN1X, node vx, device for device equal to
*   the UP and DN branches, switches held on. The op-amp (tv_pump_opamp, XOP) holds vx at vctl
*   by setting the trim gate a of MPTX and MPT: the replica's PMOS side then carries its NMOS
*   side's current at drain voltage vctl, and so does the UP branch (same gates, same drain
*   voltage), at every vctl: Iup = Idn.
* - Self-biased high-swing cascode mirrors: RN and RP (res_high_po, 10 uA) set the mirrors'
*   drain-source voltage at about 0.2 V (bd = 0.18 V, vdd - bu = 0.19 V at tt).
* Headroom: at 1.71 V and vctl = 1.3 V the PMOS stack (MP1, SW, MP2) has 0.41 V: MP1 0.19 V,
*   SW 0.07 V, MP2 0.15 V. At vctl = 0.4 V the NMOS stack has 0.4 V.
* Matching (kit _mm sections): by area. MP1 280/2 (70 uA), MPT 60/2 (30 uA), MN1 120/4
*   (100 uA), and the same in the replica. Worst of 30 seeds 1.30 % (sigma 0.28 %) at tt,
*   1.60 % at ss_hot.
* Bias: ib_cp sinks 9.6 uA (tt) from the input diode MPI; ib_op sinks the op-amp's bias through
*   MEO. en low: both bias inputs opened, every mirror and cascode gate pulled off: no current
*   (3 nA at tt), vctl floating. From en's rise the bias starts from those rails (vbnc and vbpc
*   each carry a 1.8 pF MIM fed by 10 uA), DN before UP: the logic raises en (cp_en) at the start
*   of the search, with no window and so both switches open, and lets the switches act no sooner
*   than CP_SETTLE reference cycles later (model bench: pump_start_us).
* Supply current 0.47 mA at tt with the op-amp (0.85 mW; 1.08 mW at ff_cold, of which the
*   op-amp 0.25 mW; before the follower XOPF, which adds up to 0.25 mW): UP and DN mirrors
*   run all the time, through switch or discharge path, plus replica, references, op-amps.
* Short pulses (tv_pfd driving, into tv_loopcap): a unit of phase error gives 86 % of Icp at tt
*   (83 % ff_cold, 89 % ss_hot). The null of the PFD and pump (null bench, schematic) is set by
*   the switch gates' timing, not by the both-on width: +0.27 ps at tt, -7.58 ss_hot, +8.18
*   ff_cold on the drawn block (the discharge node vdis and the DN driver's sizes below).
* The PFD sees one small inverter on upb and on dn (about 3 fF each, equal).
.subckt tv_pump vdd vss upb dn en ib_cp ib_op vctl
* ---- logic: enable and the switch drives (static CMOS, no DC current) ----
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Each side: a small input inverter (the PFD's load), a x3 inverter, then a complementary pair
* made at the same instant by an inverter and an always-on transmission gate of equal delay,
* so the main switch and its discharge switch change over at the crossing of their gates.
* UP: up drives the discharge switch (high while UP is on), upbi the main switch; DN: dnbi
* the discharge switch, dni the main switch. The two sides are the same circuit.
XIU0N u1 upb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XIU0P u1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XIU1N u2 u1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIU1P u2 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIU2N up u2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIU2P up u2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTU2N upbi vdd u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTU2P upbi vss u2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XID0N d1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XID0P d1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XID1N d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XID1P 3.25 (UP's XIU1P 5): DN's switch turns on later by this stage's slower rise, which
* centres the null over the three corners once SWN is 14 um. Null bench, tt / ss_hot / ff_cold:
* on the drawn block +0.27 / -7.58 / +8.18 ps (3.2 um: -1.45 / -9.70 / +6.69); on the schematic
* at 3.2 um -3.29 / -1.98 / +4.59 ps (3.35 um: +1.12 / +3.17 / +8.69). About 27 ps a um.
XID1P d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.943 as=0.943 pd=7.08 ps=7.08
XID2N dnbi d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XID2P dnbi d2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTD2N dni vdd d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTD2P dni vss d2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- bias input: ib_cp sinks about 10 uA from the PMOS diode MPI through MEI (open when en low) ----
XMEI vpi en ib_cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI vpi vpi vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* the op-amp's bias, opened when en is low
XMEO opib en ib_op vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- NMOS self-biased high-swing cascode reference, 10 uA: vbnc = vbn + 10 uA x RN ----
XMPIO vbnc vpi vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XRN vbnc vbn vss sky130_fd_pr__res_high_po w=0.69 l=46
XMN2R vbn vbnc s2r vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSWNR s2r en s1r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1R s1r vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ---- PMOS self-biased high-swing cascode reference, 10 uA sunk by an NMOS copy; the stack
* has a copy of the UP switch (SWPR) so MP1R sees MP1's drain voltage ----
XMNS2 vbpc vbnc ss2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNS1 ss2 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRP vbp vbpc vss sky130_fd_pr__res_high_po w=0.69 l=46
XMP2R vbp vbpc p2r vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSWPR p2r enb p1r vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP1R p1r vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- trim gate a: PMOS diode MPTD carries 30 uA from the sink MNA1/MNA2 less what the op-amp
* sources into a. The diode makes a a low-impedance node, so the loop has one integrator (vx);
* RZ's zero at vx offsets the pole at a. The op-amp sources or sinks 31 uA or more (every
* corner, 0.4-1.3 V input), enough for a trim of 0-60 uA. ----
XMPTD a a vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMNA2 a vbnc sa vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNA1 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
* ---- enable: hold every mirror gate off when en is low ----
XOF1 vpi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF2 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF3 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF4 a en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF5 vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF6 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- UP branch: mirror (main 70 uA + trim 30 uA), switch, cascode ----
* main mirror 7x MP1R, 280/2 by area (Vt sigma 0.25 mV); trim MPT 60/2 (1:1 with MPTD)
XMP1 bu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=2 ad=81.2 as=81.2 pd=560.58 ps=560.58
XMPT bu a vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* UP switch at the cascode's source: 70 mV at 100 uA; cascode 30/0.3: half the width of the first
* cut halves the charge its source node cu gives back at each turn-on (cu sags about 0.3 V while
* the switch is open); 20/0.3 broke matching at 1.3 V (see notes)
XSW cu upbi bu vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 vctl vbpc cu vdd sky130_fd_pr__pfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* UP discharge device and its cascode (same sizes), on while UP is off, into vdis (below)
XSWD cud up bu vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2D vdis vbpc cud vdd sky130_fd_pr__pfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ---- DN branch: mirror 10x MN1R, 120/4 by area (Vt sigma 0.15 mV), switch, cascode ----
* SWN 14/0.15 (and the replica's SWNX): the null's spread over corners falls as SWN widens
* (tt to ff_cold 1.70 fC a period at 7 um, 0.97 at 14 um; the both-on width does not move it);
* the DN chain's XID1P then centres it (notes: "The null over corners: the switch drivers");
* cascode MN2 15/0.3
XMN1 bd vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
XSWN cd dni bd vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMN2 vctl vbnc cd vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
* DN discharge device and its cascode (same sizes), on while DN is off, from vdis
XSWND cdd dnbi bd vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN2D vdis vbnc cdd vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
* ---- replica branch, device for device (switches held on while en is high) ----
XMP1X bx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=2 ad=81.2 as=81.2 pd=560.58 ps=560.58
XMPTX bx a vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XSWX cx enb bx vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2X vx vbpc cx vdd sky130_fd_pr__pfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMN2X vx vbnc cnx vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
XSWNX cnx en bnx vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMN1X bnx vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
* replica node: the replica loop's dominant pole (CX, MIM 36x36, about 2.6 pF) with a zero
* from RZ (about 4 kohm): phase margin 59-94 deg, crossover 13-65 MHz over corners and vctl
XRZ vx vz vss sky130_fd_pr__res_high_po w=0.69 l=7
XCX vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* ---- the op-amp: holds vx at vctl (inp = vx, inn = vctl; out sources into a when vx > vctl,
* which lowers the trim current and so vx) ----
XOP vdd vss vx vctl a opib tv_pump_opamp
* ---- cascode gate decoupling: the switch nodes cu, cd swing 0.2-0.3 V at each edge and, through
* the cascodes' Cgs, kicked vbpc and vbnc, which are fed by 10 uA only: the current then took
* about 1 ns to settle and a unit of phase error gave 66 % of Icp. MIM 30x30 (about 1.8 pF) on
* each holds them: 86 % at tt. Both or neither: each alone moves the null by 25-60 ps. ----
XCVP vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVN vbnc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* ---- the discharge node vdis, held at vctl by a follower: both discharge cascodes drain into
* it, so MP2D and MN2D see the drain voltage of MP2 and MN2 and bu and bd stay put at each
* handover; their currents (UP's in, DN's out) cancel there but for the mismatch, which the
* follower takes (it sources or sinks 31 uA or more). Into opposite rails the null moved
* -13.6 / -2.8 / +4.6 ps at vctl 0.5 / 0.9 / 1.2 V (tt, schematic); into vdis +4.4 / +0.9 / -1.3.
* XMNF sinks the follower's 10 uA bias (a copy of MN1R; off with vbn when en is low); CDIS
* (MIM 20x20, about 0.8 pF) takes the edges: vdis moves 5 mV peak to peak a period. ----
XMNF opfb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XOPF vdd vss vctl vdis vdis opfb tv_pump_opamp
XCDIS vdis vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* The wire loads (vctl, a) are the drawn block's: tv_pfdcp's extraction carries them.
.ends tv_pump

# tv_pfdcp.tcl: layout of the PFD and the charge pump as one block (spice/tv_pfdcp.spice, with
# tv_pfd, tv_pump and tv_pump_opamp). Run by `make layout` (Magic, sky130A, batch); writes
# build/layout/tv_pfdcp.gds. The helpers (a device from the kit's generator, a row of devices with
# its tap strips, a written-out track with its stubs, a spine, a strap) are in draw.tcl.
#
# Floorplan, bottom to top (y in um; x from 0 at the rows' left edge):
#   capacitors CX, CVP, CVN; resistors RN, RP, RZ at the right;
#   the replica amplifier and, beside it, the discharge node's follower (one procedure, two
#   calls; each two rows: N, then P upside down, gates facing each other);
#   the references (N) with the follower's bias sink MNF; the DN mirror MN1/MN1X in two rows, halves A B / B A (common centroid);
#   the DN cascodes and switches (ncas); the DN half of the PFD with the DN switch drivers;
#   --- the block's axis ---
#   the UP half of the PFD with the UP switch drivers (drawn upside down: the DN row's image);
#   the UP switches and cascodes (pcas, upside down); the UP mirror MP1/MP1X + MPT/MPTX in two
#   rows, A B / B A; the P references (upside down); the follower's capacitor CDIS.
# The PFD, the drivers and the switches are one group about the axis: each driver row has its
# gates towards the axis and its drains towards its switches, whose gates face it across one
# channel, directly over (under) the last driver stage, so the switch gates (upbi, up, dni, dnbi)
# are one short track each. UP (upb) and DN (dn), and the dummies dumu, dumd, go from the output
# inverters through the row to the input inverters (XIU0, XID0) and their copies (XNU9/XPU9,
# XND9/XPD9) beside them, device for device the same in the two rows. The reset is at the UP
# row's left end, the enable inverter at the DN row's.
# Wiring: in each channel a metal-3 track a net at a written height; a terminal below its track
# rises on metal 2, one above it falls on metal 4, so stubs from the two sides of a channel never
# meet; "|NET" in a row is a feedthrough (a via stack) joining a net's tracks on its two sides.
# Spines (metal 2) at the left edge: vss -1.0, vdd -1.8, en -2.6, enb -3.4; at the right edge:
# vctl 121.5, vx 122.3, a 123.1, vbp 123.9, vbpc 124.7, vbnc 125.5, vbn 126.3, vpi 127.1,
# vdis 127.9. bu and bd run between a vdd and a vss track, cu and cd next to the cascode gates'
# tracks; no PFD or driver net enters their channels.
# Rows of one kind have a tap strip on the gate side of each run of devices (P runs in their own
# n-well), every finger at most 10 um wide and within 15 um of a tap (LU.2/LU.3).
# Sizes are the schematic's; XSWN and XSWNX (14/0.15) are drawn as two devices of 7/0.15 side by
# side, their gates joined by a strap (a finger at most 10 um).

source [file join [file dirname [info script]] draw.tcl]

set top tv_pfdcp
# loaded once: a second load makes Magic check each generated device alone (its gate pads' metal 1)
load $top
snap internal
set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set PL sky130_fd_pr__pfet_01v8_lvt
array set spx {vss -1.0 vdd -1.8 en -2.6 enb -3.4 vctl 121.5 vx 122.3 a 123.1 vbp 123.9 vbpc 124.7 vbnc 125.5 vbn 126.3 vpi 127.1 vdis 127.9}

# ---- the PFD (tv_pfd): name model W L NF gate drain source ----
# UP half
lay::mos XPU1 $P 1 0.15 1 ref pu1 vdd
lay::mos XPU2 $P 1 0.15 1 rst xu pu1
lay::mos XNU1 $N 2 0.15 1 rst xu vss
lay::mos XPU3 $P 3 0.15 1 xu yu vdd
lay::mos XPU4 $P 1.5 0.15 1 win yu vdd
lay::mos XNU2 $N 2 0.15 1 ref yu nu1
lay::mos XNU3 $N 2 0.15 1 xu nu1 nu2
lay::mos XNU4 $N 2 0.15 1 win nu2 vss
lay::mos XNU0 $N 1 0.15 1 yu yau vss
lay::mos XPU0 $P 2 0.15 1 yu yau vdd
lay::mos XNUB $N 2 0.15 1 yau ybu vss
lay::mos XPUB $P 4 0.15 1 yau ybu vdd
lay::mos XNU5 $N 1.24 0.15 1 ybu zu vss
lay::mos XPU5 $P 4.15 0.15 1 ybu zu vdd
lay::mos XNU6 $N 1.44 0.15 1 zu upb vss
lay::mos XPU6 $P 3.86 0.15 1 zu upb vdd
lay::mos XNU7 $N 0.76 0.15 1 vdd ybu tu
lay::mos XPU7 $P 1.89 0.15 1 vss ybu tu
lay::mos XNU8 $N 1.51 0.15 1 tu dumu vss
lay::mos XPU8 $P 3.54 0.15 1 tu dumu vdd
lay::mos XNU9 $N 0.65 0.15 1 dumu vss vss
lay::mos XPU9 $P 1.6 0.15 1 dumu vdd vdd
# DN half
lay::mos XPD1 $P 1 0.15 1 fb pd1 vdd
lay::mos XPD2 $P 1 0.15 1 rst xd pd1
lay::mos XND1 $N 2 0.15 1 rst xd vss
lay::mos XPD3 $P 3 0.15 1 xd yd vdd
lay::mos XPD4 $P 1.5 0.15 1 win yd vdd
lay::mos XND2 $N 2 0.15 1 fb yd nd1
lay::mos XND3 $N 2 0.15 1 xd nd1 nd2
lay::mos XND4 $N 2 0.15 1 win nd2 vss
lay::mos XND0 $N 1 0.15 1 yd yad vss
lay::mos XPD0 $P 2 0.15 1 yd yad vdd
lay::mos XNDB $N 2 0.15 1 yad ybd vss
lay::mos XPDB $P 4 0.15 1 yad ybd vdd
lay::mos XND7 $N 0.76 0.15 1 vdd ybd td
lay::mos XPD7 $P 1.89 0.15 1 vss ybd td
lay::mos XND8 $N 1.51 0.15 1 td dn vss
lay::mos XPD8 $P 3.54 0.15 1 td dn vdd
lay::mos XND5 $N 1.24 0.15 1 ybd zd vss
lay::mos XPD5 $P 4.15 0.15 1 ybd zd vdd
lay::mos XND6 $N 1.44 0.15 1 zd dumd vss
lay::mos XPD6 $P 3.86 0.15 1 zd dumd vdd
lay::mos XND9 $N 0.65 0.15 1 dumd vss vss
lay::mos XPD9 $P 1.6 0.15 1 dumd vdd vdd
# reset
lay::mos XPR1 $P 2 0.15 1 yu pr1 vdd
lay::mos XPR2 $P 2 0.15 1 yd both pr1
lay::mos XNR1 $N 0.5 0.15 1 yu both vss
lay::mos XNR2 $N 0.5 0.15 1 yd both vss
lay::mos XNR3 $N 0.42 0.15 1 both rd1 vss
lay::mos XPR3 $P 0.84 0.15 1 both rd1 vdd
lay::mos XNR4 $N 1.5 0.15 1 rd1 rst vss
lay::mos XPR4 $P 3 0.15 1 rd1 rst vdd

# ---- the pump (tv_pump) ----
# enable and switch drivers
lay::mos XIEN $N 0.5 0.15 1 en enb vss
lay::mos XIEP $P 1 0.15 1 en enb vdd
lay::mos XIU0N $N 0.65 0.15 1 upb u1 vss
lay::mos XIU0P $P 1.6 0.15 1 upb u1 vdd
lay::mos XIU1N $N 2 0.15 1 u1 u2 vss
lay::mos XIU1P $P 5 0.15 1 u1 u2 vdd
lay::mos XIU2N $N 2 0.15 1 u2 up vss
lay::mos XIU2P $P 5 0.15 1 u2 up vdd
lay::mos XTU2N $N 2 0.15 1 vdd upbi u2
lay::mos XTU2P $P 5 0.15 1 vss upbi u2
lay::mos XID0N $N 0.65 0.15 1 dn d1 vss
lay::mos XID0P $P 1.6 0.15 1 dn d1 vdd
lay::mos XID1N $N 2 0.15 1 d1 d2 vss
lay::mos XID1P $P 3.25 0.15 1 d1 d2 vdd
lay::mos XID2N $N 2 0.15 1 d2 dnbi vss
lay::mos XID2P $P 5 0.15 1 d2 dnbi vdd
lay::mos XTD2N $N 2 0.15 1 vdd dni d2
lay::mos XTD2P $P 5 0.15 1 vss dni d2
# bias inputs and references
lay::mos XMEI $N 2 0.15 1 en vpi ib_cp
lay::mos XMPI $P 30 1.5 3 vpi vpi vdd
lay::mos XMEO $N 2 0.15 1 en opib ib_op
lay::mos XMPIO $P 30 1.5 3 vpi vbnc vdd
lay::res XRN 46 vbnc vbn
lay::mos XMN2R $N 1.5 0.3 1 vbnc vbn s2r
lay::mos XSWNR $N 1 0.15 1 en s2r s1r
lay::mos XMN1R $N 12 4 2 vbn s1r vss
lay::mos XMNS2 $N 1.5 0.3 1 vbnc vbpc ss2
lay::mos XMNS1 $N 12 4 2 vbn ss2 vss
lay::res XRP 46 vbp vbpc
lay::mos XMP2R $P 3 0.3 1 vbpc vbp p2r
lay::mos XSWPR $P 0.6 0.15 1 enb p2r p1r
lay::mos XMP1R $P 40 2 4 vbp p1r vdd
lay::mos XMPTD $P 60 2 6 a a vdd
lay::mos XMNA2 $N 4.5 0.3 1 vbnc a sa
lay::mos XMNA1 $N 36 4 4 vbn sa vss
lay::mos XOF1 $P 1 0.15 1 en vpi vdd
lay::mos XOF2 $P 1 0.15 1 en vbp vdd
lay::mos XOF3 $P 1 0.15 1 en vbpc vdd
lay::mos XOF4 $P 1 0.15 1 en a vdd
lay::mos XOF5 $N 1 0.15 1 enb vbnc vss
lay::mos XOF6 $N 1 0.15 1 enb vbn vss
# UP branch, its replica, and the trims: halves for the common centroid
lay::mos XMP1_1 $P 140 2 14 vbp bu vdd
lay::mos XMP1_2 $P 140 2 14 vbp bu vdd
lay::mos XMP1X_1 $P 140 2 14 vbp bx vdd
lay::mos XMP1X_2 $P 140 2 14 vbp bx vdd
lay::mos XMPT_1 $P 30 2 3 a bu vdd
lay::mos XMPT_2 $P 30 2 3 a bu vdd
lay::mos XMPTX_1 $P 30 2 3 a bx vdd
lay::mos XMPTX_2 $P 30 2 3 a bx vdd
lay::mos XSW $P 6 0.15 1 upbi cu bu
lay::mos XMP2 $P 30 0.3 3 vbpc vctl cu
lay::mos XSWD $P 6 0.15 1 up cud bu
lay::mos XMP2D $P 30 0.3 3 vbpc vdis cud
lay::mos XSWX $P 6 0.15 1 enb cx bx
lay::mos XMP2X $P 30 0.3 3 vbpc vx cx
# DN branch and its replica
lay::mos XMN1_1 $N 60 4 6 vbn bd vss
lay::mos XMN1_2 $N 60 4 6 vbn bd vss
lay::mos XMN1X_1 $N 60 4 6 vbn bnx vss
lay::mos XMN1X_2 $N 60 4 6 vbn bnx vss
lay::mos XSWN_1 $N 7 0.15 1 dni cd bd
lay::mos XSWN_2 $N 7 0.15 1 dni cd bd
lay::mos XMN2 $N 15 0.3 3 vbnc vctl cd
lay::mos XSWND $N 7 0.15 1 dnbi cdd bd
lay::mos XMN2D $N 15 0.3 3 vbnc vdis cdd
lay::mos XSWNX_1 $N 7 0.15 1 en cnx bnx
lay::mos XSWNX_2 $N 7 0.15 1 en cnx bnx
lay::mos XMN2X $N 15 0.3 3 vbnc vx cnx
# replica node's zero and pole, cascode gate decoupling
lay::res XRZ 7 vx vz
lay::mim XCX 36 36 vz vss
lay::mim XCVP 30 30 vdd vbpc
lay::mim XCVN 30 30 vbnc vss
# the discharge node's follower: its bias sink and its capacitor
lay::mos XMNF $N 12 4 2 vbn opfb vss
lay::mim XCDIS 20 20 vdis vss

# ---- the replica amplifier (tv_pump_opamp) as one procedure: instance prefix P, its rows' left
# edge at X, its lowest channel at Y (um), its nets INP INN OUT IB; its own wires inside, written
# relative to (X, Y) in height; the caller joins INP, INN, OUT and IB to the block ----
proc opamp {p x y inp inn out ib} {
    global N P NL PL spx
    lay::mos ${p}MB0 $P 10 2 1 $ib $ib vdd
    lay::mos ${p}MTP $P 24 2 2 $ib ${p}tp vdd
    lay::mos ${p}MB1 $P 10 2 1 $ib ${p}nb vdd
    lay::mos ${p}MB2 $N 4 2 1 ${p}nb ${p}nb vss
    lay::mos ${p}MTN $N 4 2 1 ${p}nb ${p}tn vss
    lay::mos ${p}MNA $NL 8 0.5 1 $inp ${p}dna ${p}tn
    lay::mos ${p}MNB $NL 8 0.5 1 $inn ${p}dnb ${p}tn
    lay::mos ${p}MPDA $PL 4 0.5 1 ${p}dna ${p}dna vdd
    lay::mos ${p}MPDB $PL 4 0.5 1 ${p}dnb ${p}dnb vdd
    lay::mos ${p}MPOA $PL 8 0.5 1 ${p}dna $out vdd
    lay::mos ${p}MPMB $PL 4 0.5 1 ${p}dnb ${p}nmb vdd
    lay::mos ${p}MNMB $N 2 1 1 ${p}nmb ${p}nmb vss
    lay::mos ${p}MNOB $N 4 1 1 ${p}nmb $out vss
    lay::mos ${p}MPA $PL 32 0.5 4 $inp ${p}dpa ${p}tp
    lay::mos ${p}MPB $PL 32 0.5 4 $inn ${p}dpb ${p}tp
    lay::mos ${p}MNDA $NL 2 1 1 ${p}dpa ${p}dpa vss
    lay::mos ${p}MNDB $NL 2 1 1 ${p}dpb ${p}dpb vss
    lay::mos ${p}MNOA $NL 4 1 1 ${p}dpa $out vss
    lay::mos ${p}MNMA $NL 2 1 1 ${p}dpb ${p}pmb vss
    lay::mos ${p}MPMA $PL 4 0.5 1 ${p}pmb ${p}pmb vdd
    lay::mos ${p}MPOB $PL 8 0.5 1 ${p}pmb $out vdd
    # N row (gates up), P row upside down (gates down): the gates meet in the channel between
    lay::row ${p}OA [expr {$y + 13.050}] $x "${p}MB2 |${p}nb ${p}MTN ${p}MNA |${p}dna ${p}MNB |${p}dnb ${p}MNDA |${p}dpa ${p}MNOA |$out ${p}MNDB |${p}dpb ${p}MNMA |${p}pmb ${p}MNMB |${p}nmb ${p}MNOB"
    lay::row ${p}OB [expr {$y + 24.070}] $x "|vdd ${p}MB0 |$ib ${p}MTP ${p}MB1 |${p}nb ${p}MPA ${p}MPB ${p}MPDA |${p}dna ${p}MPOA |$out ${p}MPDB |${p}dnb ${p}MPMB |${p}nmb ${p}MPMA |${p}pmb ${p}MPOB |${p}dpa |${p}dpb" 1
    lay::track vss [expr {$y + 0.950}] "${p}MB2.s ${p}MTN.s ${p}MNDA.s ${p}MNOA.s ${p}MNDB.s ${p}MNMA.s ${p}MNMB.s ${p}MNOB.s $spx(vss)"
    lay::track ${p}nb [expr {$y + 1.650}] "${p}MB2.d ${p}OA|${p}nb"
    lay::track ${p}tn [expr {$y + 1.650}] "${p}MTN.d ${p}MNA.s ${p}MNB.s"
    lay::track ${p}dnb [expr {$y + 1.650}] "${p}MNB.d ${p}OA|${p}dnb"
    lay::track ${p}dpa [expr {$y + 1.650}] "${p}MNDA.d ${p}OA|${p}dpa"
    lay::track ${p}dpb [expr {$y + 1.650}] "${p}MNDB.d ${p}OA|${p}dpb"
    lay::track ${p}pmb [expr {$y + 1.650}] "${p}MNMA.d ${p}OA|${p}pmb"
    lay::track ${p}nmb [expr {$y + 1.650}] "${p}MNMB.d ${p}OA|${p}nmb"
    lay::track ${p}dna [expr {$y + 2.350}] "${p}MNA.d ${p}OA|${p}dna"
    lay::track $out [expr {$y + 2.350}] "${p}MNOA.d ${p}OA|$out ${p}MNOB.d"
    lay::track vss [expr {$y + 14.710}] "${p}OA:tap0 $spx(vss)"
    lay::track vdd [expr {$y + 15.410}] "${p}OB|vdd ${p}OB:tap0"
    lay::track ${p}pmb [expr {$y + 15.410}] "${p}OA|${p}pmb ${p}MPMA.g ${p}OB|${p}pmb ${p}MPOB.g"
    lay::track $ib [expr {$y + 16.110}] "${p}MB0.g ${p}OB|$ib ${p}MTP.g ${p}MB1.g"
    lay::track ${p}dnb [expr {$y + 16.110}] "${p}OA|${p}dnb ${p}MPDB.g ${p}OB|${p}dnb ${p}MPMB.g"
    lay::track ${p}nb [expr {$y + 16.810}] "${p}MB2.g ${p}OA|${p}nb ${p}MTN.g ${p}OB|${p}nb"
    lay::track $out [expr {$y + 16.810}] "${p}OA|$out ${p}OB|$out"
    lay::track ${p}nmb [expr {$y + 16.810}] "${p}MNMB.g ${p}OA|${p}nmb ${p}MNOB.g ${p}OB|${p}nmb"
    lay::track $inp [expr {$y + 17.510}] "${p}MNA.g ${p}MPA.g"
    lay::track ${p}dna [expr {$y + 18.210}] "${p}OA|${p}dna ${p}MPDA.g ${p}OB|${p}dna ${p}MPOA.g"
    lay::track $inn [expr {$y + 18.910}] "${p}MNB.g ${p}MPB.g"
    lay::track ${p}dpa [expr {$y + 19.610}] "${p}MNDA.g ${p}OA|${p}dpa ${p}MNOA.g ${p}OB|${p}dpa"
    lay::track ${p}dpb [expr {$y + 20.310}] "${p}MNDB.g ${p}OA|${p}dpb ${p}MNMA.g ${p}OB|${p}dpb"
    lay::track vdd [expr {$y + 38.815}] "${p}OB|vdd ${p}MB0.s ${p}MTP.s ${p}MB1.s ${p}MPDA.s ${p}MPOA.s ${p}MPDB.s ${p}MPMB.s ${p}MPMA.s ${p}MPOB.s $spx(vdd)"
    lay::track ${p}tp [expr {$y + 39.515}] "${p}MTP.d ${p}MPA.s ${p}MPB.s"
    lay::track ${p}dna [expr {$y + 39.515}] "${p}MPDA.d ${p}OB|${p}dna"
    lay::track ${p}dnb [expr {$y + 39.515}] "${p}MPDB.d ${p}OB|${p}dnb"
    lay::track ${p}nmb [expr {$y + 39.515}] "${p}MPMB.d ${p}OB|${p}nmb"
    lay::track ${p}pmb [expr {$y + 39.515}] "${p}MPMA.d ${p}OB|${p}pmb"
    lay::track ${p}nb [expr {$y + 40.215}] "${p}MB1.d ${p}OB|${p}nb"
    lay::track ${p}dpa [expr {$y + 40.215}] "${p}MPA.d ${p}OB|${p}dpa"
    lay::track ${p}dpb [expr {$y + 40.915}] "${p}MPB.d ${p}OB|${p}dpb"
    lay::track $ib [expr {$y + 41.615}] "${p}MB0.d ${p}OB|$ib"
    lay::track $out [expr {$y + 42.315}] "${p}MPOA.d ${p}OB|$out ${p}MPOB.d"
}

# ---- rows, bottom to top: NAME Y (its gate-side edge) X0 {devices}, 1 = upside down ----
lay::place XCX 19.430 26.200
lay::place XCVP 55.990 23.200
lay::place XCVN 89.550 23.200
lay::row nref 105.115 0.000 {XMN1R XMNS1 XMNA1 XMN2R XMNS2 XMNA2 XSWNR XOF5 XOF6 XMEI XMEO XMNF}
lay::row dnmir2 111.235 20.000 {XMN1X_2 |vbn XMN1_2} 1
lay::row dnmir1 127.695 20.000 {XMN1_1 |bd |bnx XMN1X_1} 1
lay::row ncas 154.995 90.825 {XMN2X XSWNX_1 XSWNX_2 |vbnc |en XMN2D XSWND 1.285 XSWN_1 XSWN_2 XMN2}
lay::row DN 167.200 0.000 {XIEN XIEP 19.725 XPD1 XPD2 XND1 |xd XPD3 XPD4 XND2 XND3 XND4 |yd XND0 XPD0 |yad XNDB XPDB |ybd XND5 XPD5 |zd XND7 XPD7 |td XND6 XPD6 XND8 XPD8 |dumd |dn XND9 XPD9 XID0N XID0P |d1 XID1N XID1P |d2 XID2N XID2P XTD2N XTD2P}
lay::row UP 176.120 0.000 {XPR1 XPR2 XNR1 XNR2 |both XNR3 XPR3 |rd1 XNR4 XPR4 |rst XPU1 XPU2 XNU1 |xu XPU3 XPU4 XNU2 XNU3 XNU4 |yu XNU0 XPU0 |yau XNUB XPUB |ybu XNU7 XPU7 |tu XNU5 XPU5 |zu XNU8 XPU8 XNU6 XPU6 |dumu |upb XNU9 XPU9 XIU0N XIU0P |u1 XIU1N XIU1P |u2 XIU2N XIU2P XTU2N XTU2P} 1
lay::row pcas 188.325 92.800 {XMP2X XSWX |vbpc |enb XMP2D XSWD 2.5 XSW XMP2} 1
lay::row upmir1 218.715 5.000 {XMPT_1 XMP1_1 |bu |bx XMP1X_1 XMPTX_1}
lay::row upmir2 235.920 5.000 {XMPTX_2 XMP1X_2 |vbp |a XMP1_2 XMPT_2}
lay::row pref 242.740 0.000 {XMPTD XMP1R XMPI XMPIO XMP2R XSWPR XOF1 XOF2 XOF3 XOF4} 1
lay::place XCDIS 11.430 275.535
lay::row res 57.0 108.0 {XRN XRP XRZ}
# the replica amplifier (holds vx at vctl through the trim gate a) and the discharge node's
# follower (holds vdis at vctl), side by side
opamp op 0.0 45.500 vx vctl a opib
opamp opf 60.0 45.500 vctl vdis vdis opfb

# ---- wires: NET Y {ends}, channel by channel ----
# Ccap (0.000): below the capacitors: their plates, the resistors' lower ends
lay::track vss 0.950 {XCX.b XCVN.b -1.0}
lay::track vdd 1.650 {XCVP.t -1.8}
lay::track vz 2.350 {XCX.t XRZ.b}
lay::track vbpc 3.050 {XCVP.b XRP.b 124.7}
lay::track vbnc 3.750 {XCVN.t 125.5}
lay::track vbn 4.450 {XRN.b 126.3}
# Mop (59.260): the amplifier's gates; the resistors' upper ends
lay::track vss 60.210 {opOA:tap0 res:tap0}
lay::track vbp 67.910 {XRP.a 123.9}
lay::track vbnc 61.610 {XRN.a 125.5}
lay::track vx 66.510 {opMNA.g XRZ.a 122.3}
lay::track vctl 63.010 {opfMNA.g 121.5}
lay::track vctl 67.210 {opMNB.g 121.5}
lay::track vdis 64.410 {opfMNB.g 127.9}
# Sop2 (83.365): the amplifier's P row (sources, drains) and the references' N row
lay::track opib 87.115 {opMB0.d XMEO.d}
lay::track a 87.815 {opMPOA.d XMNA2.d}
lay::track a 93.415 {XMNA2.d 123.1}
lay::track vdis 87.815 {opfMPOA.d 127.9}
lay::track opfb 87.115 {opfMB0.d XMNF.d}
lay::track vss 88.515 {XMN1R.s XMNS1.s XMNA1.s XOF5.s XOF6.s XMNF.s -1.0}
lay::track s1r 89.215 {XMN1R.d XSWNR.s}
lay::track vbnc 89.215 {XOF5.d 125.5}
lay::track ss2 89.915 {XMNS1.d XMNS2.s}
lay::track vpi 89.915 {XMEI.d 127.1}
lay::track sa 90.615 {XMNA1.d XMNA2.s}
lay::track ib_cp 90.615 {XMEI.s 129.0}
lay::track s2r 91.315 {XMN2R.s XSWNR.d}
lay::track ib_op 91.315 {XMEO.s 129.0}
lay::track vbn 92.015 {XMN2R.d XOF6.d 126.3}
lay::track vbpc 92.715 {XMNS2.d 124.7}
# C3 (105.825): the references' and the lower DN mirror row's gates
lay::track vss 106.775 {nref:tap0 dnmir2:tap0 -1.0}
lay::track vbn 107.475 {XMN1R.g XMNS1.g XMNA1.g XMN1X_2.g dnmir2|vbn XMN1_2.g XMNF.g 126.3}
lay::track vbnc 108.175 {XMN2R.g XMNS2.g XMNA2.g 125.5}
lay::track en 108.875 {XSWNR.g XMEI.g XMEO.g -2.6}
lay::track enb 109.575 {XOF5.g XOF6.g -3.4}
# C2 (122.985): the DN mirror: the lower row's drains, the upper row's gates
lay::track vbn 123.935 {XMN1_1.g dnmir2|vbn XMN1X_1.g}
lay::track vss 124.635 {XMN1X_2.s dnmir1:tap0 XMN1_2.s -1.0}
lay::track bd 125.335 {dnmir1|bd XMN1_2.d}
lay::track bnx 126.035 {XMN1X_2.d dnmir1|bnx}
# Bdn (139.445): bd, cd: the DN mirror's drains, the DN switches and cascodes (shield: vdd over bd)
lay::track vss 140.395 {XMN1_1.s XMN1X_1.s -1.0}
lay::track cnx 140.395 {XMN2X.s XSWNX_1.d XSWNX_2.d}
lay::track bd 141.095 {XMN1_1.d dnmir1|bd XSWND.s XSWN_1.s XSWN_2.s}
lay::track vdd 141.795 {-1.8 111.6}
lay::track bnx 145.295 {dnmir1|bnx XMN1X_1.d XSWNX_1.s XSWNX_2.s}
lay::track cdd 145.295 {XMN2D.s XSWND.d}
lay::track cd 145.295 {XSWN_1.d XSWN_2.d XMN2.s}
lay::track en 143.195 {ncas|en -2.6}
lay::track vctl 143.195 {XMN2.d 121.5}
lay::track vx 143.895 {XMN2X.d 122.3}
lay::track vbnc 144.595 {ncas|vbnc 125.5}
lay::track vdis 142.495 {XMN2D.d 127.9}
# Gdn (155.705): the DN switch gates (dni, dnbi on the top track, next to their drivers), the DN half's drains
lay::track nd2 156.655 {XND3.s XND4.d}
lay::track td 156.655 {XND7.s XPD7.s DN|td}
lay::track vbnc 156.655 {XMN2X.g ncas|vbnc XMN2D.g XMN2.g}
lay::track vss 157.355 {XIEN.s XND1.s XND4.s XND0.s XNDB.s XND5.s XND6.s XND8.s XND9.s XND9.d ncas:tap0 XID0N.s XID1N.s XID2N.s ncas:tap1 -1.0}
lay::track vdd 158.055 {XIEP.s XPD1.s XPD3.s XPD4.s XPD0.s XPDB.s XPD5.s XPD6.s XPD8.s XPD9.s XPD9.d XID0P.s XID1P.s XID2P.s -1.8}
lay::track xd 158.755 {XPD2.d XND1.d DN|xd}
lay::track nd1 158.755 {XND2.s XND3.d}
lay::track ybd 158.755 {XNDB.d XPDB.d DN|ybd XND7.d XPD7.d}
lay::track dn 158.755 {XND8.d XPD8.d DN|dn}
lay::track d1 158.755 {XID0N.d XID0P.d DN|d1}
lay::track d2 158.755 {XID1N.d XID1P.d DN|d2 XTD2N.s XTD2P.s}
lay::track enb 159.455 {XIEN.d XIEP.d -3.4}
lay::track pd1 159.455 {XPD1.d XPD2.s}
lay::track yd 159.455 {XPD3.d XPD4.d XND2.d DN|yd}
lay::track yad 159.455 {XND0.d XPD0.d DN|yad}
lay::track zd 159.455 {XND5.d XPD5.d DN|zd}
lay::track dumd 159.455 {XND6.d XPD6.d DN|dumd}
lay::track en 159.455 {XSWNX_1.g ncas|en}
lay::track dnbi 159.455 {XID2N.d XSWND.g XID2P.d}
lay::track dni 159.455 {XTD2N.d XTD2P.d XSWN_1.g}
# the two halves of XSWN (and of XSWNX) joined at their gates
lay::strap en XSWNX_1.g XSWNX_2.g
lay::strap dni XSWN_1.g XSWN_2.g
# Mid (167.910): the PFD's and the drivers' gates: DN below the centre (vss, win, vdd), UP above, mirrored
lay::track fb 168.860 {XPD1.g XND2.g -4.5}
lay::track yad 168.860 {DN|yad XNDB.g XPDB.g}
lay::track zd 168.860 {DN|zd XND6.g XPD6.g}
lay::track dn 168.860 {DN|dn XID0N.g XID0P.g}
lay::track d2 168.860 {DN|d2 XID2N.g XID2P.g}
lay::track en 169.560 {XIEN.g XIEP.g -2.6}
lay::track rst 169.560 {UP|rst XPD2.g XPU2.g XND1.g XNU1.g}
lay::track xd 169.560 {DN|xd XPD3.g XND3.g}
lay::track ybd 169.560 {DN|ybd XND5.g XPD5.g}
lay::track td 169.560 {DN|td XND8.g XPD8.g}
lay::track dumd 169.560 {DN|dumd XND9.g XPD9.g}
lay::track d1 169.560 {DN|d1 XID1N.g XID1P.g}
lay::track yd 170.260 {XPR2.g XNR2.g DN|yd XND0.g XPD0.g}
lay::track vss 170.960 {DN:tap0 UP:tap1 UP:tap3 DN:tap3 UP:tap5 DN:tap5 UP:tap7 DN:tap7 UP:tap9 DN:tap9 UP:tap11 XPU7.g DN:tap11 UP:tap13 XPD7.g DN:tap13 UP:tap15 DN:tap15 UP:tap17 DN:tap17 UP:tap19 DN:tap19 UP:tap21 DN:tap21 UP:tap23 DN:tap23 UP:tap25 DN:tap25 UP:tap27 XTD2P.g XTU2P.g -1.0}
lay::track win 171.660 {XPD4.g XPU4.g XND4.g XNU4.g -4.5}
lay::track vdd 172.360 {UP:tap0 DN:tap1 UP:tap2 UP:tap4 DN:tap2 DN:tap4 UP:tap6 DN:tap6 UP:tap8 DN:tap8 UP:tap10 XNU7.g DN:tap10 UP:tap12 XND7.g DN:tap12 UP:tap14 DN:tap14 UP:tap16 DN:tap16 UP:tap18 DN:tap18 UP:tap20 DN:tap20 UP:tap22 DN:tap22 UP:tap24 DN:tap24 UP:tap26 XTD2N.g XTU2N.g DN:tap26 UP:tap28 -1.8}
lay::track yu 173.060 {XPR1.g XNR1.g UP|yu XNU0.g XPU0.g}
lay::track both 173.760 {UP|both XNR3.g XPR3.g}
lay::track rd1 173.760 {UP|rd1 XNR4.g XPR4.g}
lay::track xu 173.760 {UP|xu XPU3.g XNU3.g}
lay::track ybu 173.760 {UP|ybu XNU5.g XPU5.g}
lay::track zu 173.760 {UP|zu XNU6.g XPU6.g}
lay::track dumu 173.760 {UP|dumu XNU9.g XPU9.g}
lay::track u1 173.760 {UP|u1 XIU1N.g XIU1P.g}
lay::track ref 174.460 {XPU1.g XNU2.g -4.5}
lay::track yau 174.460 {UP|yau XNUB.g XPUB.g}
lay::track tu 174.460 {UP|tu XNU8.g XPU8.g}
lay::track upb 174.460 {UP|upb XIU0N.g XIU0P.g}
lay::track u2 174.460 {UP|u2 XIU2N.g XIU2P.g}
# Gup (182.915): the UP switch gates (upbi, up on the bottom track, next to their drivers), the UP half's drains
lay::track pr1 183.865 {XPR1.d XPR2.s}
lay::track pu1 183.865 {XPU1.d XPU2.s}
lay::track yu 183.865 {XPU3.d XPU4.d XNU2.d UP|yu}
lay::track yau 183.865 {XNU0.d XPU0.d UP|yau}
lay::track tu 183.865 {XNU7.s XPU7.s UP|tu}
lay::track dumu 183.865 {XNU8.d XPU8.d UP|dumu}
lay::track enb 183.865 {XSWX.g pcas|enb}
lay::track up 183.865 {XIU2N.d XSWD.g XIU2P.d}
lay::track upbi 183.865 {XTU2N.d XSW.g XTU2P.d}
lay::track both 184.565 {XPR2.d XNR1.d XNR2.d UP|both}
lay::track rd1 184.565 {XNR3.d XPR3.d UP|rd1}
lay::track rst 184.565 {XNR4.d XPR4.d UP|rst}
lay::track xu 184.565 {XPU2.d XNU1.d UP|xu}
lay::track nu1 184.565 {XNU2.s XNU3.d}
lay::track ybu 184.565 {XNUB.d XPUB.d UP|ybu XNU7.d XPU7.d}
lay::track upb 184.565 {XNU6.d XPU6.d UP|upb}
lay::track u1 184.565 {XIU0N.d XIU0P.d UP|u1}
lay::track u2 184.565 {XIU1N.d XIU1P.d UP|u2 XTU2N.s XTU2P.s}
lay::track vdd 185.265 {XPR1.s XPR3.s XPR4.s XPU1.s XPU3.s XPU4.s XPU0.s XPUB.s XPU5.s XPU8.s XPU6.s XPU9.s XPU9.d pcas:tap0 XIU0P.s XIU1P.s XIU2P.s pcas:tap1 -1.8}
lay::track vss 185.965 {XNR1.s XNR2.s XNR3.s XNR4.s XNU1.s XNU4.s XNU0.s XNUB.s XNU5.s XNU8.s XNU6.s XNU9.s XNU9.d XIU0N.s XIU1N.s XIU2N.s -1.0}
lay::track nu2 186.665 {XNU3.s XNU4.d}
lay::track zu 186.665 {XNU5.d XPU5.d UP|zu}
lay::track vbpc 186.665 {XMP2X.g pcas|vbpc XMP2D.g XMP2.g}
# Bup (200.120): bu, cu: the UP mirror's drains, the UP switches and cascodes (shield: vss under bu)
lay::track vbpc 201.770 {pcas|vbpc 124.7}
lay::track vx 202.470 {XMP2X.d 122.3}
lay::track enb 203.170 {pcas|enb -3.4}
lay::track vctl 203.170 {XMP2.d 121.5}
lay::track bx 201.070 {upmir1|bx XMP1X_1.d XMPTX_1.d XSWX.s}
lay::track cud 201.070 {XMP2D.s XSWD.d}
lay::track cu 201.070 {XSW.d XMP2.s}
lay::track vss 204.570 {-1.0 111.7}
lay::track bu 205.270 {XMPT_1.d XMP1_1.d upmir1|bu XSWD.s XSW.s}
lay::track vdd 205.970 {XMPT_1.s XMP1_1.s XMP1X_1.s XMPTX_1.s -1.8}
lay::track cx 205.970 {XMP2X.s XSWX.d}
lay::track vdis 203.870 {XMP2D.d 127.9}
# C2u (219.425): the UP mirror: the lower row's gates, the upper row's drains
lay::track a 220.375 {XMPT_1.g upmir2|a XMPTX_1.g}
lay::track vbp 221.075 {XMP1_1.g upmir2|vbp XMP1X_1.g}
lay::track vdd 221.775 {XMPTX_2.s upmir1:tap0 XMP1X_2.s XMP1_2.s XMPT_2.s -1.8}
lay::track bu 222.475 {upmir1|bu XMP1_2.d XMPT_2.d}
lay::track bx 223.175 {XMPTX_2.d XMP1X_2.d upmir1|bx}
# C3u (236.630): the upper UP mirror row's and the references' gates
lay::track vdd 237.580 {pref:tap0 upmir2:tap0 -1.8}
lay::track vpi 237.580 {XMPI.g XMPIO.g 127.1}
lay::track a 238.280 {XMPTD.g XMPTX_2.g upmir2|a XMPT_2.g 123.1}
lay::track vbp 238.980 {XMP1R.g XMP1X_2.g upmir2|vbp XMP1_2.g 123.9}
lay::track enb 239.680 {XSWPR.g -3.4}
lay::track en 240.380 {XOF1.g XOF2.g XOF3.g XOF4.g -2.6}
lay::track vbpc 241.080 {XMP2R.g 124.7}
# Top (254.535): the P references' sources and drains
lay::track vdd 255.485 {XMPTD.s XMP1R.s XMPI.s XMPIO.s XOF1.s XOF2.s XOF3.s XOF4.s -1.8}
lay::track p1r 256.185 {XMP1R.d XSWPR.s}
lay::track a 256.885 {XMPTD.d XOF4.d 123.1}
lay::track vpi 257.585 {XMPI.d XOF1.d 127.1}
lay::track vbnc 258.285 {XMPIO.d 125.5}
lay::track p2r 258.985 {XMP2R.s XSWPR.d}
lay::track vbp 259.685 {XMP2R.d XOF2.d 123.9}
lay::track vbpc 260.385 {XOF3.d 124.7}
lay::track vdis 261.085 {XCDIS.t 127.9}
lay::track vss 261.785 {XCDIS.b -1.0}
# spines: NET X {heights of its tracks}
lay::spine vss -1.0 {0.950 46.450 60.210 88.515 106.775 124.635 140.395 157.355 170.960 185.965 204.570 261.785}
lay::spine vdd -1.8 {1.650 84.315 141.795 158.055 172.360 185.265 205.970 221.775 237.580 255.485}
lay::spine en -2.6 {108.875 143.195 169.560 240.380}
lay::spine enb -3.4 {109.575 159.455 203.170 239.680}
lay::spine vctl 121.5 {63.010 67.210 143.195 203.170}
lay::spine vx 122.3 {66.510 143.895 202.470}
lay::spine a 123.1 {93.415 238.280 256.885}
lay::spine vbp 123.9 {67.910 238.980 259.685}
lay::spine vbpc 124.7 {3.050 92.715 201.770 241.080 260.385}
lay::spine vbnc 125.5 {3.750 61.610 89.215 108.175 144.595 258.285}
lay::spine vbn 126.3 {4.450 92.015 107.475}
lay::spine vpi 127.1 {89.915 237.580 257.585}
lay::spine vdis 127.9 {64.410 87.815 142.495 203.870 261.085}
# ports
lay::port ref -4.5 174.460
lay::port fb -4.5 168.860
lay::port win -4.5 171.660
lay::port ib_cp 129.0 90.615
lay::port ib_op 129.0 91.315
lay::port vdd -1.8 10.0 m2
lay::port vss -1.0 10.0 m2
lay::port en -2.6 172.0 m2
lay::port vctl 121.5 150.0 m2

lay::report {upb dn dumu dumd upbi up dni dnbi cu cd bu bd}
select top cell
puts "bbox_um [lmap v [box values] {expr {$v * 0.005}}]"
drc catchup
drc check
drc catchup
set ndrc [drc listall count total]
puts "magic_drc_errors $ndrc"
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) first at [lindex $boxes 0]" }
writeall force
gds write $top.gds
quit -noprompt

# tv_pfdcp.tcl: layout of the PFD and the charge pump as one block (spice/tv_pfdcp.spice).
# Run by `make layout` (Magic, sky130A, batch); writes build/layout/tv_pfdcp.gds and .mag.
#
# Floorplan, bottom to top:
#   capacitors (CX, CVP, CVN), the pump's resistors, the DN mirror (MN1, MN1X) in two rows,
#   the NMOS references, cascodes and switches, the PMOS cascodes and switches, the UP mirror
#   (MP1, MP1X, with the trims MPT, MPTX) in two rows, the PMOS references; the replica
#   amplifier (tv_pump_opamp) in four rows; the pump's switch drivers (N, P); the PFD (N, P).
# Matching:
#   - MP1 and MP1X (280/2 each) are each drawn as two halves of 14 fingers, and MPT and MPTX
#     (60/2) as two halves of 3, placed A B / B A over two rows: common centroid, so a gradient
#     across the block moves the UP branch and its replica alike. MN1 and MN1X (120/4) the same.
#   - The PFD's two halves stand in mirror order about the block's centre line (UP half left,
#     the reset in the middle, DN half right), and so do the pump's switch drivers under them.
#   - UP (upb) and DN (dn) share one track in each channel they cross, each with its spine at
#     its own edge of the block (UP left, DN right); the spacers below set the two routes equal
#     (the script prints their lengths). The PFD's dummy outputs (dumu, dumd) go the same way to
#     their gate loads beside the switch drivers' input inverters.
# Rows of one kind share one n-well (P) or substrate (N) with a tap strip above each row; every
# finger is at most 10 um wide, within 15 um of a tap (latch-up rule LU.2/LU.3).
# Sizes are the schematic's (spice/tv_pfd.spice, spice/tv_pump.spice, spice/tv_pump_opamp.spice);
# nets are the schematic's names inside each block.

source [file join [file dirname [info script]] draw.tcl]

set top tv_pfdcp
load $top
snap internal

set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set PL sky130_fd_pr__pfet_01v8_lvt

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
lay::mos XID1P $P 5 0.15 1 d1 d2 vdd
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
lay::mos XMP2D $P 30 0.3 3 vbpc vss cud
lay::mos XSWX $P 6 0.15 1 enb cx bx
lay::mos XMP2X $P 30 0.3 3 vbpc vx cx
# DN branch and its replica
lay::mos XMN1_1 $N 60 4 6 vbn bd vss
lay::mos XMN1_2 $N 60 4 6 vbn bd vss
lay::mos XMN1X_1 $N 60 4 6 vbn bnx vss
lay::mos XMN1X_2 $N 60 4 6 vbn bnx vss
lay::mos XSWN $N 7 0.15 1 dni cd bd
lay::mos XMN2 $N 15 0.3 3 vbnc vctl cd
lay::mos XSWND $N 7 0.15 1 dnbi cdd bd
lay::mos XMN2D $N 15 0.3 3 vbnc vdd cdd
lay::mos XSWNX $N 7 0.15 1 en cnx bnx
lay::mos XMN2X $N 15 0.3 3 vbnc vx cnx
# replica node's zero and pole, cascode gate decoupling
lay::res XRZ 7 vx vz
lay::mim XCX 36 36 vz vss
lay::mim XCVP 30 30 vdd vbpc
lay::mim XCVN 30 30 vbnc vss

# ---- the replica amplifier (tv_pump_opamp: inp = vx, inn = vctl, out = a, ib = opib) ----
lay::mos XMB0 $P 10 2 1 opib opib vdd
lay::mos XMTP $P 24 2 2 opib tp vdd
lay::mos XMB1 $P 10 2 1 opib nb vdd
lay::mos XMB2 $N 4 2 1 nb nb vss
lay::mos XMTN $N 4 2 1 nb tn vss
lay::mos XMNA $NL 8 0.5 1 vx dna tn
lay::mos XMNB $NL 8 0.5 1 vctl dnb tn
lay::mos XMPDA $PL 4 0.5 1 dna dna vdd
lay::mos XMPDB $PL 4 0.5 1 dnb dnb vdd
lay::mos XMPOA $PL 8 0.5 1 dna a vdd
lay::mos XMPMB $PL 4 0.5 1 dnb nmb vdd
lay::mos XMNMB $N 2 1 1 nmb nmb vss
lay::mos XMNOB $N 4 1 1 nmb a vss
lay::mos XMPA $PL 32 0.5 4 vx dpa tp
lay::mos XMPB $PL 32 0.5 4 vctl dpb tp
lay::mos XMNDA $NL 2 1 1 dpa dpa vss
lay::mos XMNDB $NL 2 1 1 dpb dpb vss
lay::mos XMNOA $NL 4 1 1 dpa a vss
lay::mos XMNMA $NL 2 1 1 dpb pmb vss
lay::mos XMPMA $PL 4 0.5 1 pmb pmb vdd
lay::mos XMPOB $PL 8 0.5 1 pmb a vdd

load $top

# ---- rows, bottom to top; a number is extra space (um) before the next device ----
lay::row caps   N {XCX 2 XCVP 2 XCVN}
lay::row res    N {XRN 2 XRP 2 XRZ}
lay::row dnmir1 N {XMN1_1 XMN1X_1}
lay::row dnmir2 N {XMN1X_2 XMN1_2}
lay::row nref   N {XMN1R XMNS1 XMNA1 XMN2R XMNS2 XMNA2 XSWNR XOF5 XOF6 XMEI XMEO}
lay::row ncas   N {XMN2 XSWN XMN2D XSWND XMN2X XSWNX}
lay::row pcas   P {XMP2 XSW XMP2D XSWD XMP2X XSWX XMP2R XSWPR XOF1 XOF2 XOF3 XOF4}
lay::row upmir1 P {XMPT_1 XMP1_1 XMP1X_1 XMPTX_1}
lay::row upmir2 P {XMPTX_2 XMP1X_2 XMP1_2 XMPT_2}
lay::row pref   P {XMPTD XMP1R XMPI XMPIO}
lay::row opnb   N {XMB2 XMTN XMNMB XMNOB}
lay::row opnl   N {XMNA XMNB XMNDA XMNDB XMNOA XMNMA}
lay::row oppl   P {XMPA XMPB XMPDA XMPDB XMPOA XMPMB XMPMA XMPOB}
lay::row oppb   P {XMB0 XMTP XMB1}
# switch drivers: UP chain and its dummy load left, DN chain right, in mirror order
lay::row drvn   N {XNU9 XIU0N XIU1N XIU2N XTU2N 4 XIEN 4 XTD2N XID2N XID1N XID0N XND9}
lay::row drvp   P {XPU9 XIU0P XIU1P XIU2P XTU2P 4 XIEP 4 XTD2P XID2P XID1P XID0P XPD9}
# the PFD: UP half left, reset in the middle, DN half right (mirror order)
lay::row pfdn   N {XNU6 XNU8 XNU5 XNU7 XNUB XNU0 XNU4 XNU3 XNU2 XNU1 2 XNR1 XNR3 XNR4 XNR2 2
                   XND1 XND2 XND3 XND4 XND0 XNDB XND5 XND7 XND6 XND8}
lay::row pfdp   P {XPU6 XPU8 XPU5 XPU7 XPUB XPU0 XPU4 XPU3 XPU2 XPU1 2 XPR1 XPR3 XPR4 XPR2 2
                   XPD1 XPD2 XPD3 XPD4 XPD0 XPDB XPD5 XPD7 XPD6 XPD8}

# the DN half and its drivers drawn mirrored, device for device, as the UP half's image
lay::flip XND1 XND2 XND3 XND4 XND0 XNDB XND5 XND7 XND6 XND8 XND9 \
          XPD1 XPD2 XPD3 XPD4 XPD0 XPDB XPD5 XPD7 XPD6 XPD8 XPD9 \
          XTD2N XID2N XID1N XID0N XTD2P XID2P XID1P XID0P XNR2 XPR2
# UP and DN (and the dummies) at mirrored edges, on shared tracks
lay::spine left upb dumu
lay::spine right dn dumd
# each half's own nets on its own edge, so each route crosses its own half's spines only
lay::spine left pu1 xu yu nu1 nu2 yau ybu zu tu u1 u2 up upbi ref
lay::spine right pd1 xd yd nd1 nd2 yad ybd zd td d1 d2 dnbi dni fb
lay::pair updn upb dn
lay::pair dumud dumu dumd
lay::quiet upb dn dumu dumd
# the pump's analog nodes: the replica node, vctl, the trim gate and the mirror and cascode gates
lay::quiet vx vctl a vbp vbn vbpc vbnc
lay::ports vdd vss ref fb win en ib_cp ib_op vctl

if {[catch {set bb [lay::build 0]} err]} {
    puts stderr "layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
# a substrate guard ring round the pump and its amplifier (channels 0 to 14: capacitors up to
# the amplifier's bias row), clear of the spines at both edges
lassign $bb bx1 by1 bx2 by2
set sx1 $bx1; set sx2 $bx2
foreach n [array names lay::spx] {
    set sx1 [expr {min($sx1, $lay::spx($n))}]; set sx2 [expr {max($sx2, $lay::spx($n))}]
}
lay::ring 0 14 [expr {$sx1 - 300}] [expr {$sx2 + 300}]
lay::report {upb dn dumu dumd}
puts "bbox_um [lmap v $bb {expr {$v * 0.005}}]"

select top cell
drc catchup
drc check
drc catchup
set ndrc [drc listall count total]
puts "magic_drc_errors $ndrc"
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) first at [lindex $boxes 0]" }
writeall force
gds write $top.gds
quit -noprompt

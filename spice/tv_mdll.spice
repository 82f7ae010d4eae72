* tv_mdll: Tervane top level (not a listed cell; decks .include it after the cells).
* Multiplying DLL: the mux closes tv_line into a ring; once a reference period the divider's
* window makes the mux pass the reference edge in place of the ring's 8th rising edge, and the
* PFD compares the same two edges at the mux's own pins. Sense: vctl up = line faster;
* reference first (ring slow) = UP = vctl up.
*
* Ports: supplies; refin (reference from the pad or the PHY's clock tree); clkout (to the
* serializer); bias_en (bias on; the pump needs it; while it is low the divider is held in
* reset); b0..b3 (band, 15 = fastest); vc_en, tsel0..tsel7, gsel0..gsel7 (the control-voltage
* ladder: on during the search, and in holdover and bypass, where the logic holds vc_en and the
* tap so that the ladder drives vctl with the pump off; the tap as two one-hot selects, each from
* a flop of the logic: tsel the tap within its group, the code's bits 2..0, gsel the group, bits
* 5..3); cp_en (the pump's bias on); inj_en (injection on); align (force request:
* hold the line on the reference until its next rising edge, which restarts ring and divider in
* phase); bypass (active high: the output is the reference through line and buffer; it acts
* through the mux's force flop, which sets on the ring's next falling edge while the reference is
* low and holds the line on the reference, the divider in reset, until the reference's first rise
* after bypass falls, which restarts ring and divider in phase as align's release does; the
* logic changes it on the reference's fall); div, q0..q3
* (divided clock and Johnson state, for the logic's counter); early, late (the lock window's
* flags: a pulse from the window's close to the next window's opening in each reference period
* whose armed edge was early or late, in the ring's domain: the logic counts the pulses and
* reads the counts through synchronisers).
* cp_en turns on the pump's bias only (its references, mirrors and op-amps, about 1.8 us to
* settle from the rails): the pump's switches act only inside a window, and no window opens while
* inj_en is low (tv_div8 arms it from its retimed inj_en), so with cp_en high and inj_en low the
* pump's currents run through its discharge paths and vctl sees no current from it. The logic
* raises cp_en at the start of the search and keeps it through the modes, and enters TRACK
* (inj_en high, vc_en low, on one reference fall) no sooner than CP_SETTLE reference cycles after
* cp_en's rise; it keeps vc_en and inj_en from being on together (the ladder and the pump would
* fight on vctl).
.subckt tv_mdll vdd vss refin clkout bias_en b0 b1 b2 b3 vc_en
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 gsel0 gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7
+ cp_en inj_en align bypass div q0 q1 q2 q3 early late
xref  vdd vss refin ref tv_refbuf
xmux  vdd vss ref fbk win align bypass lin ref_pd fb_pd frcb tv_mux
xline vdd vss lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line
xdiv  vdd vss tap1 tap2 rstd inj_en win div q0 q1 q2 q3 tv_div8
xlw   vdd vss ref fbk taps4 win early late tv_lockwin
xbias vdd vss bias_en ib_cp ib_op tv_bias
xpfdcp vdd vss ref_pd fb_pd win cp_en ib_cp ib_op vctl tv_pfdcp
xcap  vctl vss tv_loopcap
xvci  vdd vss vc_en tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7
+ gsel0 gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7 vctl tv_vcinit
xout  vdd vss fbk clkout tv_outbuf
* The divider's reset (second design review, S2): rstd = frcb AND bias_en, so the divider is held
* in 0000 while the bias is off and released by align's restart as before. NAND2 then inverter;
* rstd drives the divider's five reset inputs (about 6 um of gate, 10 fF with wire): the
* inverter's 0.84/1.68 um gives a rise of about 40 ps, so the release still precedes the first
* counter clock (tap2's rise, about 0.5 T after the reference edge) by far.
XMRN1 rstn frcb xrst vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRN2 xrst bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP1 rstn frcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP2 rstn bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRN3 rstd rstn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP3 rstd rstn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* Wire estimates between blocks (removed once the blocks are drawn; length x about 0.1 fF/um of
* metal 1): the reset from the mux to the divider through the gate (about 40 um). The PFD-to-pump
* wires are drawn inside tv_pfdcp.
Cwrst rstd vss 4f
.ends tv_mdll

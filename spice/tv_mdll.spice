* tv_mdll: Tervane top level (not a listed cell; decks .include it after the cells).
* Multiplying DLL: the mux closes tv_line into a ring; once a reference period the divider's
* window makes the mux pass the reference edge in place of the ring's 8th rising edge, and the
* PFD compares the same two edges at the mux's own pins. Sense: vctl up = line faster;
* reference first (ring slow) = UP = vctl up.
*
* Ports: supplies; refin (reference from the pad or the PHY's clock tree); clkout (to the
* serializer); bias_en (bias on; the pump needs it); b0..b3 (band, 15 = fastest);
* vc_en, t0..t5 (the control-voltage ladder, on during the search only); cp_en (pump on);
* inj_en (injection on); align (force request: hold the line on the reference until its
* next rising edge, which restarts ring and divider in phase); div, q0..q3 (divided clock
* and Johnson state, for the logic's counter).
* Not yet here: bypass, the lock window (early, late): see the pending list.
.subckt tv_mdll vdd vss refin clkout bias_en b0 b1 b2 b3 vc_en t0 t1 t2 t3 t4 t5 cp_en inj_en
+ align div q0 q1 q2 q3
xref  vdd vss refin ref tv_refbuf
xmux  vdd vss ref fbk win align 0 lin ref_pd fb_pd frcb tv_mux
xline vdd vss lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line
xdiv  vdd vss tap1 tap2 frcb inj_en win div q0 q1 q2 q3 tv_div8
xpfd  vdd vss ref_pd fb_pd win upb dn tv_pfd
xbias vdd vss bias_en ib_cp ib_op tv_bias
xpump vdd vss upb dn cp_en ib_cp ib_op vctl tv_pump
xcap  vctl vss tv_loopcap
xvci  vdd vss vc_en t0 t1 t2 t3 t4 t5 vctl tv_vcinit
xout  vdd vss fbk clkout tv_outbuf
* Wire estimates between blocks (removed once the blocks are drawn): PFD to pump, equal
* lengths for UP and DN (about 40 um of metal 1 each).
Cwup upb vss 4f
Cwdn dn vss 4f
.ends tv_mdll

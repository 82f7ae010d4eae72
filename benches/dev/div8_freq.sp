* tv_div8 at one clock frequency (parameter tc = clock period): one divider from state 0101
* (an invalid one), taps as in div8_states.sp; prints q3's period (p1, p2, clocks), high time
* (h, clocks) and the window's period over two (pw, clocks) after 10 clocks.
* Runs with benches/dev/run.sh benches/dev/div8_freq.sp CORNER (edit tc).
.include header.inc
.include netlist.inc
.include ../../../spice/tv_div8.spice
.options method=trap
.param tc=1.5625n
Vdd vdd 0 {vsup}
V2 s2 0 pulse(0 {vsup} {0.5*tc} 80p 80p {tc/2-80p} {tc})
V1 s1 0 pulse(0 {vsup} {0.32*tc} 80p 80p {tc/2-80p} {tc})
Vr rstb 0 {vsup}
Vi inj_en 0 {vsup}
R2_5 s2 a2_5 300
R1_5 s1 a1_5 300
XB1_5 a2_5 0 0 vdd vdd b2_5 sky130_fd_sc_hd__inv_1
XB2_5 b2_5 0 0 vdd vdd t2_5 sky130_fd_sc_hd__inv_2
XB3_5 a1_5 0 0 vdd vdd b1_5 sky130_fd_sc_hd__inv_1
XB4_5 b1_5 0 0 vdd vdd t1_5 sky130_fd_sc_hd__inv_2
Xd5 vdd 0 t1_5 t2_5 rstb inj_en w5 dv5 q0_5 q1_5 q2_5 q3_5 tv_div8
Cw5 w5 0 10f
Cdv5 dv5 0 10f
Cq0_5 q0_5 0 10f
Cq1_5 q1_5 0 10f
Cq2_5 q2_5 0 10f
Cq3_5 q3_5 0 10f
.ic v(q0_5)=0 v(xd5.qb0)={vsup} v(q1_5)={vsup} v(xd5.qb1)=0 v(q2_5)=0 v(xd5.qb2)={vsup} v(q3_5)={vsup} v(xd5.qb3)=0
.csparam vs={vsup}
.csparam tcc={tc}
.tran 2p {37*tc}
.control
run
let vh = vs/2
let ta = 10*tcc
let bad = 0
meas tran r1_5 when v(q3_5)=$&vh rise=1 td=$&ta
meas tran r2_5 when v(q3_5)=$&vh rise=2 td=$&ta
meas tran r3_5 when v(q3_5)=$&vh rise=3 td=$&ta
meas tran f1_5 when v(q3_5)=$&vh fall=1 td=$&r1_5
meas tran w1_5 when v(w5)=$&vh rise=1 td=$&ta
meas tran w2_5 when v(w5)=$&vh rise=2 td=$&ta
meas tran w3_5 when v(w5)=$&vh rise=3 td=$&ta
let p1_5 = (r2_5 - r1_5)/tcc
let p2_5 = (r3_5 - r2_5)/tcc
let h_5 = (f1_5 - r1_5)/tcc
let pw_5 = (w3_5 - w1_5)/tcc
print p1_5 p2_5 h_5 pw_5
.endc
.end

* tv_div8: recovery from all 16 power-up states. Sixteen dividers, one clock: tap2 and
* tap1 from 640 MHz sources (80 ps edges; each divider has its own 300 ohm and two kit
* inverters; as on the line, tap2 rises 0.14 T and tap1 0.25 T after fbk's rise, both high
* for half a period), rstb high (no reset), inj_en high. Each divider starts, by .ic, in one
* of the 16 Johnson states (q0..q3 and the flops' inner qb nodes). After 10 clocks each must be
* in the valid sequence: q3's next three rising edges 8 clocks apart, high for 4 clocks (the
* counter is a shift register, so q2..q0 then follow), and win's next three openings 8 clocks
* apart.
* Runs with benches/dev/run.sh benches/dev/div8_states.sp CORNER.
.include header.inc
.include netlist.inc
.include ../../../spice/tv_div8.spice
.options method=trap
.param tc=1.5625n
Vdd vdd 0 {vsup}
V2 s2 0 pulse(0 {vsup} {0.14*tc} 80p 80p {tc/2-80p} {tc})
V1 s1 0 pulse(0 {vsup} {0.25*tc} 80p 80p {tc/2-80p} {tc})
Vr rstb 0 {vsup}
Vi inj_en 0 {vsup}
R2_0 s2 a2_0 300
R1_0 s1 a1_0 300
XB1_0 a2_0 0 0 vdd vdd b2_0 sky130_fd_sc_hd__inv_1
XB2_0 b2_0 0 0 vdd vdd t2_0 sky130_fd_sc_hd__inv_2
XB3_0 a1_0 0 0 vdd vdd b1_0 sky130_fd_sc_hd__inv_1
XB4_0 b1_0 0 0 vdd vdd t1_0 sky130_fd_sc_hd__inv_2
Xd0 vdd 0 t1_0 t2_0 rstb inj_en w0 dv0 q0_0 q1_0 q2_0 q3_0 tv_div8
Cw0 w0 0 10f
Cdv0 dv0 0 10f
Cq0_0 q0_0 0 10f
Cq1_0 q1_0 0 10f
Cq2_0 q2_0 0 10f
Cq3_0 q3_0 0 10f
.ic v(q0_0)=0 v(xd0.qb0)={vsup} v(q1_0)=0 v(xd0.qb1)={vsup} v(q2_0)=0 v(xd0.qb2)={vsup} v(q3_0)=0 v(xd0.qb3)={vsup}
R2_1 s2 a2_1 300
R1_1 s1 a1_1 300
XB1_1 a2_1 0 0 vdd vdd b2_1 sky130_fd_sc_hd__inv_1
XB2_1 b2_1 0 0 vdd vdd t2_1 sky130_fd_sc_hd__inv_2
XB3_1 a1_1 0 0 vdd vdd b1_1 sky130_fd_sc_hd__inv_1
XB4_1 b1_1 0 0 vdd vdd t1_1 sky130_fd_sc_hd__inv_2
Xd1 vdd 0 t1_1 t2_1 rstb inj_en w1 dv1 q0_1 q1_1 q2_1 q3_1 tv_div8
Cw1 w1 0 10f
Cdv1 dv1 0 10f
Cq0_1 q0_1 0 10f
Cq1_1 q1_1 0 10f
Cq2_1 q2_1 0 10f
Cq3_1 q3_1 0 10f
.ic v(q0_1)=0 v(xd1.qb0)={vsup} v(q1_1)=0 v(xd1.qb1)={vsup} v(q2_1)=0 v(xd1.qb2)={vsup} v(q3_1)={vsup} v(xd1.qb3)=0
R2_2 s2 a2_2 300
R1_2 s1 a1_2 300
XB1_2 a2_2 0 0 vdd vdd b2_2 sky130_fd_sc_hd__inv_1
XB2_2 b2_2 0 0 vdd vdd t2_2 sky130_fd_sc_hd__inv_2
XB3_2 a1_2 0 0 vdd vdd b1_2 sky130_fd_sc_hd__inv_1
XB4_2 b1_2 0 0 vdd vdd t1_2 sky130_fd_sc_hd__inv_2
Xd2 vdd 0 t1_2 t2_2 rstb inj_en w2 dv2 q0_2 q1_2 q2_2 q3_2 tv_div8
Cw2 w2 0 10f
Cdv2 dv2 0 10f
Cq0_2 q0_2 0 10f
Cq1_2 q1_2 0 10f
Cq2_2 q2_2 0 10f
Cq3_2 q3_2 0 10f
.ic v(q0_2)=0 v(xd2.qb0)={vsup} v(q1_2)=0 v(xd2.qb1)={vsup} v(q2_2)={vsup} v(xd2.qb2)=0 v(q3_2)=0 v(xd2.qb3)={vsup}
R2_3 s2 a2_3 300
R1_3 s1 a1_3 300
XB1_3 a2_3 0 0 vdd vdd b2_3 sky130_fd_sc_hd__inv_1
XB2_3 b2_3 0 0 vdd vdd t2_3 sky130_fd_sc_hd__inv_2
XB3_3 a1_3 0 0 vdd vdd b1_3 sky130_fd_sc_hd__inv_1
XB4_3 b1_3 0 0 vdd vdd t1_3 sky130_fd_sc_hd__inv_2
Xd3 vdd 0 t1_3 t2_3 rstb inj_en w3 dv3 q0_3 q1_3 q2_3 q3_3 tv_div8
Cw3 w3 0 10f
Cdv3 dv3 0 10f
Cq0_3 q0_3 0 10f
Cq1_3 q1_3 0 10f
Cq2_3 q2_3 0 10f
Cq3_3 q3_3 0 10f
.ic v(q0_3)=0 v(xd3.qb0)={vsup} v(q1_3)=0 v(xd3.qb1)={vsup} v(q2_3)={vsup} v(xd3.qb2)=0 v(q3_3)={vsup} v(xd3.qb3)=0
R2_4 s2 a2_4 300
R1_4 s1 a1_4 300
XB1_4 a2_4 0 0 vdd vdd b2_4 sky130_fd_sc_hd__inv_1
XB2_4 b2_4 0 0 vdd vdd t2_4 sky130_fd_sc_hd__inv_2
XB3_4 a1_4 0 0 vdd vdd b1_4 sky130_fd_sc_hd__inv_1
XB4_4 b1_4 0 0 vdd vdd t1_4 sky130_fd_sc_hd__inv_2
Xd4 vdd 0 t1_4 t2_4 rstb inj_en w4 dv4 q0_4 q1_4 q2_4 q3_4 tv_div8
Cw4 w4 0 10f
Cdv4 dv4 0 10f
Cq0_4 q0_4 0 10f
Cq1_4 q1_4 0 10f
Cq2_4 q2_4 0 10f
Cq3_4 q3_4 0 10f
.ic v(q0_4)=0 v(xd4.qb0)={vsup} v(q1_4)={vsup} v(xd4.qb1)=0 v(q2_4)=0 v(xd4.qb2)={vsup} v(q3_4)=0 v(xd4.qb3)={vsup}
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
R2_6 s2 a2_6 300
R1_6 s1 a1_6 300
XB1_6 a2_6 0 0 vdd vdd b2_6 sky130_fd_sc_hd__inv_1
XB2_6 b2_6 0 0 vdd vdd t2_6 sky130_fd_sc_hd__inv_2
XB3_6 a1_6 0 0 vdd vdd b1_6 sky130_fd_sc_hd__inv_1
XB4_6 b1_6 0 0 vdd vdd t1_6 sky130_fd_sc_hd__inv_2
Xd6 vdd 0 t1_6 t2_6 rstb inj_en w6 dv6 q0_6 q1_6 q2_6 q3_6 tv_div8
Cw6 w6 0 10f
Cdv6 dv6 0 10f
Cq0_6 q0_6 0 10f
Cq1_6 q1_6 0 10f
Cq2_6 q2_6 0 10f
Cq3_6 q3_6 0 10f
.ic v(q0_6)=0 v(xd6.qb0)={vsup} v(q1_6)={vsup} v(xd6.qb1)=0 v(q2_6)={vsup} v(xd6.qb2)=0 v(q3_6)=0 v(xd6.qb3)={vsup}
R2_7 s2 a2_7 300
R1_7 s1 a1_7 300
XB1_7 a2_7 0 0 vdd vdd b2_7 sky130_fd_sc_hd__inv_1
XB2_7 b2_7 0 0 vdd vdd t2_7 sky130_fd_sc_hd__inv_2
XB3_7 a1_7 0 0 vdd vdd b1_7 sky130_fd_sc_hd__inv_1
XB4_7 b1_7 0 0 vdd vdd t1_7 sky130_fd_sc_hd__inv_2
Xd7 vdd 0 t1_7 t2_7 rstb inj_en w7 dv7 q0_7 q1_7 q2_7 q3_7 tv_div8
Cw7 w7 0 10f
Cdv7 dv7 0 10f
Cq0_7 q0_7 0 10f
Cq1_7 q1_7 0 10f
Cq2_7 q2_7 0 10f
Cq3_7 q3_7 0 10f
.ic v(q0_7)=0 v(xd7.qb0)={vsup} v(q1_7)={vsup} v(xd7.qb1)=0 v(q2_7)={vsup} v(xd7.qb2)=0 v(q3_7)={vsup} v(xd7.qb3)=0
R2_8 s2 a2_8 300
R1_8 s1 a1_8 300
XB1_8 a2_8 0 0 vdd vdd b2_8 sky130_fd_sc_hd__inv_1
XB2_8 b2_8 0 0 vdd vdd t2_8 sky130_fd_sc_hd__inv_2
XB3_8 a1_8 0 0 vdd vdd b1_8 sky130_fd_sc_hd__inv_1
XB4_8 b1_8 0 0 vdd vdd t1_8 sky130_fd_sc_hd__inv_2
Xd8 vdd 0 t1_8 t2_8 rstb inj_en w8 dv8 q0_8 q1_8 q2_8 q3_8 tv_div8
Cw8 w8 0 10f
Cdv8 dv8 0 10f
Cq0_8 q0_8 0 10f
Cq1_8 q1_8 0 10f
Cq2_8 q2_8 0 10f
Cq3_8 q3_8 0 10f
.ic v(q0_8)={vsup} v(xd8.qb0)=0 v(q1_8)=0 v(xd8.qb1)={vsup} v(q2_8)=0 v(xd8.qb2)={vsup} v(q3_8)=0 v(xd8.qb3)={vsup}
R2_9 s2 a2_9 300
R1_9 s1 a1_9 300
XB1_9 a2_9 0 0 vdd vdd b2_9 sky130_fd_sc_hd__inv_1
XB2_9 b2_9 0 0 vdd vdd t2_9 sky130_fd_sc_hd__inv_2
XB3_9 a1_9 0 0 vdd vdd b1_9 sky130_fd_sc_hd__inv_1
XB4_9 b1_9 0 0 vdd vdd t1_9 sky130_fd_sc_hd__inv_2
Xd9 vdd 0 t1_9 t2_9 rstb inj_en w9 dv9 q0_9 q1_9 q2_9 q3_9 tv_div8
Cw9 w9 0 10f
Cdv9 dv9 0 10f
Cq0_9 q0_9 0 10f
Cq1_9 q1_9 0 10f
Cq2_9 q2_9 0 10f
Cq3_9 q3_9 0 10f
.ic v(q0_9)={vsup} v(xd9.qb0)=0 v(q1_9)=0 v(xd9.qb1)={vsup} v(q2_9)=0 v(xd9.qb2)={vsup} v(q3_9)={vsup} v(xd9.qb3)=0
R2_10 s2 a2_10 300
R1_10 s1 a1_10 300
XB1_10 a2_10 0 0 vdd vdd b2_10 sky130_fd_sc_hd__inv_1
XB2_10 b2_10 0 0 vdd vdd t2_10 sky130_fd_sc_hd__inv_2
XB3_10 a1_10 0 0 vdd vdd b1_10 sky130_fd_sc_hd__inv_1
XB4_10 b1_10 0 0 vdd vdd t1_10 sky130_fd_sc_hd__inv_2
Xd10 vdd 0 t1_10 t2_10 rstb inj_en w10 dv10 q0_10 q1_10 q2_10 q3_10 tv_div8
Cw10 w10 0 10f
Cdv10 dv10 0 10f
Cq0_10 q0_10 0 10f
Cq1_10 q1_10 0 10f
Cq2_10 q2_10 0 10f
Cq3_10 q3_10 0 10f
.ic v(q0_10)={vsup} v(xd10.qb0)=0 v(q1_10)=0 v(xd10.qb1)={vsup} v(q2_10)={vsup} v(xd10.qb2)=0 v(q3_10)=0 v(xd10.qb3)={vsup}
R2_11 s2 a2_11 300
R1_11 s1 a1_11 300
XB1_11 a2_11 0 0 vdd vdd b2_11 sky130_fd_sc_hd__inv_1
XB2_11 b2_11 0 0 vdd vdd t2_11 sky130_fd_sc_hd__inv_2
XB3_11 a1_11 0 0 vdd vdd b1_11 sky130_fd_sc_hd__inv_1
XB4_11 b1_11 0 0 vdd vdd t1_11 sky130_fd_sc_hd__inv_2
Xd11 vdd 0 t1_11 t2_11 rstb inj_en w11 dv11 q0_11 q1_11 q2_11 q3_11 tv_div8
Cw11 w11 0 10f
Cdv11 dv11 0 10f
Cq0_11 q0_11 0 10f
Cq1_11 q1_11 0 10f
Cq2_11 q2_11 0 10f
Cq3_11 q3_11 0 10f
.ic v(q0_11)={vsup} v(xd11.qb0)=0 v(q1_11)=0 v(xd11.qb1)={vsup} v(q2_11)={vsup} v(xd11.qb2)=0 v(q3_11)={vsup} v(xd11.qb3)=0
R2_12 s2 a2_12 300
R1_12 s1 a1_12 300
XB1_12 a2_12 0 0 vdd vdd b2_12 sky130_fd_sc_hd__inv_1
XB2_12 b2_12 0 0 vdd vdd t2_12 sky130_fd_sc_hd__inv_2
XB3_12 a1_12 0 0 vdd vdd b1_12 sky130_fd_sc_hd__inv_1
XB4_12 b1_12 0 0 vdd vdd t1_12 sky130_fd_sc_hd__inv_2
Xd12 vdd 0 t1_12 t2_12 rstb inj_en w12 dv12 q0_12 q1_12 q2_12 q3_12 tv_div8
Cw12 w12 0 10f
Cdv12 dv12 0 10f
Cq0_12 q0_12 0 10f
Cq1_12 q1_12 0 10f
Cq2_12 q2_12 0 10f
Cq3_12 q3_12 0 10f
.ic v(q0_12)={vsup} v(xd12.qb0)=0 v(q1_12)={vsup} v(xd12.qb1)=0 v(q2_12)=0 v(xd12.qb2)={vsup} v(q3_12)=0 v(xd12.qb3)={vsup}
R2_13 s2 a2_13 300
R1_13 s1 a1_13 300
XB1_13 a2_13 0 0 vdd vdd b2_13 sky130_fd_sc_hd__inv_1
XB2_13 b2_13 0 0 vdd vdd t2_13 sky130_fd_sc_hd__inv_2
XB3_13 a1_13 0 0 vdd vdd b1_13 sky130_fd_sc_hd__inv_1
XB4_13 b1_13 0 0 vdd vdd t1_13 sky130_fd_sc_hd__inv_2
Xd13 vdd 0 t1_13 t2_13 rstb inj_en w13 dv13 q0_13 q1_13 q2_13 q3_13 tv_div8
Cw13 w13 0 10f
Cdv13 dv13 0 10f
Cq0_13 q0_13 0 10f
Cq1_13 q1_13 0 10f
Cq2_13 q2_13 0 10f
Cq3_13 q3_13 0 10f
.ic v(q0_13)={vsup} v(xd13.qb0)=0 v(q1_13)={vsup} v(xd13.qb1)=0 v(q2_13)=0 v(xd13.qb2)={vsup} v(q3_13)={vsup} v(xd13.qb3)=0
R2_14 s2 a2_14 300
R1_14 s1 a1_14 300
XB1_14 a2_14 0 0 vdd vdd b2_14 sky130_fd_sc_hd__inv_1
XB2_14 b2_14 0 0 vdd vdd t2_14 sky130_fd_sc_hd__inv_2
XB3_14 a1_14 0 0 vdd vdd b1_14 sky130_fd_sc_hd__inv_1
XB4_14 b1_14 0 0 vdd vdd t1_14 sky130_fd_sc_hd__inv_2
Xd14 vdd 0 t1_14 t2_14 rstb inj_en w14 dv14 q0_14 q1_14 q2_14 q3_14 tv_div8
Cw14 w14 0 10f
Cdv14 dv14 0 10f
Cq0_14 q0_14 0 10f
Cq1_14 q1_14 0 10f
Cq2_14 q2_14 0 10f
Cq3_14 q3_14 0 10f
.ic v(q0_14)={vsup} v(xd14.qb0)=0 v(q1_14)={vsup} v(xd14.qb1)=0 v(q2_14)={vsup} v(xd14.qb2)=0 v(q3_14)=0 v(xd14.qb3)={vsup}
R2_15 s2 a2_15 300
R1_15 s1 a1_15 300
XB1_15 a2_15 0 0 vdd vdd b2_15 sky130_fd_sc_hd__inv_1
XB2_15 b2_15 0 0 vdd vdd t2_15 sky130_fd_sc_hd__inv_2
XB3_15 a1_15 0 0 vdd vdd b1_15 sky130_fd_sc_hd__inv_1
XB4_15 b1_15 0 0 vdd vdd t1_15 sky130_fd_sc_hd__inv_2
Xd15 vdd 0 t1_15 t2_15 rstb inj_en w15 dv15 q0_15 q1_15 q2_15 q3_15 tv_div8
Cw15 w15 0 10f
Cdv15 dv15 0 10f
Cq0_15 q0_15 0 10f
Cq1_15 q1_15 0 10f
Cq2_15 q2_15 0 10f
Cq3_15 q3_15 0 10f
.ic v(q0_15)={vsup} v(xd15.qb0)=0 v(q1_15)={vsup} v(xd15.qb1)=0 v(q2_15)={vsup} v(xd15.qb2)=0 v(q3_15)={vsup} v(xd15.qb3)=0
.csparam vs={vsup}
.csparam tcc={tc}
.tran 2p {37*tc}
.control
run
let vh = vs/2
let ta = 10*tcc
let bad = 0
meas tran r1_0 when v(q3_0)=$&vh rise=1 td=$&ta
meas tran r2_0 when v(q3_0)=$&vh rise=2 td=$&ta
meas tran r3_0 when v(q3_0)=$&vh rise=3 td=$&ta
meas tran f1_0 when v(q3_0)=$&vh fall=1 td=$&r1_0
meas tran w1_0 when v(w0)=$&vh rise=1 td=$&ta
meas tran w2_0 when v(w0)=$&vh rise=2 td=$&ta
meas tran w3_0 when v(w0)=$&vh rise=3 td=$&ta
let p1_0 = (r2_0 - r1_0)/tcc
let p2_0 = (r3_0 - r2_0)/tcc
let h_0 = (f1_0 - r1_0)/tcc
let pw_0 = (w3_0 - w1_0)/tcc
if (abs(p1_0 - 8) > 0.05) | (abs(p2_0 - 8) > 0.05) | (abs(h_0 - 4) > 0.05) | (abs(pw_0 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_1 when v(q3_1)=$&vh rise=1 td=$&ta
meas tran r2_1 when v(q3_1)=$&vh rise=2 td=$&ta
meas tran r3_1 when v(q3_1)=$&vh rise=3 td=$&ta
meas tran f1_1 when v(q3_1)=$&vh fall=1 td=$&r1_1
meas tran w1_1 when v(w1)=$&vh rise=1 td=$&ta
meas tran w2_1 when v(w1)=$&vh rise=2 td=$&ta
meas tran w3_1 when v(w1)=$&vh rise=3 td=$&ta
let p1_1 = (r2_1 - r1_1)/tcc
let p2_1 = (r3_1 - r2_1)/tcc
let h_1 = (f1_1 - r1_1)/tcc
let pw_1 = (w3_1 - w1_1)/tcc
if (abs(p1_1 - 8) > 0.05) | (abs(p2_1 - 8) > 0.05) | (abs(h_1 - 4) > 0.05) | (abs(pw_1 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_2 when v(q3_2)=$&vh rise=1 td=$&ta
meas tran r2_2 when v(q3_2)=$&vh rise=2 td=$&ta
meas tran r3_2 when v(q3_2)=$&vh rise=3 td=$&ta
meas tran f1_2 when v(q3_2)=$&vh fall=1 td=$&r1_2
meas tran w1_2 when v(w2)=$&vh rise=1 td=$&ta
meas tran w2_2 when v(w2)=$&vh rise=2 td=$&ta
meas tran w3_2 when v(w2)=$&vh rise=3 td=$&ta
let p1_2 = (r2_2 - r1_2)/tcc
let p2_2 = (r3_2 - r2_2)/tcc
let h_2 = (f1_2 - r1_2)/tcc
let pw_2 = (w3_2 - w1_2)/tcc
if (abs(p1_2 - 8) > 0.05) | (abs(p2_2 - 8) > 0.05) | (abs(h_2 - 4) > 0.05) | (abs(pw_2 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_3 when v(q3_3)=$&vh rise=1 td=$&ta
meas tran r2_3 when v(q3_3)=$&vh rise=2 td=$&ta
meas tran r3_3 when v(q3_3)=$&vh rise=3 td=$&ta
meas tran f1_3 when v(q3_3)=$&vh fall=1 td=$&r1_3
meas tran w1_3 when v(w3)=$&vh rise=1 td=$&ta
meas tran w2_3 when v(w3)=$&vh rise=2 td=$&ta
meas tran w3_3 when v(w3)=$&vh rise=3 td=$&ta
let p1_3 = (r2_3 - r1_3)/tcc
let p2_3 = (r3_3 - r2_3)/tcc
let h_3 = (f1_3 - r1_3)/tcc
let pw_3 = (w3_3 - w1_3)/tcc
if (abs(p1_3 - 8) > 0.05) | (abs(p2_3 - 8) > 0.05) | (abs(h_3 - 4) > 0.05) | (abs(pw_3 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_4 when v(q3_4)=$&vh rise=1 td=$&ta
meas tran r2_4 when v(q3_4)=$&vh rise=2 td=$&ta
meas tran r3_4 when v(q3_4)=$&vh rise=3 td=$&ta
meas tran f1_4 when v(q3_4)=$&vh fall=1 td=$&r1_4
meas tran w1_4 when v(w4)=$&vh rise=1 td=$&ta
meas tran w2_4 when v(w4)=$&vh rise=2 td=$&ta
meas tran w3_4 when v(w4)=$&vh rise=3 td=$&ta
let p1_4 = (r2_4 - r1_4)/tcc
let p2_4 = (r3_4 - r2_4)/tcc
let h_4 = (f1_4 - r1_4)/tcc
let pw_4 = (w3_4 - w1_4)/tcc
if (abs(p1_4 - 8) > 0.05) | (abs(p2_4 - 8) > 0.05) | (abs(h_4 - 4) > 0.05) | (abs(pw_4 - 16) > 0.05)
  let bad = bad + 1
end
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
if (abs(p1_5 - 8) > 0.05) | (abs(p2_5 - 8) > 0.05) | (abs(h_5 - 4) > 0.05) | (abs(pw_5 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_6 when v(q3_6)=$&vh rise=1 td=$&ta
meas tran r2_6 when v(q3_6)=$&vh rise=2 td=$&ta
meas tran r3_6 when v(q3_6)=$&vh rise=3 td=$&ta
meas tran f1_6 when v(q3_6)=$&vh fall=1 td=$&r1_6
meas tran w1_6 when v(w6)=$&vh rise=1 td=$&ta
meas tran w2_6 when v(w6)=$&vh rise=2 td=$&ta
meas tran w3_6 when v(w6)=$&vh rise=3 td=$&ta
let p1_6 = (r2_6 - r1_6)/tcc
let p2_6 = (r3_6 - r2_6)/tcc
let h_6 = (f1_6 - r1_6)/tcc
let pw_6 = (w3_6 - w1_6)/tcc
if (abs(p1_6 - 8) > 0.05) | (abs(p2_6 - 8) > 0.05) | (abs(h_6 - 4) > 0.05) | (abs(pw_6 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_7 when v(q3_7)=$&vh rise=1 td=$&ta
meas tran r2_7 when v(q3_7)=$&vh rise=2 td=$&ta
meas tran r3_7 when v(q3_7)=$&vh rise=3 td=$&ta
meas tran f1_7 when v(q3_7)=$&vh fall=1 td=$&r1_7
meas tran w1_7 when v(w7)=$&vh rise=1 td=$&ta
meas tran w2_7 when v(w7)=$&vh rise=2 td=$&ta
meas tran w3_7 when v(w7)=$&vh rise=3 td=$&ta
let p1_7 = (r2_7 - r1_7)/tcc
let p2_7 = (r3_7 - r2_7)/tcc
let h_7 = (f1_7 - r1_7)/tcc
let pw_7 = (w3_7 - w1_7)/tcc
if (abs(p1_7 - 8) > 0.05) | (abs(p2_7 - 8) > 0.05) | (abs(h_7 - 4) > 0.05) | (abs(pw_7 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_8 when v(q3_8)=$&vh rise=1 td=$&ta
meas tran r2_8 when v(q3_8)=$&vh rise=2 td=$&ta
meas tran r3_8 when v(q3_8)=$&vh rise=3 td=$&ta
meas tran f1_8 when v(q3_8)=$&vh fall=1 td=$&r1_8
meas tran w1_8 when v(w8)=$&vh rise=1 td=$&ta
meas tran w2_8 when v(w8)=$&vh rise=2 td=$&ta
meas tran w3_8 when v(w8)=$&vh rise=3 td=$&ta
let p1_8 = (r2_8 - r1_8)/tcc
let p2_8 = (r3_8 - r2_8)/tcc
let h_8 = (f1_8 - r1_8)/tcc
let pw_8 = (w3_8 - w1_8)/tcc
if (abs(p1_8 - 8) > 0.05) | (abs(p2_8 - 8) > 0.05) | (abs(h_8 - 4) > 0.05) | (abs(pw_8 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_9 when v(q3_9)=$&vh rise=1 td=$&ta
meas tran r2_9 when v(q3_9)=$&vh rise=2 td=$&ta
meas tran r3_9 when v(q3_9)=$&vh rise=3 td=$&ta
meas tran f1_9 when v(q3_9)=$&vh fall=1 td=$&r1_9
meas tran w1_9 when v(w9)=$&vh rise=1 td=$&ta
meas tran w2_9 when v(w9)=$&vh rise=2 td=$&ta
meas tran w3_9 when v(w9)=$&vh rise=3 td=$&ta
let p1_9 = (r2_9 - r1_9)/tcc
let p2_9 = (r3_9 - r2_9)/tcc
let h_9 = (f1_9 - r1_9)/tcc
let pw_9 = (w3_9 - w1_9)/tcc
if (abs(p1_9 - 8) > 0.05) | (abs(p2_9 - 8) > 0.05) | (abs(h_9 - 4) > 0.05) | (abs(pw_9 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_10 when v(q3_10)=$&vh rise=1 td=$&ta
meas tran r2_10 when v(q3_10)=$&vh rise=2 td=$&ta
meas tran r3_10 when v(q3_10)=$&vh rise=3 td=$&ta
meas tran f1_10 when v(q3_10)=$&vh fall=1 td=$&r1_10
meas tran w1_10 when v(w10)=$&vh rise=1 td=$&ta
meas tran w2_10 when v(w10)=$&vh rise=2 td=$&ta
meas tran w3_10 when v(w10)=$&vh rise=3 td=$&ta
let p1_10 = (r2_10 - r1_10)/tcc
let p2_10 = (r3_10 - r2_10)/tcc
let h_10 = (f1_10 - r1_10)/tcc
let pw_10 = (w3_10 - w1_10)/tcc
if (abs(p1_10 - 8) > 0.05) | (abs(p2_10 - 8) > 0.05) | (abs(h_10 - 4) > 0.05) | (abs(pw_10 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_11 when v(q3_11)=$&vh rise=1 td=$&ta
meas tran r2_11 when v(q3_11)=$&vh rise=2 td=$&ta
meas tran r3_11 when v(q3_11)=$&vh rise=3 td=$&ta
meas tran f1_11 when v(q3_11)=$&vh fall=1 td=$&r1_11
meas tran w1_11 when v(w11)=$&vh rise=1 td=$&ta
meas tran w2_11 when v(w11)=$&vh rise=2 td=$&ta
meas tran w3_11 when v(w11)=$&vh rise=3 td=$&ta
let p1_11 = (r2_11 - r1_11)/tcc
let p2_11 = (r3_11 - r2_11)/tcc
let h_11 = (f1_11 - r1_11)/tcc
let pw_11 = (w3_11 - w1_11)/tcc
if (abs(p1_11 - 8) > 0.05) | (abs(p2_11 - 8) > 0.05) | (abs(h_11 - 4) > 0.05) | (abs(pw_11 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_12 when v(q3_12)=$&vh rise=1 td=$&ta
meas tran r2_12 when v(q3_12)=$&vh rise=2 td=$&ta
meas tran r3_12 when v(q3_12)=$&vh rise=3 td=$&ta
meas tran f1_12 when v(q3_12)=$&vh fall=1 td=$&r1_12
meas tran w1_12 when v(w12)=$&vh rise=1 td=$&ta
meas tran w2_12 when v(w12)=$&vh rise=2 td=$&ta
meas tran w3_12 when v(w12)=$&vh rise=3 td=$&ta
let p1_12 = (r2_12 - r1_12)/tcc
let p2_12 = (r3_12 - r2_12)/tcc
let h_12 = (f1_12 - r1_12)/tcc
let pw_12 = (w3_12 - w1_12)/tcc
if (abs(p1_12 - 8) > 0.05) | (abs(p2_12 - 8) > 0.05) | (abs(h_12 - 4) > 0.05) | (abs(pw_12 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_13 when v(q3_13)=$&vh rise=1 td=$&ta
meas tran r2_13 when v(q3_13)=$&vh rise=2 td=$&ta
meas tran r3_13 when v(q3_13)=$&vh rise=3 td=$&ta
meas tran f1_13 when v(q3_13)=$&vh fall=1 td=$&r1_13
meas tran w1_13 when v(w13)=$&vh rise=1 td=$&ta
meas tran w2_13 when v(w13)=$&vh rise=2 td=$&ta
meas tran w3_13 when v(w13)=$&vh rise=3 td=$&ta
let p1_13 = (r2_13 - r1_13)/tcc
let p2_13 = (r3_13 - r2_13)/tcc
let h_13 = (f1_13 - r1_13)/tcc
let pw_13 = (w3_13 - w1_13)/tcc
if (abs(p1_13 - 8) > 0.05) | (abs(p2_13 - 8) > 0.05) | (abs(h_13 - 4) > 0.05) | (abs(pw_13 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_14 when v(q3_14)=$&vh rise=1 td=$&ta
meas tran r2_14 when v(q3_14)=$&vh rise=2 td=$&ta
meas tran r3_14 when v(q3_14)=$&vh rise=3 td=$&ta
meas tran f1_14 when v(q3_14)=$&vh fall=1 td=$&r1_14
meas tran w1_14 when v(w14)=$&vh rise=1 td=$&ta
meas tran w2_14 when v(w14)=$&vh rise=2 td=$&ta
meas tran w3_14 when v(w14)=$&vh rise=3 td=$&ta
let p1_14 = (r2_14 - r1_14)/tcc
let p2_14 = (r3_14 - r2_14)/tcc
let h_14 = (f1_14 - r1_14)/tcc
let pw_14 = (w3_14 - w1_14)/tcc
if (abs(p1_14 - 8) > 0.05) | (abs(p2_14 - 8) > 0.05) | (abs(h_14 - 4) > 0.05) | (abs(pw_14 - 16) > 0.05)
  let bad = bad + 1
end
meas tran r1_15 when v(q3_15)=$&vh rise=1 td=$&ta
meas tran r2_15 when v(q3_15)=$&vh rise=2 td=$&ta
meas tran r3_15 when v(q3_15)=$&vh rise=3 td=$&ta
meas tran f1_15 when v(q3_15)=$&vh fall=1 td=$&r1_15
meas tran w1_15 when v(w15)=$&vh rise=1 td=$&ta
meas tran w2_15 when v(w15)=$&vh rise=2 td=$&ta
meas tran w3_15 when v(w15)=$&vh rise=3 td=$&ta
let p1_15 = (r2_15 - r1_15)/tcc
let p2_15 = (r3_15 - r2_15)/tcc
let h_15 = (f1_15 - r1_15)/tcc
let pw_15 = (w3_15 - w1_15)/tcc
if (abs(p1_15 - 8) > 0.05) | (abs(p2_15 - 8) > 0.05) | (abs(h_15 - 4) > 0.05) | (abs(pw_15 - 16) > 0.05)
  let bad = bad + 1
end
print p1_0 p2_0 h_0 pw_0 p1_1 p2_1 h_1 pw_1 p1_2 p2_2 h_2 pw_2 p1_3 p2_3 h_3 pw_3 p1_4 p2_4 h_4 pw_4 p1_5 p2_5 h_5 pw_5 p1_6 p2_6 h_6 pw_6 p1_7 p2_7 h_7 pw_7 p1_8 p2_8 h_8 pw_8 p1_9 p2_9 h_9 pw_9 p1_10 p2_10 h_10 pw_10 p1_11 p2_11 h_11 pw_11 p1_12 p2_12 h_12 pw_12 p1_13 p2_13 h_13 pw_13 p1_14 p2_14 h_14 pw_14 p1_15 p2_15 h_15 pw_15
let states_failing = bad
print states_failing
.endc
.end

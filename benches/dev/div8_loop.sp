* tv_div8 on the real ring: tv_refbuf -> tv_mux -> tv_line closed, tv_div8 on the line's taps,
* tv_pfd on the mux's PFD gates, tv_outbuf on fbk with 60 fF. The force flop (xmux.frc) is
* preset by .ic, so the line sits on the reference (low); the reference's rising edge at t0
* clears it, frcb releases the divider and the ring restarts. vctl (a bench source) is first
* set by bisection, with inj_en low, so the free ring's period is 1/(8 fref) over the first
* 8 cycles; then inj_en high, and the window's edges are measured against fbk's 8th and 16th
* rising edges after the restart, in fractions of T (mean fbk period of the 8 cycles before).
* Parameters: fref (reference), bnd (band code 0..15), vfix (> 0: vctl given, no bisection).
.include header.inc
.include netlist.inc
.include ../../../spice/tv_line.spice
.include ../../../spice/tv_mux.spice
.include ../../../spice/tv_pfd.spice
.include ../../../spice/tv_div8.spice
.options method=trap
.param fref=80e6 bnd=11 vfix=0.923
.param tref={1/fref}
.param t0=1n
Vdd vdd 0 {vsup}
Vdiv vddiv 0 {vsup}
* reference through 300 ohm with 80 ps edges into the reference buffer; first rise at t0
Vref sref 0 pulse(0 {vsup} {t0-40p} 80p 80p {tref/2-80p} {tref})
Rref sref refin 300
Xrb vdd 0 refin ref tv_refbuf
Vvctl vctl 0 0.9
Vb0 b0 0 {vsup*(floor(bnd/1)-2*floor(bnd/2))}
Vb1 b1 0 {vsup*(floor(bnd/2)-2*floor(bnd/4))}
Vb2 b2 0 {vsup*(floor(bnd/4)-2*floor(bnd/8))}
Vb3 b3 0 {vsup*(floor(bnd/8)-2*floor(bnd/16))}
Vinj sinj 0 0
Rinj sinj inj_en 300
Xmux vdd 0 ref fbk win 0 0 lin ref_pd fb_pd frcb tv_mux
Xline vdd 0 lin fbk tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3 tv_line
Xdiv vddiv 0 tap1 tap2 frcb inj_en win div q0 q1 q2 q3 tv_div8
Xpfd vdd 0 ref_pd fb_pd win upb dn tv_pfd
Xob vdd 0 fbk clkout tv_outbuf
Cout clkout 0 60f
* wire estimates between blocks: taps, window (to the mux and the PFD), state outputs
Cwt1 tap1 0 3f
Cwt2 tap2 0 3f
Cwwin win 0 5f
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cdv div 0 10f
* pump switch gates
XLP lp upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN ln dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rlp lp 0 10k
Rln ln vdd 10k
Cwup upb 0 4f
Cwdn dn 0 4f
.ic v(xmux.frc)={vsup} v(xmux.sa)=0 v(xmux.m)=0 v(xmux.ma)={vsup}
.csparam vs={vsup}
.csparam t0c={t0}
.csparam tr={tref}
.csparam vfixc={vfix}
.control
let vh = vs/2
let tgt = tr/8
* ---- bisection of vctl, injection off, periods 1..8 after the restart (room for a ring
* down to 0.65 of the target) ----
set lo = 0.4
set hi = 1.3
set nbis = 11
if vfixc > 0
  set lo = "$&vfixc"
  set hi = "$&vfixc"
  set nbis = 0
end
* stop times in whole ns (ngspice can end with 'timestep too small' at an odd stop time)
let tstop1 = 1e-9*ceil(1e9*(t0c + 14*tgt))
set tstop1 = "$&tstop1"
repeat $nbis
  let mid = ($lo + $hi)/2
  alter vvctl dc = $&mid
  tran 2p $tstop1
  meas tran b_f1 when v(fbk)=$&const.vh rise=1 td=$&const.t0c
  meas tran b_f8 when v(fbk)=$&const.vh rise=8 td=$&const.t0c
  let per = (b_f8 - b_f1)/7
  if per > const.tgt
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
end
let vset = ($lo + $hi)/2
set vset = "$&vset"
alter vvctl dc = $vset
* ---- free ring at the chosen vctl ----
tran 2p $tstop1
meas tran f_f1 when v(fbk)=$&const.vh rise=1 td=$&const.t0c
meas tran f_f8 when v(fbk)=$&const.vh rise=8 td=$&const.t0c
meas tran f_r1 when v(ref)=$&const.vh rise=1 td=$&const.t0c
let tfree = (f_f8 - f_f1)/7
* the first period after the restart (reference edge to fbk's first rise) less the steady one
let first_extra_ps = (f_f1 - f_r1 - tfree)*1e12
set firstx = "$&first_extra_ps"
let ffree_mhz = 1e-6/tfree
set ffree = "$&ffree_mhz"
* ---- injection on: windows around the 8th and 16th rising edges ----
alter vinj dc = $&const.vs
let tstop2 = 1e-9*ceil(1e9*(const.t0c + 2.4*const.tr))
set tstop2 = "$&tstop2"
tran 2p $tstop2
meas tran fb1 when v(fbk)=$&const.vh rise=1 td=$&const.t0c
meas tran fb8 when v(fbk)=$&const.vh rise=8 td=$&const.t0c
meas tran fb9 when v(fbk)=$&const.vh rise=9 td=$&const.t0c
meas tran fb16 when v(fbk)=$&const.vh rise=16 td=$&const.t0c
meas tran wr1 when v(win)=$&const.vh rise=1 td=$&const.t0c
meas tran wf1 when v(win)=$&const.vh fall=1 td=$&const.t0c
meas tran wr2 when v(win)=$&const.vh rise=2 td=$&const.t0c
meas tran wf2 when v(win)=$&const.vh fall=2 td=$&const.t0c
meas tran rr1 when v(ref)=$&const.vh rise=1 td=$&const.t0c
meas tran rr2 when v(ref)=$&const.vh rise=2 td=$&const.t0c
meas tran rr3 when v(ref)=$&const.vh rise=3 td=$&const.t0c
meas tran rs1 when v(frcb)=$&const.vh rise=1
meas tran t2r1 when v(tap2)=$&const.vh rise=1 td=$&const.t0c
meas tran dvr when v(div)=$&const.vh rise=1 td=$&const.t0c
meas tran dvf when v(div)=$&const.vh fall=1 td=$&const.t0c
meas tran dvr2 when v(div)=$&const.vh rise=2 td=$&const.t0c
meas tran idiv avg i(Vdiv) from=$&const.t0c to=$tstop2
let t8 = (fb8 - fb1)/7
let t16 = (fb16 - fb9)/7
let fout_mhz = 1e-6/t8
let open1_t = (fb8 - wr1)/t8
let close1_t = (wf1 - fb8)/t8
let open2_t = (fb16 - wr2)/t16
let close2_t = (wf2 - fb16)/t16
let open1_ps = (fb8 - wr1)*1e12
let close1_ps = (wf1 - fb8)*1e12
let ref2_minus_fb8_ps = (rr2 - fb8)*1e12
let rstb_after_ref_ps = (rs1 - rr1)*1e12
let tap2_first_after_ref_t = (t2r1 - rr1)/t8
let div_duty_pct = 100*(dvf - dvr)/(dvr2 - dvr)
let div_period_ref = (dvr2 - dvr)/const.tr
let p_div_uw = -idiv*const.vs*1e6
echo "vctl_set = $vset"
echo "ffree_mhz = $ffree"
echo "first_extra_ps = $firstx"
print fout_mhz open1_t close1_t open2_t close2_t open1_ps close1_ps
print ref2_minus_fb8_ps rstb_after_ref_ps tap2_first_after_ref_t div_duty_pct div_period_ref p_div_uw
wrdata loop.txt v(fbk) v(win) v(tap1) v(tap2) v(q0) v(q3) v(div) v(frcb) v(lin) v(ref) v(upb) v(dn)
.endc
.end

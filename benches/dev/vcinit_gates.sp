* tv_vcinit's tap and group gates alone: on-resistance against the tap voltage, for the split
* between gates of one device and CMOS pairs (scripts/gen_vcinit.py).
* Each gate joins a node t at the ladder's tap voltage for code C, (28 + C) / 126 of vsup (about
* 0.222 + 0.00794 C of it), to a node 1 mV above t; gates on (nfet gate at vsup, pfet gate at 0),
* bodies on the rails as in the cell; R = 1 mV / |I|, DC, C swept 0..63 (index = code).
* Gates (w / l in um, every l 0.15):
*   tap gate:   tn nfet 6, tp pfet 12, their pair tpair (the cell's CMOS tap gate);
*               tn1 nfet 14 alone (the tap gate of groups 0-1)
*   group gate: gn nfet 12, gp pfet 24, their pair gpair (the cell's CMOS group gate);
*               gn1 nfet 36 alone (the group gate of groups 0-1)
* Figures (ohm): r_<gate>_c<code>; r_tpair_max, r_gpair_max: the pair's largest over the 64 taps,
* and its code (tpair_max_code, gpair_max_code).
.include header.inc
.csparam vs={vsup}
Vdd vdd 0 {vsup}
Vc code 0 0
Bt t 0 V={(28+v(code))/126*vsup}
Etn btn xtn t 0 1
Vtn xtn 0 1m
XMtn t vdd btn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Etp btp xtp t 0 1
Vtp xtp 0 1m
XMtp t 0 btp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Etq btq xtq t 0 1
Vtq xtq 0 1m
XMtqn t vdd btq 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtqp t 0 btq vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Etn1 btn1 xtn1 t 0 1
Vtn1 xtn1 0 1m
XMtn1 t vdd btn1 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Egn bgn xgn t 0 1
Vgn xgn 0 1m
XMgn t vdd bgn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Egp bgp xgp t 0 1
Vgp xgp 0 1m
XMgp t 0 bgp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Egq bgq xgq t 0 1
Vgq xgq 0 1m
XMgqn t vdd bgq 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMgqp t 0 bgq vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Egn1 bgn1 xgn1 t 0 1
Vgn1 xgn1 0 1m
XMgn1 t vdd bgn1 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
.control
dc Vc 0 63 1
let r_tn = 1m/abs(i(Vtn))
let r_tp = 1m/abs(i(Vtp))
let r_tpair = 1m/abs(i(Vtq))
let r_tn1 = 1m/abs(i(Vtn1))
let r_gn = 1m/abs(i(Vgn))
let r_gp = 1m/abs(i(Vgp))
let r_gpair = 1m/abs(i(Vgq))
let r_gn1 = 1m/abs(i(Vgn1))
let v_tap_c15_mv = v(t)[15]*1e3
let v_tap_c48_mv = v(t)[48]*1e3
let r_tn_c15 = r_tn[15]
let r_tn1_c15 = r_tn1[15]
let r_tpair_c15 = r_tpair[15]
let r_tpair_c16 = r_tpair[16]
let r_tn_c23 = r_tn[23]
let r_tpair_c23 = r_tpair[23]
let r_tpair_c47 = r_tpair[47]
let r_tp_c48 = r_tp[48]
let r_tpair_c48 = r_tpair[48]
let r_gn_c15 = r_gn[15]
let r_gn1_c15 = r_gn1[15]
let r_gpair_c15 = r_gpair[15]
let r_gpair_c16 = r_gpair[16]
let r_gp_c48 = r_gp[48]
let r_gpair_c48 = r_gpair[48]
let r_tpair_max = vecmax(r_tpair)
let r_gpair_max = vecmax(r_gpair)
let tpair_max_code = 0
let gpair_max_code = 0
let k = 0
while k < 64
  if r_tpair[k] = r_tpair_max
    let tpair_max_code = k
  end
  if r_gpair[k] = r_gpair_max
    let gpair_max_code = k
  end
  let k = k + 1
end
print v_tap_c15_mv v_tap_c48_mv
print r_tn_c15 r_tn1_c15 r_tpair_c15 r_tpair_c16 r_tn_c23 r_tpair_c23
print r_gn_c15 r_gn1_c15 r_gpair_c15 r_gpair_c16
print r_tp_c48 r_tpair_c48 r_tpair_c47 r_gp_c48 r_gpair_c48
print r_tpair_max tpair_max_code r_gpair_max gpair_max_code
wrdata vcinit_gates.dat r_tn r_tp r_tpair r_tn1 r_gn r_gp r_gpair r_gn1
.endc
.end

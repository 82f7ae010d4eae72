* tv_vcinit bring-up.
*  A: code 0,  vctl (tv_loopcap) preset to the supply: settling down to the bottom tap.
*  B: code 31, vctl preset to 0: settling to mid-range, where the gates are weakest.
*  C: code 63, vctl preset to 0: settling up to the top tap (the largest upward step).
*  D: en high throughout, the code stepped from 0 to 63 at 100 ns: a search trial's tap change
*     (no enable delay in it), settling from the selects' crossing of vsup/2.
*  L1-L3: en low, vctl held at 0.4, 0.85 and 1.3 V by sources: leakage onto vctl.
* The code reaches the block as the logic drives it, one-hot: tsel<k> high for bits 2..0 = k,
* gsel<g> high for bits 5..3 = g (code = 8 g + k), the other fourteen low.
* en rises at 1 ns through 300 ohm with a 100 ps edge; the selects are static (but D's), through
* 300 ohm, each instance's on its own pair of nodes (h<case>, l<case>), as each ladder's selects
* come from its own flops.
* Tap voltages are read at 400 ns (settled); the ladder current is the average over 300-400 ns
* (a point value rings under trapezoidal integration: 146 and 188 uA at 400 and 300 ns at tt).
* Settling time (A-C): from en's crossing of vsup/2 to vctl within 0.5 LSB (7.1 mV) of its final
* value, interpolated; it holds the enable gate's make-before-break delay.
* Leakage and the off current are DC (op before the transient, en low everywhere): a transient
* leaves the floating ladder of an off instance far from its DC state, and read 0.58 uA at tt.
* Leakage sign: positive charges vctl.
.include header.inc
.include netlist.inc
.options method=trap
.csparam vs={vsup}
Vdd vdd 0 {vsup}
Ven sen 0 pulse(0 {vsup} 1n 100p 100p 1u 2u)
Ren sen en 300
Vhi shi 0 {vsup}
Rhi shi hi 300
Rlo 0 lo 300
* A: code 0 (tsel0, gsel0)
VddA vddA 0 {vsup}
XA vddA 0 en ha la la la la la la la
+ ha la la la la la la la vcA tv_vcinit
Rha shi ha 300
Rla 0 la 300
XCA vcA 0 tv_loopcap
* B: code 31 = 8*3 + 7 (tsel7, gsel3)
VddB vddB 0 {vsup}
XB vddB 0 en lb lb lb lb lb lb lb hb
+ lb lb lb hb lb lb lb lb vcB tv_vcinit
Rhb shi hb 300
Rlb 0 lb 300
XCB vcB 0 tv_loopcap
* C: code 63 = 8*7 + 7 (tsel7, gsel7)
VddC vddC 0 {vsup}
XC vddC 0 en lc lc lc lc lc lc lc hc
+ lc lc lc lc lc lc lc hc vcC tv_vcinit
Rhc shi hc 300
Rlc 0 lc 300
XCC vcC 0 tv_loopcap
* D: code 0 then 63 from 100 ns, en high: tsel0 and gsel0 (cdn) fall as tsel7 and gsel7 (cd)
*  rise, the same edge and source resistance, as the logic's flops switch them on one clock edge
VddD vddD 0 {vsup}
Vcd scd 0 pulse(0 {vsup} 100n 100p 100p 1u 2u)
Rcd scd cd 300
Vcdn scdn 0 pulse({vsup} 0 100n 100p 100p 1u 2u)
Rcdn scdn cdn 300
XD vddD 0 hi cdn ld ld ld ld ld ld cd
+ cdn ld ld ld ld ld ld cd vcD tv_vcinit
Rld 0 ld 300
XCD vcD 0 tv_loopcap
* leakage, en low, codes 63, 0 and 21
VddL vddL 0 {vsup}
* code 63 (tsel7, gsel7)
XL1 vddL 0 lo ll1 ll1 ll1 ll1 ll1 ll1 ll1 hl1
+ ll1 ll1 ll1 ll1 ll1 ll1 ll1 hl1 vl1 tv_vcinit
Rhl1 shi hl1 300
Rll1 0 ll1 300
* code 0 (tsel0, gsel0)
XL2 vddL 0 lo hl2 ll2 ll2 ll2 ll2 ll2 ll2 ll2
+ hl2 ll2 ll2 ll2 ll2 ll2 ll2 ll2 vl2 tv_vcinit
Rhl2 shi hl2 300
Rll2 0 ll2 300
* code 21 = 8*2 + 5 (tsel5, gsel2)
XL3 vddL 0 lo ll3 ll3 ll3 ll3 ll3 hl3 ll3 ll3
+ ll3 ll3 hl3 ll3 ll3 ll3 ll3 ll3 vl3 tv_vcinit
Rhl3 shi hl3 300
Rll3 0 ll3 300
Vl1 vl1 0 0.4
Vl2 vl2 0 0.85
Vl3 vl3 0 1.3
.ic v(vcA)={vsup} v(vcB)=0 v(vcC)=0 v(vcD)=0.4
.control
op
let leak_0v4_pa = i(Vl1)*1e12
let leak_0v85_pa = i(Vl2)*1e12
let leak_1v3_pa = i(Vl3)*1e12
let i_off_na = -i(VddL)/3*1e9
let v_float_l2 = v(xl2.root)
print leak_0v4_pa leak_0v85_pa leak_1v3_pa i_off_na v_float_l2
tran 0.5n 400n
let lsb = 0.9/63*vs/1.8
let vh = vs/2
meas tran ten when v(en)=$&vh rise=1
meas tran vcode0 find v(vcA) at=400n
meas tran vcode31 find v(vcB) at=400n
meas tran vcode63 find v(vcC) at=400n
let thA = vcode0 + lsb/2
let thC = vcode63 - lsb/2
let thB = vcode31 - lsb/2
meas tran tsA when v(vcA)=$&thA fall=1
meas tran tsC when v(vcC)=$&thC rise=1
meas tran tsB when v(vcB)=$&thB rise=1
meas tran tcd when v(cd)=$&vh rise=1
meas tran tsD when v(vcD)=$&thC rise=1
meas tran iddA avg i(VddA) from=300n to=400n
meas tran iddC avg i(VddC) from=300n to=400n
let v_code0_mv = vcode0*1e3
let v_code31_mv = vcode31*1e3
let v_code63_mv = vcode63*1e3
let step_mv = (vcode63 - vcode0)/63*1e3
let settle_up_ns = (tsC - ten)*1e9
let settle_down_ns = (tsA - ten)*1e9
let settle_mid_ns = (tsB - ten)*1e9
let settle_step_ns = (tsD - tcd)*1e9
let i_ladder_ua = -iddC*1e6
let p_ladder_uw = -iddC*vs*1e6
print v_code0_mv v_code31_mv v_code63_mv step_mv settle_up_ns settle_down_ns settle_mid_ns
print settle_step_ns
print i_ladder_ua p_ladder_uw
.endc
.end

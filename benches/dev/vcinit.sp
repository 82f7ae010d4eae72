* tv_vcinit bring-up.
*  A: code 0,  vctl (tv_loopcap) preset to the supply: settling down to the bottom tap.
*  B: code 31, vctl preset to 0: settling to mid-range, where the gates are weakest.
*  C: code 63, vctl preset to 0: settling up to the top tap (the largest upward step).
*  D: en high throughout, the code stepped from 0 to 63 at 100 ns: a search trial's tap change
*     (no enable delay in it), settling from the bits' crossing of vsup/2.
*  L1-L3: en low, vctl held at 0.4, 0.85 and 1.3 V by sources: leakage onto vctl.
* en rises at 1 ns through 300 ohm with a 100 ps edge; code bits are static, through 300 ohm.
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
* A: code 0
VddA vddA 0 {vsup}
XA vddA 0 en lo lo lo lo lo lo vcA tv_vcinit
XCA vcA 0 tv_loopcap
* B: code 31 = 011111
VddB vddB 0 {vsup}
XB vddB 0 en hi hi hi hi hi lo vcB tv_vcinit
XCB vcB 0 tv_loopcap
* C: code 63
VddC vddC 0 {vsup}
XC vddC 0 en hi hi hi hi hi hi vcC tv_vcinit
XCC vcC 0 tv_loopcap
* D: code 0 then 63 from 100 ns, en high
VddD vddD 0 {vsup}
Vcd scd 0 pulse(0 {vsup} 100n 100p 100p 1u 2u)
Rcd scd cd 300
XD vddD 0 hi cd cd cd cd cd cd vcD tv_vcinit
XCD vcD 0 tv_loopcap
* leakage, en low, codes 63, 0 and 21
VddL vddL 0 {vsup}
XL1 vddL 0 lo hi hi hi hi hi hi vl1 tv_vcinit
XL2 vddL 0 lo lo lo lo lo lo lo vl2 tv_vcinit
XL3 vddL 0 lo hi lo hi lo hi lo vl3 tv_vcinit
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

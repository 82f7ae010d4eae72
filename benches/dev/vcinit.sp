* tv_vcinit bring-up.
*  A: code 0,  vctl (tv_loopcap) preset to the supply: settling down to the bottom tap.
*  B: code 31, vctl preset to 0: settling to mid-range, where the gates are weakest.
*  C: code 63, vctl preset to 0: settling up to the top tap (the largest upward step).
*  D: en high throughout, the code stepped from 0 to 63 at 100 ns: a search trial's tap change
*     (no enable delay in it), settling from the selects' crossing of vsup/2.
*  J, K: codes 15 and 16, vctl preset to the supply: the taps each side of the split between
*     the groups whose tap and group gates are an nfet alone (groups 0-1) and the CMOS pairs,
*     from the side where the lone nfet misses its pfet (a large swing down onto the tap).
*  E, F: codes 23 and 24, vctl preset to the supply; G, H: codes 47 and 48, vctl preset to 0;
*     I: code 32, vctl preset to 0 (47 and 48: the slowest pairs at the ss 1.71 V -40 C
*     crossing, near the dead zone of the CMOS pair at 0.9-1.1 V there).
*  L1-L3: en low, vctl held at 0.4, 0.85 and 1.3 V by sources: leakage onto vctl.
*  L4-L6: the same at codes 15 (vctl 0.4 V), 32 (0.4 V) and 48 (1.3 V).
*  R47, R48: static copies at codes 47 and 48 (en high on their own supply, no load): the taps'
*     own voltages, against which G and H's vctl at 1 us is read (short_c47_mv, short_c48_mv).
* The code reaches the block as the logic drives it, one-hot: tsel<k> high for bits 2..0 = k,
* gsel<g> high for bits 5..3 = g (code = 8 g + k), the other fourteen low.
* en rises at 1 ns through 300 ohm with a 100 ps edge; the selects are static (but D's), through
* 300 ohm, each instance's on its own pair of nodes (h<case>, l<case>), as each ladder's selects
* come from its own flops.
* Tap voltages are read at 1 us, and settling is to vctl's value there; at the ss 1.71 V -40 C
* crossing G and H have not reached their taps by then (short_c47_mv, short_c48_mv: tap less
* vctl at 1 us), and their settling figures there are to that value, not to the tap. The
* ladder current is the average over 300-400 ns (a point value rings under trapezoidal
* integration: 146 and 188 uA at 400 and 300 ns at tt).
* Settling time (A-C, E-K): from en's crossing of vsup/2 to vctl within 0.5 LSB (7.1 mV) of its
* final value, interpolated; it holds the enable gate's make-before-break delay.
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
* E: code 23 = 8*2 + 7 (tsel7, gsel2), from the supply
VddE vddE 0 {vsup}
XE vddE 0 en le le le le le le le he
+ le le he le le le le le vcE tv_vcinit
Rhe shi he 300
Rle 0 le 300
XCE vcE 0 tv_loopcap
* F: code 24 = 8*3 + 0 (tsel0, gsel3), from the supply
VddF vddF 0 {vsup}
XF vddF 0 en hf lf lf lf lf lf lf lf
+ lf lf lf hf lf lf lf lf vcF tv_vcinit
Rhf shi hf 300
Rlf 0 lf 300
XCF vcF 0 tv_loopcap
* G: code 47 = 8*5 + 7 (tsel7, gsel5), from 0
VddG vddG 0 {vsup}
XG vddG 0 en lg lg lg lg lg lg lg hg
+ lg lg lg lg lg hg lg lg vcG tv_vcinit
Rhg shi hg 300
Rlg 0 lg 300
XCG vcG 0 tv_loopcap
* H: code 48 = 8*6 + 0 (tsel0, gsel6), from 0
VddH vddH 0 {vsup}
XH vddH 0 en hh lh lh lh lh lh lh lh
+ lh lh lh lh lh lh hh lh vcH tv_vcinit
Rhh shi hh 300
Rlh 0 lh 300
XCH vcH 0 tv_loopcap
* I: code 32 = 8*4 + 0 (tsel0, gsel4), from 0
VddI vddI 0 {vsup}
XI vddI 0 en hi4 li4 li4 li4 li4 li4 li4 li4
+ li4 li4 li4 li4 hi4 li4 li4 li4 vcI tv_vcinit
Rhi4 shi hi4 300
Rli4 0 li4 300
XCI vcI 0 tv_loopcap
* J: code 15 = 8*1 + 7 (tsel7, gsel1), from the supply
VddJ vddJ 0 {vsup}
XJ vddJ 0 en lj lj lj lj lj lj lj hj
+ lj hj lj lj lj lj lj lj vcJ tv_vcinit
Rhj shi hj 300
Rlj 0 lj 300
XCJ vcJ 0 tv_loopcap
* K: code 16 = 8*2 + 0 (tsel0, gsel2), from the supply
VddK vddK 0 {vsup}
XK vddK 0 en hk lk lk lk lk lk lk lk
+ lk lk hk lk lk lk lk lk vcK tv_vcinit
Rhk shi hk 300
Rlk 0 lk 300
XCK vcK 0 tv_loopcap
* R47, R48: static copies, en high on their own supply, no load
VddR vddR 0 {vsup}
XR47 vddR 0 vddR lr47 lr47 lr47 lr47 lr47 lr47 lr47 hr47
+ lr47 lr47 lr47 lr47 lr47 hr47 lr47 lr47 vr47 tv_vcinit
Rhr47 shi hr47 300
Rlr47 0 lr47 300
XR48 vddR 0 vddR hr48 lr48 lr48 lr48 lr48 lr48 lr48 lr48
+ lr48 lr48 lr48 lr48 lr48 lr48 hr48 lr48 vr48 tv_vcinit
Rhr48 shi hr48 300
Rlr48 0 lr48 300
* leakage, en low, codes 63, 0, 21, 15, 32 and 48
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
* code 15 (tsel7, gsel1)
XL4 vddL 0 lo ll4 ll4 ll4 ll4 ll4 ll4 ll4 hl4
+ ll4 hl4 ll4 ll4 ll4 ll4 ll4 ll4 vl4 tv_vcinit
Rhl4 shi hl4 300
Rll4 0 ll4 300
* code 32 (tsel0, gsel4)
XL5 vddL 0 lo hl5 ll5 ll5 ll5 ll5 ll5 ll5 ll5
+ ll5 ll5 ll5 ll5 hl5 ll5 ll5 ll5 vl5 tv_vcinit
Rhl5 shi hl5 300
Rll5 0 ll5 300
* code 48 (tsel0, gsel6)
XL6 vddL 0 lo hl6 ll6 ll6 ll6 ll6 ll6 ll6 ll6
+ ll6 ll6 ll6 ll6 ll6 ll6 hl6 ll6 vl6 tv_vcinit
Rhl6 shi hl6 300
Rll6 0 ll6 300
Vl1 vl1 0 0.4
Vl2 vl2 0 0.85
Vl3 vl3 0 1.3
Vl4 vl4 0 0.4
Vl5 vl5 0 0.4
Vl6 vl6 0 1.3
.ic v(vcA)={vsup} v(vcB)=0 v(vcC)=0 v(vcD)=0.4 v(vcE)={vsup} v(vcF)={vsup} v(vcG)=0 v(vcH)=0
+ v(vcI)=0 v(vcJ)={vsup} v(vcK)={vsup}
.control
op
let leak_0v4_pa = i(Vl1)*1e12
let leak_0v85_pa = i(Vl2)*1e12
let leak_1v3_pa = i(Vl3)*1e12
let leak_c15_0v4_pa = i(Vl4)*1e12
let leak_c32_0v4_pa = i(Vl5)*1e12
let leak_c48_1v3_pa = i(Vl6)*1e12
let i_off_na = -i(VddL)/6*1e9
let v_float_l2 = v(xl2.root)
let v_float_root_c15 = v(xl4.root)
let v_float_root_c32 = v(xl5.root)
let v_float_root_c48 = v(xl6.root)
print leak_0v4_pa leak_0v85_pa leak_1v3_pa i_off_na v_float_l2
print leak_c15_0v4_pa leak_c32_0v4_pa leak_c48_1v3_pa
print v_float_root_c15 v_float_root_c32 v_float_root_c48
tran 0.5n 1u
let lsb = 0.9/63*vs/1.8
let vh = vs/2
meas tran ten when v(en)=$&vh rise=1
meas tran vcode0 find v(vcA) at=1u
meas tran vcode31 find v(vcB) at=1u
meas tran vcode63 find v(vcC) at=1u
meas tran vcode23 find v(vcE) at=1u
meas tran vcode24 find v(vcF) at=1u
meas tran vcode47 find v(vcG) at=1u
meas tran vcode48 find v(vcH) at=1u
meas tran vcode32 find v(vcI) at=1u
meas tran vcode15 find v(vcJ) at=1u
meas tran vcode16 find v(vcK) at=1u
meas tran vref47 find v(vr47) at=1u
meas tran vref48 find v(vr48) at=1u
let thA = vcode0 + lsb/2
let thC = vcode63 - lsb/2
let thB = vcode31 - lsb/2
meas tran tsA when v(vcA)=$&thA fall=1
meas tran tsC when v(vcC)=$&thC rise=1
meas tran tsB when v(vcB)=$&thB rise=1
let thE = vcode23 + lsb/2
let thF = vcode24 + lsb/2
let thG = vcode47 - lsb/2
let thH = vcode48 - lsb/2
let thI = vcode32 - lsb/2
meas tran tsE when v(vcE)=$&thE fall=1
meas tran tsF when v(vcF)=$&thF fall=1
meas tran tsG when v(vcG)=$&thG rise=1
meas tran tsH when v(vcH)=$&thH rise=1
meas tran tsI when v(vcI)=$&thI rise=1
let thJ = vcode15 + lsb/2
let thK = vcode16 + lsb/2
meas tran tsJ when v(vcJ)=$&thJ fall=1
meas tran tsK when v(vcK)=$&thK fall=1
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
let v_code23_mv = vcode23*1e3
let v_code24_mv = vcode24*1e3
let v_code32_mv = vcode32*1e3
let v_code47_mv = vcode47*1e3
let v_code48_mv = vcode48*1e3
let settle_c23_ns = (tsE - ten)*1e9
let settle_c24_ns = (tsF - ten)*1e9
let settle_c47_ns = (tsG - ten)*1e9
let settle_c48_ns = (tsH - ten)*1e9
let settle_c32_ns = (tsI - ten)*1e9
let settle_c15_ns = (tsJ - ten)*1e9
let settle_c16_ns = (tsK - ten)*1e9
let v_code15_mv = vcode15*1e3
let v_code16_mv = vcode16*1e3
let short_c47_mv = (vref47 - vcode47)*1e3
let short_c48_mv = (vref48 - vcode48)*1e3
let i_ladder_ua = -iddC*1e6
let p_ladder_uw = -iddC*vs*1e6
print v_code0_mv v_code31_mv v_code63_mv step_mv settle_up_ns settle_down_ns settle_mid_ns
print settle_step_ns
print v_code23_mv v_code24_mv v_code32_mv v_code47_mv v_code48_mv
print settle_c23_ns settle_c24_ns settle_c32_ns settle_c47_ns settle_c48_ns
print v_code15_mv v_code16_mv settle_c15_ns settle_c16_ns short_c47_mv short_c48_mv
print i_ladder_ua p_ladder_uw
.endc
.end

* tv_vcinit at holdover entry and exit: the kick on vctl when the ladder is switched onto the
* loop capacitor (tv_loopcap) that the pump left at a locked value (second design review S4).
*  Cases (one tv_vcinit and one tv_loopcap each; vctl preset, then left floating from 1 ns):
*   K0, K32, K63: codes 0, 32 (the modes bench's holdover tap at tt) and 63, vctl preset to
*                 the tap's own voltage, so any move of vctl is the block's, not quantisation.
*   K15, K16:     the same at the taps each side of the split between the groups whose tap
*                 and group gates are an nfet alone (0-1) and the CMOS pairs (2-7).
*   K47, K48:     the same at codes 47 and 48 (the CMOS pair near its weakest, 0.9-1.1 V).
*   H32:          code 32, vctl preset half a step above its tap (the worst quantisation):
*                 vctl must go to the tap without overshoot.
*   S32:          code 32, vctl preset one step above its tap: the time constant into the loop
*                 capacitor, from the decay of its error between 45 and 85 ns.
*  The tap voltages come from static copies (R<code>: en high, no load), so the presets are
*  exact at every corner. The operating point is taken with en low and vctl held at the preset:
*  the floating ladder, buses and root of a long lock. The code reaches the block as the logic
*  drives it, one-hot: tsel<k> high for bits 2..0 = k, gsel<g> high for bits 5..3 = g
*  (code = 8 g + k), the other fourteen low, each select tied high or low through 300 ohm and
*  static, as the logic holds them (tv_seq keeps the code through lock and holdover). Each
*  instance has its own pair of select nodes, as each ladder's selects come from its own flops:
*  the selects drive the tap and group gates directly, and on one pair shared by every instance
*  the code-32 reference copy dipped 1.0-1.8 mV (tt, ss_hot, ff_cold, schematic) as the other
*  instances' ladders switched on.
*  en rises at 2 ns and falls at 102 ns, 100 ps edges through 300 ohm (the modes bench's
*  control sources); run to 150 ns.
* Figures (mV unless named): float_root_mv, float_bus4_mv, float_tap32_mv: K32's root, group
*  bus 4 and tap 32 at the operating point (en low), float_root_k15_mv and float_root_k48_mv
*  the roots of K15 and K48 there; kick_<case>_mv: the largest |vctl - tap|
*  from en's rise to its fall (K cases); k32_peak_mv, k32_trough_mv: its signed extremes at code
*  32; over_h32_mv: H32's largest excursion above its start or below its tap (0: straight to
*  the tap); exit_<case>_mv: vctl 40 ns after en's fall less vctl just before it (what the
*  gate's opening leaves on vctl); tau_ns; delay_ns: en's rise to the enable gate's nfet gate
*  (gn) at vsup/2 (make before break); skew_on_ps, skew_off_ps: gp's crossing less gn's as the
*  gate closes and opens (the dummies' timing); open_ns: en's fall to gn's fall.
.include header.inc
.include netlist.inc
.include vcinit_kick.inc
.control
op
let float_root_mv = v(xk32.root)*1e3
let float_bus4_mv = v(xk32.bus4)*1e3
let float_tap32_mv = v(xk32.tap32)*1e3
let float_root_k15_mv = v(xk15.root)*1e3
let float_root_k48_mv = v(xk48.root)*1e3
print float_root_mv float_bus4_mv float_tap32_mv float_root_k15_mv float_root_k48_mv
tran 200p 150n
let vh = vs/2
meas tran ten when v(en)=$&vh rise=1
meas tran toff when v(en)=$&vh fall=1
meas tran lsb_v find v(lsb) at=1n
let dk0 = v(vk0) - v(vr0)
let dk32 = v(vk32) - v(vr32)
let dk63 = v(vk63) - v(vr63)
let dk15 = v(vk15) - v(vr15)
let dk16 = v(vk16) - v(vr16)
let dk47 = v(vk47) - v(vr47)
let dk48 = v(vk48) - v(vr48)
let dh32 = v(vh32) - v(vr32)
let ds32 = v(vs32) - v(vr32)
meas tran k0max max dk0 from=$&ten to=$&toff
meas tran k0min min dk0 from=$&ten to=$&toff
meas tran k32max max dk32 from=$&ten to=$&toff
meas tran k32min min dk32 from=$&ten to=$&toff
meas tran k63max max dk63 from=$&ten to=$&toff
meas tran k63min min dk63 from=$&ten to=$&toff
meas tran k15max max dk15 from=$&ten to=$&toff
meas tran k15min min dk15 from=$&ten to=$&toff
meas tran k16max max dk16 from=$&ten to=$&toff
meas tran k16min min dk16 from=$&ten to=$&toff
meas tran k47max max dk47 from=$&ten to=$&toff
meas tran k47min min dk47 from=$&ten to=$&toff
meas tran k48max max dk48 from=$&ten to=$&toff
meas tran k48min min dk48 from=$&ten to=$&toff
meas tran h32max max dh32 from=$&ten to=$&toff
meas tran h32min min dh32 from=$&ten to=$&toff
meas tran h32start find dh32 at=$&ten
meas tran gnon when v(xk32.gn)=$&vh rise=1
meas tran gpon when v(xk32.gp)=$&vh fall=1
meas tran gnoff when v(xk32.gn)=$&vh fall=1
meas tran gpoff when v(xk32.gp)=$&vh rise=1
meas tran e45 find ds32 at=45n
meas tran e85 find ds32 at=85n
let tb = toff - 0.1n
let ta = toff + 40n
meas tran x0a find v(vk0) at=$&tb
meas tran x0b find v(vk0) at=$&ta
meas tran x32a find v(vk32) at=$&tb
meas tran x32b find v(vk32) at=$&ta
meas tran x63a find v(vk63) at=$&tb
meas tran x63b find v(vk63) at=$&ta
meas tran x15a find v(vk15) at=$&tb
meas tran x15b find v(vk15) at=$&ta
meas tran x16a find v(vk16) at=$&tb
meas tran x16b find v(vk16) at=$&ta
meas tran x47a find v(vk47) at=$&tb
meas tran x47b find v(vk47) at=$&ta
meas tran x48a find v(vk48) at=$&tb
meas tran x48b find v(vk48) at=$&ta
let lsb_mv = lsb_v*1e3
let kick_k0_mv = max(abs(k0max), abs(k0min))*1e3
let kick_k32_mv = max(abs(k32max), abs(k32min))*1e3
let kick_k63_mv = max(abs(k63max), abs(k63min))*1e3
let kick_k15_mv = max(abs(k15max), abs(k15min))*1e3
let kick_k16_mv = max(abs(k16max), abs(k16min))*1e3
let kick_k47_mv = max(abs(k47max), abs(k47min))*1e3
let kick_k48_mv = max(abs(k48max), abs(k48min))*1e3
let k32_peak_mv = k32max*1e3
let k32_trough_mv = k32min*1e3
let over_h32_mv = max(h32max - h32start, -h32min)*1e3
let over_h32_mv = max(over_h32_mv, 0)
let exit_k0_mv = (x0b - x0a)*1e3
let exit_k32_mv = (x32b - x32a)*1e3
let exit_k63_mv = (x63b - x63a)*1e3
let exit_k15_mv = (x15b - x15a)*1e3
let exit_k16_mv = (x16b - x16a)*1e3
let exit_k47_mv = (x47b - x47a)*1e3
let exit_k48_mv = (x48b - x48a)*1e3
let tau_ns = 40/ln(e45/e85)
let delay_ns = (gnon - ten)*1e9
let skew_on_ps = (gpon - gnon)*1e12
let skew_off_ps = (gpoff - gnoff)*1e12
let open_ns = (gnoff - toff)*1e9
print lsb_mv kick_k0_mv kick_k32_mv kick_k63_mv k32_peak_mv k32_trough_mv
print over_h32_mv tau_ns
print delay_ns skew_on_ps skew_off_ps open_ns
print exit_k0_mv exit_k32_mv exit_k63_mv
print kick_k15_mv kick_k16_mv kick_k47_mv kick_k48_mv
print exit_k15_mv exit_k16_mv exit_k47_mv exit_k48_mv
wrdata vcinit_kick.dat v(en) dk0 dk32 dk63 dh32 v(xk32.root) v(xk0.root) v(xk63.root) v(xk32.gn) v(xk32.gp) dk15 dk16 dk47 dk48
.endc
.end

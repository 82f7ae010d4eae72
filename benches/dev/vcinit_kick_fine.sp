* tv_vcinit at holdover entry at a 20 ps step: the kick deck's (vcinit_kick.sp) circuit, cases
*  and sources, run to 45 ns (past the enable gate's closing at every corner: 19-33 ns after en)
*  with the time step ten times finer, which resolves the closing's spike (about 20 ps wide) and
*  the gate drives' skew that the kick deck's 200 ps step reads to about 0.3 mV and 20 ps.
* Figures: kick_<case>_mv, the largest |vctl - tap| from en's rise to 45 ns; over_h32_mv as the
*  kick deck's; delay_ns, en to the enable gate's closing (gn's rise); skew_on_ps, gp's fall less
*  gn's rise at closing (K32's instance). No exit, time constant or floating figures: those are
*  the kick deck's.
* Cases, presets, selects and sources: as the kick deck's (its opening text).
.include header.inc
.include netlist.inc
.include vcinit_kick.inc
.control
tran 20p 45n
let vh = vs/2
meas tran ten when v(en)=$&vh rise=1
let dk0 = v(vk0) - v(vr0)
meas tran k0max max dk0 from=$&ten to=45n
meas tran k0min min dk0 from=$&ten to=45n
let kick_k0_mv = max(abs(k0max), abs(k0min))*1e3
let dk15 = v(vk15) - v(vr15)
meas tran k15max max dk15 from=$&ten to=45n
meas tran k15min min dk15 from=$&ten to=45n
let kick_k15_mv = max(abs(k15max), abs(k15min))*1e3
let dk16 = v(vk16) - v(vr16)
meas tran k16max max dk16 from=$&ten to=45n
meas tran k16min min dk16 from=$&ten to=45n
let kick_k16_mv = max(abs(k16max), abs(k16min))*1e3
let dk32 = v(vk32) - v(vr32)
meas tran k32max max dk32 from=$&ten to=45n
meas tran k32min min dk32 from=$&ten to=45n
let kick_k32_mv = max(abs(k32max), abs(k32min))*1e3
let dk47 = v(vk47) - v(vr47)
meas tran k47max max dk47 from=$&ten to=45n
meas tran k47min min dk47 from=$&ten to=45n
let kick_k47_mv = max(abs(k47max), abs(k47min))*1e3
let dk48 = v(vk48) - v(vr48)
meas tran k48max max dk48 from=$&ten to=45n
meas tran k48min min dk48 from=$&ten to=45n
let kick_k48_mv = max(abs(k48max), abs(k48min))*1e3
let dk63 = v(vk63) - v(vr63)
meas tran k63max max dk63 from=$&ten to=45n
meas tran k63min min dk63 from=$&ten to=45n
let kick_k63_mv = max(abs(k63max), abs(k63min))*1e3
let dh32 = v(vh32) - v(vr32)
meas tran h32max max dh32 from=$&ten to=45n
meas tran h32min min dh32 from=$&ten to=45n
meas tran h32start find dh32 at=$&ten
let over_h32_mv = max(h32max - h32start, -h32min)*1e3
let over_h32_mv = max(over_h32_mv, 0)
meas tran gnon when v(xk32.gn)=$&vh rise=1
meas tran gpon when v(xk32.gp)=$&vh fall=1
let delay_ns = (gnon - ten)*1e9
let skew_on_ps = (gpon - gnon)*1e12
print kick_k0_mv kick_k15_mv kick_k16_mv kick_k32_mv kick_k47_mv kick_k48_mv kick_k63_mv
print over_h32_mv delay_ns skew_on_ps
.endc
.end

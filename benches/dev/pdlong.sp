* PFD and pump (with tv_bias) into tv_loopcap for 60 reference periods at skew 0 and +20 ps, vctl preset
* 0.925 V: does the charge a period drift (a second time constant in the pump or its bias)? Writes
* vctl of both copies and the first copy's cascode gates, trim gate and replica node (pdlong.txt).
* Runs with benches/dev/run.sh benches/dev/pdlong.sp CORNER (schematic, bring-up only; about 9 min at tt).
.include header.inc
.include netlist.inc
.include ../../../spice/tv_pfd.spice
.include ../../../spice/tv_pump_opamp.spice
.include ../../../spice/tv_bias.spice
.include ../../../spice/tv_pump.spice
.options method=trap
.param vlk=0.925
.param vdd=vsup
Vdd vdd 0 {vdd}
.subckt pdcell vdd vc tr=2n tf=2n
xb vdd 0 vdd ibcp ibop tv_bias
xpfd vdd 0 rpd fpd win upb dn tv_pfd
xp vdd 0 upb dn vdd ibcp ibop vc tv_pump
xc vc 0 tv_loopcap
Cwup upb 0 4f
Cwdn dn 0 4f
Vw ws 0 pulse(0 {vdd} 1850p 50p 50p 600p 12500p)
Rw ws win 300
Vr rs 0 pulse(0 {vdd} {tr} 50p 50p 400p 12500p)
Rr rs rpd 300
Vf fs 0 pulse(0 {vdd} {tf} 50p 50p 400p 12500p)
Rf fs fpd 300
.ends pdcell
xz vdd vz pdcell tr=2n tf=2n
xq vdd vq pdcell tr=1.99n tf=2.01n
.ic v(vz)={vlk} v(vq)={vlk}
.control
tran 2p 750n 0 5p
wrdata pdlong.txt v(vz) v(vq) v(xz.xp.vbpc) v(xz.xp.vbnc) v(xz.xp.a) v(xz.xp.vx)
.endc
.end

* tv_pfd + tv_pump (+ tv_bias) into tv_loopcap, as the loop bench's PFD-and-pump run uses them:
* three copies side by side in one transient, the reference preceding the feedback by -60, 0 and
* +60 ps, once a reference period (12.5 ns), PFD inputs and window from 300 ohm sources with
* 50 ps edges, vctl preset to vlk (the loop's lock voltage at tt). For each copy the change of
* vctl per period, averaged over periods 3-5, gives Q(x) = C dv; the slope over x is the charge
* a unit of phase error delivers and the skew where Q = 0 is the pump and PFD's own null.
* Two more pumps with vctl held at vlk give the DC UP and DN currents for the ratio.
*   pd_gain_ua   dQ/dx (uA)               pd_gain_pct  that over the DC Icp (%)
*   pd_null_ps   skew where Q = 0 (ps; positive: the loop would hold the reference preceding)
*   pd_icp_ua    DC (Iup + Idn)/2 at vlk  pd_tail_mv   vctl's rise 0.5 ns -> 10 ns after the
*                                                       zero-skew window (charge flowing back)
* Runs with benches/dev/run.sh benches/dev/pdpump.sp CORNER (schematic, bring-up only).
.include header.inc
.include netlist.inc
.include ../../../spice/tv_pfd.spice
.include ../../../spice/tv_pump_opamp.spice
.include ../../../spice/tv_bias.spice
.include ../../../spice/tv_pump.spice
.options method=trap
.param vlk=0.904
.param vdd=vsup
Vdd vdd 0 {vdd}
* one PFD + pump + capacitor; tr, tf: the reference and feedback edges into the period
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
xm vdd vm pdcell tr=2.03n tf=1.97n
xz vdd vz pdcell tr=2n tf=2n
xq vdd vq pdcell tr=1.97n tf=2.03n
* DC currents at vlk: UP only (upb low, dn low), DN only (upb high, dn high)
xbu vdd 0 vdd ibcu ibou tv_bias
xpu vdd 0 0 0 vdd ibcu ibou vhu tv_pump
Vhu vhu 0 {vlk}
xbd vdd 0 vdd ibcd ibod tv_bias
xpd vdd 0 vdd vdd vdd ibcd ibod vhd tv_pump
Vhd vhd 0 {vlk}
* the loop capacitor's value, by a 1 MHz AC run
Vcap vcp 0 dc {vlk} ac 1
xcap vcp 0 tv_loopcap
.ic v(vm)={vlk} v(vz)={vlk} v(vq)={vlk}
.control
ac lin 1 1e6 1e6
let cl = abs(imag(i(Vcap)))/(2*pi*1e6)
set capv = $&cl
tran 1p 62.5n 0 5p
let cap = $capv
meas tran pd_vma find v(vm) at=26.5n
meas tran pd_vmb find v(vm) at=62.499n
meas tran pd_vza find v(vz) at=26.5n
meas tran pd_vzb find v(vz) at=62.499n
meas tran pd_vqa find v(vq) at=26.5n
meas tran pd_vqb find v(vq) at=62.499n
meas tran pd_t05 find v(vz) at=52.5n
meas tran pd_t10 find v(vz) at=62n
meas tran pd_iu find i(Vhu) at=62n
meas tran pd_id find i(Vhd) at=62n
let qm = cap*(pd_vmb - pd_vma)/3
let qz = cap*(pd_vzb - pd_vza)/3
let qq = cap*(pd_vqb - pd_vqa)/3
let gn = (qq - qm)/120e-12
let q0 = (qm + qz + qq)/3
let pd_gain_ua = gn*1e6
let pd_null_ps = -q0/gn*1e12
let pd_icp_ua = (pd_iu - pd_id)/2*1e6
let pd_gain_pct = 100*pd_gain_ua/pd_icp_ua
let pd_tail_mv = (pd_t10 - pd_t05)*1e3
let cap_pf = cap*1e12
print pd_gain_ua pd_gain_pct pd_null_ps pd_icp_ua pd_tail_mv cap_pf
.endc
.end

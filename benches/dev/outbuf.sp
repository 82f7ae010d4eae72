* tv_outbuf bring-up: a 50 % clock at 400, 640 and 800 MHz (three copies in one run), each
* through 300 ohm with 100 ps edges, into tv_outbuf; out loaded with a kit clkbuf_16 input and
* 50 fF of wire (the clkbuf's output carries 100 fF). Prints the duty at the load (crossings at
* vsup/2, interpolated, cycles 6-7), the delays of both edges, the input's duty and the block's
* supply power at each frequency, and the input's
* effective capacitance (charge of one rising edge over vsup) at 640 MHz.
.include header.inc
.include netlist.inc
.options method=trap
.csparam vs={vsup}
.param tedge=100p
Vdd vdd 0 {vsup}
Vdut400 vdd400 0 {vsup}
Vs400 s400 0 pulse(0 {vsup} 0.3n {tedge} {tedge} {1.25n-tedge} 2.5n)
Rs400 s400 in400 300
Xb400 vdd400 0 in400 out400 tv_outbuf
Cwo400 out400 0 50f
Xk400 out400 0 0 vdd vdd x400 sky130_fd_sc_hd__clkbuf_16
Ck400 x400 0 100f
Vdut640 vdd640 0 {vsup}
Vs640 s640 0 pulse(0 {vsup} 0.3n {tedge} {tedge} {0.78125n-tedge} 1.5625n)
Rs640 s640 in640 300
Xb640 vdd640 0 in640 out640 tv_outbuf
Cwo640 out640 0 50f
Xk640 out640 0 0 vdd vdd x640 sky130_fd_sc_hd__clkbuf_16
Ck640 x640 0 100f
Vdut800 vdd800 0 {vsup}
Vs800 s800 0 pulse(0 {vsup} 0.3n {tedge} {tedge} {0.625n-tedge} 1.25n)
Rs800 s800 in800 300
Xb800 vdd800 0 in800 out800 tv_outbuf
Cwo800 out800 0 50f
Xk800 out800 0 0 vdd vdd x800 sky130_fd_sc_hd__clkbuf_16
Ck800 x800 0 100f
.tran 1p 20n
.control
run
let vh = vs/2
meas tran ta400 when v(out400)=$&vh rise=6
meas tran tb400 when v(out400)=$&vh rise=7
meas tran tc400 when v(out400)=$&vh fall=1 td=$&ta400
meas tran ia400 when v(in400)=$&vh rise=6
meas tran ib400 when v(in400)=$&vh rise=7
meas tran ic400 when v(in400)=$&vh fall=1 td=$&ia400
meas tran id400 avg i(Vdut400) from=$&ia400 to=$&ib400
let duty_400_pct = 100*(tc400-ta400)/(tb400-ta400)
let induty_400_pct = 100*(ic400-ia400)/(ib400-ia400)
let tdr_400_ps = (ta400-ia400)*1e12
let tdf_400_ps = (tc400-ic400)*1e12
let p_400_uw = -id400*vs*1e6
print duty_400_pct induty_400_pct tdr_400_ps tdf_400_ps p_400_uw
meas tran ta640 when v(out640)=$&vh rise=6
meas tran tb640 when v(out640)=$&vh rise=7
meas tran tc640 when v(out640)=$&vh fall=1 td=$&ta640
meas tran ia640 when v(in640)=$&vh rise=6
meas tran ib640 when v(in640)=$&vh rise=7
meas tran ic640 when v(in640)=$&vh fall=1 td=$&ia640
meas tran id640 avg i(Vdut640) from=$&ia640 to=$&ib640
let duty_640_pct = 100*(tc640-ta640)/(tb640-ta640)
let induty_640_pct = 100*(ic640-ia640)/(ib640-ia640)
let tdr_640_ps = (ta640-ia640)*1e12
let tdf_640_ps = (tc640-ic640)*1e12
let p_640_uw = -id640*vs*1e6
let q0 = ia640 - 200p
let q1 = ia640 + 500p
meas tran qin640 integ i(Vs640) from=$&q0 to=$&q1
let cin_640_ff = abs(qin640)/vs*1e15
print cin_640_ff
print duty_640_pct induty_640_pct tdr_640_ps tdf_640_ps p_640_uw
meas tran ta800 when v(out800)=$&vh rise=6
meas tran tb800 when v(out800)=$&vh rise=7
meas tran tc800 when v(out800)=$&vh fall=1 td=$&ta800
meas tran ia800 when v(in800)=$&vh rise=6
meas tran ib800 when v(in800)=$&vh rise=7
meas tran ic800 when v(in800)=$&vh fall=1 td=$&ia800
meas tran id800 avg i(Vdut800) from=$&ia800 to=$&ib800
let duty_800_pct = 100*(tc800-ta800)/(tb800-ta800)
let induty_800_pct = 100*(ic800-ia800)/(ib800-ia800)
let tdr_800_ps = (ta800-ia800)*1e12
let tdf_800_ps = (tc800-ic800)*1e12
let p_800_uw = -id800*vs*1e6
print duty_800_pct induty_800_pct tdr_800_ps tdf_800_ps p_800_uw
.endc
.end

* tv_refbuf bring-up: 80 MHz reference through 300 ohm with 100 ps edges, ref loaded with
* three kit inverter inputs (the mux's and PFD's gates) and 5 fF of wire.
* Prints delays, edge times (20-80 %), duty at ref and the block's supply power.
.include header.inc
.include netlist.inc
.options method=trap
Vdd vdd 0 {vsup}
Vdut vddut 0 {vsup}
Vsrc src 0 pulse(0 {vsup} 1n 100p 100p {6.25n-100p} 12.5n)
Rsrc src refin 300
Xdut vddut 0 refin ref tv_refbuf
Cwref ref 0 5f
XL1 ref 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_2
XL2 ref 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_2
XL3 ref 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_2
Cl1 l1 0 3f
Cl2 l2 0 3f
Cl3 l3 0 3f
.csparam vs={vsup}
.tran 2p 60n
.control
run
let vh = vs/2
let v2 = vs*0.2
let v8 = vs*0.8
meas tran tin_r when v(refin)=$&vh rise=3
meas tran tin_f when v(refin)=$&vh fall=3
meas tran tout_r when v(ref)=$&vh rise=3
meas tran tout_f when v(ref)=$&vh fall=3
meas tran tout_r2 when v(ref)=$&vh rise=4
meas tran r20 when v(ref)=$&v2 rise=3
meas tran r80 when v(ref)=$&v8 rise=3
meas tran f80 when v(ref)=$&v8 fall=3
meas tran f20 when v(ref)=$&v2 fall=3
meas tran iavg avg i(Vdut) from=25n to=50n
let tplh_ps = (tout_r - tin_r)*1e12
let tphl_ps = (tout_f - tin_f)*1e12
let trise_ps = (r80 - r20)*1e12
let tfall_ps = (f20 - f80)*1e12
let duty_pct = 100*(tout_f - tout_r)/(tout_r2 - tout_r)
let p_uw = -iavg*vs*1e6
print tplh_ps tphl_ps trise_ps tfall_ps duty_pct p_uw
.endc
.end

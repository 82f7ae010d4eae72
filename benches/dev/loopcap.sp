* tv_loopcap bring-up: 1 uA from a current source charges vctl from 0 for 1 us; C = I t / V.
* Prints the capacitance in pF.
.include header.inc
.include netlist.inc
.options method=trap
I1 0 vctl 1u
X1 vctl 0 tv_loopcap
.tran 1n 1u uic
.control
run
meas tran vcap1 find v(vctl) at=1u
let c_pf = 1e-6*1e-6/vcap1*1e12
print c_pf
.endc
.end

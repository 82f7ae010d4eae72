* Tervane pump bench: tv_pump fed by tv_bias, vctl held by a voltage source
* 1) DC sweep of vctl 0.4 -> 1.3 V with UP only (upb low, dn low), then DN only (upb high,
*    dn high), one sample, so UP and DN carry the same mismatch:
*      mismatch_pct   max over the sweep of |Iup - Idn| / mean(Iup, Idn) * 100
*      icp_ua         mean over the sweep of (Iup + Idn)/2
*      pump_power_mw  tv_pump's supply power (op-amp inside), the larger of the two states
*    then two more sweeps, both switches on (as in the PFD's reset pulse) and both off (as
*    between pulses, both discharge paths on), for the mirrors' drains in the two states, at
*    vctl 0.85 V and as the largest step over the sweep:
*      bu_on_v, bu_off_v, bd_on_v, bd_off_v   bu and bd with their switch on and off (V)
*      bu_step_mv, bd_step_mv                 max over the sweep of |on - off| (mV)
* 2) In lock UP and DN are both on for the PFD's reset pulse each reference period: 200 ps
*    pulses (260 ps at half swing) on both, every 12.5 ns, through 300 ohm with 60 ps edges,
*    vctl at 0.85 V; the net charge into vctl over the fourth period, as a time at Icp:
*      pulse_offset_ps  net charge / Icp (positive: UP gives more)
* Fails when a sweep, a transient or a measurement fails (signoff voids the run).
Vdd vdd 0 {vdd}
Vdp vddp 0 {vdd}
Ven en 0 {vdd}
* switch drives: DC levels for the sweeps; 200 ps pulses for the transient
Vupb ubs 0 dc 0 pulse({vdd} 0 2n 60p 60p 200p 12.5n)
Vdn dns 0 dc 0 pulse(0 {vdd} 2n 60p 60p 200p 12.5n)
Rupb ubs upb 300
Rdn dns dn 300
* PFD-to-pump wires (about 40 um of metal 1 each)
Cwup upb 0 4f
Cwdn dn 0 4f
Vctl vctl 0 0.85
XB vdd 0 en ib_cp ib_op tv_bias
XP vddp 0 upb dn en ib_cp ib_op vctl tv_pump
.options method=trap
* Sweeps from point to point: under signoff's .spiceinit (ngbehavior=hsa, HSPICE compatibility)
* ngspice-45 solves each point of a dc sweep as a cold operating point, and this circuit's cold
* operating point needs dynamic gmin stepping, about 700 Newton iterations (plain Newton from
* the initial junction voltages does not converge in 3000: the replica loop, op-amp, trim gate
* a, replica node vx). A circuit that holds an event-driven (XSPICE) instance takes ngspice's
* other dc path: each point starts from the one before, 3 iterations a point; the first three
* points of each sweep still start cold. This digital pull-down is that instance; it drives a
* node of its own and nothing else. The tt deck: 27 s of CPU before, 9 s after.
Aevt evq evpd
.model evpd d_pulldown
.csparam vs={vdd}
.control
* The sweeps at reltol 1e-5: started from the point before, at ngspice's 1e-3 a point can be
* accepted short of its solution (mismatch sample 29 at 1.3 V: 0.33798 % against 0.34101 %
* from cold points; bu_step_mv at tt 0.32677 against 0.32686 at 1e-4). At 1e-5 the three
* corners and 30 samples give the cold points' figures to 7 digits, but for four mismatch
* figures 1e-5 % apart (two solutions, each kept at reltol 1e-7). The transient is back at 1e-3.
option reltol=1e-5
* 20 mV steps, 46 points (10 mV gave the same worst of the 30 samples, 1.265755 %, and the
* same corner figure at tt)
* UP only: upb low, dn low
dc Vctl 0.4 1.3 0.02
* DN only: upb high, dn high
alter Vupb dc=$&vs
alter Vdn dc=$&vs
dc Vctl 0.4 1.3 0.02
let iup = dc1.i(vctl)
let idn = -i(vctl)
let mmv = 200*abs(iup - idn)/(iup + idn)
let icv = (iup + idn)/2*1e6
let pup = -dc1.i(vdp)*vs*1e3
let pdn = -i(vdp)*vs*1e3
let pwv = (pup + pdn + abs(pup - pdn))/2
meas dc mismatch_pct max mmv
meas dc icp_ua avg icv
meas dc pump_power_mw max pwv
* both on: upb low, dn high (dc3); both off: upb high, dn low (dc4); 50 mV steps (0.85 V
* on the grid; their largest steps fall on grid points)
alter Vupb dc=0
dc Vctl 0.4 1.3 0.05
alter Vupb dc=$&vs
alter Vdn dc=0
dc Vctl 0.4 1.3 0.05
let bustep = 1e3*abs(dc3.v(xp.bu) - dc4.v(xp.bu))
let bdstep = 1e3*abs(dc3.v(xp.bd) - dc4.v(xp.bd))
let buon = dc3.v(xp.bu)
let bdon = dc3.v(xp.bd)
meas dc bu_step_mv max bustep
meas dc bd_step_mv max bdstep
meas dc bu_on_v find buon at=0.85
meas dc bu_off_v find v(xp.bu) at=0.85
meas dc bd_on_v find bdon at=0.85
meas dc bd_off_v find v(xp.bd) at=0.85
option reltol=1e-3
* save from 39.5 ns: the fourth period, pulse and tail (the first three settle the nodes, to
* 0.6 % of the charge a period: periods 3, 4, 5 at tt gave -6.572, -6.529, -6.487e-16 C, about
* 0.04 ps a period, in a run to 77 ns with these steps)
tran 2p 52n 39.5n 5p
let qv = integ(i(vctl))
let nq = length(qv)
let pulse_offset_ps = qv[nq-1]/(dc2.icp_ua*1e-6)*1e12
print pulse_offset_ps
.endc
.end

* Tervane bias bench: tv_bias from a 1 us supply ramp 0 -> {vdd}, en tied to vdd
* Loads: ib_cp into a diode-connected PMOS like the pump's input (pfet_01v8 30/1.5),
* ib_op into one like the op-amp's bias diode (pfet_01v8 10/2), both on the ramped supply.
*   startup_us       time from the ramp's start after which the current into ib_cp stays
*                    within 5 % of its final value (last crossing of the 95 % or 105 % level,
*                    interpolated)
*   iref_ua          final current into ib_cp (at 3 us)
*   iop_ua           final current into ib_op
*   bias_power_mw    the block's own supply power, final
*   iref_supply_pct  spread of the ib_cp current over a 1.71-1.89 V DC sweep, % of its value
*                    at {vdd}
* Fails when the transient, the sweep or a measurement fails (signoff voids the run).
Vsup vdd 0 pwl(0 0 1u {vdd})
Vmb vdd vddb 0
XB vddb 0 vdd ib_cp ib_op tv_bias
* loads: meters in series with the diodes
Vmc vdd lc 0
XLC ib_cp ib_cp lc vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
Vmo vdd lo 0
XLO ib_op ib_op lo vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cwcp ib_cp 0 10f
Cwop ib_op 0 10f
.options method=trap
.csparam vs={vdd}
.control
tran 1n 3u 0 2n
let icp = i(vmc)
let nt = length(icp)
let ifin = icp[nt-1]
let iref_ua = ifin*1e6
let iop_ua = i(vmo)[nt-1]*1e6
let bias_power_mw = i(vmb)[nt-1]*vs*1e3
* relative distance from the final value; its last crossing of 5 % is the start-up time
let dev = abs(icp/ifin - 1)
let t_us = time*1e6
meas tran startup_us find t_us when dev=0.05 cross=LAST
print iref_ua iop_ua bias_power_mw
dc Vsup 1.71 1.89 0.01
let idc = i(vmc)
let iref_supply_pct = 100*(vecmax(idc) - vecmin(idc))/mean(idc)
print iref_supply_pct
.endc
.end

* tv_loopcap: the loop filter, a capacitor alone (the loop is first order: injection resets the
* phase every reference cycle). sky130_fd_pr__cap_mim_m3_1, top plate (c0) on vctl, bottom plate
* (c1) on vss.
* C from the loop gain: beta = N Icp |Kt| / C = 0.157 (2 MHz at 80 MHz). The loop bench measured
* Icp = 98.5 uA and |Kt| = 0.792 ns/V per output period at 640 MHz, tt (schematic), so
* C = 8 x 98.5 uA x 0.792 ns/V / 0.157 = 3.97 pF: nu = 9 units.
* Array: nu = 9 units of wu x wu = 14.85 x 14.85 um drawn (1985 um2 in all). The kit adds 0.15 um
* to each side (sw_cap_mim_dw), so a unit is 15.0 x 15.0 um effective x 2.0 fF/um2 = 450 fF, and
* the array 4.05 pF nominal (8 units gave 3.60 pF at tt, 4.07 pF with the high cap set of ss_hot,
* 3.16 pF with the low set of ff_cold; bring-up deck loopcap.sp, schematic).
* To set C from the measured line gain: change nu (450 fF a step) or wu (C = nu 2 fF (wu+0.15)^2,
* wu at most 30 um), here and nowhere else.
* Leakage: the kit's MIM model is an ideal capacitor (no leakage term) and a MIM dielectric leaks
* far less than the junctions on vctl; those (pump output, tv_vcinit's switches) are counted in
* their blocks against the 1 mV/us holdover drift budget (3.6 nA on 3.6 pF).
.subckt tv_loopcap vctl vss
.param nu=9 wu=14.85
* nu identical units in parallel (instance multiplier m); vss is the bottom plate, the plate
* nearer the substrate, so its parasitic to substrate sits on vss, not on vctl
XC1 vctl vss sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} m={nu}
.ends tv_loopcap

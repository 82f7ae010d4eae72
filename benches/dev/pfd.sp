* tv_pfd bring-up: six 80 MHz reference cycles, each with one window of 500 ps, through a
* stand-in for the mux's gates (kit nand2 + inv: ref_pd = ref AND win, fb_pd = fbk AND win),
* sources of 300 ohm with 80 ps edges. Outputs loaded with a pump switch gate each
* (upb: pfet 4/0.15; dn: nfet 2/0.15) and 4 fF of wire.
* Cycles (window from c to c+500p):
*  0 lock: ref and fbk at c+100p        1 ref precedes by 100 ps      2 fbk precedes by 100 ps
*  3 early ref (rises 300 ps before the window; UP from the opening)
*  4 late ref (after the close; DN until the close)          5 lock again
* Runs with benches/dev/run.sh benches/dev/pfd.sp CORNER.
.include header.inc
.include netlist.inc
.include ../../../spice/tv_pfd.spice
.options method=trap
.param tc=12.5n
Vdd vdd 0 {vsup}
Vdut vddut 0 {vsup}
* window: c .. c+500p for cycles starting at 2n
Vwin swin 0 pulse(0 {vsup} 2n 80p 80p 420p {tc})
Rwin swin win 300
* reference: 80 MHz, half-period high; per-cycle phase from a PWL
Vref sref 0 pwl(0 0
+ 2.1n 0 2.18n {vsup} 8.35n {vsup} 8.43n 0
+ 14.6n 0 14.68n {vsup} 20.85n {vsup} 20.93n 0
+ 27.2n 0 27.28n {vsup} 33.45n {vsup} 33.53n 0
+ 39.2n 0 39.28n {vsup} 45.45n {vsup} 45.53n 0
+ 52.7n 0 52.78n {vsup} 58.95n {vsup} 59.03n 0
+ 64.6n 0 64.68n {vsup} 70.85n {vsup} 70.93n 0)
* ring feedback: 640 MHz-like pulses (high 780 ps) at the ring's 8th edge
Vfbk sfbk 0 pwl(0 0
+ 2.1n 0 2.18n {vsup} 2.88n {vsup} 2.96n 0
+ 14.7n 0 14.78n {vsup} 15.48n {vsup} 15.56n 0
+ 27.1n 0 27.18n {vsup} 27.88n {vsup} 27.96n 0
+ 39.6n 0 39.68n {vsup} 40.38n {vsup} 40.46n 0
+ 52.1n 0 52.18n {vsup} 52.88n {vsup} 52.96n 0
+ 64.6n 0 64.68n {vsup} 65.38n {vsup} 65.46n 0)
Rref sref ref 300
Rfbk sfbk fbk 300
* mux stand-in: matched AND gates
XGA ref win 0 0 vdd vdd refpdb sky130_fd_sc_hd__nand2_1
XGB refpdb 0 0 vdd vdd ref_pd sky130_fd_sc_hd__inv_2
XGC fbk win 0 0 vdd vdd fbpdb sky130_fd_sc_hd__nand2_1
XGD fbpdb 0 0 vdd vdd fb_pd sky130_fd_sc_hd__inv_2
Cwa ref_pd 0 2f
Cwb fb_pd 0 2f
Cwwin win 0 10f
XDUT vddut 0 ref_pd fb_pd win upb dn tv_pfd
* pump switch gates and wires
XLP lp upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN ln dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rlp lp 0 10k
Rln ln vdd 10k
Cwup upb 0 4f
Cwdn dn 0 4f
.csparam vs={vsup}
.tran 1p 76n
.control
run
let vh = vs/2
* cycle 0: lock
meas tran u0f when v(upb)=$&vh fall=1 from=1.5n to=14n
meas tran u0r when v(upb)=$&vh rise=1 from=1.5n to=14n
meas tran d0r when v(dn)=$&vh rise=1 from=1.5n to=14n
meas tran d0f when v(dn)=$&vh fall=1 from=1.5n to=14n
* cycle 1: ref precedes
meas tran u1f when v(upb)=$&vh fall=1 from=14n to=26.5n
meas tran u1r when v(upb)=$&vh rise=1 from=14n to=26.5n
meas tran d1r when v(dn)=$&vh rise=1 from=14n to=26.5n
meas tran d1f when v(dn)=$&vh fall=1 from=14n to=26.5n
* cycle 2: fbk precedes
meas tran u2f when v(upb)=$&vh fall=1 from=26.5n to=39n
meas tran u2r when v(upb)=$&vh rise=1 from=26.5n to=39n
meas tran d2r when v(dn)=$&vh rise=1 from=26.5n to=39n
meas tran d2f when v(dn)=$&vh fall=1 from=26.5n to=39n
* cycle 3: early reference, UP from the opening
meas tran w3r when v(win)=$&vh rise=1 from=39n to=51.5n
meas tran u3f when v(upb)=$&vh fall=1 from=39n to=51.5n
meas tran u3r when v(upb)=$&vh rise=1 from=39n to=51.5n
meas tran d3r when v(dn)=$&vh rise=1 from=39n to=51.5n
* cycle 4: late reference, DN until the close
meas tran w4f when v(win)=$&vh fall=1 from=51.5n to=64n
meas tran d4r when v(dn)=$&vh rise=1 from=51.5n to=64n
meas tran d4f when v(dn)=$&vh fall=1 from=51.5n to=64n
meas tran up4max max v(upb) from=51.5n to=64n
meas tran up4min min v(upb) from=51.5n to=64n
* cycle 5: lock again
meas tran u5f when v(upb)=$&vh fall=1 from=64n to=76n
meas tran u5r when v(upb)=$&vh rise=1 from=64n to=76n
meas tran d5r when v(dn)=$&vh rise=1 from=64n to=76n
meas tran d5f when v(dn)=$&vh fall=1 from=64n to=76n
* outside windows: nothing may pump (upb high, dn low) between windows
meas tran upmin_out min v(upb) from=3n to=14n
meas tran dnmax_out max v(dn) from=3n to=14n
meas tran iavg avg i(Vdut) from=2n to=77n
let up_lock_ps = (u0r - u0f)*1e12
let dn_lock_ps = (d0f - d0r)*1e12
let skew_on_ps = (d0r - u0f)*1e12
let skew_off_ps = (d0f - u0r)*1e12
let up_lead_ps = (u1r - u1f)*1e12
let dn_lead_ps = (d1f - d1r)*1e12
let up_lag_ps = (u2r - u2f)*1e12
let dn_lag_ps = (d2f - d2r)*1e12
let up_early_ps = (u3r - u3f)*1e12
let early_delay_ps = (u3f - w3r)*1e12
let dn_late_ps = (d4f - d4r)*1e12
let late_close_ps = (d4f - w4f)*1e12
let up5_ps = (u5r - u5f)*1e12
let dn5_ps = (d5f - d5r)*1e12
let skew5_ps = (d5r - u5f)*1e12
let p_uw = -iavg*vs*1e6
print up_lock_ps dn_lock_ps skew_on_ps skew_off_ps up_lead_ps dn_lead_ps up_lag_ps dn_lag_ps
print up_early_ps early_delay_ps dn_late_ps late_close_ps up4min up5_ps dn5_ps skew5_ps
print upmin_out dnmax_out p_uw
.endc
.end

* tv_div8 bring-up on a stand-in ring: a 5-stage ring of plain inverters (load caps cs set the
* frequency; the real line's starved stages are not in this bench) closed through a kit-gate
* NAND mux stand-in (sel = win OR frc), taps = s2 and s4 through two inverters each.
* The reference (fref, 300 ohm source, kit inverters) is held on the line by frc until
* trel, just after a reference rising edge; frcb = not frc is the divider's rstb.
* Measures, against fbk's 8th and 16th rising edges after the restart: the window's opening
* advance and closing lag in fractions of T (T = the mean fbk period over the first 8 cycles).
* Parameters: fref, cs (set by the caller for the frequency), inj (1 = inj_en high).
.include header.inc
.include netlist.inc
.include ../../../spice/tv_div8.spice
.options method=trap
.param fref=80e6 cs=20f inj=1
.param tref={1/fref}
.param t0={2*tref+0.2n}
.param trel={t0+0.15n}
Vdd vdd 0 {vsup}
Vdut vddut 0 {vsup}
* reference: rises at 0.2 ns + k tref
Vref sref 0 pulse(0 {vsup} 0.2n 80p 80p {tref/2-80p} {tref})
Rref sref refa 300
XB1 refa 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
XB2 refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
* force: high from the start until trel (150 ps after the reference edge at t0)
Vfrc sfrc 0 pwl(0 {vsup} {trel} {vsup} {trel+80p} 0)
Rfrc sfrc frc 300
XB3 frc 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
Vinj sinj 0 {inj*vsup}
Rinj sinj inj_en 300
* mux stand-in: lin = sel ? ref : fbk, sel = win OR frc
XM1 win frc 0 0 vdd vdd selb sky130_fd_sc_hd__nor2_1
XM2 selb 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1
XM3 ref sel 0 0 vdd vdd na sky130_fd_sc_hd__nand2_1
XM4 fbk selb 0 0 vdd vdd nb sky130_fd_sc_hd__nand2_1
XM5 na nb 0 0 vdd vdd lin sky130_fd_sc_hd__nand2_2
* line stand-in: five inverting stages with load caps
XS1N s1 lin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P s1 lin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N s2 s1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3N s3 s2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3P s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4N s4 s3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5N fbk s4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5P fbk s4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cs1 s1 0 {cs}
Cs2 s2 0 {cs}
Cs3 s3 0 {cs}
Cs4 s4 0 {cs}
Cs5 fbk 0 {cs}
* tap buffers: two inverters each, non-inverting
XT1N t1b s2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P t1b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT2N tap1 t1b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2P tap1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3N t2b s4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3P t2b s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT4N tap2 t2b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4P tap2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwt1 tap1 0 3f
Cwt2 tap2 0 3f
* the divider and its loads: q and div 10 fF each; win: the stand-in's gates plus 10 fF
XDUT vddut 0 tap1 tap2 rstb inj_en win div q0 q1 q2 q3 tv_div8
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cdiv div 0 10f
Cwin win 0 10f
.csparam vs={vsup}
.csparam t0c={t0}
.csparam tstop={t0+2.6*tref}
.tran 2p {t0+2.6*tref}
.control
run
let vh = vs/2
meas tran fb1 when v(fbk)=$&vh rise=1 td=$&t0c
meas tran fb8 when v(fbk)=$&vh rise=8 td=$&t0c
meas tran fb9 when v(fbk)=$&vh rise=9 td=$&t0c
meas tran fb16 when v(fbk)=$&vh rise=16 td=$&t0c
meas tran fb17 when v(fbk)=$&vh rise=17 td=$&t0c
meas tran wr1 when v(win)=$&vh rise=1 td=$&t0c
meas tran wf1 when v(win)=$&vh fall=1 td=$&t0c
meas tran wr2 when v(win)=$&vh rise=2 td=$&t0c
meas tran wf2 when v(win)=$&vh fall=2 td=$&t0c
meas tran refr when v(ref)=$&vh rise=1 td=$&t0c
meas tran iavg avg i(Vdut) from=$&t0c to=$&tstop
let tper = (fb8 - fb1)/7
let tper2 = (fb16 - fb9)/7
let fout_mhz = 1e-6/tper
let open1_t = (fb8 - wr1)/tper
let close1_t = (wf1 - fb8)/tper
let open2_t = (fb16 - wr2)/tper2
let close2_t = (wf2 - fb16)/tper2
let open1_ps = (fb8 - wr1)*1e12
let close1_ps = (wf1 - fb8)*1e12
let ref_vs_fb8_ps = (refr - fb8)*1e12
let p_uw = -iavg*vs*1e6
print fout_mhz open1_t close1_t open2_t close2_t open1_ps close1_ps ref_vs_fb8_ps p_uw
wrdata ring.txt v(fbk) v(win) v(tap1) v(tap2) v(q0) v(q3) v(div) v(rstb) v(lin) v(ref)
.endc
.end

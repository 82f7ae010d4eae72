* tv_lockwin: lock-window sampler (architecture, section 2; second design review S1).
* Clocked from the ring, once a window, it samples the reference itself (not the PFD's outputs):
*   early = the reference already high a tolerance before fbk's rising edge: sampled on taps4's
*           rising edge (the line's buffered s4, a stage and a buffer less the out inverter
*           before fbk's rise: s4's rise makes s5 fall and the out inverter raise fbk), through
*           a NAND with win and an inverter, with the reference through two more inverters:
*           since s5 has no bank the tap's advance is small (about 20 ps at tt) and the
*           tolerance is mostly gate delay;
*   late  = the reference still low a tolerance after fbk's rising edge: sampled on fbk's rise
*           through a NAND with win and five inverters. This edge must be the ring's own: every
*           line tap after fbk's edge follows the injected (reference) edge inside the window,
*           so a tap after fbk would never see a late reference. Its tolerance is gate
*           delays and the flop's aperture, not a stage: it does not scale with T (the modes
*           bench measures both tolerances per corner as fractions of T). With one inverter it
*           was 0.026 T (40 ps) at tt, too near the 20 ps in-lock offset; two more inverters
*           bring it near the early side's 0.05 T.
* Both clocks are gated by win (high 0.25-0.45 T before to 0.2-0.35 T after fbk's armed edge),
* so each flop samples once a reference period, at the armed edge, whatever the reference does:
* a reference anywhere in or out of the window, or stuck, is seen (stuck high: early; stuck
* low: late). No window (injection off: search, holdover, bypass), no sample: the flags keep
* their last values, and they are unknown after power-up until the first window.
*
* Outputs: early, late, active-high PULSES, one a dirty reference period: each flop holds its
* sample (updated inside the window, about 0.05 T after fbk's armed edge) and its output is that
* sample gated by NOT win, so it is high from the window's close to the next window's opening
* (about 7.5 T) in each period whose armed edge was early (late), and low otherwise. Gated so,
* the output never changes while a sample is taken (no glitch), and a run of dirty periods gives
* one rising edge each: the logic's counters (tv_lockdet) clock on those edges in the ring's
* domain and the reference domain reads the counts through synchronisers. With no window
* (injection off: search, holdover, bypass) an output holds its last level and gives no edge.
* Ports: ref (tv_refbuf's output, the mux's ref pin), fbk (the line's out, the mux's fbk pin),
* taps4 (the line's buffered s4), win (the divider's window), early, late.
* Loads on the mux's pins: ref and fbk each see one equal NAND2 input (0.84/1.68 um), so the
* pins' match is kept in the window; win sees one minimum inverter (about 2 fF with its wire).
* Power: the cell's gates switch once a reference period (inside the window) and the pins' gate
* capacitance with the ring; the modes bench measures the cell's supply on its own source
* (lockwin_power_uw); budget 0.05 mW.
.subckt tv_lockwin vdd vss ref fbk taps4 win early late
* ---- window: winb = NOT win (win's one load, minimum), wind = NOT winb (win buffered, for the
* gates below; static while a window is open, not a timed edge)
XMNW winb win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPW winb win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMND wind winb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPD wind winb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* ---- input gates, equal on ref and fbk: NAND2 of 0.84/1.68 um, the pin on the lower
* (source-grounded) NMOS, so the pin's load hardly depends on the other input; fbk's other input
* is wind (fbkn toggles only inside a window: the ring's 640 MHz edges do not run through the
* cell; with inverters on fbk and taps4 the cell's switched capacitance gave an estimate near
* the 0.05 mW budget), ref's is tied high (about 3.5 fF on each pin, the same on both in the
* window, where the mux's pins must match). refn drives both flops' masters: with a minimum
* inverter its edge took 64 ps and an early reference 0.08 T ahead reached the master too late
* (modes bench, tt)
XMNR1 refn vdd xr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNR2 xr ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPR1 refn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPR2 refn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNF1 fbkn wind xf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNF2 xf fbk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPF1 fbkn fbk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPF2 fbkn wind vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* the late clock: fbkn (falls at fbk's rise inside the window) through five minimum inverters,
* ckl = NOT fbk5 rises; the delay sets the late tolerance near 0.05 T at tt (with one gate it was
* 0.026 T, too near the 20 ps in-lock offset; with three, on the line whose s5 has no bank, 0.027 T)
XMNF3 fbk2 fbkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF3 fbk2 fbkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNF4 fbk3 fbk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF4 fbk3 fbk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNF5 fbk4 fbk3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF5 fbk4 fbk3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNF6 fbk5 fbk4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF6 fbk5 fbk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNL ckl fbk5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPL ckl fbk5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* the early clock: t4n = NAND(taps4, wind) falls at taps4's rise inside the window (taps4 is low
* when the window opens), cke = NOT t4n rises: two gates, as the late clock's first and last
XMNT1 t4n wind xt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT2 xt taps4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPT1 t4n taps4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPT2 t4n wind vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNE cke t4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPE cke t4n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* ---- the two samplers, the same static flop, D = NOT the reference: qe = refe at cke's
* rise (low: the reference was high, early), ql = refn at ckl's rise (high: the reference was
* still low, late)
* the early sampler's D through two more inverters (refe, about 45 ps at tt): with s5 built
* without a bank, taps4 rises only about 20 ps before fbk and the early tolerance read 0.016 T
* at tt, under the 20 ps in-lock offset; the delay moves the early sample that much earlier
XMNE1 refe1 refn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPE1 refe1 refn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNE2 refe refe1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPE2 refe refe1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xfe vdd vss refe cke qe tv_lockwin_dff
Xfl vdd vss refn ckl ql tv_lockwin_dff
* output gates: early = NOR(qe, wind) (the sample outside the window), late = NOR(qlb, wind) with
* qlb = NOT ql; into the logic's counter clock and 20 um of wire (about 5 fF)
XMNO1 early qe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO2 early wind vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO1 xpo1 wind vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPO2 early qe xpo1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNO3 qlb ql vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO3 qlb ql vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNO4 late qlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO5 late wind vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO4 xpo2 wind vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPO5 late qlb xpo2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* ---- wire estimates (length x about 0.1 fF/um for metal 1 at minimum width, area and fringe):
* ref and fbk from the mux's pins, 20 um each (equal, so the pins stay matched); win from the
* divider, 20 um; the clocks inside the cell, 10 um (taps4's wire is in tv_line's estimates)
Cwref ref vss 2f
Cwfbk fbk vss 2f
Cwwin win vss 2f
Cwcke cke vss 1f
Cwckl ckl vss 1f
.ends tv_lockwin

* Static master-slave D flop, rising edge, q = d at the clock's rise (transmission gates, clocked
* keepers). Master transparent while ck is low (node a follows d), slave while ck is high.
* The master's gate closes one inverter (ckb) after ck rises: that inverter and the input
* gate (refn) set the aperture, equal for both samplers. Small devices: it clocks once
* a reference period and drives only the output gate.
.subckt tv_lockwin_dff vdd vss d ck q
* local clocks: ckb = NOT ck, ckd = NOT ckb, cki = NOT ckd (the master keeper's PMOS enable,
* falling only after the master's gate is off: with that PMOS on ckb it turned on as the gate
* began to close and pulled a marginal sample back, modes bench, tt)
XMC1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC3 ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC4 ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC5 cki ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC6 cki ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* master gate d -> a, on while ck is low (NMOS gate ckb, PMOS gate ckd); 0.84 um, so a follows d
* closely and a sample is decided by the gate's close, not by a's lag
XMT1 d ckb a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMT2 d ckd a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ab = NOT a
XMI1 ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* master keeper ab -> a while ck is high (clocked inverter, weak: 0.42/1 um devices, so that it
* holds a but cannot pull back a sample that a has just taken; at 0.42/0.3 it pulled a marginal
* sample back while ab was still switching and an early reference 0.08 T ahead read clean:
* modes bench, tt)
XMK1 a ab xk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK2 xk1 ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 a ab xk2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK4 xk2 cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave gate ab -> s, on while ck is high (NMOS gate ckd, PMOS gate ckb)
XMT3 ab ckd s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4 ab ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* q = NOT s = d at the clock's rise
XMI3 q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI4 q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slave keeper q -> s while ck is low
XMK5 s q xk3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK6 xk3 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK7 s q xk4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK8 xk4 ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tv_lockwin_dff

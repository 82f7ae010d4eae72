* tv_div8: TSPC Johnson divide-by-8 on the line's taps, with the injection window.
* Ports: tap1, tap2 = buffered s2, s4 of the line (polarity of the line's input); rstb (active
* low: the mux's frcb, released at the reference's rising edge that restarts the ring);
* inj_en (injection on, active high); win (window, active high: to the mux's select and the
* PFD); div (divided clock, 50 %, = q3); q0..q3 (Johnson state, 0000 after reset).
*
* Timing (ring edges, T = output period, fbk rising at 0): tap2 falls one stage less its buffer
* before fbk rises and rises about 0.5 T after; tap1 rises about 0.33 T after (640 MHz, tt, on
* the line and mux of this writing: mux about 150 ps, stage 123 ps, tap buffer 116 ps).
* NOR(tap1, tap2) is high from tap2's fall to tap1's rise each period: the window, armed one
* period in eight.
* The counter clocks on tap2's rise (about 0.5 T after fbk's rise, far from both window edges),
* so the arming state changes only while tap2 is high and the window gate is shut.
*   clock edge k (k = 0 is the first after the restart) -> state S(k+1); S0 = 0000 is the
*   reset state and again the state after edge 7: armed = S0, so the window surrounds fbk's
*   8th rising edge after the restart (and every 8th after).
* The window gate is one NOR3 stage: opening = tap2's fall + one gate (the opening must precede
* fbk by 0.03-0.05 T, and a tap edge precedes it by only a stage less the tap buffer). On the
* line and mux of this writing the opening comes about 0.04 T AFTER fbk's rising edge and the
* closing about 0.40 T after it (640 MHz, tt): the tap buffer (~116 ps) nearly cancels the
* stage (~123 ps). The fix needs the line (see the divider's design notes).
* inj_en is retimed by a flop on div's rise (entry to state S4, mid-way between windows); that
* flop is cleared by rstb, so no window opens at the restart (state S0 with both taps low).
* Johnson feedback d0 = NOR(q3, q1b.q2) (equal to q3b on the 8 valid states): every one of the
* 16 power-up states reaches the valid sequence within 5 clocks.

* ---- TSPC flop, rising edge, asynchronous active-low reset to q = 0 ----
* a: p-precharged input stage (transparent while clk low); b: precharged high while clk low,
* evaluates on clk's rise; qb: output stage, written while clk high, held while clk low; q =
* not qb (static driver for the outputs and the next flop). rstb low forces qb high through a
* PMOS and cuts qb's pull-down, with the clock running or stopped.
.subckt tv_div8_tspc vdd vss d clk rstb q qb
XM1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* b stage: a's device at b (isolates b from the inner node while a is low: no charge sharing)
XM4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 b a n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qb stage: clk's device at qb (isolates qb while clk is low); three in series, weaker than
* the b stage's discharge so qb dips little while b falls after clk's rise
XM7 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM10 n3 b n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM11 n4 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* q driver: 10 fF of output load plus the next flop and the decode
XM12 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends tv_div8_tspc

.subckt tv_div8 vdd vss tap1 tap2 rstb inj_en win div q0 q1 q2 q3

* ---- counter clock: tap2 buffered (tap2 sees one inverter; clk drives 5 flops) ----
XC1 clkb tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC2 clkb tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XC3 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC4 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cwclk clk vss 4f

* ---- Johnson counter: q0 <- d0, q1 <- q0, q2 <- q1, q3 <- q2 ----
XF0 vdd vss d0 clk rstb q0 qb0 tv_div8_tspc
XF1 vdd vss q0 clk rstb q1 qb1 tv_div8_tspc
XF2 vdd vss q1 clk rstb q2 qb2 tv_div8_tspc
XF3 vdd vss q2 clk rstb q3 qb3 tv_div8_tspc
* self-correcting feedback d0 = NOR(q3, AND(qb1, q2)) (AOI21)
XA1 d0 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 d0 qb1 na1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3 d0 q2 na1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA4 na1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA5 d0 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA6 d0 qb1 na2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA7 na2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- div = q3 through its own driver (from qb3, so q3's load doesn't slow it) ----
XD1 div qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2 div qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ---- inj_en retimed on q3's rise (entry to S4), cleared by rstb ----
XFE vdd vss inj_en q3 rstb en enb tv_div8_tspc

* ---- arming: c = NAND3(qb0, qb3, en) = not (state S0 and injection enabled), straight from
* the flops' qb nodes (one stage earlier than q) so that tap2 rise -> clk -> qb -> c settles
* within T/2 (500 ps at 1 GHz, ss_hot). c drives the window gate's 16 um PMOS.
XR1 c qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2 c qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3 c en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR4 c qb0 ar1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5 ar1 qb3 ar2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6 ar2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- window: win = NOR3(c, tap1, tap2), one stage into ~35 fF (mux select, PFD gates, PFD) ----
* pull-up: c (static while the window is open) at the supply, wide; tap1 (low for 0.2 T
* before the opening) next; tap2 (the opening edge) at the output, so the stack's inner
* nodes are already high when tap2 falls. Pull-down: tap1's rise closes the window.
XW1 w1 c vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XW2 w2 tap1 w1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XW3 win tap2 w2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XW4 win c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW5 win tap1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW6 win tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wire estimates: the decode and the window gate sit beside the flops
Cwd0 d0 vss 1f
Cwarm c vss 2f
Cwwin win vss 2f
.ends tv_div8

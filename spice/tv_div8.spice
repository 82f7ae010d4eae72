* tv_div8: TSPC Johnson divide-by-8 on the line's taps, with the injection window.
* Ports: tap1, tap2 = the line's window taps (tv_line: tap2 from fbk through one replica stage
* and an inverter, tap1 through two replica stages and a buffer); rstb (active low: the mux's
* frcb, released at the reference's rising edge that restarts the ring); inj_en (injection on,
* active high); win (window, active high: to the mux's select and the PFD); div (divided clock,
* 50 %, = q3); q0..q3 (Johnson state, 0000 after reset).
*
* Timing (T = output period, fbk rising at 0; architecture, section 1):
*   tap2 falls about 0.36 T before fbk rises (a stage and an inverter after fbk's fall) and rises
*   as long after fbk rises; tap1 rises about 0.25 T after fbk rises (two stages and a buffer)
*   and falls half a period later. "tap2 low OR tap1 low" covers -0.36 T .. +0.25 T, longer than
*   the half-period a gate of two 50 % signals could give, with no gap (tap1 falls before tap2
*   rises).
*   win = NOT(armb OR (tap2 AND tap1)), one AOI21: it opens on tap2's fall and closes on tap1's
*   rise in the armed period only. Both taps come from fbk's own edges, launched before the
*   window: a late or missing reference cannot hold the window open.
*   The counter clocks on tap2's fall (clk = NOT tap2, at the opening of every period's window
*   slot); the arming flop clocks on tap1's rise (the close) and holds armb from one close to
*   the next, so armb changes only in the gap between the close and the next opening (about
*   0.4 T) and is stable across every window. Its D is S7 AND en: the counter reaches S7 at the
*   opening of fbk's 7th period after the restart (clock k, k = 1.., gives state k mod 8; the
*   first clock is about 0.64 T after the restart, well after the reset's release), the arming
*   flop takes it at the close after fbk's 7th rising edge, and the window surrounds fbk's 8th
*   rising edge (and every 8th after); at the next close it reads S0 and disarms.
* inj_en is retimed by a flop on q3's rise (entry to S4, mid-way between windows); that flop and
* the arming flop are cleared by rstb (armb high), so no window opens during the hold and the
* restart.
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
* wire estimates: inner nodes 2 um (0.3 fF), qb 5 um (0.8 fF); q's 10 um is at the divider's
* level (a flop's q there, or the output port's wire)
Cwa a vss 0.3f
Cwb b vss 0.3f
Cwqb qb vss 0.8f
.ends tv_div8_tspc

.subckt tv_div8 vdd vss tap1 tap2 rstb inj_en win div q0 q1 q2 q3

* ---- counter clock: clk = NOT tap2 through three inverters (tap2 sees 2.5 um; clk drives the
* four counter flops, 15 um of gate, with edges of a few tens of ps)
XC1 ck1 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC2 ck1 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XC3 ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XC4 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XC5 clk ck2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XC6 clk ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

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

* ---- arming: D = S7 AND en = q3 AND qb2 AND en (NAND3 + inverter; settled half a period
* before the arming clock), flop on tap1's rise (the close), armb = NOT q. Reset gives q = 0,
* armb high: disarmed.
XR1 an q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2 an qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR3 an en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR4 an q3 ar1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XR5 ar1 qb2 ar2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XR6 ar2 en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XR7 armd an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR8 armd an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* arming clock: tap1 through two inverters (tap1 sees 2.5 um)
XK1 ak1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK2 ak1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK3 ack ak1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XK4 ack ak1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XFA vdd vss armd ack rstb arm armqb tv_div8_tspc
* armb driver: the window gate's 12 um PMOS and 0.84 um NMOS
XR9 armb arm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XR10 armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* ---- window: win = NOT(armb OR (tap2 AND tap1)), one AOI21 into ~35 fF (the mux's select
* NOR and PFD gates, the PFD's win input, the wire). Pull-up: armb (static through the window)
* at the supply, wide; tap2 (the opening edge) and tap1 (holds win after tap2 rises) in
* parallel at the output. Pull-down: tap1 (the closing edge) at the output over tap2 (high
* since 0.14 T); armb (disarmed periods) beside them.
XW1 w1 armb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XW2 win tap2 w1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW3 win tap1 w1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW4 win tap1 w2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW5 w2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW6 win armb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- wire estimates (removed once drawn): metal 1 / 2 at 0.16 fF/um (the line's header gives
* the basis). clk: 25 um along the four counter flops; ack: 5 um to the arming flop; the clock
* buffers' inner nodes, the decode and the window gate's inner nodes 2-5 um; each flop's q to
* the next flop and the decode 10 um, qb 5 um (in the flop cell); armb 10 um; win: 40 um to the
* mux's select and PFD gates and the PFD; div and q0..q3: 30 um each toward the logic.
Cwclk clk vss 4f
Cwck1 ck1 vss 0.5f
Cwck2 ck2 vss 0.8f
Cwak1 ak1 vss 0.5f
Cwack ack vss 0.8f
Cwd0 d0 vss 1f
Cwan an vss 0.8f
Cwarmd armd vss 0.5f
Cwarm arm vss 0.8f
Cwarmb armb vss 1.6f
Cwen en vss 1.6f
Cwwin win vss 6.4f
Cwdiv div vss 4.8f
Cwq0 q0 vss 4.8f
Cwq1 q1 vss 4.8f
Cwq2 q2 vss 4.8f
Cwq3 q3 vss 4.8f
.ends tv_div8

# Tervane design notes

One short note for each design failure met: what failed (the block, the symptom and the run that
showed it), its cause and its fix. Figures are the schematic's (hand-written SPICE with junction
areas and estimated wire loads) unless the note says extracted layout (the drawn PFD and pump,
tv_pfdcp), model, logic or noise estimate. The block notes in doc/notes/ keep the full figures,
run conditions and open items: "The low-spur charge pump: tv_pump, tv_pump_opamp, tv_bias"; "The
ring: tv_line, tv_mux and the line bench"; "Timing blocks: tv_pfd and tv_div8 (notes)"; "Small
analog blocks: tv_refbuf, tv_outbuf, tv_loopcap, tv_vcinit"; "Measurements (benches/measure.py):
failures met"; the loop, modes, noise, supply, flow and logic notes; model/README.md. CI's time is
the last note ("CI time"); where a run's time went is doc/ci-time.md (scripts/time_table.py).

## Index

- Loop integration: the first milestone's transistor loop (window timing, restart, loop gain).
- Pump and bias: tv_bias's start-up and stability; tv_pump's matching and short-pulse charge.
- Line and mux: tuning range and gain, path match, duty, the restart's first period, bypass
  through the force flop.
- Divider and window: the window's timing, at ss_hot and at 1 GHz.
- PFD: the reset pulse, the output skew over corners.
- Small blocks: tv_refbuf, tv_outbuf, tv_vcinit (settling, leakage, the kick at holdover entry).
- Measurements: benches/measure.py.
- Model: the edge-by-edge model's tests.
- The logic and its bench: the cocotb bench of tv_logic.
- Noise estimate's inputs: benches/noise.py.
- The model and loop benches: block measurements, presets.
- Modes, the lock window and the modes bench: tv_lockwin, stuck references.
- The reference-low latch in the mux: the stuck-high reference.
- The ring on the revised window: wire estimates, one-gate ends, replica taps.
- The second milestone's sign-off run: noise at ff_cold, the lock window's pulses.
- The loop in two runs: the settling run and the transistor runs.
- The entry to TRACK: the pump's bias from the search (design review V3).
- The lock window's tolerances in the model: the replay.
- Failures met in the fresh-clone CI runs: time-outs, a pending key, ff_cold stops, make's -j.
- The logic's flow: setup and hold on the routed layout.
- Sweeps; Crossings: no failure, the thinnest points.
- The supply bench: the supply_jitter miss, the bench's measure.
- The model package, the datasheet's generator.
- The PFD and pump drawn: tv_pfdcp.
- The drawn block's null: three attempts.
- The null over corners: the switch drivers, the discharge node, the redrawn block.
- The PFD and pump as a charge table; the step from the settled error.
- The loop on the redrawn block.
- The drawn PFD and pump as one block (tv_pfdcp) in the sign-off and the benches.
- Power by block.
- The ring's supply: the stretch row supply_jitter, analysis and three attempts.
- The spur at ff_cold: the stretch row spur_stretch, analysis and three attempts.
- CI time: the cuts to CI's work, what each moved, what a later designer needs.

## Loop integration

Met in the whole transistor loop (loop bench, `signoff sim signoff/tervane.toml loop --corner tt`,
640 MHz) and the deck `benches/dev/div8_loop.sp` (reference buffer, ring, divider, PFD, output
buffer, vctl held at the bisected value); schematic.

1. **Windows held no fbk rising edge**: they opened 0.046 T after fbk's 8th rise and the loop
   wandered (errors -260..+100 ps). Cause: the opening's advance was one stage less the tap buffer
   and window gate. Fix: out = s5 via the taps' buffer, skewed tap buffers: the window 0.039 T
   before fbk to 0.325 T after (div8_loop.sp, tt; 0.045 / 0.317 T in the loop bench).
2. **The first period after the align restart was ~186-217 ps long** (tt). Cause: the switched-out
   band capacitors' floating bottom plates, and the reference's sharp edge against the unbuffered
   fbk's slow one at the mux. Fix: a minimum NMOS shorts each out-capacitor; fbk buffered: within
   -3.5 ps (tt), +2.8 (ss_hot), -5.1 (ff_cold).
3. **Loop gain off its target**: beta 0.173-0.272 with the measured line gain (1.245, then 0.792
   ns/V). Cause: C sized for |Kt| = 0.7 ns/V. Fix: tv_loopcap, 9 MIM units, 4.05 pF (beta 0.148).
4. **The model from DC Icp predicted twice the loop gain** (model error 53.7 %). Cause: PFD and
   pump delivered 66 % of Icp a unit of phase error and nulled at -15.4 ps (short-pulse charge).
   Fix in the model: gain and null from the PFD and pump run at three skews (4.5 %); in the pump:
   "Pump and bias", item 10.
5. **The loop-capacitor run failed** ('&cap[0]: no such variable'): ngspice's echo takes no index.
   Fix: echo the whole vector.
6. **An early reference was injected only after the ring's own edge** (tt, preset +49 ps; the error
   grew to +330 ps). Cause: with tap2 from s4, a reference already high reached the line only
   through the select path (NOR, inverter, two NANDs), about 80 ps slower than fbk's two gates.
   Fix: tap2 from s3 through three inverters: the window opens 0.13 T before fbk at the gate.
7. **At ss_hot the error still grew first** (48.8 -> 90.3 ps over four cycles; beta -0.014, design
   review R1). Cause: the slower select path. Fix: win acts on the reference gate n1 directly
   (n1 = NOT(ref AND (win OR sel))): beta 0.062, settled (residual 1.13 ps).
8. **The mux change cost the top band 2 %** (ss_hot fmax 786.7 MHz). Cause: the devices added on n1
   and n2. Fix: small series pull-ups (792.2 MHz), the starving devices 9.5/8 wider (NMOS 9.5 um,
   PMOS 42.75 um): 818.8 MHz.
9. **The ring bench's v_lock gave a first error of -95 ps, not +50** (tt): in the loop the ring ran
   about 18 ps a period faster. Fix: the preset by Newton steps on the loop's own deck, injection
   off (49.2 ps); its last two points give the line gain in place (0.76 against 0.69 ns/V).
10. **At ss_hot the injected edge landed about 28 ps after the reference** (static offset 35.1 ps,
    spur -32.4 dBc, model error 53.1 %). Cause, as far as found: the window opened only 0.078 T
    before fbk at the gate, so the reference gate was not fully on when the reference rose. Tried,
    not kept: the sel device in n1 at 0.42 um (tt's first step +50 -> -10 ps, beta 1.08); frc for
    sel in n1 (ss_hot 27.6 ps, -34.4 dBc, 43.6 %; tt model error 12.5 %). Left to the second design
    review's S3 (a window that tracks the corner): "The ring on the revised window".
11. **The PFD-and-pump run read the same charge at -60 and +60 ps**: the skew's formula put the
    reference first in both. Fix: ref at 2000 - x/2 ps, fb at 2000 + x/2 ps: gain 65.3 uA.
12. **The measured loop gain read low** (0.075 against 0.098, tt): fitted through zero error while
    the loop settled to -17 ps. Fix: loop_beta fits the decay about the settled error (the mean of
    the last 10 cycles), with a known-answer test.

## Pump and bias

From the pump note, "Failures met"; scratch decks are its single-purpose decks (not kept).

1. **tv_bias did not start** (outputs at pA). Cause: plain pfet_01v8 needs 1.1-1.4 V of Vsg here,
   so P sat below X + Vds(MN2); the first M20 (P to X) clamped P to X. Fix: lvt MP3/MP4 (Vsg
   0.5-0.7 V), M20 from P to vss, weak (1/1).
2. **tv_bias core oscillated** (bias bench, tt: a relaxation every 0.3 us). Cause: about 5.5 pF of
   gates on X, no dominant pole in the X-Y loop. Fix: outputs and M19 on a copy branch (MP5 into
   MN5), only MN1's gate on X, 0.8 pF MIM on Y: stable at every corner since.
3. **tv_bias start-up too slow** (startup_us 0.98-1.09). Cause: MP3/MP4/MP5 at 40/6 overshot by
   20-30 % in the ramp. Fix: 20/3: 0.80-0.83 us; at slow-cold, headroom-limited (Y = X + Vgs2 near
   vdd), MN1 lvt (X 0.54 V at tt): 0.999 us.
4. **tv_bias drew 0.5 mA with en low.** Cause: Y floated high and MN2 conducted. Fix: XMOFY holds Y
   low: 0.4 nA.
5. **tv_pump: unequal UP and DN charge for short pulses** (tt: 30.4 / 22.6 fC for 200 ps, net +7.8
   fC, 78 ps at Icp). Cause: the switches' handover at different edge levels; slow driver rises
   set UP's turn-off but DN's turn-on. Fix: both sides buffered alike, NMOS switch 5 -> 10 um:
   +0.9 fC (pump bench 8.7 ps tt, 3.9 ss_hot, -2.0 ff_cold).
6. **tv_pump: short cascodes broke matching** (L = 0.15, 20/0.3, 10/0.3: 2.7 % tt, 5.5 % ss_hot).
   Cause: the current moved 18 % over the range, the trim ran out. Fix: 60/0.3 and 30/0.3.
7. **tv_pump: the first sizing missed the mismatch target** (30 seeds, tt: worst 2.33 %). Cause:
   the devices' area. Fix: MP1 280/2, MPT 60/2, MN1 120/4: worst 0.957 % (pump bench, tt).
8. **tv_pump: replica loop phase margin 40 deg** (ff_cold, vctl 0.85 V). Cause: the op-amp's gm
   raised for its GBW. Fix: CX 36x36 um, RZ 7 um long: 56 deg or more everywhere.
9. **tv_pump_opamp: GBW 16-19 MHz at 0.4 V input** (ss_hot). Cause: the PMOS pair near triode on
   regular-Vt diode loads. Fix: lvt loads, a 24 uA tail: 24 MHz.
10. **tv_pump short-pulse charge 66 % of Icp, null -15 ps** (`benches/dev/pdpump.sp`, tt). Cause:
    the switch nodes swing 0.2-0.3 V at each edge and kick the cascode gates, fed by only 10 uA, so
    the current settled over about 1 ns; and the charge cu and cd take back at turn-on. Fix: a 30x30
    MIM on each cascode gate, cascodes 30/0.3 and 15/0.3, SWN 10 -> 7 um: 86 %, null +1.3 ps.
11. **Steering at the cascodes' drains (tried, not kept)**: gain 100-105 %, but the null moved from
    -61 ps at 0.7 V to +38 ps at 1.1 V: the transmission gates' channel charge lands on vctl.
12. **Cascodes 24/0.3 and 12/0.3 with a 4 um UP switch**: mismatch 4.7 % ss_hot at 1.3 V (the 0.41
    V of headroom). Kept at 30/0.3 and 15/0.3.
13. **The null spread over corners**: the switch widths move the ss_hot and ff_cold nulls together
    (+11.5 / -5.5 ps then). Cause and fix: "The null over corners: the switch drivers, the
    discharge node, the redrawn block".

## Line and mux

From the ring's note, "Failures met (symptom, cause, fix)" and "(window and restart)".

1. **tv_line: the ring stood still at vctl 0.4 V** (tt, band 0, nfet_01v8 starvers, no floor).
   Cause: deep subthreshold (12 nA for 4 um). Fix: an always-on floor device beside each starver
   (and in the bias replica).
2. **tv_line: Kt 2.4 ns/V at 640 MHz, flat lower third** (band 12, tt). Cause: threshold near 0.65
   V at 0.3 um. Fix: nfet_01v8_lvt starvers (L = 0.35), floor 1.2 -> 3 um with a larger bank each
   step (the old bank left ff_cold 5.7 % overlap): Kt 2.4 -> 0.77 ns/V.
3. **tv_line: 640 MHz at tt cannot sit in band 7 or 8.** Cause: the period is linear in the binary
   code; with ss_hot's top >= 950 MHz and ff_cold's bottom <= 350 MHz the bands span about 6x.
   Kept: 640 MHz tt is band 11 at 0.95 V; ss_hot band 13, ff_cold bands 7-9.
4. **tv_mux: 12 ps between the paths** (tt: ref->out 109.6, fbk->out 122.3 ps). Cause: 10 fF on
   fbk only; with equal loads 1.4 ps remained: an NMOS atop a stack shows more gate charge when the
   one below conducts. Fix: ref and fbk on the lower NMOS of every NAND, equal loads: 0.6 / 0.4 ps.
5. **tv_mux: a copy in the match deck ignored fbk**: its force flop came out of the operating
   point set. Fix: .ic on the flop's nodes; in the ring force = 0 clears it at fbk's first fall.
6. **tv_line: duty at fbk 47.8 % at ff_cold.** Cause: with 2:1 P/N each stage rose 26 ps slower
   than it fell, left at every odd node of an odd ring. Fix: PMOS inverter 8 -> 12 um, PMOS starver
   24 -> 36 um (diode 3 -> 4.5 um): 48.5-50.7 %.
7. **Line bench: 'timestep too small' at the stop time.** Cause: a stop time off the whole ns.
   Fix: rounded to whole nanoseconds.
8. **tv_line: 'could not find a valid modelname'**: a 0.25 um wide device; the bins start at 0.42
   um. Fix: a longer L (0.7 um) for the small W/L.
9. **tv_line: the window opened after fbk's edge** (-0.058 T; `div8_loop.sp`, tt, band 11). Cause:
   fbk was s5 itself while the taps came through ~116 ps buffers; the window gate (~64 ps) ate the
   rest of the stage. Fix: out = s5 through the taps' buffer, tap2's skewed for its fall, tap1's
   for its rise, window gate tap PMOS 8 -> 12 um (tv_div8): +0.039 T / 0.325 T.
10. **tv_line, tv_mux: a restart's first period 186-217 ps long** (`div8_loop.sp`, tt). Cause:
    floating bottom plates let 11 units (176 fF) load the stage (-39 ps once shorted); then the
    mux, ref->out 119 ps, fbk->out 152 ps (260 ps edge). Fix: plates shorted while out, fbk
    buffered: -3.5 ps (tt), +2.8 (ss_hot), -5.1 (ff_cold).
11. **tv_mux: a 2x select path was slower** (fbk->out 126 / 148 against 118 / 122 ps): the larger
    NAND inputs loaded the fbk buffer. Reverted.
12. **tv_line: a four-inverter fbk buffer cost 200 ps a period at ss_hot** (band 15 at 1.3 V: 724
    MHz): its delay sits in the ring. Fix: two inverters and the skewed taps.
13. **Line bench mux check read a 7.4 ps path mismatch**: it preset the force flop of one of its
    three muxes only. Fix: all three; the committed mux reads 0.10 ps (rise), 0.04 ps (fall).
14. **tv_line's PMOS starving devices carried more than the NMOS side at low vctl**: the bias
    copy's floor device stayed at 1/8 of a stage's while the PMOS mirror ratio became 9.5. Fix: the
    copy's floor device at 1/9.5 (0.63/0.7 um): fmax 816.6 MHz at ss_hot, overlap >= 37.2 %.
15. **The line bench's readings depend on the time step at the rows' printed resolution** (found,
    not fixed): band 15 at 1.3 V 1202.94 / 1201.00 / 1198.30 MHz at 8 / 12 / 16 ps. The printed
    0.1 MHz is finer than the reading; the margins are far larger.
16. **tv_mux: entering bypass as the logic does cut an output half-period to 23.8 %** (`signoff
    sim` modes bench, schematic, bypass_from_hold_10, the ring meeting byp 0.1 T later than from
    lock: 23.79 / 25.14 / 25.57 % at tt / ss_hot / ff_cold; at 0.2 T 37.05 / 38.92 / 38.45 %; row
    half_period missed at every corner). Cause: byp went straight into the select, so the line
    turned to the low reference at whatever phase the ring was in; tv_seq raises byp on a reference
    fall with no align request, and a turn in the line's low half cut it short. The bench's bypass
    case set the force flop first (47.48 % at tt); the entry from lock as tv_seq makes it, 0.3 ns
    after the fall, cut a runt that the line swallowed (0.1 ns later: 18 %, scratch sweep), and
    holdover phases 0.25 T apart missed the band at tt and ss_hot. Fix: byp acts through the force
    flop as align does (D = force OR byp; clear = ref AND NOT (byp AND frc) by a NOR2 whose series
    PMOS, 2.1 / 3.36 um, keep it as fast, 98.3 against 100.9 ps at tt; the select's byp devices
    tied), so the exit releases at the next reference rise. After: 40.93 / 44.35 / 48.32 % (each
    case's first window after its align; up to it 45.4 % or more); window bench the same to the
    printed digit; line bench fmax at tt 1202.9 -> 1203.0 MHz.

## Divider and window

From "Timing blocks: tv_pfd and tv_div8 (notes)", "Failures met (divider)" and "(continued)".

1. **tv_div8: the window opened after fbk's edge** (`div8_loop.sp`, tt: 97 ps after fbk's 8th rise;
   it must open 47-78 ps before). Cause: tap2 fell only 7 ps before fbk; the gate adds ~75 ps. A
   3-stage gate and a NOR3 twice as wide failed; fixed in the line ("Line and mux", 9).
2. **tv_div8: the first cycle after the restart 186 ps long.** Cause: tv_line's first edge after
   the hold and tv_mux's first fbk-to-out edge ("Line and mux", 10).
3. **Windows twice per 8 clocks at ss_hot** (`div8_states.sp`: 13 of 16 dividers). Cause: one kit
   inv_4 drove all 16 dividers' taps. Fix: each divider its own 300 ohm and two inverters.
4. **A runt and a second window every 8 clocks at 1 GHz** (`div8_freq.sp`, ss_hot). Cause: the
   arming path took 688 ps, past T/2, so c changed inside the next NOR(tap1, tap2) pulse. Fix: c =
   NAND3(qb0, qb3, en) from the flops' qb nodes, stronger clock and q drivers: 428 / 432 ps.
5. **div8_loop deck**: the bisection converged to 0.4 V (a ring too slow for 8 edges counted as
   fast; fix: 14 target periods); 'timestep too small' at a stop time off the whole ns (rounded);
   a `let` after a later `tran` empty (vectors belong to their run's plot; kept in a `set`).

## PFD

From "Timing blocks: tv_pfd and tv_div8 (notes)", "Failures met (PFD)"; `benches/dev/pfd.sp`.

1. **Reset pulse 450 ps**: four inverters of l = 0.5 um in the reset chain. Fix: two minimum-length
   inverters: 217 ps at tt.
2. **Output edges of 150 ps and 18 ps skew**: the first inverter drove the second, a pass gate and a
   12 fF dummy. Fix: a two-inverter buffer of y, then the split.
3. **Skew moved 9 ps over the corners** (onset -3.6..+1.8 ps, release -0.3..+6.6 ps). Cause: DN's
   set edge had two PMOS-led stages, UP's one PMOS- and one NMOS-led. Fix: DN = pass gate then
   inverter, UP = two inverters, sized by two Newton steps on the six skews: within 1.5 ps.
4. **A late reference pumped UP**: the bench's reference edge inside the window. Moved after it.

## Small blocks

From "Small analog blocks: tv_refbuf, tv_outbuf, tv_loopcap, tv_vcinit", "Failures met (symptom,
cause, fix)"; decks in `benches/dev/`.

1. **tv_refbuf: uneven edges** (P/N 2:1: rise 47 ps, fall 35 ps). Cause: the pfet's lower mobility.
   Fix: P/N 3.1 and 3.2: 36 / 34 ps, delays within 0.4 ps at tt.
2. **tv_outbuf: duty across corners** (P/N 2.75: 50.9 % at ff_cold, 800 MHz; 3.4: 48.5 % at
   ss_hot). Cause: the first stage's threshold against a slow ramp follows the P/N strength ratio,
   which differs between ss and ff. Fix: P/N 3.1: 49.1-50.9 % everywhere.
3. **tv_vcinit: a six-deep binary tree too slow** (3.6 pF to code 63 in 223 ns, tt). Cause: CMOS
   gates near mid-rail are weak (body effect): 7.3-11 kohm against a 2.3-2.7 kohm ladder. Fix: two
   decoded one-of-eight levels and an enable gate, three deep.
4. **tv_vcinit: settling still at the limit** (100 ns). Fix: 79 ohm units (181 uA in the search),
   6/12 um tap gates and the enable gate: 76 ns.
5. **tv_vcinit: leakage onto vctl** (ss_hot, en low: 0.8-2 nA against 3.6 nA of holdover budget).
   Cause: subthreshold conduction across the off gate, its far side near the supply. Fix: one
   enable gate alone on vctl, nfet l = 0.5: 0.13-0.29 nA.
6. **tv_vcinit: long enable pfet dead at cold** (ss 1.71 V -40 C, l = 0.35: 22.8 kohm, 229 ns).
   Cause: the pfet threshold rises with length, and above 1.1 V the pfet alone passes. Fix: l =
   0.25, 80 um: 1.1 kohm, 0.47 nA at ff_hot; 166 ns at the crossing (still open).
7. **tv_vcinit: taps low at the top** (code 63 read 1287 mV): the 16 um top pfet measured 207 ohm.
   Fix: two units removed at each end, switches near two units: 1300.0 mV.
8. **vcinit deck: leakage read in a transient** (0.58 uA): an off copy's floating ladder is far from
   its DC state. Fix: an operating point before the transient (8 nA at tt).
9. **vcinit deck: ladder current read at one point** (146 / 188 uA): trapezoidal ringing. Fix: the
   average over 300-400 ns (181 uA, the DC value).
10. **Bring-up deck: `let vh = vsup/2` failed**: a `.param` is not visible to the control
    language. Fix: `.csparam`.
11. **tv_vcinit: kick on vctl at holdover entry** (`vcinit_kick.sp`, commit 452804e on the cell of
    4d7e4d5, vctl preset to the tap: +111 / +49 / +20 mV at codes 0 / 32 / 63 at tt, +205 / +183 /
    +125 mV at ss_hot; the modes bench's +32 mV at tt). Cause: with en low the ladder, its eight
    live group buses and the root float near 1.13 V at tt (1.66 V ss_hot); the enable gate closed
    with en, before the ladder had settled, and about 0.7 pF of its charge went onto the loop
    capacitor (not the tap, not the decoders). Then the enable gate's own channel charge: +15 / -10
    mV closing, -12 / +5 mV opening (codes 0 / 63, tt). Fix (1ed0fd4): make before break (the gate
    closes a res_high_po RC delay, 19-33 ns, after the ladder's switches), a narrower gate (10 / 40
    um) with half-size dummies on vctl, their two phases squared and aligned. After (commit
    30a7f57): at most 2.5 / 2.3 / 3.5 mV closing (tt / ss_hot / ff_cold), 4.5 mV opening, under
    half a step. Cost: the time constant into the loop capacitor +10 % (23 ns at tt), the tap step
    110 ns at ss_hot and 213 ns at the ss_cold crossing (open, in the block note).
12. **Kick deck on the one-hot selects: a kick that was the deck's, not the cell's** (design
    review W6: tv_vcinit takes tsel0..7 and gsel0..7 from the logic's flops, its decoders gone;
    `vcinit_kick.sp` on the cell of c2cbc49). With every instance's selects tied to one shared
    `hi` / `lo` pair behind 300 ohm, kick_k32 read 1.12 / 1.83 / 1.04 mV and over_h32 the same
    (tt / ss_hot / ff_cold) against 0.79 / 0.82 / 1.00 and 0.81 / 0.41 / 0.24 on the decoder cell
    of 29b284b, peaking at 4.3 ns, 30 ns before the enable gate closes. Cause: the code-32
    reference copy itself moved 1.1-1.8 mV: the shared `hi` node dipped 6.5-9.9 mV when the
    other instances' ladders switched on, because the selects now reach the tap and group gates'
    channels directly (the decoders had buffered them). Fix, in the deck: each instance's
    selects on their own 300 ohm pair, as each select comes from its own flop. Then every kick,
    exit, overshoot and time constant within its resolution of the decoder cell's; the tap step
    0.5-0.8 ns shorter (the decoders' delay gone) and the off current 4-7x lower (their leakage
    gone) (commit e9fb7bb, schematic; the block note has the table).
13. **tv_vcinit: a lone pfet starves from below** (one-device gates, first split: groups 6-7 a
    pfet alone; from vctl at 0 V code 48 at 420 mV of its 1029 mV tap 1 us after en at the ss
    1.71 V -40 C crossing, 246 against 163 ns at tt). Cause: the pfet's source, the tap, sags
    under the swing's current through the ladder to near the pfet's threshold; the pair's nfet
    carried that swing. Fix: no pfet-alone groups.
14. **tv_vcinit: lone nfets too narrow** (7 / 14 um: code 15 from the supply 8 ns later at tt,
    16 ns at ss_hot; groups 0-2 alone, code 23 21 ns later at tt). Cause: mirrored, the tap rises
    and takes the nfet's gate drive. Fix: nfets alone in groups 0-1 only, 14 / 36 um: code 15
    within -2.3..+2.5 ns of the pair.
15. **tv_vcinit: the ladder went off before the enable gate opened** (exit +2.3 mV at code 0 at
    tt, +4.8 mV at ff_cold). Cause: the switches on en; the bottom one went off 0.4-0.6 ns before
    the gate opened and the low taps rose under vctl. Fix (a6043ab): the switches on NAND(enb, gp)
    and its complement, off once the gate is open: -0.1..-0.3 mV at code 0, at most 0.51 mV over
    the codes. A NOR on gn instead moved the closing skew 83 ps (tt).
16. **Kick deck: 200 ps step too coarse at ff_cold** (kick_k63 4.87 against 2.88 mV at 20 ps, the
    cell of d1bd67e). Fix: `vcinit_kick_fine.sp`, the closing at 20 ps, for comparisons. Also the
    settling deck's 1 us read: codes 47 and 48 at the ss_cold crossing 34-36 mV short of their taps
    then (the CMOS pairs' dead zone; both cells); static copies now print the shortfall.

## Measurements

From "Measurements (benches/measure.py): failures met" (pytest on constructed edge lists).

1. **The injected cycle is not at the reference edge except at the mux output** (+2.9 ps at `fbk`
   for -20 at `lin`): the line inverts. Fix: `injected_period_error(..., delay=T/2)` there.
2. **Counting edges at fbk flipped between 7 and 9**: the cycle bounds fall on the counted edges.
   Fix: `edges_per_ref(..., delay=T/4)`, or count at `clkout`.

## Model

The edge-by-edge model (`model/tervane_model/`) and `tests/test_model.py`; each failure came from
the tests or a planted change (a sign flipped, a factor of 2); no simulator.

1. **Sub-picosecond comparisons passed whatever the value** (a planted sqrt(2) passed):
   `pytest.approx` keeps its 1e-12 absolute tolerance with `rel`. Fix: an `approx` without one.
2. **Loop gain 7/8 of N G |Kt| / C** (found in design): the period after an injected edge used
   vctl from before the window's charge. Fix: the period at mid-period (the divider's clock).
3. **The early injection came after the divider's clock** (found in design). Fix: the window is an
   event at its opening; injection is decided there or at the reference's rise.
4. **Record too short at 100 MHz** for 5 kHz resolution at 800 MHz. Fix: 10 kHz / 1.5, at least six
   Welch segments.
5. **Test inputs**: a test ring that scaled each band (loop gain 0.1248 for 0.1342; bands offset
   since); stuck-reference window counts (11 high, 9 low in 10 periods; one flag a window); the
   pump-flicker figure at 10 % tolerance (a factor of 2 in k is 41 %).

Not held by the model (model README): the first ring period after a hold, the select path's delay
at the window's edges, the pump's charge for long pulses, supply noise and duty cycle. The lock
window gives one pulse a flagged window, with the tolerances the model bench measures at 400, 640
and 800 MHz ("The lock window's tolerances in the model").

## The logic and its bench

Met bringing up the cocotb bench of tv_logic around the event model (tb/, `python3 -m
benches.logic`); each was the bench's. The logic notes hold the figures.

1. **"setting a value during the ReadOnly phase"**: a case began in the last one's read-only
   phase. Fix: a 1 ps step first.
2. **The relock checks after a stuck reference judged the old lock.** Fix: wait for the reference
   domain to leave LOCKED (bounded), then for lock.
3. **count_states ran 520 s to the outer time-out**: same-instant events move the model's time 0.4
   ps on, and the wait had no bound. Fix: every wait bounded (20 000 reference cycles or 1 ms).
4. **No test module found, exit 0**: cocotb's runner passes the caller's relative sys.path. Fix:
   tb/run.py puts the absolute tb/ path on it.
5. **ring_stopped read cal_fail before its restart acted.** Fix: wait for SEARCH; count time-outs.
6. **cal_fail one count off: bench 407, RTL 408** (188.3 MHz, `signoff sim` of the logic bench,
   commit a20bf77): a ring edge 0.04 ps after the reference rise that closed the gate, in the same
   simulator instant. Cause: the bench closed the gate at the rise but opened it after its
   instant's events, so the sweep's order decided. The RTL was right (a chip's flops resolve such
   an edge either way, each count exact for its side). Fix: one rule at both gate edges
   (tb/gate.py): an edge in the instant of a reference rise is in its sample; count_ties (56 counts
   at, and 1 ps either side of, A, B and both) right on RTL and bench (commit 185af01).

## Noise estimate's inputs

Met building benches/noise.py (tt, ss_hot, ff_cold; the noise note holds the figures). Each was
the bench's.

1. **The pump's noise read 100 times low and moved 100 times with vctl**: tv_pump's and tv_bias's
   vss on a net no source held; a floating DC state (UP and DN at 0.01-18 uA), no error. Fix: vss
   on ground; the deck fails unless UP and DN alone each carry at least 20 uA, within 1.5x.
2. **Buffer jitter 0.95 ps** (tv_refbuf): the output noise held the 300 ohm source and the flicker.
   Fix: the buffer's own devices, thermal part.
3. **A resistor named `rs` vanished**, taken for a source-resistance term. Fix: a term only when
   the name before its last `.` or `_` is a device.
4. **Half-charge linearity failed at ss_hot (0.884)**: the denser ISF compared after interpolating
   the sparser one at its phases (cuts peaks). Fix: the other way (1.038).
5. **w + k/f missed the pump's noise 8x at 10 kHz** (steeper than 1/f). Fix: the fit keeps the
   integral over 10 kHz-2 MHz.
6. **ngspice**: 'timestep too small' at a source breakpoint (1.6 ns, 2 ps step); 'Bad syntax' with
   `{vdd}` in a control `dc` (written in); 'no such plot named noise1' (`setplot previous`).
7. **Kick transients of 150 s each.** Fix: 24 kicks 5 periods apart, reltol 1e-4, a 12-kick
   half-charge run: residual 0.001-0.012 ps.
8. **Non-finite `.noise` values at ff_cold**: "The second milestone's sign-off run", item 1.
9. **The kick runs stepped at T / 150, under the rule's 200 steps a cycle for a jitter figure.**
   Fix (726696f): T / 200, a test fails at 150. `signoff sim ... model --corner tt`, old and new
   started together: jitter_rms_ps 0.9425 -> 0.9413 ps (limit 8), the ring's thermal term 0.353 ->
   0.348 ps, flicker 0.196 -> 0.199.

## The model and loop benches

Met bringing up benches/blocks.py and the model and loop benches; the loop note has the methods.

1. **A ring table of one run a point** would take the bench's time (17.6 s a point, 112 points).
   Fix: one run a band, vctl stepped, one period skipped after each step.
2. **The first period after a vctl step is not the ring's** (0.5 % off, then 0.06 %). Fix: skip one.
3. **Bias start-up read as never settled**: trapezoidal ringing of a current into a source. Fix:
   10 ns means before the 5 % test. From bias_en it is 1.23 us at tt, over the bias budget's 1 us
   (architecture, section 3), which the bias bench judges from a supply ramp (0.82 us); the model
   takes 1.23 us.
4. **"the injected edge comes after the close" at 800 MHz**: the window bench's deck ran 0.8-1.3 %
   faster than the ring as tv_mdll loads it, and its path took the wrong edge. Fix: the window run
   in the ring as tv_mdll loads it, the edge's sense read from the run.
5. **No ring once tv_lockwin joined tv_mdll**: not in the benches' cell lists; the bench fails
   saying so (never wires by position).
6. **Bandwidth 0.61 MHz at tt on the ring before the revised window**: band 11 locked at 1.245 V,
   where the curve flattens (Kt 0.3 ns/V, beta 0.048); every band is flat at both ends. The revised
   ring: band 11 at 0.949 V, 1.75 MHz (met). A band choice keeping the nearest band at the middle
   tap would hold every lock near mid-range; the emulation follows tv_seq as built.
7. **The loop run did not finish within 30 minutes at tt.** Fixed by "The loop in two runs".
8. **The preset's steps overshot at ff_cold (-31.3, then +93.4 ps)**: the table's line gain
   (0.62 ns/V) where the loop deck's was 0.95. Fix: secant steps (bracketed since: "Failures met
   in the fresh-clone CI runs", item 5).
9. **The table's lock voltage is not the loop deck's** (tt: 0.9486 against about 0.933 V; about 100
   ps over 8 periods, 19 of it the table's time step, the rest the restart's first cycle and the
   loop deck's loads). The preset is set on the loop deck, and the model starts from its error.

## Modes, the lock window and the modes bench

Met building tv_lockwin, the top level's new ports and the modes bench (`signoff sim
signoff/tervane.toml modes --corner C`; the modes note holds the figures). Items 1-3 are the
bench's, the rest the circuits'.

1. **The band search stopped at band 7** ("the free ring gave 6 rising edges in a reference
   period", tt). Cause: a slow band cannot give 8 edges in the run. Fix: the search reads the
   period only; a band with too few edges reads as slower than the edges seen.
2. **'timestep too small' at a reference breakpoint** (tt, a case with the reference 0.08 T early
   then late). Fix: that run alone is repeated once at reltol 1e-4, and the log says so.
3. **The first window after every align missed the restart's 8th edge** (holdover and bypass,
   tt). Cause: the bench raised inj_en at the instant the divider retimes it, so it came one
   divided period late. Fix: inj_en rises with the align request's end, as the logic raises it.
4. **A late reference cannot be seen from a line tap**: inside the window every tap after fbk's
   edge follows the injected edge. Fix: the late clock is fbk's own rise through a gate delay
   (its tolerance does not scale with T).
5. **An early reference 0.06-0.08 T ahead read clean** (tt). Cause: the master latch's node lagged
   its input by about 50 ps, and the master keeper switched on while the gate was still closing.
   Fix: 2x input gates, a 0.84 um master gate, the keeper's PMOS on a third clock phase.
6. **Levels where the logic counts pulses**: tv_lockdet clocks Gray counters on early and late.
   Fix: each sample gated by NOT win, a pulse from the window's close to the next opening in every
   dirty period.
7. **taps4 changed polarity** when the line's output became one inverter. Fix: the early clock on
   taps4's rise.
8. **The late tolerance was 0.026 T (40 ps) at tt** with one inverter before the clock gate (0.027
   T after s5 lost its bank). Fix: five inverters.
9. **The early tolerance fell to 0.016 T (25 ps, tt)** when s5 lost its bank (taps4 then leads fbk
   by about 20 ps). Fix: the early sampler's reference through two more inverters. Both
   tolerances are now gate delays; a tap a stage ahead of s4 (s3) would make the early one track T.
10. **The cell's switched capacitance near the 0.05 mW budget** (inputs toggling at 640 MHz). Fix:
    NAND gates with win at the fbk and taps4 inputs; the cell measured on its own supply.
11. **With the reference stuck low the ring stopped** (tt, before the ring's revision: the window,
    closed by a tap that followed the line, never closed, so the loss-of-reference detector could
    not fire). Fixed by the window's ends from replica stages on fbk: 8 edges a period stuck low.
12. **With the reference stuck high, half-periods of 14 % at the output** (tt, revised ring; 38 %
    on the first milestone's window): the window opens 0.32 T before fbk with the reference
    already high, the mux passes it and cuts the line's low half short; then the output stopped
    for most of a reference period and no window followed. Fixed: "The reference-low latch in the
    mux".
13. **Two early steps of 0.15 T threw the ring into runts at ss_hot** (flags run); the flags stayed
    right. 0.15 T is three times what track allows (0.05 T); larger steps go through align.
    Recorded.
14. **The ladder kicked vctl by about +32 mV when holdover switched it on** (tt; more at ss_hot).
    The exit goes through align. Cause found and fixed since ("Small blocks", item 11): at most
    -5.84 / -2.09 / +2.00 mV in holdover (tt / ss_hot / ff_cold).

## The reference-low latch in the mux

Met mending the stuck-high reference (design review R6; item 12 above) in tv_mux (commits 67124e7
and 19c817b); benches by `signoff sim signoff/tervane.toml BENCH --corner C` on commit c869f4d.

1. **A reference already high at the window's opening was injected at the opening.** Cause: the
   select opened on win alone; stuck high, it cut the line's low half-period (14.2 % at tt, 19.2 %
   at ss_hot). Fix: a latch on the reference (its own inverter on the pin, an equal one on fbk),
   transparent while win is low, held while it is high, gates the select: sel = (win AND ok) OR
   frc OR byp. After (modes bench): the narrowest half-period 45.27 / 46.87 / 48.32 % (tt / ss_hot
   / ff_cold; row half_period, at least 40); 8 edges a period after either stop.
2. **Loading the force flop's chain for the latch's input stretched the first half-period after a
   release by 35 ps** (ss_hot, window bench deck). Fix: the latch's own minimum inverter on the pin.
3. **A wider win device in the select's pull-down moved the select's close** (win 2.1 over ok 8.4
   um: sel's 98 % point 27 ps later, ss_hot, 800 MHz). Fix: win 3.15 um over ok 6.3 um, matching
   the NOR3's 2.1 um device it replaces (sel at 98 % 247 ps after win against 255 ps before).

After the latch (window bench): path difference 1.17 / 2.73 / 2.76 ps (row window_path, at most 3;
1.34 / 2.64 / 2.87 before), the window's thinnest margin at ss_hot and ff_cold.

## The ring on the revised window: wire estimates, one-gate ends, replica window taps

Met adding the wire estimates (design review T2) and building the revised window (architecture,
section 1; design review T1) in tv_line, tv_mux and tv_div8, with the window bench.

1. **The wire estimates took the fastest band at ss_hot from 816 to 722 MHz.** Cause: the ring's
   fixed ends, a NAND-NAND mux (150-180 ps) and a two-inverter fbk buffer (about 140 ps), were 290
   of 612 ps of the half-period. A 2x mux reached 747 MHz, stronger stages 795 MHz. Fix: one
   inverting gate at each end (the mux as two tristate inverters, out = NOT s5 through one
   inverter), starvers 11.5 um, no bank on s5: 916 MHz.
2. **A window closed by a line tap would wait for the reference** (s2 follows the reference in the
   injected cycle; stuck low would hold it open). Fix: both window taps from two replica stages on
   fbk.
3. **An AOI22 mux put 10 ps between its paths** (tt, 640 MHz): the other input's level set how
   hard the series-parallel pull-up fought. Fix: two tristate inverters, each path cut from out by
   its own select devices.
4. **The mux's paths follow their input edges** (about 0.1 ps a ps of edge): with a bank on s5 the
   reference's path came 4.7 ps faster at 400 MHz, tt; with the out inverter at 4.2 / 12.6 um fbk's
   edge beat the bench's 100 ps reference at ff_cold (+3.9 ps). Fix: s5 without a bank (the other
   banks 1.25x), out inverter 3.8 / 11.4 um, the mux's NMOS 7.5 um: -2.64 ps (ss_hot) to +2.87 ps
   (ff_cold), thin at both ends.
5. **The line bench ran out of its 20 minutes at ss_hot** (5 ps steps over 150 ns). Fix: 8 ps
   steps, 2 + 6 periods, slow rings rerun at a period / 200: 4-6 minutes.
6. **"too few parameters" in the window bench's gate-load subcircuit.** Fix: defaults on its
   .subckt line.

## The second milestone's sign-off run

Met in the whole `.ci/run` on a fresh clone of commit c3b0f37.

1. **The model bench failed at ff_cold for its jitter figure alone**: `.noise` of the line stage
   gave non-finite values at every bias point (revised ring), and the bench's non-zero exit failed
   every model row at that corner (lock times 12.91 / 20.65 / 9.50 us, beta 0.091-0.517 were made).
   Cause: ngspice writes each noise term as the square root of its power density, and three of
   tv_mux's tristate NMOS (fully on at zero drain current under an off select device: Vgs 1.89 V,
   Vds 2e-14 V, gds 25.5 mS) get a negative channel term `.id` from the kit's BSIM4 4.5 model
   (tnoiMod = 1): gds (1 - theta^2) with theta above 1 at -40 C, the partition taken beyond its
   range (`.id` / 4kT gds = -0.015 at ff_cold). Its square root is NaN; the totals stayed finite,
   the negative terms at most 8e-10 of the noise at s3. Fix (benches/noise.py): every noise deck
   sets `sqrnoise`; a negative `.id` is kept while its device's total stays non-negative and all
   such terms below 1e-6 of the spectrum; any other negative term or total, a non-finite value, or
   a spectrum without sqrnoise fails. The model bench makes the jitter figure at tt only, the row's
   corner.
2. **The lock window's flags and the logic's counters disagreed** (tv_lockwin gave held levels,
   tv_lockdet counts rising edges). Fix: pulses, one a dirty reference period ("Modes, the lock
   window and the modes bench", item 6).

## The loop in two runs

Met building the settling run and the two transistor runs (benches/settle.py, benches/loop.py;
bring-up runs at tt). Figures and methods are in the loop note.

1. **The "slow drift" of the transistor loop was the loop's own decay.** The second milestone's
   sign-off run left the error moving -1.64 / -1.17 / -0.93 ps over the last 10 of 30 / 41 / 31
   cycles (tt / ss_hot / ff_cold). A first-order loop at the measured beta (0.163 / 0.093 / 0.166)
   leaves about 1.4 / 1.7 / 1.1 ps there: the run was shorter than T7's 5 / beta of the measured
   gain, its length taken from the blocks' beta (0.1775 at tt), which reads 8-25 % high. Fix: the
   settling run lasts 1 + 8 / beta of the blocks' gain and T7 is judged on its measured gain: at tt
   -1.03 ps, 0.008 ps peak-to-peak over the last 10 of 55 cycles (drift -0.014 ps).
2. **A transistor run until settled would take 30-60 minutes a corner** (11 cycles of tv_mdll in
   630 s at tt). Fix: the specification's two runs: a settling run with the ring and divider
   behavioural (54 cycles in 269 s at tt) and ten transistor cycles, a step run and a lock run
   side by side.
3. **The ladder tripled the settling run's time** (6 cycles 36 -> 116 s). Fix: the disabled ladder
   is left out of the settling run (at most 0.12 ps on the first six errors); it stays in the
   transistor runs.
4. **The restart cycle is not the loop's own** (tt: 51.80 against 49.83 ps at the same vctl; the
   first preset set the restart cycle, so the model's largest difference, 18.2 %, came from it).
   Fix: the presets set the first injected cycle's error (two-cycle runs with injection and pump
   on, secant steps) and the model starts there: 1.8 % at tt.
5. **The first preset step missed by 74 ps** (the table's 0.8728 V gave -24.07 ps against 50):
   the table's ring runs with the control side a source, from a restart, at a step of a hundredth
   of the period. The secant's second step came within 5.2 ps, its third within 0.2 ps.

## The entry to TRACK: the pump's bias from the search (design review V3)

Met on the loop bench's entry run (the whole tv_mdll on transistors from the end of ALIGN into
TRACK, tv_seq's controls through kit buf_2 cells; the PFD and pump extracted, the rest
schematic; `signoff sim` at each corner, 65 reference cycles) and the pump-start measurement
(benches/blocks.py, pump_startup; schematic pump).

1. **The loop lost lock at every entry to TRACK.** With cp_en rising with inj_en on the entry's
   reference fall (tv_seq as it was), the entry run lost lock at its 43rd (tt), 41st (ss_hot:
   the error grew from about the 30th cycle to 776.8 ps, 7 edges in a cycle) and 33rd (ff_cold)
   reference cycle; a scratch deck of the same circuit at tt held about 28 cycles, then vctl
   ran from 0.864 to 0.766 V and a cycle held 4 edges. Cause: cp_en gates the pump's whole bias,
   and the logic took it low in every state but TRACK and LOCKED, so every entry restarted the
   bias from its rails: from cp_en's rise the DN side carries 1.2-48 uA 0.4 us later while UP
   carries none, and both come within 0.5 % of their currents only after 1.19 (ff_cold) to
   1.94 us (ss_hot) (pump_startup, tap 32; 1.43-1.67 us at the ss 1.71 V -40 C and ff 1.89 V
   125 C crossings, benches/dev/pump_start.py). Every both-on pulse sank charge with nothing
   sourced, vctl ran down and injection was lost. Fix: cp_en is the pump's bias alone and rises
   at the start of every search (its switches stay open: no window opens while inj_en is low);
   it stays on through the modes and falls only in reset, BIAS and CALFAIL; ALIGN waits until
   cp_en has been high CP_SETTLE = 320 reference cycles (3.2 us at 100 MHz; after a search long
   since, so the lock times do not move: 11.931 us at ss_hot and 13.094 us at ff_cold, model
   bench on this change, as before; the logic bench's cold starts on the tt parameters too); the
   loss-of-reference flag masks inj_en alone. Row pump_start holds the measured start under the
   wait; the logic bench's case pump_settle and its invariant (inj_en rises only once cp_en has
   been high bias.pump_startup_s) guard the wait, with the planted fault
   logic_cp_settle_skipped. With cp_en on from the search the entry run held at every corner:
   largest error 55.4 / 45.7 / 65.7 ps (the first window's, the preset), 8 edges in every cycle,
   settled at its end (drift over the last ten 0.0001 / 0.0047 / 0.0401 ps): spo 9.365 / 13.475 /
   16.777 ps, spur -44.62 / -41.43 / -39.24 dBc.
2. **The entry run's preset on its first injected cycle did not steer** (ss_hot: -30.78 and
   -30.57 ps at 0.8812 and 0.8793 V). Cause: the first window corrects two free cycles' error,
   so the first injected cycle's error barely moves with vctl once the pump acts there. Fix: the
   preset aims at the first window's error (the two free cycles', smooth in vctl): every corner
   landed on its first try.
3. **The model did not follow the entry run's first correction** (ss_hot: 26.9 % over the first
   ten windows, the row's limit 20 %; tt 12.6 %: the first window's correction of two free
   cycles is larger on transistors than in the model). Not mended in the model: the step run
   (one free cycle, preset 50 ps from the settled error) stays for the model's agreement, the
   correction's sign and the loop gain; the entry run gives the rows of held lock.
4. **cal_fail stayed high through bypass and into lock** on the path CALFAIL -> bypass -> locked,
   where the pump's bias now runs again from bypass on. Fix: entering bypass clears cal_fail
   (logic bench, case pump_settle).

## The lock window's tolerances in the model

Met building the model bench's measurement of tv_lockwin's tolerances (benches/lockwin.py; tt,
640 MHz).

1. **The first replay ran for minutes**: 41 copies in one deck, one offset each, stopped after 9
   minutes at 4 GB; 6 copies 53 s, 12 copies 118 s. Cause: the run's time grows faster than its
   copies (not analysed further), and a sweep pays for every offset. Fix: two copies a run, early
   and late, each bisected from (0, 0.2) T: eight runs of about 5 s to a bracket of 0.001 T.
2. **The replay's sampled reference missed the ring's by 32 ps** while its clocks agreed within
   0.5 ps. Cause: refe follows ref through three gates loaded by the samplers' master gates: 119
   ps with the masters shut, 151 ps open. Fix: the first run holds a copy at the ring's own offset,
   held to the ring on flags, clocks and refe (0.0005 T apart since).
3. **Flags near a threshold had no logic level** (copies 0.0001 T apart read 0.32, 0.71, 1.03 V).
   Cause: a sampler within about 1 ps of its threshold has not resolved by then. Fix: a flag read
   at half the supply; copies between 0.3 and 0.7 vdd counted (1.2 ps of offset, under the
   bracket).
4. **No early flag at ss_hot even 0.2 T early** (every copy read 0.79 V, 0.15 T after the close).
   Cause: at ss_hot the flags rise 0.1-0.2 T after the close. Fix: read 0.5 T after the close:
   early 0.0801 T, late 0.0926 T there; at tt the late tolerance moved 0.0005 T, inside its bracket.

## Failures met in the fresh-clone CI runs

Design failures found by whole `.ci/run`s on fresh clones (empty HOME, 8 cores); the runs' own
records are in the commit history ("CI time").

1. **The divider bench ran out of its 30 minutes at tt** (b309275, the loop benches' transistor
   runs beside it). Fix: its time-out 60 minutes (now 110, "CI time").
2. **model_agreement at ss_hot rose from 2.3 % (bring-up, before the mux's latch) to 7.8 %**
   (368a1a6; limit 20). Cause, from the log: the step run's first correction on transistors is
   0.19 of the error where the model and the blocks give 0.11; later cycles fall at the model's
   rate, and the settling run follows the model within 4.0 %. So it lies in the whole deck's first
   cycle after its restart at ss_hot (the ring's first period or the pump's first charge: not
   separated). Not mended: met with margin.
3. **SIGNOFF FAIL: "nothing fails under the pending row tervane:spec:supply_jitter: remove the
   row"** (b8ec284). Cause: a stretch row gates nothing, so its miss is no failure, and a pending
   row under signoff's key with nothing failing under it is one. Fix: the miss stays in the pending
   list under a key of the project's own (`supply_jitter_stretch`).
4. **The model and loop benches stopped at ff_cold with the drawn block first extracted**
   (3291e69). The logic around the model did not lock from power-up at 80, 50 or 100 MHz within
   4000 reference cycles (final state SEARCH, cal_fail 0); likely cause, not confirmed: the
   extracted block's null at +58.25 ps, past the lock window's early tolerance at ff_cold (49 ps).
   The bench's non-zero exit left five rows (`lock_time*`, `loop_gain*`) with no value, hence a
   FAIL. The loop bench's step run did not fall towards the settled +51.74 ps, which its guard
   (design review S6) refuses. Fixed by the redraw: "The loop on the redrawn block".
5. **The loop bench stopped at ss_hot: "no preset within 2.0 ps of a 50.0 ps first injected error
   after 6 runs"** (67b3aa1, the first run with the cuts). Cause: the tries read -58.10 ps at
   0.88762 V, 0.01 at 0.87269 and 162.10 at 0.85984: e1 bends with vctl (3.9 ps a mV one side,
   12.6 the other), and the secant through the two tries nearest the target came back to 0.85984
   V each time. Fix: once tries lie on both sides, the step stays inside the tightest bracket, off
   its ends by 5 % of its width (loop._secant, with tests), 8 tries at most: at ss_hot the step
   preset in 6 tries, spo 5.743 ps (5.71 in the run of 3291e69).
6. **The flow failed under `make -j3 check`** (d684f50, exit 2, every other row met). Cause: make
   passes its -j and jobserver through MAKEFLAGS, and `flow/run.sh` runs the stock flow's make,
   which then ran its steps side by side and asked for `2_1_floorplan.sdc` before writing it.
   Fix: `flow/run.sh` clears MAKEFLAGS, MFLAGS and MAKELEVEL; 1b24996 ran green.

## The logic's flow

The logic through the kit's stock OpenROAD flow (flow note), timed on the routed layout's
extraction at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate. Failures met on the way to the run
of commit 7a992de (setup 0.139 ns slow, hold 0.092 ns fast, 0 route violations):

1. **The register read of band and tap missed setup by 2.06 ns at the slow view.** Cause:
   `reg_rdata` read `b` and `t` from their falling-edge flops (half a period less 3 ns). Fix:
   `tv_seq` hands its rising-edge codes (`b_code`, `t_code`) to `tv_regs`; all 425 logic bench
   checks pass.
2. **The search count missed setup by 0.50 ns, then 1.54 ns.** Cause: the index decode, the coarse
   counter's carry and the 13-bit subtraction in one period; then the subtraction alone, mapped to
   a ripple of full-adder cells (0.93 ns a bit). Fix: E registered once before the subtraction
   (the same E(B) - E(A), `done` at M + 3), and no adder map in the flow's configuration.
3. **b[3] and t[5] missed by 0.06 ns at a 2 ns output delay** (falling-edge set flops, 1.33 ns
   clock to Q). The constraint was revised, not the design: band, tap and the two enables settle
   for 4 or 16 cycles, so they have the half period; controls acting within a window keep 2 ns.
4. **The loss-of-reference mask missed a first bound by 0.39 ns** (a wrong reading of the
   consumer: `tv_div8` retimes `inj_en` on div's own rise; `cp_en` and `lor` are levels to
   asynchronous consumers). Fix: a crossing's 5 ns bound.
5. **The count's sample bound of one ring period missed by 0.38 ns** (it carried clock to Q and
   setup). Fix: from the count's margin of two ring periods: 1.5 ring periods (1.70 ns) each.
6. **The flow bench failed its own checks**: `lor` without an output delay (now timed on div), and
   34 drivers without parasitics, all without loads (the check counts only drivers with loads).
7. **Seven routing violations the router could not clear, on the larger logic** (the ladder's
   sixteen one-hot selects from their own flops in place of the 6-bit tap, design review W6;
   `signoff sim signoff/tervane.toml flow` on the logic of c828f83 before the fix). 797 DRC
   violations after the first pass, then 7 (at times 8, 9 or 14) up to the 36th pass, when it was
   stopped: met3 spacing between pins on the die's right edge (`tsel[1]`, `tsel[2]`, `gsel[1]`,
   `gsel[4]`, `gsel[5]`, `reg_addr[2]`, `b[1]`) and VDD. Cause: the core grew with the cells (its
   right edge at 218.96 um, 217.12 before), so the platform's met4 power straps (every 27.14 um)
   put one on the core's edge, at 217.70-219.30 um, its via pads 0.075 um from the edge pins at
   219.365 um. Fix: `CORE_MARGIN = 2` in `flow/config.mk`: setup 0.1089 ns at the slow view, hold
   0.1028 ns at the fast, 0 route violations (flow bench, c828f83, routed layout).

## Sweeps

No design failure; the generated reports (doc/sweeps/) hold every figure.

- Pump mismatch, 300 fixed seeds at tt (`make sweep-pump`, commit a9c6dc1): worst 1.98 % (seed
  180), mean 0.65 %, sigma 0.41 %; the worst of seeds 1-30, CI's row, is 1.30 %, about 0.7 point
  under the 300-seed worst.
- Lock time, 50-100 MHz in 5 MHz steps, three corners (`make sweep-lock`, model with the logic,
  commit 91a5ce4, after "The logic's flow", item 2): all 33 cold starts lock, longest 20.85 us (tt
  and ff_cold at 50 MHz); largest residual -0.39 % (ff_cold, 560 MHz). Thinnest: at ff_cold the
  search picks band 0, the slowest, for 400 and 440 MHz.

## Crossings

Each block's shortest bench (bias, pump, line, window, div8, modes) once at ss_cold, ff_hot,
ss_rclow and ff_rchigh (`make crossings` on commit dd3da87, seed 1; the table in doc/crossings.md).
No block stopped and no row was missed, so nothing was mended; the figures that moved most:

1. **Pump mismatch 2.09 % at ss_rclow** (limit 3 %; 0.69 % at ss_hot), largest at vctl 1.3 V.
   UP / DN 112.8 / 115.1 uA at 1.3 V (109.2 / 109.9 at 0.4 V). Cause: the low resistors raise the
   bias current (112.8 against 81.7 uA at ss_hot), and the UP side, slow and hot, runs out of the
   0.41 V above 1.3 V. The thinnest margin found; no mismatch run was made at this crossing.
2. **Bias start-up 0.9991 us at ss_cold** (limit 1 us): the headroom-limited slow-cold start-up
   ("Pump and bias", item 3), met by 0.9 ns.
3. **The lock window's late tolerance read 0.274 T at ss_cold** (modes bench; 0.079 T at ss_hot), a
   bracket 533 ps wide. Cause: the flags case's late step landed at +0.103 T and read clean, so the
   bracket ran to the next late cycle at 0.444 T. The replay at this crossing (band 13, 0.90516 V,
   640 MHz) gives late 0.1035 T and early 0.0784 T, each within 0.0008 T (0.092 and 0.081 T at
   ss_hot, model bench): the sampler is not broken, its late tolerance 0.01 T wider. lockwin_flags
   judges a late cycle only from 0.12 T; at ss_cold its late side rests on the 0.444 T cycle and
   the stuck-low case.
4. **Band overlap 41.1 % at ss_cold** (60.1 % at ss_hot; limit 10 %): met with margin.
5. **window_path 2.73 ps at ff_rchigh** (limit 3; 2.76 ps at ff_cold): the passives do not move it.

The tooling's own failure: the replay of item 3 first stopped ("tv_mdll uses tv_pfd, not among the
cells signoff supplies"): it had the modes bench's netlist. Fix: the model bench's cell list.

## The supply bench

1. **supply_jitter missed: 226 ps peak to peak against 50** (schematic loop, tt, 20 mV amplitude
   of 1 MHz on vdd; 1.6 ps without ripple over the same span; supply note). Cause: the ring's
   period moves -1.57 ps/mV with its supply (free ring, band 11, 0.864 V, vdd 1.78-1.82 V), 251 ps
   of phase a reference cycle for the ripple's amplitude; the first-order sampled loop passes the
   supply's change from cycle to cycle, 0.47 of it at 1 MHz and beta 0.15, which predicts 237 ps
   peak to peak at the mux against the run's 223 ps. Not mended: the loop's bandwidth is the
   specification's, so the ring must move about five times less with its supply (a regulated
   supply for the line, or starvers whose current does not follow vdd). At 10 mV amplitude (one
   run of the deck outside the bench) 112.6 ps. The row stands in the pending list with its figure
   (with the PFD and pump extracted: 218.242 ps, the fresh-clone CI run of 39023e4); its
   attempts: "The ring's supply".
2. **A least-squares line through one ripple period misreads the time error** (tests/test_supply.py:
   a sine phase modulation read 0.92-1.14 of its peak to peak by its phase). Cause: over one period
   the line's slope takes up part of the sine. Fix: the grid's period is the span's mean period
   over whole ripple and reference periods (measure.time_error).
3. **The ripple check failed a correct run** (a short trial read 2.96 mV peak to peak: "the ripple
   is not on vdd"). Cause: a span's peak to peak compared with 40 mV. Fix: vdd at the block is
   compared with the sine asked for, point by point (within 2 % of the amplitude).
4. **One 101-cycle run of the whole loop held 5.5 GB.** Fix: `.save` of the five vectors read; the
   clkout edges of a three-cycle run agree to 0.00000 ps.

## The model package, the datasheet's generator

Met building `make model-package` and `scripts/gen_datasheet.py`:

1. **The worked example read the line gain as 0.0000 ns/V**: `line_gain` returns s/V. Fix: x 1e9:
   -0.7665 ns/V, the README's figure.
2. **The datasheet's table broke at two rows**: `|` in the rows' texts. Fix: escaped.
3. **The flow's rows read "model / RTL" as their source**: signoff names that netlist
   "configured". Fix: rows of the flow bench read "the logic's routed layout".

## The PFD and pump drawn: tv_pfdcp

The PFD, the UP and DN wires, the pump and its amplifier as one block (`spice/tv_pfdcp.spice`),
drawn by `layout/tv_pfdcp.tcl` (`make layout`, Magic) from the kit's generators: rows with tap
strips, metal-2 stubs to metal-3 tracks in the channels, common-centroid halves (A B / B A). The
first whole layout: no DRC error, LVS match, UP and DN routes 137.38 and 136.93 um; the layout kept
then (commit 564c0ad): 54,910 um2, routes 102.16 and 102.30 um. Met while drawing:

1. **Stubs from the rows below and above met in the channels (11 clashes).** Cause: an N row and
   the P row over it in the same order put a gate stub (up) at the x of a source or drain stub
   (down). Fix: each channel's tracks ordered so that a stub coming up ends below one coming down
   at its x; vdd and vss get one track for each side, both on their spine.
2. **Latch-up rule LU.3 (p-diffusion more than 15 um from an n-tap)**: fingers 20 um wide with the
   tap strip above only. Fix: no finger wider than 10 um.
3. **capm.8 and capm.11** (the bottom plate's via2 inside the capm, the top plate's landing too
   near). Fix: metal-3 and metal-4 tabs out of the plate. **li.5** at the tap strips' ends: the
   local interconnect 0.08 um past the contacts.
4. **UP and DN routes 137.38 and 139.43 um, the dummies 136.94 and 133.73 um.** Cause: the DN half
   mirrored by device name, not function (XNU6 drives UP, XND6 the DN half's dummy). Fix: mirrored
   by function: within 0.45 um (0.3 %) and 0.71 um, of the same layers.
5. **UP and DN routes 137 um, not the schematic's estimated 40 um**: channels of up to 30 tracks,
   one a net, put the rows 40-50 um apart. Handled by the next note's second attempt (102 um), then
   the redraw (40 um: "The null over corners").

## The drawn block's null: three attempts

The null of the PFD and pump (row `pfdcp_null`, within +-10 ps) moved far on the extraction: the
schematic's sizes were set with wire loads of 1-12 fF, the drawn wiring gives the PFD's and
drivers' nodes 8-40 fF. Null bench (`signoff sim signoff/pfdcp.toml pfdcp`, extracted); the
schematic's null +0.96 / -3.98 / +16.90 ps (tt / ss_hot / ff_cold, commit 8689194).

1. **First layout (a spine for every net at the block's edge, one track a net in each channel).**
   tt +60 ps (-10.9 fC a period at zero skew), ff_cold about +127 ps (no zero crossing over
   -60..+60 ps). The PFD's output reached the switch gates 600-700 ps after the reference edge at
   tt, after the window had closed: 25-40 fF of channel wiring on every PFD and driver node (yu
   37.5 fF, u2 32 fF). The loop bench at ff_cold could not set its 50 ps preset (43 ps over six
   tries). Also met: seven copies in one deck stopped at the window's close with "timestep too
   small" (each alone ran), so the bench runs one deck a skew.
2. **Local spines on metal 4 beside each net's stubs, tracks packed by their x extent, UP, DN, the
   dummies and the analog nodes kept clear.** The PFD's nodes 12-22 fF, upb/dn 14.5/13.2 fF: tt
   +15.09 ps, ss_hot -15.35 ps. Removing the extraction's coupling capacitors in turn (tt): none
   +4.7 ps, only the PFD's +4.7, only the pump's and drivers' -4.1, all +15.1: no one group of
   wires sets it; the slower edges of the PFD and drivers together do. Loop bench at tt on it:
   spo 19.14 ps, spur -38.36 dBc, model_agreement 4.75 %.
3. **The DN switches narrowed (SWN, SWND, SWNX 7 -> 5.5 um)** to take back the DN edge charge: tt
   +4.31 ps, but ss_hot -32.10 ps and ff_cold +42.91 ps: the width trims one corner and widens the
   spread, which the slow edges set. Withdrawn (its LVS also failed on an unfound short, gone with
   it).

What the analysis asked for: drivers sized for the drawn loads and a floorplan that puts the
PFD's outputs next to the drivers and the drivers next to the switches (edges under about 100 ps):
the next note's redrawn block. The null bench drives the block from ideal pulses and holds vctl
with a source; the loop bench's figures are the ones the rows judge.

## The null over corners: the switch drivers, the discharge node, the redrawn block

Design review U1-U3 and U10. Figures from the null bench (one corner a run) on the schematic or
the extracted block, and a scratch probe deck (one tv_pfdcp as the null bench drives it, zero
skew, ammeters in the UP and DN cascodes' drains; not kept) on the schematic. "Charge" is the net
charge on vctl a period at zero skew (> 0: UP gives more); at 80-110 uA, 1 fC is 9-12 ps of null.

**What sets the null (probe, schematic, commit 029fa00's sizes).** Not the both-on width: with the
reset pulse as drawn (both on 202 / 273 / 155 ps, tt / ss_hot / ff_cold), lengthened by 25 fF on
rd1 (381 / 469 / 282 ps) or shortened (delay inverter x2.4: 189 / 243 / 148 ps), the charge at
each corner stays put: tt -0.09 / -0.01 / -0.04 fC, ss_hot +0.30 / +0.20 / +0.42, ff_cold -1.79 /
-1.69 / -1.76. What moves with the corner
is the switch gates' timing: at half the supply the UP switch's gate is low for 147 / 207 / 289
ps and the DN switch's high for 169 / 208 / 272 ps (ff_cold / tt / ss_hot): the two chains are the
same circuit carrying pulses of opposite sense, so each stage's rise-fall difference widens one
and narrows the other, following the P/N strength ratio. DN 22 ps longer at ff_cold: DN wins by
1.8 fC. The design review's U2 (the imbalance over the both-on time) does not hold at a fixed
corner; its corner spread does, through the drivers.

**Sweeps (probe, schematic; charge at tt / ss_hot / ff_cold from -0.09 / +0.30 / -1.79 fC).** One
width at a time (SWN, SW, MN2, MP2, SWD, SWND, XID0P, XID1P): each moves the three corners together,
the ff_cold - tt difference staying at -1.27 to -2.09 fC (SWN 7 -> 9: -0.94 / -0.92 / -2.22; SW 6
-> 8: +2.37 / +3.01 / +0.40). Only the DN switch's width narrows it: SWN and SWNX 14 um with XID1P
3.5: +0.54 / +0.20 / -0.43 fC, ff_cold - tt -0.97 (1.70 at 7 um); XID1P then moves all three
together, about 27 ps of null a um. Kept: SWN and SWNX 14 um (two 7 um devices, gates strapped),
XID1P centred on the null bench.

**The discharge node (U3).** Both discharge cascodes drain into vdis, held at vctl by a follower
(a second tv_pump_opamp, 10 uA from a copy of MN1R, 0.8 pF on vdis). Null bench, tt, vctl 0.5 /
0.9 / 1.2 V: into the rails -13.59 / -2.78 / +4.61 ps (18.2 ps over the range); into vdis +4.43 /
+0.91 / -1.26 ps (5.7 ps). The pump bench's bu and bd with both switches on and both off: into
the rails up to 15.0 and 9.4 mV over 0.4-1.3 V, into vdis 0.33 and 5.3 mV. The follower adds 0.14
mW at tt (0.86 -> 1.00 mW); the 30-seed mismatch unchanged (1.27 / 1.72 / 1.07 % worst).

**The block redrawn (U1, U10).** `layout/tv_pfdcp.tcl` places every device and writes every wire
(`layout/draw.tcl` keeps small helpers only). Floorplan, bottom to top: capacitors and resistors;
the replica amplifier and the follower; the references; the DN mirror, cascodes and switches; the
DN half of the PFD with the DN drivers; then its image for UP, so that each driver row faces its
switch row across one channel. DRC clean, LVS match; 38,159 um2 (54,910 before); upb / dn 39.76 /
39.88 um (102.16 / 102.30), switch gates 11.49-13.89 um (200-225).

| on the extraction (null bench) | null, tt / ss_hot / ff_cold (ps) | both on (ps) |
|---|---|---|
| before (commit 029fa00) | +15.16 / -15.34 / +52.02 | - |
| redrawn, XID1P 3.2 (schematic -3.29 / -1.98 / +4.59) | -1.45 / -9.70 / +6.69 | - |
| redrawn, XID1P 3.25 (kept) | +0.27 / -7.58 / +8.18 | 403.6 / 474.4 / 347.3 |
| the reset's NOR and inverters about x2 (withdrawn) | +1.69 / -7.62 / +13.60 | 350.4 / 392.2 / 279.1 |

Met on the way (each fixed before the kept layout):

1. **vdd and vss shorted on the first LVS**: the amplifier's rows at heights left from an earlier
   stack. Fix: its rows relative to its own lowest channel.
2. **met3.6 (880 errors)** at each falling stub's landing (0.11 um2): 0.34 x 0.74 um landings;
   **met4.2** at the capacitors' top-plate tab: run down to the stub.
3. **`make layout` counted 102 errors in the generated cells**: the top cell loaded twice. Fix:
   once.
4. **SWN at 14 um**: a two-finger L = 0.15 device puts one gate pad below the diffusion. Fix: two
   7 um devices, gates strapped (dni 17.6 um before the strap).
5. **Switch gates 14.2 um with six tracks in the channels.** Fix: two nets moved: 13.5 um.
6. **The follower's space**: the amplifier's wires crossed it. Fix: vx, vctl, a and vdis on tracks
   of their own, so the vdd and vss tracks that shield bu and bd stay.
7. **A tap strip bridged a written 20 um gap.** Fix: a written gap ends a run of taps.
8. **The probe's three corners at once read each other's decks.** Fix: a deck a corner.
9. **The reset chain made faster to shorten the both-on pulse** (NOR's PMOS 2 -> 3 um, delay
    inverters x2.4 and x1.33): the pulse fell 13-20 %, but the ff_cold null moved +5.4 ps to
    +13.60 ps (table). Withdrawn.

Open: the both-on pulse on the drawn block is 348-474 ps (202 ps at tt on the schematic): the reset
path's wiring (both 7.2 fF, rd1 6.2 fF, rst 10.5 fF, yu and yd 19.5 fF). At 800 MHz the window
closes 0.28 T = 354 ps after the edges, before the reset at tt and ss_hot; the window's close then
ends the pulse, as designed for a late edge; the null does not follow the width, the pump's noise
does. The old layout's substrate ring round the pump is not in the redrawn block.

## The PFD and pump as a charge table; the step from the settled error

Design review U4 and U5. The model bench's PFD-and-pump deck sends the loop's own timing (ref_pd X
before fbk's edge, fb_pd with it, both cut at the measured window's close); the charge a period
into tv_loopcap at X = -80..+80 ps every 20 ps is a table the model interpolates (tervane_model
0.4.0, `ChargeTable`). The loop bench starts its step run 50 ps from the settled error and its
agreement is the largest difference over the step applied (`measure.model_agreement`, failing on
a step under 25 ps). At tt (benches of 04c4bfc, layout 7321d6c): the null -1.89 ps from the table,
gain 92.5 uA, bandwidth 2.0669 MHz, every row met. Met:

1. **The table's charge not settled at +80 ps** (tt, 0.055 fC between the last two periods against
   0.05): the block settles slowly from the run's start (0.055, 0.025, 0.013 fC a period; with vctl
   held by a source 0.021, 0.012, 0.011). Fix: five periods, the fifth's charge.
2. **"ChargeTable is not JSON serializable" after a 15-minute run**: the table's variable took the
   name of the ring's period table. Fix: renamed; a test of both block measurements.
3. **The settling run's behavioural ring ran off** ("out of range for ^"; ff_cold and ss_hot): the
   next note, item 1.

Open: at ff_cold the table's null is 7.6 ps from the settled error (-0.7 at ss_hot); the mux's PFD
gates, not in the table's deck, are one candidate. The transistor loop corrects faster in its
first cycles than the model (ss_hot: 43.6, 36.0, 26.5 ps against 37.6, 32.3): likely more charge
than the table's there (not confirmed).

## The loop on the redrawn block

The loop and model benches on the redrawn block with the vdis follower (`signoff sim
signoff/tervane.toml BENCH --corner C`, tree of commit 371ab65; PFD and pump extracted, the rest
schematic):

| figure | ss_hot | ff_cold |
|---|---|---|
| spo (ps, at most 20) | 11.14 | 16.29 |
| spur (dBc, at most -35; stretch -40) | -43.21 | -39.50 (stretch missed) |
| lock residual (ps) | 0.0057 | 0.0031 |
| model_agreement (%, at most 20) | 19.06 | 16.37 |
| settled error (ps) | -5.79 | +15.63 |
| model's null less settled error (ps) | -0.67 | -7.57 |
| step applied (ps) | 49.42 | 50.00 |
| beta: blocks / step run | 0.119 / 0.188 | 0.179 / 0.163 |

The model bench at ff_cold: lock times 13.094 / 20.850 / 9.545 us at 80 / 50 / 100 MHz, bandwidth
2.306 MHz, beta 0.0932-0.5485, the null +8.07 ps from its table. Before the redraw the loop bench
stopped at ff_cold and the model's cold starts there did not lock. Met:

1. **The settling run stopped at ss_hot and ff_cold** ("timestep too small" at the behavioural
   ring's node per, 1.67 ns in, after "out of range for ^"). Cause: ngspice's KLU on this deck (the
   default solver ran through; with the period clamped it still stopped under KLU). Fix: the
   default solver, the ring's period inside the phase's expression (back on KLU since: "CI time").
2. **"the model package is missing"**: `signoff sim` with the system python3 (no scipy). Fix: run
   through `make` (or with build/venv/bin first on PATH), as the README says.

The ss_hot agreement (19.06 % of 20) is thin: the blocks' beta (0.119) is under the step run's
(0.188); the step run's first cycles follow the block's edges more than its table says.

## The drawn PFD and pump as one block (tv_pfdcp) in the sign-off and the benches

`tv_pfdcp` is a listed leaf of the loop's configuration and the cell of its own
(`signoff/pfdcp.toml`, kind analog). Met while wiring it in:

1. **The benches that read tv_mdll by its instances would have broken** (found reading: the
   block's bias ports floating in the ring deck, cells named tv_pfd and tv_pump in the settling
   run). Fix: the ring deck keeps tv_bias with the block; the settling run keeps tv_pfdcp.
2. **"the schematic of tv_pfdcp has no .subckt tv_pfd"**: signoff takes a cell's subcircuits from
   its own file, the other listed cells or the kit. Fix: tv_pfd, tv_pump and tv_pump_opamp listed.
3. **What the extraction keeps of the names** (a trial GDS): `signoff sim` simulates a leaf with
   a `layout` key from its flat extraction (wiring capacitance only); an inner net keeps its name
   only where the layout labels it. So the layout labels `upb` and `dn`, which the noise part reads;
   an unlabelled net fails that run.
4. **The null bench's first run stopped: "timestep too small" at 26.475 ns** (tt, +60 ps, in
   tv_bias's output mirror, at the window's rising edge, 5 ps largest step; 5 ps also read the
   charge 0.17 % off the 2 ps run). Fix: 2 ps, the window's edges at the model bench's measured
   fractions (0.323 T and 0.283 T). (The charge meter since: "CI time".)
5. **After the wire estimates went** (`signoff sim ... model` and `loop`, commit cbef62d's benches,
   schematic): the null moved +0.36 -> +1.30 ps at tt and +15.93 -> +17.50 ps at ff_cold; the loop
   at tt met every row (spo 1.869 ps, spur -61.07 dBc, model agreement 0.506 %).
6. **The block's null missed its share of the offset at ff_cold** (`signoff sim
   signoff/pfdcp.toml pfdcp --corner C`, commit 8689194, schematic): +0.956 ps at tt, -3.984 ps at
   ss_hot, **+16.898 ps at ff_cold** against +-10 ps (architecture, section 3). Cause: the null's
   spread over corners ("Pump and bias", item 13). The loop's spo still held at ff_cold (14.82 of
   20 ps, the run of b8ec284). Fixed: "The null over corners".

## Power by block

The power run (`power.measure_power`, now inside the modes bench: "CI time"): the ring as tv_mdll
wires it, the pump side left out, vctl held by a source, each block's vdd pin on a sensed source
of its own, in lock at 640 MHz. On commit 3e7bb6e (power bench, schematic): the six blocks 3.1504 /
2.5194 / 4.2511 mW at tt / ss_hot / ff_cold (each block in the datasheet's power table), 76 / 77 /
74 % of the whole top level in lock (loop bench, the run of b8ec284); the line 77 % of the ring.
The logic: 3.216 mW (flow bench, OpenSTA at the typical view), an estimate and high: the default
activity counts the lock window's flags as clocks toggling every 12.5 ns. Met:

1. **The figures cannot go through values.csv** (no limit, so no row). Fix: the datasheet's
   generator reads them from the same run's logs ("not measured in this run" where none).
2. **The flow's own report_power is not the figure** (slow and fast views, clocks at 100 MHz).
   Fix: a power run at the typical view, clocks at 80 MHz.
3. **The known-answer test read 0.3-0.8 % off**: a sampled rectangular current, integrated by
   trapezoids. Fix: a sinusoidal test current, exact over whole periods (held to 1e-4).
4. **The ring's phase error in the power run reads 12.0 ps (tt) and 14.5 ps (ff_cold), not the
   set-up's 2 ps**: with injection on every period the ring's edge settles a little elsewhere at
   the same vctl. Left: the power does not depend on it; printed (`lock_error_max_ps`).

## The ring's supply

The stretch row supply_jitter (at most 50 ps peak to peak for 20 mV of 1 MHz ripple, tt) was
missed at 226.2 ps with the ring on vdd (the supply bench; the line as it stood is the first
attempt). Two more were built and measured on transistors (schematic). Every period sensitivity
below comes from `benches/dev/ring_supply.py` (the line bench's ring, tv_mux into tv_line, at a
fixed band and vctl; its supply stepped +-20 mV for 30 ns each, or a 1 MHz sine of 20 mV for 1 us
with the periods fitted to it, `--sine`), on commits 53f7f88 to 859a17d, one ngspice thread a
run.

1. **Where the sensitivity sits** (tt, band 11, 0.87 V, 641 MHz): the whole ring -1.569 ps/mV
   (the steps and the sine agree to the fourth digit); with the line on a clean supply and only
   the mux on the stepped one, -0.238; with the floor devices' gates (XMNS0, XMNB0) on a clean
   supply, -1.405. So the lightly starved stages carry it: their own devices, not the starving
   current, set the delay. A supply-compensated vctl would have to move -1.78 mV a mV of vdd
   (the ratio of the supply's and vctl's period slopes), a ratio that follows the line gain over
   each band's control range: not built.
2. **Second attempt: a native follower (spice/tv_lreg.spice, kept, not in tv_mdll).** vr = vdd
   through 1 Mohm and 2 pF into the gate of 400 um of nfet_03v3_nvt; 15 pF on vr. Its drop is
   Vgs, 0.08-0.13 V, so its drain sits in the triode region and it passes much of the ripple:
   vr moved 0.38 (tt), 0.65 (ss_hot), 0.25 (ff_cold) of vdd's step. Period sensitivity
   (steps, commit 53f7f88 plus the block): tt band 11 0.87 V -0.741 ps/mV (587 MHz; 2.1x less
   than -1.569), tt band 13 -0.555 (766 MHz); ss_hot band 13 0.896 V -1.162 against -1.560 bare
   (1.3x); ff_cold band 6 0.98 V -0.496 against -1.437 (2.9x). Range: ss_hot band 15 1.3 V 863.2
   MHz (915.2 bare), ff_cold band 0 0.4 V 312.2 MHz (351.6 bare). Under 5x: not put in the loop.
3. **Third attempt: a PMOS-pass regulator (spice/tv_ldo.spice; in tv_mdll at commit 859a17d, out
   again).** vr held at 0.96 of vdd's mean: reference vdd / 2.08 through a divider filtered at 40
   kHz, a one-stage OTA (48 uA tail) on vr / 2, 200 um of PMOS pass device in triode at the 68-76
   mV it drops, 15 pF on vr, a 0.5 mA bleeder. vr / vdd at 1 MHz (AC, 1.15 kohm load): 0.13 tt,
   0.19 ss_hot, 0.10 ff_cold. Period sensitivity, 1 MHz sine, before the bleeder (commit 63d93a6):
   tt band 12 0.87 V **-0.171 ps/mV** (687 MHz; 9.2x less than the bare ring), ss_hot band 14 0.896
   V -0.207 (705 MHz; 7.5x less than -1.560), ff_cold band 7 0.98 V -0.160 (638 MHz; 9.0x less than
   -1.437). The bleeder raised vr / vdd at 1 MHz by a quarter (AC: 0.106 to 0.134 at tt); the sine
   runs were not repeated on it: the supply bench measures the final circuit. Range, the ring at
   rest for its first half: ss_hot band 15 1.3 V 863.3 MHz (meets 800, misses the 880 margin row
   that the bare ring met at 915.2), ff_cold band 0 0.4 V 324.1 MHz; tt band 15 1.3 V 1118.7 MHz
   (final circuit; 1202.9 bare in the line bench). Own current 0.45 mA at tt (0.37 ss_hot, 0.55
   ff_cold), nearly all the bleeder's; about 0.8 mW more in the power row.
4. **The regulator's droop when the ring starts from rest.** Symptom: the line bench read fmax
   694.6 MHz at tt (commit 63d93a6; 1202.9 bare) and missed range_high. Cause: at rest (the .op
   of a ring deck, or the force flop holding the line) the ring draws no current and the OTA
   turns the pass device nearly off; when the ring starts, its 1.5-3.5 mA pulled vr down to 1.39
   V for 10 ns while the OTA slewed the gate, and the line bench measures periods 2 to 8 of a
   25 ns run. The 0.5 mA bleeder halves it (1.48 V for 5 ns, tt, band 15, commit 750d9ab), but
   the supply bench's preset still failed (commit 750d9ab): from the force flop's restart the
   first reference cycle read +546 ps at the table's vctl and -761 ps 61 mV lower, no secant
   step had the loop's sign, and the bench stopped after six runs. Fix (commit 859a17d): a
   stand-in load in tv_mdll, 1.35 mA of PMOS on vring switched on by frcb while the force flop
   holds the ring, so the pass device carries about the ring's current at rest; the preset then
   converged in four runs (restart cycle -135, +188, +10, +23 ps). Not mended: the line bench's
   own ring (no force flop, started from its .op at rest) still reads the droop in its short runs;
   the window, modes and noise benches build their rings on vdd without tv_ldo.
5. **A 3.4 kohm res_high_po bleeder (w = 1 um) stopped the supply bench's ring run at its first
   time step** ('timestep too small', tt, band 12; so did w = 2.85 um). Fix: the bleeder is a
   mirror of the OTA's bias diode (4 x 40 um nfet_01v8).
6. **The first supply-bench start failed at once: "No module named 'scipy'"**: `signoff sim`
   ran the bench with the system's python3. Fix: `PATH=build/venv/bin:$PATH signoff sim ...`.
7. **The supply bench on the regulated ring did not lock** (`signoff sim signoff/tervane.toml
   supply --corner tt` on commit 859a17d, the two 101-cycle runs side by side). The preset met its
   target (1.01903 V, +1.80 ps), but in both runs the error then ran to -650 ps within five
   reference cycles, the ring slipped cycles until about the 22nd, and the error came back over
   some 80 cycles (quiet run: to +1.9 ps at the end); a reference cycle of the span held 9 edges
   and the bench failed "not in lock" (its figures, not the row's: 1227 ps peak to peak with
   ripple, 1365 ps without). Cause, not found in the time left: after the force flop releases
   the ring the ring runs faster for several reference cycles than its vctl asks, so vring
   settles far slower than a reference cycle (the regulator's step response drifted over 30 ns
   and more in the step runs). Open.
8. **Where it stands.** The third attempt cut the ring's period sensitivity 7.5-9.2x at 1 MHz
   (dev runs, schematic) but not in a loop that locks: tv_mdll, the line bench, the settling
   run's cells, the configuration and their tests are back as they stood (commit 53f7f88), and
   tv_ldo.spice and tv_lreg.spice stay as measured blocks outside tv_mdll. The row's figure is
   still the first attempt's 226.2 ps. What a regulated ring still needs: a step response well
   inside a reference cycle (or a restart that waits for it), a line bench that runs the ring
   on it past its start, the window, modes and noise benches on it, and the 880 MHz margin at
   ss_hot (863 MHz on it).

## The spur at ff_cold (stretch row spur_stretch): the analysis and three attempts

The stretch row asks -40 dBc; the loop bench at ff_cold reads -39.50 dBc (the fresh-clone CI run
of ab31bf9, the drawn block extracted). The spur follows the output's static offset: spo 8.48 /
11.14 / 16.29 ps at tt / ss_hot / ff_cold gave -45.63 / -43.21 / -39.50 dBc, 20 log of the spo
ratios within 0.5 dB, so -40 at ff_cold needs spo under about 15.4 ps there. The settled error
is the block's null plus the mux's paths and the window's gates: +4.88 ps at tt (null -0.16 from
the charge table), -5.79 at ss_hot (-7.6), +15.63 at ff_cold (+8.1): those add about +5, +1.8
and +7.5 ps. The block's null spans 15.8 ps over the corners (-7.58 at ss_hot, +8.18 at
ff_cold, extracted), and its row (the architecture's 10 ps share of the offset budget) bounds
ss_hot from below: the null cannot move down far enough for ff_cold without leaving ss_hot at
its bound.

Attempts (each recorded with its runs):

1. **The DN switch 14 um (SWN and SWNX), the only width that narrows the null's corner spread**
   ("The null over corners"): the drawn null at ff_cold from +52.02 to +8.18 ps,
   the spur at ff_cold from missed binding rows to -39.50 dBc. Kept; 0.5 dB short.
2. **The reset path's gates about twice as strong** (the same section): the both-on width
   down to 279-392 ps, but the null at ff_cold to +13.60 ps. Withdrawn.
3. **XID1P 3.2 um for 3.25** (the whole null down about 1.4 ps; a copy of the tree, `signoff sim`
   at each corner): null -1.385 / -9.679 /
   +6.709 ps (pfdcp bench, extracted); the loop at ff_cold spo 14.78 ps, spur -40.34 dBc (met),
   agreement 16.39 %; at ss_hot spo 8.93 ps, spur -45.25 dBc, agreement 18.66 %. Not kept: the
   null at ss_hot stands 0.32 ps inside its row's bound (10 ps), where 3.25 um leaves 2.4 ps; the
   binding rows' smallest margin would fall from 18 % (spo at ff_cold, 3.7 of 20 ps) to 3 % (the
   null at ss_hot), for a row that gates nothing.

Out of reach with this block: meeting it needs the null's corner spread narrowed by about 2 ps
more (the switch drivers' timing over process and temperature), or the mux's offset at ff_cold
(+7.5 ps against +5 at tt) cut. Listed with its best figure (`spur_stretch_ff_cold`).

## CI time

The run-by-run records of the fresh-clone `.ci/run`s (wall and CPU time, what ran beside, each
bench's time, the figures that are no row) are in the commit history: the messages and diffs of
commits such as 161dbcd and 29b284b, and of the earlier commits of these notes, hold them. Where a
run's time went, bench by bench, is doc/ci-time.md, which scripts/time_table.py writes from the
run's own records (each ngspice run appends 'wall_s X cpu_s Y' to its NAME.log.time; each command
bench writes bench.time; `.ci/run` prints its wall time and its children's CPU time). This note
holds the cuts made to CI's work, what each moved, and what a later designer needs.

Where it stands: 75 min 16 s and about 450 CPU-minutes on 8 cores before the cuts (fresh clone of
468cbc4; design review U7); 29 min 25 s and 212 min 32 s after them (39023e4), 30 min 07 s and 214
min 25 s for the same code again (d5ac892); 28 min 50 s and 207 min 33 s with the ladder's
decoders in the logic (1f4f866, below), against aims of 30 minutes and 200 CPU-minutes (listed,
`ci_time`); 38 min 26 s and 267 min 48 s with the ladder's one-device gates (a6043ab), at an
hour when the benches not changed took 9-70 % more CPU than in the run of 1f4f866 (div8 4.2 -> 7.1,
line 9.9 -> 11.2, window 5.4 -> 6.7, flow 6.0 -> 6.5 CPU-minutes) and with bring-up runs beside
it for its first ten minutes: not a measurement of the change (which counts 4771 -> 4692
equations in a whole-loop deck, about 1.7 %). Pinned to 2 cores (`taskset -c 0,1`, 1b24996): 94 min 19 s and 186 min 22 s,
the same figures, under CI's 120 minutes, the rows' part about 86 minutes (about half the CPU
time), every bench under its 110-minute time-out. `make loop` from a fresh clone (design review
U9): 10 min 27 s on 893b2e5, 12 min 44 s on 161dbcd, 18 min 34 s on 8af8f78 (26 min 55 s of
CPU, 8 cores, beside it for about a minute the Python tests and the duplicates tool, at the
slow hour of the CI run of a6043ab; every loop row met at tt, spo 8.549 ps, spur
-45.55 dBc, model_agreement 11.802 %); with the entry run, 41 min 50 s on 97d6617 (53 min 31 s
of CPU, 8 cores, empty HOME, nothing else running, the PFD and pump extracted; every loop row
met at tt with the figures of a62be6e's CI run: spo 9.36 ps, spur -44.63 dBc, track_entry
55.5 ps, model_agreement 11.801 %). With the loop bench's entry run (64 reference cycles of the
whole loop on transistors at each corner: the shared design review's V3) and the modes
bench's bypass cases with the logic's timing: 68 min 49 s and 438 min 50 s (fresh clone of
a62be6e, 8 cores, empty HOME, nothing else running); the entry run took 1990-2541 s of CPU a
corner, the longest single run 43 minutes of one core, the bypass cases 553-588 s. On 2 cores
that run would need about 220 minutes (its CPU over two; not run): over CI's 120 minutes
(listed, `ci_time`).

**What a later designer needs.**

- **The machine's speed moves from hour to hour; only side-by-side figures compare.** One
  2.2-cycle whole-loop deck took 39.5 s of CPU alone at 14:03 UTC, 72.5 s (two at once) at 14:43,
  66.6 s alone at 15:38; eight copies at once 44-56 s each. The same code on two fresh clones took
  272 and 309 CPU-minutes (fc26bcd, bbd2ff2). So each cut below was measured against the old code
  started beside it, or by counted work (runs, time points, Newton iterations).
- **ngspice's subcircuit expansion grows with the square of the kit's device instances**: 1000
  nfets in a flat deck 8.2 s, 2000 26.8 s, 2000 in eight subcircuits 47.1 s, 4000 resistors 0.01 s;
  the whole loop about 15 s, no shorter written out flat (15.1 s). Each kit transistor instance gets
  its own copy of its binned model card, looked up by name (`perf`: a third of the time in
  strncmp). Not worked round; a process pays it once (the pipes below).
- **The disabled ladder's share of a whole-loop run**: 41.5 s against 25.5 s of CPU on a 2.2-cycle
  whole-loop deck at tt, with and without tv_vcinit (`rusage`; 6025 against 4123 equations): about
  39 % of every whole-loop run, its 313 transistors (tap and group gates, two decoders) and 122
  res_high_po units (each a kit subcircuit of two resistors and two parasitic capacitors with
  their own model cards; 36.4 s with plain resistors in their place, a measurement only). The
  block stays: the specification holds every analog block as transistors in the closed loop. Its
  decoders moved into the logic (design review W6; "The ladder's decoders in the logic", below):
  205 transistors, 5431 equations; then one-device gates in groups 0-1 ("The ladder's
  one-device gates", below): 189 transistors.
- **Time steps**: trapezoidal; 50 steps a cycle at least for a frequency figure, 200 for a time
  figure (jitter, phase). No cut eases a row, corner, seed run, fault, limit or time step, or
  shortens a run below its own settling criterion.
- **Two .spiceinit files**: signoff's (`ngbehavior=hsa`) for its own decks (pump, bias), and the
  one benches/spice.py writes in each run folder (`num_threads=1`, `ng_nomodcheck`, `numdgt=10`).
  A deck with the kit's mismatch differs under the two (pump sample 20: 0.10 % against 0.51 %);
  only signoff's decks run mismatch. A deck run by hand without its folder's file misleads a timing.
- **What remains** is mostly fixed by the rows' own criteria: the loop bench's two transistor runs
  (ten cycles each) and settling runs (their length the lock rows' own), the supply bench's two
  halves of 49 whole-loop cycles (the 80-cycle span the floor), the model bench's ring table of
  16 bands, and each whole-loop run's expansion.

### The runner and the slots

1. **KLU for transient decks** (no noise analysis): edges the same to 0.0001 ps (whole loop) and
   0.000001 ps (ring), 5-20 % less time; every figure of the line, window, modes, div8 and null
   benches the same at tt; the jitter estimate 0.9499 -> 0.9496 ps.
2. **The lock window's replays keep the default solver.** With KLU the late tolerances moved
   0.0435 / 0.0697 / 0.0865 -> 0.0416 / 0.0658 / 0.0814 T (400 / 640 / 800 MHz, tt), past their
   0.0006 T brackets. Cause: the replay puts the reference where the flops sample at their
   metastable point, which the solvers' rounding resolves differently (a late flag up to 44 ps
   apart). Fix: `spice.run(..., klu=False)` there.
3. **Slots**: both configurations side by side, signoff -j 64, the ngspice runs of all benches
   sharing one slot a core (build/slots), supply first, then loop, model, the rest (PRIORITY);
   time-outs 110 minutes (the logic bench's 30): a bench's wall time holds its wait for slots.
   Met: **fifty waiting runs took over a core** (b8e70d8: every waiter tested every waiter's lock
   ten times a second). Fix: a waiter tests only those ahead of it up to the first live one, four
   times a second (40 waiters: 0.044 CPU s a second).
4. **One ngspice process for a chain of runs** (`spice.Pipe`, `ngspice -p` with `alter`; 06765d1
   to 0a2c9ca): the expansion paid once (21-24 s of a whole-loop run); a transient in a pipe gives
   the same file as the deck alone. Met: the KLU lines missing from a pipe's deck (frequencies
   within 0.003 MHz, not the same digits): added; a band bit of the 640 MHz window left set at 800
   MHz (the model bench stopped): a deck is compared with the circuit as the last deck left it.
5. **The time table counts every run**: a point rerun in its folder had overwritten its own run
   time; each run now appends a line.

### The loop bench

1. **Only what the loop takes** (scope "track": the search's bands, 8, 10, 11, 12 at tt; the
   window at 640 MHz): block measurements 969 -> 221 CPU s. A band row alone takes its segments
   from the nearest slower row: line gain 0.8891 -> 0.8808 ns/V, beta 0.1696 -> 0.1680; spo, spur,
   power, lock run unchanged; model_error_pct 3.254 -> 3.357. Its window run gives the restart
   cycle's offset (-81.24 ps tt, -143.13 ps ss_hot: the force flop's release, held by neither the
   model nor the table), through which the first preset try aims (loop.first_guess): step tries
   3 -> 2 at tt, 6 -> 3 at ss_hot; spo 13.760 -> 13.580 ps at tt, within the lock preset's 1 ps.
2. **The try that lands is the transistor run** (7c5f284): halted after two cycles, then ended or
   resumed; two probes run beside the settling run: two-cycle runs 5 -> 2 at tt. A preset run ends
   0.6 T_out after its last reference edge (e[1] 51.99175 ps both ways).
3. **The charge table from -20 to +80 ps** (6 runs, not 9): the runs and tracks lie within -7.6
   and +66 ps; the bench fails when one leaves the table (loop.table_span).
4. **The settling run on KLU** (85d2d50), keeping its four vectors: settled error within 0.005 ps.
   Figures at tt (e5ce577 -> 85d2d50): lock_residual 0.0227 -> 0.0247 ps (limit 2), spo 8.444 ->
   8.549 ps, spur -45.67 -> -45.54 dBc, model_error_pct 11.830 -> 11.811; model_agreement at ss_hot
   19.133 -> 19.417 % (it moves about 0.3 % with where the step preset lands inside its 2 ps).
   Not cut: the settling run's length (at 39 cycles, not 52, lock_residual_ps would read about
   0.21 ps, not 0.023). Not kept on the whole-loop deck: reltol 1e-3 (edges moved 0.27 ps),
   bypass=1 (0.48 ps), trtol=10 (0.19 ps).

### The model bench

1. **Pipes** (0acb9bd, 2e2b943): the ring table in two a corner (every period equal to 0.00001
   ps), the charge table, the windows and the replays (the same charges to 7 digits); the windows
   are the lock window's records, one cycle long (91f9641). At tt: bandwidth 2.0608 -> 2.0609 MHz,
   pd_null -0.157 -> -0.159 ps; ngspice processes 68 -> 27; CPU side by side 924.7 -> 673.7 s.
2. **The free ring without the idle PFD and pump** (d684f50, `blocks.IDLE_CELLS`: the ring table
   and the band rows). With injection off win stays low, the mux's PFD gates hold ref_pd and fb_pd
   low and the pump is off: the block sees no edge. The period (tt, band 8, 0.85 V) moved 2.3 ppm;
   45 % less CPU (the block's extraction was 45 % of every free ring run). Decks with injection on
   keep it. The operating point's runs side by side (d684f50): pd_null -0.159 -> -0.160 ps,
   bandwidth 2.0609 -> 2.0608 MHz, the ring table -219 to +419 ppm.
3. **The table's resolution is about 0.2 %** (found, not changed): a reading depends on where the
   vctl step falls in the ring's cycle, by up to 0.23 % (band 11 at tt: bandwidth 2.0163-2.0747
   MHz from that alone); the bandwidth's about 1.5 %. Not kept: later bands' segments from an
   estimate (8fdb1cb, reverted: bandwidth 2.0608 -> 2.0162 MHz), one ring period a point
   (2.061 -> 2.014 MHz), `bypass=1` (periods moved up to 1.2 ps).

### The supply bench

1. **Two halves side by side, no run without ripple**: the second's sine at 180 degrees, its time
   half a ripple period on; the edges joined (supply.joined_edges). tie_pp_ps 220.458 -> 220.526;
   CPU 4291 -> 2256 s. The run without ripple (14.75 ps, no row) is the loop bench's lock run. Not
   kept: one run of 101 cycles (218.18 ps against 218.23; 22 CPU s a cycle against 17).
2. **The ripple's onset where vctl's forced response passes the preset** (dacc1c7): from phase 0
   the forced response (28.4 mV, lagging) stood 11.3 and 11.8 mV off the preset at the first
   injected edge, 0.505 mV left at the join after 20 cycles; started 5 cycles (22.5 degrees) in,
   0.4 and 1.1 mV, so 8 cycles of lead-in. The bench fails when seam_vctl_mv or wrap_vctl_mv lies
   past 0.505 mV. tie_pp_ps 218.231 -> 218.266 (resolution about 1 ps), seam_vctl_mv 0.505 ->
   0.446; ripple points -19.6 %.
3. **The ripple runs at the default reltol (1e-3)** (39023e4; figures read to about 1 ps and 0.5
   mV, the step T_out / 200): 12.9 % fewer Newton iterations; tie_pp_ps 218.266 -> 218.242,
   vctl_pp_mv 58.716 -> 58.710; the preset (loop bench's deck) the same.

### The pump and null benches

1. **The charge meter**: a current-controlled source copies the current into vctl onto 10 fF
   (`charge_meter`, benches/pfdcp.py), read at quiet bounds, in place of `meas ... integ` at a 2 ps
   step. At the loop runs' 7.8 ps the charge moved -0.002 / -0.003 / +0.002 fC at -80 / 0 / +80 ps
   (0.03 ps of phase), 16 CPU s for 50; the null +0.331 / -7.545 / +8.239 ps against +0.27 / -7.58 /
   +8.18. The null bench runs three periods, and the fine cell where the coarse pair crosses zero
   first (9899508): the null, gain and both-on the same.
2. **The pump bench's sweeps from point to point** (db1efb1). Each DC point took about 700 Newton
   iterations. Cause: under signoff's `ngbehavior=hsa` ngspice-45 solves every `dc` point as a
   cold operating point, and this circuit's cold point needs gmin stepping because of the replica
   loop (an ideal 1e-3 S transconductor in its place failed alike; 1e-5 S, or the loop open,
   converged in 23-28 iterations). A circuit with an XSPICE instance takes the other dc path, from
   the point before: the deck holds one digital pull-down on a node of its own (`Aevt evq evpd`),
   the sweeps at reltol 1e-5 (at 1e-3 a point was accepted short). DC figures the same to 7 digits
   (ss_hot mismatch 0.8919365 -> 0.8919261 %, two solutions of one point); 31 decks at tt 945.6 ->
   289.7 CPU s; signoff's settings unchanged; the planted fault still caught. Not kept: itl2,
   gminsteps, srcsteps, rshunt, abstol, vntol, `.nodeset`. Found: pulse_offset_ps has not settled
   by the fourth period (0.04 ps); the deck says so.
3. **Not cut, measured on d1bd67e at tt unless named** (schematic blocks, the drawn tv_pfdcp
   extracted): the charge table in four periods, not five. The last two periods' charges agree
   within 0.033 fC at every error and the three corners (limit 0.05), but in the planted fault
   loopcap_four_units's copy (four capacitor units, vctl moving 9/4 as far a period) they differ
   by 0.0615 fC at +80 ps: the model bench would stop on an unsettled table there instead of
   reading the bandwidth that catches the fault. The pump bench's transient through a charge
   meter: at the deck's 5 ps step the meter reads what the saved points' integral reads
   (pulse_offset_ps -6.411 against -6.412), but the deck's CPU falls only at a longer step, where
   the figure moves with the step (7.8 ps -6.492, 10 ps -6.442, 20 ps -6.350 with 5.2 in place of
   8.8 CPU s a deck, 50 ps -6.262); 33 decks a CI run.

### The ladder's decoders in the logic (design review W6)

tv_vcinit's two 3-to-8 decoders and their inverters (142 of its 313 transistors) moved into the
logic: `tv_seq` drives sixteen one-hot selects (tsel0..7, gsel0..7), each from a falling-edge
flop; the block keeps the ladder, the gates, the make-before-break delay and the dummies, with one
local inverter a select for the gates' PFETs (205 transistors; commits c2cbc49, c828f83).

1. **Counted.** The 2.2-cycle whole-loop deck at tt (the loop bench's preset deck, band 11, vctl
   0.8638 V, `benches/dev/loop_cpu.py` on signoff's header and cell netlists of 29b284b and of the
   change): 6025 -> 5431 equations, the same 15429 Newton iterations and 3998 time points, every
   saved vector the same within 6e-8 (V, A). Each kit transistor brings five equations (the model's
   source and drain resistances and its body network, rbodymod = 1), and the deck's CPU follows
   the equations: without tv_vcinit at all (a measurement only) 4123.
2. **Timed side by side** (CPU s, one thread each). Alternately, before / after, three each:
   20:10-20:17 UTC with one or two bring-up runs beside them, 83.4 / 69.1, 81.6 / 69.7, 70.8 /
   76.3 (medians 81.6 / 69.7, -15 %); 21:11-21:17 with nothing else running, 66.6 / 45.9, 65.9 /
   61.5, 74.7 / 60.2 (medians 66.6 / 60.2, -10 %). Before and after at the same time, three
   pairs, nothing else running (21:19-21:23): 81.7 / 72.1, 94.8 / 65.6, 67.7 / 59.9 (-12 %, -31 %,
   -12 %). The same deck without tv_vcinit ran at 39.0 s beside an after run of 45.9 s. This
   machine's speed moved 30 % within minutes, so the saving is about 12 % of a whole-loop run,
   known to a few per cent. Two further measurements (each beside an after run, two sets): the
   tap gates' PFETs removed (a proxy for one-device tap gates) -2.6 and -8.3 %; the ladder's
   units as plain resistors -0.5 and +13 %. Neither is worth a redesign of the ladder: not taken.
3. **In CI** (fresh-clone runs of 39023e4 and 1f4f866, each bench's CPU over its corners, CPU
   minutes): loop 65.2 -> 59.5 and supply 38.6 -> 33.9 (their whole-loop runs: supply's ripple
   runs 1975 -> 1754 s, preset tries 257 -> 196 s), while the benches not changed took more
   (model 31.4 -> 32.4, its fault copy 9.9 -> 11.8, line 8.8 -> 9.9, window 4.6 -> 5.4, div8 3.8
   -> 4.2) and the logic bench with its two new cases 1.4 -> 1.8 (fault copy 1.7 -> 2.5); modes
   25.4 -> 25.0, flow 7.1 -> 6.0. The run: 212 min 32 s -> 207 min 33 s of CPU, 29 min 25 s -> 28
   min 50 s. **The 200 CPU-minutes missed by 7.5**; at 39023e4's speed of the unchanged benches
   about 202.
4. **Figures.** Every row of both configurations the same within its resolution: spo 8.549 /
   11.226 / 16.285 -> 8.550 / 11.226 / 16.282 ps, spur at ff_cold -39.51 -> -39.50 dBc,
   model_agreement at ff_cold 16.454 -> 16.447 % (the step run's preset lands within its 2 ps),
   half_period 45.272 / 46.870 -> 45.271 / 46.868 % (resolution 0.21 % of T), supply_jitter
   218.24 ps unchanged; the logic's rows from its new routing (setup 0.1386 -> 0.1089 ns, hold
   0.0921 -> 0.1028 ns). The ladder's kick and settling decks: "Small blocks", item 12.

### The ladder's one-device gates (design review W6)

Cause: each kit transistor costs every whole-loop run its expansion and five equations, each
evaluated every Newton iteration. Fix (a6043ab): where one device conducts well the tap and group
gates are that device alone: groups 0-1 (taps 0-15, 0.40-0.61 V at tt) an nfet alone, 14 / 36 um,
with no gsel inverter; the other six groups stay CMOS. The ladder's switches gained a drive (a
NAND and an inverter) that keeps them on until the enable gate is open, which the exit needed
("Small blocks", item 15): 205 -> 189 transistors. A split with pfet-alone groups at the top
(154 transistors) failed the settling (items 13 and 14); the kick, exit, leakage and settling of
both cells side by side are in the block note.

1. **Counted.** The 2.2-cycle whole-loop deck at tt (band 11, vctl 0.8638 V,
   `benches/dev/loop_cpu.py` on a tt header and the loop bench's cells from each tree's
   schematics, built as scripts/crossings.py builds a crossing's: d1bd67e and a6043ab): 4771 ->
   4692 equations (-1.7 %), 15457 -> 15524 Newton iterations (the operating point's), the same
   14648 transient iterations and 4003 time points.
2. **Timed side by side** (user CPU s, one thread each, alternately before / after, three each,
   twice; 04:04-04:12 UTC and 04:12-04:19 UTC, the machine loaded otherwise, load average 8-16 on
   its 8 cores): 60.08 / 61.51, 72.07 / 76.41, 80.33 / 73.21; 61.84 / 64.73, 58.88 / 58.41, 66.50 /
   84.40. Medians of the six 64.2 / 69.0 s, fastest 58.88 / 58.41 s: the machine's spread (up to 40
   % between runs) hides the change, which the count puts near 1.7 % of a whole-loop run, about 1.5
   CPU-minutes of CI's whole-loop runs (an estimate from the loop and supply benches' share). Not
   enough alone for the 200 CPU-minutes.

### The modes, line, window, divider and flow benches

1. **Modes**: band search at 50 steps a cycle (the same bands); the ring-only cases in three
   chained runs, not ten; the operating point's iteration limit at 1000 (77210d7; at ff_cold the
   points had fallen to true gmin or source stepping; elsewhere not kept). hp_stuck_high 47.693 ->
   47.697 % and the like by at most 0.007 (resolution 0.21 % of T); min_half_period 45.272 the same.
2. **The ring's power by block inside the modes bench** (39023e4): from its own band and vctl, in
   place of the power bench's second set-up of the ring; ring_power reads `modes.power_sum_mw`.
   Every figure the same at the three corners.
3. **Line**: the chains as pipes, first runs sized from the slower point, a 25 ps probe (06765d1,
   1450cef): eight rerun points at tt moved -0.016 to +0.030 MHz. **Window**: the ring points as
   pipes (908f576): every figure the same; runs at T_out / 200 not kept (the path moved 0.22 ps).
   **Divider**: 50 steps a clock (1f6136b): high times 4.02535 -> 4.02574..4.02604 clocks
   (tolerance 0.05). **Flow**: the pin access once (e705894): the same routed design; an antenna
   diode after detailed routing would have no pin access (flow/config.mk).
4. **Not cut**: holdover and bypass (their lengths are their criteria), the null bench's coarse
   skews, the logic bench's LOCK_BOUND waits (a check's own bound).
5. **Not cut, measured on d1bd67e at tt**: the line bench's mean over two periods in place of
   six. The ring has not settled two periods after its kick: the mean of the next two would read
   up to 4.4e-4 low (band 14 at 0.4 V, 803.8 MHz: 0.35 MHz, against a printed 0.1 MHz), of four
   1.5e-4. The flow's time is its routing: of about 380 CPU s, global routing 110 and detailed
   routing 199 (718 violations after its first pass, 6 after its fourth); its settings stay, the
   setup and hold slack (0.109 and 0.103 ns) being thin.

# Tervane design notes

This is the project's one log of the design failures met so far, each as a short note: the block,
the symptom with the run that showed it (deck or bench, corner), the cause and the fix. Every
transistor figure is from the schematic (hand-written SPICE with junction areas and estimated wire
loads, no extraction); figures of the model, the logic and the noise estimate say so. The notes
are grouped by block, the first milestone's first (loop integration, pump and bias, line and mux,
divider and window, PFD, small blocks, measurements), then the second milestone's: the model, the
logic and its bench, the noise estimate's inputs, the model and loop benches, the modes and the
lock window, the ring on the revised window. The block notes in doc/notes/ keep the full figures,
the run conditions and the open items: "The low-spur charge pump: tv_pump, tv_pump_opamp,
tv_bias"; "The ring: tv_line, tv_mux and the line bench"; "Timing blocks: tv_pfd and tv_div8
(notes)"; "Small analog blocks: tv_refbuf, tv_outbuf, tv_loopcap, tv_vcinit"; "Measurements
(benches/measure.py): failures met"; the loop, modes, noise and logic notes; and the model's own
README (model/README.md).

## Loop integration

Met in the whole transistor loop: loop bench, `signoff sim signoff/tervane.toml loop --corner tt`,
schematic, at 640 MHz. The figures after the fixes in 1 (tt) and 2 (three corners) come from the
deck `benches/dev/div8_loop.sp` (reference buffer, ring, divider, PFD and output buffer, vctl held
at the bisected value, band per corner), schematic; in the loop bench at tt the window then opened
0.045 T before fbk and closed 0.317 T after it.

1. **Windows held no fbk rising edge:** they opened 0.046 T after fbk's 8th rise; both PFD inputs
   rose with the window, the loop wandered (errors -260..+100 ps). Cause: the opening's advance was
   one stage minus the tap buffer (nearly equal to it) and window gate. Fix: out = s5 via the taps'
   buffer (fbk carries their delay), skewed tap buffers: win 0.039 T before fbk to 0.325 T after.

2. **The first period after the align restart was ~186-217 ps long** at tt. Cause: the switched-out
   band capacitors' floating bottom plates, pulled below ground by the first swings, and the
   reference's sharp edge against the unbuffered fbk's slow one at the mux. Fix: a minimum NMOS
   shorts each out-capacitor; fbk buffered. Now within -3.5 ps (tt), +2.8 (ss_hot), -5.1 (ff_cold).

3. **Loop gain off its target.** The loop capacitor gave beta 0.173-0.272 with the measured line
   gain (first 1.245, then 0.792 ns/V). Cause: C was sized for |Kt| = 0.7 ns/V. Fix: tv_loopcap with
   9 MIM units, 4.05 pF (beta 0.148 from DC Icp).

4. **The model from DC Icp predicted twice the measured loop gain** (model error 53.7 % of the
   step). Cause: PFD and pump deliver only 66 % of Icp a unit of phase error and null at -15.4 ps
   (short-pulse charge). Fix in the model: gain and null from the loop bench's run of PFD and pump
   at three skews (model error 4.5 %); the pump's short-pulse charge itself is under work.

5. **The loop bench's loop-capacitor run failed** ('&cap[0]: no such variable'). Cause: ngspice's
   echo does not take an index. Fix: echo the whole vector.

6. **An early reference was injected only after the ring's own edge** (loop bench, tt, preset
   +49 ps): the error grew to +330 ps before it turned. Cause: with the opening one stage before
   fbk (tap2 from s4), a reference already high reached the line only through the mux's select path
   (NOR, inverter, two NANDs), about 80 ps slower than fbk's two gates. Fix: tap2 from s3 through
   three inverters: the window opens 0.13 T before fbk at the gate; the error then fell at once.

7. **At ss_hot the error still grew first** (48.8 -> 90.3 ps over four cycles) and the bench's
   loop-gain check failed (beta -0.014; design review R1). Cause: the select path, slower at ss_hot.
   Fix: win acts on the reference gate n1 directly (n1 = NOT(ref AND (win OR sel))), sel holding it
   after the close: ss_hot beta 0.062, then settled (residual 1.13 ps).

8. **The mux change cost the top band 2 %:** line bench ss_hot fmax 786.7 MHz, under 800. Cause: the
   devices added on n1 and n2. Fix: small series pull-ups (792.2 MHz), then the line's starving
   devices 9.5/8 wider (NMOS 9.5 um, PMOS 42.75 um): 818.8 MHz.

9. **The ring bench's v_lock gave a first error of -95 ps, not +50 ps** (loop bench, tt): in its
   place (divider, PFD gate and output buffer as loads, the real mux) the ring ran about 18 ps a
   period faster than on the ring bench at the same vctl. Fix: the preset is set by Newton steps on
   the loop's own deck with injection off (first error 49.2 ps), whose last two points also give the
   line gain in place (0.76 against 0.69 ns/V on the ring bench, tt).

10. **At ss_hot the injected edge still lands about 28 ps after the reference** (loop bench,
    ss_hot: static offset 35.1 ps, spur -32.4 dBc, model error 53.1 %; tt and ff_cold met). Cause, as
    far as found: at ss_hot the window opens only 0.078 T before fbk at the gate, so when the
    reference rises the mux's reference gate is not yet fully on (sel, through the NOR and the
    inverter, still rising; win itself still slewing). Tried, not kept: (a) the sel device in n1 at
    0.42 um with a matching off device in n2: the align restart's edge slowed and the first step
    jumped from +50 to -10 ps at tt (beta 1.08); (b) frc in place of sel in n1, so that the window's
    path does not wait on sel: ss_hot 27.6 ps, -34.4 dBc, 43.6 % (still failing), tt model error up to
    12.5 %. Open: the opening must move earlier at the slow corner, which is the second design
    review's case S3 (a window that tracks the corner); listed.

11. **The PFD-and-pump run read the same charge at -60 and +60 ps** (loop bench, tt: gain
    -0.17 uA, the bench stopped). Cause: the skew's formula put the reference first in both runs
    (the later edge moved, not the order). Fix: the reference at 2000 - x/2 ps and the feedback at
    2000 + x/2 ps; gain 65.3 uA then (66 % of Icp, before the pump's short-pulse fix).

12. **The measured loop gain read low** (loop bench, tt: 0.075 against 0.098 from the blocks), since
    it was fitted through zero error while the loop settled to -17 ps. Fix: loop_beta fits the decay
    about the settled error (the mean of the last 10 cycles), with a known-answer test (a 0.9 decay
    toward -17 ps reads beta 0.1 about -17 ps, under 0.09 through zero).

## Pump and bias

From "The low-spur charge pump: tv_pump, tv_pump_opamp, tv_bias", section "Failures met". Scratch
decks are the pump note's single-purpose decks on signoff's corner models (not kept).

1. **tv_bias did not start.** DC run, schematic: outputs at pA. Cause: the plain pfet_01v8 needs
   1.1-1.4 V of Vsg at these densities, so the PMOS gate P sat below X + Vds(MN2) and MN2 could not
   conduct; the first M20 (from P to X) also clamped P to X in a stuck state. Fix: lvt PMOS for
   MP3/MP4 (Vsg 0.5-0.7 V), M20 from P to vss, weak (1/1).

2. **tv_bias core oscillated.** Bias bench transient, tt: a relaxation every 0.3 us (S kicked to
   2.6-3 V). Cause: about 5.5 pF of output-mirror and start-up gates on X, no dominant pole in the
   X-Y loop. Fix: outputs and M19 on a copy branch (MP5 into MN5), only MN1's gate on X, 0.8 pF MIM
   on Y as the dominant pole; stable at every corner since.

3. **tv_bias start-up too slow.** Bias bench, three corners: startup_us 0.98-1.09. Cause: with
   MP3/MP4/MP5 at 40/6 the current overshot by 20-30 % during the ramp and settled only after it.
   Fix: 20/3: 0.80-0.83 us. The slow-cold crossing was then headroom-limited (Y = X + Vgs2 near vdd
   during the ramp); MN1 moved to lvt (X 0.54 V at tt): 0.999 us there.

4. **tv_bias drew 0.5 mA with en low.** Scratch run, tt. Cause: with P held at vdd and X at vss, Y
   floated high and MN2 conducted from P to X. Fix: XMOFY holds Y low too; 0.4 nA now.

5. **tv_pump: unequal UP and DN charge for short pulses.** Scratch pulse deck, tt: UP 30.4 fC, DN
   22.6 fC for 200 ps, net +7.8 fC (78 ps at Icp). Cause: the switches' handover at different edge
   levels on the two sides; slow driver rises set UP's turn-off but DN's turn-on. Fix: both sides
   buffered alike, NMOS switch 5 -> 10 um: +0.9 fC (pump bench 8.7 ps tt, 3.9 ss_hot, -2.0 ff_cold).

6. **tv_pump: short cascodes broke matching.** Scratch DC deck: L = 0.15 (and 20/0.3, 10/0.3)
   cascodes, tried to speed the turn-on, gave mismatch 2.7 % at tt and 5.5 % at ss_hot. Cause: the
   current moved 18 % over the range and the trim ran out. Fix: back to 60/0.3 and 30/0.3.

7. **tv_pump: the first sizing missed the design target on mismatch.** Scratch 30-seed DC run, tt:
   sigma 0.67 %, worst of 30 seeds 2.33 %. Cause: the devices' area (mismatch falls with area). Fix:
   by area, MP1 280/2, MPT 60/2, MN1 120/4 (and the replica): worst 0.957 % (pump bench, 30 seeds,
   tt).

8. **tv_pump: replica loop phase margin fell to 40 deg.** Scratch loop run, ff_cold, vctl 0.85 V.
   Cause: the op-amp's gm raised for its GBW. Fix: CX 30x30 -> 36x36 um, RZ 10 -> 7 um long: 56 deg
   or more at every corner and vctl.

9. **tv_pump_opamp: GBW 16-19 MHz at 0.4 V input.** Scratch op-amp run, ss_hot. Cause: the PMOS pair
   neared triode on regular-Vt NMOS diode loads. Fix: lvt diode loads and a 24 uA tail: 24 MHz.

10. **tv_pump short-pulse charge 66 % of Icp, null -15 ps** (PFD-and-pump deck
    `benches/dev/pdpump.sp`, tt; the loop's static offset 17.6 ps). Cause: the switch nodes swing
    0.2-0.3 V at each edge and kick the cascode gates, fed by only 10 uA, so the current settled
    over about 1 ns; and the charge cu and cd take back at turn-on. Fix: a 30x30 MIM on each cascode
    gate, cascodes halved to 30/0.3 and 15/0.3, SWN 10 -> 7 um: 86 %, null +1.3 ps at tt.

11. **tv_pump steering at the cascodes' drains (tried, not kept).** Gain 100-105 %, but the null
    moved from -61 ps at 0.7 V to +38 ps at 1.1 V (tt): the transmission gates' channel charge lands
    on vctl. Also puts the switches at the output, which the paper's technique avoids.

12. **tv_pump cascodes 24/0.3 and 12/0.3 with a 4 um UP switch:** mismatch 4.7 % at ss_hot and
    1.7 % at tt at vctl 1.3 V. Cause: headroom (the narrower cascode and switch take more of the
    0.41 V). Fix: kept at 30/0.3 and 15/0.3.

13. **tv_pump null spread over corners:** the switch widths move the ss_hot and ff_cold nulls
    together, so they centre one corner at a time (+11.5 ps ff_cold, -5.5 ps ss_hot then). Cause
    and fix in "The null over corners: the switch drivers, the discharge node, the redrawn block":
    the drivers' timing sets it; the DN switch at 14 um narrows the spread and XID1P centres it.

## Line and mux

From "The ring: tv_line, tv_mux and the line bench", sections "Failures met (symptom, cause, fix)"
and "Failures met (window and restart)".

1. **tv_line: the ring stood still at vctl 0.4 V.** Ring from an .ic kick, tt, band 0 (first cut:
   nfet_01v8 starvers, L = 0.3, no floor): fbk stayed high for 600 ns. Cause: at 0.4 V that device
   is deep in subthreshold (12 nA for 4 um). Fix: an always-on floor device beside each starver (and
   in the bias replica, same W/L ratio): every band runs at 0.4 V.

2. **tv_line: Kt 2.4 ns/V at 640 MHz, flat lower third.** nfet_01v8 starvers, band 12, tt: flat from
   0.4 to 0.7 V, 17 % per 0.1 V near 0.85 V. Cause: threshold near 0.65 V at 0.3 um. Fix:
   nfet_01v8_lvt starvers (L = 0.35); floor 1.2 -> 1.8 -> 2.4 -> 3 um, a larger bank each time (the
   old bank left ff_cold 5.7 % overlap): Kt 2.4 -> 1.2 -> 0.77 ns/V (scratch script, tt).

3. **tv_line: 640 MHz at tt cannot sit in band 7 or 8 at mid vctl.** Line bench, three corners.
   Cause: the period is linear in the binary code; with ss_hot's top >= 950 MHz and ff_cold's bottom
   <= 350 MHz the bands span about 6x and band 7.5 at tt falls near 450 MHz. Kept: 640 MHz tt is
   band 11 at 0.95 V (band 12 at 0.69 V); ss_hot band 13 only, ff_cold bands 7-9.

4. **tv_mux: 12 ps between the paths.** First match deck, tt: ref->out 109.6, fbk->out 122.3 ps.
   Cause: 10 fF on fbk only; with equal loads 1.4 ps remained (1.3 ps at the PFD gates): an NMOS
   atop a stack shows more gate charge when the one below conducts. Fix: ref and fbk on the lower,
   source-grounded NMOS of every NAND, equal flop-input loads: 0.6 ps / 0.4 ps.

5. **tv_mux: a copy in the match deck ignored fbk.** Match deck. Cause: its force flop came out of
   the operating point set (the master's state is arbitrary there) and held sel high. Fix in the
   deck: .ic on the master and slave nodes; in the ring, force = 0 clears the flop at fbk's first
   falling edge.

6. **tv_line: duty at fbk 47.8 % at ff_cold.** Scratch script on the line bench's functions. Cause:
   with 2:1 P/N each stage rose 26 ps slower than it fell (tpLH 146, tpHL 120 ps, tt, band 11), left
   at every odd node of an odd ring; more PMOS mirror current alone moved it 0.1-0.5 points. Fix:
   PMOS inverter 8 -> 12 um, PMOS starver 24 -> 36 um (diode 3 -> 4.5 um): 48.5-50.7 %.

7. **Line bench: ngspice ended with 'timestep too small' at the stop time.** ss_hot, band 11, 0.4 V:
   the rerun with a stop time computed from the first run's period died at exactly tstop. Cause: a
   stop time off the whole nanosecond. Fix: the bench rounds stop times to whole nanoseconds.

8. **tv_line: 'could not find a valid modelname'.** ngspice on the line's netlist. Cause: a 0.25 um
   wide bias device; the kit's bins start at 0.42 um. Fix: a longer L (0.7 um) gives the small W/L
   instead.

9. **tv_line: the window opened after fbk's edge** (-0.058 T; `div8_loop.sp`, 640 MHz tt, band 11).
   Cause: fbk was s5 itself while the taps came through ~116 ps buffers; the window gate (~64 ps)
   ate the rest of the stage. Fix: out = s5 through the taps' buffer, tap2's skewed for its fall,
   tap1's for its rise, window gate tap PMOS 8 -> 12 um (tv_div8): +0.039 T / 0.325 T at tt.

10. **tv_line, tv_mux: a restart's first period 186-217 ps long** (`div8_loop.sp`, tt, band 11).
    Cause: floating bottom plates of switched-out capacitors, pulled below ground, let 11 units (176
    fF) load the stage (-39 ps once shorted); then the mux, ref->out 119 ps, fbk->out 152 ps (260 ps
    edge). Fix: plates shorted while out, fbk buffered: -3.5 ps (tt), +2.8 (ss_hot), -5.1 (ff_cold).

11. **tv_mux: a 2x select path was slower.** Ring runs, schematic (the block note names no deck):
    fbk->out 126 / 148 ps rise / fall against 118 / 122 ps. Cause: the larger NAND inputs loaded the
    fbk buffer. Fix: reverted.

12. **tv_line: a four-inverter fbk buffer cost the ring 200 ps a period at ss_hot** (opening +0.038
    T without the tap skew; ring runs, ss_hot): band 15 at 1.3 V fell to 724 MHz. Cause: the
    buffer's delay sits in the ring. Fix: the two-inverter buffer and the skewed taps.

13. **Line bench mux check read a 7.4 ps path mismatch** (rise, tt, `python3 -m benches.line
    --mux`, a trial mux with frc in place of sel in the reference gate). Cause: the check preset the
    force flop of only one of its three muxes; the path-match mux's flop woke set at DC, so its
    reference gate had two devices on. Fix: all three flops preset clear; the committed mux reads
    0.10 ps (rise) and 0.04 ps (fall).

14. **tv_line's PMOS starving devices carried more than the NMOS side at low vctl** (found reading
    the netlist, after the starving devices were widened 9.5/8 for the ss_hot top band). Cause: the
    bias copy's always-on device stayed at 1/8 of a stage's while the PMOS mirror ratio became 9.5,
    so the floor current's PMOS share was 9.5/8 of the NMOS share. Fix: the copy's floor device at
    1/9.5 (0.63/0.7 um). Line bench after it: fmax 816.6 MHz at ss_hot, overlap >= 37.2 %; loop bench
    duty at the load 49.2 % at tt (schematic).

## Divider and window

From "Timing blocks: tv_pfd and tv_div8 (notes)", sections "Failures met (divider)" and "Failures
met (divider, continued)".

1. **tv_div8: the window opens after fbk's edge.** `div8_loop.sp`, 640 MHz tt: 97 ps after fbk's 8th
   rise (first gate), 72 ps (final circuit); it must open 47-78 ps before it. Cause: tap2 falls only
   7 ps before fbk (tap buffer ~116 ps, stage ~123 ps); the gate adds ~75 ps. A 3-stage gate (-131
   to -144 ps) and a NOR3 twice as wide (27 ps gained) failed; fixed in the line (Line and mux, 9).

2. **tv_div8: the first cycle after the restart is 186 ps long.** `div8_loop.sp`, 640 MHz tt: fbk's
   first rise 1748 ps after the reference edge (T = 1562.5 ps), the next seven 1562 ps. Cause:
   tv_line's first edge after the hold (786 ps against 616 ps) and tv_mux's first fbk-to-out edge
   (220 against 163 ps), not this block. Fix: in the line and mux (Line and mux, 10).

3. **16-state deck: windows twice per 8 clocks at ss_hot.** Deck `benches/dev/div8_states.sp`,
   ss_hot: 13 of 16 dividers opened the window every 4 clocks. Cause: one kit inv_4 drove all 16
   dividers' taps, too slowly for the one-stage window gate. Fix: each divider gets its own 300 ohm
   and two kit inverters; all 16 recover.

4. **tv_div8: a runt and a second window every 8 clocks at 1 GHz.** Deck `benches/dev/div8_freq.sp`,
   tc = 1 ns, ss_hot. Cause: the arming path took 688 ps, past T/2 = 500 ps, so c changed inside the
   next NOR(tap1, tap2) pulse. Fix: c = NAND3(qb0, qb3, en) from the flops' qb nodes, a stronger
   clock buffer and q drivers: 428 ps (entry) and 432 ps (exit), 92 and 76 ps before tap2 falls.

5. **div8_loop deck: the bisection converged to vctl = 0.4 V.** vctl_set 0.40 with meas errors "out
   of interval". Cause: a ring too slow for 8 rising edges inside the run counted as fast. Fix: the
   bisection run is 14 target periods long.

6. **div8_loop deck: 'timestep too small'** at the free-ring run's stop time (t0 + 14 T, not a whole
   ns). Fix: stop times rounded up to whole ns.

7. **div8_loop deck: a `let` after a later `tran` was empty** (the first-period figure). Cause:
   vectors from `let` belong to the plot of their run. Fix: kept in a `set` variable, echoed at the
   end.

## PFD

From "Timing blocks: tv_pfd and tv_div8 (notes)", section "Failures met (PFD)".

1. **tv_pfd: reset pulse 450 ps.** Deck `benches/dev/pfd.sp`: both-on 520 ps, ended by the window's
   close, not by UP AND DN. Cause: four inverters of l = 0.5 um in the reset chain (about 110 ps
   each). Fix: two minimum-length inverters: 217 ps at tt.

2. **tv_pfd: output edges of 150 ps and 18 ps skew.** Deck `benches/dev/pfd.sp`: dn rose 18 ps
   before upb fell. Cause: the first inverter (1/2.5 um) drove the second inverter, a pass gate and
   a 12 fF dummy, and the pass-gate path was much faster. Fix: a two-inverter buffer of y, then the
   split.

3. **tv_pfd: skew moved 9 ps over the corners.** Deck `benches/dev/pfd.sp`, tt, ss_hot, ff_cold:
   onset -3.6..+1.8 ps, release -0.3..+6.6 ps (a cross-coupled pair: 3.7..18 ps). Cause: DN's set
   edge had two PMOS-led stages, UP's one PMOS- and one NMOS-led. Fix: DN = pass gate then inverter,
   UP = inverter, inverter, sizes from two Newton steps on the six skews: all within 1.5 ps.

4. **tv_pfd deck: a late reference pumped UP.** Deck `benches/dev/pfd.sp`: upb fell in the "late
   reference" cycle. Cause: a bench error, the reference edge inside the window. Fix: the edge moved
   after the close.

## Small blocks

From "Small analog blocks: tv_refbuf, tv_outbuf, tv_loopcap, tv_vcinit", section "Failures met
(symptom, cause, fix)"; bring-up decks in `benches/dev/`.

1. **tv_refbuf: uneven edges.** Deck `refbuf.sp`, tt (first cut, P/N 2:1 in both stages): ref rose
   in 47 ps and fell in 35 ps, the edges' delays 7 ps apart. Cause: the pfet's lower mobility. Fix:
   P/N 3.1 in the first stage, 3.2 in the second: 36 / 34 ps, delays within 0.4 ps at tt.

2. **tv_outbuf: duty across corners.** Decks `outbuf.sp`, `outbuf_slow.sp`: first-stage P/N 2.75
   gave 50.9 % at ff_cold, 800 MHz (fall 11.5 ps after the rise; 5.5 ps at tt), 3.4 gave 48.5 % at
   ss_hot. Cause: the first stage's threshold against a slow input ramp moves with the P/N strength
   ratio, which differs between ss and ff. Fix: P/N 3.1: 49.1-50.9 % everywhere.

3. **tv_vcinit: six-deep binary tree too slow.** Deck `vcinit.sp`, tt: 126 transmission gates
   settled 3.6 pF from 0 V to code 63 in 223 ns. Cause: CMOS gates near mid-rail are weak in both
   halves (body effect): 7.3 kohm at code 63, 11 kohm at 31, against a 2.3-2.7 kohm ladder. Fix: two
   decoded one-of-eight levels and an enable gate, three deep (290 transistors against 280).

4. **tv_vcinit: settling still at the limit.** Deck `vcinit.sp`, tt: 100 ns to code 63 with 100 ohm
   units (one 5.73 x 0.5 um segment) and 3/6 um tap gates. Cause: the ladder's and gates'
   resistance. Fix: 79 ohm units (two 5.73 x 1.5 um segments in parallel, 181 uA during the search),
   6/12 um tap gates and the enable gate: 76 ns.

5. **tv_vcinit: leakage onto vctl.** Deck `vcinit.sp`, ss_hot, DC, en low: 0.8-2 nA with the root
   gates at l = 0.15, against 3.6 nA of holdover budget for all of vctl. Cause: subthreshold
   conduction across the off gate, whose far side floats with the ladder near the supply (1.64 V).
   Fix: one enable gate alone on vctl, nfet l = 0.5: 0.13-0.29 nA remains.

6. **tv_vcinit: long pfet dead at cold.** `vcinit.sp`, ss 1.71 V -40 C crossing: enable pfet at l =
   0.35 gave 22.8 kohm at code 63, settling 229 ns. Cause: pfet threshold rises with length, and
   above 1.1 V the pfet alone passes (l = 0.15 leaked 53-75 nA at ff_hot). Fix: l = 0.25, 80 um: 1.1
   kohm, 0.29 nA ss_hot, 0.47 nA ff_hot; settling 166 ns at the crossing (still open).

7. **tv_vcinit: taps low at the top.** Deck `vcinit.sp`, tt: code 63 read 1287 mV with the end
   switches standing for one unit each. Cause: the 16 um top pfet measured 207 ohm (2.6 units). Fix:
   two units removed at each end, switches near two units (21 um pfet, 5 um nfet): 1300.0 mV.

8. **vcinit deck: leakage read in a transient.** An off copy's supply current read 0.58 uA at tt at
   400 ns. Cause: the floating ladder of an off copy is far from its DC state then. Fix: leakage and
   off current from an operating point before the transient (8 nA at tt).

9. **vcinit deck: ladder current read at one point.** 146 uA at 400 ns, 188 uA at 300 ns (tt).
   Cause: a source current into capacitive nodes rings from point to point under trapezoidal
   integration. Fix: the average over 300-400 ns (181 uA, equal to the DC value).

10. **Bring-up deck: parameters in the control block.** `let vh = vsup/2` failed. Cause: a `.param`
    is not visible to ngspice's control language. Fix: `.csparam`.

11. **tv_vcinit: kick on vctl at holdover entry.** Deck `vcinit_kick.sp` (commit 452804e on the
    cell of 4d7e4d5), vctl preset to the tap: +111 / +49 / +20 mV at codes 0 / 32 / 63 at tt,
    +205 / +183 / +125 mV at ss_hot (the modes bench's +32 mV at tt). Cause: with en low the
    ladder, its eight live group buses and the root float near 1.13 V at tt (1.66 V ss_hot); the
    enable gate closed with en, before the ladder had settled from that state, and about 0.7 pF
    of its charge went onto the loop capacitor. Not the tap (the nearest, 2.7 mV off vctl in the
    modes bench), nor the decoders (static codes). Then the enable gate's own channel charge: +15 /
    -10 mV closing, -12 / +5 mV opening (codes 0 / 63, tt). Fix (1ed0fd4): make before break (the
    gate closes a res_high_po RC delay, 19-33 ns, after the ladder's switches), a narrower gate
    (10 / 40 um) with half-size dummies on vctl, their two phases squared and aligned. After, at
    commit 30a7f57: at most 2.5 / 2.3 / 3.5 mV closing (tt / ss_hot / ff_cold), 4.5 mV opening,
    under half a step everywhere. Cost: the time constant into the loop capacitor +10 % (23 ns at
    tt), the tap step 110 ns at ss_hot and 213 ns at the ss_cold crossing (open, in the block note).

## Measurements

From "Measurements (benches/measure.py): failures met". These came from pytest tests on constructed
edge lists, without simulation.

1. **benches/measure.py: the injected cycle is not at the reference edge except at the mux output**
   (test `test_injected_period_error_delay_picks_the_disturbed_cycle`): the right -20 ps at `lin`,
   +2.9 ps (slow/7, wrong sign) at `fbk` or `clkout`. Cause: the line inverts; the short period at
   `fbk` ends about T after the reference edge. Fix: `injected_period_error(..., delay=T/2)` there.

2. **benches/measure.py: counting edges at fbk flips between 7 and 9.** Test
   `test_edges_per_ref_half_open_and_delay`: with edges 1 ps early and one 1 ps late the half-open
   cycles counted 7 and 9. Cause: the cycle bounds fall on the counted edges. Fix:
   `edges_per_ref(..., delay=T/4)` moves the bounds between edges, or count at `clkout`.

## Model

The edge-by-edge model, `model/tervane_model/` (numpy and scipy only), and its known-answer tests
in `tests/test_model.py`. Every failure below came from those pytest tests or from a planted
change to a copy of the package (a sign flipped, a factor of 2 put in) run against them; no
simulator was involved.

1. **Sub-picosecond comparisons passed whatever the value.** A pump-noise figure that was off by
   sqrt(2) (planted: charge variance w t_on for w t_on / 2) still passed against the closed form.
   Cause: `pytest.approx` keeps its 1e-12 absolute tolerance even with `rel` given, so every time in
   seconds below a picosecond matched. Fix: the tests' own `approx` with no absolute tolerance;
   each planted sign and factor of 2 now fails a test.
2. **Loop gain 7/8 of N G |Kt| / C (found in design, before the code ran).** With each period taken
   at its start, the period right after an injected edge used vctl from before the window's charge,
   which lands once both PFD edges are in. Fix: the period at mid-period (the divider's clock), after
   the charge; `track` and the event model then agree to 1e-15 s and follow (1 - beta)^k.
3. **The early injection came after the divider's clock (found in design).** Deciding the window at
   fbk's own edge is too late when the reference is high at the opening: the injected edge is then
   at t_open + d, and its half-period clock can precede the close. Fix: the window is an event at
   its opening; the injection is decided there or at the reference's rise.
4. **Record too short at 100 MHz.** The jitter estimate refused 800 MHz outputs: the Welch segment
   for 5 kHz at 800 MHz left under two segments in 2^16 reference cycles. Fix: the resolution set
   to 10 kHz / 1.5 and the record lengthened to six segments at least (tests at 50 and 100 MHz).
5. **Test inputs.** The linear test ring scaled each band's periods, so Kt differed by band and the
   loop-gain range test read 0.1248 for 0.1342 (fix: bands offset, not scaled); the stuck-reference
   test counted 10 windows in 10 reference periods where stuck high gives 11 (each opening pulls the
   ring in by 0.35 T) and stuck low 9 (fix: one flag per window counted); the pump-flicker figure
   scatters by a few % a seed (its power sits in the lowest bins): 10 % tolerance, against 41 % for
   a factor of 2 in k.

Open: the built lock-window sampler (tv_lockwin) gives early and late as pulses from the
window's close to the next opening, and both its tolerances are gate delays rather than fractions
of T; the model gives one pulse a flagged window (4 ring periods), with the early and late
tolerances that the model bench measures on tv_lockwin at 400, 640 and 800 MHz (section "The lock
window's tolerances in the model"). The first ring period after a hold, the select path's delay at the window's edges, the
pump's charge for long pulses (linear in G, never Icp), supply noise and duty cycle are not held
(model README, "What the model does not hold").

## The logic and its bench

Met while bringing up the cocotb bench of tv_logic around the event model (tb/, `python3 -m
benches.logic` and `python3 tb/run.py`, model with the RTL in Icarus, example parameters). No
failure of the RTL itself was met in these runs; each below was the bench's, and each fix is in
the bench (the logic notes hold the figures).

1. **The second case of a run stopped with "setting a value during the ReadOnly phase".** Cause:
   the previous case ended in cocotb's read-only phase and the next one drove its pins at once.
   Fix: a 1 ps step before a case drives its first values.
2. **The relock checks after a stuck reference judged the old lock.** `locked` still read high
   when the reference came back (the reference domain had had no clock), so the wait for lock
   returned at once. Fix: wait for the reference domain to leave LOCKED (bounded), then for lock.
3. **count_states ran 520 s until the outer time-out.** Cause: its wait compared the model's time
   with the last reference rise, but the sweep of same-instant events moves the model's time 0.4 ps
   on, so the wait never ended and had no bound. Fix: the bench records its last event, and every
   wait has a bound (20 000 reference cycles or 1 ms of model time unless given).
4. **A case run from a shell found no test module, and the simulator exited 0.** Cause: cocotb's
   runner hands the simulator the caller's sys.path, not the PYTHONPATH given to it, and that path
   was relative. It was caught because the bench needs one record a case. Fix: tb/run.py puts the
   absolute tb/ path on sys.path.
5. **ring_stopped read cal_fail before its restart acted, and counted one search for four.** A
   register write ends one cycle before the sequencer takes it, and a restart of the search does
   not change the state code. Fix: wait for SEARCH after the write; count the time-out pulses.
6. **cal_fail read one count wrong once the bench ran on measured parameters: bench 407, RTL 408**
   (a reference of 188.3 MHz, the gate opened at 8.929 us in state 0; `signoff sim` of the logic
   bench, commit a20bf77). The ring's edge into state 0 came 0.04 ps after the reference rise that
   closed the gate, so both were driven in the same simulator instant. Cause: the bench's
   reference count closed the gate at the rise itself, before the rest of that instant's events,
   but opened it after all of its instant's events: a ring edge on A was before A's sample and one
   on B after B's sample, and the order of the two in the sweep decided the count (at an exact tie,
   float rounding). The RTL's
   sample held the edge at both (408). The RTL was right: a chip's flops resolve such an edge either
   way, 407 or 408, each exact for its side, and the S5 rule keeps the counter read out of motion
   (never 400 or 416). Fix: one rule at both gate edges (tb/gate.py, tests/test_gate.py): an edge
   in the instant of a reference rise is in its sample; the gate opens on the step's rise, not by
   comparing times, so a rise that came second in its instant opens it too. The known-answer
   case count_ties puts ring edges on, and 1 ps either side of, A, B and both, from each Johnson
   state: all 56 counts right on the RTL and the bench (commit 185af01); the logic notes hold the
   table.

## Noise estimate's inputs

Met while building benches/noise.py (development runs `python3 -m benches.noise` at tt, ss_hot and
ff_cold, schematic; the block note on noise holds the figures). Each was the bench's; the fix is
in the bench.

1. **The pump's noise read 100 times low and moved 100 times with vctl.** Cause: the noise deck
   left tv_pump's and tv_bias's vss on a net that no source held; they found a floating DC state
   with UP and DN at 0.01-18 uA, and ngspice reported nothing. Fix: vss on the deck's ground, and
   the deck measures UP alone and DN alone first and fails unless each carries at least 20 uA,
   within 1.5x of the other (tt: 100.7 and 100.8 uA).
2. **Buffer jitter of 0.95 ps (tv_refbuf, tt).** Cause: the integrated output noise held the
   bench's 300 ohm source resistor and the buffer's flicker, neither of them its white jitter.
   Fix: the buffer's own devices, thermal part only.
3. **A resistor named `rs` vanished from the noise's device list.** Cause: a name ending in `rs`
   was taken for a MOSFET's source-resistance term. Fix: a name is a term only when the name
   before its last `.` or `_` is a device of the same plot.
4. **The half-charge linearity check failed at ss_hot (ratio 0.884).** Cause: the 24-point ISF was
   compared with the 12-point one interpolated at the denser phases, which cuts the peaks. Fix:
   the denser one interpolated at the sparser phases (1.038).
5. **w + k/f missed the pump's noise by a factor 8 at 10 kHz.** Cause: a spectrum steeper than
   1/f. Fix: the fit keeps the integral over the loop's passband (10 kHz-2 MHz).
6. **'timestep too small' in the output buffer's edge run** (1.5625 ns source period, 1 ps step,
   at the source's breakpoint). Fix: 1.6 ns and a 2 ps step.
7. **'Bad syntax' in a control-section `dc` line with `{vdd}`.** Fix: the value written in.
8. **'no such plot named noise1'.** Cause: ngspice numbers the plots of every analysis of a run.
   Fix: `setplot previous` after each noise analysis; a raw file without a spectrum fails.
9. **Kick transients of 150 s each.** Cause: 30 kicks 8 periods apart, T/300 steps, reltol 1e-5.
   Fix: 24 kicks 5 periods apart, T/150, reltol 1e-4, a 12-kick half-charge run: fit residual
   0.001-0.012 ps, 2-2.6 minutes with two processes.
10. **Non-finite `.noise` values at ff_cold on the revised ring.** A negative channel term of
   the kit's model, written as a square root: see "The second milestone's sign-off run", item 1.

## The model and loop benches

Met while bringing up the block measurements (benches/blocks.py) and the model and loop benches
(`signoff sim` of `model` and `loop`, schematic). Figures and methods are in the loop note.

1. **A ring table of one run a point would have taken the bench's whole time.** One point (band
   11, 0.85 V, 40 ns at 5 ps steps) took 17.6 s, of which 4.2 s was the corner's model files
   loading; 16 bands at 7 control voltages, 112 runs, came to about 16 minutes on two workers.
   Fix: one run a band with vctl stepped through the grid (5 points), one period skipped after
   each step, a time step of a hundredth of the band's shortest period. Still 10-12 minutes of
   the model bench at a load of about 8 on the machine's 8 cores (model bench at tt: 823 s in all).
2. **The first vctl step's period is not the ring's.** After a 0.18 V step the first period read
   0.5 % off, the second 0.06 % (the line's bias node settling). Fix: skip one period after the
   step's ramp (tested in tests/test_blocks.py).
3. **Bias start-up read as never settled.** The pump's current into a source rang 96.3 / 104.5 uA
   on alternate 2 ns samples to the end of the run (trapezoidal ringing of a capacitive current
   through an ideal source). Fix: 10 ns means from the integral (box_mean) before the 5 % test.
   The start-up from bias_en with the supply on is 1.23 us at tt (schematic), over the bias
   budget's 1 us (architecture, section 3), which the bias bench judges from a supply ramp
   (0.82 us); the model takes the 1.23 us.
4. **The window run at 800 MHz failed: "the injected edge comes after the close".** The window
   bench's deck (its stand-in gate loads) at the table's vctl ran 0.8 % (640 MHz) and 1.3 % (800
   MHz) faster than the ring as tv_mdll loads it, so its reference was 90-120 ps late at the
   first window; and its path measure takes the mux's out falling edge, which was the wrong edge
   of a non-inverting mux. Fix: the window run in the ring as tv_mdll loads it (the table's own
   deck, injection on), measured by the window bench's functions, with the sense of the edge
   that follows fbk read from the run (the mux has since become inverting).
5. **The bench could not build the ring once tv_lockwin joined tv_mdll.** tv_lockwin is not in
   the model and loop benches' cell lists of the sign-off configuration, so signoff's netlist
   holds no such subcircuit; the bench fails saying so (not wired by position, not left out).
   Open: the configuration's lists need tv_lockwin; the runs here used a copy with it added.
6. **The bandwidth row missed at tt on the ring before the revised window: 0.61 MHz.** The
   search picked band 11 for 640 MHz with its lock at 1.245 V, where the tuning curve flattens
   (Kt 0.3 ns/V, beta 0.048); band 12 would have locked at 0.837 V with beta 0.155 (1.97 MHz).
   Every band's curve is flat at both ends (tt: 3 % over 0.4-0.625 V, 4-5 % over 1.075-1.3 V).
   On the revised ring the search picks band 11 at 0.949 V: 1.75 MHz (met); beta 0.062-0.248
   over 400-800 MHz, the smallest at 790 MHz (band 12 locked at 1.142 V). A band choice that
   keeps the nearest band at the middle tap (as the tap search keeps its nearest) would hold
   every lock near mid-range; the emulation follows tv_seq as built.
7. **The loop run did not finish within the bench's 30 minutes at tt.** Table 12.5 minutes,
   phase 2 and preset 5, then 38 reference cycles of the whole tv_mdll (1 + 5 / beta, beta 0.136)
   were still running after 14 minutes, at a machine load of about 8. Open: the loop bench needs
   about 45-60 minutes on a loaded machine; the runs here used a configuration copy with 90.
8. **The preset's steps overshot at ff_cold: -31.3 ps, then +93.4 ps.** The steps used the
   table's line gain throughout (0.62 ns/V from a linear interpolation), while the loop deck's was
   0.95 ns/V there; the third step would have left 27 ps and the bench failed after three. Fix:
   secant steps through the last two points after the first, four runs at most.
9. **The table's lock voltage is not the loop deck's.** At tt the table put 640 MHz at 0.9486 V,
   but the whole tv_mdll, restarted from the force flop with injection off, needed about 0.933 V
   for a zero first error (-48 ps at 0.9405 V): about 100 ps over the 8 periods, of which the
   table's time step accounts for about 19 ps. The rest is the first cycle after a restart and
   what the loop deck adds to the ring (the reference toggling at the mux, the lock window and the
   pump on vctl). The preset is set on the loop deck itself, and the model's track starts from
   the same first error, so neither figure carries it.

## Modes, the lock window and the modes bench

Met while building tv_lockwin, the top level's new ports and the modes bench (`signoff sim
signoff/tervane.toml modes --corner C`, schematic, two ngspice processes; the block note "Modes
on transistors" holds the figures). Items 1-3 are the bench's, the rest the circuits'.

1. **The band search stopped at band 7** ("the free ring gave 6 rising edges in a reference
   period", tt; "2 rising edges in 7.5 ns", ss_hot). Cause: a slow band cannot give 8 edges in
   the run. Fix: the search's runs read the period only, and a band with too few edges reads as
   slower than the edges seen.
2. **'timestep too small' at a reference breakpoint** (tt, default tolerance, a case with the
   reference 0.08 T early then late). Fix: that run, and only that, is repeated once at reltol
   1e-4 and the log says so; the time step is T/200 as in the loop bench.
3. **The first window after every align missed the restart's 8th edge** (holdover and bypass,
   tt). Cause: the bench raised inj_en half a reference period after the release, the instant
   at which the divider retimes it (its state 1111, 4 T after the restart), so the retiming took
   it one divided period late. Fix: inj_en rises with the align request's end, as the logic
   raises it.
4. **A late reference could not be seen from a line tap.** Found by reading the ring: inside the
   window every tap after fbk's edge follows the injected edge, so a sampler clocked by a tap
   after fbk always finds the reference high. Fix: the late clock is fbk's own rise through a
   gate delay (its tolerance does not scale with T).
5. **An early reference 0.06-0.08 T ahead read clean** (tol run, tt: the early tolerance over
   0.078 T). Cause: the master latch's node lagged its input by about 50 ps behind a minimum
   input inverter, and the master keeper, enabled by the first clock phase, switched on while the
   gate was still closing and pulled a marginal sample back. Fix: 2x input gates (equal on ref
   and fbk), a 0.84 um master gate, the keeper's PMOS enabled by a third clock phase and its data
   devices at L = 1 um.
6. **Levels where the logic counts pulses.** tv_lockdet clocks Gray counters on early and late;
   a held level gives one edge for a run of dirty periods. Fix: each sample gated by NOT win, a
   pulse from the window's close to the next opening in every dirty period.
7. **taps4 changed polarity** when the line's output became one inverter (the ring's revision):
   the early clock, on taps4's fall, sampled half a period away. Fix: the early clock on taps4's
   rise.
8. **The late tolerance was 0.026 T (40 ps) at tt** with one inverter before the clock gate, and
   0.027 T after the line's s5 lost its bank. Fix: five inverters.
9. **The early tolerance fell to 0.016 T** (25 ps, tt) when s5 lost its bank: taps4 then leads
   fbk by about 20 ps, not a stage. Fix: the early sampler's reference through two more
   inverters. Both tolerances are now gate delays; a tap a stage ahead of s4 (s3) would make the
   early one track T again (the line's).
10. **The cell's switched capacitance estimated near the 0.05 mW budget** (input inverters on fbk
   and taps4 and the late clock's chain toggling at 640 MHz). Fix: NAND gates with win at the
   fbk and taps4 inputs, so only the pins toggle with the ring; the bench measures the cell on
   its own supply source.
11. **With the reference stuck low the ring stopped** (tt, on the ring before its revision: the
   window, closed by a tap that followed the line, never closed and the mux held the line on the
   low reference; the divided clock stopped with it, so the loss-of-reference detector could not
   fire). Fixed in the ring's revision (the window's ends from replica stages on fbk); the bench
   now shows 8 output edges a reference period with the reference stuck low.
12. **With the reference stuck high, half-periods of 14 % at the output** (tt, the revised ring;
   38 % on the window of the first milestone, which opened 0.12 T ahead): the window opens
   0.32 T before fbk's edge with the reference already high, the mux passes it at the opening and
   cuts the line's low half short; then the output stopped for most of a reference period and
   no window followed, so the lock window kept its last clean sample. Not fixed (the mux's
   select; the proposal is in the block note's open list); the half_period row is missed at tt.
   Fixed since: section "The reference-low latch in the mux".
13. **Two early steps of 0.15 T threw the ring into runts at ss_hot** (flags run): the ring
   followed the first injected edge only in part (the next cycle read -0.087 T, not 0), the
   second came 0.186 T early, and three windows then held no fbk edge while the reference read
   0.5-0.8 T early. The flags stayed right; 0.15 T is three times what track allows (0.05 T) and
   larger steps go through align (architecture, section 1). Not a circuit change; recorded.
14. **The ladder kicked vctl by about +32 mV when holdover switched it on** (tt; more at ss_hot,
   where the exit request found the reference 0.46 T early). Likely cause, not checked: the
   ladder's buses, floating while it is off, share their charge with the loop capacitor at
   enable; the ladder's 100 ns settling is
   longer than the bench's 16 ns holdover. The exit goes through align, so no half-period
   suffers; the charge at enable is for tv_vcinit's generator (recorded in the block note).
   Cause found and fixed since: section "Small blocks", item 11.

## The reference-low latch in the mux

Met while mending the stuck-high reference (design review R6; item 12 above) in tv_mux (commits
67124e7 and 19c817b) and re-running the benches it touches (`signoff sim signoff/tervane.toml
BENCH --corner C` on commit c869f4d, schematic, two ngspice processes a run, four runs side by
side on 8 cores).

1. **A reference already high at the window's opening was injected at the opening.** Cause: the
   select opened on win alone, so the mux passed whatever level the reference had; stuck high,
   it cut the line's low half-period (14.2 % at tt, 19.2 % at ss_hot) and at tt and ff_cold the
   output then stopped with no window after it, so the lock window missed a flag. Fix: a latch on
   the reference (its own inverter on the pin, an equal inverter and load on fbk so the pins stay
   matched), transparent while win is low and held while it is high, gates the select's win
   input: sel = (win AND ok) OR frc OR byp. A reference that was high when the window opened is
   not injected; fbk passes and the ring runs on, while the PFD and the lock window still see
   the reference. After (modes bench): the narrowest half-period over every mode switch and both
   stuck references 45.27 / 46.87 / 48.32 % (tt / ss_hot / ff_cold; row half_period, at least
   40); 8 output edges in every reference period after either stop; the lock window flags both
   windows after a stuck-high stop early and the three after a stuck-low stop late, and
   lockwin_wrong_flags is 0 at every corner.
2. **Loading the force flop's chain for the latch's input stretched the first half-period after
   a release by 35 ps** (ss_hot, window bench deck). Cause: taking the latch's data from the
   flop's inverted reference slowed frc's clear. Fix: the latch's own minimum inverter on the pin.
3. **A wider win device in the select's pull-down moved the select's close.** Win 2.1 um over ok
   8.4 um put sel's 98 % point 27 ps later and the reference's path 0.3 ps nearer its limit for
   5 ps at the close (window bench deck, ss_hot, 800 MHz). Fix: win 3.15 um over ok 6.3 um, which
   together match the NOR3's 2.1 um device it replaces (sel at 98 % 247 ps after win against
   255 ps before).

The window after the latch (window bench): path difference 1.17 / 2.73 / 2.76 ps (row
window_path, at most 3; before the latch 1.34 / 2.64 / 2.87 ps), opening 0.317-0.347 /
0.292-0.342 / 0.327-0.354 T before fbk, closing 0.262-0.295 / 0.275-0.320 / 0.256-0.281 T after,
400-800 MHz. The line bench at ss_hot (its mux check presets the latch of the copies that hold
win high from the start): 145.2-914.6 MHz, overlap 60.1 %. The path difference at ss_hot and
ff_cold is the window's thinnest margin (0.24-0.27 ps). The same modes runs read the ladder's
move on vctl while it is switched on at -5.84 / -2.09 / +2.00 mV in holdover and -1.52 / +0.70
/ -2.23 mV in bypass (the make-before-break enable of section "Small blocks", item 11; 32 mV at
tt before it).

## The ring on the revised window: wire estimates, one-gate ends, replica window taps

Met while adding the wire estimates (design review, T2) and building the window of the revised
architecture (section 1; design review, T1) in tv_line, tv_mux and tv_div8, with the window bench.
All schematic; the runs are named in the ring's and the divider's notes.

1. **The wire estimates took the fastest band at ss_hot from 816 to 722 MHz.** Cause: the ring's
   fixed ends, a NAND-NAND mux (150-180 ps) and a two-inverter fbk buffer (about 140 ps), were
   290 of 612 ps of the half-period, and the estimates slowed every stage. A 2x mux reached 747
   MHz; stronger stages alone (starvers 13 um, inverter 1.25x) 795 MHz, each stage's larger
   input loading the one before. Fix: one inverting gate at each end (the mux as two tristate
   inverters, out = NOT s5 through one inverter), starvers 11.5 um, no bank on s5: 916 MHz.
2. **A window closed by a line tap would wait for the reference.** The first plan closed it from
   s2, which in the injected cycle follows the reference's edge: a reference stuck low would hold
   the window open, the line static and the divided clock stopped. Fix: both window taps from two
   replica stages on fbk.
3. **An AOI22 mux put 10 ps between its paths** (window bench, tt, 640 MHz): its series-parallel
   pull-up let the other input's level set how hard the pull-up fought the switching edge. Fix:
   two tristate inverters, each path cut from out by its own select devices.
4. **The mux's paths follow their input edges** (about 0.1 ps a ps of 20-80 % edge). With a bank
   on s5 fbk's edge slowed in the slow bands: the reference's path came 4.7 ps faster at 400 MHz,
   tt; with the out inverter at 4.2 / 12.6 um fbk's edge beat the bench's fixed 100 ps reference
   at ff_cold: +3.9 ps. Fix: s5 without a bank (the other banks 1.25x), the out inverter 3.8 /
   11.4 um, the mux's NMOS 7.5 um: -2.64 ps (ss_hot) to +2.87 ps (ff_cold), thin at both ends.
5. **The line bench ran out of its 20 minutes at ss_hot** (5 ps steps over 150 ns in the slowest
   bands). Fix: 8 ps steps, 2 + 6 periods, slow rings rerun at a period / 200: 4-6 minutes.
6. **The window bench's gate-load subcircuit had bare parameter names** ("too few parameters").
   Fix: defaults on its .subckt line.

## The second milestone's sign-off run

Met in the whole `.ci/run` on a fresh clone of commit c3b0f37 (8 cores, nothing else running).

1. **The model bench failed at ff_cold for its jitter figure alone.** `.noise` of the line stage
   gave non-finite values at all of its bias points (the noise measurement's stage runs, ff_cold,
   schematic, on the revised ring). The bench then exited non-zero, which fails every model row at
   that corner although its other figures were made (lock times 12.91 / 20.65 / 9.50 us, beta
   0.091-0.517). Cause: ngspice writes each noise term as the square root of its power density,
   and three of tv_mux's tristate NMOS (XMNr0 at every bias point, XMNf0 and XMNf1 at 11 of 24),
   fully on at zero drain current under an off select device (Vgs 1.89 V, Vds 2e-14 V, gds
   25.5 mS), get a negative channel term `.id` from the kit's BSIM4 4.5 model (tnoiMod = 1):
   gds (1 - theta^2) with theta above 1 at -40 C, the model's noise partition taken beyond its
   range (the device's true channel noise is 4kT gds; one such device alone: `.id` / 4kT gds =
   -0.015 at ff_cold, +0.35 at 5 um, its width before commit 64aa155, another bin of the kit's
   model). Its square root is NaN; the device's total and the spectrum stayed finite, and the
   negative terms are at most 8e-10 of the noise at s3. The failed measurement left the model
   bench without noise inputs, and so without its jitter figure, at that corner. Fix (in the measurement, benches/noise.py): every noise deck sets `sqrnoise`, so the
   spectrum holds power densities with their signs; a negative `.id` is kept as the kit gives it
   while its device's total stays non-negative and all such terms stay below 1e-6 of the
   spectrum; any other negative term or total, a non-finite value, or a spectrum written without
   sqrnoise fails. The model bench keeps making the jitter figure at tt only, the row's corner;
   the noise note holds the estimate at all three corners (`python3 -m benches.noise --params`).
2. **The lock window's flags and the logic's counters disagreed** (found while the blocks were
   put together: tv_lockwin gave levels held until the next window, tv_lockdet counts rising
   edges, so a run of dirty periods would have read as one). Fix: tv_lockwin's flags are pulses,
   one a dirty reference period (see "Modes, the lock window and the modes bench").

## The loop in two runs

Met while building the loop bench's settling run and its two transistor runs (benches/settle.py,
benches/loop.py; bring-up runs at tt through loop_runs on the bench's own block measurements,
schematic). Figures and methods are in the loop note.

1. **The "slow drift" of the transistor loop was the loop's own decay.** The second milestone's
   sign-off run left the error moving -1.64 / -1.17 / -0.93 ps over the last 10 of 30 / 41 / 31
   cycles (tt / ss_hot / ff_cold), read then as a second, slow time constant. A first-order loop
   at the measured beta (0.163 / 0.093 / 0.166) leaves about 1.4 / 1.7 / 1.1 ps there: the run
   was a few cycles shorter than T7's 5 / beta of the measured gain, because its length came from
   the blocks' beta (0.1775 at tt), which reads 8-25 % high. A 60-cycle run of the PFD and pump
   alone at a fixed skew showed no drift either: their charge a period settled within 10 cycles
   (-0.125 to -0.119 fC at zero skew, tt). Fix: the settling run lasts 1 + 8 / beta of the blocks'
   gain and T7 is judged on its own measured gain; at tt it settled to -1.03 ps with 0.008 ps
   peak-to-peak over the last 10 of 55 cycles (drift -0.014 ps).
2. **A transistor run until settled would take 30-60 minutes a corner.** The whole tv_mdll deck
   ran 11 cycles in 630 s at tt (load about 6 on 8 cores). Fix: the specification's two runs,
   a settling run with the ring and divider behavioural (54 cycles in 269 s at tt) and ten cycles
   on transistors, here a step run and a lock run side by side.
3. **The ladder tripled the settling run's time.** tv_vcinit's 412 devices (64 switches and
   their decoder) took 6 cycles from 36 s to 116 s. Fix: the disabled ladder is left out of the
   settling run (its effect on the first six errors was at most 0.12 ps); it stays in the
   transistor runs.
4. **The restart cycle is not the loop's own.** After the force flop's restart the reference
   leaves through the flop's path, not the window's, so the first cycle's error differs from an
   injected one at the same vctl (tt: 51.80 against 49.83 ps, the pump's first correction of
   about -7.5 ps between them). The first milestone's preset set the restart cycle to 50 ps and
   the model's comparison started there, so its largest difference (18.2 %) came from the
   restart. Fix: the presets set the first injected cycle's error (two-cycle runs with injection
   and pump on, secant steps), and the model starts from that cycle: 1.8 % at tt.
5. **The first preset step missed by 74 ps.** The table put 640 MHz at 0.8728 V, but the first
   injected cycle of the whole deck was -24.07 ps there against a 50 ps target (tt). The
   table's ring is measured with the control side replaced by a source, from a restart, at a
   time step of a hundredth of the period (about 0.15 % long); the secant's second step came
   within 5.2 ps and its third within 0.2 ps.

## The lock window's tolerances in the model

Met while building the model bench's measurement of tv_lockwin's early and late tolerances
(benches/lockwin.py; its measuring function run alone through `signoff sim` on a copy of the
configuration, tt, 640 MHz, band 11, schematic, one ngspice process; the loop note's block table
says how the measurement goes).

1. **The first replay ran for minutes.** 41 copies of tv_lockwin in one deck, one reference offset
   each (every 0.01 T over +-0.2 T), each source a PWL of every recorded sample: stopped after 9
   minutes at 4 GB. With the sources cut to within 2 mV of the record (20-40 points an edge) it
   still ran past 9 minutes; 6 copies took 53 s and 12 copies 118 s, of which set-up 15 and 43 s.
   Cause: the run's time grows faster than its count of copies (not analysed further), and a sweep
   pays for every offset. Fix: two copies a run, one early and one late, each side bisected from
   (0, 0.2) T: eight runs of about 5 s to a bracket of 0.001 T.
2. **The replay's sampled reference missed the ring's by 32 ps**, while its two clocks agreed
   within 0.5 ps (a ring run at a stale vctl, the reference 0.38 T late and past the close; the
   copy's reference moved 754 ps earlier, inside the window). Cause: refe follows ref through three
   gates whose load includes the samplers' master gates: 119 ps with the masters shut (ring,
   after the close), 151 ps with them open (copy, before the sampling clocks). Fix: the first run
   holds a copy at the ring's own offset, held to the ring on its flags, both clocks and refe
   (0.0005 T apart since); later runs hold their clocks, which do not depend on the reference.
3. **Flags near a threshold had no logic level** (the bisection taken to 0.0005 T): copies
   0.0001 T apart read 0.32, 0.71 and 1.03 V 0.15 T after the close, and levels_at failed. Cause:
   a sampler within about 1 ps of its threshold has not resolved by then (weak keepers, as
   tv_lockwin's notes give them). Fix: the replay reads a flag at half the supply and counts the
   copies between 0.3 and 0.7 vdd; 0.3 to 1.5 V spans 1.2 ps of offset, under the 0.001 T bracket
   (1.6 ps at 640 MHz).
4. **No early flag at ss_hot even 0.2 T early** (640 MHz, band 13): every copy read 0.79 V on
   early at the read, 0.15 T after the window's close, under half of the 1.71 V supply. Cause:
   at ss_hot the flags rise 0.1-0.2 T after the close (wind's two gates, then the output NORs);
   the read came in the middle of that edge. Fix: the flags are read 0.5 T after the close (the
   replay runs to 0.6 T after it, the record 1.5 T past the reference cycle): early 0.0801 T,
   late 0.0926 T there; at tt the late tolerance moved by 0.0005 T, inside its bracket.

## The fresh-clone CI run of b309275

1. **The divider bench ran out of its 30 minutes at tt** (1 h 40 min CI on 8 cores, load about 16
   with the loop benches' transistor runs side by side; the bench took about 10 minutes in the run
   of c3b0f37). Every loop row was met in the same run. Fix: the bench's time-out raised to 60
   minutes in the configuration. In the fresh-clone CI run of commit 368a1a6 (30 min on 8 cores,
   nothing else running beside CI, load about 15) it took 385-406 s a corner.

## The fresh-clone CI run of 368a1a6

The whole `.ci/run` on a fresh clone of commit 368a1a6 with an empty HOME (29 min 59 s on 8
cores; last line SIGNOFF OPEN, only the flow's three rows open; faults 3 of 3 caught). No design
failure; one figure moved that is recorded here:

1. **model_agreement at ss_hot rose from 2.3 % (bring-up run, before the mux's latch) to 7.8 %**
   (limit 20). Cause, read off the run's log: the step run's first correction on transistors is
   0.19 of the error where the model and the blocks give 0.11; the later cycles fall at the
   model's rate, and the settling run (behavioural ring, same pump) follows the model within
   4.0 %. So the difference lies in the whole transistor deck's first cycle after its restart at
   ss_hot (the ring's first period, or the pump's first charge there: not separated, no run made
   to tell them apart). Not mended: the row is met with margin; the loop note records it.

## The logic's flow

The logic through the kit's stock OpenROAD flow (flow note), timed on the routed layout's
extraction at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate. Failures met on the way to the
run of commit 7a992de (setup 0.139 ns slow, hold 0.092 ns fast, 0 route violations):

1. **The register read of band and tap missed setup by 2.06 ns at the slow view.** Cause:
   `reg_rdata` read `b` and `t` from their falling-edge flops, leaving the chip's register port
   half a reference period less its 3 ns. Fix: `tv_seq` hands its rising-edge codes (`b_code`,
   `t_code`) to `tv_regs`; the logic bench passes all 425 checks after it.
2. **The search count missed setup by 0.50 ns, then 1.54 ns.** Cause: the index decode, the coarse
   counter's carry and the 13-bit subtraction in one period; then the subtraction alone, mapped by
   the platform to a ripple of full-adder cells (0.93 ns a bit at the slow view). Fix: E registered
   once before the subtraction (both gate samples one edge later: the same E(B) - E(A), `done` at
   M + 3), and no adder map in the flow's configuration (abc's own adder).
3. **b[3] and t[5] missed by 0.06 ns at a 2 ns output delay.** Cause: falling-edge set flops
   (band 8 and tap 32 at reset) with a clock inverter, 1.33 ns clock to Q at the slow view, which
   the flow sizes only within their footprint. The constraint was revised, not the design: band,
   tap and the two enables are slow settings that the sequencer lets settle for 4 or 16 cycles,
   so they have the half period (0.5 ns); the controls acting within a window keep 2 ns.
4. **The loss-of-reference mask missed a first bound by 0.39 ns** (4 ns from div's pin, read as
   "before the next window"). Cause: a wrong reading of the consumer; `tv_div8` retimes `inj_en`
   on div's own rise and `cp_en` and `lor` are levels to asynchronous consumers. Fix: a crossing's
   5 ns bound.
5. **The count's sample bound of one ring period missed by 0.38 ns** (synthesised netlist, slow
   view, clock latencies set in the script): it carried the counter's clock to Q and the sampling
   flop's setup, which the q samples carry too. Fix:
   re-derived from the count's margin of two ring periods: 1.5 ring periods (1.70 ns) each.
6. **The flow bench failed its own checks**: `lor` without an output delay (timed on div now), and
   34 drivers without parasitics, all without loads (the check counts only drivers with loads).


## Sweeps

Both sweeps of the fourth milestone ran to their ends with no design failure; their generated
reports hold every figure (Sweeps: pump mismatch over 300 seeds; lock time over 50-100 MHz).

1. **Pump mismatch, 300 fixed seeds at tt** (`make sweep-pump`, commit a9c6dc1, schematic): no
   sample over 3 %; worst 1.98 % (seed 180), mean 0.65 %, sigma 0.41 %. The worst of seeds 1-30
   is 1.30 %, CI's row's figure, so the 30-seed row sits about 0.7 point under the 300-seed worst.
2. **Lock time, 50-100 MHz in 5 MHz steps, three corners** (`make sweep-lock`, commit ecb46b1,
   model with the logic, on the measured parameters of tests/cases): all 33 cold starts lock,
   longest 20.65 us (tt and ff_cold at 50 MHz), no cal_fail or time-out. Not failures, but the
   thinnest points: at ff_cold the search picks band 0, the slowest, for 400 and 440 MHz (tap 25
   and 34), and leaves its largest residual, +0.48 % of the bench's 0.6 %, at 800 MHz.
   Re-run on commit 91a5ce4, after the logic's flow registered the count's E before its
   subtraction (section "The logic's flow", item 2): all 33 lock, longest 20.85 us (tt and ff_cold
   at 50 MHz), every lock 0.1-0.2 us later; three picks moved by one tap (ff_cold 70 and 100 MHz,
   ss_hot 75 MHz), the largest residual is now -0.39 % (ff_cold, 560 MHz). The report holds this
   run.

## Crossings

Each block's shortest bench (bias, pump, line, window, div8, modes) once at each of the four
crossings outside the sign-off corners, by `make crossings` (scripts/crossings.py; the table and
its runs in "Crossings", doc/crossings.md): ss_cold (ss, -40 C, 1.71 V, R and C high), ff_hot
(ff, 125 C, 1.71 V, R and C low), ss_rclow (ss, 125 C, 1.71 V, R and C low) and ff_rchigh (ff,
-40 C, 1.89 V, R and C high). Schematic, seed 1. The table is from `make crossings` on commit
dd3da87 (circuits and benches as in 368a1a6; dd3da87 changed only the pending list among
spice/, benches/ and signoff/), 22 December 2026, 15:19-16:12 UTC, 2 ngspice processes at a
time, 12.4-13.8 minutes a crossing on 8 cores (load 2.7-6). The crossings were first run one by
one (`python3 scripts/crossings.py --only NAME`, 14:16-15:08 UTC, 12.3-13.7 minutes each, load
about 20 beside the CI run for the first three): every figure came out the same. No block stopped
working and no row was missed, so nothing was mended and no crossing stands in the pending list;
the table's reading is a plain comparison with the rows' limits, not a sign-off. The figures that
moved most, with their causes where found:

1. **Pump mismatch 2.09 % at ss_rclow** (limit 3 %; 0.69 % at ss_hot, 0.56 % at ss_cold). The
   largest difference sits at vctl = 1.3 V, the top of the control range (the measure's `at=`).
   The pump deck at this crossing with the currents printed (a copy outside the table): UP and
   DN 109.2 / 109.9 uA at 0.4 V, 112.8 / 113.3 at 0.85 V, 113.7 / 114.8 at 1.2 V and 112.8 /
   115.1 uA at 1.3 V: DN a little above UP over the whole range, and UP falling over the last
   0.1 V. Cause: the low resistors raise the bias current (the pump's mean 112.8 uA against
   81.7 uA at ss_hot), and the UP side, slow and hot, runs out of the 0.41 V left above 1.3 V.
   Not mended (met); it is the thinnest margin that the crossings found, and the 30-seed
   mismatch row, bound at the typical corner, would add its spread to it: no mismatch run was
   made at this crossing.
2. **Bias start-up 0.9991 us at ss_cold** (limit 1 us): the pump note's slow-cold figure again
   (0.999 us, headroom-limited start-up), met by 0.9 ns.
3. **Lock window's late tolerance read 0.274 T at ss_cold** by the modes bench (0.079 T at
   ss_hot), with a bracket 533 ps wide. Cause: the bench's flags case steps the reference about
   0.15 T late, but at ss_cold the step landed at +0.103 T and read clean, so the bench's
   bracket ran from 0.103 to its next late cycle at 0.444 T. The lock window's replay
   (benches/lockwin.py, measure_tolerance, at this crossing's header and cells, band 13,
   0.90516 V, 640 MHz; a run outside the table) gives late 0.1035 T and early 0.0784 T, each
   within 0.0008 T, against the model bench's 0.092 and 0.081 T at ss_hot in the CI run of
   368a1a6: the sampler is not broken, its late tolerance is 0.01 T wider at cold. The row
   lockwin_flags judges a late cycle only from 0.12 T, and at ss_cold it had none between 0.12
   and 0.44 T to judge: its late side rests there on the 0.444 T cycle and the stuck-low case.
4. **Band overlap 41.1 % at ss_cold** (bands 13 and 14; 60.1 % at ss_hot; limit 10 %). Cause
   not looked for; met with margin.
5. **window_path 2.73 ps at ff_rchigh** (limit 3 ps), as at ff_cold (2.76 ps): the high
   passives do not move the mux's path difference, which follows the fast transistors.

One failure of the crossings' own tooling: the replay of item 3 first stopped with "tv_mdll uses
tv_pfd, not among the cells signoff supplies": it was given the modes bench's netlist, which has
no PFD; the replay's ring deck is tv_mdll whole. Fix: the netlist of every library cell (the
model bench's list) for that run.

## The supply bench

1. **supply_jitter missed: 226 ps peak to peak against 50** (schematic, tt, 20 mV amplitude of
   1 MHz on vdd; 1.6 ps without ripple over the same span; supply note). Cause: the ring's
   period moves -1.57 ps/mV with its supply (free ring, band 11, 0.864 V, vdd 1.78-1.82 V), 251 ps
   of phase a reference cycle for the ripple's amplitude; the first-order sampled loop passes the
   supply's change from cycle to cycle, 0.47 of it at 1 MHz and beta 0.15, which predicts 237 ps
   peak to peak at the mux against the run's 223 ps. Not mended: the loop's bandwidth is the
   specification's, so the ring must move about five times less with its supply (a regulated
   supply for the line, or starvers whose current does not follow vdd). At 10 mV amplitude (the
   other reading, one run of the deck outside the bench) 112.6 ps. The row stands in the pending list with the figure.
2. **A least-squares grid through one ripple period misreads the time error.** Symptom, on a
   synthetic edge train (tests/test_supply.py): a sine phase modulation over one period read 0.92
   to 1.14 of its peak to peak by its phase against a least-squares line. Cause: over one period
   the line's slope takes up part of the sine. Fix: the grid's period is the span's mean period
   over whole ripple and reference periods (measure.time_error), which holds none of the
   modulation and removes a constant frequency offset exactly.
3. **The ripple check failed a correct run.** Symptom: the bench's first short trial (2 + 2
   reference cycles, a trial run of the bench) read 2.96 mV peak to peak of vdd and failed "the ripple is not on
   vdd". Cause: the check compared the span's peak to peak with 40 mV, which only a whole ripple
   period reaches. Fix: vdd at the block is compared with the sine asked for, point by point
   (within 2 % of the amplitude).
4. **One 101-cycle run of the whole loop held 5.5 GB** (ngspice keeps every node's vector).
   Fix: the bench's deck saves only the five vectors it reads (.save); the clkout edges of a
   three-cycle run agree to 0.00000 ps.

## The fresh-clone CI run of b8ec284

The whole `.ci/run` on a fresh clone of commit b8ec284 with an empty HOME, the flow, supply,
crossings and sweeps in (62 min 26 s on 8 cores, nothing else running; every row met but the
stretch row supply_jitter; faults 3 of 3 caught):

1. **The last line read SIGNOFF FAIL: "nothing fails under the pending row
   tervane:spec:supply_jitter: remove the row".** Cause: a stretch row gates nothing, so its miss
   is no failure in the sign-off, and a pending row under signoff's key with nothing failing
   under it is itself a failure. Fix: the miss stays in the pending list with its figure and
   cause, under a key of the project's own (`supply_jitter_stretch`). Not re-run as a whole: the
   correction came after the run, with too little time left for another hour-long run.
2. **The run took twice the first one's 30 minutes.** Cause: the supply bench (37 minutes under
   the run's load) started 16 minutes in, when signoff reached its row, and ran alone for the last
   20; the flow bench added 8 minutes of two threads. Open: the specification aims at 30 minutes.

## The model package, the datasheet's generator

Met while building `make model-package` and `scripts/gen_datasheet.py` (each run here before its
commit; not design failures of the circuit, kept as the measurements' own):

1. **The worked example read the line gain as 0.0000 ns/V and failed its own check.** Cause:
   `line_gain` returns s/V; the example printed it as ns/V. Fix: the example converts (x 1e9) and
   then reads -0.7665 ns/V, the README's figure.
2. **The datasheet's table broke at two rows.** Cause: the rows' "about" texts hold `|` (`|Kt|`,
   `|ref->out ...|`), a column separator in Markdown. Fix: escaped.
3. **The flow's rows read "model / RTL" as their source.** Cause: signoff names a command's
   netlist "configured", which the generator mapped to the model. Fix: rows of the flow bench read
   "the logic's routed layout".


## The PFD and pump drawn: tv_pfdcp

The PFD, the UP and DN wires, the pump and its amplifier as one block (`spice/tv_pfdcp.spice`),
drawn by `layout/tv_pfdcp.tcl` with the procedures of `layout/draw.tcl` (`make layout`, Magic in
batch, about 3 s). Devices are the kit's generators; rows of one kind with a tap strip above each;
gates leave upward and sources and drains downward on metal-2 stubs to metal-3 tracks in the
channels between rows, one track a net; a net on more than one channel has a metal-2 spine just
outside the rows it spans. MP1/MP1X and MPT/MPTX, and MN1/MN1X, stand as halves A B / B A over two
rows (common centroid); the PFD's halves and the switch drivers under them in mirror order about
the centre line. A substrate ring round the pump and its amplifier, tied to vss at both edges.
Figures of the first whole layout (`make layout`, and `signoff run` of a configuration listing
tv_pfdcp with `--only drc,lvs`: the kit's KLayout deck and Magic's full rules, netgen): no DRC
error, LVS match; box 110.7 x 451.9 um, area 53,638 um2; UP route (upb) 137.38 um and DN route
(dn) 136.93 um. The kept layout (commit 564c0ad, after the next section's second attempt;
`signoff run signoff/pfdcp.toml`): no DRC error, LVS match, the layout fault caught; box 110.7 x
451.2 um before the ring, area 54,910 um2, 2,272 fF of extracted wiring capacitance; UP and DN
routes 102.16 and 102.30 um, the dummies 92.53 and 92.42 um, each of metal-2 stubs, metal-3
tracks and a metal-4 spine; upb 14.5 fF and dn 13.2 fF of wiring (the extraction's coupling
capacitors summed, `signoff extract`).

Met while drawing (each fixed before the first whole layout was kept):

1. **Stubs from the row below and the row above met in the channels (11 clashes).** Cause: an N
   row and the P row over it in the same order put a gate's stub (up) at the x of a source or
   drain stub (down); with tracks in a fixed order one crossed the other. Fix: each channel's
   tracks are ordered so that a stub coming up ends below one coming down at its x; vdd and vss,
   which come from both sides (tap strips, sources, gates tied to a rail), get one track for
   each side, both on their spine.
2. **A test block failed the latch-up rule LU.3 (p-diffusion more than 15 um from an n-tap).**
   Cause: fingers 20 um wide with the tap strip above only. Fix: no finger wider than 10 um.
3. **MIM capacitor rules capm.8 and capm.11.** Cause: the bottom plate's via2 inside the capm,
   and the top plate's metal-3 landing within 1.34 um of the capm. Fix: the bottom plate leaves
   through a metal-3 tab below the plate, the top plate through a metal-4 tab to a landing 1.65 um
   below it.
4. **The tap strips failed li.5 (local interconnect over the tap's contacts by 0.08 um at an
   end).** Fix: the strips' local interconnect reaches 0.08 um past the contacts.
5. **UP and DN routes 137.38 and 139.43 um, and the dummies 136.94 and 133.73 um.** Cause: the DN
   half stood in mirror order by device name, not by function: XNU6 drives UP but XND6 the DN
   half's dummy. Fix: mirrored by function (XND8, which drives DN, at the right end); now within
   0.45 um (0.3 %) and 0.71 um, both of the same layers.
6. **The UP and DN routes were 137 um, not the 40 um of the schematic's estimate.** Cause: the
   channels between the switch drivers and the PFD carried up to 30 tracks each, one a net, so
   the rows sat 40-50 um apart. Handled in the next section's second attempt (local spines, packed
   tracks): 102.16 and 102.30 um now.

## The drawn block's null: three attempts

The null of the PFD and pump (row `pfdcp_null`, within +-10 ps, the block's share of the static
offset's budget) moved far on the extraction: the schematic's sizes were set with wire loads of
1-12 fF, and the drawn block's wiring gives the PFD's and the switch drivers' nodes 8-40 fF. Each
attempt below is a change to the layout script (or the pump), measured with the block's null bench
(`signoff sim signoff/pfdcp.toml pfdcp`, extracted, one deck a skew, two at a time) on this
branch; the schematic's null for comparison: +0.96 / -3.98 / +16.90 ps (tt / ss_hot / ff_cold,
commit 8689194).

1. **First layout (a spine for every net at the block's edge, one track a net in each channel).**
   tt +60 ps (charge -10.9 fC a period at zero skew), ff_cold about +127 ps (no zero crossing
   over -60..+60 ps; -9.9 fC at +60 ps with a slope of 0.148 fC/ps). The PFD's output reached the
   pump's switch gates 600-700 ps after the reference edge at tt, after the window had closed:
   every node of the PFD and drivers carried 25-40 fF of channel wiring (yu 37.5 fF, u2 32 fF).
   The loop bench at ff_cold on this layout could not set its 50 ps preset (the first injected
   error stayed near 43 ps over six tries). Also met here: the null bench's seven copies in one
   deck stopped at the window's close with "timestep too small" (each copy alone ran), so the
   bench now runs one deck a skew.
2. **Local spines on metal 4 next to each net's stubs, tracks packed by their x extent, UP, DN,
   the dummies and the pump's analog nodes kept clear of neighbours.** The PFD's nodes fell to
   12-22 fF and upb/dn to 14.5/13.2 fF. tt +15.09 ps, ss_hot -15.35 ps, ff_cold see the table in
   the README (fresh-clone CI run). Removing the extraction's coupling capacitors in turn (tt,
   zero and +20 ps skews): with none +4.7 ps, with only the PFD's +4.7 ps, with only the pump's
   and drivers' -4.1 ps, with all +15.1 ps: no one group of wires sets it; the slower edges of
   the PFD and the drivers together do. The loop bench at tt on this layout (before the analog
   nodes were kept clear): spo 19.14 ps, spur -38.36 dBc, model_agreement 4.75 %, residual 0.0025
   ps, power 4.25 mW, 8 edges a cycle (863 s).
3. **The DN switches narrowed (SWN, SWND and SWNX 7 -> 5.5 um) to take back the DN edge charge.**
   tt +4.31 ps, but ss_hot -32.10 ps and ff_cold +42.91 ps (`signoff run signoff/pfdcp.toml`,
   spec part): the switch width trims one corner and widens the spread, which the slow edges
   set. Withdrawn. That layout also failed LVS (one nfet more than the schematic's groups after
   parallel merging, nu1/nu2 of the PFD unmatched) with no DRC error: a short between two nets of
   one layer that the script's own checks (stub clashes, shared-track overlap) did not see; not
   found, and gone with the withdrawal (the kept layout matches).

What the analysis says is needed, not built: the PFD and the switch drivers sized for the drawn
loads (the PFD's Newton step of its notes re-run on the extraction at the three corners), and a
floorplan that puts the PFD's outputs next to the drivers and the drivers next to the switches,
so that the edges stay under about 100 ps; the row-and-channel style of `draw.tcl` puts a channel
of shared tracks between every pair of rows.

Not covered by these notes' figures: the null bench drives ref, fb and win from ideal pulses behind
300 ohm (not the mux's own outputs) and holds vctl with an ideal source; the loop bench drives the
drawn block from the mux and loads it with the loop capacitor, and its figures are the ones the
rows judge. `make layout`'s 3 s is on this 8-core machine with other benches running.

## The null over corners: the switch drivers, the discharge node, the redrawn block

Design review U1-U3 and U10. The figures below are the null bench's (`signoff sim` of the block's
configuration, one corner a run) on the schematic (a scratch copy of `signoff/pfdcp.toml` with no
layout key) or on the extracted block, and a scratch probe deck (one copy of tv_pfdcp as the null
bench drives it, zero skew, with ammeters in the UP and DN cascodes' drains; not kept) on the
schematic. "Charge" is the net charge on vctl a reference period at zero skew (> 0: UP gives
more); at a slope of 80-110 uA, 1 fC is 9-12 ps of null.

**What sets the null (probe, schematic, commit 029fa00's sizes).** Not the both-on width: at
each corner the charge stays put while the PFD's reset pulse is lengthened or shortened:

| reset delay | tt | ss_hot | ff_cold |
|---|---|---|---|
| as drawn (both on 202 / 273 / 155 ps) | -0.09 fC | +0.30 fC | -1.79 fC |
| 25 fF on rd1 (381 / 469 / 282 ps) | -0.01 | +0.20 | -1.69 |
| delay inverter x2.4 (189 / 243 / 148 ps) | -0.04 | +0.42 | -1.76 |

What moves with the corner is the switch gates' timing: at half the supply the UP switch's gate
(upbi) is low for 147 / 207 / 289 ps and the DN switch's (dni) high for 169 / 208 / 272 ps
(ff_cold / tt / ss_hot): the two chains are the same circuit carrying pulses of opposite sense,
so each stage's rise-fall difference widens one and narrows the other, and that difference
follows the P/N strength ratio over the corners. The charge follows it (DN 22 ps longer at
ff_cold: DN wins by 1.8 fC). The design review's U2 (the imbalance integrated over the both-on
time) does not hold at a fixed corner; its corner spread does, through the drivers.

**Sweeps (probe, schematic, charge at tt / ss_hot / ff_cold, fC).** One width at a time from
the sizes of commit 029fa00 (-0.09 / +0.30 / -1.79):

| change | tt | ss_hot | ff_cold | ff_cold - tt |
|---|---|---|---|---|
| SWN 7 -> 5 | +1.31 | +2.15 | -0.37 | -1.67 |
| SWN 7 -> 9 | -0.94 | -0.92 | -2.22 | -1.27 |
| SW 6 -> 4 | -3.89 | -3.85 | -5.22 | -1.34 |
| SW 6 -> 8 | +2.37 | +3.01 | +0.40 | -1.97 |
| MN2 15 -> 20 | -3.84 | -4.03 | -5.29 | -1.46 |
| MP2 30 -> 40 | +2.34 | +3.26 | +0.25 | -2.09 |
| SWD 6 -> 4 | +2.86 | +3.14 | +1.09 | -1.77 |
| SWND 7 -> 5 | -0.37 | -0.15 | -2.12 | -1.74 |
| XID0P 1.6 -> 2.0 | +0.88 | +1.28 | -0.77 | -1.65 |
| XID1P 5 -> 4 | +1.19 | +1.55 | -0.50 | -1.69 |
| SWN and SWNX 14, XID1P 3.5 | +0.54 | +0.20 | -0.43 | -0.97 |

Only the DN switch's width narrows the spread (ff_cold against tt 1.70 fC at 7 um, 0.97 at
14 um, with the replica's SWNX kept equal to it); the DN chain's second inverter (XID1P) then
moves all three corners together, about 27 ps of null a um. Kept: SWN and SWNX 14 um (drawn as
two 7 um devices side by side, gates strapped), XID1P centred on the null bench.

**The discharge node (U3).** Both discharge cascodes now drain into vdis, held at vctl by a
follower (a second tv_pump_opamp, its 10 uA from a copy of MN1R, 0.8 pF on vdis). The null bench
at tt with vctl held at 0.5 / 0.9 / 1.2 V (schematic, SWN 14, XID1P 3.35): into the rails
-13.59 / -2.78 / +4.61 ps (18.2 ps over the range); into vdis +4.43 / +0.91 / -1.26 ps (5.7 ps).
The pump bench now prints bu and bd with both switches on and both off (tt): into the rails bu
moved up to 15.0 mV and bd 9.4 mV over 0.4-1.3 V; into vdis 0.33 and 5.3 mV. vdis moves 5 mV
peak to peak in a period and sits 4 mV under vctl (probe, ss_hot and ff_cold). The follower adds
0.14 mW at tt (pump bench: 0.86 -> 1.00 mW). The pump's 30-seed mismatch is unchanged (1.27 /
1.72 / 1.07 % worst at tt / ss_hot / ff_cold).

**The block redrawn (U1, U10).** `layout/tv_pfdcp.tcl` now places every device and writes every
wire of this block; `layout/draw.tcl` keeps only small helpers (a device from the kit's
generator, a row with its tap strips, a written track with its stubs, a spine, a strap, a port,
the route report): no track assignment, packing or slot search. Floorplan, bottom to top:
capacitors and resistors; the replica amplifier with the follower beside it (one procedure
called twice); the references; the DN mirror (two rows, A B / B A); the DN cascodes and switches;
the DN half of the PFD with the DN drivers; then, as its image about the axis, the UP half with
the UP drivers, the UP switches and cascodes, the UP mirror (two rows), the P references and
CDIS. Each driver row faces its switch row across one channel. `make layout`: no Magic DRC error;
`signoff run signoff/pfdcp.toml --only drc,lvs`: DRC clean, LVS match. Area 38,159 um2 (54,910
before), 2,578 fF of extracted wiring with the follower (2,272). Routes: upb / dn 39.76 / 39.88 um
(102.16 / 102.30), the dummies 39.88 / 39.76, switch gates upbi / up / dni / dnbi 13.49 / 13.49 /
13.89 / 11.49 um (200-225), cu / cd 6.65 / 9.35 um; bu / bd 185.6 / 132.9 um (each reaches the
drains of both common-centroid rows), each between a vdd and a vss track.

**On the extraction (null bench, tt / ss_hot / ff_cold):**

| layout and sizes | null (ps) | both on (ps) |
|---|---|---|
| before (commit 029fa00) | +15.16 / -15.34 / +52.02 | - |
| redrawn, XID1P 3.2 (schematic -3.29 / -1.98 / +4.59) | -1.45 / -9.70 / +6.69 | - |
| redrawn, XID1P 3.25 (kept) | +0.27 / -7.58 / +8.18 | 403.6 / 474.4 / 347.3 |
| the reset's NOR and inverters about x2 (withdrawn) | +1.69 / -7.62 / +13.60 | 350.4 / 392.2 / 279.1 |

Met on the way (each fixed before the kept layout):

1. **vdd and vss shorted on the first LVS.** The amplifier's procedure placed its rows at
   heights left over from an earlier stack of channels, so its tap stubs landed on the vdd track.
   Fix: its rows are written relative to its own lowest channel.
2. **Metal-3 minimum area (met3.6, 880 errors).** The via2/via3 landing at each falling stub is
   0.11 um2. Fix: a 0.34 x 0.74 um metal-3 landing at each.
3. **met4.2 at the capacitors' top-plate tab.** The tab stopped 0.19 um above the stub's via.
   Fix: the tab runs down to the stub.
4. **`make layout` counted 102 errors in the generated transistor cells.** Loading the top cell
   a second time made Magic check each generated cell alone (its gate pads' metal 1 under minimum
   area). Fix: the top cell is loaded once.
5. **SWN at 14 um.** A two-finger device at L = 0.15 from the kit's generator puts one gate pad
   below the diffusion; each is drawn as two 7 um devices, gates strapped (before the strap, dni
   was 17.6 um).
6. **Switch gates 14.2 um with six tracks in the switch channels.** en and d1 moved to the top
   track and nd2/td to the cascode-gate track: 13.5 um.
7. **The follower's space.** The first amplifier's wires crossed it on the follower's track
   heights. Fix: vx, vctl and a join their spines on tracks of their own; vdis has its own tracks
   and spine, so the vdd and vss tracks that shield bu and bd stay.
8. **One tap strip bridged a written 20 um gap** (enable inverter to XPD1). Fix: a written gap
   ends a run of taps.
9. **The probe's runs at three corners at once read each other's decks** (one deck file a
   variant, not a corner): charges of the wrong corner's vctl. Fix: a deck a corner; the sweeps
   above are from the fixed probe.
10. **The reset chain made faster to shorten the both-on pulse** (NOR's PMOS 2 -> 3 um, the delay
    inverters x2.4 and x1.33): the pulse fell 13-20 %, but the ff_cold null moved +5.4 ps to
    +13.60 ps (table above). Withdrawn.

Open: the both-on pulse on the drawn block is 348-474 ps (202 ps at tt on the schematic): the
reset path's wiring (both 7.2 fF, rd1 6.2 fF, rst 10.5 fF, yu and yd 19.5 fF, extracted). At
800 MHz the window closes 0.28 T = 354 ps after the edges, before the reset at tt and ss_hot;
the window's close then ends the pulse (win low holds both halves off), as designed for a late
edge, and the null does not follow the pulse's width (table above), but the pump's noise does.
The old layout's substrate ring round the pump is not in the redrawn block.

## The PFD and pump as a charge table; the step from the settled error

Design review U4 and U5. The model bench's PFD-and-pump deck now sends the loop's own timing:
ref_pd X before fbk's edge and fb_pd with it, both cut at the window's close, the window the
bench measured at 640 MHz; the charge a period into tv_loopcap at X = -80..+80 ps every 20 ps
is a table the model interpolates (tervane_model 0.4.0, `ChargeTable`: linear inside, each
side's end slope outside; gain and null from the segment holding the null). The loop bench
starts its step run 50 ps from the settling run's settled error, and its agreement is the
largest difference over the step applied (`measure.model_agreement`, which fails on a step
under 25 ps). Figures: "The loop on the redrawn block" below; at tt the model bench (benches of
commit 04c4bfc, layout 7321d6c) gave the block's null -1.89 ps from its table, gain 92.5 uA,
bandwidth 2.0669 MHz, every row met (616 s).

Met on the way:

1. **The table's charge not settled at +80 ps** (tt, 0.055 fC between the last two periods
   against 0.05). The block settles slowly from the run's start (0.055, 0.025, 0.013 fC a
   period; with vctl held by a source 0.021, 0.012, 0.011: the block, not vctl). Fix: five
   periods, the fifth's charge.
2. **"ChargeTable is not JSON serializable" after a whole 15-minute run.** In the blocks'
   measurement the charge table's variable took the name of the ring's period table. Fix:
   renamed; a test of both block measurements with every simulation replaced.
3. **The settling run's behavioural ring ran off** ("out of range for ^" in the phase, "trouble
   with node per"; ff_cold at 27.41 ns at a window's close, ss_hot at 1.67 ns): see the next
   section's first note (the ring's period moved inside the phase's expression, and the deck on
   the default solver).

Open: at ff_cold the table's null is 7.6 ps from the settled error (-0.7 at ss_hot); the mux's
PFD gates, not in the table's deck, are one candidate. In the step runs the transistor loop
corrects faster in its first cycles than the model (ss_hot: 43.6, 36.0, 26.5 ps against the
model's 37.6, 32.3), as the settling run does on the same ring table: the loop's charge likely
exceeds the table's there (not confirmed).

## The loop on the redrawn block

Runs of the loop and model benches on the redrawn block with the vdis follower and the DN
driver's sizes (`signoff sim signoff/tervane.toml BENCH --corner C`, one bench at a time beside
one other, 3-4 ngspice processes, on the tree of commit 371ab65; PFD and pump extracted, the
rest schematic). The step run now starts 50 ps from the settling run's settled error and the
agreement is over the step applied; the model takes the block's charge table (design review U4,
U5).

| figure | ss_hot | ff_cold |
|---|---|---|
| spo (ps, at most 20) | 11.14 | 16.29 |
| spur (dBc, at most -35; stretch -40) | -43.21 | -39.50 (stretch missed) |
| lock residual (ps) | 0.0057 | 0.0031 |
| edges a cycle | 8 | 8 |
| model_agreement (%, at most 20) | 19.06 | 16.37 |
| settled error (ps) | -5.79 | +15.63 |
| model's null less settled error (ps) | -0.67 | -7.57 |
| step applied (ps) | 49.42 | 50.00 |
| beta: blocks / step run | 0.119 / 0.188 | 0.179 / 0.163 |
| power (mW) | 3.39 | 5.86 |
| wall time (s) | 864 | 907 |

The model bench at ff_cold (the same tree): lock times 13.094 / 20.850 / 9.545 us at 80 / 50 /
100 MHz, bandwidth 2.306 MHz, beta 0.0932-0.5485, the block's null +8.07 ps from its charge
table (443 s). Before the redraw the loop bench stopped at ff_cold and the model's cold starts
there did not lock.

Met on the way:

1. **The settling run stopped at ss_hot and ff_cold** ("timestep too small" at the behavioural
   ring's node per, 1.67 ns in, after "out of range for ^" in the phase's expression), on the
   redrawn block with its follower. Cause: ngspice's KLU solver on this deck: the same deck on
   the default solver ran through, and with the ring's period clamped it still stopped under KLU
   (at 2.44 ns, node win). Fix: the settling run on the default solver (the ring's period also
   moved inside the phase's expression); the ss_hot loop bench then ran through in 864 s.

2. **The first loop runs at ss_hot and ff_cold stopped at once: "the model package is missing".**
   Cause: `signoff sim` called with the system python3 (no scipy), not the project's environment.
   Fix: run through `make` (or with build/venv/bin first on PATH), as the README says.

The ss_hot agreement (19.06 % of 20) is thin: the blocks' beta (0.119) is under the step run's
(0.188) there; the step run's first cycles follow the block's edges more than its table says.

## The drawn PFD and pump as one block (tv_pfdcp) in the sign-off and the benches

The PFD and the pump become one drawn block, `tv_pfdcp`, a listed leaf of the loop's
configuration and the cell of its own (`signoff/pfdcp.toml`, kind analog). Met while wiring it in
(each found before or in the runs named; not failures of the circuit):

1. **The benches that read tv_mdll by its instances would have broken on the new block** (found
   on reading, before the first run). Causes: the ring deck drops tv_mdll's control cells and
   kept `xpfdcp`, whose pump would then have had its bias ports floating (tv_bias dropped); the
   settling run kept cells by the names tv_pfd and tv_pump, which tv_mdll no longer holds, and it
   and the loop's transistor runs wrote `upb` and `dn`, now inner nets of the block. Fix: the ring
   deck keeps tv_bias with the block (the pump off, cp_en low; the PFD's gates load the mux as in
   the loop); the settling run keeps tv_pfdcp; the unused `upb` and `dn` vectors are dropped.
   The model bench ran through on this at tt (below).
2. **signoff refused the block when tv_pfd was not listed**: "the schematic of tv_pfdcp has no
   .subckt tv_pfd". Cause: signoff takes a cell's subcircuits from its own file, the other listed
   cells or the kit. Fix: tv_pfd, tv_pump and tv_pump_opamp stay listed in both configurations.
3. **What the extraction keeps of the names** (a trial on a GDS of labelled metal boxes, built
   under build/ and not kept): `signoff sim` simulates a leaf with a `layout` key from its flat
   Magic extraction (wiring capacitance only, no LVS in `sim`), ports in the schematic's order;
   an inner net keeps its name only where the layout labels it (an unlabelled one becomes
   `net_X_Y_layer`). The model bench's noise part reads the PFD's on-time on the block's `upb` and
   `dn` (`XD.upb`, `XD.dn`), so the layout labels both in its top cell; an unlabelled net fails
   that run, never reads as zero.
4. **The null bench's first run stopped: "timestep too small" at 26.475 ns** (tt, the copy at
   +60 ps; the trouble node in tv_bias's output mirror), at the rising edge of the window in the
   third period, with a 5 ps largest step. The same deck with that edge 1 ps later, or with a 2 ps
   step, ran through; 5 ps also read the charge at +60 ps 0.17 % (0.1 ps of phase) off the 2 ps
   run. Fix: 2 ps largest step, and the window's edges at the model bench's measured fractions
   (0.323 T and 0.283 T) rather than round numbers.
5. **The model bench's figures after the wire estimates went** (`signoff sim
   signoff/tervane.toml model --corner tt`, commit cbef62d's benches, schematic, 398 s on 8
   cores beside two other benches' runs, load about 2-4): the PFD and pump's null moved
   from +0.36 ps (fresh-clone CI run of b8ec284) to +1.30 ps; Icp 100.55 uA, gain 86.86 uA,
   C 4.05 pF, band 11 at 0.8749 V, bandwidth 1.9424 MHz, beta 0.0502-0.2622, lock times
   11.931 / 20.850 / 10.425 us and jitter 0.929 ps are the README's to its last digit. At
   ff_cold (the same command with `--corner ff_cold`, 425 s, load about 2-3) the null moved from
   +15.93 to +17.50 ps, gain 102.17 uA (102.1), beta_max 0.5187 (0.523), lock time 13.094 us
   (13.081), bandwidth 2.1566 MHz, Icp 122.2 uA, C 3.559 pF, band 6 at 0.9798 V as before (its
   jitter row is bound at tt, so the bench prints none there). The loop's spo at ff_cold (14.82 ps
   in the run of b8ec284) follows that null and was not re-run here: expect it about 1.5 ps
   higher, still under 20.
6. **The loop at tt after the change** (`signoff sim signoff/tervane.toml loop --corner tt`,
   commit cbef62d's benches, schematic, 1495 s with one ngspice process, beside the null bench
   and other runs beside it): every row met: spo 1.869 ps (1.03 in the run of b8ec284), spur
   -61.07 dBc (-65.7), lock residual 0.0238 ps (0.0032), model agreement 0.506 % (0.6), power
   4.1292 mW (4.14), 8 edges a cycle; the settling run settles to -0.152 ps (-0.97) in 55 cycles
   with a drift of -0.0058 ps over its last 10, beta 0.1477 in the step run. ss_hot and ff_cold
   were not run here.
7. **The block's null misses its share of the offset at ff_cold** (`signoff sim
   signoff/pfdcp.toml pfdcp --corner C`, commit 8689194, schematic, one ngspice process each):
   +0.956 ps at tt (slope 89.4 uA, 222 s), -3.984 ps at ss_hot (75.1 uA, 351 s), **+16.898 ps at
   ff_cold** (105.2 uA, 265 s) against +-10 ps, the PFD and pump's 10 ps of the static offset's budget
   (architecture, section 3). Cause: the pump's null spread over corners, open in the pump note
   (failure 13 there: the switch widths move ss_hot and ff_cold together). The loop's spo row
   still holds at ff_cold (14.82 ps of 20 in the run of b8ec284) on the budget's 5 ps of margin.
   Listed as a miss in the pending list; the limit stays. `signoff run signoff/pfdcp.toml -j 2`
   on this tree (8 min 35 s, two ngspice processes, beside other runs) gave the same
   three figures and ended SIGNOFF OPEN: the row fails for want of the layout and, on the
   schematic, at ff_cold, both listed; drc, lvs, pex and lef not applicable with no layout.
## Power by block

The power bench (`python3 -m benches.power`: the ring as tv_mdll wires it, pump side left out,
vctl held by a source, each block's vdd pin on a 0 V-sensed source of its own, in lock at 640 MHz,
averaged over 16 whole output periods between interpolated clkout crossings) and the flow bench's
power run (OpenSTA's report_power on the routed logic with its extracted parasitics, Liberty
sky130_fd_sc_hd__tt_025C_1v80, the SDC's four clocks set to 12.5 ns, the tool's default switching
activity elsewhere). Runs: `signoff sim signoff/tervane.toml power --corner C` on commit 3e7bb6e,
ss_hot, ff_cold then tt, one after another (two ngspice processes in the band and vctl set-up,
one in the power run), and tt again on commit 1fb9fa7 (comments only changed; the same figures
to the last digit, 96 s); `signoff sim signoff/tervane.toml flow` on commit 9d6e080 (two threads).
8 cores, other runs beside (load average about 3 to 3.5).

| figure (mW) | tt | ss_hot | ff_cold |
|---|---|---|---|
| line | 2.4248 | 1.8410 | 3.4719 |
| mux | 0.2448 | 0.2326 | 0.2585 |
| divider | 0.2619 | 0.2445 | 0.2822 |
| lock window | 0.0294 | 0.0276 | 0.0316 |
| output buffer (serializer load driven) | 0.1748 | 0.1601 | 0.1907 |
| reference buffer (80 MHz) | 0.0147 | 0.0136 | 0.0161 |
| sum of the six | 3.1504 | 2.5194 | 4.2511 |
| band, vctl (the modes bench's set-up) | 11, 0.86304 V | 13, 0.87421 V | 6, 0.84987 V |
| wall time | 99 s (83 s on the first run, same figures) | 92 s | 79 s |

Schematic. Every run read 8 output edges a reference period and 640.0 MHz over its window. The
lock window's 0.0294 mW agrees with the modes bench's own reading (0.030 mW). Against the loop
bench's whole top level in lock (4.14 / 3.29 / 5.74 mW, fresh-clone CI run of b8ec284) the ring
is 76 / 77 / 74 %; the rest is the pump (0.85 mW in its larger DC state at tt), the bias, the
PFD and their loads. The line alone is 77 % of the ring. The reset gate of the top level draws
leakage only in lock (at most 16 nW, ss_hot).

The logic: 3.216 mW (internal 2.106, switching 1.110, leakage 0.000007), flow bench, 4 min 20 s;
its slack, violations and areas read as before (setup 0.1386 ns slow, hold 0.0921 ns fast, 0
violations, 2,218 instances), so the added run left the flow's results alone. An estimate, and
high: the tool's default activity toggles every net it cannot trace at a fixed rate, and the lock
window's flags (early, late) count as clocks toggling every 12.5 ns where in lock they do not
toggle at all. It is not in the specification's power row, which bounds the analog blocks.

Met on the way:

1. **The figures cannot go through values.csv.** Cause: signoff writes a row's figure there and
   nothing else; the power by block has no limit in the specification, so it is no row. Fix: the
   datasheet's generator reads the power and flow benches' printed figures from their logs beside
   values.csv in the same run (`spec/power/CORNER/command.log`, `spec/flow/*/command.log`), and
   says "not measured in this run" where a bench did not run.
2. **The flow's own report_power is not the figure.** The stock flow's final report prints power
   at the slow and fast views (3.06 / 4.55 mW) with the SDC's clocks at 100 MHz, the timing
   constraints' fastest reference. Fix: a power run of the bench's own at the typical view with
   the clocks at 80 MHz, after the two timing runs.
3. **The known-answer test read 0.3-0.8 % off.** Cause: a rectangular test current, sampled, is
   integrated by trapezoids that smear each step over a sample. Fix: a sinusoidal supply current,
   whose mean over whole periods is exact (the test holds it to 1e-4, and a window half a period
   longer reads 0.7 % off).
4. **The ring's phase error in the power run reads 12.0 ps (tt) and 14.5 ps (ff_cold), not the
   set-up's 2 ps.** Cause: the set-up puts the free ring's first 8th edge after a restart on the
   reference; with injection on every period the ring's own edge settles a little elsewhere at
   the same vctl. Left: the power does not depend on it (under 1 % of a period), and the bench
   prints it (`lock_error_max_ps`).
## The ring's supply

The stretch row supply_jitter (at most 50 ps peak to peak for 20 mV of 1 MHz ripple, tt) was
missed at 226.2 ps with the ring on vdd (the supply bench; the line as it stood is the first
attempt). Two more were built and measured on transistors (schematic). Every period sensitivity
below comes from `benches/dev/ring_supply.py` (the line bench's ring, tv_mux into tv_line, at a
fixed band and vctl; its supply stepped +-20 mV for 30 ns each, or a 1 MHz sine of 20 mV for 1 us
with the periods fitted to it, `--sine`), on commits 53f7f88 to 859a17d, one ngspice thread a
run, two at a time, about 30 s a step run and 6-7 min a sine run on 8 cores shared with three
other benches' runs (load 4-6).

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
3. **Third attempt: a PMOS-pass regulator (spice/tv_ldo.spice; in tv_mdll at commit 859a17d, out again).** vr
   held at 0.96 of vdd's mean: reference vdd / 2.08 through a divider filtered at 40 kHz, a
   one-stage OTA (48 uA tail) on vr / 2, 200 um of PMOS pass device in triode at the 68-76 mV it
   drops, 15 pF on vr, a 0.5 mA bleeder. vr / vdd at 1 MHz (AC, 1.15 kohm load): 0.13 tt, 0.19
   ss_hot, 0.10 ff_cold. Period sensitivity, 1 MHz sine, before the bleeder (commit 63d93a6):
   tt band 12 0.87 V **-0.171 ps/mV** (687 MHz; 9.2x less than the bare ring), ss_hot band 14
   0.896 V -0.207 (705 MHz; 7.5x less than -1.560), ff_cold band 7 0.98 V -0.160 (638 MHz; 9.0x
   less than -1.437). The bleeder raised vr / vdd at 1 MHz by a quarter (AC: 0.106 to 0.134 at
   tt); the sine runs were not repeated on it: the supply bench measures the final circuit.
   Range, the ring at rest for its first half: ss_hot band 15 1.3 V 863.3 MHz (meets 800, misses
   the 880 margin row that the bare ring met at 915.2), ff_cold band 0 0.4 V 324.1 MHz; tt band 15
   1.3 V 1118.7 MHz (final circuit; 1202.9 bare in the line bench). Own current 0.45 mA at tt
   (0.37 ss_hot, 0.55 ff_cold), nearly all the bleeder's; about 0.8 mW more in the power row.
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
6. **The first supply-bench start failed at once: "the model package can't be imported: No
   module named 'scipy'".** Cause: `signoff sim` ran the bench with the system's python3. Fix:
   the project's environment first on PATH (`PATH=build/venv/bin:$PATH signoff sim ...`).
7. **The supply bench on the regulated ring did not lock** (`signoff sim signoff/tervane.toml
   supply --corner tt` on commit 859a17d, 20:53-21:23 UTC, 29 min 31 s of wall time, 1770 s in
   the bench: operating point 99 s, preset 252 s, the two 101-cycle runs side by side; two
   ngspice processes on 8 cores shared with other benches, load 2.5-4.5). The preset met its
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


## The fresh-clone CI run of 3291e69

The whole `.ci/run` on a fresh clone of commit 3291e69 with an empty HOME, the drawn PFD and pump
extracted in the loop (80 min 40 s on 8 cores, nothing else running but editing and a few short checks (a 3-second Magic layout build, pytest, the duplicates check); `signoff/pfdcp.toml`
SIGNOFF OPEN, its fault caught; `signoff/tervane.toml` SIGNOFF FAIL, its three faults caught):

1. **The model bench stopped at ff_cold: the logic around the model did not lock from power-up
   at 80, 50 or 100 MHz within 4000 reference cycles (final state SEARCH, cal_fail 0).** Cause, likely
   and not confirmed (the cold-start log keeps only the final state): the parameters measured with
   the extracted block put its null at +58.25 ps, past the lock window's early tolerance at ff_cold
   (49 ps). Because the bench exits non-zero, signoff takes none of its ff_cold figures, so the
   loop-gain rows had no value there either, though printed (beta 0.0986-0.5252). These five rows
   were not in the pending list, hence the FAIL; they stand there now (`lock_time*`,
   `loop_gain*`), with the null's three attempts. Not re-run as a whole.
2. **The loop bench stopped at ff_cold** after its lock run (spo 55.67 ps, spur -28.87 dBc): the
   step run's error did not fall towards the settled +51.74 ps, which the bench's guard (design
   review S6) refuses. Listed before the run.
3. **The power bench is not run by signoff**: no row reads its figures, so signoff leaves it out
   ("not run, as no row uses them"); its figures in the README and datasheet come from its own
   runs.


## CI time: where it went and the cuts (design review U7)

The fresh-clone `.ci/run` of 468cbc4 took 75 min 16 s on 8 cores (the landing's own run 93 min),
about 450 CPU-minutes: under CI's load of about 16 on 8 cores the loop bench took 34-38 min a
corner, the model bench 20-21, the supply bench 37 (started 25 min into the rows, so it set their
end), modes 13, div8 7-8, the faults 7.7 min after the rows and the drawn block's configuration
about 5 min before them (design review U7). To see the parts, every ngspice run now leaves its
wall and CPU time beside its log (`NAME.log.time`, benches/spice.py) and every command bench its
own (`bench.time`, benches/__init__.py); `scripts/time_table.py` reads them from a sign-off run's
folders (`make time-table`, `doc/ci-time.md`). Each bench alone at tt before the cuts (`signoff
sim ... --corner tt` on commit 468cbc4's code, 8 cores, four to six benches side by side, load 5
to 8), CPU seconds: loop 2225 (block measurements 969: ring table of 16 bands 609, the lock
window's tolerances 158, the window at three frequencies 123, PFD and pump 58; preset tries 351,
4 runs; settling run 293; the two transistor runs 612), model about 1130 (ngspice 1101, of it
noise 119), supply 4291 of ngspice (operating point 163, preset 243, the ripple and quiet runs of
101 cycles 3885: about 40 min of wall time alone), modes 795, div8 557, pfdcp 385, flow 385, line
252, window 106, logic 64.

The cuts, each with what it moved at tt (one bench at one corner, before and after):

1. **KLU for transient decks** (benches/spice.py adds `.options klu` to every deck with a
   transient and no noise analysis). Checked against the default solver on one deck a bench: the
   ring deck (band 11, 47 ns) gave the same edges to 0.000001 ps in 18 % less time; the whole loop
   (three cycles) the same edges to 0.0001 ps, 5-14 % less; the divider's deck the same figures,
   20 % less; the modes bench's stuck-low deck 13 % less. Every figure of the line, window, modes,
   div8 and pfdcp benches came out the same at tt; the model bench's jitter estimate moved from
   0.9499 to 0.9496 ps (its kick transients).
2. **The lock window's replays keep the default solver.** With KLU the model bench's late
   tolerances moved from 0.0435 / 0.0697 / 0.0865 T to 0.0416 / 0.0658 / 0.0814 T (400 / 640 /
   800 MHz, tt), past their 0.0006 T brackets. Cause: the replay sets the reference where the
   cell's flops sample at their metastable point, and the two solvers' rounding resolves them
   differently (a late flag rose up to 44 ps apart, same deck, 640 MHz). Fix: those decks run
   with the default solver (`spice.run(..., klu=False)`); the tolerances are again 0.0435 /
   0.0697 / 0.0865 T.
3. **The loop bench measures what the loop takes** (blocks.measure_loop_blocks; a parameters file
   of scope "track", model/README.md): the ladder's taps, the ring's rows of the bands the search
   visits (8, 10, 11 and 12 at tt, in place of all 16), the window at 640 MHz alone, the PFD and
   pump, pump currents, leakage and capacitor; no lock window, window at 400 and 800 MHz, ladder
   settling or bias start-up, which only the model bench's cold starts and figures use. Its block
   measurements went from 969 to 221 CPU seconds. A band row measured alone gets its segment
   lengths and time step from the nearest slower row measured, not from the band two below, so
   the ring reads a little differently: the lock voltage 0.8749 -> 0.8739 V, the line gain 0.8891
   -> 0.8808 ns/V, beta from the blocks 0.1696 -> 0.1680. The loop's figures: spo, spur, power,
   the lock run's errors and edge counts unchanged (its preset landed on the same 0.86301 V); the
   step run's first error 49.289 -> 49.427 ps, its beta 0.1240 -> 0.1243, model_error_pct 3.254
   -> 3.357; the settling run's settled error 7.569 -> 7.598 ps, residual 0.0268 -> 0.0232 ps,
   drift -0.0183 -> +0.0074 ps. The loop bench no longer prints the model's loop gain over
   400-800 MHz (bandwidth_mhz, beta_min, beta_max): those are the model bench's rows.
4. **The supply bench's span in two halves side by side, and no run without ripple.** One ripple
   period (80 reference cycles) after a 20-cycle lead-in took 101 cycles of the whole loop one
   after another, about 37 min alone; the run without ripple as long again beside it. Now two
   runs of 1 + 20 + 40 cycles each, the second's sine started at 180 degrees, so that its time
   stands half a ripple period (40 reference periods) on from the first's; the span's edges are
   joined (supply.joined_edges, tests/test_supply.py) and measured as before. At tt (`signoff
   sim ... supply --corner tt`, the same preset, 0.86428 V): tie_pp_ps 220.458 -> 220.526,
   tie_rms_ps 47.108 -> 47.112, err_pp_ps 217.684 -> 217.742, vctl_pp_mv 57.899 -> 58.074,
   grid_offset_ppm 0.10 both; vctl at the second half's start stood 0.407 mV from the first's at
   its end (`seam_vctl_mv`, the lead-in's residue). The bench took 1294 s and 2256 CPU seconds
   alone, against about 40 min and 4291 CPU seconds of ngspice. The run without ripple (its
   figure 14.75 ps, no row) is left out: the loop in lock without ripple is the loop bench's
   lock run.
5. **The divider's deck at 100 steps a clock** (its largest step had been ngspice's default, the
   2 ps tstep): 557 -> 86 CPU seconds, every figure the same (q3's high time 4.02532 -> 4.02536
   clocks on one deck; the check's tolerance is 0.05).
6. **The preset's tries are counted** (`preset_runs`: 4 at tt, three for the 50 ps step and one
   for the lock run, which starts from the step's points) and the first try is the model's own
   vctl for the target error (its ring row and the injection path). The first try misses by
   about 75 ps at tt, the restart cycle's own offset, which neither the model nor the table
   holds; the line-gain step after it misses by about 7 ps, and the secant lands within 2 ps.
   Not fewer than before.
7. **Processes sized to the machine.** signoff starts the bench runs in the order of the rows,
   the locked rows first, so the supply bench (the last locked row) could start only when 8 of
   the runs before it had ended. Now `make signoff` runs both configurations side by side, signoff
   with -j 64 (every bench run at once), and the ngspice runs of all benches share one slot a core
   (build/slots; benches/spice.py): a run waits for a free slot, and a waiting run of the supply
   bench goes before the loop bench's, the loop's before the model bench's, those before every
   other bench's (PRIORITY), each priority in its order of arrival (tests/test_spice.py). The
   flow's OpenROAD (two threads) takes one slot; the logic bench's four Icarus processes
   (about 40 s), the model bench's cold starts (Icarus around the model, about 17 CPU seconds)
   and signoff's own deck benches (pump and bias: the pump's 33 runs start together for a few
   seconds) take none. The bench time-outs rose to 100 minutes (the logic bench's 30 stays): a
   bench's wall time now holds its wait for slots, which grows as the machine's cores fall.
8. **Fifty waiting runs took over a core.** Symptom: in the first fresh-clone run with the slots
   (commit b8e70d8, stopped 6 minutes in), each waiting bench process had used about
   10 CPU seconds in 5 minutes. Cause: every waiter tested every waiter's lock ten times a second
   (about 40 files each time). Fix: a waiter tests only the waiters ahead of it, up to the first
   live one, four times a second: 40 waiters on one held slot now cost 0.044 CPU seconds a
   second together (tests/test_spice.py's cases, and a 5-second run of 40 threads).
9. **The first whole run with the cuts (fresh clone of 67b3aa1): 36 min 26 s and 251 min 25 s of
   CPU, and the loop bench stopped at ss_hot** ("no preset within 2.0 ps of a 50.0 ps first
   injected error after 6 runs"). Cause: the step preset's tries read -58.10 ps at 0.88762 V,
   0.01 at 0.87269 and 162.10 at 0.85984: e1 bends with vctl (3.9 ps a mV on one side, 12.6 on
   the other), and the secant through the two tries nearest the target came back to 0.85984 V
   each time, a try past the target. Fix: once tries lie on both sides of the target, the step
   stays inside the tightest bracket, off its ends by 5 % of its width, else the bracket's own
   interpolation (loop._secant; tests/test_blocks.py, the ss_hot tries among its cases); at most
   8 tries a preset. At ss_hot (`signoff sim ... loop --corner ss_hot` on the fix): the step
   preset in 6 tries, the lock preset in 3; spo 5.743 ps, spur -47.51 dBc, model_error_pct
   42.961 %, residual 0.0159 ps, 8 edges a cycle (the run of 3291e69: 5.71 ps, -47.56 dBc,
   46.97 %, 0.0032 ps). The bench took 1484 CPU seconds.
10. **More cuts after that run**, each checked at one corner:
   - the drawn block's null bench runs three reference periods, not four: the second and third
     periods' charges agreed within 0.009 fC at the three corners (skew -60 ps; the bench's
     settle check asks 0.05 fC), and the null at tt moved from +15.09 to +15.159 ps, its gain
     from 93.712 to 93.654 uA (0.05 fC is about 0.5 ps of phase at that gain); 385 -> 279 CPU
     seconds at tt;
   - a preset run ends 0.6 T_out after its last reference edge (the feedback edge that pairs
     with it lies within T_out / 2), not 0.3 T_ref: 9 % shorter, the same e[1];
   - the line bench's first run of a point is as long as the band two below at the same vctl
     says it needs (at most the 25 ns of before, the same 8 ps step): the rows' figures the same
     at tt, one line of the band table moved (band 12's top 855.5 -> 855.4 MHz); ngspice's
     start-up sets most of a short run's cost, so it saved little (198 against 203 CPU seconds
     of ngspice at tt);
   - the model bench's window runs at 400, 640 and 800 MHz are the lock window's records (the
     same deck, one cycle longer): three runs of about 25 CPU seconds fewer a corner, the
     tolerances the same at tt (0.0332 / 0.0598 / 0.0738 T early, 0.0435 / 0.0697 / 0.0865 T
     late).
11. **The first preset try through the restart's offset.** The step preset's first try, the
   model's free-ring vctl for 50 ps, read -23.92 ps at tt and -58.10 ps at ss_hot: the restart
   cycle stands 80-145 ps off the free ring (the force flop's release), which neither the model
   nor the table holds. The loop bench's own window run at 640 MHz restarts the same way, so its
   restart cycle gives that offset (blocks.restart_error: -81.24 ps at tt, -143.13 ps at ss_hot
   against the model's free ring at the window's vctl); the first try aims e0 through it and
   through the model's restart-cycle correction (loop.first_guess; tests/test_blocks.py). At tt
   the step's tries read 59.71 and 51.99 ps (2 tries, 3 before), at ss_hot 57.73, 44.23 and
   49.90 ps (3 tries, 6 before); all presets together 4 runs at tt and 6 at ss_hot (4 and 9).
   The lock preset lands on another vctl within its 1 ps, so the lock run's figures moved within
   that: spo 13.760 -> 13.580 ps and spur -41.34 -> -41.47 dBc at tt, 5.743 -> 5.452 ps and
   -47.51 -> -47.93 dBc at ss_hot (`signoff sim ... loop`, one corner each, on commit 91e32c5's code).
   The loop and modes decks now keep only the vectors they read (`.save`): every figure of the
   modes bench the same at tt.

## The fresh-clone CI run of 91e32c5

The whole `.ci/run` on a fresh clone of commit 91e32c5 with an empty HOME (8 cores, 23 December
2026, 07:18-07:52 UTC, nothing else running): 33 min 34 s of wall time, 231 min 12 s of CPU (user
plus system of every process it waited for, printed by `.ci/run` at its end); `signoff/pfdcp.toml`
and `signoff/tervane.toml` side by side, both SIGNOFF OPEN, every planted fault caught (the
layout's, and the pump's, the loop capacitor's and the logic's). Where the time went, bench by
bench and part by part: doc/ci-time.md, generated from the run's logs. The rows of the loop
configuration took 27.4 min with the machine's 8 slots full throughout, the faults 5.3 min after
them (the model bench at tt again, 319 s, for the loop capacitor's fault), the environment,
tests, model package and layout about 2 min before.

Each bench at each corner, wall time (s, under the run's load), before the cuts (the fresh-clone
run of 468cbc4, from the design review's U7: minutes) and in this run, with CPU seconds:

| bench | before (468cbc4, load about 16 on 8 cores) | this run: wall / CPU, tt | ss_hot | ff_cold |
|---|---|---|---|---|
| loop | 34-38 min a corner | 967 / 1076 | 1010 / 1147 | 1008 / 1229 |
| model | 20-21 min | 1274 / 735 | 1257 / 711 | 1249 / 752 |
| supply | 37 min (started 25 min in) | 1535 / 2346 | - | - |
| modes | 13 min | 1642 / 442 | 1627 / 431 | 1612 / 476 |
| div8 | 7-8 min | 1282 / 82 | 1313 / 83 | 1295 / 90 |
| line | 3-4 min | 1619 / 212 | 1629 / 260 | 1454 / 163 |
| window | 2 min | 1440 / 95 | 1553 / 114 | 1406 / 92 |
| flow | 8 min | 578 / 364 | - | - |
| logic | about 1 min | 191 / 77 | - | - |
| pfdcp (its own configuration) | about 5 min with DRC, LVS and extraction, before the rows | 301 / 265 | 362 / 324 | 306 / 274 |
| faults | 7.7 min after the rows | 5.3 min after the rows (model tt 319 / 702, logic 46 / 89) | | |

A bench's wall time now holds its wait for the machine's slots: every bench starts at once and
the lower-priority benches (line, window, div8, modes) run their ngspice in the slots the
supply, loop, model and null benches leave, so their wall times read near the run's length while
their CPU is a few minutes.

Figures of the run that are no row (tt / ss_hot / ff_cold; the PFD and pump extracted, the rest
schematic): the settling run settles at +7.60 / -21.32 / +51.81 ps (the PFD and pump's null with
the loop's own edges) in 50 / 68 / 49 reference cycles, drift +0.0074 / -0.0187 / +0.0111 ps over
its last 10, measured beta 0.193 / 0.183 / 0.303; the step run's measured beta 0.125 / 0.190 /
0.337 from a first error of 51.99 / 49.90 / 49.54 ps; preset runs 4 / 6 / 3; the lock run holds
within 4.17 / 3.79 / 2.49 ps peak to peak; duty in lock at the serializer 47.7-48.1 / 47.4-48.6
/ 47.0-48.9 %. Model bench: Icp 100.6 / 81.7 / 122.2 uA; the PFD and pump deliver 96.3 / 77.2 /
103.5 uA a unit of phase error and null at +16.84 / -6.78 / +58.27 ps (three pulsed runs, the
model bench's deck); leakage on vctl -0.10 / -303.6 / +0.42 pA; C 4.05 / 4.57 / 3.56 pF; the search
picks band 11 / 13 / 6 for 640 MHz, the free ring at 640 MHz at 0.875 / 0.896 / 0.980 V; search
residual at most 0.38 / 0.50 / 0.38 % over 400-800 MHz; beta at 640 MHz 0.170 / 0.116 / 0.175.
Jitter by source at tt (estimate, seed 1): reference buffer 0.78, ring thermal 0.35, output
buffer 0.26, pump and bias 0.23, ring flicker 0.20 ps rms; 0.95 ps together. Modes bench: the
narrowest half-period 45.27 / 46.87 / 48.32 %, duty in lock 47.9-48.1 / 47.4-48.0 / 48.5-48.8 %,
vctl moved at most -5.84 / -2.09 / +2.00 mV while the ladder was on in holdover, the lock
window's tolerances at 640 MHz 0.056 / 0.090 / 0.031 T early and 0.075 / 0.079 / 0.049 T late.
The supply bench: 220.53 ps peak to peak (tie_rms 47.1 ps; seam 0.4 mV of vctl between its two
halves). The drawn block: no DRC error, LVS match, area 54,910 um2; its null +15.16 / -15.34 /
+52.02 ps, gain 93.7 / 84.1 / 113.4 uA.

Outside CI, unchanged since (each by its make target, its report in `doc/`): the crossings
(`make crossings` on commit dd3da87: every row met, thinnest the pump's mismatch 2.09 % at
ss_rclow and the bias start-up 0.9991 us at ss_cold); the pump's mismatch over 300 seeds at tt
(`make sweep-pump`, commit a9c6dc1: worst 1.98 %); the model's lock time from 50 to 100 MHz in
5 MHz steps at the three corners (`make sweep-lock`, commit 91a5ce4: all 33 lock, longest
20.85 us, on the schematic's parameters). Power by block (the power bench, schematic, which no
row reads so signoff does not run it: `signoff sim ... power` on commit 3e7bb6e): line 2.42 /
1.84 / 3.47 mW, mux 0.245 / 0.233 / 0.259, divider 0.262 / 0.244 / 0.282, lock window 0.029 /
0.028 / 0.032, output buffer 0.175 / 0.160 / 0.191, reference buffer 0.015 / 0.014 / 0.016; the
logic 3.22 mW at tt, an estimate (flow bench: OpenSTA's default switching activity).

The main command on a fresh clone (design review U9): `make loop` on a fresh clone of commit
893b2e5 with an empty HOME (8 cores, nothing else running) made its environment, drew the PFD and
pump, and ran the loop bench at tt through to its figures in 10 min 27 s (spo 13.580 ps, spur
-41.47 dBc, residual 0.0232 ps, 4 preset runs: those of the CI run of 91e32c5 at tt). Commits
after 91e32c5 changed the documents, the datasheet generator (its README table), two plots'
titles and the parameters file's `source` words (read from signoff's netlist: "schematic, the
extracted layout of tv_pfdcp"); they have had the Python tests and this `make loop`, not a whole
`.ci/run`.

Read again before the last run (the diff from 468cbc4 of benches/spice.py, benches/supply.py,
benches/loop.py, scripts/gen_datasheet.py, doc/datasheet.in.md; the other files not re-read):
- **A point run again in its folder overwrote its own run time.** The line bench reruns a slow
  point longer in the same folder (ring.log), and spice.timed wrote NAME.log.time anew, so the
  time table counted one run of two (the line bench's CPU in the run of 91e32c5 stood about 50 s
  a corner over its parts'). Fix: each run adds a line 'wall_s X cpu_s Y', the table sums them
  (tests/test_time_table.py, tests/test_spice.py). doc/ci-time.md of 91e32c5 was made before it.
- **The supply bench's join had a check in vctl only.** It now also prints `seam_edge_ps`: the
  edge at the join as the first half reads it less as the second does (supply.seam_errors,
  tests/test_supply.py), the lead-in's residue in time. No whole run has printed it yet.
- **The preset's shorter tail claimed "the same e[1]" untested.** Checked: the tt step preset's
  second try (0.85595 V) run to 30.75 ns and to 27.94 ns gave e[0] 57.45440 and e[1] 51.99175 ps
  both.
- **The datasheet's "Thinnest margins" described an older run** (the static offset at ff_cold);
  it now names the run and its thinnest margins and misses.
- The datasheet generator's two tables shared their row loop in two copies; now one helper.

## The fresh-clone CI run of 33ab27d

The whole `.ci/run` on a fresh clone of commit 33ab27d (the fixes of the reading above) with an
empty HOME (8 cores, 23 December 2026, 08:29-09:00 UTC, nothing else running): 30 min 26 s and
209 min 42 s of CPU; both configurations SIGNOFF OPEN, every planted fault caught. Every row's
figure at every corner is the run of 91e32c5's (values.csv of both configurations the same), so
the figures of the section above stand. The rows took 24.8 min and the faults 5 min (the model
bench at tt, 290 s); doc/ci-time.md is this run's, its parts counting every run again made in
the same folder. Wall / CPU seconds at tt / ss_hot / ff_cold: loop 829/927, 906/1031,
902/1042; model 1135/709, 1114/659, 1135/697; supply 1308/2052 (tt); modes 1475/439,
1486/412, 1480/473; line 1471/204, 1479/254, 1316/165; div8 1167/81, 1154/77, 1182/81; window
1307/96, 1402/112, 1269/92; flow 479/346; logic 161/64; the null 295/249, 334/297, 269/253. The
supply bench's join read `seam_edge_ps` -0.126 ps and `seam_vctl_mv` 0.407 mV. On a 2-core
machine this run's 209.7 CPU-minutes would take about 105 minutes at best, under CI's 120 but
without much room, and the lowest-priority benches' 100-minute time-outs would be near; no
2-core run was made.

## The fresh-clone CI run of ab31bf9

`.ci/run` on a fresh clone of commit ab31bf9 with an empty HOME, 8 cores, a loop bench at
ff_cold running beside it for its first 15 minutes: green, 46 min 34 s of wall time and 314 min
29 s of CPU (every child, user + system); `signoff run` SIGNOFF PASS for both configurations,
faults 1 of 1 (layout) and 3 of 3 caught; the pfdcp configuration's null +0.27 / -7.58 / +8.18 ps.
Wall / CPU seconds at tt (doc/ci-time.md, from this run's logs; wall includes the wait for the
shared slots): loop 1505 / 1595, model 1915 / 1230, supply 1733 / 2393, modes 2261 / 552, pfdcp
550 / 337. The run is over its aims (30 minutes, 250 CPU-minutes): the loop bench now runs
through at ff_cold, the settling run is on the default solver, the model's charge table is 9 runs
of 5 periods (about 440 s of CPU a corner, in the model and loop benches both), and the block
carries its follower. Listed (`ci_time`); not yet cut.

## CI time after the redraw: the charge meter, the pump's sweeps, one supply run

The run of ab31bf9 took 314 CPU-minutes; a 2-core machine would need over 150 minutes for it,
past CI's 120. Each bench by itself (`signoff sim ... --corner C`) on this machine, 8 cores,
with one to three other benches beside it, before and after each cut:

1. **The PFD and pump's charge, integrated by the simulator.** The charge-table runs (9 a corner,
   in the model and loop benches both, and in the fault's model run) and the null bench took the
   charge as ngspice's `meas ... integ i(V)` over the saved points, so their time step was held at
   2 ps to sample the pump's pulses: a run of the table took 50-63 s of CPU. Now a
   current-controlled source copies the current into vctl onto 10 fF (`charge_meter` in
   benches/pfdcp.py) and the charge is that node's voltage read at the periods' quiet bounds:
   the simulator's own error control integrates it. Against the 2 ps runs (tt, extracted, one
   deck of the table, +20 ps; ngspice run by hand on copies of the deck, 8 cores, five or six
   runs at once beside the model bench): 5 ps steps read the old way moved the charge by -0.003 fC, 10 ps
   steps by +0.068 fC (3.6 %); read by the meter, 10 ps moved it by -0.007 fC and the loop runs'
   7.8 ps by -0.002 / -0.003 / +0.002 fC at -80 / 0 / +80 ps (0.03 ps of phase), in 16 s of CPU
   in place of 50. The table now runs at the loop runs' step (T_out / 200), the null bench too:
   its null +0.331 / -7.545 / +8.239 ps at tt / ss_hot / ff_cold against +0.27 / -7.58 / +8.18
   before, in 117-129 s of CPU a corner in place of 316-337. The meter has its known-answer test
   (20 fC and -5 fC of known current pulses, to 1 %, with ngspice).
2. **The pump bench's both-on and both-off sweeps at 50 mV.** In the pump deck as signoff runs
   it (its .spiceinit, with the kit's `ngbehavior=hsa`) each point of the DC sweeps takes gmin
   stepping, about 700 Newton iterations (`rusage`, the tt deck: 63,231 iterations for 91
   points; the same deck without signoff's .spiceinit about as many, one mismatch sample far
   fewer), so a sweep costs 13 s and a deck about 62 s; the row's 30 mismatch samples and the corner,
   31 decks at tt, took 33 min of CPU (`signoff sim ... pump --corner tt`). The two sweeps for bu
   and bd (both on, both off) now step 50 mV (0.85 V on the grid; their largest steps fell on
   grid points, so bu_step_mv and bd_step_mv read the same): 20 min 16 s of CPU for the 31
   decks. The mismatch sweeps then went from 10 to 20 mV steps: the same figures to the last
   digit (tt 0.2592361 %, the worst of the 30 samples 1.265755 %, the smallest 0.13499 %, Icp
   101.82 uA), 16 min 16 s of CPU for the 31 decks (beside the modes bench). Tried and not
   kept: itl2 of 10 to 1000, gminsteps, srcsteps, rshunt, abstol, vntol: none brought the
   iterations down (itl2 1000 took 266 s a deck). The cause in the circuit was not found (not
   the vdis follower: replaced by an ideal follower in a copy, the iterations stayed).
3. **Tried and not kept: the supply bench in one run** of 101 reference cycles (the restart
   cycle, 20 of lead-in, the 80 of the span) in place of two of 61 side by side, 21 cycles less
   of the whole transistor loop: tie_pp 218.18 ps (218.23 from the halves, the CI run of
   ab31bf9), but 2496 s of CPU (2393 for the halves in that run): the long run took 22 s of CPU
   a reference cycle against 17 in the halves (this machine, three to five benches beside it).
   Back at two halves, which end sooner where cores are spare.
4. **Tried and not kept: one ring period a point in the period table** (RING_COUNT 1 for 2): the
   model bench at tt saved 48 s of 949, but the periods moved more than the 0.1 ps alternation
   said: the search's frequencies by up to 0.3 %, the bandwidth 2.061 -> 2.014 MHz, beta_min
   0.0531 -> 0.0557. Back at two.

Bench CPU after 1 and 2 (`signoff sim`, beside two to three other benches): the model bench at
tt 949 s (1230 in the CI run of ab31bf9), the loop bench at ff_cold 1465 s (1697), its figures
as before (spo 16.287 ps, spur -39.50 dBc, agreement 16.34 %). A trap met on the way: the command benches'
ngspice runs read the .spiceinit that benches/spice.py writes in each run folder (`num_threads=1`,
`ng_nomodcheck`, `numdgt=10`), which takes the place of signoff's (with `ngbehavior=hsa`); signoff's
own decks (pump, bias) read signoff's. The charge-table deck gave the same charges to the last
digit under either; a deck with the kit's mismatch did not (sample 20 of the pump: 0.10 % against
0.51 %), and only the signoff decks run mismatch. A first reading of the pump decks' cost
blamed ngspice's default thread count and put `set num_threads=1` in the deck; signoff's
.spiceinit already sets it, and a deck run by hand without that file misled the timing: taken
back out before it was committed; the cost is the DC points' iterations (item 2).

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
   (design notes, "The null over corners"): the drawn null at ff_cold from +52.02 to +8.18 ps,
   the spur at ff_cold from missed binding rows to -39.50 dBc. Kept; 0.5 dB short.
2. **The reset path's gates about twice as strong** (the same section): the both-on width
   down to 279-392 ps, but the null at ff_cold to +13.60 ps. Withdrawn.
3. **XID1P 3.2 um for 3.25** (the whole null down about 1.4 ps; a copy of the tree, `signoff sim`
   at each corner on this machine, 8 cores, beside three other benches): null -1.385 / -9.679 /
   +6.709 ps (pfdcp bench, extracted); the loop at ff_cold spo 14.78 ps, spur -40.34 dBc (met),
   agreement 16.39 %; at ss_hot spo 8.93 ps, spur -45.25 dBc, agreement 18.66 %. Not kept: the
   null at ss_hot stands 0.32 ps inside its row's bound (10 ps), where 3.25 um leaves 2.4 ps; the
   binding rows' smallest margin would fall from 18 % (spo at ff_cold, 3.7 of 20 ps) to 3 % (the
   null at ss_hot), for a row that gates nothing.

Out of reach with this block: meeting it needs the null's corner spread narrowed by about 2 ps
more (the switch drivers' timing over process and temperature), or the mux's offset at ff_cold
(+7.5 ps against +5 at tt) cut. Listed with its best figure (`spur_stretch_ff_cold`).

## The fresh-clone CI run of fc26bcd

`.ci/run` on a fresh clone of commit fc26bcd with an empty HOME, 8 cores, nothing else running:
green, 39 min 41 s of wall time and 272 min 45 s of CPU (every child, user + system); `signoff
run` SIGNOFF PASS for both configurations, faults 1 of 1 (layout) and 3 of 3 caught; the null
+0.331 / -7.545 / +8.239 ps at tt / ss_hot / ff_cold (charge meter, 7.8 ps steps). The loop
rows: spo 8.444 / 11.143 / 16.287 ps (8.478 / 11.143 / 16.287 in the run of ab31bf9), spur
-45.67 / -43.21 / -39.50 dBc (-45.63 / -43.21 / -39.50), agreement 11.83 / 19.13 / 16.34 %
(11.82 / 19.06 / 16.37); the ring's power now printed at every
corner (3.15 / 2.52 / 4.25 mW against the architecture's 4.95). Wall / CPU seconds at tt
(doc/ci-time.md; wall includes the wait for the shared slots): loop 1207 / 1444, model 1475 /
939, supply 1660 / 2617, modes 1905 / 527, pfdcp 222 / 124, line 1889 / 244, window 1690 / 104,
div8 1486 / 87, power 1809 / 95, flow 519 / 401, logic 187 / 75, pump 175 (a deck bench: wall
only). Against ab31bf9: 42 CPU-minutes less. The loop, model and fault-copy benches 21.7 less
(the charge table), the null bench 10.3 less, the pump's decks about 17 less (measured alone:
33 min of CPU for the 31 decks at tt before, 16 after); the power bench added 4.9 and the
supply bench 3.7 (the same runs, more load).
Still over 250 CPU-minutes: a 2-core machine would not land it in 120 minutes (listed,
`ci_time`).

A second fresh-clone run, of bbd2ff2 (documents only after fc26bcd; empty HOME, 8 cores,
nothing else running): green, every figure the same as fc26bcd's to the last digit (values.csv
of both configurations), both configurations SIGNOFF PASS, faults 1 of 1 and 3 of 3 caught, but
44 min 19 s and 308 min 43 s of CPU: each bench took 10-20 % more CPU than in the run of fc26bcd
(supply 3142 s against 2617, loop at ff_cold 1839 against 1694, modes at tt 632 against 527),
the same code on the same machine. The CPU figure of a whole run varies by that much here; the
`ci_time` row quotes both.

## CI time on two cores: the cuts, bench by bench

The fresh-clone runs of fc26bcd, bbd2ff2 and e5ce577 took 272-310 CPU-minutes: on a 2-core
machine that is 136-155 minutes, past CI's 120, so no work would land there. The cuts below ease
no row, corner, seed run, fault, limit or time step (trapezoidal; 50 steps a cycle for a
frequency figure, 200 for a time figure), and shorten no run below its own settling criterion.

**How they were measured.** Before: each bench at tt on commit e5ce577 (`signoff sim
signoff/tervane.toml BENCH --corner tt`, nine benches side by side, 8 cores, 00:28-01:00 UTC,
load 8-17), CPU seconds of `bench.time`: loop 1447.5, model 952.8, supply 2839.2, modes 524.9,
line 218.2, window 102.4, power 97.8, div8 92.4, the null bench 124.6; the pump deck 26.9 s.
After: the same command on the commit named, with other benches beside it. CPU seconds on this
machine move by 10-60 % with what runs beside them (the model bench on one commit took 895.8 s at
01:27 and 673.7 s at 01:42), so where a single pair would mislead, the old and new code ran side
by side, started together, or the work is counted (runs, time points, Newton iterations).

### The runner: one ngspice process for a chain of runs

Every ngspice run first reads its deck and expands the kit's device wrappers for each device
(`rusage`: "Subckt and Param expansion time"): about 2 s of a line bench ring run's 5-6 at tt,
6-8 s of a model bench ring run's 30-36, 3.7 s of a modes run (7.6 s with tv_vcinit's 313
transistors), and 21-24 s of a whole-loop run (tv_mdll with the drawn PFD and pump). The kit's
standard-cell library in the decks (only clkbuf_16 is used) costs about 1 s of that: cut down to
the one cell, four runs each of the ring, loop and modes decks showed no saving beyond the load's
noise; not changed. `spice.Pipe` (commits 06765d1, d14494c, 8dde58f, 0a2c9ca) keeps one
`ngspice -p` process for a chain of analyses of one circuit: the bench sends `alter`, `tran` and
`wrdata` and reads the answer up to an echoed mark; it holds one worker and one machine slot for
its life, and its wall and CPU time are one line of NAME.log.time (one run in the time table).
`Pipe.run_deck` runs a batch deck that differs from the pipe's circuit only in the values
of voltage sources (DC, pulse or pwl), each that differs from the circuit as the last deck left
it set by `alter`. A transient in a pipe gives the same file as the same deck run alone (the
same bytes on the ring deck at 1.3 V; tests/test_spice.py on an RC). Met on the way: (1) a
pipe's deck holds no `.tran`, so the runner's KLU lines were missing from the first try (the
line bench's frequencies within 0.003 MHz, not the same digits): a pipe's deck now gets them
unless its caller keeps the default solver; (2) a pipe first compared each deck with its first
one, so a band bit that the 640 MHz window run had set stayed set in the 800 MHz run (6 fbk edges
where 8 were needed: the model bench stopped, as it should); it now compares with the circuit as
the last deck left it (0a2c9ca, with a test). (3) Two pipe classes were written for the line
and the model benches; one was kept (the model bench's, with run_deck), which the line and
window benches call; run() and the halted run below share one deck writer and one error check
(89d1123).

`spice.run_halted` (7c5f284): the loop bench's whole-loop deck run in pipe mode with `stop when
time > T`: the bench reads the errors at the halt, then ends the run or resumes it to its end.
Halted and resumed, the waveform is the same rows, to the last digit, as the deck run through
(tests/test_spice.py, with ngspice).

### The pump bench: a cold operating point at every sweep point

Cause of the ~700 Newton iterations a DC point (design notes, "CI time after the redraw", item
2): not the pump but how ngspice-45 runs a `dc` sweep under signoff's .spiceinit. With
`ngbehavior=hsa` it solves every point as a cold operating point instead of starting from the
point before (a diode deck: 6 iterations a point with hsa, 2.9 without; in the pump deck every
point, even one where nothing changes, went through dynamic gmin stepping). This circuit's cold
point needs gmin stepping: plain Newton does not converge (3000 iterations) because of the
replica loop (op-amp, trim gate a, replica node vx): in cut-down copies of the deck, an ideal
transconductor of 1e-3 S in its place failed as the pump does, 1e-5 S or the loop open converged
in 23-28 iterations. A high-gain loop's cold start, not a circuit fault; so itl2, gminsteps,
srcsteps, rshunt, abstol and vntol never helped. A circuit that holds an event-driven (XSPICE)
instance takes ngspice's other dc path, where each point starts from the one before (the
compatibility test is in the analog-only branch). The deck now holds one digital pull-down
driving a node of its own (`Aevt evq evpd`, d_pulldown: in no block and between none), and the
four sweeps run at reltol 1e-5, back to 1e-3 for the transient (started from the point before,
a point can be accepted short of its solution at 1e-3: sample 29 at 1.3 V read 0.33798 % for
0.34101; 1e-4 still moved bu_step_mv). Commit db1efb1. The tool's part is written down, not
worked round: signoff's settings are unchanged, nothing is eased, and the figures are the cold
points' to the seventh digit.

Figures (`signoff sim ... pump --corner C --samples 0` and the 30 samples at tt, before and
after): tt and ff_cold every DC figure the same to run.log's 7 digits; ss_hot's mismatch_pct
0.8919365 / 0.8919261 and samples 12, 15, 25 in the 7th digit (two solutions of the same point,
each kept when tightened: 1.04e-5 % at most); the row's worst of 30, 1.265755 % (sample 10), and
the smallest, 0.13499 %, the same. pulse_offset_ps moved by at most 0.0116 ps (its resolution
against its step: 0.013-0.019 ps; a printed figure, no row). CPU: tt 26.9 -> 9.2 s, ss_hot 21.6
-> 8.6, ff_cold 41.9 -> 12.3; the 31 decks at tt 945.6 -> 289.7 s. The planted fault
pump_opamp_inputs_swapped is still caught at every corner (22.4 / 44.1 / 26.5 % against 3; at tt
40.1 % before: the faulty loop is bistable and the warm sweep stays on the other branch).
Tried and not kept: `noopiter` (3 %), cheaper cold starts (gminsteps, gminfactor, itl2: at most
18 %), `.nodeset` (25-33 of 40 cold points still stepped), other event-driven instances (the same),
warm sweeps at reltol 1e-3 or 1e-4 (figures moved), the transient at 10-62.5 ps steps (the charge
moved 0.5-1 %). Found: pulse_offset_ps has not settled by the fourth period (the charge drifts
about 0.6 % a period, about 0.04 ps); the deck's comment says so.

### The loop bench

1. **The try that lands is the transistor run** (7c5f284). Each preset's last two-cycle run was
   the first two cycles of its transistor run made again (tt: the step preset at 0.85481 V read
   67.04 / 54.93 ps, the step run from the same restart 67.04, then 54.93). A try is now the
   transistor run's own deck halted after two cycles, then ended or resumed as the step or lock
   run.
2. **Two probes while the settling run runs, then one try each** (7c5f284). The first probe at
   the model's vctl for the null + 50 ps (as before), the second for the null less the first's
   miss, so that the two straddle both targets; after the settling run each preset steps from
   them by the unchanged rule (loop._secant, 8 tries at most, 2 ps and 1 ps). tt: probes 58.27 ps
   (0.85420 V) and -0.84 ps (0.86388 V), the step's try 55.20 for 54.89 and the lock's 5.28 for
   4.89 both kept: two-cycle runs 5 -> 2. ss_hot: 4 -> 3 (the lock's first try -9.84 for -5.79,
   the bend of e1 there). The supply bench's preset is unchanged.
3. **The loop bench's charge table from -20 to +80 ps** (6 runs, not 9; the model bench keeps
   -80 to +80). The model's table is piecewise linear, so a charge depends only on the two points
   around it, and the loop's runs and the model's tracks of them lie within -7.6 ps (the null at
   ss_hot) and +66 ps (the step's start at ff_cold): the three lower points changed nothing the
   bench prints. The block measurements fail when the null lies outside the table and the bench
   fails when a run or a model track leaves it (loop.table_span; tests).
4. **The settling run keeps only its four vectors** (.save; a87584a): the same rows, 512 -> 402 MB.
5. **The settling run on KLU** (85d2d50): it went to the default solver (371ab65) when KLU
   stopped it at the behavioural ring's nodes on an earlier deck; on today's deck it ran through
   at tt and ss_hot, the settled error within 0.005 ps (ss_hot: 16 % less CPU than the default
   solver beside it).

Figures at tt (e5ce577 -> 85d2d50): every block figure, settle_cycles 52, settle_first_error_ps,
settle_beta, power, the window, edges 8 / 8 the same; through the solver settle_error_ps 4.891 ->
4.896, drift_last10_ps -0.0204 -> -0.0243, lock_residual_ps 0.0227 -> 0.0247 (limit 2),
settle_model_error_pct 11.163 -> 11.186; within the step preset's 2 ps (it lands on another vctl)
step_first_error_ps 54.934 -> 55.250, beta 0.1433 -> 0.1430, model_error_pct 11.830 -> 11.811;
within the lock preset's 1 ps lock_start_error_ps 5.079 -> 5.279, spo_ps 8.444 -> 8.549, spur
-45.67 -> -45.54 dBc. ss_hot (a87584a, against the CI run of fc26bcd): spo 11.143 -> 11.267 ps,
spur -43.21 -> -43.11 dBc, residual 0.0058 both, model_agreement 19.133 -> 19.417 % (limit 20:
it moves about 0.3 % with where the step preset lands inside its 2 ps, as before). CPU at tt:
1447.5 -> 1076.7 s, of which about 11 % is the lighter load (the same unchanged runs cost that
much less): about 17-19 % at equal load; parts at tt, runs / CPU s: two-cycle runs 5 / 310 -> 2 /
117, charge table 9 / 140 -> 6 / 106.

Not cut: the settling run's length. Its criterion (T7) is 5 / beta of its measured gain, or a
move under 0.2 ps over its last 10 cycles; it runs 1 + 8 / beta of the blocks' gain (52 cycles at
tt, where T7 needs 29). But lock_residual_ps, the rows lock_tt and lock_corners, is the decay's
own peak-to-peak over the last ten cycles: at 39 cycles it would read about 0.21 ps, not 0.023.
Tried and not kept: PD_CYCLES 5 -> 4 (the charge at +80 ps still moves 0.013 fC, 0.14 ps, from the
fourth period to the fifth); a quadratic step for the tries (70 tries against 77 over 27 cases
offline); the behavioural ring's pwl over +-0.05 V (no CPU difference).

### The model bench

1. **The ring table in two pipes a corner** (one a chain of bands, 0, 2, .. and 1, 3, ..; the
   band bits and the stepped vctl set by `alter`; 0acb9bd, 2e2b943), and its last segment ending
   when its periods are in (no step follows it): the same table, every period equal to e5ce577's
   to 0.00001 ps (bands 0, 5, 11 and 15 compared), 2.4 % fewer points.
2. **The charge table in two pipes, the window's three runs in one, the lock window's replays
   after the first in one pipe a frequency** (the replays on the default solver, as their
   batch runs): the same charges to 7 digits, the same replay waveforms.
3. **The window runs one reference cycle and 1.5 periods** (lockwin.REC_TAIL, the lock window's
   record length), not two cycles and 0.6: one window a frequency (91f9641). The two windows of a
   two-cycle run read within 0.0001 T of each other (640 MHz: opening 0.31192 / 0.31187 T,
   closing 0.29289 / 0.29281), the path 1.131 / 1.121 ps.
4. **The noise estimate's PFD run ends 1.5 ns after its second edge** (16 ns, not 27; the third
   edge fell at the old end): the same UP and DN widths to the last digit (8b5d09a).

Figures at tt (`signoff sim ... model --corner tt` on the merged tree, commit 3b09342, against
e5ce577): lock times 11.931 / 20.850 / 10.425 us, beta_640 0.1619, beta_min 0.0531, beta_max
0.2782, search residual 0.3779 %, vlock 0.8749 V, jitter 0.9425 ps, icp, leakage, capacitor,
ladder and bias start-up the same; bandwidth 2.0608 -> 2.0609 MHz, pd_gain 92.179 -> 92.183 uA,
pd_null -0.157 -> -0.159 ps, inject_path 1.126 -> 1.131 ps (the one-cycle window, which the
charge table takes). CPU 952.8 -> 681.9 s (and, the old and new code side by side with the
segment sizing below still in, 924.7 -> 673.7 s at tt and 802.6 -> 571.0 s at ss_hot); ngspice processes 68 -> 27.

Tried and not kept: **the segments of a chain's later bands sized from an estimate** (8fdb1cb,
reverted in a330dad): 12 % fewer ring points, but the bandwidth at tt moved 2.0608 -> 2.0162 MHz,
beta_640 0.1619 -> 0.1584. Cause: a reading depends on where the vctl step falls in the ring's
cycle, by up to 0.23 % (band 11 at tt, seven runs of its deck with the steps moved by -0.6 to +1.0 ns:
bandwidth 2.0163-2.0747 MHz from that alone; the second and third periods after a step still
settle: band 7, +1.37 %, then +0.12 %, -0.12 %). 2.0162 lies at that spread's edge; the one-period
trial of "CI time after the redraw" (2.014) just past it. So RING_COUNT's and RING_SKIP's comments
("alternate by about 0.1 ps", "within 0.01 %") understate the table's resolution, which is about
0.2 % (the bandwidth's about 1.5 %): found, not changed here. Also not kept: four charge-table
periods (the criterion, the last two within 0.05 fC, would hold by 0.034-0.037 fC), `.options
bypass=1` (21 % less CPU a ring run, periods moved by up to 1.2 ps), `.save` of the read vectors
only, more offsets a replay run (no CPU saved).

The planted fault loopcap_four_units (fails spec:bandwidth) stays on the model bench: the
bandwidth row is the model bench's alone; the loop and supply benches, which also hold
tv_loopcap, are longer, and no row of the modes or power benches reads the capacitor. It shrinks
with the bench.

### The supply bench: the ripple's onset where vctl's forced response passes the preset

The two halves ran 1 + 20 + 40 reference cycles (restart, lead-in, half the span); the lead-in's
criterion was relative, (1 - beta)^k, 0.04 at tt. What it took up was mostly the ripple's own
onset: vctl's forced response over the span is 28.4 mV in amplitude and lags the ripple, so at
the first injected edge it stood 11.3 and 11.8 mV off the preset's vctl (about 90 ps of phase a
cycle), and 0.505 mV remained at the join after 20 cycles. Now (dacc1c7) the first half's sine
starts 5 reference cycles (22.5 degrees) into its period, where the forced response passes the
preset's vctl, the second 180 degrees on: a whole number of reference cycles, so the ripple meets
the reference edges at the same phases and the settled span is the same waveform shifted by five
cycles. The halves start about 0.4 and 1.1 mV off, ten times less, and the lead-in is 8 cycles
(0.85^8 = 0.27 of 1.1 mV against 0.04 of 11.8). The criterion is now absolute, no more residue
at a half's start than the 20-cycle lead-in left, and is read every run: seam_vctl_mv (second
half), wrap_vctl_mv (new: the first half's), seam_edge_ps and grid_offset_ppm. Figures at tt
(e5ce577 -> dacc1c7): tie_pp_ps 218.231 -> 218.266 (resolution about 1 ps), tie_rms_ps 46.788 ->
46.762, err_pp_ps 215.377 -> 215.26, vctl_pp_mv 58.954 -> 58.716 (about 0.5 mV), seam_vctl_mv
0.505 -> 0.446, wrap_vctl_mv (-0.225 read off the waveforms) -> 0.162, seam_edge_ps -0.063 ->
-0.040, grid_offset_ppm 0.12 -> -0.13, 8 edges a cycle, preset -0.099 ps in 3 runs. The ripple
runs' points 205,926 -> 165,719 (-19.6 %); bench CPU 2839 -> 2684 s measured, under a heavier
load (the identical preset and operating-point decks took 34 % and 19 % more): about 2340 s at
the baseline's CPU a point, -17.5 %. At the review of the cuts the criterion was found printed but not held: the
bench now fails when seam_vctl_mv or wrap_vctl_mv lies past 0.505 mV (supply.lead_in_settled,
with tests; the run of bf4442f read 0.446 and 0.162; not yet run in a bench run of its own).
Not kept: a 6-cycle lead-in (0.62 mV at the join, over
0.505); a 5 ps preset tolerance (one run less, three lead-in cycles more).

The whole-loop deck's solver settings (on a 2.2-cycle preset deck of the baseline, Newton
iterations and edges against the deck as it is): reltol 1e-3 -13.5 % iterations but edges moved
0.27 ps; bypass=1 0.48 ps; trtol=10 0.19 ps; vntol=1e-5 -3 % (inside the run-to-run spread);
abstol 1e-10 no gain. None kept: `loop_deck`'s `.options` and `.tran` lines are unchanged. Its
largest step, T_out / 200 = 7.8125 ps, is at the rule and sets the step almost everywhere (7.46
ps a point on average).

### The modes and power benches

1. **The band search's runs at 50 steps a cycle** (a3daf16): each gives the free ring's period,
   read only to choose the band nearest 640 MHz (a frequency figure); the secant's runs and every
   case stay at 200. The same bands tried and chosen at the three corners (11 / 13 / 7).
2. **The ring-only cases in three runs, not ten** (7a7cf42, 29c6c49): the aligns at 0-80 % one
   after another, each from the previous one's first window, then the reference stuck high; the
   flags steps alone (they leave the ring off the reference's grid, and in runts at ss_hot); the
   tolerance sweep from the restart, then the align at 90 %, then stuck low. Each case is read
   over its own stretch and the run's restart, which each former run began with. Each chained
   align's own release read the same half-period as in its former run (47.862 / 47.860 / 47.867 /
   47.865 / 47.864 %).
3. **Holdover and bypass end 0.2 reference periods after their last window, the power run at T0 +
   4.19 reference periods** (its averaging window ends by T0 + 4.125): the records up to the new
   ends are the same, so are the figures.
4. **The operating point's iteration limit at 1000** (77210d7): at ff_cold nearly every run's point
   failed plain Newton and dynamic gmin stepping and ended in true gmin or source stepping
   (3500-7100 iterations, 2.5-4.7 s); with 1000 tries dynamic gmin stepping finishes (2150
   iterations, 3.3 s less on the worst deck). A limit on tries, not a tolerance; at tt a point
   converges in 51 iterations and nothing changes.

Figures: every figure the same to its last digit at the three corners but hp_stuck_high 47.693
-> 47.697, hp_stuck_low 47.693 -> 47.698, hp_align_90 47.856 -> 47.858 % at tt (and the like at
ss_hot and ff_cold, at most 0.007), and the ss_hot tolerances in ps by 0.01 (brackets 31 and 89
ps). The half-periods' resolution, measured on copies of the decks at half the step (3.9 ps): 0.21 % of T for
the lock window's narrowest (47.693 -> 47.901), 0.012 % for the restart's; the row
(min_half_period 45.272, holdover) did not move. CPU, old and new code started together (load
5-8): modes 507.7 -> 434.9 / 453.3 -> 404.6 / 530.2 -> 434.3 s at tt / ss_hot / ff_cold, power 84.3
-> 75.1 / 82.4 -> 75.3 / 92.3 -> 86.1. Not cut: holdover and bypass (now 41 % of the bench): their
lengths are their criteria (two locked windows, 5.25 periods with the ladder, the exit), and one
run holding both would move the second's starting vctl by 1.5-5.8 mV against a figure read to
0.001 mV. Not kept: flags and the sweep in one run (the late tolerance 0.0753 -> 0.0755 T), stuck
low straight after the sweep (47.553 %), `.options bypass=1` (49 mV at edges).

### The line, window, divider, null and flow benches

1. **The line bench's four chains as pipes** (06765d1), a first run lasting the slower point's
   first crossing and SKIP + NPER + 1 of its periods, a rerun its own first crossing and SKIP +
   NPER + 1 periods of the failed run's crossings' mean (the ninth crossing falls inside the run
   by construction; steps unchanged); and **a 25 ps probe before a first run that 25 ns bounds**
   (1450cef): a point whose ninth crossing comes well before 25 ns runs at 8 ps to a period past
   it, one well after goes straight to its rerun from the probe's crossings. Time points tt
   101.5 k -> 92.7 k, ss_hot 127 k -> 97 k, ff_cold 69 k -> 75 k. fmin / fmax / overlap 221.6 /
   1202.9 MHz / 56.0 %, 145.2 / 914.6 / 60.1, 351.5 / 1655.5 / 53.8 at tt / ss_hot / ff_cold, as
   in the CI run of fc26bcd; the eight rerun points at tt moved -0.016 to +0.030 MHz (fmin
   221.622 -> 221.640), band 6's low end 322.161 -> 322.144 (printed 322.2 -> 322.1, the band table
   only). CPU at tt 218.2 -> 156.1 s, ss_hot 200.8 -> 173.7.
2. **The null bench runs the fine cell where the coarse pair's line crosses zero first** (one or
   two runs), the rest of the fine grid only when that cell does not straddle (9899508): 11 -> 8
   runs at tt, 124.6 -> 84.9 s; null +0.331 / -7.545 / +8.239 ps, gain and both-on the same.
3. **The window bench's ring points as pipes, 11.5 periods of the aimed frequency** (908f576,
   19284f1; the ninth crossing came at 8.3-8.7): every figure and line the same; 102.4 -> 74.9 s.
4. **The divider's deck at 50 steps a clock** (1f6136b; its checks are periods and a high time to
   0.05 clock): states_failing 0, high times 4.02535 -> 4.02574..4.02604 clocks; 92.4 -> 74.1 s.
5. **The flow computes the pin access once** (e705894: detailed routing takes global routing's,
   `-no_pin_access` with the stock arguments): the same routed design, reports byte for byte but
   the worst-path image; 390.1 -> 322.6 s. Not met yet: a diode inserted by the antenna repair
   after detailed routing (none so far) would be routed with no access computed for its pins
   (flow/config.mk says so).

Not cut: the logic bench and its fault copy (13 cases wait LOCK_BOUND = 4000 reference cycles for
a lock that never comes: a check's own bound); the null bench's coarse skews at +-40 and +-60 ps
(the check that the charge rises through zero once stands on them). Not kept: the null bench's
runs as pipes (each transient redoes the operating point: 83.4 against 84.9 s), the window runs
at T_out / 200 (the path moved 0.22 ps against its 0.01), the divider's dividers in fewer decks
(a deck's cost grows faster than its dividers), the flow on one thread (the same CPU).

Found, not fixed: the line bench's readings depend on the time step at the rows' printed
resolution (band 15 at 1.3 V: 1202.94 / 1201.00 / 1198.30 MHz at 8 / 12 / 16 ps; band 0 at 0.4 V
221.750 at 8 ps, 221.621 at 22.5, its rerun's step), so the printed 0.1 MHz is finer than the
reading; the margins are far larger.

### Two findings of the cuts mended or tried elsewhere

- **The noise estimate's kick runs at T / 200** (726696f): they stepped at T / 150 (KICK_STEPS),
  under the notes' 200 steps a cycle for a jitter figure (found while reading the model bench).
  Now at the rule, with a test that fails at 150. `signoff sim ... model --corner tt`, the old and
  new code started together: jitter_rms_ps 0.9425 -> 0.9413 ps (limit 8): the ring's thermal
  term 0.353 -> 0.348 ps, its flicker term 0.196 -> 0.199, L(1 MHz) -2.7 % and +2.9 %, the kick
  run's fitted f0 643.139 -> 643.233 MHz; every other figure the same. The kick runs took 5 s more.
- **The operating point's iteration limit elsewhere: not kept.** The other decks that run the
  ring or the whole loop fail plain Newton at ff_cold too, but there dynamic gmin stepping already
  finishes at the default 100 tries, so 1000 only adds 900 failing iterations: on copies of the decks at ff_cold
  (`rusage all`), the line bench's pipe ring 388 -> 1288 operating-point iterations, the model
  bench's ring table band 0 912 -> 1812, the window, injection, lock-window, settling and loop
  decks 377-1098 -> 1277-1998, the divider's 573 -> 2373; the line bench at ff_cold with it,
  beside the unchanged bench, 135.9 -> 146.4 CPU s, the same figures. So it stays in the modes
  and power decks alone, where it saves the true-gmin fall-through.

### The fresh-clone CI runs of 03ecc03 and bf4442f, and two cores

Two fresh-clone `.ci/run`s with an empty HOME on 8 cores, both green, `signoff run` SIGNOFF PASS
for both configurations, every planted fault caught (the layout's; the pump's, the loop
capacitor's and the logic's):

- commit 03ecc03 (every cut above but the noise estimate's step; three benches of `signoff sim`
  at ff_cold, the loop, window and divider, beside it for its first 25 minutes): **34 min 05 s,
  205 min 14 s of CPU**;
- commit bf4442f (all of the above; nothing else running): **36 min 50 s, 234 min 05 s of CPU**.
  doc/ci-time.md is this run's;
- commit 4ef3892 (the final code: bf4442f with the runner's shared deck writer and the Pipe
  names; `make loop` from another fresh clone with an empty HOME beside it for its first 20
  minutes, which ran through in 19 min 31 s with every loop row met at tt): **41 min 39 s, 257
  min 59 s of CPU**, every figure of both configurations the same as bf4442f's (values.csv).

The two runs gave the same figures but the jitter estimate's (0.9425 and 0.9413 ps: the kick
runs' step) and the same work in each bench, yet every bench took 5-30 % more CPU in the second
(supply 2170 -> 2643 s, modes 1300 -> 1657 over the three corners, the model bench's fault copy
717 -> 941): on this machine the CPU time of the same work moves that much from run to run, as
the runs of fc26bcd and bbd2ff2 showed (272 and 309 CPU-minutes). Bench CPU over the three
corners, CPU-minutes, the CI run of fc26bcd -> 03ecc03 / bf4442f: loop 75.9 -> 56.9 / 64.5,
model 46.6 -> 37.6 / 39.5 and its fault copy 16.5 -> 12.0 / 15.7, supply 43.6 -> 36.2 / 44.1,
modes 26.8 -> 21.7 / 27.6, line 12.1 -> 8.1 / 8.0, flow 6.7 -> 5.6 / 5.4, the null bench 6.1 ->
4.4 / 4.8, window 5.6 -> 4.6 / 4.7, power 4.9 -> 4.4 / 5.2, div8 4.2 -> 3.6 / 4.2; the pump's 31
decks at tt about 16 -> about 5 (signoff runs them at once, outside the project's slots, so the
time table gives their summed wall time: 5285 -> 1648 / 1594 s).

Every row's figure against the CI run of fc26bcd: the same to the printed digit but pump_mismatch
at ss_hot 0.89194 -> 0.89193 % (the sweep from point to point, 1e-5 %); spo 8.444 / 11.143 /
16.287 -> 8.549 / 11.267 / 16.303 ps and the spur with it (-45.67 / -43.21 / -39.50 -> -45.54 /
-43.11 / -39.50 dBc), within the lock preset's 1 ps start (the loop's tries land on another
vctl); model_agreement 11.83 / 19.133 / 16.341 -> 11.811 / 19.417 / 16.429 %, within the step
preset's 2 ps (it moves about 0.3 % with the landing); lock_tt and lock_corners 0.0227 / 0.0058 /
0.0076 -> 0.0247 / 0.0057 / 0.0146 ps (the settling run on KLU: the solvers' rounding moves the
decay's last ten cycles by about 0.01 ps; the settled error 15.63 ps at ff_cold either way);
bandwidth 2.0608 -> 2.0609 MHz (the one-cycle window); supply_jitter 218.23 -> 218.27 ps
(resolution about 1 ps); jitter 0.9425 -> 0.9413 ps (the kick runs at the rule's step, not a
cut). The null bench's three nulls the same.

**Not met: 200 CPU-minutes and 30 minutes.** The rows' part of a run is bound by its CPU over 8
cores (about 190 CPU-minutes in the run of 03ecc03: 24 minutes), and the planted faults follow the
rows (the model bench's copy at tt, 6-8 minutes of wall with its two ring-table chains), so the
wall time follows the CPU time. What remains is mostly fixed by the rows' own criteria: the loop
bench's two transistor runs (21-23 CPU-minutes over three corners, the specification's ten
cycles each), its settling runs (13, their length the lock rows' own), the supply bench's two
halves of 49 whole-loop cycles (the 80-cycle span the floor), the model bench's ring table of 16
bands (21-24 with the fault copy) and the whole-loop runs' 21-24 s of device expansion each.
Listed (`ci_time`).

**Two cores.** Not run there (a run would take about 100-120 minutes, more than was left). The
estimate: on 2 cores the slots are always full while the rows run (every bench starts at once and
takes a slot a run), so the rows take their CPU time over two; no chain of runs is longer (the
longest, the supply bench's: operating point, three tries and a ripple run, about 25 minutes on
a free core); the faults' part likewise (the model bench's copy runs two ring chains side by
side); the set-up (environment, tests, the model package, the layout) about a minute. So about
half the whole CPU time plus a minute: 104 minutes for the run of 03ecc03, 118 for bf4442f's,
at or past the 110 aimed at and under CI's 120 only at the lower figure. The bench time-outs
(signoff/tervane.toml, signoff/pfdcp.toml) went from 100 to 110 minutes, above the rows' part on 2
cores (about 95-110 minutes at those figures) and under CI's 120; the logic bench, which takes no
slot, keeps its 30. Commits after bf4442f: 89d1123 (the runner's run() and halted run share one
deck writer and one error check; the tests pass, no CI run of its own before the landing's) and
documents.

### The free ring without the idle PFD and pump; the model bench's operating point side by side

Where a step of the decks went (ngspice's `rusage`, one run alone, tt, 12 ns of the ring at band
8 and 0.85 V from the model bench's ring deck; 14 ns of the lock run's whole-loop deck):

- the ring deck, 4153 equations: 5.2 s of analysis; 2.8 s without tv_pfdcp and tv_bias (2650
  equations), 1.2 s with the ring, mux and buffers alone. The drawn block's extraction (291
  devices, its fingers one device each, and 657 capacitors) was 45 % of every free ring run.
- the whole-loop deck, 6025 equations: 22.2 s; 16.9 s without tv_vcinit (the disabled ladder's
  313 transistors and 123 resistors), 75 % of it the devices' load. Not cut: the specification
  holds every analog block as transistors in the closed loop.
- before the first step, ngspice's subcircuit and parameter expansion grows with the square of
  the deck's devices: 2.3 s for the drawn block alone, 5.9 s for two copies, 22 s for four;
  15 s for the whole loop (2.7 s without tv_pfdcp and tv_vcinit); no shorter with tv_mdll's
  instances written out flat (15.1 s) or the kit's cell library cut to the one cell used (18.4 s,
  beside other runs). Each whole-loop process pays it once (a halted try resumed as its run
  pays it once).

The cuts (commit d684f50):

1. **The free ring's deck leaves out tv_pfdcp and tv_bias** (`blocks.IDLE_CELLS`; the ring
   table of the model bench, the search's band rows of the loop and supply benches). With
   injection off the divider holds win low, so the mux's own PFD gates (kept) hold ref_pd and
   fb_pd low, and the pump (cp_en low) sits off on the source-held vctl: the block sees no edge
   and takes no charge. Left out, the period at tt, band 8, 0.85 V moved +4.9 fs in 2120 ps (2.3
   ppm, five periods), and the run took 45 % less CPU. A deck with injection on (the window,
   the lock window's records) keeps both. The model bench's two table chains at tt: 98 s each,
   alone, against 228-232 s in the faults' part of the CI run of 4ef3892.
2. **The model bench's operating point side by side**: the window at 640 MHz runs first and the
   charge table starts as soon as it is read (`window_params(first=...)`), the 400 and 800 MHz
   windows after it in their pipe; the noise inputs run beside them, not after; the charge
   table in three pipes, not two; the three cold starts at once. `make signoff` lets a bench run
   eight of its own runs at once (BENCH_WORKERS, was 4): while every bench runs, the machine's
   slots bound them all; in the faults' part the model bench's copy runs nearly alone. The model
   bench at tt alone on 8 cores: 193 s of wall time, 610 s of CPU (its copy in the faults' part of
   the run of 4ef3892: 422 s, 832 s).
3. **`make check` runs the tests and the model package beside the sign-off** (`make -j3 test
   model-package signoff`, then the pending list): about a minute less before the benches start.

Figures (`signoff sim ... --corner tt` on 8 cores, commit d684f50's tree, against the CI run of
4ef3892; the model bench alone, then the loop and supply benches side by side with nothing else): model bench: the same to the printed digit but pd_null
-0.159 -> -0.160 ps, bandwidth 2.0609 -> 2.0608 MHz, search residual 0.3779 -> 0.3785 %; its
ring table moved -219 to +419 ppm, more than the deck's 2.3 ppm because each band's segments are
sized from the band before (a vctl step's time moves the readings after it by up to 0.23 %:
"The model bench" above; the table's resolution about 0.2 %). Loop bench: spo, spur, power,
edges, window and duty the same; model_error 11.811 -> 11.810 %, step_applied 50.354 -> 50.356 ps,
settled error 4.896 -> 4.894 ps, pd_gain 92.172 -> 92.173 uA, inject_path 1.123 -> 1.124 ps,
lock_residual 0.0247 -> 0.0132 ps and drift_last10 -0.0243 -> -0.0175 ps (the decay's last ten
cycles, whose resolution is about 0.01 ps: the settling run above); CPU 1108 s, 726 s of wall.
Supply bench: every figure the same (tie_pp 218.266 ps; the search's bands 8, 10, 11, 12 and
the preset's vctl 0.86377 V); its band rows 79 s against 188 s, the bench 2258 s of CPU, 1306 s
of wall.

Met on the way: **the flow failed under `make -j3 check`** (the fresh-clone CI run of d684f50,
exit 2, every other row met). Cause: make passes its -j and jobserver to every child through
MAKEFLAGS, and the flow bench's `flow/run.sh` runs the stock flow's make, which then ran its
steps side by side and asked for `2_1_floorplan.sdc` before writing it. Fix: `flow/run.sh`
clears MAKEFLAGS, MFLAGS and MAKELEVEL before the flow's make (whoever calls it), and the
Makefile's sign-off recipe starts signoff with MAKEFLAGS empty; the flow bench run by `signoff
sim` with MAKEFLAGS=-j3 then ran through.

### The fresh-clone CI runs of d684f50 and 1b24996

Fresh-clone `.ci/run`s with an empty HOME on 8 cores, nothing else running:

- commit d684f50: **failed** (exit 2): the flow stopped under `make -j3 check` (above); every
  other row met, both configurations' planted faults caught; 28 min 52 s, 207 min 38 s of CPU.
- commit 1b24996 (the mend): green, both configurations SIGNOFF PASS, every planted fault caught
  (the layout's 1 of 1; the pump's, the loop capacitor's and the logic's 3 of 3): **27 min 44 s,
  201 min 31 s of CPU**. The rows' part took 24.4 minutes, the planted faults' 178 s (the model
  bench's copy at tt 171 s of wall, 532 s of CPU; 493 s and 941 s in the run of bf4442f). doc/ci-time.md, the README's
  table and the datasheet are this run's.

Bench CPU over the three corners, CPU-minutes, the CI run of bf4442f -> 1b24996 (d684f50): loop
64.5 -> 61.5 (62.0), model 39.5 -> 28.0 (27.2) and its fault copy 15.7 -> 8.9 (9.8), supply
44.1 -> 38.9 (42.6), modes 27.6 -> 21.3 (30.3: the same work), line 8.0 -> 8.5, flow 5.4 -> 5.7,
the null bench 4.8 -> 4.6, window 4.7 -> 4.1, power 5.2 -> 4.4, div8 4.2 -> 3.3; the pump's 31
decks at tt about 6 (a `signoff sim` of them alone: 342 s of CPU in 57 s; the time table gives
their summed wall time, 1594 -> 2099 s, which grows with the machine's load at the run's start).

Every row's figure against the CI run of 4ef3892 (bf4442f's figures): the same to the printed
digit but bandwidth 2.0609 -> 2.0608 MHz; beta_max at ff_cold 0.5430 -> 0.5449 and beta_min
0.0923 -> 0.0919 (the ring table's segments, resolution about 0.2 %, the loop gain's about 1.5 %
with the bandwidth's); spo at ss_hot and ff_cold 11.267 / 16.303 -> 11.226 / 16.285 ps and the
spur with it (-43.11 / -39.50 -> -43.14 / -39.51 dBc), within the lock preset's 1 ps start;
model_agreement 11.811 / 19.417 / 16.429 -> 11.810 / 19.473 / 16.454 %, within the step preset's
2 ps (about 0.3 %); lock_tt and lock_corners 0.0247 / 0.0057 / 0.0146 -> 0.0132 / 0.0054 /
0.0112 ps (the decay's last ten cycles, about 0.01 ps); supply_jitter 218.266 ps the same. The
null bench's three nulls the same.

**The aim: 30 minutes met, 200 CPU-minutes missed by 1.5.** Both bounds of the rows' part now
sit near 24-25 minutes: the CPU over 8 cores, and the supply bench's chain (operating point,
three preset tries and the two ripple halves side by side: its 1423 s of wall time ended the rows'
part). What is left of the CPU is mostly fixed by the rows' own criteria, as listed in the run of
bf4442f above; the model bench, which was its largest part not so fixed, fell by a third.

**Two cores, measured.** A fresh clone of 1b24996 run by `taskset -c 0,1 .ci/run` (empty HOME;
`nproc` 2, so two slots; nothing else on those two cores, the other six idle but for a test run
and a few short commands): green, both configurations SIGNOFF PASS, every planted fault caught,
every figure of both configurations the same as the 8-core run's (values.csv), in **94 min 19 s
and 186 min 22 s of CPU**: the rows' part about 86 minutes, the faults' 460 s. The estimate from
the 8-core run (half its CPU plus a minute) said about 102: the same work took 7.5 % less CPU two
at a time than eight at a time (the supply bench 1742 against 2334 s; the loop bench 3111 against
3690), as the runs beside other work above suggested. Every bench ended under its 110-minute
time-out: the benches that fill the slots wait longest (modes 78-86 minutes, power 78-82, window
71-72, div8 68-70, the flow 53; the supply bench, first in the slots, 20.5). So on two cores the
run lands 26 minutes inside CI's 120, and 16 inside the 110 aimed at.

`make loop` from a fresh clone of 3343941 with an empty HOME (nothing else running): exit 0 in
12 min 45 s, every loop row met at tt with the CI run's figures (spo 8.549 ps, spur -45.54 dBc,
lock 0.0132 ps, model agreement 11.81 %, power 4.2439 mW).

### The ring's power inside the modes bench; the supply bench's ripple runs at the default reltol

Two cuts (commit 39023e4), each with what it moved:

1. **The ring's power by block is a run of the modes bench.** The power bench set the ring up
   again as the modes bench does (`modes.set_up_ring`: the band search's four runs and the
   secant's four, 59 of its 85 s of CPU at tt in the CI run of 1b24996) and then made one power
   run; its band and vctl were the modes bench's own to the last digit. The power run
   (`power.measure_power`) now runs inside the modes bench from that bench's band and vctl,
   beside its five case runs, and the modes bench prints its figures (power_*_mw, power_sum_mw
   for the project's row ring_power, now `modes.power_sum_mw`; power_f_out_mhz, power_edges_min
   and _max, power_lock_error_max_ps, renamed so as not to meet the modes bench's own). The
   datasheet's power table reads the modes bench's log. At tt (`signoff sim ... modes --corner
   tt`, commit 39023e4's tree, against the CI run of 1b24996): every modes figure and every
   power figure the same to the printed digit (band 11, vlock 0.86304 V, power_sum_mw 3.1504).
   It saves the second set-up of the ring at each corner and one bench's start.
2. **The supply bench's ripple runs at ngspice's default reltol (1e-3)**, where the loop bench's
   whole-loop deck takes 1e-4 for its sub-picosecond figures (lock residual, spo): the supply
   bench's figures are read to about 1 ps (tie_pp_ps) and 0.5 mV (vctl_pp_mv); the time step
   stays the loop deck's T_out / 200 and the preset's runs the loop bench's deck. Work, counted
   (ngspice's `rusage` on a 2.2-cycle whole-loop deck at tt, the same deck at both tolerances):
   13383 against 15373 Newton iterations (-12.9 %), 3618 against 4003 time points (none
   rejected against 252). Figures at tt (`signoff sim ... supply --corner tt` beside the modes
   bench, against the CI run of 1b24996): tie_pp_ps 218.266 -> 218.242, tie_rms_ps 46.762 ->
   46.748, err_pp_ps 215.265 -> 215.185, vctl_pp_mv 58.716 -> 58.710, seam_vctl_mv 0.446 ->
   0.439, wrap_vctl_mv 0.162 -> 0.156 (the lead-in's criterion, 0.505 mV, held with more room),
   seam_edge_ps -0.040 -> -0.022, grid_offset_ppm -0.13, 8 edges a cycle; the preset the same
   (0.86377 V, -0.099 ps, 3 runs). A test holds the two decks' solver lines.

**The machine's own speed moves.** The same 2.2-cycle deck took 39.5 s of CPU alone at 14:03
UTC, 72.5 s (two at once, nothing else running) at 14:43 and 66.6 s alone at 15:38; its expansion, deterministic work,
12.8 s beside two other runs shortly after noon and 16.2 s alone at 14:44. Eight copies at once at 14:03
took 44-56 s each (+24 % on average against one alone). So a CPU time on this machine carries
both the load beside it and the host's speed at that hour; work is compared here by counts
(iterations, time points, runs) or by runs side by side.

**Where a whole-loop run's CPU goes, once more** (one 2.2-cycle deck at tt, three runs at once,
`rusage`): 41.5 s of CPU with tv_mdll as it is, 25.5 s without tv_vcinit (4123 equations
against 6025; its subcircuit expansion 4.9 s against 12.8), 36.4 s with the ladder's 122
res_high_po units as plain resistors (a measurement only). The disabled ladder is about 39 % of
every whole-loop run, mostly its 313 transistors (64 tap and 8 group gates, their two decoders);
it stays: the specification holds every analog block as transistors in the closed loop. The
expansion grows with the square of the kit's device instances (1000 nfets in a flat deck 8.2 s,
2000 26.8 s; 2000 in eight subcircuits 47.1 s; 4000 resistors 0.01 s): each instance of the
kit's transistor gets its own copy of its binned model card, whose parameters follow the
instance's w and nf, and the copies are looked up by name (`perf`: a third of the time in
strncmp). Not worked round.

### The fresh-clone CI run of 39023e4

A fresh-clone `.ci/run` with an empty HOME on 8 cores, nothing else running (14:49-15:19 UTC):
green, both configurations SIGNOFF PASS, every planted fault caught (1 of 1; 3 of 3), **29 min
25 s, 212 min 32 s of CPU**. Every figure of both configurations the same as in the run of
1b24996 but supply_jitter, 218.266 -> 218.242 ps (the ripple runs' reltol, above). The rows'
part took 25.8 minutes, the faults' 193 s (the model bench's copy 186 s of wall, 594 s of CPU).
doc/ci-time.md, the README's table and the datasheet are this run's. The modes bench's log at
each corner, every 'name = number' line (43 a corner, the power run's included) against the
modes and power benches' logs of the run of 1b24996 (the power figures under their former
names): the same at tt, ss_hot and ff_cold.

Bench CPU over the three corners, CPU-minutes, 1b24996 -> 39023e4: modes with the power run
25.4 (modes 21.3 and power 4.4 before), supply 38.9 -> 38.6 (its ripple runs 2044 -> 1975 s while
its preset tries, unchanged decks, took 217 -> 257 s), and the benches not changed: loop 61.5
-> 65.2, model 28.0 -> 31.4 and its fault copy 8.9 -> 9.9, line 8.5 -> 8.8, flow 5.7 -> 7.1, window
4.1 -> 4.6, div8 3.3 -> 3.8. The same work took 3-25 % more CPU than in the run of 1b24996 that
morning (the machine's speed above), so the cuts' saving, about 6 CPU-minutes at the speed of the run of
1b24996 (the power bench's set-up, 55-72 s a corner, and about 12 % of the ripple runs), is not
seen in the total: **the 200 CPU-minutes missed by 12.5, the 30 minutes met by 35 s**; listed
(`ci_time`). Run once more on a fresh clone of d5ac892 (the same code, documents after it; empty
HOME, 8 cores, nothing else running, 15:39-16:09 UTC, when the probe deck above took 66.6 s alone):
green, both configurations SIGNOFF PASS, every planted fault caught, every row's figure the same
as the run of 39023e4 (values.csv), **30 min 07 s and 214 min 25 s of CPU**: the 30 minutes
missed by 7 s, the 200 CPU-minutes by 14.4.

`make loop` from a fresh clone of 161dbcd with an empty HOME (nothing else running, 15:24-15:37
UTC): ran through in 12 min 44 s (18 min 9 s of CPU), every loop row met at tt with the CI runs'
figures (spo 8.549 ps, spur -45.54 dBc, lock 0.0132 ps, model agreement 11.81 %, power 4.2439 mW).

# The ring: tv_line, tv_mux and the line bench

All figures are **schematic** (hand-written SPICE with junction areas and estimated wire loads,
no extraction, no mismatch samples). Two kinds of run made them:

- **The line bench**, `signoff sim signoff/tervane.toml line --corner C` (`python3 -m
  benches.line`): the ring of tv_mux and tv_line, win = 0, force = 0, ref held high through
  300 ohm; loads as wire-load capacitors for the next stages (10 fF on each tap, 10 fF on fbk for
  the output buffer, 5 fF on ref_pd and fb_pd, 10 fF on frcb). Each of the 32 points is a
  transient from an .ic kick, the mean period over 10 periods after 3, from interpolated rising
  crossings of fbk at vdd/2; two simulations at a time, one ngspice thread each.
- **The mux checks**, `python3 -m benches.line --mux` with the same SIGNOFF_* environment
  (the header and cell netlist that a line run leaves under build/signoff), and **scratch
  scripts** (not kept) that call the bench's own functions (`ring_run`, `ring_period_slope`,
  `crossings`) on signoff's corner headers: the 640 MHz point, Kt, power, duty, tap edges.

## What was built

- `tv_line vdd vss in out tap1 tap2 vctl b0 b1 b2 b3`: five current-starved inverting stages
  (in -> s1 -> ... -> s5 = out). Per stage: NMOS starver nfet_01v8_lvt 8/0.35 on vctl, an
  always-on floor nfet_01v8_lvt 3/0.35 (gate at vdd) beside it, PMOS starver 36/0.3 on vbp,
  switching inverter 4 / 12 um at 0.15 um. Bias: a 1/8 replica of the NMOS pair (1/0.35 on vctl,
  0.75/0.7 always-on) into a diode PMOS 4.5/0.3 (vbp). Bank per stage: MIM 2 x 3.7, 2 x 7.4,
  2 x 14.8, 2 x 29.6 um (about 16 fF a unit) each through an NMOS switch of 0.42 um a unit to
  vss; a capacitor is in when its bit is 0 (code 0 slowest, 15 fastest). tap1 = s2, tap2 = s4
  through two-inverter buffers (0.42/1.26, 0.84/2.52); equal dummy buffers on s1 and s3.
- `tv_mux vdd vss ref fbk win force out ref_pd fb_pd frcb`: NAND-NAND select (sel = win OR frc,
  selb = NOR(win, frc) first so the release is make-before-break), output NAND with its pull-down
  split into two half stacks in both orders; PFD gates NAND + inverter, identical; force flop:
  master-slave on the falling edge of fbk, D = force, NOR latches cleared while ref is high,
  storage node `frc`; frcb = NOT frc. ref and fbk each load one select NAND, one PFD NAND and one
  minimum inverter, always on the source-grounded (lower) NMOS of each NAND.

## Figures

### Band table, line bench, schematic

Runs: `signoff sim signoff/tervane.toml line --corner C` on the sources of commit
"tv_line: 3:1 tap buffers (matched tap edges)". MHz at vctl 0.4 .. 1.3 V.

| band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 198.8 .. 284.3 | 127.7 .. 194.9 | 320.1 .. 438.0 |
| 1 | 210.7 .. 301.0 | 135.7 .. 206.7 | 338.2 .. 462.1 |
| 2 | 223.8 .. 319.3 | 144.5 .. 219.9 | 358.6 .. 489.3 |
| 3 | 239.0 .. 340.4 | 154.8 .. 235.0 | 381.5 .. 519.6 |
| 4 | 255.7 .. 363.9 | 165.9 .. 252.0 | 407.5 .. 554.4 |
| 5 | 275.7 .. 391.4 | 179.5 .. 272.1 | 437.4 .. 593.6 |
| 6 | 298.7 .. 423.3 | 195.3 .. 295.5 | 472.2 .. 639.5 |
| 7 | 326.2 .. 460.9 | 214.2 .. 323.0 | 512.7 .. 692.1 |
| 8 | 358.0 .. 505.5 | 236.6 .. 358.2 | 560.3 .. 754.3 |
| 9 | 398.3 .. 560.0 | 265.1 .. 399.5 | 617.9 .. 828.2 |
| 10 | 448.6 .. 628.7 | 301.6 .. 454.2 | 690.2 .. 921.3 |
| 11 | 512.7 .. 713.3 | 348.1 .. 519.6 | 778.8 .. 1032.3 |
| 12 | 601.5 .. 835.9 | 418.1 .. 629.0 | 899.8 .. 1186.5 |
| 13 | 718.6 .. 984.0 | 507.6 .. 743.7 | 1052.1 .. 1371.2 |
| 14 | 890.7 .. 1182.1 | 647.2 .. 901.6 | 1269.4 .. 1614.0 |
| 15 | 1084.3 .. 1363.6 | 783.5 .. 1022.1 | 1514.9 .. 1846.2 |
| fmin_mhz | 198.8 | 127.7 | 320.1 |
| fmax_mhz | 1363.6 | 1022.1 | 1846.2 |
| overlap_min_pct | 35.0 (bands 14/15) | 40.9 (bands 13/14) | 29.9 (bands 14/15) |
| bench wall time | 89 s | 128 s | 65 s |

Margin: ss_hot's fastest band reaches 1022 MHz (a drawn line at 0.8 of its schematic still
passes 800 MHz; at 0.45 it would not) and ff_cold's slowest starts at 320 MHz.

### At 640 MHz, tt (scratch script on the bench's functions), schematic

| band | vctl for 640 MHz | Kt = dT/dvctl (per output period, +-0.02 V) | line + mux power |
|---|---|---|---|
| 11 | 0.949 V | -0.77 ns/V | 1.52 mW (line 1.41, mux 0.11) |
| 12 | 0.691 V | -0.93 ns/V | 1.31 mW |

Shape of f(vctl) in one band (band 8 and 11, 0.05 V steps): d ln f / dvctl peaks at 0.67/V (tt),
0.81/V (ss_hot), 0.62/V (ff_cold) near 0.75-0.8 V and falls to about 0.2/V at 1.3 V; below
about 0.55 V (0.6 V at ff_cold) the low-Vt starvers are off and the floor current alone sets the
frequency (d ln f / dvctl < 0.1/V): a dead zone of the control range. The largest |Kt| at
400 MHz is therefore about 2.5 ns x 0.81/V = 2.0 ns/V (ss_hot).

Duty at fbk (high time / period, vdd/2), bands 0 / 11 / 15 at 0.4 / 0.95 / 1.3 V: tt 49.1 /
49.4 / 50.1 %, ss_hot 49.8 / 50.1 / 50.7 %, ff_cold 48.5 / 48.9 / 49.4 % (before the tap-buffer
resize, which does not load fbk). Taps at band 11, 0.94 V: 10-90 % edges 70 / 63 ps (tt), 92 / 91
ps (ss_hot), 58 / 47 ps (ff_cold) into 10 fF; s2 -> tap1 135 / 126 ps at tt. fbk's own edges are
about 260 / 210 ps 10-90 % at tt (a starved stage into the mux and 10 fF).

### Mux checks (`python3 -m benches.line --mux`), schematic

Equal drivers (kit inverter 1/2 um behind 300 ohm from 70 ps edges) on ref and fbk, out into a
real tv_line input, PFD gates into 5 fF; delays pin to pin at vdd/2.

| corner | ref->out / fbk->out rise | mismatch rise / fall | ref->ref_pd / fbk->fb_pd rise | mismatch rise / fall |
|---|---|---|---|---|
| tt | 125.0 / 124.4 ps | +0.62 / +0.06 ps | 80.6 / 80.2 ps | +0.44 / -0.02 ps |
| ss_hot | 163.5 / 162.8 ps | +0.68 / +0.09 ps | 109.5 / 109.0 ps | +0.49 / -0.01 ps |
| ff_cold | 99.0 / 98.5 ps | +0.51 / +0.02 ps | 61.5 / 61.2 ps | +0.36 / -0.07 ps |

Force flop in the ring (band 11, 0.91 V, frc preset by .ic, ref low): the line holds (out low,
fbk high) at all three corners; ref's rise reaches out after 123 ps (tt; 159 ss_hot, 99 ff_cold),
frc clears 182 ps after ref (258, 138), out stays above 1.76 V (1.64, 1.84) until fbk falls
949 ps after ref (1442, 625): no glitch. With force high and ref low, frc sets on the next
falling edge of fbk and holds the line.

## Failures met (symptom, cause, fix)

1. **The ring stood still at vctl 0.4 V.** First cut with nfet_01v8 starvers (L = 0.3) and no
   floor: at tt, band 0, fbk stayed high for 600 ns after the kick. Cause: at 0.4 V that device is
   deep in subthreshold (12 nA for 4 um). Fix: an always-on floor device beside each starver (and
   in the bias replica, same W/L ratio), so every band runs at 0.4 V.
2. **Kt of 2.4 ns/V at 640 MHz and a flat lower third of the range.** With nfet_01v8 starvers the
   frequency did not move from 0.4 to 0.7 V and rose 17 % per 0.1 V near 0.85 V (band 12, tt).
   Cause: threshold near 0.65 V at 0.3 um; all the control sat in 0.7-1.1 V. Fix: low-Vt starvers
   (nfet_01v8_lvt, L = 0.35, control from about 0.5 V) and a floor current raised in steps
   (1.2 -> 1.8 -> 2.4 -> 3 um) with the bank enlarged each time to keep ff_cold's fmin: Kt at 640
   MHz, tt, went 2.4 -> 1.2 -> 0.77 ns/V. At a 3 um floor with the old bank (bands narrower, same
   steps) ff_cold's overlap fell to 5.7 %; the bank had to grow with the floor.
3. **640 MHz at tt cannot sit in band 7 or 8 at mid vctl.** Binary-weighted capacitors make the
   period linear in the code, so the middle code is the harmonic mean of the end bands. With the
   top at ss_hot >= 950 MHz and the bottom at ff_cold <= 350 MHz the bands must span about 6x at
   one corner; band 7.5 at tt then falls near 450 MHz. 640 MHz at tt is band 11 at 0.95 V (band 12
   at 0.69 V); at ss_hot only band 13 holds 640 MHz, at ff_cold bands 7-9.
4. **12 ps between the mux's paths.** Symptom: ref->out 109.6 ps, fbk->out 122.3 ps (tt) in the
   first match deck. Cause: the deck loaded fbk with the output buffer's 10 fF and not ref, so the
   pin edges differed (a driver effect, not the mux's). With equal loads 1.4 ps remained (ref
   slower, rising), and 1.3 ps between the PFD gates: an NMOS at the top of a stack presents more
   gate charge when the device below it conducts, so each pin's load followed the state of sel or
   win. Fix: ref and fbk on the lower, source-grounded NMOS of every NAND that they drive, and the
   flop's first inverters each driving one equal inverter only: 0.6 ps / 0.4 ps.
5. **A mux copy in the match deck ignored fbk.** Its force flop came out of the operating point
   set (the master's state is arbitrary there) and held sel high. Deck fix: .ic on the master
   and slave nodes. In the ring, force = 0 clears the flop at the first falling edge of fbk.
6. **Duty at fbk 47.8 % at ff_cold.** With 2:1 P/N each stage rose 26 ps slower than it fell
   (tpLH 146, tpHL 120 ps, tt, band 11); an odd ring leaves one stage's difference at every odd
   node. Raising the PMOS mirror current alone moved it by 0.1-0.5 points; fix: PMOS inverter
   8 -> 12 um and PMOS starver 24 -> 36 um (diode 3 -> 4.5 um): 48.5-50.7 %.
7. **ngspice ended with 'timestep too small' at the stop time.** ss_hot, band 11, 0.4 V: the
   rerun with a stop time computed from the first run's period died at exactly tstop. Fix: the
   bench rounds stop times to whole nanoseconds.
8. **'could not find a valid modelname'.** A 0.25 um wide bias device: the kit's bins start at
   0.42 um. Longer L (0.7 um) gives the small W/L instead.

## Not run, open

- No mismatch samples (`--samples`), no noise (`.noise`, flicker of the starvers), no extraction.
  A drawn line at 0.45 of the schematic would miss 800 MHz at ss_hot; the range margin covers
  0.8 only.
- Kt falls toward 0 in the dead zone below about 0.55 V and to about 0.2/V x T at 1.3 V; the loop's
  beta over all bands must come from measured Kt (`ring_period_slope`).
- The tv_mux's out drives s1 (a 4 / 12 um inverter): 125 ps select delay at tt, part of the
  ring's fixed delay; a larger output NAND would buy top speed.

## Window timing and the restart (tv_line after commit 1c8129f)

Changes: `out` = s5 through the tap buffer (fbk at the mux pin now carries the taps' fixed delay
and an edge about as sharp as the reference buffer's); tap buffers with a 0.84/2.52 um input
inverter on every stage (s1, s3 dummies; s2, s4 taps; s5 to out) and a 3x output stage; tap2's
buffer skewed for a fast fall (the window's opening), tap1's for a fast rise (the close); a
minimum NMOS (gate = the bit) across each band capacitor, which shorts it while it is switched
out. tv_mux unchanged (a 2x select path was tried: slower, see failures). Line bench: tap loads
18 fF (the divider's clock inverter and window gate), s5 in the kick.

Runs, schematic, `benches/dev/run.sh` on copies of `benches/dev/div8_loop.sp` (band as given,
vctl bisected with injection off so the free ring's period over cycles 1-8 is 1/(8 fref)):
opening = advance of win's rise before fbk's 8th rising edge after the restart, closing = lag of
win's fall after it, T = fbk's mean period; first-period excess = (reference edge to fbk's
first rise) - T.

| corner | f_out (MHz) | band | vctl (V) | opening (T) | closing (T) | first-period excess (ps) |
|---|---|---|---|---|---|---|
| tt | 640.0 | 12 | 0.881 | +0.039 | 0.325 | -3.5 |
| ss_hot | 640.0 | 14 | 0.813 | +0.020 | 0.407 | +2.8 |
| ff_cold | 640.0 | 9 | 0.837 | +0.056 | 0.283 | -5.1 |
| tt | 800.0 | 14 | 0.691 | +0.014 | 0.396 | -1.6 |
| tt | 392.7 (band 6 at 1.30 V; 400 not reached, band 7 not run) | 6 | 1.300 | +0.073 | 0.218 | -2.7 |

Targets: opening +0.03..+0.05 T, closing 0.20..0.35 T: met at 640 MHz tt only. The advance is one
stage plus (fbk buffer - tap2 buffer - window gate); the fixed part does not scale with T, so the
advance's share of T falls toward 800 MHz and at ss_hot (slower gates, fewer ps of stage), and
rises at ff_cold; the closing is the mux, two stages, tap1's buffer and the gate, mostly fixed.

Line bench, `signoff sim signoff/tervane.toml line --corner C` on commit 68cc1cc (schematic):

| corner | fmin_mhz | fmax_mhz | overlap_min_pct | wall time |
|---|---|---|---|---|
| tt | 191.7 | 1069.2 | 35.1 | 110 s |
| ss_hot | 123.8 | 803.8 | 40.9 | 153 s |
| ff_cold | 306.1 | 1434 | 31.7 | 72 s |

All three rows met at every corner, but **the top margin at ss_hot is gone** (1022 MHz before): the fbk buffer (about 2 x 50 ps at ss_hot) sits
in the ring, the larger tap-buffer inputs load every stage, and the shorting devices add about
4.5 % (band 15, ss_hot: 842.8 MHz without them).

Loop bench, `signoff sim signoff/tervane.toml loop --corner tt` (schematic, commit 68cc1cc,
197 s wall): band 12, v_lock 0.904 V, Kt 0.759 ns/V, beta from blocks 0.148; lock_residual_ps
1.45, edges_per_ref 8, spo_ps 17.6 (injected cycle long), spur_dbc -38.3, measured beta 0.075,
window open 0.045 T before fbk and closing 0.317 T after (the bench's own measure), duty 49.6-50.2 %,
model_error_pct 53.7. Errors settle monotonically from -95 ps to -17 ps (42 cycles).

### Failures met (window and restart)

9. **The window opened after fbk's edge** (-0.058 T at 640 MHz tt, band 11). Cause: fbk was s5
   itself while the taps came through ~116 ps buffers, so tap2's fall led fbk's rise by one
   stage less a buffer, and the window gate (~64 ps) ate the rest. Fix: out = s5 through the
   same buffer as the taps; tap2's buffer skewed for its fall, tap1's for its rise; the window
   gate's tap PMOS 8 -> 12 um (in tv_div8): +0.039 T / 0.325 T at tt.
10. **The first period after a restart was 186-217 ps long** (tt, band 11). Cause, checked by
   removing it: the switched-out band capacitors' bottom plates floated on an off NMOS; held at
   0 V by leakage during the hold, the first falling edge of each stage held high (s1, s3, s5)
   pulled them below ground, the switch conducted and 11 units (176 fF) loaded the stage until
   the plates pumped up. With the plates shorted to the stage output while out, the excess was
   -39 ps: the rest was the mux, whose ref->out (119 ps, the reference buffer's sharp edge) beat
   fbk->out (152 ps, a starved stage's 260 ps edge). With fbk buffered: -3.5 ps (tt), +2.8
   (ss_hot), -5.1 (ff_cold).
11. **A 2x mux select path was slower** (fbk->out 126 / 148 ps rise / fall against 118 / 122
   ps): the larger NAND inputs loaded the fbk buffer; reverted.
12. **A four-inverter fbk buffer** (advance +0.038 T without the tap skew) cost the ring 200 ps a
   period at ss_hot: band 15 at 1.3 V fell to 724 MHz. Replaced by the two-inverter buffer and the
   skewed taps.

### Open

- Window at ss_hot (opening 0.020 T, closing 0.407 T) and at 800 MHz tt (0.014 T, 0.396 T) out
  of the target; ff_cold opens 0.056 T early. An advance that scales with T needs the interpolated
  opening between s4 and s5 (about 0.4 of a stage), not a fixed buffer.
- fmax at ss_hot about 804 MHz (schematic): no margin for the drawn line.
- Loop at tt: measured beta 0.075 against 0.148 from the blocks, and a settled error of -17 ps.
  Seen in loop.dat (scratch analysis): per window, UP about 206-213 ps, DN 221-307 ps; vctl falls
  1.7 mV across the first window (2.3 mV expected from 94 ps x 98.4 uA / 4.05 pF) and still 1.1
  mV across the last ones (0.37 mV expected from 15 ps), then rises about 0.2 mV in the 9 ns
  between windows: a net DN charge of a few fC per window that does not come from the width
  difference, balanced by the settled error. The pump's short-pulse charge is the first
  place to look; not in the line, mux or divider.

# The ring: tv_line, tv_mux and the line bench

All figures are **schematic** (hand-written SPICE with junction areas and the wire estimates
`Cw*` in the cells, no extraction, no mismatch samples). The runs that made them:

- **The line bench**, `signoff sim signoff/tervane.toml line --corner C` (`python3 -m
  benches.line`): the ring of tv_mux and tv_line, win = force = byp = 0, ref held high through
  300 ohm; next stages as capacitors (18 fF on tap1 and tap2, 10 fF on fbk, taps1, taps4 and
  frcb, 5 fF on ref_pd and fb_pd). Each of the 32 points is a transient from an .ic kick, the mean
  period over 6 periods after 2, from interpolated rising crossings of fbk at vdd/2.
- **The window bench**, `signoff sim signoff/tervane.toml window --corner C` (`python3 -m
  benches.window`; its measurements are tested in tests/test_window.py): see "The window" below.
- **Scratch scripts** (not kept) on the bench's own functions (`ring_run`, `crossings`,
  `measure.mean_power`) with the corner headers that signoff writes: power split between line
  and mux, tap timings, single points while designing. Their figures say so.

## What was built

- `tv_line vdd vss in out tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3`: five current-starved inverting
  stages, in -> s1 -> ... -> s5, and out = NOT s5 through one inverter (3.8 / 11.4 um). Per stage:
  NMOS starver nfet_01v8_lvt 11.5/0.35 on vctl, an always-on floor nfet_01v8_lvt 3/0.35 beside
  it, PMOS starver 51.75/0.3 on vbp, switching inverter 4 / 12 um at 0.15 um. Bias: the replica
  of the NMOS pair at 1/11.5 (1/0.35 on vctl, 0.63/0.7 always-on) into a diode PMOS 4.5/0.3 (vbp).
  Bank on s1..s4: MIM 3.04, 4.3, 6.08, 8.6 um squares (1, 2, 4, 8 units of about 20.4 fF), each
  through an NMOS switch of 0.42 um a unit to vss, a minimum NMOS across each capacitor while it
  is out; a capacitor is in when its bit is 0 (code 0 slowest, 15 fastest). s5 has no bank.
  Taps: taps1, taps4 = s1, s4 through a two-inverter buffer (0.84/2.52, 2.52/7.56 um); equal dummy
  buffers on s2, s3. Window taps from two replica stages (copies of a banked stage on the same
  vctl, vbp and bits) driven by out: tap2 = NOT r1 (one inverter 1.26/2.1 um), tap1 = r2 through a
  two-inverter buffer skewed for its rise (1.26/2.1, 1.26/8.82 um).
- `tv_mux vdd vss ref fbk win force byp out ref_pd fb_pd frcb`: the select is two tristate
  inverters onto out (out = NOT ref while sel, NOT fbk while selb; data device at the rail, select
  device at out; NMOS 7.5 um, PMOS 13 um, two in series each), sel = (win AND ok) OR frc from
  selb (make before break at every release; ok, the reference-low latch: design notes, "The
  reference-low latch in the mux"), PFD gates ref_pd = ref AND win, fb_pd = fbk AND win
  (identical NAND + inverter at the mux pins), and the force flop (master-slave on fbk's fall,
  D = force OR byp, cleared while clr = ref AND NOT (byp AND frc) is high, frcb for the
  divider's reset), which serves align and bypass alike: see "Bypass through the force flop".
- Wire estimates: metal 1 / 2 at 0.16 fF/um (0.14 um wire with one neighbour at 0.3 um, from the
  kit's Magic tech file: met1 25.78 aF/um2, 40.57 aF/um fringe an edge, sidewall 44 aF/um /
  (s + 0.25 um); met2 17.5, 37.76, 50 / (s + 0.3)), lengths from a floor plan of stage cells of
  about 15 x 40 um in a U: stage outputs 20 um (3.2 fF), bank nodes 4 um plus the met3 plate's own
  capacitance (1.3 to 3.0 fF), out 40 um (6.4 fF), each tap 30 um (4.8 fF), static vctl, vbp and
  bit lines 100 um; in the mux out 15 um, ref and fbk 10 um each, sel, selb, win 10 um, ref_pd
  and fb_pd 20 um, frcb 30 um.

Why this ring (see the failures): with the wire estimates in, the earlier ring (NAND-NAND mux,
two-inverter out buffer) reached 722 MHz at ss_hot; its fixed ends were 290 of 612 ps of the
half-period. One inverting gate at each end, starvers 11.5 um wide and no bank on s5 bring the
fastest band back above 880 MHz (916 MHz).

## Figures

### Band table, line bench, schematic

Runs: `signoff sim signoff/tervane.toml line --corner C` on commit 64aa155 (the present ring).
MHz at vctl 0.4 .. 1.3 V.

| band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 221.7 .. 329.3 | 145.3 .. 232.4 | 351.7 .. 497.6 |
| 1 | 233.5 .. 346.3 | 153.6 .. 245.1 | 368.9 .. 521.0 |
| 2 | 247.3 .. 366.3 | 163.1 .. 260.0 | 390.0 .. 549.9 |
| 3 | 262.1 .. 387.1 | 173.6 .. 275.9 | 411.2 .. 578.6 |
| 4 | 280.2 .. 413.6 | 185.8 .. 295.6 | 439.9 .. 618.2 |
| 5 | 299.2 .. 440.3 | 199.4 .. 316.0 | 467.0 .. 654.5 |
| 6 | 322.4 .. 473.3 | 215.9 .. 341.7 | 501.4 .. 701.1 |
| 7 | 347.7 .. 508.1 | 234.2 .. 368.5 | 536.7 .. 747.9 |
| 8 | 381.6 .. 558.0 | 257.3 .. 408.2 | 590.6 .. 821.0 |
| 9 | 417.3 .. 606.9 | 283.7 .. 447.1 | 639.9 .. 885.3 |
| 10 | 464.1 .. 672.4 | 318.9 .. 501.8 | 706.5 .. 973.4 |
| 11 | 516.5 .. 741.9 | 358.7 .. 556.9 | 776.8 .. 1062.9 |
| 12 | 597.4 .. 856.8 | 423.2 .. 660.9 | 889.8 .. 1211.6 |
| 13 | 682.4 .. 961.2 | 489.3 .. 739.2 | 999.3 .. 1343.5 |
| 14 | 805.1 .. 1099.9 | 589.1 .. 848.8 | 1158.1 .. 1520.1 |
| 15 | 919.9 .. 1205.7 | 670.7 .. 916.4 | 1305.4 .. 1659.9 |
| fmin_mhz | 221.7 | 145.3 | 351.7 |
| fmax_mhz | 1205.7 | 916.4 | 1659.9 |
| overlap_min_pct | 56.0 | 60.1 | 53.9 |
| narrowest pair | 13/14 | 13/14 | 13/14 |
| bench wall time (2 workers) | 301 s | 331 s | 228 s |

Margins (the line's budget, stretch rows range_high_margin >= 880 MHz, range_low_margin <= 360
MHz): ss_hot's fastest band 916.4 MHz (a drawn line at 0.96 of the schematic still reaches 880 MHz, at 0.87 still 800 MHz; the kit note's 0.45-0.8 for a drawn ring would miss it), ff_cold's slowest 351.7 MHz (8.3 MHz inside the 360 MHz margin).

### The window (window bench), schematic

Runs: `signoff sim signoff/tervane.toml window --corner C` on commit 64aa155. For each reference
(50, 80, 100 MHz) the bench tunes the free ring (line bench deck) to 8 f_ref (band from bands 0 and
15 at 0.85 V, vctl by secant steps, within 0.2 %), then runs mux, line and tv_div8 from the force
flop's release for two reference cycles with injection on: the reference through 300 ohm with
100 ps edges straight onto the mux's ref pin (with 6.4 fF of wire), the next stages as the gate
loads of their input devices (the PFD on ref_pd, fb_pd and win, the output buffer on fbk, the
lock-window sampler on taps1, taps4, the logic on div and q0..q3). Opening and closing at the
mux's win pin against fbk's rising edge in the window (fbk's 8th and 16th after the restart), in
T = the mean fbk period of the five periods before the window; path = reference rising edge at
the pin to the injected edge at out (a falling crossing) less fbk's rising edge to out's falling
edge, averaged over the three cycles before the window (same run, select static in both), all
interpolated crossings at vdd/2. Both windows of a run agree within 0.001 T and 0.1 ps; the first
is printed.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| 400 MHz: band, vctl | band 6, 0.8549 V | band 10, 0.7958 V | band 0, 0.7831 V |
| 400 MHz: opening / closing (T) | 0.3481 / 0.2602 | 0.3443 / 0.2722 | 0.3549 / 0.2544 |
| 400 MHz: ref path less fbk path (ps) | 1.34 | -2.12 | 2.78 |
| 640 MHz: band, vctl | band 11, 0.8650 V | band 14, 0.6548 V | band 7, 0.8521 V |
| 640 MHz: opening / closing (T) | 0.3288 / 0.2780 | 0.3262 / 0.2996 | 0.3359 / 0.2686 |
| 640 MHz: ref path less fbk path (ps) | 1.30 | -2.64 | 2.87 |
| 800 MHz: band, vctl | band 13, 0.7968 V | band 15, 0.8150 V | band 10, 0.7844 V |
| 800 MHz: opening / closing (T) | 0.3208 / 0.2917 | 0.2959 / 0.3143 | 0.3302 / 0.2782 |
| 800 MHz: ref path less fbk path (ps) | 1.13 | -2.18 | 2.76 |
| path_diff_ps | 1.34 | 2.64 | 2.87 |
| open_frac_min | 0.3206 | 0.2958 | 0.3301 |
| open_frac_max | 0.3481 | 0.3443 | 0.3549 |
| close_frac_min | 0.2601 | 0.2721 | 0.2544 |
| close_frac_max | 0.2917 | 0.3143 | 0.2782 |
| bench wall time (2 workers) | 202 s | 210 s | 186 s |

Limits: opening 0.25-0.45 T, closing 0.2-0.35 T, path within 3 ps. The path difference follows
the two pins' edges: the mux's delay grows about 0.1 ps for each ps of input edge (20-80 %), the
bench's reference edge is the same 60 ps at every corner while fbk's scales with the corner, so
ss_hot reads negative and ff_cold positive. With equal drivers on both pins (the mux check of the
line bench, `python3 -m benches.line --mux` code, scratch run at tt on the tristate mux with 5 um
NMOS) the two paths differ by +0.18 ps (rising input) and -0.06 ps (falling). On the chip the
reference comes from tv_refbuf: its edge at the mux pin should be like fbk's at every corner
(about 60-70 ps 20-80 % at tt) for this figure to hold there.

### Bypass through the force flop, schematic

Bypass (byp, the top level's bypass) acts through the mux's force flop, the mechanism that
align uses, and not through the select: sel = (win AND ok) OR frc. The flop's D is force OR byp
(a NOR2 and an inverter before the master's clocked inverter), and its asynchronous clear is
clr = ref AND NOT (byp AND frc) = NOR(refb, bh), with bh = byp AND frc from an inverter on byp
and a NOR2 on frcb. With byp high the flop sets on the ring's first falling edge while the
reference is low, where out rises as fbk's fall makes it and then holds NOT ref; with byp and
frc high the clear is held off, so the line carries the reference (out = NOT ref) through its
high halves, and the divider stays in reset (frcb low). The logic lowers byp on a reference
fall: the clear then acts at the next reference rise, with fbk high, as align's release does,
and ring and divider restart in phase. A byp that fell while the reference is high would release
at once with fbk low (a short half-period); the logic never does so. The select gate keeps its
devices and sizes: the NOR3's third pair is tied (XMN19c's gate to vss, off; XMP19c's to vss,
on, the pull-up's series device at the rail), so selb's load and pull-up are those the window's
timing was set with.

- The release (scratch deck, not kept: the modes bench's ring restarted from the preset flop,
  band and vctl of the modes runs, injection off; interpolated crossings at vdd/2). clr rises
  98.3 / 133.2 / 74.4 ps after ref at the mux pin (tt / ss_hot / ff_cold), where one 0.84 um
  inverter's clr rose 100.9 / 134.1 / 78.8 ps; frc falls 236.6 / 346.6 / 172.5 ps after ref
  (243.9 / 353.1 / 181.4). The ring's first edges after the release move by at most 0.4 ps: the
  8th rising edge less the next reference edge -0.05 / +0.31 / -0.34 ps (+0.25 / +0.21 / -0.17).
  The NOR's PMOS (refb's at clr / bh's at the rail) are the smallest tried that keep clr as
  fast: at tt 1.68 / 1.68 um gave clr at 112.5 ps (frc 264.1), 2.52 / 2.52 um 102.9 ps, 2.1 /
  3.36 um (these) 98.3 ps, 2.52 / 3.78 um 97.2 ps.
- byp's rise against the ring's phase (scratch deck, not kept: the same ring free from the
  restart, byp rising 0.3 to 1.4 ns after the reference source's fall starts, 0.05-0.4 ns apart,
  one short run a point; the ring's fbk rises 0.15-0.21 ns after that start): the narrowest
  half-period at clkout is the ring's own at every point, 48.0 / 47.4 / 48.7 % of T (tt / ss_hot
  / ff_cold), where a select that followed byp at once gave 15.3-18.0 % at 0.4 ns, 29.4-30.2 % at
  0.5 ns, 37.7-37.9 % at 0.6 ns and 44.5-44.9 % at 0.7 ns at the three corners, and the ring's
  own from 0.8 ns on and at 0.3 ns (0.35 ns at ff_cold), where the line swallowed the runt.
- The window bench (`signoff sim signoff/tervane.toml window --corner C`, schematic, on this
  mux): path_diff_ps 1.17 / 2.73 / 2.76, open_frac_min 0.3173 / 0.2920 / 0.3272, open_frac_max
  0.3465 / 0.3424 / 0.3535, close_frac_min 0.2619 / 0.2746 / 0.2557, close_frac_max 0.2953 /
  0.3196 / 0.2809 (tt / ss_hot / ff_cold): every figure that of the fresh-clone CI run of
  commit a6043ab on the mux with byp in the select (the README's table) to the printed digit.
- The line bench at tt (`signoff sim signoff/tervane.toml line --corner tt`, schematic, on this
  mux): fmin 221.6 MHz, fmax 1203.0 MHz, overlap 56.0 %; the same bench on the mux with byp in
  the select, run beside it, read every band end the same but five, each 0.1 MHz lower, the
  printed digit (fmax 1202.9, band 15 from 918.2, band 14 to 1097.6, band 12 to 855.4, band 9
  from 416.9 MHz): the pins' flop inverters (refb, fbkb) drive 2.52 um of gate each where they
  drove 1.26. The mux's power in lock rose 3.6 / 3.4 / 3.9 uW (tt / ss_hot / ff_cold; modes
  bench: 0.248 / 0.236 / 0.262 mW against its 0.3 mW budget), fbkb's added gate toggling at
  640 MHz.
- The modes bench's bypass cases as the logic drives them: the modes note.

### Tap timing and power

Scratch script on the line bench's ring deck (next stages as its capacitors; separate supplies
for line and mux), schematic, the present ring (commit 64aa155); fbk rising at 0, interpolated
crossings at vdd/2, fractions of T:

| node, edge | tt, 640 MHz (band 11, 0.865 V) | tt, 653 MHz (band 12, 0.70 V) | ss_hot, 799 MHz (band 15, 0.815 V) |
|---|---|---|---|
| taps1 rise / fall | +0.187 / -0.296 | +0.182 / -0.291 | +0.237 / -0.242 |
| taps4 rise / fall | +0.006 / -0.516 | -0.002 / -0.520 | -0.001 / -0.531 |
| tap1 rise / fall | +0.246 / -0.218 | +0.246 / -0.220 | +0.252 / -0.196 |
| tap2 rise / fall | +0.161 / -0.377 | +0.171 / -0.387 | +0.179 / -0.365 |
| out (lin) fall, the mux's output | +0.034 | +0.035 | +0.060 |
| fbk fall: duty at fbk | -0.517: 48.3 % | -0.520: 48.0 % | -0.521: 47.9 % |
| line / mux power | 2.49 / 0.20 mW | 2.27 / 0.20 mW | 1.73 / 0.24 mW |

taps4 rises with fbk (s4 through the two-inverter buffer takes as long as s5 and the out
inverter), not a stage before it; taps1 rises a mux, a stage and a buffer after it (after the
reference's edge in the injected cycle). The budgets at 640 MHz, tt: line 2.5 mW, mux 0.3 mW. fbk's
duty is 48-48.3 % (the line and mux's share of the half-period budget is +-2 points). ff_cold was
not run for this table.

## Failures met (symptom, cause, fix)

On the present circuit (wire estimates, one-gate ends, replica window taps):

13. **The wire estimates took the fastest band at ss_hot from 816 to 722 MHz** (scratch runs of
   the line bench's points): the NAND-NAND mux (150-180 ps, mostly its first gate's 115 ps rising
   edge) and the two-inverter fbk buffer (about 140 ps) were 290 of 612 ps of the half-period.
   A 2x mux: 747 MHz. Stronger stages alone (starvers 13 um, inverter 1.25x): 795 MHz, each
   stage's larger input loading the one before. Fix: one inverting gate at each end and
   starvers 11.5 um (885 MHz; 920 MHz once s5 lost its bank).
14. **An AOI22 mux, 10 ps between its paths** in the window bench (tt, 640 MHz): its
   series-parallel pull-up let the other input's level (fbk high in the window, the reference low
   before it) set how hard the pull-up fought the switching edge. Fix: two tristate inverters;
   fbk's delay then reads 68.1-68.2 ps in every cycle whatever the reference's level.
15. **The close from s2 would wait for the reference**: in the injected cycle the line's nodes
   follow the reference's edge, so a stuck reference would hold the window open and the line
   static. Fix: the window taps from replica stages on fbk.
16. **fbk's edge slowed in the slow bands** (s5 banked like the others): the reference's path came
   4.7 ps faster than fbk's at 400 MHz, tt. Fix: s5 without a bank, the other banks 1.25x.
17. **fbk's edge sharper than the bench's reference at ff_cold** (out inverter 4.2 / 12.6 um):
   +3.9 ps at ff_cold, -2.1 ps at ss_hot. Fix: the out inverter 3.8 / 11.4 um and the mux's NMOS
   7.5 um (scratch window runs at 640 MHz: +2.9 ps at ff_cold, -2.6 ps at ss_hot).
18. **The line bench ran out of its 20 minutes at ss_hot**: 5 ps steps over 150 ns for the slowest
   bands. Fix: 8 ps steps, 2 + 6 periods, reruns of slow rings at a period / 200.

### On the earlier circuits (NAND-NAND mux, five banked stages, two-inverter out buffer)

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


## Not run, open

- No mismatch samples, no noise (`.noise`, flicker of the starvers), no extraction. The range
  margin at ss_hot is 4 % over 880 MHz: a drawn line that runs under 0.87 of the schematic misses
  800 MHz there.
- The window bench's path figure is thin at the corners (-2.64 ps at ss_hot, +2.87 ps at
  ff_cold against 3 ps): it follows the edge of the bench's reference (60 ps at every corner)
  against fbk's (which scales with the corner). On the chip the reference buffer's edge at the
  mux pin decides it.
- fbk's duty is 48-48.3 % at tt and ss_hot (one inverting gate at each end; no stage trimmed for
  it); the half-period row (modes bench) judges it at the output buffer.
- The mux checks (`python3 -m benches.line --mux`) were rerun at tt on the tristate mux with 5 um
  NMOS only (+0.18 / -0.06 ps); the force flop's hold, release and set were not rerun on the
  present mux (its code was brought to the inverting mux: out high while held, falling at the
  release). The force flop's release in the window bench (every run starts from it) restarts
  the ring at every corner.
- tv_mux's byp is the top level's bypass port, driven by the logic's falling-edge flop; a byp
  that falls while the reference is high would release the flop at once with fbk low (a short
  half-period): no bench drives it so, and the logic never does.

# Modes on transistors: tv_lockwin, the top level's new ports and the modes bench

All figures here are **schematic** (hand-written SPICE with junction areas and estimated wire
loads, no extraction, no mismatch samples), from `signoff sim signoff/tervane.toml modes
--corner C` (`python3 -m benches.modes`), two ngspice processes, one thread each. The bench and
its cases are described in the module's docstring; the measurements are `benches/modes.py`
(half-periods, the first window after a restart) and `benches/lockwin.py` (errors per window,
flags, tolerance), with known-answer tests in `tests/test_modes.py`.

## What was built

- `tv_lockwin vdd vss ref fbk taps4 win early late` (architecture, section 2; second design
  review S1). Clocked from the ring, once a window, it samples the reference itself:
  - early: the reference already high at taps4's rise inside the window (the line's buffered s4,
    one stage s5 and the out inverter less a buffer before fbk's rise), through one inverter and
    a NOR with NOT win;
  - late: the reference still low at fbk's rise inside the window, through three inverters and
    a NOR with NOT win. The late clock must be the ring's own edge: inside the window every line
    tap after fbk follows the injected (reference) edge, so a tap after fbk never sees a late
    reference. Its tolerance is gate delay, not a stage: it does not scale with T.
  - two equal static master-slave flops (transmission gates, clocked keepers), D = NOT ref.
  - outputs: **pulses**, each flop's sample gated by NOT win: high from the window's close to the
    next window's opening in each reference period whose armed edge was early (late), so a run
    of dirty periods gives one rising edge each (the logic's tv_lockdet counts them with Gray
    counters and reads the counts through synchronisers). No window (injection off), no sample:
    an output holds its last level. Unknown after power-up until the first window.
  - loads: ref and fbk each see one equal 0.84/1.68 um inverter (the mux's pins stay matched);
    win one minimum inverter; taps4 one 0.84/1.68 um inverter. Wire estimates Cw* (length x
    about 0.1 fF/um of metal 1): 2 fF on ref, fbk and win, 1 fF on each clock.
- `tv_mdll` ports: `vdd vss refin clkout bias_en b0 b1 b2 b3 vc_en tsel0..tsel7 gsel0..gsel7
  cp_en inj_en align bypass div q0 q1 q2 q3 early late` (tsel, gsel: the ladder's tap as two
  one-hot selects, each from a flop of the logic: the tap within its group, the group). bypass
  drives tv_mux's byp, which acts through the mux's force flop (the ring note, "Bypass through
  the force flop"); the divider's reset is
  rstd = frcb AND bias_en (NAND2 and inverter in the top level, second design review S2), so the
  divider is held in 0000 while the bias is off; xlw is the lock window on ref, fbk, taps4, win.
  Holdover and bypass (second design review S4): the transistor side lets vc_en drive vctl from
  the ladder with the pump's switches open (no window while inj_en is low; the pump's bias,
  cp_en, stays on from the search); the logic holds vc_en and the tap and keeps vc_en and inj_en
  from being on together.

## The modes bench

Reference buffer, mux, line, divider, lock window and output buffer into the serializer's input
(a kit clkbuf_16 and 50 fF), the ladder and the loop capacitor on vctl, the top level's reset
gate read from tv_mdll; a reference with 100 ps edges through 300 ohm; the PFD's inputs as
capacitor estimates. No pump: vctl sits on the loop capacitor, preset by secant steps to the
control voltage at which the free ring's 8th edge meets the next reference edge (within 2 ps),
and the ladder drives it in holdover and bypass. The logic is not in the bench: force (align),
byp, inj_en and vc_en come from sources with 100 ps edges through 300 ohm, timed from the
bench's own reference between windows. "Locked" in this bench is injection at a held vctl.

Bypass as tv_seq drives it (cases bypass_from_lock and bypass_from_hold_PP, one run with the
ladder, each from the previous one's locked window): tv_seq's controls come from its
falling-edge flops, CLK_Q (0.3 ns) after the reference source's fall starts (the mux's ref pin
falls 0.16-0.20 ns after that). Entry from lock (enter_bypass): on one fall inj_en low, vc_en
high and byp high together, with no align request; bypass held 2 reference periods. Entry from
holdover: inj_en low and vc_en high on the locked window's fall, the next reference edge on the
grid (its window was armed before the fall), then every edge PP % of T late, and byp high on
the moved fall: the free ring meets byp PP % of T later in its cycle than from lock (PP 10, 20,
40, 70; phase 0 is the lock case's); bypass held 1 period. Exit, each: byp low on a fall
(enter_check: the ladder stays on, injection off), align for one reference period (rise to
rise) from the next rise, inj_en high and vc_en low on the fall after the align's end (ALIGN
-> TRACK). The divider retimes inj_en at its entry to 1111, about 3.6 T after the release and
before that fall, so the first window after the release holds fbk's 16th rising edge, not its
8th (the bench checks it; align_window_misses counts it). The older bypass case (force flop set
by an align request first, byp at 3/4 of that period) stays as it was.

Figures of the bench (rows: half_period, min 40 %, from the specification; lockwin_flags,
max 0, the project's):

Runs: tt on the circuits of commit 0ef608e (tv_line after 4ba45c1, s5 without a bank), 01:33-01:50
UTC, 990 s wall; ss_hot and ff_cold on the same circuits with the bench of commit df03bb0 (ss_hot 01:51-02:06 UTC, 867 s wall; ff_cold 02:06-02:21 UTC, 923 s wall); the ring of
64aa155 (tv_mux's tristate NMOS 7.5 um, tv_line's out inverter 3.8/11.4 um) landed between
the tt run and the others, so tt's ring is the one before it.
The tt run's bench stopped at its last step ("stuck_high: no window after the reference
stopped"); every figure below it printed is in the table, and lockwin_wrong_flags is the count
that the bench of df03bb0 makes of that run's printed flags (the circuits are the same).
T = 1.5625 ns; e = the reference's edge less fbk's armed edge at the mux's pins.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctl for 640 MHz, Kt | 11, 0.8596 V, 1.025 ns/V | 13, 0.8716 V, 0.960 ns/V | 7, 0.8481 V, 1.001 ns/V |
| window (these runs): opens before / closes after fbk | 0.319 T / 0.278 T | not read | not read |
| narrowest half-period at clkout, holdover and bypass (%) | 47.69 | 43.73 | 48.11 |
| narrowest half-period, align at 6 phases incl. the reference 0.1 T early (%) | 48.84 | 47.27 | 48.60 |
| first window after each restart holds its 8th edge (8 restarts) | 8 of 8 | 8 of 8 | 8 of 8 |
| narrowest half-period, reference stuck low (%) / output edges a period | 48.56 / 8-8 | 47.28 / 7-8 | 48.26 / 8-8 |
| narrowest half-period, reference stuck high (%) / output edges a period | **14.22** / **1**-8 | **19.16** / 8-8 | 48.26 / **0**-8 (the output stopped) |
| min_half_period_pct (row half_period, min 40) | **14.22, missed** (stuck high) | **19.16, missed** (stuck high) | 48.11, met (but stuck high stops the output) |
| duty at clkout in lock (%) | 48.79-49.19 | 47.43-48.15 | 48.48-48.80 |
| lock window: early tolerance (fraction of T, ps) | 0.052 (81 ps), bracket 0.045-0.059 | 0.074 (116 ps), bracket 32 ps wide | 0.040 (62 ps), bracket 17 ps wide |
| lock window: late tolerance | 0.072 (112 ps), bracket 0.060-0.084 | 0.093 (145 ps), bracket 106 ps wide | 0.048 (75 ps), bracket 34 ps wide |
| lockwin_wrong_flags (row lockwin_flags, max 0) | **1** (stuck high: no window after the stop) | 0 | **1** (stuck high: no window after the stop) |
| lock window's power, own supply, in lock (uW; budget 50) | 30.4 | 29.5 | 32.7 |
| holdover exit: the reference against the ring at the request | 0.080 T late | 0.461 T early | 0.061 T early |

Cycles judged by the flags at tt (e/T, E early, L late): flags run -0.150E -0.021 +0.146L
+0.444L -0.059E -0.151E -0.172E -0.043; tolerance run +0.000 -0.025 +0.016 -0.045 +0.037
-0.065E +0.060 -0.085E +0.084L; stuck low: late at the 3 windows after the stop; stuck high: no
window came after the stop.
At ss_hot: flags run -0.151E -0.087E +0.127L +0.443L -0.100E -0.186E, then three windows holding
no fbk edge and -0.508E -0.767E (the ring, stepped 0.15 T early twice, followed the injected edge
only in part and fell into a run of runts: the flags were right, the half-periods of that run are
not a mode switch's); tolerance run +0.000 -0.018 +0.026 -0.042 +0.048 -0.064 +0.057 -0.084E
+0.059; stuck high early and stuck low late at every window after the stop.
At ff_cold: flags run -0.149E -0.005 +0.145L +0.444L -0.035 -0.153E -0.158E -0.013; tolerance run
-0.000 -0.025 +0.016 -0.045E +0.037 -0.065E +0.059L -0.085E +0.081L; stuck low late at the 3
windows after the stop; stuck high: the output stopped (no rising edge in one reference period)
and no window came, a missed flag.

## Runs on the latched select and the make-before-break ladder

The reference-low latch in tv_mux (design notes, "The reference-low latch in the mux") and
tv_vcinit's make-before-break enable (design notes, "Small blocks", item 11), with the bench of
commit a6dab95 (holdover holds the ladder on for 5.25 reference periods; vctl's largest move
while the ladder is on). Runs: `signoff sim signoff/tervane.toml modes --corner C` on commit
c869f4d, schematic, two ngspice processes, 278 / 278 / 290 s wall (tt / ss_hot / ff_cold), side
by side with three other benches on 8 cores.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctl for 640 MHz, Kt | 11, 0.8630 V, 0.992 ns/V | 13, 0.8742 V, 0.954 ns/V | 7, 0.8499 V, 0.998 ns/V |
| narrowest half-period, holdover / bypass (%) | 45.27 / 47.48 | 46.87 / 47.26 | 48.32 / 48.32 |
| narrowest half-period, align at 6 phases incl. the reference 0.1 T early (%) | 47.86 | 47.26 | 48.59 |
| narrowest half-period, reference stuck high / stuck low (%) | 47.69 / 47.69 | 47.26 / 47.26 | 48.33 / 48.33 |
| output edges a reference period after the stop, stuck high / stuck low | 8-8 / 8-8 | 8-8 / 7-8 | 8-8 / 8-8 |
| min_half_period_pct (row half_period, min 40) | 45.27, met | 46.87, met | 48.32, met |
| flags after the stop: stuck high / stuck low | E E / L L L | E E / L L L | E E / L L L |
| lockwin_wrong_flags (row lockwin_flags, max 0) | 0, met | 0, met | 0, met |
| lock window's tolerances, early / late (fraction of T; ps) | 0.056 / 0.075 (87 / 118) | 0.090 / 0.079 (141 / 123; late bracket 89 ps wide) | 0.031 / 0.049 (49 / 76) |
| vctl's largest move while the ladder is on, holdover / bypass (mV) | -5.84 / -1.52 | -2.09 / +0.70 | +2.00 / -2.23 |
| holdover exit: the reference against the ring at the request | 0.189 T early | 0.122 T early | 0.103 T early |
| duty at clkout in lock (%) | 47.90-48.11 | 47.43-47.98 | 48.51-48.77 |
| lock window's power (uW; budget 50) | 30.3 | 27.6 | 32.7 |
| windows holding no fbk edge (all runs) | 0 | 1 (flags run, after two 0.15 T early steps, as before) | 0 |

With the reference stuck high the mux no longer injects it (it was high when the window opened):
fbk passes, the ring runs on at 8 edges a period, and the lock window flags both windows after
the stop early. The stuck-low ss_hot count of 7 is a free-running ring drifting against the
reference's grid. The ladder's switch-on moves vctl by at most 5.8 mV (under half a tap step,
14.3 mV at tt) where it moved 32 mV before.

## Runs with bypass through the force flop and the bypass cases as tv_seq drives them

tv_mux with bypass acting through its force flop (the ring note, "Bypass through the force
flop") and the bench with the cases bypass_from_lock and bypass_from_hold_10 to _70 (above).
Runs: `signoff sim signoff/tervane.toml modes --corner C`, schematic, two ngspice processes
(TERVANE_WORKERS=2), one corner at a time, on the tree of these changes over commit 0d86022;
678 / 808 / 835 s wall (tt / ss_hot / ff_cold), beside at most one other ngspice process of
this tree and other work on the machine.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctl for 640 MHz, Kt | 11, 0.86302 V, 0.991 ns/V | 13, 0.87422 V, 0.954 ns/V | 7, 0.84985 V, 0.998 ns/V |
| narrowest half-period at clkout (% of T): holdover / bypass (force flop set first) | 45.28 / 47.69 | 46.83 / 47.24 | 48.32 / 48.32 |
| bypass_from_lock | 43.25 | 46.54 | 48.32 |
| bypass_from_hold_10 / _20 / _40 / _70 | 41.62 / 41.12 / 40.97 / 40.93 | 45.52 / 44.92 / 44.56 / 44.35 | 48.54 / 48.54 / 48.54 / 48.54 |
| the same five, up to each one's first window after its align (bypass's entry and exit) | 47.69; 45.94 / 45.53 / 45.42 / 45.39 | 47.24; 47.27 / 47.27 / 47.04 / 46.88 | 48.32; 48.54 (each) |
| align at 6 phases incl. the reference 0.1 T early | 47.86 | 47.26 | 48.59 |
| reference stuck high / stuck low | 47.70 / 47.70 | 47.26 / 47.26 | 48.34 / 48.34 |
| min_half_period_pct (row half_period, min 40) | 40.93, met (bypass_from_hold_70) | 44.35, met (bypass_from_hold_70) | 48.32, met (holdover) |
| first window after each restart holds its 8th edge (16th after the bypass cases' align) | 13 of 13 | 13 of 13 | 13 of 13 |
| windows holding no fbk edge (all runs) | 0 | 1 (flags run) | 0 |
| lockwin_wrong_flags (row lockwin_flags, max 0); tolerances early / late (T) | 0; 0.055 / 0.075 | 0; 0.090 / 0.079 | 0; 0.031 / 0.049 |
| vctl's largest move while the ladder is on, holdover / bypass (mV) | -5.83 / -1.46 | -2.17 / +0.69 | +1.92 / -2.22 |
| duty at clkout in lock (%) | 47.90-48.11 | 47.42-47.99 | 48.51-48.76 |
| mux power / ring's blocks' power, in lock (mW; row ring_power, max 4.95) | 0.248 / 3.154 | 0.236 / 2.523 | 0.262 / 4.255 |
| the bypass cases' run: CPU (s) / the other five runs' together | 472 / 555 | 614 / 738 | 637 / 754 |

"Up to each one's first window": the same records read from each case's start to 1 ns before its
first window after the align (a scratch reading, not a bench figure; at tt the same run repeated
by a scratch script, the same to the printed digit): bypass's entry, its hold and its exit lie
there, and the narrowest there is the ring's own half-period or, from holdover, the holdover's
last window before the entry (45.4-45.9 % at tt, 46.9-47.0 % at ss_hot: the ladder has moved vctl
for a period). The cases' own narrowest is at that first window: tv_seq raises inj_en on the fall
after the align's end, after the divider's entry to 1111, so the ring runs 16 periods free from
the release at the ladder's tap and the reference came 0.07 T early at tt (0.03 T at ss_hot, none
at ff_cold) and was injected as it came. The other align cases raise inj_en with the request's
end, one period sooner.

## Design failures met

See the design notes, section "Modes, the lock window and the modes bench".

## Open

- **Both tolerances are gate delays.** With s5 unbanked, taps4 leads fbk by about 20 ps; the
  early tolerance comes from two extra inverters, the late from five; neither scales with T
  (at 400 MHz the fractions fall by 0.625, at 800 MHz rise by 1.25). A buffered s3 tap would let
  the early one track T. The model bench measures both at its corner at 400, 640 and 800 MHz
  (benches/lockwin.py: a window of the ring as tv_mdll builds it, replayed into copies of the
  cell with the reference moved, bisected to 0.001 T; the loop note's block table), and the
  model takes them by frequency. At tt (`signoff sim` model bench, commit ac112f1, schematic):
  early 81.1 / 92.2 / 91.3 ps (0.0324 / 0.0590 / 0.0730 T), late 109.4 / 108.9 / 109.1 ps
  (0.0438 / 0.0697 / 0.0873 T) at 400 / 640 / 800 MHz, brackets at most 0.0008 T: nearly fixed
  delays, the early one 11 ps shorter at 400 MHz. At 640 MHz the same measurement run alone
  (schematic, band and vctl from the modes runs) read early 0.0801 T, late 0.0926 T at ss_hot
  and early 0.0374 T, late 0.0527 T at ff_cold. Read off that run's ring records (the first
  window after the restart), taps4 no longer leads fbk on the revised ring: it rises 10.7 / 2.4 /
  4.0 ps after fbk's armed edge at 400 / 640 / 800 MHz, and cke 80.1 / 69.8 / 71.1 ps after it
  (ckl 186-188 ps; refe 143 ps after ref), so at 400 MHz the early sample comes 10 ps later; the
  20 ps lead above is the modes runs' ring's.
  This bench's own tt sweep (on the ring before 64aa155, steps of 0.02 T) read clean at 0.045 T
  and flagged at 0.059 T early, clean at 0.060 T and flagged at 0.084 T late: the late figure
  lies inside, the early one at the bracket's edge.
- **The first window after an align, as tv_seq times inj_en, is the half-period row's thinnest
  point at tt, and fails it with slow held codes.** tv_seq raises inj_en on the reference's fall
  after the align's end; tv_div8 retimes it at its entry to 1111, about 3.6 T after the release,
  before that fall, so the first window holds fbk's 16th rising edge, not its 8th, and the ring
  runs 16 periods free at the ladder's tap. In the bypass cases the reference was then 0.07 T
  early at tt (40.93 %), 0.03 T at ss_hot (44.35 %), not early at ff_cold. Held codes that leave
  the ring slower than at the search's tap, still within the exit count's 3 edges in 512, cut that
  first half-period below 40 % at tt and ss_hot: the half_period row fails there
  (`signoff/pending`, entry_first_window); no case of this bench runs such codes. The bench's
  other align cases (holdover, bypass, align_PP) raise inj_en with the request's end and see the
  8th edge. Not changed here: it is tv_seq's (or tv_div8's) timing, not the mux's.
- **Not run:** 400 and 800 MHz; mismatch seeds; the pump in the loop (vctl held); the logic; the
  PFD (capacitor estimates on its inputs); a holdover longer than 5.25 reference periods; bypass
  from CALFAIL or from the search; a byp that changes while the reference is high (the logic
  never does; the ring note says what it would do).
- **Wall time:** about 16.5 minutes a corner with 2 ngspice processes in the first runs (12
  transients of 2.5-8.5 reference periods at 25-30 s a period, and a sequential set-up of
  about 3.5 minutes); 4.6-4.8 minutes a corner in the runs on commit c869f4d (the same 12
  transients in 231-241 s); 11.3-13.9 minutes a corner in the runs with the bypass cases, on a
  busier machine: their run (32.4 reference periods with the ladder) took 472-637 s of CPU, the
  bench's other five runs 555-754 s together, so it is the bench's longest run and sets its
  wall time.

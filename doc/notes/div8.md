# Timing blocks: tv_pfd and tv_div8 (notes)

All figures below are from the schematic (no layout), ngspice 45, trap integration, run with
`benches/dev/run.sh DECK CORNER` (the corner header: tt 1.8 V 27 C; ss_hot ss, 1.71 V, 125 C,
res/cap high; ff_cold ff, 1.89 V, -40 C, res/cap low). Edges are interpolated crossings at half
supply. None of these decks is a sign-off bench; the divider's own sign-off benches are `div8`
(recovery) and `window` (the window on the ring), below.

## Ports and polarities

| block | port | direction | polarity / meaning |
|---|---|---|---|
| tv_pfd | ref | in | the mux's `ref_pd` (ref AND win); rising edge sets UP |
| tv_pfd | fb | in | the mux's `fb_pd` (fbk AND win); rising edge sets DN |
| tv_pfd | win | in | window, active high; low holds both halves off (no pumping outside the window) |
| tv_pfd | upb | out | UP, **active low** (pump's PMOS switch gate) |
| tv_pfd | dn | out | DN, **active high** (pump's NMOS switch gate) |
| tv_div8 | tap2 | in | the line's window tap: fbk through one replica stage and an inverter; its fall opens the window and clocks the counter |
| tv_div8 | tap1 | in | the line's window tap: fbk through two replica stages and a buffer; its rise closes the window and clocks the arming flop |
| tv_div8 | rstb | in | active low (the mux's `frcb`); low: q0..q3 = 0000, retimed inj_en and the arming flop cleared (no window) |
| tv_div8 | inj_en | in | active high; retimed on q3's rise (entry to state 1111), so it acts between windows |
| tv_div8 | win | out | window, active high: from tap2's fall to tap1's rise in the armed period (fbk's 8th rising edge after the restart, and every 8th) |
| tv_div8 | div | out | divided clock, 50 %, same polarity as q3 (rises on entry to 1111, falls on entry to 0000) |
| tv_div8 | q0..q3 | out | Johnson state, active high: 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001 (q0 first) |

## tv_pfd

Dynamic edge-set cell per side (x precharged, y set by clk AND x AND win); reset = NOR(yu, yd)
and two inverters back to both x nodes; win in each y stack, so the window's close resets the
PFD and an early reference (ref_pd rising with win) sets UP at the opening. Output paths from a
two-inverter buffer of y: UP = inverter, inverter; DN = pass gate, inverter (one PMOS-led and one
NMOS-led stage each way, so they track); each side carries the other path as a dummy.

Deck `benches/dev/pfd.sp` (schematic): six 80 MHz cycles through a kit-gate stand-in of the mux's
AND gates, 300 ohm sources with 80 ps edges, each output loaded with a pump switch gate (upb: pfet
4/0.15, dn: nfet 2/0.15) and 4 fF. Onset skew = t(dn rise) - t(upb fall) for simultaneous ref and
fb; release skew = t(dn fall) - t(upb rise). Widths are the time each output is active.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| both-on (reset) pulse, UP / DN (ps) | 217.3 / 217.6 | 273.2 / 273.5 | 166.6 / 166.6 |
| onset skew (ps) | +1.22 | +1.02 | +0.53 |
| release skew (ps) | +1.48 | +1.35 | +0.46 |
| ref precedes fb by 100 ps: UP / DN width (ps) | 295.8 / 195.6 | 329.2 / 226.8 | 253.9 / 153.4 |
| fb precedes ref by 100 ps: UP / DN width (ps) | 205.1 / 306.2 | 235.0 / 338.1 | 165.5 / 266.0 |
| early ref (high before the window): UP width (ps) | 292.2 | 348.1 | 245.3 |
| late ref (after the close): DN ends after win falls (ps) | 244.9 | 305.4 | 199.1 |
| supply power, 80 MHz, six windows (uW) | 52.8 | 49.6 | 56.7 |

Between windows upb stays at 1.80 V and dn at 0 V (tt). The reset pulse meets 150-250 ps at tt;
it scales with the gates (273 ps at ss_hot, 167 ps at ff_cold). Not run: mismatch seeds (skew
spread), the real pump's switch gates (the dummies Cwdumu/Cwdumd carry 12 fF; set them to the
pump's switch gate plus wire once the pump is fixed).

### Failures met (PFD)
- **Reset pulse 450 ps.** Symptom: both-on 520 ps, the window's close (not UP AND DN) ended
  the pulses. Cause: four inverters of l = 0.5 um in the reset chain (about 110 ps each). Fix:
  two minimum-length inverters; the NOR and the cells make up the rest (217 ps at tt).
- **Output edges of 150 ps and 18 ps skew.** Symptom: dn rose 18 ps before upb fell. Cause: the
  first inverter (1/2.5 um) drove the second inverter, a pass gate and a 12 fF dummy; the pass
  gate path was much faster than the inverter path. Fix: a two-inverter buffer of y, then the
  split, sized below.
- **Skew moved 9 ps over the corners.** Symptom: with DN = inverter + pass gate and UP = two
  inverters the onset skew spanned -3.6..+1.8 ps and the release -0.3..+6.6 ps over tt, ss_hot,
  ff_cold; a cross-coupled pair between the complementary outputs made it worse (3.7..18 ps).
  Cause: the DN path had two PMOS-led stages for its set edge and the UP path one PMOS- and one
  NMOS-led stage. Fix: DN = pass gate then inverter (NMOS-led then PMOS-led), UP = inverter,
  inverter (PMOS-led then NMOS-led); the eight sizes of the two paths from two Newton steps on
  the six skews (three corners, onset and release): all within 1.5 ps.
- **Late reference pumped UP.** Symptom: upb fell in the "late reference" cycle. Cause: a bench
  error (the reference edge was placed inside the window). Fix: the bench's edge moved after the
  close.

## tv_div8

TSPC flops (9 devices plus a reset PMOS and series reset NMOS on qb, and a static q driver).
Johnson counter of four flops clocked by clk = NOT tap2 (three inverters): it steps at the
opening of every period's window slot. Feedback d0 = NOR(q3, qb1 AND q2) (AOI21): equal to NOT q3
on the eight valid states; the eight others reach the valid cycle within 5 clocks. inj_en is
retimed by a flop on q3's rise (entry to 1111) and cleared by rstb.

The window (architecture, section 1, revised at the design review, T1). Both taps come from the
line's replica stages on fbk (see the ring's notes), so both ends track the period and both come
from the ring's own edges, launched before the window opens:

- tap2 falls a stage and an inverter after fbk's fall (about 0.36-0.40 T before fbk rises) and
  rises as long after fbk rises; tap1 rises two stages and a buffer after fbk rises (about
  0.20-0.24 T) and falls half a period later. "tap2 low or tap1 low" covers the whole window
  without a gap (tap1 falls before tap2 rises): more than the half-period that a gate of two
  50 % ring signals can give.
- win = NOT(armb OR (tap2 AND tap1)), one AOI21 into the mux's select NOR, its PFD gates and the
  PFD (armb PMOS 12 um at the supply, tap2 PMOS 8 um at the output; tap1 NMOS 3 um over tap2's).
- The arming flop clocks on tap1's rise (the close, through two inverters), D = S7 AND en (q3 AND
  qb2 AND en), armb = NOT q: armb changes only in the gap from one close to the next opening
  (about 0.4 T), so it is stable across every window slot; reset gives armb high (disarmed).
  Counting: the first counter clock comes about 0.64 T after the restart's reference edge (the
  reset is released about 0.2 T after it); clock k gives state k mod 8, the counter reads S7
  after the opening of fbk's 7th period, the arming flop takes it at the close after fbk's 7th
  rising edge, and the window surrounds fbk's 8th rising edge; at the next close it reads S0.
- A late or missing reference: the close does not wait for the injected edge (it comes from
  fbk's rise through the replica stages), so the mux returns to fbk and the line's own edge
  follows (a longer half-period), and the PFD is reset at the close.

Wire estimates: clk 25 um (4 fF), win 40 um to the mux and the PFD (6.4 fF), div and q0..q3 30 um
toward the logic (4.8 fF each), armb 10 um, the flops' qb 5 um and inner nodes 2 um, the decode
and clock buffers' nodes 2-5 um (0.16 fF/um; the ring's notes give the basis).

### Recovery from the 16 power-up states (row div8_recovery)

`python3 -m benches.div8` writes its own decks (four decks of four dividers, two at a time): each
divider preset by .ic to one state of its four counter flops, clocked at 640 MHz (tap2 and tap1
from 80 ps sources through 300 ohm and two kit inverters each, tap2 rising 0.14 T and tap1 0.25 T
after the phase of fbk's rise, as on the line), rstb and inj_en high; after 10 clocks q3's next
three rising edges must be 8 clocks apart, q3 high 4 clocks, and win's first and third openings 16
clocks apart (0.05 clock tolerance). Schematic:

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| states_failing | 0 | 0 | 0 |
| how | all 16 in one deck (the bring-up deck the bench used to read, same dividers and drive; 42 min wall) | the bench's four decks of four, one at a time (294-342 s each) | the bench's four decks of four, one at a time (307-368 s each) |

All on the present tv_div8 (commit acb52ba), schematic, with corner headers written here in the
form of signoff's (the kit's model files for the corner, its temperature and supply). The bench
itself, `signoff sim signoff/tervane.toml div8 --corner tt` on commit 5357065: states_failing = 0
in 594 s with two workers (about 5 minutes a four-divider deck under this machine's load); not
run through signoff at ss_hot and ff_cold.

Input loads this block puts on the line: tap2 2.5 um (clock inverter) + the window gate's 8 um
PMOS and 3 um NMOS; tap1 2.5 um (arming clock) + 3 um PMOS and 3 um NMOS; rstb six flops' reset
devices; inj_en one flop input.

### The window on the ring (rows window_path, window_open_*, window_close_*)

See the ring's notes, section "The window" (window bench, schematic, three corners, 400, 640 and
800 MHz).

### Failures met (divider, this circuit)

- **A window closed by a tap of the line would wait for the reference.** The first plan took the
  close from s2 (tap1 = s2 buffered): in the injected cycle s2 follows the reference's edge, so a
  reference stuck low would hold the window open, the line static, and the divided clock (and
  the loss-of-reference detector on it) stopped. Fix: both window taps from replica stages on
  fbk (tv_line).
- **The counter's clock could not stay where it was.** The old window (NOR3 of two taps and the
  arming decode) needed the state stable from the opening to the close; the new window spans
  0.55-0.8 T, and the counter's old clock (tap2's rise, about 0.5 T after fbk) would have fallen
  near its ends. Fix: the counter clocks on the opening edge itself and an arming flop on the
  closing edge holds armb across the window slot.

### Earlier circuits

The bring-up decks `benches/dev/div8_loop.sp`, `div8_ring.sp` and `div8_freq.sp` and the figures
of the sections below were made on the earlier divider (NOR3 window of the line's s2 and s3
taps, counter on tap2's rise); they were not rerun on the present circuit and are kept as the
record of that design. The 16-state deck `benches/dev/div8_states.sp` named there is gone: the
div8 bench writes its decks itself.

## tv_div8 before the revised window (record)

TSPC flops (9 devices plus a reset PMOS and series reset NMOS on qb, and a static q driver),
clocked by tap2 through two inverters. Johnson feedback d0 = NOR(q3, qb1 AND q2) (AOI21): equal
to NOT q3 on the eight valid states; the eight others reach the valid cycle within 5 clocks.
arm = NOR3(q0, q3, enb) (state 0000 and injection on); win = NOR3(NOT arm, tap1, tap2) in one
stage, tap2's PMOS at the output. The retiming flop of inj_en clocks on q3's rise and is cleared
by rstb, so no window opens during the restart (state 0000 with both taps low).

Edges (T = output period, fbk rising at 0): tap2 falls one stage minus the tap buffer before fbk
rises (the opening), tap1 rises dm + 2 stages + the tap buffer after (the closing), tap2 rises
about 0.45-0.55 T after (the counter's clock: state changes only while tap2 is high, when the
window gate is shut). Clock edge k after the restart gives state k+1 mod 8, so state 0000
returns after the 8th clock and the window surrounds fbk's 8th rising edge.

### Recovery from the 16 power-up states
Deck `benches/dev/div8_states.sp` (schematic): 16 dividers at 640 MHz clocks, each preset by .ic
to one state, rstb high; after 10 clocks each must show q3 rising every 8 clocks, high 4, and win
opening every 8 clocks. Each divider has its own tap drivers. Result (final circuit): states_failing = 0 at tt, ss_hot
and ff_cold; all 16 states reach the valid sequence (the last within 5 clocks by the feedback's
truth table) and the window opens once per 8 clocks.

Input loads this block puts on the line (gate widths): tap2 11.4 um (clock inverter 0.84/1.68,
window NOR3 8 um PMOS and 0.84 um NMOS), tap1 11 um (8 um PMOS, 3 um NMOS), about 17-20 fF
each with the wire; the line's tap buffers (0.84/1.68 um output stage) were sized for 10 fF.
rstb: 5 flops' reset PMOS and NMOS (about 6 um); inj_en: one flop input (1.4 um).

### Window on the real ring
Deck `benches/dev/div8_loop.sp` (schematic: tv_refbuf, tv_mux, tv_line, tv_div8, tv_pfd,
tv_outbuf with 60 fF): xmux.frc preset by .ic, released by the reference's rising edge; vctl
bisected (inj_en low) so that the free ring's period over cycles 1-8 is 1/(8 fref); then inj_en
high; window edges against fbk's 8th (and 16th) rising edge after the restart.

Runs (deck `benches/dev/div8_loop.sp`, schematic, tv_line at commit 05ebc56, tv_mux at 91334b0;
band as given, vctl from the bisection; opening = advance of win's rise before fbk's 8th rising
edge, negative = after it; closing = lag of win's fall after that edge; T = fbk's mean period):

| corner | f_out (MHz) | band | vctl (V) | opening (T) | opening (ps) | closing (T) | divider power (uW) |
|---|---|---|---|---|---|---|---|
| tt | 640.0 | 11 | 0.940 | -0.046 | -72 | 0.401 | 159 |
| tt | 799.9 | 13 | 0.777 | -0.085 | -106 | 0.422 | 199 |
| tt | 393.0 (band 5 at 1.30 V; 400 not reached) | 5 | 1.300 | +0.011 | +28 | 0.310 | 99 |
| ss_hot | 640.0 | 13 | 0.888 | -0.091 | -143 | 0.440 | 148 |
| ff_cold | 640.0 | 6 | 1.293 | -0.007 | -11 | 0.363 | 174 |

vctl came from the bisection runs of the same deck (inj_en low) on the circuit before the last
change of the arming path; the final runs were made with `vfix` at those values (the arming
path does not load the ring). fout is the measured mean over cycles 1-8.

One run on the next line commit (tv_line b9dab57, 3:1 tap buffers; tv_mux 91334b0), tt,
640.1 MHz, band 11, vctl 0.923 V (bisected): opening -0.058 T (-91 ps), closing 0.387 T,
divider 159 uW; the reference edge 216 ps before fbk's 8th rising edge.

The second window (fbk's 16th edge) repeats the first within 0.001 T in every run. Target:
opening +0.03..+0.05 T, closing 0.2..0.35 T. **Neither is met at 640 MHz tt.**
Other figures of the 640 MHz tt run: div duty 50.2 %; frcb rises 244 ps after the reference
edge (343 ps at ss_hot) and the first counter clock (tap2's rise) comes 0.58 T after it (0.72 T
at ss_hot), so the release always precedes the first clock. The reference edge arrives before
fbk's 8th rising edge by 199 ps (tt 640), 277 ps (tt 800), 447 ps (ss_hot), 38 ps (ff_cold),
with the ring's free period tuned to 1/(8 fref): the ring's first period after the restart is
long (see the failures).


### Failures met (divider)
- **The window opens after fbk's edge.** Symptom: on the real ring at 640 MHz tt the window
  opened 97 ps after fbk's 8th rising edge (first gate) and 72 ps after it (final circuit), where it
  must precede by 47-78 ps. Cause: the opening is tap2's fall plus the window gate; tap2 falls
  only 7 ps before fbk rises, because the line's tap buffer (0.42/0.84 then 0.84/1.68 um into
  this block's ~13 fF) takes about 116 ps while a stage takes about 123 ps; the window gate adds
  about 75 ps into ~35 fF (the mux's select and PFD gates and the PFD's win input). A
  3-stage gate (small NOR3, two inverters) was slower (-131 to -144 ps); a NOR3 twice as wide
  gained 27 ps but slowed tap1 and the closing. A what-if with a tap buffer of 1/3 then 3/6 um
  (not the line's design; a copy in build/) still opened 26 ps late. Not fixed in this block:
  see "What would change".
- **The first cycle after the restart is 186 ps long.** Symptom: fbk's first rising edge after
  the restart came 1748 ps after the reference edge (T = 1562.5 ps at 640 MHz) while the next
  seven periods were 1562 ps; the reference edge then falls 187 ps (0.12 T) before fbk's 8th
  rising edge, before the window. Cause: in tv_line/tv_mux, not in this block: the line's
  first edge after being held (lin rise to fbk fall 786 ps against 616 ps later) and the mux's
  first fbk-to-out edge (220 ps against 163 ps). Reported to the line and mux, not fixed here.
- **16-state bench: windows twice per 8 clocks at ss_hot.** Symptom: 13 of 16 dividers opened
  the window every 4 clocks. Cause: the bench drove all 16 dividers' taps from one kit inv_4;
  at ss_hot the tap edges were too slow for the one-stage window gate. Fix: each divider gets its
  own 300 ohm and two kit inverters; all 16 recover.
- **1 GHz at ss_hot: a runt and a second window every 8 clocks.** Symptom (deck
  `benches/dev/div8_freq.sp`, tc = 1 ns, ss_hot): the window opened twice per 8 clocks; q0..q3
  were right. Cause: the arming path tap2 rise -> clk -> q3 -> arm (NOR3) -> c (inverter into
  the 16 um PMOS) took 688 ps, past T/2 = 500 ps, so c changed after tap2 had fallen, inside the
  next NOR(tap1, tap2) pulse. Fix: c = NAND3(qb0, qb3, en) straight from the flops' qb nodes
  (one stage earlier than q, no inverter), a stronger clock buffer (0.84/1.68 then 2.5/5 um) and
  q drivers (1.26/2.52 um): 428 ps (entry) and 432 ps (exit), 92 and 76 ps before tap2 falls.
- **Bisection converged to vctl = 0.4 V.** Symptom: vctl_set 0.40 with meas errors "out of
  interval". Cause: a ring too slow for 8 rising edges inside the run counted as fast. Fix: the
  bisection run is 14 target periods long.

### Clock range
Deck `benches/dev/div8_freq.sp` (schematic, one divider from the invalid state 0101, taps from
sources through two kit inverters): at 1 GHz (tc = 1 ns) and 300 MHz (tc = 3.333 ns), at ss_hot
and ff_cold, q3 has period 8.000 clocks, high 4.01-4.05 clocks, and the window opens once every
8 clocks (final circuit). The ring itself was not run at 300 MHz or 1 GHz (outside the line's
400-800 MHz range).

### What would change
The opening cannot track the period: its advance is one stage (about (T/2 - dm)/5) less fixed
delays (tap buffer, window gate), so its share of T falls toward 800 MHz and rises toward
400 MHz, and the fixed part moves with the corner. To bring it into 0.03-0.05 T:
1. Put the same fixed delay in the feedback path: a non-inverting buffer between s5 and the
   mux's fbk pin (or an s5 stage loaded so that it is slower by the tap buffer plus the window
   gate) leaves the advance at about one stage less (tap buffer + gate - fbk buffer), which then
   scales with T. This is a line change.
2. Faster tap buffers (50 ps into 15 fF) and a tap buffer whose first inverter switches early on
   s4's fall; a faster mux (its fbk-to-out delay is about 150 ps: it also pushes the closing to
   0.40 T, past 0.35 T).
3. In this block: a lighter window load (the PFD's win devices), or win gating that takes s4
   itself (a port change).

### Window after the line's fbk buffer (tv_line commit 68cc1cc)
The line's `out` now passes s5 through the tap buffer, tap2's buffer is skewed for its fall and
tap1's for its rise; this block's window gate has 12 um tap PMOS (8 before). Deck
`benches/dev/div8_loop.sp` (schematic; stop times now whole ns; it also prints the first
period's excess after the restart). Per corner and frequency: see the ring's notes, section
"Window timing and the restart". At 640 MHz tt, band 12, vctl 0.881 V: opening +0.039 T
(61.6 ps), closing 0.325 T, tap2 fall -> win rise 61 ps, tap1 rise -> win fall 47 ps, divider
164 uW; the reference edge 3 ps after fbk's 8th rising edge (first period -3.5 ps from the
steady one). In the loop bench at tt: opening 0.045 T before fbk, closing 0.317 T.

### Failures met (divider, continued)
- **Deck ended with 'timestep too small'** at the free-ring run's stop time (t0 + 14 T, not a
  whole ns). Fix: stop times rounded up to whole ns.
- **A `let` after a later `tran` was empty** (the first-period figure): vectors from `let` belong
  to the plot of their run. Fix: kept in a `set` variable, echoed at the end.

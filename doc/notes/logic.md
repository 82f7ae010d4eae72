# The logic: tv_logic and its bench (notes)

SystemVerilog in `rtl/`, one module a file: `tv_logic` (top), `tv_seq` (sequencer, search,
modes), `tv_count` (the search's edge counter), `tv_lockdet`, `tv_lor`, `tv_regs`, and two small
helpers, `tv_sync` (two-flop synchroniser) and `tv_rst_sync` (a domain's reset). The plan is the
architecture, section 2; the ports are its section 3. Figures below say which run made them; all
come from the event model (`tervane_model.Mdll`) with the RTL in Icarus 13, not from transistors.

## Ports

| port | dir | meaning |
|---|---|---|
| ref_clk | in | the reference (logic's clock pin) |
| rst_n | in | asynchronous reset, active low; each clock domain leaves it through its own synchroniser |
| div, q[3:0] | in | the divider's divided clock and Johnson state (bit k = q_k), asynchronous to ref_clk |
| early, late | in | the lock window's pulses (one a window cycle at most), asynchronous to ref_clk |
| reg_wr, reg_addr[2:0], reg_wdata[7:0] | in | register write port, sampled on ref_clk's rise |
| reg_rdata[7:0] | out | register read, a combinational read of reg_addr |
| bias_en, b[3:0], vc_en, tsel[7:0], gsel[7:0], cp_en, inj_en, bypass | out | the analog blocks' controls, retimed on ref_clk's fall (mid-way between windows in lock); tsel and gsel: the ladder's tap, one-hot each (below) |
| align | out | the align request, high from one ref_clk rise to the next |
| locked, lol, lor, cal_fail | out | status: locked; lost lock (from a loss of lock until lock again); no reference (tv_lor's flag, live); calibration failed |

inj_en is ANDed with tv_lor's flag after its flop: the mask has no clock in its path. cp_en
(the pump's bias) is not masked: with inj_en low no window opens and the pump's switches stay open.

**The ladder's selects (the design review, W6).** The tap code (0..63, 0.4-1.3 V) leaves the
logic decoded, as the ladder's two 3-to-8 decoders once in `tv_vcinit` did: `tsel[k]` high when
code[2:0] == k (the tap within its group of 8), `gsel[g]` high when code[5:3] == g (the group).
The decode sits before the falling-edge flops that retime the other controls, and each of the 16
selects is its own flop's output with no gate after it, so a code change moves each select once,
on the reference's fall, and no decode glitch reaches a ladder gate (the ladder's
make-before-break handles the flops' own skew). Reset: code 32, `tsel[0]` and `gsel[4]` (two
set flops, the other 14 cleared). The rising-edge code (`t_code`, `u_seq.t_r`) stays for the
search and the register read (TAP).

## Sequence (tv_seq)

| state (code) | controls | leaves to |
|---|---|---|
| BIAS (1) | bias_en, ladder on at tap 32, band 8; the pump's bias off | SEARCH after 104 reference cycles (1.04 us at 100 MHz, the fastest reference; 2.08 us at 50 MHz) |
| SEARCH (2) | ladder on, the pump's bias on, injection off | ALIGN (or HOLD/BYPASS if that mode is set); CALFAIL |
| CALFAIL (3) | cal_fail; ladder on at tap 32; the pump's bias and injection off | SEARCH on a restart command; BYPASS if that mode is set (cal_fail cleared) |
| ALIGN (4) | ladder on at the kept tap; after the pump's settling wait (below), 16 cycles, then align for one reference cycle | TRACK |
| TRACK (5) | ladder off and injection on (vc_en falls and inj_en rises on one reference fall); lock detector on | LOCKED after 64 clean cycles; SEARCH on loss of reference or after 1000 cycles unlocked |
| LOCKED (6) | locked | SEARCH after 4 dirty cycles in a row (lol) or on loss of reference; HOLD, BYPASS by mode |
| HOLD (7) | injection off; ladder on at the held band and tap | CHECK (mode locked), BYPASS |
| BYPASS (8) | bypass; injection off; ladder on at the held tap | CHECK (mode locked), HOLD |
| CHECK (9) | one count with the held codes, injection off | ALIGN within 3 edges of 512 (0.59 %), else SEARCH |

**The pump's bias (the design review, V3).** tv_pump's `en` (cp_en) gates the pump's whole bias:
its input diode, both self-biased cascode references, the trim sink, the op-amp's and the
follower's bias. cp_en is high from the start of every SEARCH through ALIGN, TRACK, LOCKED, HOLD,
BYPASS and CHECK, and low only in reset, BIAS and CALFAIL, so the bias settles with the pump's
switches open (with inj_en low tv_div8 arms no window, and tv_pfd holds UP and DN off while win
is low) and is running before the entry to TRACK. A saturating counter of reference cycles since
cp_en rose (`u_seq.cp_cnt`, cleared while it is low) holds ALIGN's count until it reaches
CP_SETTLE = 320 (3.2 us at 100 MHz, the fastest reference; 6.4 us at 50 MHz), a parameter of
tv_seq that must exceed the pump's start (the model's `bias.pump_startup_s`) at every corner.
After a search the wait is long over (from cp_en's rise to inj_en's, 7.8-17.4 us in the cold
starts below); it holds on CALFAIL -> BYPASS -> CHECK -> ALIGN, where inj_en rises CP_SETTLE +
16 + 2 reference cycles after cp_en.

**Search.** Binary search of the band with the ladder at tap 32, then of the tap in that band,
each trial a count of ring edges over M = 64 reference cycles against 8 M = 512. A trial that
reads fast (count > 512) clears its bit. In a binary search the code just above the result is
always among the trials, so the nearest of the tap trials is kept (a tap step of the example
ladder is up to 0.96 % of frequency at the tuning curve's steepest, so the result alone could
sit a whole step off). The band's last trial, when it keeps its bit, is the tap search's first
(same band, tap 32) and is not repeated. If every tap trial reads slow and tap 63 is more than
3 edges slow, the band above is searched (fast at tap 0: the band below), one way only; past
band 15 or 0 the search ends in CALFAIL. Trials: 4 band + 6 tap (+ 1 for tap 0, + 7 a band
retried); each is a settle (4 cycles after a band change, 16 after a tap change: the ladder's
settling), the counter's handshake and 67 cycles of count (the gate, and one edge for the count's register before its subtraction).

**Time-outs (second design review, S4).** The wait for the counters' handshake (128 cycles) and
for a count's end (80 cycles) are timed out: in SEARCH the search restarts, the fourth in a row
ends in CALFAIL (a ring that does not run); in CHECK it goes to SEARCH. TRACK not locked in 1000
cycles goes to SEARCH. No state waits on the divided line without a bound.

**Modes** are taken from the register between windows: the state changes on a reference rise
and the controls follow on the next fall. A mode written during a search acts when the search
ends. On loss of reference the logic does not enter holdover: the mask holds injection off at
once while the reference is gone (the reference domain has no clock then; tv_div8 retimes inj_en
at its next q3 rise, so at most the window already armed opens once more), the pump's bias stays
on, and once the reference is back the relock path runs (search, align, track); the ladder is not
driven while the reference is absent.

## The count (tv_count; the design review R2, the second design review S5)

Two coarse counters in the divided-line domain, enabled by `run` through a two-flop
synchroniser on div and held at zero while it is low: g counts div's rises (Johnson index 3 -> 4),
h its falls (index 7 -> 0). The reference domain samples q, g and h together at every reference
edge (two flops each). With index j of the sampled q, the ring edges since the counters started
are 8 h + j, read for j in 2..5, or 8 (g + [j < 4]) + j, read for j in 6, 7, 0, 1: the counter read
is never the one in motion (at least two ring periods from its change), and its carry comes from
the same sample of q. The count is E(B) - E(A) over the gate's two reference edges A and B = A + 64,
exact to one ring edge in 512 from all 8 starting states. The handshake is four-phase: `run` is
raised again only after the divided-line domain has acknowledged its lowering, so a quick off and
on can never read counters that were cleared behind a stale acknowledgement.

Why two counters: a single counter gated by a synchronised enable starts on the first or the
second div rise after the gate's edge, depending on how its synchroniser resolves, and that choice
cannot be read from a separate sample of q (another flop, another instant): plus or minus 8 edges.
Sampling a running counter instead leaves one Johnson state (the one just after its clock) where
the counter may or may not have moved; a second counter on the other edge of div is still there.

**A ring edge on a gate edge.** A ring edge inside a sampling flop's aperture at A or B is
resolved either way: q reads the state before or after it, one bit apart (Johnson), so E moves by
exactly that one edge, and the counter read for either index is the still one (at the edge 7 -> 0,
where h moves, both index 7 and index 0 read g). The count is then the ring edges between the
instants at which the flops resolved: with the edge on B, 408 or 407 where the edge's side is
undecided, each exact for its side; never 400 or 416. In the bench's simulation (1 ps grid, every
event of one instant driven before the flops sample) an edge driven in the instant of a reference
rise is in that rise's sample; the case count_ties puts ring edges on, and 1 ps either side of,
the gate edges and checks the known answers (below).

For the flow: div clocks g (rise) and h (fall); the reference domain's first sampling flops of g
and h need their bits' skew held under about one ring period at 880 MHz (a max-delay constraint
on those paths); q needs none (one bit moves at a time).

## Loss of reference (tv_lor), lock detector (tv_lockdet)

tv_lor: a toggle at every reference rise, sampled on div's rise through two flops; two div
periods in a row without a change (armed: align, track, locked) set the flag, on the 5th divided
rise after the last reference edge (4 whole divided cycles, two of them in the synchroniser). The
flag clears when the reference domain disarms it, at the start of the relock search.

tv_lockdet: early and late each clock a 2-bit Gray counter; the reference domain samples both
through two flops, and a cycle is dirty when either moved since the last sample (up to three
pulses between samples still read as a change). 64 clean cycles in a row: lock; 4 dirty in a row:
lost.

## Registers (tv_regs)

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | RW | [1:0] mode: 0 locked (normal), 1 holdover, 2 bypass; a write of 3 (reserved) leaves the mode unchanged. [7] write 1: search again (clears cal_fail). Other bits read 0 |
| 1 | STATUS | R, W1C | [0] locked, [1] lol (sticky), [2] lor (sticky), [3] cal_fail, [7:4] state (codes above); write 1 to bit 1 or 2 to clear it |
| 2 | BAND | R | [3:0] band in use, as the sequencer holds it on the rising edge (the analog side sees it on the next falling edge) |
| 3 | TAP | R | [5:0] ladder tap in use, likewise from the rising edge |
| 4 | COUNT | R | last count less 512, two's complement, saturated at +-127 |
| 5-7 | - | - | read 0; writes ignored |

Writes to read-only registers and unknown addresses change nothing. Every register resets.

## The bench (tb/, benches/logic.py)

`python3 -m benches.logic` (signoff's `logic` bench): the reset test in Icarus, then tv_logic
built once and the cocotb cases in two simulations side by side, the RTL closed through
`tervane_model.Mdll`. Each case counts its failed checks; an exception, a missing case or a
failed cocotb test with no failed check is a failure; a simulation that cannot run or a garbled
result exits non-zero. What benches/logic.py reads is tested in tests/test_logic_parse.py.
Watched at every event of every case: injection never on with lor or bypass; injection and the
pump's bias off in cal_fail, from the reference fall after its rise (cal_fail rises on a
reference rise, the controls follow on the fall); bypass changing only in the instant of a
reference fall (tv_mux's force flop takes it while the reference is low); ladder and injection
never on together; inj_en
rising only once cp_en has been high, without a break, for the parameters' bias.pump_startup_s
(model time); no output unknown after the reset; the ladder's selects exactly
one-hot each (none or two high, or X/Z, is a violation, and the model's tap is then left where
it was; otherwise the harness decodes them into the model's tap code, tb/selects.py), moved only
in the instant of a reference fall or of reset, and at each fall carrying the sequencer's code
(`u_seq.t_r`); and every count of tv_count
equals the ring edges that the bench drove between the gate's two reference edges, by the rule of
tb/gate.py: an edge driven in the instant (the simulator's picosecond) of a reference rise is before
that rise's sample, at the opening A (not counted) as at the close B (counted). Its known answers
are in tests/test_gate.py.

Parameters: measured at each corner, tests/cases/params_tt.json, params_ss_hot.json and
params_ff_cold.json, copied by scripts/take_params.py from block-measurement runs on the schematic
(each file's 'about' names its run); tt is the typical one (all cases), the others add the cold
starts. The model bench runs tb/coldstart.py on the files it measures at each corner.

Run: `signoff sim` of the `logic` bench on a copy of signoff/tervane.toml under build/cfg/, on
commit 185af01, 2 simulations side by side on a shared 8-core machine, 69 s wall: 13 cases, 425
checks, failures = 0, reset_unknown_outputs = 0, rows logic_bench and logic_reset met. Model with
the RTL, measured parameters:

| case | checks | failed | figures |
|---|---|---|---|
| cold_start (3 corners x 50, 80, 100 MHz) | 63 | 0 | lock time below; search residual -0.29..+0.48 % |
| count_sign: ring +-0.5 %, +-1.6 % (R2) | 21 | 0 | count less target read +2/-3 and +8/-8 (expected +-2.56, +-8.19); 0.5 % aligns, 1.6 % searches |
| cal_fail: reference 1.25x above the fastest band, 0.8x below the slowest | 14 | 0 | cal_fail, injection and pump off 300 cycles, restart answered |
| lor_high, lor_low (R6) | 15 + 15 | 0 | lor 4.2 / 4.6 divided cycles after the last reference edge, mask in the same instant; relock 10.5 us |
| holdover: 100 us, exit's count check (R10, S4) | 12 | 0 | exit count -1 (within 3 edges); every switch 0.25-0.75 T_ref after the reference's rise |
| bypass: 5 us, exit's count check | 13 | 0 | divider held; exit count +0; through check and align |
| reset_search | 5 | 0 | controls off in reset; lock 11.8 us after the release |
| registers | 11 | 0 | unknown addresses read 0; reserved mode ignored; lock kept |
| count_states (S5) | 12 | 0 | counts opened at all 8 Johnson states, every one exact |
| count_ties (S5): ring edges on and 1 ps beside the gate edges | 227 | 0 | 56 exit-check counts, every one its known answer (table below) on the RTL and the bench; ties placed within 0.0001 ps |
| lol: the reference steps 5 % in lock | 10 | 0 | lol 8 reference cycles after the step; search; lock again; sticky bit |
| ring_stopped: the divided line held (S4) | 7 | 0 | four handshake time-outs, cal_fail after 702 reference cycles; a restart locks once the line runs |

Lock time from rst_n's release to locked (same run; model with the RTL, measured parameters):

| corner | 50 MHz | 80 MHz | 100 MHz |
|---|---|---|---|
| tt | 20.65 us | 11.82 us | 10.33 us |
| ss_hot | 18.91 us | 11.82 us | 9.46 us |
| ff_cold | 20.65 us | 12.91 us | 9.50 us |

After the count's register before its subtraction and the register read of band and tap from
the rising-edge codes (the flow note, failures 1 and 2), `make logic` on commit 1b684c9 (the RTL of 7a992de; 2
simulations side by side, 34 s wall, shared 8-core machine): 13 cases, 425 checks, failures = 0,
reset_unknown_outputs = 0. Each trial is one reference cycle longer, so lock takes 0.1-0.2 us
more:

| corner | 50 MHz | 80 MHz | 100 MHz |
|---|---|---|---|
| tt | 20.85 us | 11.93 us | 10.43 us |
| ss_hot | 19.09 us | 11.93 us | 9.55 us |
| ff_cold | 20.85 us | 13.03 us | 9.55 us |

Relock after a lost reference 10.64 us (was 10.5 us); lock 11.93 us after a reset's release (was
11.8 us). The table above and the case table are the run of 185af01.

count_ties (same run): after a lock at 80 MHz and 40 reference cycles of holdover (the ladder
settled, ring period T constant), the reference is moved so that its rises fall on the ring's
edge into Johnson state j, or 1 ps after or before it, and is then exactly 8 T; the exit check's
count is judged. "Tie at A": once the gate opens, its other 127 half-periods put B half a ring
period from any edge (B = A + 512.5 T). "Tie at B": the rises sit half a ring period after the
edges and B is moved onto one (B = A + 511.5 T + offset). Each row holds for j = 0..7 (the edges
into 0 and 4 clock h and g):

| ties | ring edge on the gate edge | 1 ps before it | 1 ps after it |
|---|---|---|---|
| at A and B (B = A + 512 T) | 512 | - | - |
| at A only | 512 | 512 | 513 |
| at B only | 512 | 512 | 511 |

Checked once on copies outside the bench, not kept: the bench's previous rule (B closed before the rest of its
instant) read 511 where the RTL read 512 for ties at A and B, in 7 of the 8 states; and tv_count
with the h counter read at every index (the S5 rule removed) read 520 and 504 for a tie at A and
at B on the edge into state 0, 8 edges off, while every other row stayed right.

![Cold start at 80 MHz, tt: the ring's free-running error, the codes and the state from power-up (model with the RTL, example parameters; generated by scripts/plot_coldstart.py, which runs tb/coldstart.py)](../img/coldstart_tt_80mhz.png)

At 50 MHz the search is most of it: 10 trials of about 75-86 reference cycles (1.5-1.7 us each)
and the 2.08 us bias wait; a band retried would add about 7 trials (12 us at 50 MHz).

Reset test (tb/tv_reset_tb.sv, same run): 28 output bits checked after 4 reference cycles of
reset, with the analog-side inputs low and again with them unknown: reset_unknown_outputs = 0.
Checked once on a copy of the RTL with one flop's reset removed (bypass): it counted 2
(both phases); that copy was not kept.

Synthesis: `yosys -p "read_slang rtl/*.sv; synth -top tv_logic"` runs with no warning and no
latch: 1530 generic cells, 274 flops; mapped once to sky130_fd_sc_hd (tt Liberty, dfflibmap and
abc, no placement): 1293 cells, 12 553 um2 of cells. The OpenROAD flow is not run here.

Planted fault: tests/faults/logic_search_compare_inverted.patch (the search's compare inverted),
aimed at the row logic_bench. Run on a patched copy outside the bench, tb/coldstart.py at 80 MHz (tt) did
not lock in 4000 reference cycles (still searching) and exited 1.

## The selects' run (design review W6)

`signoff sim signoff/tervane.toml logic --corner tt` on commit c828f83 (24 December 2026,
21:01 UTC, 47.5 s wall, 2 simulations side by side; the machine's 8 cores shared, load about 1.5):
15 cases, 450 checks, failures = 0, reset_unknown_outputs = 0 (38 output bits checked, the 16
selects among them); rows logic_bench and logic_reset met. Model with the RTL, measured
parameters. Every figure of the 13 earlier cases (lock times, relock, lor delays) is the same as
the same command's on 29b284b, the RTL with the 6-bit output t (13 cases, 425 checks, 0 failures,
46.0 s). The two cases added:

| case | checks | failed | what it covers |
|---|---|---|---|
| select_codes | 10 | 0 | every code 0..63, ascending and then descending by 9 (128 settings, every kind of step): after a lock at 80 MHz and in holdover, where no transition writes it, the bench sets the sequencer's code register `u_seq.t_r` between two reference edges; no select moves before the fall, after it exactly `tsel[code % 8]` and `gsel[code / 8]` are high and the model's ladder takes the code; the TAP register reads 0, 7, 8, 31, 32, 55, 56, 63; the held code back, lock again |
| select_search | 15 | 0 | whole searches from reset at 50, 80 and 100 MHz (tt): at every event (9275-10826 a search) one tsel and one gsel high; each code change one bit off and one on in each word, at a reference fall; codes at the falls 32 33 34 36 40 48 (50 and 80 MHz), 32 40 44 45 46 48 (100 MHz) |

No register sets the tap, and a search visits only its trials' codes (9 codes in these three
searches, more with a band retried: cal_fail's), so the exhaustive mapping is select_codes's,
through the code register set by the bench; in every other case the harness checks at each
reference fall that the selects carry the code the search holds. Checked once on copies outside
the bench, not kept: a tsel flop held on with the next code (two high), gsel's decode from
code[3:5] in place of code[5:3], and the selects from the rising edge: each failed both cases
(3 to 11 failed checks a case); the reset test counted 16 unknown bits with gsel's reset removed;
and the planted fault (the search's compare inverted) on a patched copy: failures = 25 over all
15 cases.

Synthesis (`yosys -p "read_slang rtl/*.sv; synth -top tv_logic"`, no latch; no warning but ABC's note, as before, that
one of its networks is combinational): 1568
generic cells and 297 flops, against 1534 and 287 for the RTL of 29b284b (34 cells more: the 16
select flops in place of the 6 of t, and the two decoders). The flow's figures are the flow note's.

## The pump's bias from the search: its run (the design review, V3)

`signoff sim signoff/tervane.toml logic` on the tree of this change (parent 0d86022; CP_SETTLE
320, cp_en unmasked, cal_fail cleared on leaving CALFAIL for bypass; 2 simulations side by side,
the machine's 8 cores shared): 16 cases, 481 checks, failures = 0, reset_unknown_outputs = 0 (38
output bits); rows logic_bench and logic_reset met. Model with the RTL; the parameter files are
the model bench's at each corner on the same tree (scripts/take_params.py; `bias.pump_startup_s`
1.503 / 1.937 / 1.194 us at tt / ss_hot / ff_cold). Every lock time is that of the
table of 1b684c9 above to its digits, and so are the relock after a lost reference
(10.641 / 10.642 us), the lor delays (4.23 / 4.62 divided cycles), lol (8 reference cycles) and
the lock after a reset (11.931 us): after a search cp_en has long been high. From cp_en's rise to
inj_en's in the cold starts: 17.44 / 9.80 / 8.72 us at 50 / 80 / 100 MHz (tt), 15.68 / 9.80 /
7.84 us (ss_hot), 17.44 / 10.90 / 7.84 us (ff_cold).

| case | checks | failed | what it covers |
|---|---|---|---|
| pump_settle | 14 | 0 | CP_SETTLE at 100 MHz (3.20 us) over every corner's bias.pump_startup_s (1.94 us at most); cal_fail with the divided line held (the search's counts time out), injection and the pump's bias off; bypass: cp_en rises; the reference set 0.1 % under the held codes' ring (band 8, tap 32: 59.08 MHz at tt); locked mode: CHECK, ALIGN 113 reference cycles after cp_en's rise, inj_en 338 = 320 + 16 + 2 cycles (5.721 us) after it, vc_en falling in the same instant; lock, held 100 cycles; cp_en without a break from bypass to lock (inj_en 5.726 us after cp_en's rise on the parameters above) |

The other cases check the pump's bias on where it is: from the search's start to
lock in every cold start, through the loss of reference and its relock, through holdover and
bypass and back, through a loss of lock; in the search before a reset; on again in the search
after a restart from cal_fail and off in cal_fail.

Planted faults, each on a patched copy outside the repository, the same command: the search's
compare inverted gave failures = 25, reset_unknown_outputs = 0; ALIGN's wait taken as met as soon
as cp_en is on (tests/faults/logic_cp_settle_skipped.patch) gave failures = 2, both in pump_settle
(inj_en 131 reference cycles, 2.219 us, after cp_en's rise); row logic_bench missed each time.

Synthesis (`yosys -p "read_slang rtl/*.sv; synth -top tv_logic"`, no latch; no warning but
ABC's note that one of its networks is combinational): 1610 generic cells and 306 flops (cp_cnt's
9 among them). The flow, `signoff sim signoff/tervane.toml flow` on the same tree (NUM_CORES
2): worst setup slack 0.1572 ns at the slow Liberty (`inj_en`, output; `cp_en`, a flop's output
alone, 0.2516 ns), worst hold slack 0.1102 ns at the fast one (`u_lor.miss[1]`, its reset), 0
route violations, 0 DRC, no antenna net; 2363 instances, 18,383 um2 of cells; 3.5066 mW (default
activity). Rows setup_slack, hold_slack and route_violations met.

## Open

- The measured parameter files were copied from `signoff sim` runs of the model bench (their
  'about'), not from a whole sign-off run; scripts/take_params.py refreshes them from one. The
  hand-written example (params_example_tt.json) carries `bias.pump_startup_s` = 1.8 us, said so
  in its 'about'.
- (Closed: the flow's constraints, the clocks div, early and late, the synchronisers and the
  max-delays on the sampled counters, are written in `flow/constraint.sdc`; the flow note.)

# Tervane integration note

For the chip team that places Tervane, the multiplying DLL of a serial-link PHY's transmit clock
(SKY130, 640 MHz from 80 MHz; 400-800 MHz from 50-100 MHz, N = 8). It says what Tervane needs
from the chip, how it starts, its modes and registers, what it does when the reference or the
lock is lost, and its known limits. Figures name their run; unless a line says otherwise they are
from the whole `.ci/run` on a fresh clone of commit a62be6e (`signoff run`: the PFD and pump
drawn and extracted, every other block a hand-written schematic with estimated wire loads;
"model" is the edge-by-edge model on the blocks that the same bench measured). The block notes in
`doc/notes/` hold the detail.

## What the chip provides

| item | need | basis |
|---|---|---|
| supply | one 1.8 V analog supply, 1.71-1.89 V, with its ground; the logic's digital supply from the same rails | the specification's corners; every bench runs at 1.71 and 1.89 V |
| reference | 50-100 MHz square wave, CMOS levels, on `refin`; at the corners' benches it arrives through 300 ohm with 100 ps edges | modes and loop benches |
| output load | the serializer's clock input at `clkout`: the benches load it with a kit clkbuf_16 and 50 fF | modes bench |
| reset | `rst_n`, asynchronous, active low; each clock domain of the logic leaves it through its own synchroniser | logic note, "Ports" |
| register port | `reg_wr`, `reg_addr[2:0]`, `reg_wdata[7:0]` sampled on `ref_clk`'s rise; `reg_rdata[7:0]` a combinational read | logic note, "Registers" |

The logic (`rtl/tv_logic.sv`, SystemVerilog) is delivered as RTL for the chip's own flow; its clock
pins are `ref_clk` (the reference, 100 MHz at most) and `div` (the divided line, 100 MHz at most,
asynchronous to `ref_clk`). Through the kit's stock OpenROAD flow (sky130hd) it
routes clean with 0.157 ns of setup slack at the slow view and 0.110 ns of hold slack at the fast
view, 5 % derate, both clocks at 100 MHz (flow bench in the fresh-clone CI run of commit a62be6e;
the flow note gives its constraints).

## Pins of the analog top level (`spice/tv_mdll.spice`)

| pin | dir | meaning |
|---|---|---|
| vdd, vss | - | supply |
| refin | in | the reference |
| clkout | out | the 8x clock |
| bias_en | in | bias on; while low, the divider is held in reset |
| b0..b3 | in | the line's band (15 fastest) |
| vc_en, tsel0..tsel7, gsel0..gsel7 | in | the control-voltage ladder on vctl and its tap (0.4-1.3 V at 1.8 V, 64 taps): tap code 8 g + k selected by gsel<g> (the group) and tsel<k> (the tap within it), one-hot each |
| cp_en | in | the charge pump's bias on (its references, mirrors and op-amps); its switches act only inside a window |
| inj_en | in | injection on: the divider opens a window once a reference period, in which the mux injects the reference and the PFD drives the pump's switches |
| align | in | hold the line on the reference until its next rise: ring and divider restart in phase |
| bypass | in | the reference passes through line and buffer to clkout |
| div, q0..q3 | out | divided clock and Johnson state, for the logic's counter |
| early, late | out | the lock window's flags, one pulse a dirty reference period |

The logic drives every input above but `refin`; the chip connects `tv_logic`'s outputs of the same
names to them (`tsel[k]` to `tsel<k>`, `gsel[g]` to `gsel<g>`) and `div`, `q`, `early`, `late` back.
vc_en and inj_en are never high together (the ladder and the pump would fight on vctl). cp_en
rises at the start of the search and stays high but in BIAS, CALFAIL and reset; inj_en rises no
sooner than 320 reference cycles after it (CP_SETTLE in `rtl/tv_seq.sv`, 3.2 us at 100 MHz). A
chip that drives these pins from its own logic must keep that order: the pump's bias takes up to
1.94 us from cp_en's rise to come within 0.5 % of its currents, DN before UP (model bench,
schematic pump, `pump_start_us`). Each select is its own flop's output (the logic's flow
adds a buffer only): keep them as wires to the ladder, with no logic between.

## Power-up and start-up

1. Supply up, `rst_n` low: every register resets, the analog controls are off; the divider is held
   in reset while `bias_en` is low.
2. `rst_n` high: BIAS. `bias_en` rises, the ladder drives vctl at tap 32, band 8, for 104 reference
   cycles (1.04 us at 100 MHz, 2.08 us at 50 MHz). The bias reaches 5 % of its final current 0.80-0.83
   us after a 1 us supply ramp (bias bench, three corners).
3. SEARCH: `cp_en` rises: the pump's bias starts with its switches open (no window opens while
   `inj_en` is low), its currents through the discharge paths. A binary search of the band at tap
   32, then of the tap, each trial a count of ring edges over 64 reference cycles against 512; the
   nearest tap is kept. The search's residual is at most
   0.38 / 0.50 / 0.44 % of frequency over 400-800 MHz (tt / ss_hot / ff_cold, model bench).
   No band and tap bracket the target: CALFAIL (`cal_fail` high, status state 3), safe and waiting.
4. ALIGN: once `cp_en` has been high 320 reference cycles (after a search, long since), the
   ladder holds the kept tap for 16 cycles, then `align` for one reference cycle restarts ring and
   divider on the reference's edge.
5. TRACK: on the next reference fall the ladder lets go (`vc_en` low) and injection starts
   (`inj_en` high), the pump settled; after 64 clean reference cycles (no lock-window flag),
   LOCKED (`locked` high).

Lock time from reset's release, the RTL around the model (model bench): 11.93 / 11.93 / 13.08 us
at 80 MHz, 20.85 / 19.09 / 20.93 us at 50 MHz and 10.43 / 9.55 / 9.55 us at 100 MHz (tt / ss_hot /
ff_cold; the specification's limit 25 us); every reference from 50 to 100 MHz in 5 MHz steps
locked within 20.85 us in the lock-time sweep (commit 91a5ce4, not repeated on this release). In lock: the static
offset, reference spur, power, loop bandwidth and random jitter (an estimate) are the datasheet's
rows spo, spur, power, bandwidth and jitter, each with the run that made it (doc/datasheet.md,
"Rows"): spo, spur and power are the loop bench's entry run (the whole loop on transistors,
the PFD and pump extracted) over the last 10 of its 64 reference cycles, settled, at the band the
search picks.

## Modes (register CTRL, bits 1:0)

| mode | enter | while in it | leave |
|---|---|---|---|
| locked (0) | the default after start-up; write 0 | injection on, the pump's switches in each window; lock detector running | write 1 or 2 |
| holdover (1) | write 1 | injection off (the pump's bias stays on, its switches open); the ladder holds vctl at the kept band and tap; the ring runs free | write 0: one count with the held codes (CHECK), then ALIGN and TRACK if within 3 edges of 512, else a new SEARCH |
| bypass (2) | write 2 | the reference passes to clkout through the line and output buffer; the ladder holds vctl | write 0, as holdover's exit; write 1: holdover |

A mode write acts between windows: the state changes on a reference rise and the controls follow
on the next fall. A mode written during a search acts when the search ends. Bypass acts through
the mux's force flop, as align does: the line turns to the reference on the ring's first falling
edge while the reference is low, and leaving bypass releases ring and divider at the next
reference rise, in phase; the divider is held in reset through bypass. `bypass` must change while
the reference is low (the logic changes it on the reference's fall). Every switch keeps the
output's half-periods whole, except the first window after an align whose held codes leave the
ring slow, which fails (Known limits): the narrowest over holdover, bypass (from lock and from
holdover at four ring phases, with the logic's timing), align at six request phases and a stuck
reference is 40.9 / 44.3 / 48.3 % of the period (modes bench; limit 40 %): at tt the first
window after an align, which the logic times at fbk's 16th edge (the ring runs two reference
periods free at the ladder's tap; see Known limits). Switching the ladder onto vctl moves vctl
by at most 5.8 mV (modes bench, an earlier run), under half a tap step.

## Registers

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | RW | [1:0] mode: 0 locked, 1 holdover, 2 bypass; 3 is reserved and leaves the mode unchanged. [7] write 1: search again (clears cal_fail). Other bits read 0 |
| 1 | STATUS | R, W1C | [0] locked, [1] lol (sticky), [2] lor (sticky), [3] cal_fail, [7:4] state; write 1 to bit 1 or 2 to clear it |
| 2 | BAND | R | [3:0] band in use |
| 3 | TAP | R | [5:0] ladder tap in use (the code; the ladder sees it as tsel and gsel) |
| 4 | COUNT | R | last count less 512, two's complement, saturated at +-127 |
| 5-7 | - | - | read 0; writes ignored |

State codes: 1 BIAS, 2 SEARCH, 3 CALFAIL, 4 ALIGN, 5 TRACK, 6 LOCKED, 7 HOLD, 8 BYPASS, 9 CHECK.

## Loss of reference and loss of lock

- **Loss of reference** (`lor`): the divided clock watches a toggle of the reference; two divided
  periods without a change set the flag, 4.23 (reference stuck high) and 4.62 (stuck low) divided
  cycles after the last reference edge (logic bench). Injection is masked at once, by gates with
  no clock in their path (the divider retimes it, so at most the window already armed opens once
  more); the pump's bias stays on, its switches open without a window; the ring runs on (a reference stuck high is not injected: the
  mux passes the reference only if it was low when the window opened), and the lock window flags
  the periods early or late. When the reference returns, the logic relocks through a new search:
  10.64 us after its return (logic bench, tt parameters, fresh-clone CI run of b8ec284).
- **Loss of lock** (`lol`): 4 dirty reference periods in a row (a lock-window flag in each) while
  LOCKED: the logic returns to SEARCH; `lol` stays set in STATUS until cleared.
- **Calibration failure** (`cal_fail`): no band and tap bracket the target (a reference out of
  range), or a ring that does not run (four handshake time-outs in a row). The outputs stay safe
  (the pump's bias and injection off); write CTRL bit 7 to search again, or 2 for bypass, which
  clears `cal_fail` (leaving bypass for the locked mode then waits in ALIGN until `cp_en` has been
  high 320 cycles).

## Known limits

- Only the PFD and pump are drawn (their extraction is in the loop's runs); every other block is
  a schematic with estimated wire loads.
- The static offset at ff_cold (16.8 ps of the 20 ps limit, in band 6, where the search puts the
  loop) follows the PFD and pump's null there; the window's path difference is 2.73 / 2.76 ps of
  3 at ss_hot / ff_cold: with the half-period at tt, the thinnest margins.
- The first window after an align comes at fbk's 16th rising edge (the logic raises inj_en on the
  reference fall after align ends and the divider retimes it before that fall), so the ring runs
  two reference periods free at the search's tap and its residual counts twice: the half-period
  there is 40.9 % at tt in the modes bench, at the search's tap; with the ring slower by less
  than the exit count's tolerance (3 edges in 512), it falls below 40 % at tt and ss_hot: the
  half_period row fails there. Open (`signoff/pending`, entry_first_window).
- The lock window's tolerances are gate delays (0.056 / 0.090 / 0.031 T early and 0.075 / 0.079 /
  0.049 T late at 640 MHz, modes bench): a reference error smaller than these is not flagged.
- Holdover drifts with the ladder's and pump's leakage onto the loop capacitor; the ladder's
  leakage with its enable low is +391 pA at ss_hot (bring-up deck, small-blocks note); holdover
  longer than 5.25 reference periods is not simulated on transistors.
- Supply ripple: 20 mV (amplitude) of 1 MHz on vdd moves the output 218 ps peak to peak at tt
  (supply bench; the specification's stretch goal is 50 ps): give Tervane a quiet supply.
- Not yet run: mismatch beyond the pump's seeds (30 in CI, 300 in the sweep).

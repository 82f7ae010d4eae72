# Measurements (benches/measure.py): failures met

**The injected cycle is not where the reference edge is, except at the mux output.**
Symptom: on edges built as the ring makes them (free period 20 ps long over 8 cycles, the 8th
edge injected), taking "the first output rising edge at or after the reference edge" as the end
of the injected cycle gave the right -20 ps at the mux output `lin`, but +2.9 ps (slow/7, the
wrong sign) on the same edges one period plus 150 ps later, as at `fbk` or at `clkout` behind
a non-inverting buffer (test `test_injected_period_error_delay_picks_the_disturbed_cycle`, pytest,
no simulation). Cause: the line inverts, so the injected rising edge at `lin` comes out of the line
as a falling edge; the rising-edge period it shortens at `fbk` ends about one output period after
the reference edge, and the edge found at the reference edge ends an undisturbed period. The
short one then falls among the "other" periods. Fix: `injected_period_error(..., delay=)`: the
injected edge is the first at or after t_ref + delay; delay 0 at `lin`, T/2 at `fbk` and at
`clkout` behind a non-inverting buffer of less than T/2 delay, 0 behind an inverting one.
`tv_outbuf` is two inverters driven from `fbk`, so the loop bench's `clkout` needs delay = T/2.

**Counting edges at fbk flips between 7 and 9.** Symptom: fbk's rising edges sit within the
residual error of the reference edges in lock; with edges 1 ps early and one 1 ps late, the
half-open cycles [t_ref[k], t_ref[k+1]) counted 7 and 9 (test
`test_edges_per_ref_half_open_and_delay`). Cause: the cycle bounds fall on the counted edges.
Fix: `edges_per_ref(..., delay=T/4)` moves the bounds between edges, or count at `clkout`.

**A source's current rings sample to sample under trapezoidal integration.** Symptom: the bias
start-up (benches/blocks.py, bias_en rising with the supply on, the pump's UP current into a
0.85 V source) failed at tt with "not settled by the record's end: the last 0.05 of the record
spans 0.0818 of its mean" (model bench, schematic): the current alternated 96.3 / 104.5 uA on
every 2 ns sample to the end of the 3 us run. Cause: the trapezoidal rule's undamped ringing of a
capacitive current through an ideal source (the pump's output node sits on the source); the mean
of two samples is the current. Fix: `box_mean`, 10 ns means from the trapezoidal integral, before
`settle_time` (test `test_box_mean_removes_trap_ringing`); `settle_time` itself refuses a record
whose tail spans more than a fifth of its tolerance, so a ringing or unsettled record fails rather
than giving a time.

**The period after a step of vctl is not the ring's period.** Symptom: in one stepped run of the
ring (vctl 0.4 to 1.3 V in 0.18 V steps, tt, band 11) the first period after each step read up to
0.5 % off, the second 0.06 %. Cause: the line's bias node (the replica's diode on the PMOS
starving gates) settles over a period or two. Fix: `segment_periods(..., skip=1)`, one period
skipped after the step's ramp; test `test_segment_periods_known_answer_skips_settling`.

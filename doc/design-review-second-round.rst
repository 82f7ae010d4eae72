=====================================
Tervane: design review, second round
=====================================

Six cases found by reading the plan (the architecture) and the specification; nothing was
simulated when they were written. Each is restated here briefly, with what the project did about
it and where it is tested. The first round's findings (R1-R10) and this round's cases (S1-S6) are
tracked together in the project's review table.

S1. The lock-window sampler cannot see a dirty cycle
-----------------------------------------------------
The plan samples UP and DN on ``ref_pd`` delayed by the PFD's reset chain plus a tolerance. An
early reference is clipped to the window's opening, so UP ends before the sample; a late reference
itself resets the PFD, so DN ends before the sample; a reference after the window's close gives
``ref_pd`` no edge at all and the previous clean sample stands. Loss of lock is never reported.
**Held for the plan.** Rule for the sampler (second milestone): clock it from the ring, and sample
the reference itself: early if already high as the window opens, late if still low a set tolerance
after the feedback's edge; bench both errors on transistors. **Status:** not built yet; listed.

S2. The Johnson divider is not reset before the search
-------------------------------------------------------
The divider's reset was released only by align, after the search; left free, four flops wake in
any of 16 states, and 8 of them lie outside the Johnson sequence (0010 -> 1001 -> 0100 -> 1010 ->
1101 -> 0110 -> 1011 -> 0101 -> 0010 is a closed loop), where the first bit rises 3 times in 8
edges and the search reads three times the frequency. **Held for the plan.** Fix: the Johnson
feedback gets a self-correcting gate, so every power-up state joins the 8-state sequence within a
few edges (divider bench, all 16 states preset); the reset held while the bias is off belongs with
the start-up logic. **Status:** fixed in part: the self-correcting feedback is built and all 16
states recover within 10 clocks at the three corners (the divider bench, a row of the project's
configuration, schematic); the reset while the bias is off comes with the start-up logic and is listed.

S3. The window's opening cannot hold 0.03-0.05 T over 400-800 MHz
------------------------------------------------------------------
The opening is a line tap (which scales with T) plus flop and gate delay d (which does not);
holding 0.03-0.05 T over 400-800 MHz needs d under about 50 ps, against roughly 200 ps of real gates.
At 800 MHz the window can open after the ring's edge, and then both PFD inputs rise with the
window, so a slow ring reads as zero error. **Held for the plan.** The divider's window is measured
at 400, 640 and 800 MHz at each corner; the opening that tracks (a line edge through gates matched to
the feedback's path sets the opening, so gate delay cancels) is the fix. **Status:** still open and
listed. The feedback now carries the taps' buffer, the opening comes from an earlier stage, and the
window acts directly on the mux's reference gate, so the loop takes the 50 ps step at all three
corners at 640 MHz; but the opening at the window gate is 0.126 T (tt), 0.079 T (ss_hot) and
0.150 T (ff_cold) before the feedback's edge, and at ss_hot the reference's path through the mux is
still about 28 ps slow in the window (loop bench, schematic). The check at 400 and 800 MHz on the
whole loop is not yet run.

S4. vctl floats in holdover and bypass
---------------------------------------
In holdover the pump and ladder are off; at the budget's 1 mV/us a held vctl of 0.8 V falls below
the starving devices' threshold in about 0.5 ms, the ring stops, and the exit's count check (which
needs the divided clock) never answers. **Held for the plan.** Rule for the modes (second
milestone): drive vctl from the held ladder tap throughout holdover and bypass, and time out every
count handshake in the reference domain, going to search when it expires. **Status:** not built yet; listed.

S5. The search count ignores the divider's phase at the gate's opening
-----------------------------------------------------------------------
With the Johnson state read only at the gate's close, the same frequency reads up to 7 edges
apart in 512 (1.4 %), against the 0.6 % (3 edges) that the search and the relock check need.
**Held for the plan.** Rule for the counter (second milestone): capture the Johnson state at both
reference edges that open and close the gate, subtract, and resolve the coarse count's carry from
the same samples; test all 8 starting states. **Status:** not built yet; listed.

S6. The transistor loop rows can pass with a dead charge pump
--------------------------------------------------------------
Started at the locked control voltage with a 50 ps phase error, injection alone removes the error
at the first reference edge; a pump that does nothing leaves a constant (zero peak-to-peak)
error, the right edge count and a model difference of 15.6 % of the step. **Held for the plan.**
Fix: the loop bench presets the control voltage below the locked value by (50 ps / N) / |Kt|, from
the line gain it measures at that corner, so the ring's 8th edge is 50 ps late every cycle until the
pump removes it; the model it is compared with settles to zero error, so a dead pump differs from
it by the whole step, and the injected cycle's period error (the static offset row) stays at 50 ps.
**Status:** fixed in the loop bench.

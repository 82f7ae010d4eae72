# Tervane review table

Each finding of the design review of the architecture (R1-R10) and of its second round (S1-S6),
with the test or run that guards it, the corners it runs at, and its status. "First milestone"
is the transistor loop at typical; "second milestone" adds the logic, the model, the modes bench
and every corner.

| finding | guarded by | corner | status |
|---|---|---|---|
| R1 loop sense and gain (beta) | `loop` bench: beta from the first measured cycles, bench fails outside 0 < beta < 1; beta from the blocks (N Icp \|Kt\| / C) printed beside it; rows `loop_gain_min`, `loop_gain_max` (model bench) | loop: every corner that runs | guarded: measured beta 0.162 (tt), 0.052 (ss_hot), 0.189 (ff_cold), blocks' 0.172 / 0.122 / 0.222 (loop bench, schematic); the model rows wait on the model bench, listed |
| R2 search counted in the wrong domain | cocotb cases, ring +-0.5 % and +-1.6 % off | - | not built: second milestone (logic), listed |
| R3 window edges on the feedback's own edges | window from line taps in `tv_div8`; `loop` bench prints the window's opening and closing against fbk (fractions of T) | loop: tt | window from line taps built; opening 0.126 T before fbk at the gate, closing 0.304 T (tt, loop bench, schematic); the 0.03-0.05 T opening is not held over corners (see S3); modes bench: second milestone, listed |
| R4 residual outside the window after the search | `tv_vcinit` ladder (built); PFD held reset outside the window (built); model at +-0.6 % and the modes bench, 0.1 T early/late | - | ladder and PFD built; tests come with the model and the modes bench (second milestone), listed |
| R5 lock detector inside the PFD's reset pulse | PFD bench: reset pulse per corner; lock-window sampler | - | sampler not built: second milestone, listed (see S1) |
| R6 pump on after loss of reference | PFD held in reset while the window is low (built, `tv_pfd`); `tv_lor`; transistor case with the reference stuck | - | PFD part built; `tv_lor` and the stuck-reference case: second milestone, listed |
| R7 align timed by reference-domain logic | force flop in `tv_mux` (set on a ring falling edge while the reference is low, cleared by the reference); the `loop` bench starts from it: the first reference edge restarts ring and divider in phase | loop: tt | force flop built and used: every loop run starts from it, and the first error with injection off is set to 49-50 ps at each corner (loop bench, schematic); the request-phase sweep comes with the modes bench, listed |
| R8 range searched at one preset | `tv_vcinit` ladder over 0.4-1.3 V; model lock-time rows at 50 and 100 MHz | - | ladder built; lock-time rows: second milestone, listed |
| R9 no half-period budget | `loop` bench prints the output duty at the serializer's load; modes bench | loop: tt | output duty at the load 49.2 % (tt), 48.4-49.0 % (ss_hot), 49.0-49.4 % (ff_cold) in lock (loop bench, schematic); mode switches: modes bench, second milestone, listed |
| R10 holdover exit with an early edge | model holdover case; modes bench exit with the reference 0.1 T early | - | not built: second milestone, listed |
| S1 lock sampler blind to dirty cycles | rule for `tv_lockwin` in the pending list; transistor bench of both errors | - | not built: second milestone, listed |
| S2 divider not reset before the search | self-correcting Johnson feedback in `tv_div8`; divider bench from all 16 states | tt, ss_hot, ff_cold | self-correcting feedback built; row div8_recovery (divider bench, all 16 states, schematic) in the project's configuration; the reset while bias_en is low comes with the start-up logic, listed |
| S3 window opening does not scale with T | divider window measured at 400, 640 and 800 MHz | tt, ss_hot, ff_cold (640 MHz) | still open, listed: fbk buffered like the taps, tap2 from s3 and win acting directly on the mux's reference gate make the loop take the 50 ps step at all three corners, but the opening at the gate is 0.126 T (tt), 0.079 T (ss_hot), 0.150 T (ff_cold) before fbk, and at ss_hot the reference's path is still about 28 ps slow in the window (static offset 35 ps there) |
| S4 vctl floats in holdover and bypass | rule for the modes in the pending list | - | not built: second milestone, listed |
| S5 search count ignores the divider's phase at the gate's opening | rule for `tv_count` in the pending list; 8 starting states | - | not built: second milestone, listed |
| S6 loop rows pass with a dead pump | `loop` bench preset: vctl below lock by (50 ps / N) / \|Kt\|, so only the pump removes the error; model settles to zero; static offset row | loop: tt | fixed: the first error with injection off is 49-50 ps at every corner, the pump removes it (tt: 49.5 -> 41.9 -> 34.5 ps ...), the model settles to the PFD-and-pump null from its own block run |

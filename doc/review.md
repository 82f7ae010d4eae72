# Tervane review table

Each finding of the design review of the architecture (R1-R10), of its second round (S1-S6), of
the review of the first milestone (T1-T7), of the third (U1-U10), of the review after the
specification was signed off (V1-V8) and of the review of the regulated-ring plan and the CI cuts
(W1-W6), with the test or run that
guards it, the corners it runs at, and its status. Figures of the R, S and T rows are from the
run each status names (schematic unless it says model or extracted); those of the U rows from
the run each names (U6-U9: the fresh-clone CI runs of commits 91e32c5 and 33ab27d, the same
figures; U1-U5 and U10: the runs of the redrawn block each row names), the PFD and pump
extracted, the rest schematic. A row of the specification named here is judged by signoff;
"listed" means the item stands in `signoff/pending` with its reason.

| finding | guarded by | corner | status |
|---|---|---|---|
| R1 loop sense and gain (beta) | `loop` bench: beta from the measured cycles, the bench fails outside 0 < beta < 1; rows `loop_gain_min`, `loop_gain_max` (model bench: beta over every band the search picks from 400 to 800 MHz, measured table) | tt, ss_hot, ff_cold | guarded: beta 0.050-0.262 (tt), 0.053-0.240 (ss_hot), 0.089-0.523 (ff_cold), model bench on measured blocks; the loop bench's measured beta 0.148 / 0.130 / 0.154 (step run) and 0.151 / 0.110 / 0.165 (settling run) |
| R2 search counted in the wrong domain | `tv_count` counts in the divided-line domain; cocotb case `count_sign` (ring 0.5 % and 1.6 % fast and slow), row `logic_bench` | logic bench (model parameters per corner) | fixed: both signs read (+2/-3 edges at 0.5 %, +8/-8 at 1.6 %: the logic note's run of the case, which prints them); case `count_sign` passes its 21 checks in the CI run (logic bench, model and RTL) |
| R3 window edges on the feedback's own edges | window from line taps and replica stages in `tv_div8` and `tv_line`; `window` bench at 400, 640 and 800 MHz, rows `window_open_early`, `window_open_late`, `window_close_early`, `window_close_late` | tt, ss_hot, ff_cold | fixed: opening 0.317-0.347 / 0.292-0.342 / 0.327-0.354 T before fbk, closing 0.262-0.295 / 0.275-0.320 / 0.256-0.281 T after, 400-800 MHz (window bench, schematic, tt / ss_hot / ff_cold, commit c869f4d) |
| R4 residual outside the window after the search | `tv_vcinit` ladder; the search keeps the nearest measured tap; the model's search emulation prints `search_residual_max_pct` over 400-800 MHz; cocotb cold starts at 50, 80, 100 MHz; modes bench align with the reference 0.1 T early | model bench, logic bench, modes bench at every corner | guarded: search residual at most 0.38 / 0.50 / 0.44 % over 400-800 MHz (model bench); align with the reference 0.1 T early keeps 47.3 % or more (modes bench) |
| R5 lock detector inside the PFD's reset pulse | `tv_lockwin` samples the reference itself on ring edges, not UP and DN (see S1) | modes bench, every corner | replaced by the S1 sampler; row `lockwin_flags` |
| R6 pump on after loss of reference | PFD reset at each window close (`tv_pfd`); `tv_lor` masks injection and pump at once (cocotb cases `lor_high`, `lor_low`); modes bench: the reference stuck high and stuck low on transistors | logic bench; modes bench every corner | fixed: logic part (flag 4.2-4.6 divided cycles after the last edge, mask in the same instant, relock); transistor part by the mux's reference-low latch (a reference high when the window opened is not injected): stuck high and stuck low keep 47.3 % or more and 8 edges a period, flagged early / late (modes bench, commit c869f4d; 14 % at tt before the latch) |
| R7 align timed by reference-domain logic | force flop in `tv_mux`; modes bench: align at six request phases against an asynchronous reference, the first window holds the restart's 8th edge | modes bench, every corner | guarded: `align_window_misses` 0 and half-periods of 47.9 / 47.3 / 48.6 % or more at the six align phases (modes bench, schematic) |
| R8 range searched at one preset | `tv_vcinit` ladder over 0.4-1.3 V; rows `lock_time_50mhz`, `lock_time_100mhz` (model bench with the RTL) | every corner | guarded: lock at 50 MHz in 20.85 / 19.09 / 20.85 us, at 100 MHz in 10.43 / 9.55 / 9.55 us (run of b8ec284); every reference from 50 to 100 MHz in 5 MHz steps locks within 20.85 us (lock-time sweep, commit 91a5ce4) (model bench, the RTL around the model) |
| R9 no half-period budget | modes bench, row `half_period`, bypass with the logic's timing | every corner | guarded in its cases: 40.93 / 44.35 / 48.32 % (CI run of a62be6e); listed: fails after an align with slow held codes (entry_first_window) |
| R10 holdover exit with an early edge | cocotb case `holdover` (100 us, exit through the count check and align); modes bench align with the reference 0.1 T early | logic bench; modes bench every corner | guarded: the exit goes through the count check and align in the RTL; on transistors the align at 0.1 T early keeps every half-period at 47.9 / 47.3 / 48.6 % or more, and the holdover case's exit found the reference 0.19 / 0.12 / 0.10 T early (modes bench) |
| S1 lock sampler blind to dirty cycles | `tv_lockwin`: early on a ring edge a stage before fbk, late on fbk's rise, once a window, pulses counted by `tv_lockdet`; row `lockwin_flags` (modes bench: reference early and late by several tolerances, and in lock) | every corner | guarded: row `lockwin_flags` 0 at every corner (modes bench, commit c869f4d; the stuck-high miss at tt and ff_cold went with the mux's latch, R6). Both tolerances are gate delays that do not scale with T: the model takes them by frequency from the model bench's measurement |
| S2 divider not reset before the search | self-correcting Johnson feedback; row `div8_recovery` (all 16 states); the divider held in reset while bias_en is low (tv_mdll: rstb = frcb AND bias_en) | every corner | fixed: both parts built; `div8_recovery` 0 at every corner (div8 bench) |
| S3 window opening does not scale with T | the revised window (architecture, section 1) from ring edges; `window` bench at 400, 640, 800 MHz | every corner | fixed by the revised window: see T1 |
| S4 vctl floats in holdover and bypass | the logic holds vc_en and the held tap in holdover and bypass; count handshakes timed out (cocotb cases `holdover`, `bypass`, `ring_stopped`); on transistors the ladder drives vctl with the pump off (modes bench) | logic bench; modes bench | fixed: the ladder's make-before-break enable; vctl moves at most -5.84 / -2.09 / +2.00 mV in holdover while the ladder is on (modes bench, commit c869f4d; 32 mV at tt before) |
| S5 search count ignores the divider's phase | `tv_count`: Johnson state and two coarse counters sampled together at both gate edges; cocotb case `count_states` (all 8 starting states) | logic bench | fixed: every count exact from all 8 states (case `count_states`, 12 checks, 0 failed; logic bench) |
| S6 loop rows pass with a dead pump | `loop` bench preset: the ring's 8th edge 50 ps late with injection off, set on the loop's own deck; the model settles to the PFD-and-pump null | every corner | guarded: first injected error 49.97 / 50.03 / 50.00 ps in the settling run and 49.67 / 48.08 / 49.98 ps in the step run, each corrected by the pump at the measured beta (loop bench, tt / ss_hot / ff_cold) |
| T1 injected edge waits on the select at ss_hot | the revised window (opens 0.25-0.45 T before, closes 0.2-0.35 T after; the select settled before either edge); `window` bench, rows `window_path` (<= 3 ps), window edges; `spo`, `spur`, `model_agreement` at ss_hot | every corner, 400/640/800 MHz | window fixed: `window_path` 1.17 / 2.73 / 2.76 ps (window bench, commit c869f4d, with the mux's latch). At ss_hot on the revised window: spo 7.65 ps, spur -46.6 dBc, model_agreement 7.8 % (loop bench, schematic; the first milestone's 35.1 ps, -32.4 dBc, 60.6 %) With the PFD and pump drawn and extracted (tv_pfdcp, layout of commit 564c0ad): spo 5.71 ps, spur -47.56 dBc, model_agreement 46.97 % at ss_hot (`make loop CORNER=ss_hot`); at ff_cold the loop bench stops (the block's null +51.97 ps), open in the pending list with three recorded attempts on the block's null |
| T2 the ring has no wire loads | `Cw*` estimates (length x the metal's fF/um) at every wired node of tv_line, tv_mux, tv_div8, tv_vcinit, tv_lockwin; line rows; stretch rows `range_high_margin` (880 MHz), `range_low_margin` (360 MHz) | every corner | fixed: wire estimates in; range 221.6-1202.9 / 145.2-914.6 / 351.5-1655.5 MHz, overlap >= 53.8 %; margins 880 and 360 MHz met (line bench, schematic) |
| T3 the line gain has a flat foot and a wide spread | ring period table over 0.4-1.3 V at every band (model bench); the search emulated on it; rows `loop_gain_min`, `loop_gain_max`, `bandwidth`, lock-time rows at 50 and 100 MHz | every corner | guarded: beta 0.050-0.523 over 400-800 MHz at every corner, bandwidth 1.94 MHz at tt (model bench) |
| T4 CI time and its quoted figures | `.ci/run` timed on a fresh clone, with the machine's cores and its load | - | timed: the whole `.ci/run` on a fresh clone took 29 min 59 s (commit 368a1a6) and, with the flow and supply benches added, 62 min 26 s (commit b8ec284), on 8 cores with nothing else running; the supply bench (37 min, started 16 minutes in) is the longest pole; each bench's time at tt is in the README. With the PFD and pump extracted in the loop: 80 min 40 s (commit 3291e69, fresh clone, 8 cores, nothing else running), the supply bench (42 min) again the longest pole. Over the specification's aim of 30 minutes: open. With the cuts of the design notes' "CI time" (design review U7): 30 min 26 s and 209 min 42 s of CPU (commit 33ab27d, fresh clone, 8 cores, nothing else running); each bench's time in doc/ci-time.md; over the 30-minute aim: listed (`ci_time`); 27 min 44 s and 201 min 31 s on a fresh clone of 1b24996 (8 cores, nothing else running; doc/ci-time.md is this run's); 29 min 25 s and 212 min 32 s on a fresh clone of 39023e4 (8 cores, nothing else running; doc/ci-time.md is this run's): the 30 minutes met by 35 s, the 200 CPU-minutes missed, the machine's speed moving from hour to hour (design notes, "CI time") |
| T5 folders hide the architecture | the architecture's section 6 folders: `benches/` (command benches, runner, measurements), `model/tervane_model/` (numpy and scipy only), one `doc/` | - | done; to be read at the next review |
| T6 the main command needs numpy on the machine | make's Python targets make `build/venv` first (numpy, scipy, matplotlib, pytest, cocotb) and put it first on PATH | - | done: `make loop` from a fresh clone with an empty HOME makes its environment first |
| T7 the loop run is not run until settled | loop bench in two runs (specification, sign-off: a corner would take over 30 min on transistors): the settling run (ring and divider behavioural, fitted to the corner's block runs) lasts 1 + 8 / beta of the blocks' gain and fails unless 5 / beta of its measured gain have passed or the error moves under 0.2 ps over 10 cycles; prints `drift_last10_ps`; then ten transistor cycles from the step, and the entry run's 64 on transistors, settled | every corner | fixed: settled at every corner (55 / 76 / 50 cycles, drift -0.005 / -0.019 / -0.063 ps, residual 0.003 / 0.019 / 0.049 ps, tt / ss_hot / ff_cold, schematic). The earlier "slow drift" was the first-order decay of a run shorter than 5 / beta of the measured gain (design notes, "The loop in two runs") |
| U1 drivers about 200 um from the switches | the layout script prints the routes of upb, dn, the dummies, the switch gates (upbi, up, dni, dnbi), cu, cd, bu and bd; row `pfdcp_null` on the extraction (signoff/pfdcp.toml) | tt, ss_hot, ff_cold | fixed: the drivers face the switches across one channel; switch gates 13.49 / 13.49 / 13.89 / 11.49 um (200-225 before), upb / dn 39.76 / 39.88 um (102.16 / 102.30); null +0.27 / -7.58 / +8.18 (tt / ss_hot / ff_cold; `signoff sim signoff/pfdcp.toml pfdcp` on commit 91a0737) ps (extracted; +15.16 / -15.34 / +52.02 before); the PFD left at its sizes, the DN driver re-sized on the extraction (design notes, "The null over corners") |
| U2 both-on pulse changes over the corners | the null bench prints the both-on width (both_on_ps); the reset delay swept at three corners (probe deck, schematic; design notes, "The null over corners") | tt, ss_hot, ff_cold | analysed: at a fixed corner the null does not follow the both-on width (202-381 ps at tt moved the charge by 0.08 fC); the switch drivers' pulse widths set it and its spread, fixed by the DN switch at 14 um and the DN chain's XID1P. Open: the both-on pulse on the drawn block is 404 / 474 / 347 (tt / ss_hot / ff_cold, the same runs) ps, longer than the window's 354 ps at 800 MHz at tt and ss_hot (the window's close ends it); a faster reset moved the ff_cold null to +13.60 ps, withdrawn |
| U3 discharge paths to the opposite rails | the pump bench prints bu and bd with both switches on and both off (bu_step_mv, bd_step_mv); the null at 0.5, 0.9 and 1.2 V at tt (design notes) | pump bench every corner; null sweep tt | fixed: both discharge paths into vdis, held at vctl by a follower; bu / bd move 0.33 / 5.3 mV at most over 0.4-1.3 V (15.0 / 9.4 mV into the rails), the null over 0.5-1.2 V moves 5.7 ps (18.2 ps into the rails) (tt, schematic) |
| U4 the model's PFD and pump from a deck unlike the loop | the model bench measures the block's charge a period over -80..+80 ps with the loop's window into the loop capacitor (a table the model interpolates); the model and loop benches print the model's null less the settled error (pd_null_less_settled_ps); row `model_agreement` | tt, ss_hot, ff_cold | fixed: the model's null less the transistor loop's settled error -0.67 ps at ss_hot and -7.57 ps at ff_cold; `model_agreement` 19.06 % at ss_hot (42.96 % before) and 16.37 % at ff_cold (bench stopped before), met, the ss_hot margin thin (loop bench, `signoff sim` at each corner on the tree of commit 371ab65, PFD and pump extracted) |
| U5 the loop bench's step is absolute | the step run starts 50 ps from the settled error; the agreement is the largest difference over the step applied, printed (step_applied_ps); measurement tests with a negative step | tt, ss_hot, ff_cold | fixed: the step run starts 50 ps from the settled error (-5.79 / +15.63 ps at ss_hot / ff_cold): applied steps 49.42 / 50.00 ps, correction of the right sign, the loop bench runs through at ff_cold (the same runs) |
| U6 the datasheet contradicts the README | scripts/gen_datasheet.py reads a stopped corner's figures from its bench's log, marks them "(bench stopped)", and says what is drawn (tests/test_datasheet.py on tests/cases/datasheet_run_stopped, with the loop bench stopped at ff_cold); the README's table is written by the same script (--readme) | tt, ss_hot, ff_cold | fixed: the datasheet and README's table of the run of 33ab27d give spo, spur, the lock times, edge_count, lock_corners, model_agreement and the loop gains at tt and ss_hot, ff_cold marked stopped; the status names tv_pfdcp as drawn |
| U7 CI two to three times its aim | the time table (scripts/time_table.py, doc/ci-time.md; every ngspice run's own time beside its log); `.ci/run` prints its wall and CPU time; the cuts, each with what it moved (design notes, "CI time") | - | cut: 30 min 26 s and 209 min 42 s of CPU on 8 cores (commit 33ab27d; 33 min 34 s and 231 min 12 s for 91e32c5; 75 min 16 s and about 450 before, commit 468cbc4); every row, corner, seed run and fault still runs; over the 30-minute aim: listed (`ci_time`); after the redraw 46 min 34 s and 314 min 29 s (fresh clone of ab31bf9, a loop bench beside it for 15 minutes): over again; the charge meter (charge table and null at the loop runs' step) and the pump bench's coarser sweeps brought it to 39 min 41 s and 272 min 45 s (fresh clone of fc26bcd, 8 cores, nothing else running; design notes, "CI time"), and 44 min 19 s and 308 min 43 s for the same code again (fresh clone of bbd2ff2): over 250 CPU-minutes, listed (`ci_time`); with the cuts of the design notes' "CI time" (one ngspice process for a chain of runs, the pump's sweeps from point to point, the loop's tries as its runs, the supply's ripple onset and lead-in, shorter runs elsewhere): 36 min 50 s and 234 min 05 s (fresh clone of bf4442f, nothing else running) and 34 min 05 s and 205 min 14 s (03ecc03, three benches beside it for 25 minutes): the same work's CPU moves 10-30 % run to run here; over the 30 minutes and 200 CPU-minutes aimed at, listed (`ci_time`); with the free ring's deck without the idle PFD and pump and the model bench's runs at the operating point side by side (design notes, "CI time"): 27 min 44 s and 201 min 31 s (fresh clone of 1b24996, 8 cores, nothing else running; the run of d684f50 before it failed, its flow stopped by make's -j, mended): the 30 minutes met, the 200 CPU-minutes missed by 1.5, listed (`ci_time`); on 2 cores (the same commit, `taskset -c 0,1`): 94 min 19 s, 186 min 22 s, the same figures; with the ring's power run inside the modes bench and the supply bench's ripple runs at the default reltol (design notes, "CI time"): 29 min 25 s and 212 min 32 s (fresh clone of 39023e4, 8 cores, nothing else running), the same figures but supply_jitter 218.242 ps, the benches not changed 3-25 % slower than in the run of 1b24996: listed (`ci_time`) |
| U8 the front documents are hard to read | the README as what, diagram, run, table (from line 30), use, where to read more; the pending rows that follow from the null name it in one line with their own figures; runs described by what ran | - | done; to be read at the next review |
| U9 the main command fails on a fresh clone | every make target that simulates the drawn block draws its layout first; tests/test_make.py (`make -n` of each such target in a clean tree, the layout step before signoff); `make loop` from a fresh clone with an empty HOME | tt | fixed: `make loop` ran through on a fresh clone of 893b2e5 with an empty HOME in 10 min 27 s (design notes, "CI time"), and again on a fresh clone of e4530fb (the redrawn block, its layout drawn first) with an empty HOME: every loop row met at tt (spo 8.444 ps, spur -45.67 dBc, model_agreement 11.83 %), beside four other benches |
| U10 the layout script a general channel router | read at the next review; DRC, LVS and the null on the extraction | - | fixed: `layout/tv_pfdcp.tcl` places every device and writes every wire of the block (480 lines); `layout/draw.tcl` keeps only small helpers (303 lines, 827 before): no track assignment, packing or slot search; DRC clean, LVS match (`signoff run signoff/pfdcp.toml --only drc,lvs` on commit 91a0737) |
| V1 the ring's top end will not survive its layout (ss_hot) | line bench rows `range_high` (800 MHz) and stretch `range_high_margin` (880 MHz), on the schematic with wire estimates | tt, ss_hot, ff_cold | open: the ring is not drawn. On the schematic with the estimates as written, 914.6 MHz at ss_hot (fresh-clone CI run of fc26bcd); the review's own runs give 1068.0 MHz bare and 803.4 MHz with the estimates doubled, and the search's top tap at 1.71 V is 1.237 V. No run of an extracted ring exists |
| V2 the drawn block's both-on time and spo without mismatch | the null bench prints `both_on_ps` (signoff/pfdcp.toml, extracted); row `spo` on the loop without mismatch | tt, ss_hot, ff_cold (640 MHz only) | open: both-on 404 / 474 / 347 ps on the extraction (null bench, design notes "The null over corners"); no bench measures the null at 800 MHz, and spo is not run with the pump's worst seeds |
| V3 the pump's bias starts with injection | loop bench's entry run; rows track_entry, pump_start; logic case pump_settle | tt, ss_hot, ff_cold | fixed: cp_en from the search, TRACK 320 cycles later; lock held at every corner |
| V4 the drawn block's supplies are thin spines fed from one corner | none yet: the extraction carries capacitance only, and the layout script prints no supply drop | - | open: not built |
| V5 the ring switches on vdd | stretch row `supply_jitter` (supply bench) | tt | open, listed (`supply_jitter_stretch`): 218.23 ps against 50 (fresh-clone CI run of fc26bcd); the regulated rail not built |
| V6 smaller faults found in the files | - | - | open: tv_line's bias copy, the three stale comments, the null bench's window timing at tt for every corner, signoff/pfdcp.toml's vlock values, the crossings without the null, and the redrawn block's substrate ring are as the review found them |
| V7 the lock rows' source reads as the whole transistor loop | the datasheet's and README's run column (scripts/gen_datasheet.py) | - | fixed: each row names its run; lock rows the settling run's, spo and spur the entry run's, settled |
| V8 the transistor loop at the top of the range at ss_hot | none in the project's benches yet (the review's run: the loop bench at ss_hot with a 100 MHz reference) | ss_hot | open: not reproduced or mended here; no bench runs the loop at 400 or 800 MHz |
| W1 a rail set from tv_bias's reference moves the wrong way for the range | none yet: the ring runs on vdd; the rail's range rows at the control voltages the search reaches (ss_hot band 15, ff_cold band 0) come with the rail | tt, ss_hot, ff_cold | open: not built (the ring's rail, architecture section 7: vdd's own low-passed mean less 60-80 mV) |
| W2 a pass device kept out of triode costs the top of the range | none yet: the rail's supply ratio at 1 MHz and its phase margin come with the rail | tt, ss_hot, ff_cold | open: not built |
| W3 no fixed stand-in load holds the rail across the force flop's hold and release | none yet: the first window's error after a release, bands 0 and 15, 400 and 800 MHz, comes with the rail | tt, ss_hot, ff_cold | open: not built (tv_ldo, the earlier attempt, is not in tv_mdll) |
| W4 level shifters on the ring's edges but not on the reference | the window and lock-window rows (`window_*`, `lockwin_flags`) at 400, 640 and 800 MHz, which hold today's ring on vdd with no shifter | tt, ss_hot, ff_cold | open: not built; no shifter in the design; the rows are to be run on the rail when it is built |
| W5 the design notes are a diary | `doc/design-notes.md`: one short note a failure (what failed, cause, fix, the run); CI's time in one note of cuts, the table in `doc/ci-time.md` from scripts/time_table.py; run-by-run records left to the commit history | - | fixed: 181 KB over about 2,400 lines -> about 92 KB, one short note a failure, the CI note's cuts with what each moved (commit 79fc7b5 and the notes on the decoders' move) |
| W6 the vctl ladder's decoders are half its transistors | `tv_vcinit` takes one-hot selects (tsel0..7, gsel0..7), each from a falling-edge flop of `tv_seq` (313 -> 205 transistors); cocotb cases `select_codes` (every code 0-63 picks its tap) and `select_search` (whole searches at 50, 80, 100 MHz: never two selects of one kind high), the harness's one-hot check at every event in every case, the reset test on 38 output bits; the flow bench's check that each select comes straight from its own flop; the ladder's kick and settling decks at codes 0, 32, 63 | logic bench; flow; kick and settling decks tt, ss_hot, ff_cold | built: the logic bench 15 cases, 450 checks, 0 failures, reset_unknown_outputs 0 on 38 bits; flow setup 0.1089 ns, hold 0.1028 ns, 0 route violations, 16 selects each from its own flop (fresh-clone CI run of 1f4f866, routed logic); the kick and settling decks within their resolution of the decoder cell at codes 0, 32, 63, the tap step 0.5-0.8 ns shorter (commit e9fb7bb, schematic); a whole-loop deck 6025 -> 5431 equations, about 12 % less CPU side by side (design notes, "CI time"); CI 212 min 32 s -> 207 min 33 s of CPU (fresh-clone runs of 39023e4 and 1f4f866): still 7.5 over the 200, listed (`ci_time`); then the tap and group gates of groups 0-1 an nfet alone, with a drive that keeps the ladder's switches on until the enable gate is open (a6043ab): 205 -> 189 transistors, a whole-loop deck 4771 -> 4692 equations on the schematics, its CPU within the machine's spread side by side (design notes, "CI time"), the exit at code 0 +4.8 -> -0.3 mV at ff_cold (schematic; the block note); the fresh-clone CI run of a6043ab green, every row as before within its resolution, 38 min 26 s and 267 min 48 s of CPU at a slow hour with bring-up runs beside its start (not comparable; `ci_time` stays listed); the ladder's 100 ns settling missed at every corner for some code in both cells, listed (`vcinit_settling`) |

# tb: the logic's benches

The cocotb bench of `tv_logic` around the event model, and the Icarus reset test (the
architecture, section 5; the logic's notes, "The logic: tv_logic and its bench").

| file | what |
|---|---|
| `gate.py` | the count tv_count must read over a gate, from the instants the bench drove the ring's edges: an edge in the instant of a reference rise is before that rise's sample (tests/test_gate.py) |
| `harness.py` | the loop: each `tervane_model.Mdll` event drives an input pin of the RTL at its time (1 ps), and after the RTL settles its outputs set the model's controls at that instant (the ladder's tap decoded from the one-hot selects `tsel`, `gsel`); a monitor of every tv_count count; the output invariants, among them inj_en rising only once cp_en has been high without a break for the parameters' bias.pump_startup_s, bypass changing only in the instant of a reference fall, and the selects: exactly one-hot each at every event (none or two high, or X/Z, is a violation and leaves the model's tap alone), moved only in the instant of a reference fall (or reset), and at each fall carrying the sequencer's code `u_seq.t_r`; `Checks`, one case's self-checks |
| `selects.py` | the ladder's tap code from `tsel` (code[2:0]) and `gsel` (code[5:3]), and back (tests/test_selects.py) |
| `test_logic.py` | the cases (cocotb tests), each writing one JSON record of its checks and figures |
| `run.py` | builds tv_logic for Icarus (cocotb's Python runner) and runs cases in a folder |
| `coldstart.py` | one cold start: `python3 tb/coldstart.py --params FILE --fref HZ --seed S --dir DIR` prints `lock_time_us = X` (rst_n's release to locked); exits non-zero without lock in 4000 reference cycles, on cal_fail, on any failed check of the case, or when the simulation does not run (used by the model bench) |
| `tv_reset_tb.sv` | the reset test: rst_n low for 4 reference cycles, then every output bit (38, the 16 selects among them) still X or Z counted (`reset_unknown_outputs`), with the analog-side inputs low and again unknown |

The whole bench is `python3 -m benches.logic` from the repository's root (signoff's `logic`
bench): the reset test, one build, the cases in two simulations side by side, then
`failures = N` and `reset_unknown_outputs = N`. By hand, one case:

    python3 tb/run.py --dir build/tb --params tests/cases/params_example_tt.json --cases count_sign

Cases: cold_start, count_sign, cal_fail, lor_high, lor_low, holdover, bypass, reset_search,
registers, count_states, count_ties, lol, ring_stopped, select_codes, select_search, pump_settle (what each checks: the docstring of test_logic.py). Environment of the
cocotb run: TV_PARAMS (parameter files, os.pathsep-separated, typical first), TV_RESULTS (the
records), TV_CASES, and TV_FREF and TV_SEED for a single cold start. Run folders (sim_build,
results.xml, sim.log, results.jsonl) go under build/ or the bench's run folder, never into git.
Seeds are fixed; every wait is bounded in reference cycles or model time.

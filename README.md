# Tervane

Tervane is a multiplying delay-locked loop (MDLL) on SKY130 at 1.8 V for the transmit clock of a
serial-link PHY: 640 MHz from an 80 MHz reference (N = 8), 400 to 800 MHz from 50 to 100 MHz
references, 2 MHz loop bandwidth. Once a reference period an edge-select mux injects the clean
reference edge into a ring of current-starved inverters, so jitter never accumulates past 8 cycles;
a low-spur charge pump (switches at the mirrors' sources, discharge devices, and a replica branch held
at the control voltage by an op-amp) trims the ring so that the injected edge lands where the
ring's own would have. It ships to a chip team as IP with its start-up sequence, modes and model.

```
            +--------------------------------------------- fbk ---------------+
            |                                                                 |
refin -> [refbuf] -ref-> [mux] -lin-> [line: 5 starved inverters, band caps] -+-> [outbuf] -> clkout
            |             ^ win, frc, byp  ^ vctl          ^ b[3:0]           |      (serializer load)
            |             |   ref_pd, fb_pd                                   | tap1, tap2 (window)
            |             |      v                                            v
            |             |    [pfd] -upb/dn-> [pump] -> vctl <- [loopcap]  [div8: TSPC Johnson /8]
            |             |                      ^ ib_cp, ib_op  ^ tsel, gsel | win, div, q[3:0]
            |             +----------------------|---------------|------------+
            |                                 [bias]        [vcinit ladder]     [lockwin] -> early, late
            +--> [tv_logic (RTL)]: sequencer and search, counter on div, lock detector,
                 loss of reference, registers (modes locked, holdover, bypass), the ladder's
                 one-hot tap and group selects (tsel[7:0], gsel[7:0]), each from a flop
```

Figures of the fresh-clone `.ci/run` of commit a62be6e (8 cores, empty HOME, nothing else
running; 68 min 49 s, 438 min 50 s of CPU; both configurations SIGNOFF PASS, every planted fault
caught, the new one among them): the pump's bias from the search (design review V3), bypass
through the mux's force flop, and the loop bench's entry run, the whole loop on transistors from
the end of ALIGN into TRACK for 64 reference cycles at each corner. That run takes about 40 of
the loop bench's 66 CPU-minutes a corner, and the modes bench's bypass cases about 10 of its 23:
CI is twice its 200 CPU-minutes and 30 minutes (`signoff/pending`, ci_time), and on 2 cores it
would not land within 120 minutes (estimate; not run: the last 2-core run was of 1b24996, 94 min
19 s and 186 min 22 s of CPU). spo, spur and power are now the entry run's settled figures, in
the band the search picks (11 / 13 / 6; the offset grows where the loop sits at a lower control
voltage in another band): 9.360 / 13.464 / 16.761 ps, against 8.549 / 11.227 / 16.282 from ten
cycles preset at the settling run's error before; half_period at tt is 40.926 %, the new bypass cases' first window
after align (`signoff/pending`, entry_first_window). The "run" column names the run of each
figure; the datasheet says how still each of the loop bench's runs was over the cycles its
figures take.

<!-- results table: written by scripts/gen_datasheet.py --readme from the figures of the fresh-clone CI run of commit a62be6e; edit those, not this table -->
| row | limit | tt | ss_hot | ff_cold | margin (worst corner) | from | run |
|---|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 221.6 | 145.2 | 351.5 | 48.5 MHz (ff_cold) | schematic | line bench |
| range_high | at least 800 MHz | 1203 | 914.6 | 1655.6 | 114.6 MHz (ss_hot) | schematic | line bench |
| band_overlap | at least 10 % | 56 | 60.1 | 53.8 | 43.8 % (ff_cold) | schematic | line bench |
| pump_mismatch | at most 3 % | 0.25924 | 0.89193 | 0.13244 | 2.1081 % (ss_hot) | schematic | pump bench |
| pump_mismatch_seeds | at most 3 % | 1.2658 (worst of 30 samples, 10) | - | - | 1.7342 % (tt, seed 10) | schematic | pump bench |
| spo | at most 20 ps | 9.36 | 13.464 | 16.761 | 3.239 ps (ff_cold) | extracted PFD and pump | entry run, its last 10 of 64 cycles (whole loop on transistors) |
| spur | at most -35 dBc | -44.63 | -41.44 | -39.22 | 4.22 dBc (ff_cold) | extracted PFD and pump | entry run, its last 10 of 64 cycles (whole loop on transistors) |
| jitter | at most 8 ps | 0.9412 | - | - | 7.0588 ps (tt) | model | model bench: an estimate from .noise and impulse sensitivities |
| lock_time | at most 25 us | 11.931 | 11.931 | 13.081 | 11.919 us (ff_cold) | model | model bench: the RTL around the model |
| lock_time_50mhz | at most 25 us | 20.85 | 19.09 | 20.93 | 4.07 us (ff_cold) | model | model bench: the RTL around the model |
| lock_time_100mhz | at most 25 us | 10.425 | 9.545 | 9.545 | 14.575 us (tt) | model | model bench: the RTL around the model |
| half_period | at least 40 % | 40.926 | 44.348 | 48.322 | 0.926 % (tt) | schematic | modes bench |
| power | at most 12 mW | 4.2479 | - | - | 7.7521 mW (tt) | extracted PFD and pump | entry run, its last 10 of 64 cycles (whole loop on transistors) |
| lock_tt | at most 2 ps | 0.0206 | - | - | 1.9794 ps (tt) | extracted PFD and pump | settling run, its last 10 cycles: ring and divider behavioural |
| lock_corners | at most 2 ps | 0.0206 | 0.0013 | 0.0068 | 1.9794 ps (tt) | extracted PFD and pump | settling run, its last 10 cycles: ring and divider behavioural |
| edge_count | 8 to 8 | 8 | 8 | 8 | 0 (tt) | extracted PFD and pump | step run's last 10 cycles and entry run's every cycle (whole loop on transistors) |
| model_agreement | at most 20 % | 11.801 | 19.745 | 16.608 | 0.255 % (ss_hot) | extracted PFD and pump | step run's 10 cycles (whole loop on transistors) against the model |
| bandwidth | 1.6 to 2.4 MHz | 2.0607 | - | - | 0.3393 MHz (tt) | model | model bench |
| loop_gain_max | at most 1 | 0.2782 | 0.2473 | 0.5506 | 0.4494 (ff_cold) | model | model bench |
| loop_gain_min | at least 0 | 0.0531 | 0.054 | 0.0923 | 0.0531 (tt) | model | model bench |
| bias_startup | at most 1 us | 0.82107 | 0.83076 | 0.80364 | 0.16924 us (ss_hot) | schematic | bias bench |
| logic_bench | at most 0 | 0 | - | - | 0 (tt) | RTL and model | logic bench |
| logic_reset | at most 0 | 0 | - | - | 0 (tt) | RTL and model | logic bench |
| setup_slack | at least 0 ns | 0.1572 | - | - | 0.1572 ns (tt) | routed logic | flow bench |
| hold_slack | at least 0 ns | 0.1102 | - | - | 0.1102 ns (tt) | routed logic | flow bench |
| route_violations | at most 0 | 0 | - | - | 0 (tt) | routed logic | flow bench |
| spur_stretch (stretch) | at most -40 dBc | -44.63 | -41.44 | -39.22 | **missed by** 0.78 dBc (ff_cold) | extracted PFD and pump | entry run, its last 10 of 64 cycles (whole loop on transistors) |
| supply_jitter (stretch) | at most 50 ps | 218.25 | - | - | **missed by** 168.25 ps (tt) | extracted PFD and pump | supply bench: whole loop on transistors with 1 MHz ripple |
| div8_recovery | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic | div8 bench |
| lockwin_flags | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic | modes bench |
| window_path | at most 3 ps | 1.17 | 2.73 | 2.76 | 0.24 ps (ff_cold) | schematic | window bench |
| window_open_early | at most 0.45 | 0.3465 | 0.3424 | 0.3535 | 0.0965 (ff_cold) | schematic | window bench |
| window_open_late | at least 0.25 | 0.3173 | 0.292 | 0.3272 | 0.042 (ss_hot) | schematic | window bench |
| window_close_early | at least 0.2 | 0.2619 | 0.2746 | 0.2557 | 0.0557 (ff_cold) | schematic | window bench |
| window_close_late | at most 0.35 | 0.2953 | 0.3196 | 0.2809 | 0.0304 (ss_hot) | schematic | window bench |
| range_high_margin (stretch) | at least 880 MHz | 1203 | 914.6 | 1655.6 | 34.6 MHz (ss_hot) | schematic | line bench |
| range_low_margin (stretch) | at most 360 MHz | 221.6 | 145.2 | 351.5 | 8.5 MHz (ff_cold) | schematic | line bench |
| ring_power (stretch) | at most 4.95 mW | 3.1539 | 2.5227 | 4.255 | 0.695 mW (ff_cold) | schematic | modes bench |
| track_entry | at most 78 ps | 55.5 | 45.616 | 65.549 | 12.451 ps (ff_cold) | extracted PFD and pump | entry run, its 64 cycles (whole loop on transistors) |
| pump_start | at most 3.2 us | 1.503 | 1.937 | 1.194 | 1.263 us (ss_hot) | schematic | model bench |
<!-- end of the results table -->

"extracted PFD and pump": the loop, model and supply benches simulate the Magic extraction of
the drawn PFD and pump (tv_pfdcp, `layout/`) with every other block's schematic. A figure marked
"(bench stopped)" was printed before its bench stopped at that corner, so signoff did not judge
it; the margin is the worst judged corner's. The drawn block's own row (`signoff/pfdcp.toml`):
its null, within +-10 ps, is +0.331 / -7.545 / +8.239 ps at tt / ss_hot / ff_cold on the
extraction (DRC clean, LVS match, its layout fault caught). Every signoff row is met in the
benches' cases; half_period fails after an align whose held codes leave the ring slow within the
exit count's tolerance (entry_first_window). The project's own list `signoff/pending` holds the
two stretch rows missed (supply ripple; the spur at ff_cold, 0.78 dB), each with its analysis
and three recorded attempts, CI's time and CPU against their aims, and the open items (the first
window after align, the drawn block's supply drop, the ladder's settling). The datasheet
(`doc/datasheet.md`) carries the same figures with each row's words, power by block and the
plots.

## Use

From the repository's root; every Python target first makes the project's environment
(`build/venv`, from the Python package registry), so a machine needs no numpy of its own.

- `make loop` runs the main job at the typical corner: the block measurements that the loop
  takes, then the loop from a 50 ps step in three runs: a settling run with the ring and divider
  behavioural, fitted to the block runs, until settled; ten reference cycles of the whole loop on
  transistors from the step (the model's agreement); and the entry run, the whole loop on
  transistors from the end of ALIGN into TRACK with its controls as the logic drives them, 64
  reference cycles from its first window (58 min wall at tt in the CI run of a62be6e on 8 cores,
  the other benches beside it; 41 min 50 s from a fresh clone of 97d6617 with an empty HOME, 8
  cores, nothing else running). It draws the PFD and pump first (`make layout`) and prints each
  figure with its run. `make loop CORNER=ss_hot` runs it at another corner.
- `.ci/run` (what CI runs: `make check`, the tools checked first) runs the Python tests and the
  model package's install and worked example beside `signoff run` on both configurations in
  `signoff/` side by side, whole, then the pending list and the time table of the run; it prints
  its wall and CPU time at the end.

One bench at one corner while designing: `make BENCH CORNER=ss_hot`, BENCH one of `line`,
`window`, `modes` (with the ring's power by block), `model`, `loop`, `supply`, `pump`, `bias`,
`div8`, `logic`, `flow`;
`make pfdcp` for the drawn block's null. Outside CI: `make crossings`, `make sweep-pump`,
`make sweep-lock` (reports in `doc/`), `make datasheet`, `make layout-plot`, `make time-table`.

## Read more

- `doc/datasheet.md` (generated from the run above): every row with its limit, figure, corner,
  margin and source; power and area by block; ports; plots. `doc/integration.md`: power-up, the
  start-up sequence, modes, registers, what the chip provides.
- `signoff/pending`: every row not met and every part not built, with its reason; CI prints it.
- `doc/design-notes.md`: every failure met, with its cause and fix, and one note on CI's
  time (the cuts and what each moved); `doc/ci-time.md`: where the run's time
  went, bench by bench and part by part; `doc/review.md`: each design-review finding with its
  test, corner and status; `doc/notes/`: the block notes.
- `model/README.md`: the model's equations, its parameters file and a worked example.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). It runs
the benches at the typical, slow-hot and fast-cold corners and holds every figure to the locked rows
of the specification (`signoff/tervane.limits.toml`, an unchanged copy), plus the project's own
rows in `signoff/tervane.toml` and `signoff/pfdcp.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of unmet rows and unbuilt parts.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one hand-written subcircuit a block; `tv_mdll.spice` is the top level |
| `benches/` | plain ngspice decks (pump, bias), the command benches as a Python package (`python3 -m benches.NAME`: line, window, div8, modes (with `power.py`, the ring's power by block), model, loop, supply, logic, flow; pfdcp, the drawn block's null), the block measurements (`blocks.py`), the noise estimate's inputs (`noise.py`), the ngspice runner (KLU, run times, the machine's shared slots, one ngspice process for a chain of runs of one circuit, a run halted and resumed) and the measurements; `benches/dev/` bring-up decks (not sign-off benches) |
| `model/` | `tervane_model`, the edge-by-edge model (numpy and scipy only), with its `pyproject.toml` and README |
| `rtl/` | the logic, SystemVerilog, one module a file (`tv_logic` top) |
| `flow/` | the logic's flow: `run.sh` (the kit's stock OpenROAD flow, sky130hd), `config.mk`, `constraint.sdc`, the flow's hooks |
| `tb/` | the cocotb bench of the logic around the model, the Icarus reset test, the cold-start runner |
| `layout/` | the drawn PFD and pump: `tv_pfdcp.tcl` (the block: its devices, their placement and every wire written out, matching) and `draw.tcl` (small helpers: a device from the kit's generator, a row with its tap strips, a written track with its stubs, a spine, a strap, a port, the route report); the GDS is built under `build/layout`, never committed |
| `signoff/` | the sign-off configurations (`tervane.toml`, kind models: the loop and its blocks; `pfdcp.toml`, kind analog: the drawn PFD and pump), the locked rows, the pending list |
| `tests/` | pytest tests of the measurements, the model and the logic bench's reading; `tests/cases/` inputs written here; `tests/faults/` the planted faults |
| `scripts/` | generators: the ladder's netlist, the logic's example corner parameters, the plots, the datasheet, the sweeps and their reports, the time table of a sign-off run; the crossings driver (`make crossings`) |
| `doc/` | datasheet (generated) and integration note, review table, design notes (every failure met), block notes, the second design review, the sweeps' reports (`doc/sweeps/`, generated), the crossings' table (generated), images |

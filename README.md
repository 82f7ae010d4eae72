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

Figures of the fresh-clone `.ci/run` of commit a6043ab (8 cores, empty HOME; 38 min 26 s, 267 min
48 s of CPU; both configurations SIGNOFF PASS, every planted fault caught), the ladder with
one-device gates in its two lowest groups (design review W6). For about its first ten minutes
bring-up runs of the ladder's CPU comparison (one to three ngspice processes) ran beside it, and
the benches that did not change took 9-70 % more CPU than in the run of 1f4f866 (28 min 50 s,
207 min 33 s; design notes, "CI time"): the machine's speed, not the code, so this run's times do
not compare with earlier ones. Every figure is that of the run of 1f4f866 within its resolution
(spo to 0.001 ps, half_period at ss_hot 46.868 -> 46.834 % against a resolution of 0.21 % of T,
model_agreement at ff_cold 16.447 -> 16.501 %, which moves about 0.3 % with where the step preset
lands). Pinned to 2 cores (`taskset -c 0,1`; nothing else on those cores), a fresh clone of
1b24996 gave the same figures in 94 min 19 s and 186 min 22 s of CPU (design notes, "CI time");
not repeated on this code.

<!-- results table: written by scripts/gen_datasheet.py --readme from the figures of the fresh-clone CI run of commit a6043ab; edit those, not this table -->
| row | limit | tt | ss_hot | ff_cold | margin (worst corner) | from |
|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 221.6 | 145.2 | 351.5 | 48.5 MHz (ff_cold) | schematic |
| range_high | at least 800 MHz | 1202.9 | 914.6 | 1655.5 | 114.6 MHz (ss_hot) | schematic |
| band_overlap | at least 10 % | 56 | 60.1 | 53.8 | 43.8 % (ff_cold) | schematic |
| pump_mismatch | at most 3 % | 0.25924 | 0.89193 | 0.13244 | 2.1081 % (ss_hot) | schematic |
| pump_mismatch_seeds | at most 3 % | 1.2658 (worst of 30 samples, 10) | - | - | 1.7342 % (tt, seed 10) | schematic |
| spo | at most 20 ps | 8.549 | 11.227 | 16.282 | 3.718 ps (ff_cold) | extracted PFD and pump |
| spur | at most -35 dBc | -45.55 | -43.14 | -39.5 | 4.5 dBc (ff_cold) | extracted PFD and pump |
| jitter | at most 8 ps | 0.9413 | - | - | 7.0587 ps (tt) | model |
| lock_time | at most 25 us | 11.931 | 11.931 | 13.094 | 11.906 us (ff_cold) | model |
| lock_time_50mhz | at most 25 us | 20.85 | 19.09 | 20.85 | 4.15 us (tt) | model |
| lock_time_100mhz | at most 25 us | 10.425 | 9.545 | 9.545 | 14.575 us (tt) | model |
| half_period | at least 40 % | 45.272 | 46.834 | 48.324 | 5.272 % (tt) | schematic |
| power | at most 12 mW | 4.2439 | - | - | 7.7561 mW (tt) | extracted PFD and pump |
| lock_tt | at most 2 ps | 0.0132 | - | - | 1.9868 ps (tt) | extracted PFD and pump |
| lock_corners | at most 2 ps | 0.0132 | 0.0054 | 0.0112 | 1.9868 ps (tt) | extracted PFD and pump |
| edge_count | 8 to 8 | 8 | 8 | 8 | 0 (tt) | extracted PFD and pump |
| model_agreement | at most 20 % | 11.802 | 19.471 | 16.501 | 0.529 % (ss_hot) | extracted PFD and pump |
| bandwidth | 1.6 to 2.4 MHz | 2.0608 | - | - | 0.3392 MHz (tt) | model |
| loop_gain_max | at most 1 | 0.2782 | 0.2473 | 0.5449 | 0.4551 (ff_cold) | model |
| loop_gain_min | at least 0 | 0.0531 | 0.054 | 0.0919 | 0.0531 (tt) | model |
| bias_startup | at most 1 us | 0.82107 | 0.83076 | 0.80364 | 0.16924 us (ss_hot) | schematic |
| logic_bench | at most 0 | 0 | - | - | 0 (tt) | RTL and model |
| logic_reset | at most 0 | 0 | - | - | 0 (tt) | RTL and model |
| setup_slack | at least 0 ns | 0.1089 | - | - | 0.1089 ns (tt) | routed logic |
| hold_slack | at least 0 ns | 0.1028 | - | - | 0.1028 ns (tt) | routed logic |
| route_violations | at most 0 | 0 | - | - | 0 (tt) | routed logic |
| spur_stretch (stretch) | at most -40 dBc | -45.55 | -43.14 | -39.5 | **missed by** 0.5 dBc (ff_cold) | extracted PFD and pump |
| supply_jitter (stretch) | at most 50 ps | 218.24 | - | - | **missed by** 168.24 ps (tt) | extracted PFD and pump |
| div8_recovery | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic |
| lockwin_flags | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic |
| window_path | at most 3 ps | 1.17 | 2.73 | 2.76 | 0.24 ps (ff_cold) | schematic |
| window_open_early | at most 0.45 | 0.3465 | 0.3424 | 0.3535 | 0.0965 (ff_cold) | schematic |
| window_open_late | at least 0.25 | 0.3173 | 0.292 | 0.3272 | 0.042 (ss_hot) | schematic |
| window_close_early | at least 0.2 | 0.2619 | 0.2746 | 0.2557 | 0.0557 (ff_cold) | schematic |
| window_close_late | at most 0.35 | 0.2953 | 0.3196 | 0.2809 | 0.0304 (ss_hot) | schematic |
| range_high_margin (stretch) | at least 880 MHz | 1202.9 | 914.6 | 1655.5 | 34.6 MHz (ss_hot) | schematic |
| range_low_margin (stretch) | at most 360 MHz | 221.6 | 145.2 | 351.5 | 8.5 MHz (ff_cold) | schematic |
| ring_power (stretch) | at most 4.95 mW | 3.1504 | 2.5194 | 4.2511 | 0.6989 mW (ff_cold) | schematic |
<!-- end of the results table -->

"extracted PFD and pump": the loop, model and supply benches simulate the Magic extraction of
the drawn PFD and pump (tv_pfdcp, `layout/`) with every other block's schematic. A figure marked
"(bench stopped)" was printed before its bench stopped at that corner, so signoff did not judge
it; the margin is the worst judged corner's. The drawn block's own row (`signoff/pfdcp.toml`):
its null, within +-10 ps, is +0.331 / -7.545 / +8.239 ps at tt / ss_hot / ff_cold on the
extraction (DRC clean, LVS match, its layout fault caught). Every signoff row is met; the
project's own list `signoff/pending` holds the two stretch rows missed (supply ripple; the spur
at ff_cold, 0.5 dB), each with its analysis and three recorded attempts, and CI's time and CPU
against their aims.
The datasheet (`doc/datasheet.md`) carries the same
figures with each row's words, power by block and the plots.

## Use

From the repository's root; every Python target first makes the project's environment
(`build/venv`, from the Python package registry), so a machine needs no numpy of its own.

- `make loop` runs the main job at the typical corner: the block measurements that the loop
  takes, then the loop from a 50 ps step in two runs: a settling run with the ring and divider
  behavioural, fitted to the block runs, until settled; and the entry run, the whole loop on
  transistors from the end of ALIGN into TRACK with its controls as the logic drives them, 64
  reference cycles from its first injected one. It draws the PFD and pump first (`make layout`)
  and prints each figure with its run. `make loop CORNER=ss_hot` runs it at another corner.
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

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
            |             |                      ^ ib_cp, ib_op  ^ t[5:0]     | win, div, q[3:0]
            |             +----------------------|---------------|------------+
            |                                 [bias]        [vcinit ladder]     [lockwin] -> early, late
            +--> [tv_logic (RTL)]: sequencer and search, counter on div, lock detector,
                 loss of reference, registers (modes locked, holdover, bypass)
```

## Results

Third milestone's layout, with the second's logic and model and the fourth's flow, supply bench,
crossings and sweeps. The PFD and the charge pump are drawn as one block (tv_pfdcp: `layout/`,
`make layout`), clean in the kit's DRC decks and matched by LVS, and the loop, the model bench and
the supply bench simulate its extraction; every other block is still schematic. Corners: tt (1.8 V,
27 C), ss_hot (ss, 1.71 V, 125 C, high R and C), ff_cold (ff, 1.89 V, -40 C, low R and C).
"extracted" means the Magic extraction of tv_pfdcp (capacitance) with the other blocks' schematics;
"schematic" is hand-written SPICE with junction areas and estimated wire loads; "model" is
`tervane_model` on the parameters the same bench measured. Source of every figure in the table:
the whole `.ci/run` on a fresh clone of commit 3291e69 (`signoff run` of `signoff/pfdcp.toml`, then
`signoff/tervane.toml`, 22 December 2026, from 22:07 UTC, 8 cores, nothing else running but the
editing of these documents and a few short checks (a 3-second Magic layout build, pytest, the
duplicates check); 80 min 40 s): its last lines read SIGNOFF OPEN for pfdcp and SIGNOFF
FAIL for tervane, for one reason only: the model bench's rows at ff_cold (the three lock times, no
lock from power-up on the extracted block's parameters, and with them loop_gain_min and
loop_gain_max, which signoff does not take from a bench that exits non-zero) were not yet in the
pending list, where they stand now with the others; the three planted faults were caught and the
drawn block's layout fault too. That correction has not had a whole run of its own. On the
extracted PFD and pump the loop misses at ff_cold, where the block's null is +52 ps (schematic +17):
the loop bench stops there after its lock run (spo 55.7 ps, spur -28.9 dBc), and the model's cold
start does not lock; at ss_hot the model misses the transistor loop by 47 %. These stand in
`signoff/pending` with the three recorded attempts on the block and their analysis (design notes,
"The drawn block's null: three attempts"). The figures of the schematic loop (fresh-clone CI run of
b8ec284) are in the design notes, "The fresh-clone CI run of b8ec284", and the README of that
commit. A row marked *pending* stands in `signoff/pending` with its reason; nothing is signed off
until the last line reads SIGNOFF PASS.

| row (limit) | tt | ss_hot | ff_cold | bench | kind |
|---|---|---|---|---|---|
| lock_tt / lock_corners: residual, last 10 cycles of the settling run (<= 2 ps) | 0.0268 ps | 0.0032 ps | *pending*: the bench stopped (0.0255 ps before) | loop, settling run | extracted PFD and pump, C on transistors; ring and divider behavioural |
| edge_count: output edges a reference cycle, step and lock runs (8) | 8 / 8 | 8 / 8 | *pending*: the bench stopped (8 / 8 before) | loop, transistor runs | extracted |
| spo: static offset, lock run (<= 20 ps) | 13.76 ps | 5.71 ps | *pending*: the bench stopped (55.67 ps in the lock run before) | loop, lock run | extracted |
| spur: reference spur, lock run (<= -35 dBc) | -41.3 dBc | -47.6 dBc | *pending*: the bench stopped (-28.9 dBc before) | loop, lock run | extracted |
| model_agreement: model against the step run's ten cycles (<= 20 %) | 3.3 % | **47.0 %, pending** | *pending*: the bench stopped (6.0 % before) | loop, step run | extracted and model |
| power: in lock (<= 12 mW, tt) | 4.25 mW | (3.37 mW) | (5.89 mW) | loop, lock run | extracted |
| bandwidth: at 80 MHz (1.6-2.4 MHz, tt) | 2.16 MHz | (1.47 MHz) | (2.22 MHz) | model | model |
| loop_gain_min: smallest beta over every band the search picks, 400-800 MHz (> 0) | 0.058 | 0.055 | *pending*: the bench stopped (0.099 before) | model | model |
| loop_gain_max: largest beta, 400-800 MHz (< 1) | 0.291 | 0.254 | *pending*: the bench stopped (0.525 before) | model | model |
| lock_time: from power-up at 80 MHz (<= 25 us) | 11.931 us | 11.931 us | *pending*: no lock in 4000 cycles | model (the RTL around the model) | model |
| lock_time_50mhz (<= 25 us) | 20.85 us | 19.09 us | *pending*: no lock | model | model |
| lock_time_100mhz (<= 25 us) | 10.425 us | 9.545 us | *pending*: no lock | model | model |
| jitter: integrated 10 kHz-40 MHz (<= 8 ps rms, tt) | 0.95 ps, estimate | (1.67 ps) | (0.51 ps) | model | model, estimate |
| half_period: narrowest output half-period over every mode switch and a stuck reference (>= 40 %) | 45.3 % | 46.9 % | 48.3 % | modes | schematic |
| range_low: lowest frequency (<= 400 MHz) | 221.6 MHz | 145.2 MHz | 351.5 MHz | line | schematic |
| range_high: highest frequency (>= 800 MHz) | 1202.9 MHz | 914.6 MHz | 1655.5 MHz | line | schematic |
| band_overlap: narrowest overlap (>= 10 %) | 56.0 % | 60.1 % | 53.8 % | line | schematic |
| pump_mismatch: UP/DN over 0.4-1.3 V (<= 3 %) | 0.20 % | 0.69 % | 0.12 % | pump | schematic |
| pump_mismatch_seeds: worst of 30 seeds (<= 3 %) | 1.30 % | - | - | pump | schematic |
| bias_startup: to 5 % after a 1 us ramp (<= 1 us) | 0.82 us | 0.83 us | 0.80 us | bias | schematic |
| logic_bench: failed checks (0) | 0 of 425 (13 cases, each corner's measured parameters) | - | - | logic (RTL in Icarus around the model) | model |
| logic_reset: outputs unknown after reset (0) | 0 of 28 bits | - | - | logic | RTL |
| setup_slack: worst setup slack, slow Liberty view ss_n40C_1v60, 5 % derate (>= 0) | 0.139 ns | - | - | flow (no corners) | routed layout, extracted parasitics |
| hold_slack: worst hold slack, fast view ff_n40C_1v95, 5 % derate (>= 0) | 0.092 ns | - | - | flow | routed layout, extracted parasitics |
| route_violations: detailed-route and antenna violations (0) | 0 | - | - | flow | routed layout |
| window_path: ref->out less fbk->out in the window, 400/640/800 MHz (<= 3 ps; the project's) | 1.17 ps | 2.73 ps | 2.76 ps | window | schematic |
| window opening before fbk, 400-800 MHz (0.25-0.45 T; the project's) | 0.317-0.347 T | 0.292-0.342 T | 0.327-0.354 T | window | schematic |
| window closing after fbk, 400-800 MHz (0.2-0.35 T; the project's) | 0.262-0.295 T | 0.275-0.320 T | 0.256-0.281 T | window | schematic |
| lockwin_flags: periods flagged wrongly or missed (0; the project's) | 0 | 0 | 0 | modes | schematic |
| div8_recovery: dividers of 16 power-up states not recovered (0; the project's) | 0 | 0 | 0 | div8 | schematic |
| pfdcp_null: the drawn PFD and pump's null, vctl at the lock voltage (within +-10 ps; the project's, `signoff/pfdcp.toml`) | **+15.09 ps, pending** | **-15.35 ps** | **+51.97 ps** | pfdcp | extracted |

Figures in brackets are printed at corners the specification does not bound. The jitter at
ss_hot and ff_cold is not run by CI (the row is bound at tt): it comes from the model bench and
`python3 -m benches.noise --params` runs on commit 006a5a5 (the noise note's table).

Stretch rows (printed, gating nothing): reference spur at or below -40 dBc (loop bench, above:
-41.3 dBc at tt and -47.6 dBc at ss_hot, met; not measured at ff_cold, where the bench stopped);
range margins 880 MHz at the top and 360 MHz at the bottom (line bench: 914.6 MHz at ss_hot and
351.5 MHz at ff_cold, met); supply-induced jitter at most 50 ps peak to peak for 20 mV (amplitude)
of 1 MHz ripple: **missed, 220.5 ps at tt** (supply bench, the whole loop in lock with the extracted
PFD and pump; 14.8 ps without ripple). Three attempts at the ring's supply sensitivity are recorded (design notes, "The ring's
supply"): the line on vdd (226.2 ps in the run of b8ec284); a native follower for the ring's supply
(1.3-2.9x less sensitivity, not put in the loop); a PMOS-pass regulator (7.5-9.2x less on the ring
alone, schematic dev runs, but the whole loop did not lock after its restart in the supply bench,
commit 859a17d; taken back out). Listed in the pending list as the project's own item.

Outside CI (each by its make target, its generated report in `doc/`): the crossings (slow-cold,
fast-hot at low supply, both passive crossings; every row met, thinnest the pump's mismatch 2.09 %
at ss_rclow and the bias start-up 0.9991 us at ss_cold; `make crossings` on commit dd3da87); the
pump's mismatch over 300 seeds at tt (worst 1.98 %, none over 3 %; `make sweep-pump`, commit
a9c6dc1); the model's lock time from 50 to 100 MHz in 5 MHz steps at the three corners (all 33
lock, longest 20.85 us; `make sweep-lock`, commit 91a5ce4).

Figures that are no row, from the same run: the loop's settling run settles to +7.57 / -21.28 /
+51.74 ps (the PFD and pump's null with the loop's own edges; the injected cycle absorbs it, so it
is the static offset's source) with a drift of -0.018 / -0.0002 / -0.003 ps over its last 10
cycles and a measured beta of 0.195 / 0.174 / 0.315 (50 / 72 / 48 reference cycles); the step
run's measured beta is 0.124 / 0.190 / 0.228 (at ff_cold the step run's error did not fall towards
the settled error, and the bench stopped there); the lock run holds within 3.91 / 4.05 / 2.49 ps
peak to peak. Block figures of the model bench (tt / ss_hot / ff_cold, the PFD and pump extracted):
Icp 100.6 / 81.7 / 122.2 uA; the PFD and pump deliver 96.3 / 77.2 / 103.6 uA a unit of phase error
and null at +16.84 / -6.78 / +58.25 ps (with the mux's ring edges; the block's own bench, with ideal
edges, reads +15.09 / -15.35 / +51.97 ps); leakage on vctl -0.1 / -303.6 / +0.4 pA; C 4.05 /
4.57 / 3.56 pF; the search picks band 11 / 13 / 6 for 640 MHz, where the free ring runs at 0.875 /
0.896 / 0.980 V; search residual at most 0.38 / 0.50 / 0.39 % over 400-800 MHz. Jitter by source
at tt (estimate, seed 1, the run of b8ec284): reference buffer 0.78, ring thermal 0.35, output
buffer 0.26, ring flicker 0.20, pump and bias 0.14 ps rms. Modes bench: holdover 45.3 / 46.9 / 48.3
% and bypass 47.5 / 47.3 / 48.3 %, align at six request phases 47.9 / 47.3 / 48.6 %, the reference
stuck high or low 47.7 / 47.3 / 48.3 %, duty in lock 47.9-48.1 / 47.4-48.0 / 48.5-48.8 %; vctl moves
at most -5.8 / -2.1 / +2.0 mV while the ladder is switched on in holdover; the lock window's
tolerances 0.056 / 0.090 / 0.031 T early and 0.075 / 0.079 / 0.049 T late at 640 MHz. Logic
bench: 425 checks, 0 failed. The drawn block (`signoff/pfdcp.toml`): no DRC error, LVS match, area
54,910 um2, 2,272 fF of wiring, UP and DN routes 102.16 and 102.30 um, the layout fault caught.
Power by block (power bench, schematic; no row reads its figures, so signoff leaves it out of the
run; `signoff sim ... power` on commit 3e7bb6e, tt / ss_hot / ff_cold, the tt figures again on
this commit's tree): line 2.42 / 1.84 / 3.47 mW, mux 0.245 / 0.233 / 0.259, divider 0.262 / 0.244 /
0.282, lock window 0.029 / 0.028 / 0.032, output buffer 0.175 / 0.160 / 0.191, reference buffer
0.015 / 0.014 / 0.016; the six 3.15 / 2.52 / 4.25 mW. The logic 3.22 mW at tt, an estimate (flow
bench in this run: OpenSTA's default switching activity, clocks at 80 MHz, typical Liberty).

Bench wall times at tt in the run of 3291e69 (8 cores, all of CI's benches side by side, load up
to 16): line 155 s, window about 500 s and div8 about 134 s (from their logs' file times), modes
862 s, model 1311 s, loop 2238 s (the loop bench's block measurements 1107 s, settling run
611 s, transistor runs 482 s and 368 s), supply 2496 s (started 30 minutes into the run), flow and
logic beside them; the drawn block's configuration (`signoff/pfdcp.toml`: DRC, LVS, extraction,
the null at three corners, its fault) about 5 minutes before the rows. The rows took 3978 s and the
faults 540 s; the whole `.ci/run` 80 min 40 s, against the specification's aim of 30 minutes. In
the runs of 368a1a6 and b8ec284 (schematic loop): 29 min 59 s and 62 min 26 s.

Open (all in `signoff/pending`): the drawn PFD and pump's null (+15.1 / -15.4 / +52.0 ps against
+-10) and what follows from it in the loop at ff_cold (spo, spur, residual, edge count, model
agreement, lock from power-up) and the model's agreement at ss_hot, each with the three recorded
attempts on the block: the PFD and the switch drivers need sizing for the drawn wiring and a
floorplan that keeps them next to the switches; the supply row (stretch, missed, three attempts);
the datasheet's area of the undrawn analog blocks; CI's time against the 30-minute aim. The
thinnest margins met: the window's path difference at ss_hot and ff_cold (2.73 and 2.76 ps of 3),
spo at tt (13.8 ps of 20) and the logic's hold slack (0.092 ns).

![Lock from a 50 ps step at tt, transistors against the model, from the loop bench's log in the fresh-clone CI run of commit 368a1a6 (generated by scripts/plot_lock.py)](doc/img/lock_tt.png)
![Ring tuning at tt: the period table of the model bench at tt in the fresh-clone CI run of commit 368a1a6, schematic (generated by scripts/plot_tuning.py)](doc/img/tuning_tt.png)
![Phase noise by source at tt, an estimate: the model on the parameters of the model bench at tt in the fresh-clone CI run of commit 368a1a6 (generated by scripts/plot_phase_noise.py)](doc/img/phase_noise_tt.png)
![Cold start at 80 MHz, tt: the logic around the model on the example parameters of tests/cases (generated by scripts/plot_coldstart.py)](doc/img/coldstart_tt_80mhz.png)


## Use

From the repository's root (every Python target first makes the project's environment,
`build/venv`, from the Python package registry, so a machine needs no numpy of its own):

- `make loop` runs the main job: the block measurements at the typical corner, the model, then the
  loop from a 50 ps step in two runs (the specification's sign-off section allows them where a
  transistor run until settled would take over 30 minutes a corner): a settling run with the ring
  and divider behavioural, fitted to the block runs, and the PFD, pump and loop capacitor on
  transistors, until settled; and ten reference cycles of the whole loop on transistors twice,
  from the step and from the settled error. It prints their figures (residual, drift, edges a
  reference cycle, static offset, spur, power, loop gain, model agreement), each naming its run.
- `make check` is what CI runs (`.ci/run` checks the tools first): the Python tests, the model
  package's install and worked example, then `signoff run` on every configuration in `signoff/`,
  whole, then the pending list.
- The sweeps, outside CI (each writes its generated report in `doc/sweeps/` whatever it shows,
  misses listed, and exits non-zero on a miss or a run that failed; `SWEEP_JOBS` processes at a
  time, 2 by default): `make sweep-pump`, the pump bench over 300 fixed mismatch seeds at tt
  (`doc/sweeps/pump_seeds.md`, histogram `doc/img/pump_seeds_tt.png`); `make sweep-lock`, the
  lock time from power-up (the logic around the model) at every reference from 50 to 100 MHz in
  5 MHz steps on each corner's measured parameters in `tests/cases/` (`doc/sweeps/lock_time.md`).
- `make crossings` runs each block's shortest bench at the four crossings outside the sign-off
  corners (slow-cold, fast-hot at low supply, and the transistors against the opposite passives)
  and writes `doc/crossings.md`, its table of the rows met and missed, with every failure.
- One bench at one corner while designing: `make BENCH CORNER=ss_hot` with BENCH one of `line`,
  `window`, `modes`, `model`, `loop`, `pump`, `bias`, `div8`, `power` (each block of the ring on
  its own sensed supply, in lock at 640 MHz), `logic` (no corners), `flow` (no corners: the logic
  through the stock OpenROAD flow, then its slack at the slow and fast Liberty views and its
  power estimate at the typical one; `flow/run.sh` alone runs the flow into `build/flow`).
- `make layout` draws the PFD and pump as one block (tv_pfdcp) from `layout/tv_pfdcp.tcl` with
  Magic in batch (the kit's device generators; about 3 s) into `build/layout/tv_pfdcp.gds`, which
  both configurations read; it prints the UP and DN route lengths. `make layout-plot` writes the
  datasheet's layout plot (`doc/img/layout_pfdcp.png`, KLayout's Python module in `$PYTHON_EXE`).
  `make pfdcp CORNER=tt` runs the drawn block's null bench on its own configuration
  (`signoff/pfdcp.toml`, kind analog: DRC, LVS, extraction, the null at the three corners, and the
  layout fault).
- `make datasheet VALUES=.../values.csv RUN="..."` writes `doc/datasheet.md` from a sign-off run's
  figures and `doc/datasheet.in.md` (the power by block from the power and flow benches' logs
  beside values.csv in the same run); the integration note is `doc/integration.md`.
- The model alone, for a chip team: `pip install ./model` gives `tervane_model` (model/README.md);
  `make model-package` installs it so in a fresh environment and runs its worked example (CI runs it).

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). It runs
the benches at the typical, slow-hot and fast-cold corners and holds every figure to the locked rows
of the specification (`signoff/tervane.limits.toml`, an unchanged copy), plus the project's own
rows in `signoff/tervane.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of
unmet rows and unbuilt parts, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one hand-written subcircuit a block; `tv_mdll.spice` is the top level |
| `benches/` | plain ngspice decks (pump, bias), the command benches as a Python package (`python3 -m benches.NAME`: line, window, div8, modes, power, model, loop, supply, logic, flow; pfdcp, the drawn block's null), the block measurements (`blocks.py`), the noise estimate's inputs (`noise.py`), the ngspice runner and the measurements; `benches/dev/` bring-up decks (not sign-off benches) |
| `model/` | `tervane_model`, the edge-by-edge model (numpy and scipy only), with its `pyproject.toml` and README |
| `rtl/` | the logic, SystemVerilog, one module a file (`tv_logic` top) |
| `flow/` | the logic's flow: `run.sh` (the kit's stock OpenROAD flow, sky130hd), `config.mk`, `constraint.sdc`, the flow's hooks |
| `tb/` | the cocotb bench of the logic around the model, the Icarus reset test, the cold-start runner |
| `layout/` | the drawn PFD and pump: `tv_pfdcp.tcl` (the block: devices, rows, matching) and `draw.tcl` (its drawing procedures: rows, channels, spines, from the kit's device generators and vias); the GDS is built under `build/layout`, never committed |
| `signoff/` | the sign-off configurations (`tervane.toml`, kind models: the loop and its blocks; `pfdcp.toml`, kind analog: the drawn PFD and pump), the locked rows, the pending list |
| `tests/` | pytest tests of the measurements, the model and the logic bench's reading; `tests/cases/` inputs written here; `tests/faults/` the planted faults |
| `scripts/` | generators: the ladder's netlist, the logic's example corner parameters, the plots, the datasheet, the sweeps and their reports; the crossings driver (`make crossings`) |
| `doc/` | datasheet (generated) and integration note, review table, design notes (every failure met), block notes, the second design review, the sweeps' reports (`doc/sweeps/`, generated), the crossings' table (generated), images |

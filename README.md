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

Second milestone: the loop starts itself. The logic (SystemVerilog) runs the start-up sequence
around the edge-by-edge model; the loop, the ring with its revised window, the lock window and the
modes are simulated at every corner; the model gives lock time, bandwidth, loop gain and the
jitter estimate. Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C), ff_cold (ff,
1.89 V, -40 C, low R and C). "schematic" is hand-written SPICE with junction areas and estimated
wire loads (no layout yet); "model" is `tervane_model` on the parameters the same bench measured.
Sources of the figures: the loop rows come from the two-run loop bench (settling run, step run,
lock run; see the loop note) in bring-up runs of its own code on its own block measurements,
through a driver with benches/dev/run.sh's corner header in place of signoff's (tt and ff_cold on commit 96b3500,
ss_hot on e81cca7; the loop note's table); the logic row from `signoff sim` of the logic bench;
every other row from the whole `.ci/run` on a fresh clone of commit c3b0f37 (`signoff run`). A
whole `.ci/run` of commit b309275 on a fresh clone was started at 09:39 UTC and had not finished
when this table was written. A row marked *pending* stands in `signoff/pending` with its reason;
nothing is signed off until the last line reads SIGNOFF PASS.

| row (limit) | tt | ss_hot | ff_cold | run | kind |
|---|---|---|---|---|---|
| lock_tt / lock_corners: residual, last 10 cycles of the settling run (<= 2 ps) | 0.008 ps | 0.018 ps | 0.054 ps | loop, settling run (bring-up) | schematic: PFD, pump, C on transistors; ring and divider behavioural |
| edge_count: output edges a reference cycle, step and lock runs (8) | 8 / 8 | 8 / 8 | 8 / 8 | loop, transistor runs (bring-up) | schematic |
| spo: static offset, lock run (<= 20 ps) | 0.78 ps | 5.34 ps | 15.08 ps | loop, lock run (bring-up) | schematic |
| spur: reference spur, lock run (<= -35 dBc) | -66.8 dBc | -49.8 dBc | -40.2 dBc | loop, lock run (bring-up) | schematic |
| model_agreement: model against the step run's ten cycles (<= 20 %) | 1.8 % | 2.3 % | 0.8 % | loop, step run (bring-up) | schematic and model |
| power: in lock (<= 12 mW, tt) | 4.12 mW | (3.27 mW) | (5.72 mW) | loop, lock run (bring-up) | schematic |
| bandwidth: at 80 MHz (1.6-2.4 MHz, tt) | 1.94 MHz | (1.40 MHz) | (2.16 MHz) | model | model |
| loop_gain_min: smallest beta over every band the search picks, 400-800 MHz (> 0) | 0.052 | 0.053 | 0.091 | model | model |
| loop_gain_max: largest beta, 400-800 MHz (< 1) | 0.262 | 0.243 | 0.517 | model | model |
| lock_time: from power-up at 80 MHz (<= 25 us) | 11.82 us | 11.82 us | 12.91 us | model (the RTL around the model) | model |
| lock_time_50mhz (<= 25 us) | 20.65 us | 18.91 us | 20.65 us | model | model |
| lock_time_100mhz (<= 25 us) | 10.33 us | 9.46 us | 9.50 us | model | model |
| jitter: integrated 10 kHz-40 MHz (<= 8 ps rms, tt) | 0.92 ps, estimate | (1.67 ps) | (0.51 ps; noise inputs by benches.noise --params) | model | model, estimate |
| half_period: narrowest output half-period over every mode switch and a stuck reference (>= 40 %) | 46.7 % | **19.2 %, pending** (reference stuck high) | 48.1 % | modes | schematic |
| range_low: lowest frequency (<= 400 MHz) | 221.7 MHz | 145.3 MHz | 351.7 MHz | line | schematic |
| range_high: highest frequency (>= 800 MHz) | 1205.7 MHz | 916.4 MHz | 1659.9 MHz | line | schematic |
| band_overlap: narrowest overlap (>= 10 %) | 56.0 % | 60.1 % | 53.9 % | line | schematic |
| pump_mismatch: UP/DN over 0.4-1.3 V (<= 3 %) | 0.20 % | 0.69 % | 0.12 % | pump | schematic |
| pump_mismatch_seeds: worst of 30 seeds (<= 3 %) | 1.30 % | - | - | pump | schematic |
| bias_startup: to 5 % after a 1 us ramp (<= 1 us) | 0.82 us | 0.83 us | 0.80 us | bias | schematic |
| logic_bench: failed checks (0) | 0 of 425 (13 cases, measured parameters at each corner; `signoff sim` on commit b309275's logic) | - | - | logic (RTL in Icarus around the model) | model |
| logic_reset: outputs unknown after reset (0) | 0 of 28 bits | - | - | logic | RTL |
| setup_slack, hold_slack, route_violations | *pending: the flow is the fourth milestone's* | | | flow | - |
| window_path: ref->out less fbk->out in the window, 400/640/800 MHz (<= 3 ps; the project's) | 1.34 ps | 2.64 ps | 2.87 ps | window | schematic |
| window opening before fbk, 400-800 MHz (0.25-0.45 T; the project's) | 0.321-0.348 T | 0.296-0.344 T | 0.330-0.355 T | window | schematic |
| window closing after fbk, 400-800 MHz (0.2-0.35 T; the project's) | 0.260-0.292 T | 0.272-0.314 T | 0.254-0.278 T | window | schematic |
| lockwin_flags: periods flagged wrongly or missed (0; the project's) | **1, pending** | 0 | **1, pending** | modes | schematic |
| div8_recovery: dividers of 16 power-up states not recovered (0; the project's) | 0 | 0 | 0 | div8 | schematic |


Stretch rows (printed, gating nothing): reference spur at or below -40 dBc (loop bench, above);
range margins 880 MHz at the top and 360 MHz at the bottom (line bench: 1205.7 / 916.4 / 1659.9
MHz and 221.7 / 145.3 / 351.7 MHz, met at every corner); supply-induced jitter: no supply bench yet
(fourth milestone).

Figures that are no row: the loop's settling run settles to -1.03 / -4.36 / +14.58 ps (the PFD
and pump's null; the injected cycle absorbs it, so it is the static offset's source) with a drift
of -0.014 / -0.001 / +0.029 ps over its last 10 cycles and a measured beta of 0.151 / 0.111 /
0.164; the step run's measured beta is 0.153 / 0.105 / 0.159 (bring-up runs, schematic).
The lock window's tolerances, measured by the model bench and used by the model: early 0.032 /
0.059 / 0.073 T and late 0.044 / 0.070 / 0.087 T at 400 / 640 / 800 MHz (tt, commit ac112f1). Block figures of the
model bench (tt / ss_hot / ff_cold): Icp 100.5 / 81.7 / 122.2 uA; the PFD and pump deliver 86.8 /
72.9 / 102.1 uA a unit of phase error and null at +0.3 / -2.7 / +15.9 ps; C 4.05 / 4.57 / 3.56 pF;
the search picks band 11 / 13 / 6 for 640 MHz, lock at 0.873 / 0.894 / 0.978 V, search residual at
most 0.41 / 0.46 / 0.48 % over 400-800 MHz. Jitter by source at tt (estimate): reference buffer
0.76, ring thermal 0.36, output buffer 0.26, ring flicker 0.20, pump and bias 0.14 ps rms. Modes
bench: holdover and bypass 46.7 / 43.7 / 48.1 %, align at six request phases 47.9 / 47.3 / 48.6 %,
duty in lock 47.9-48.2 / 47.4-48.1 / 48.5-48.8 %; the lock window's tolerances 0.053 / 0.074 /
0.040 T early and 0.075 / 0.093 / 0.048 T late. Bench wall times in this run (8 cores, all benches of CI side by side): line
6-7 min, window 5 min, div8 about 10 min, modes 24-33 min, model 30-33 min, loop blocks 25-29 min
before its transistor run (30-41 cycles, 33-36 min), logic under 2 min. The run was stopped
at 83 min, in the loop benches' second runs (since removed), before the planted faults ran: the
whole `.ci/run` with the present benches has not been timed.

Open at this milestone (all in `signoff/pending`): a reference stuck high in lock (design review
R6) reaches the line at the window's opening and cuts the output's half-period at ss_hot (19.2 %),
and the lock window then misses one flag at tt and ff_cold; the fix (pass the reference in a
window only if it was low at the opening) is being built in tv_mux and is not in this commit; the
ladder's kick at holdover entry (its make-before-break enable is likewise not in this commit); the
logic's flow, the supply bench, the crossings, the PFD and pump layout and the release documents
(later milestones). The static offset at ff_cold (15.1 ps of 20) follows the PFD and pump's null
there and is the loop's thinnest margin.

![Lock from a 50 ps step at tt, transistors against the model (generated by scripts/plot_lock.py; this image is still the first milestone's single transistor run, not yet redrawn from the two-run bench)](doc/img/lock_tt.png)
![Ring tuning at tt (generated by scripts/plot_tuning.py)](doc/img/tuning_tt.png)
![Phase noise by source at tt, an estimate (generated by scripts/plot_phase_noise.py)](doc/img/phase_noise_tt.png)
![Cold start at 80 MHz, tt: the logic around the model (generated by scripts/plot_coldstart.py)](doc/img/coldstart_tt_80mhz.png)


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
- `make check` is what CI runs (`.ci/run` checks the tools first): the Python tests, then
  `signoff run` on every configuration in `signoff/`, whole, then the pending list.
- One bench at one corner while designing: `make BENCH CORNER=ss_hot` with BENCH one of `line`,
  `window`, `modes`, `model`, `loop`, `pump`, `bias`, `div8`, `logic` (no corners).
- The model alone, for a chip team: `pip install ./model` gives `tervane_model` (model/README.md).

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
| `benches/` | plain ngspice decks (pump, bias), the command benches as a Python package (`python3 -m benches.NAME`: line, window, div8, modes, model, loop, logic), the block measurements (`blocks.py`), the noise estimate's inputs (`noise.py`), the ngspice runner and the measurements; `benches/dev/` bring-up decks (not sign-off benches) |
| `model/` | `tervane_model`, the edge-by-edge model (numpy and scipy only), with its `pyproject.toml` and README |
| `rtl/` | the logic, SystemVerilog, one module a file (`tv_logic` top) |
| `tb/` | the cocotb bench of the logic around the model, the Icarus reset test, the cold-start runner |
| `signoff/` | the sign-off configuration, the locked rows, the pending list |
| `tests/` | pytest tests of the measurements, the model and the logic bench's reading; `tests/cases/` inputs written here; `tests/faults/` the planted faults |
| `scripts/` | generators: the ladder's netlist, the logic's example corner parameters, the plots |
| `doc/` | review table, design notes (every failure met), block notes, the second design review, images |

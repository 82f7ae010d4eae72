# The model and loop benches (benches/blocks.py, benches/model.py, benches/loop.py)

One script in three files. `benches/blocks.py` holds the block measurements that both benches
make at their corner (each bench measures what it needs: benches share no results and write no
cache); `python3 -m benches.model` adds the model's figures; `python3 -m benches.loop` adds the
whole transistor loop and its comparison with the model. Every run is schematic until a block is
drawn (hand-written SPICE, junction areas, estimated wire loads).

The model bench measures every parameter below (measure_blocks). The loop bench measures what its
runs and the model's tracking of them take (measure_loop_blocks, a parameters file of scope
"track"): the ladder's taps, the ring's rows of the bands the search visits for 640 MHz (each
when the search first asks for it, BandRows), the loop capacitor, and at the operating point the
window and injection path at 640 MHz, the pump's currents, the leakage and the PFD and pump's
charge table; no lock window, window at 400 and 800 MHz, ladder settling or bias start-up. Its
window run also gives the restart cycle's offset for the first preset try (design notes, "CI
time").

## The block measurements

| parameter | how (deck written by blocks.py through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) |
|---|---|
| ring.period_s | the ring as tv_mdll builds it: every instance of tv_mdll except the control-voltage cells (tv_bias, tv_pump, tv_pump_opamp, tv_loopcap, tv_vcinit), with tv_mdll's own wire loads, so the line drives the divider, the PFD gates, the lock window, the divider's reset gate and the output buffer (into a kit clkbuf_16 and 50 fF) that it drives in the loop; read from spice/tv_mdll.spice by port and net names, never by position. vctl from a source, stepped through the grid in one run a band; the force flop preset and the reference's rise restart ring and divider as align does, the reference then held high. Per point: skip 1 period after the step, mean of the next 2. |
| ring.vctl_v | 5 points evenly over min(0.4 V, tap 0) .. max(1.3 V, tap 63): the control range and the ladder's reach (0.4-1.3636 V at ff_cold). 0.4 and 0.625 V bound the tuning curve's foot at tt. |
| pump.icp_a | tv_pump fed by tv_bias, DC, UP on in one copy and DN on in another, vctl held at the 640 MHz operating point: (I_up + I_dn) / 2 |
| pump.table_error_s, table_charge_c (and gain_a, null_s from them) | the drawn tv_pfdcp with tv_bias into tv_loopcap (through a 0 V source; vctl floats from the operating point), once a reference period: win opens and closes at the window the bench measured at 640 MHz around fbk's edge, fb_pd rises with fbk and ref_pd X before it, both cut at the close; 50 ps edges behind 300 ohm; X = -80..+80 ps every 20 ps; the charge of the fifth of 5 periods (fourth and fifth within 0.05 fC). The model interpolates it linearly, end slopes outside; gain and null are the slope and zero of the segment holding the null |
| pump.leak_a | DC at that vctl: bias on, pump disabled (en low, switches off), ladder disabled (en low), loop capacitor; the current drawn off vctl (positive = discharging). A transient drift of pA on pF would sit under the solver's tolerance, so the drift in the loop is leak / C. |
| cap_f | tv_loopcap, 1 MHz AC |
| ladder.v_tap_v | tv_vcinit, en high, one operating point a code, 64 codes in one run |
| ladder.tau_s | vctl (tv_loopcap, the disabled pump) preset at tap 0, code 63, en rising through 300 ohm: ln of the distance to the final value fitted over 30 % .. 2 % of the step |
| window, inject.path_s | benches/window.py's window_run (its deck: ring, divider, injection on, two reference cycles from the restart) at 400, 640 and 800 MHz, at the band the search picks on the model's ring and the vctl where the free ring runs at N f_ref; the path is the 640 MHz run's mean ref->out less fbk->out |
| lockwin.freq_hz, tol_early_frac, tol_late_frac | benches/lockwin.py's lockwin_params at 400, 640 and 800 MHz, each at the band the search picks on the model's ring and the vctl where the free ring runs at N f_ref. The record: the ring deck above with injection on, the reference from the pad source, one reference cycle and 1.5 T from the restart (time step T / 250); its first window is kept at tv_lockwin's pins (ref, fbk, taps4, win). The replay: two copies of tv_lockwin driven by the record at fbk, taps4 and win (PWL within 2 mV, 2 ps steps) and at ref by the recorded reference moved in time, one early and one late, 5 fF on each output; each side bisected from (0, 0.2) T to a bracket under 0.001 T (8 runs), a flag read at half the supply 0.5 T after the close; the tolerance is the bracket's middle, the reference's offset e = t_ref - t_fbk at the cell's pins at which the flag starts. Moving the reference is all an offset changes at the pins: fbk, taps4 and win carry the ring's own edges, launched before the window opens. The first run holds a copy at the ring's own offset, which must give the ring's flags and whose two sampling clocks and sampled reference must cross within 0.002 T of the ring's cell's; every later run's first copy holds its clocks to the ring's. |
| bias.startup_s | bias_en rising with the supply on, tv_bias feeding tv_pump (UP on) into a 0.85 V source: the time until the pump's current, in 10 ns means, stays within 5 % of its final value (3 us run) |

At most WORKERS ngspice processes run at a time in a bench (benches/spice.py: TERVANE_WORKERS,
2 by default, 4 under `make signoff`, where every run also takes one of the machine's shared
slots); the noise measurement (benches/noise.py, model bench only) runs after them. The window's
runs at 400, 640 and 800 MHz are the lock window's records too (the record deck's deck, one
reference cycle longer).

## The search and the figures of the model bench

The search of the architecture's section 2 is emulated on the model's ring (the model's PCHIP
interpolation of the measured table): the band by successive approximation, MSB first, with vctl
at the ladder's middle tap (32), a trial's bit kept unless the ring runs faster than the target;
then the tap the same way in that band. That leaves the ring at or below the target by less than
one tap. The loop then settles where the model's ring gives the lock period (the model's
`lock_vctl`), and the loop gain there is beta = N G |Kt| / C with G the PFD and pump's measured
charge a unit of phase error. Targets every 5 MHz from 400 to 800 MHz (reference = f / 8):
beta_min, beta_max; bandwidth_mhz = beta f_ref / 2 pi at 640 MHz from 80 MHz. The lock times are
the RTL's own (tb/coldstart.py around the model's Mdll, the one source of the sequence), at 80, 50
and 100 MHz. jitter_rms_ps is the model's estimate from the noise inputs, at the 640 MHz band and
lock vctl, printed with each source alone and labelled an estimate.

## The loop run: a settling run, a step run and the entry run

The specification's sign-off section asks for the closed loop on transistors, from preset codes
and voltages with a phase error, run until settled; where that takes over 30 minutes a corner,
two runs serve in its place: a settling run with behavioural oscillator and dividers fitted to
their benches at that corner, and ten reference cycles on transistors alone, started in lock,
showing the right count and a correction of the right sign. The loop bench makes both and, on
transistors, a third: the entry run, the whole loop from the end of ALIGN into TRACK for 64
reference cycles from its first window, long enough to settle (T7's 5 / beta is 30-45 cycles at
the measured loop gains) and to hold the lock detector's 64 clean cycles (benches/loop.py):

- **Settling run** (benches/settle.py): tv_mdll's mux, PFD, pump with its op-amp, bias and loop
  capacitor as transistors with their wire loads; the reference an ideal 50 ps edge at the mux;
  the ring and divider behavioural: the ring's period T(vctl) in the loop's band is the block
  measurements' table through the model's interpolation (a pwl of vctl every 2 mV), fbk's rising
  edges come at t_k + d + j T after reference edge k (d: the window bench's injection path),
  and the window opens and closes at the window bench's fractions of T at this frequency. It
  starts with the ring's 8th edge 50 ps late and runs 1 + 8 / beta cycles of the blocks' loop
  gain (at least 30, at most 160); T7 is then judged on its own measured loop gain (5 / beta
  cycles past the first, or a move under 0.2 ps over the last 10), and an unsettled run fails
  the bench. lock_residual_ps (rows lock_tt, lock_corners) is its peak-to-peak error over the
  last 10 cycles; settle_model_error_pct compares the model's track() from the same state; its
  settled error is the other two runs' preset target less the step.
  The ladder (tv_vcinit), disabled in lock, is left out: its 412 devices tripled the run's time
  (6 cycles in 116 s against 36 s), and with it in the first six errors differed by at most
  0.12 ps (tt, on the example parameters of tests/cases).
- **Step run**: the whole tv_mdll on transistors (serializer load, real reference source),
  pump and injection on from the operating point, preset so that its first injected cycle's
  error is 50 ps past the settled error, then ten reference cycles: the edge count, the
  correction's sign (the error's distance from the settling run's settled error shrinks, and no
  step over 0.5 ps points away from it), the measured loop gain `beta`, and model_error_pct:
  the model's track() from the same first injected error, the largest difference over the ten
  cycles as a share of the step applied.
- **Entry run** (the shared design review's V3): the whole tv_mdll on transistors, its controls
  as tv_seq drives them, each through a kit buf_2 on the logic's own supply whose input steps
  0.2 ns after its reference edge: the force flop preset set (align's cycle) and released by
  the reference's rise at 2 ns, align falling after it; on the next reference fall vc_en falls
  (the ladder, on until then at the tap nearest the preset, lets vctl go) and inj_en rises;
  cp_en high from the operating point, as tv_seq has held it since the search began, CP_SETTLE
  = 320 reference cycles or more before (row pump_start: the pump's start is 1.19-1.94 us at
  the three corners against 3.2 us at 100 MHz). inj_en's retiming in tv_div8 (on q3's rise,
  about 0.36 T before that fall) leaves the first window after the restart unarmed: the ring
  runs free two reference cycles and the first window, at the second edge, sees their error.
  Preset so that it is the settled error plus 50 ps, the run then lasts 64 cycles from that
  window. Over the whole run: the output's rising edges in every reference cycle (with the step
  run's: edges_per_ref, row edge_count) and the largest |error| of the 64 cycles
  (entry_error_max_ps, row track_entry: within the lock window's 0.05 T; a cycle with no
  feedback edge within half a period reads half a period, entry_lost_cycles counts them). From
  its last ten: the static offset (spo: the injected cycle's period error, mean of the ten),
  the spur, the power, the window, the duty, lock_hold_pp_ps (peak-to-peak error) and
  entry_drift_last10_ps. The model's agreement is not judged on it: its first window corrects
  two free cycles' error and the transistors' first correction there is larger than the
  model's (ss_hot: 26.9 % on the first ten windows, bring-up run of the entry run's
  development; the step run's first window corrects one).

The presets: runs of each deck halted two reference cycles after the restart (the step run's
first injected cycle, the entry run's first window), two probes of each while the settling run
runs and then tries (a secant; at most eight, 2 ps); the try that lands runs on as the run. The
restart cycle is not the loop's own (its edge leaves through the force flop's path, not the
window's), so neither the figures nor the model's comparison use it.

A first-order loop leaves e0 (1 - beta)^k of the step after k cycles; at beta 0.16 and the
single run of 30 cycles that CI made at the second milestone's sign-off, the last 10 cycles still
moved about 1.4-1.7 ps (beta 0.155-0.163), which is what that run showed (-1.64 ps at tt): the "slow drift" that
left the loop rows pending was the first-order decay of a run a few cycles shorter than T7 asks
at the measured loop gain (0.163 against the blocks' 0.1775), not a second time constant.

### Bring-up runs of the two-run loop (schematic)

benches/loop.py's loop_runs on the block measurements of the same run (benches/blocks.py's
measure_blocks), called by a throw-away driver with the corner header of benches/dev/run.sh in
place of signoff's, on commits 96b3500 (tt, ff_cold) and its preset tolerance change (ss_hot); two
ngspice workers each, two corners side by side with the other work on the machine (load 5-9 on 8
cores). tt / ss_hot / ff_cold:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, beta of the blocks | 11, 0.153 | 13, 0.110 | 6, 0.169 |
| settling run: cycles, measured beta, settled error | 55, 0.151, -1.03 ps | 75, 0.111, -4.36 ps | 50, 0.164, +14.58 ps |
| lock_residual_ps (last 10), drift_last10_ps | 0.008, -0.014 | 0.018, -0.001 | 0.054, +0.029 |
| settle_model_error_pct | 3.1 % | 4.1 % | 2.8 % |
| step run: first injected error, beta, model_error_pct | 49.83 ps, 0.153, 1.8 % | 48.71 ps, 0.105, 2.3 % | 50.17 ps, 0.159, 0.8 % |
| lock run: first error, hold (pp of 10) | -0.84 ps, 0.75 ps | -4.20 ps, 0.85 ps | +14.69 ps, 0.33 ps |
| edges_per_ref (both runs) | 8 / 8 | 8 / 8 | 8 / 8 |
| spo_ps (injected cycle short) | 0.78 | 5.34 | 15.08 |
| spur_dbc | -66.8 | -49.8 | -40.2 |
| power_mw | 4.12 | 3.27 | 5.72 |
| wall time: blocks; settling run; each transistor run; all after the blocks | 611 s; 269 s; 630 s; 1190 s | 844 s; 600-803 s; 482 s; 1435 s | 932 s; 631 s; 775-787 s; 1658 s |

The static offset follows the PFD and pump's null (block figure +15.9 ps at ff_cold in the
second milestone's sign-off run): the loop settles where the pump's charge a period is zero,
and the injected cycle absorbs that error. At ff_cold it is 75 % of the 20 ps limit and sets the
spur at -40.2 dBc; the PFD and pump's null over corners is the next thing to tighten.

### The two-run loop in the fresh-clone CI run of commit 368a1a6 (schematic)

The loop bench in `signoff run signoff/tervane.toml` of the whole `.ci/run` on a fresh clone of
commit 368a1a6 (the mux's reference-low latch and the ladder's make-before-break enable in; 8
cores, all benches side by side, load about 15), every row met:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, beta of the blocks | 11, 0.152 | 13, 0.109 | 6, 0.170 |
| settling run: cycles, measured beta, settled error | 55, 0.151, -0.97 ps | 76, 0.110, -4.28 ps | 50, 0.165, +14.58 ps |
| lock_residual_ps (last 10), drift_last10_ps | 0.0032, -0.005 | 0.0187, -0.019 | 0.0491, -0.063 |
| settle_model_error_pct | 3.1 % | 4.0 % | 2.8 % |
| step run: first injected error, beta, model_error_pct | 49.67 ps, 0.148, 0.6 % | 48.08 ps, 0.130, 7.8 % | 49.98 ps, 0.154, 1.5 % |
| lock run: first error, hold (pp of 10) | -0.75 ps, 0.88 ps | -4.31 ps, 1.38 ps | +14.37 ps, 0.79 ps |
| edges_per_ref (both runs) | 8 / 8 | 8 / 8 | 8 / 8 |
| spo_ps (injected cycle short) | 1.03 | 7.65 | 14.82 |
| spur_dbc | -65.7 | -46.6 | -40.4 |
| power_mw | 4.14 | 3.29 | 5.74 |
| wall time: blocks; settling run; the whole bench | 483 s; 283 s; 1186 s | 547 s; 389 s; 1303 s | 574 s; 267 s; 1270 s |

At ss_hot the step run's first correction is larger than the model's (48.08 -> 38.86 ps on
transistors, 48.08 -> 42.45 ps in the model: a first-cycle gain near 0.19 against the blocks'
0.109), and the later cycles fall at the model's rate; the model_agreement figure (7.8 %, limit
20) is that first cycle carried on. The settling run, with the same PFD, pump and capacitor but
the behavioural ring, follows the model within 4.0 %, so the difference lies in the whole
transistor deck's first cycle after its restart at that corner (the ring's first period or the
pump's first charge there; no run has told them apart). The lock run at ss_hot
moves from the settling run's error toward -2.9 ps (-4.31 to -2.94 ps over its ten cycles, its
1.38 ps hold figure): the whole transistor loop's null lies about 1.4 ps from the settling run's. Against the bring-up runs (before the latch) spo at ss_hot moved from 5.34 to 7.65
ps and the spur from -49.8 to -46.6 dBc.

## Accuracy and run time of the period table

Time step: the band's shortest guessed period / 100. Against 5 ps steps (tt, band 11, 0.85 V) the
period read 0.05 % long at 10 ps (180 steps a period) and 0.2 % at 20 ps (90 steps); the share is
the same at every point of a band, so the line gain keeps its value. After a 0.18 V step of vctl
the first period was 0.5 % off, the second 0.06 %, the later ones within 0.01 % (the line's bias
node settling): one period is skipped. A separate run a point cost 4.2 s of start-up each (the
corner's model files), so a band is one run.

## Runs (schematic)

All with `signoff sim` on a copy of the sign-off configuration that lists tv_lockwin among the
model and loop benches' cells (the configuration itself does not yet) and gives the loop bench 90
minutes; the machine's load was 5-10 on its 8 cores throughout.

**Model bench, tt** (00:26-00:40 UTC, two ngspice workers, 823 s; on the ring before the revised
window landed): bandwidth 0.614 MHz (row 1.6-2.4: missed), beta at 640 MHz 0.048 (band 11 at
1.245 V, where the tuning curve flattens), beta 0.027-0.239 over 400-800 MHz, lock times 11.82 /
18.91 / 9.46 us at 80 / 50 / 100 MHz (RTL around the model), jitter 0.574 ps rms (estimate: ring
thermal 0.234, ring flicker 0.166, pump 0.001, reference buffer 0.420, output buffer 0.261 ps
alone), Icp 101.5 uA, PFD and pump 87.75 uA a unit of error (86.4 %), null +13.9 ps at 1.245 V,
C 4.050 pF, leakage 1.5 pA, ladder tau 16.7 ns, bias start-up 1233 ns.

**Model bench, tt, with tv_lockwin's measured tolerances** (commit ac112f1, `signoff sim` on a
copy of signoff/tervane.toml, TERVANE_WORKERS=1: one ngspice process; 07:34-07:54 UTC, 1151 s,
the machine's load 1-5 on its 8 cores): lock-window tolerances early 0.0324 / 0.0590 / 0.0730 T
(81.1 / 92.2 / 91.3 ps) and late 0.0438 / 0.0697 / 0.0873 T (109.4 / 108.9 / 109.1 ps) at 400 /
640 / 800 MHz (bands 6, 11, 12), brackets at most 0.0008 T, no flag read between levels, the
replay within 0.0007 T of the ring's cell, the ring's own first window clean at +0.034 / +0.057 /
+0.037 T; their ngspice runs took 177 s of the blocks' 1134 s. (The same bench at dbe25a3, flags
read 0.15 T after the close, gave the same at 400 MHz and 0.0702 / 0.0746 / 0.0911 T at 640 late,
800 early and late: at 800 MHz the read caught the flags still rising.) Lock times 11.819 / 20.65 / 10.325 us at 80 / 50 / 100 MHz (RTL
around the model, seed 1): the same cold starts on the same file with the architecture's single
0.05 T give the same three times (tb/coldstart.py run alone; with 0.003 T the 80 MHz one moves to
11.931 us): the measured tolerances do not move the lock times at tt. Bandwidth 1.945
MHz, beta 0.052-0.262 (0.1528 at 640 MHz: band 11, tap 33, 0.8728 V), search residual 0.41 % at
most, jitter 0.918 ps rms (estimate), Icp 100.55 uA, PFD and pump 86.76 uA a unit of error, null
+0.30 ps, C 4.05 pF, leakage 0.03 pA, ladder tau 16.72 ns, bias start-up 1233 ns, injection path
+0.91 ps; window 0.346 / 0.326 / 0.312 T before fbk and 0.261 / 0.280 / 0.291 T after.

**Loop bench, tt, block part** (01:18-01:38 UTC, one worker; on the revised ring): the search
picks band 11, tap 38 for 640 MHz, free ring at 640 MHz at 0.9485 V; bandwidth 1.726 MHz, beta
0.056-0.246 over 400-800 MHz (smallest at 700 MHz: band 11 at 1.207 V); window 0.357 / 0.329 /
0.314 T before fbk and 0.228 / 0.254 / 0.274 T after at 400 / 640 / 800 MHz; injection path
-2.4 ps; PFD and pump null +2.7 ps; preset 0.92501 V for a 50.5 ps first error; line gain in place
0.790 ns/V; beta from the blocks 0.136. The cold starts on this run's parameters file (tb/coldstart.py,
outside the bench, the model bench's code): 11.82 / 20.65 / 9.50 us at 80 / 50 / 100 MHz.

**Loop bench, tt, transistor loop** (01:41-02:13 UTC, one ngspice process, 1909 s for 38
reference cycles; the bench's second, longer run was stopped unfinished, so these figures are
the 38-cycle record measured outside the bench with its own functions): errors 49.96, 52.57, 45.54,
39.49 .. -1.13 ps; residual over the last 10 cycles 0.815 ps; 8 output edges in each of the last
10 cycles; static offset 3.14 ps (injected cycle short); spur -54.4 dBc; power 4.09 mW; window
0.330 T before fbk, 0.254 T after; duty at the load 48.78-48.85 %; the model's track from the same
first error 18.2 % of the step at its largest (cycle 1: 43.45 against 52.57 ps), settling to +2.9 ps
against the transistors' -1.1 ps. Not settled by the rule of the design review's T7: the error
still moved -0.97 ps over the last 10 cycles, and the loop gain fitted over the first 6 pairs read
0.0905 (5 / beta = 55 cycles), because the first cycle after the restart is not the loop's own
(the error grew by 2.6 ps there, then fell by about 13 % a cycle); the fit now starts at the
second cycle (0.133 on this record: 5 / beta = 38 cycles past the first). ss_hot and ff_cold were not run to the end.

# Random jitter: the estimate's inputs (benches/noise.py)

ngspice has no periodic noise analysis and its devices are silent in transient. Every figure on
this page is therefore an **estimate**, built from simulated sensitivities (charge kicks in a
noiseless transient) and `.noise` of the devices at bias points; none is the jitter of a noisy
run. All runs are **schematic** (hand-written SPICE with junction areas and estimated wire loads,
no extraction, no mismatch samples).

`measure_noise(env, folder, band, vctl)` in `benches/noise.py` returns the parameters file's
`"noise"` dict (the model's README): `f0_hz`, `ring_thermal_l1mhz`, `ring_flicker_l1mhz`,
`pump_white_a2_hz`, `pump_flicker_a2`, `pump_on_s`, `refbuf_sigma_s`, `outbuf_sigma_s`. The model
bench calls it at the 640 MHz band and vctl of the typical corner, the jitter row's only corner;
`python3 -m benches.noise --params FILE` calls it at any corner's 640 MHz point from that corner's
model-bench parameters file and prints the model's estimate there. The model turns the terms into
seeded per-edge noise and the integrated jitter (`tervane_model.jitter`). At most two ngspice
processes run at a time (one with TERVANE_WORKERS=1). The arithmetic has known-answer tests in `tests/test_noise.py`.

## Method

**1. Impulse sensitivity of a line stage.** The ring of the line bench (tv_mux closing tv_line;
ref held high, win, force and byp low through 300 ohm; the next stages as wire-load capacitors:
18 fF on each tap, 10 fF on fbk, taps1, taps4 and frcb, 5 fF on ref_pd and fb_pd) runs free at the
band and vctl given. A current-pulse source (a bench stimulus, not part of the IP; 2 ps rise, 4 ps
top, 2 ps fall) puts 24 kicks of dq = 4 fC (about 3 % of the node's charge swing) into stage 3's
output s3 in one transient, five periods apart, the phase stepping by 1/24 of a cycle each time.
The rising crossings of fbk at vdd/2 (interpolated) are fitted by least squares as
t_n = c_j + T n, one period T for the run and one offset c_j between kicks (edges within two
periods after a kick left out while the ring settles); the kick's shift is dt_j = c_{j+1} - c_j.
The phase shift is dphi = -2 pi dt / T (an advance positive) and h(x) = dphi / dq (rad/C), x the
kick's phase after s3's rising crossing. Gamma(x) = h(x) q_max with q_max = C_node vdd, C_node from
the voltage step that a kick makes while s3 sits flat at a rail. Linearity: a second transient of
12 kicks of dq/2 over the cycle; the least-squares ratio of its h to the full run's (interpolated
at its phases) must lie within 1 +- 0.1, else the run fails.

**2. Device noise of the stage.** `.noise` of the same ring with s2 (stage 3's input) and s3 (its
output) held by voltage sources at 24 points of the free-running cycle, vctl at its value: the
short-circuit noise current into s3, sensed through the holding source by a current-controlled
voltage source (1 V/A). ngspice 45 prints, for each BSIM4 device of the kit, its total and the
terms `.1overf` (flicker), `.id` (channel thermal), `.rd`, `.rs`, `.rg`, the body resistances
`.rb*` and the gate currents `.ig*`; resistors give `_thermal` and `_1overf`. Every noise deck sets
`sqrnoise`, so these are power densities with the sign ngspice computed (without it ngspice writes
their square roots, and a negative one as NaN); a spectrum of another plot name fails. Flicker is
the `.1overf` term, thermal the device's total less its flicker. Stage 3's devices are local (one
set a stage, uncorrelated between stages); tv_line's bias replica (XMNB, XMNB0, XMPD: vbp) and its
bit inverters are common to all five stages. A non-finite value, a negative term or device total,
a flicker term above its device's other terms, a device's terms that miss its total, device totals
that miss the spectrum, or a run on KLU fails, with one exception kept as the kit gives it: a
MOSFET's channel term `.id`. The kit's BSIM4 4.5 model (tnoiMod = 1) writes it as
((beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2) / (Ids / Vds) with theta =
rnoib (1 + tnoib Leff (Vgsteff / EsatL)^2) unbounded (later BSIM4 versions bound it below 0.9); a
device fully on at zero drain current (gm = 0) gets gds (1 - theta^2), negative where theta > 1,
where the channel's true noise is its Johnson noise 4kT gds. This happens at ff_cold in the mux's
tristate stacks (below). A negative `.id` passes only while its device's total stays non-negative
and all such terms together stay below 1e-6 of the spectrum at every frequency (`NEG_SHARE`), so
that no figure can show it. The design holds no nfet_g5v0d10v5 (whose fully-on thermal noise the
kit gives negative).

Phase noise, after Hajimiri and Lee ("A general theory of phase noise in electrical
oscillators"), with one-sided PSDs S (A^2/Hz), offset df, dw = 2 pi df and <.> the mean over one
cycle. A white current of PSD S(x), cyclostationary over the cycle, makes the phase a random walk
dphi/dt = h i whose time-averaged one-sided PSD is S_phi = <h^2 S> / dw^2; L = S_phi / 2:

    L_white(df)   = N_s <h^2 S_th> / (2 dw^2)                      (local thermal)
    L_flicker(df) = sum_d N_s <h sqrt(S_fl,d)>^2 / (2 dw^2)         (local flicker, each device d)
    common device d:  (N_s <h sqrt(S_d)>)^2 / (2 dw^2)              (same source in all stages)

with N_s = 5 stages. The flicker of one device is one slow source whose amplitude follows the bias
over the cycle, so it enters through the mean of h sqrt(S) (the ISF's effective DC part), not
Gamma_rms. Hajimiri and Lee print 1/(4 dw^2) with Gamma_rms^2 / q_max^2; the 1/2 used here follows
from the two lines above, and a test checks it against a seeded random walk (per-period variance
<h^2> S T / 2, L = f0^3 sigma_T^2 / df^2). Both terms are read at 1 MHz: `ring_flicker_l1mhz` is L at
1 MHz itself, whatever the devices' flicker exponent. Local thermal is taken at 1 MHz and assumed
white up to the harmonics of f0 (at 1 GHz the stage's thermal PSD is 0.75-0.85 of its 1 MHz
value); a common device's thermal noise keeps only its slow part (the DC term), as vbp filters it.

**3. Pump.** `.noise` of tv_pump with tv_bias (the op-amp inside), UP and DN on (switch gates
driven from DC levels through 300 ohm, 4 fF of wire each), vctl held by a source at its value: the
output noise current. The same deck first measures the DC current into vctl with UP alone and DN
alone and fails unless each is at least 20 uA and within 1.5x of the other. S_i(f) = w + k/f is fitted on the relative error over 10 kHz-40 MHz under one
constraint: the integral over 10 kHz-2 MHz (the loop's passband, where the pump's noise reaches
the output) equals the measured one. `pump_on_s`: a short transient of tv_pfd with ref and fb
rising together through 300 ohm with 60 ps edges (lock), win open around them, the real tv_pump
(with tv_bias) as load: the mean of the UP (upb low) and DN (dn high) widths at vdd/2, second
window.

**4. Buffers.** tv_refbuf into a real tv_mux's ref pin (plus 5 fF), tv_outbuf into a kit clkbuf_16
and 50 fF. A transient through 300 ohm (refbuf: 80 MHz, 100 ps edges; outbuf: 625 MHz, 60 ps edges)
gives the output's 10-90 % rise t_r and its slew at vdd/2 (from the 40 and 60 % crossings); a DC
sweep gives the input level that puts the output at vdd/2; `.noise` there gives the output noise
voltage, of which the buffer's own devices' thermal part is integrated from 1 kHz to B = 0.35/t_r:
sigma = v_n,rms / slew. The source resistor's noise and the buffer's flicker (not white jitter) are
left out; with flicker the figure doubles (below). This static method holds the buffer at its
high-gain midpoint, where the first stage's noise is amplified by the second's full small-signal
gain; an edge passes that point in tens of ps, so the method is an upper estimate.

**Check of the ISF against a noisy transient** (`python3 -m benches.noise --walk`, not part of
`measure_noise`): a seeded random current (ngspice's trrandom, Gaussian, a new value every 5 ps,
one-sided 1e-20 A^2/Hz: a hundred times the stage's own thermal level, flat to 5 GHz within
0.1 %) into s3 of the free-running ring for 200 periods; the measured variance of fbk's periods
against <h^2> S T / 2 (T / 2 pi)^2 from the kick run's ISF. At tt (band 12, 0.90 V, ring before
the window revision of tv_line and tv_mux): 1.527 ps measured, 1.493 ps from the ISF, variance
ratio 1.047 against a statistical spread of about +-10 % for 200 periods (a factor of 2 in the
formula would show as 0.5 or 2). Wall time 17 min (5 ps steps): a design check, run once.

**A second estimate of the buffers' jitter, with the gain as it varies along the edge**
(`python3 -m benches.noise --buffer-walk`, not part of `measure_noise`): the short-circuit thermal
noise current of each buffer's own devices into its two nodes (both held at their values at the
50 % point, `.noise` at 1 MHz) is injected as seeded white currents of 100 times that PSD
(trrandom, 5 ps steps) while the buffer switches (refbuf: 100 ps input edges every 3.2 ns into a
tv_mux; outbuf: 60 ps edges every 1.6 ns into a clkbuf_16 and 50 fF; 150 edges); the rms of the
output's rising edges about a straight line, over 10. At tt (sources as in the table below):
refbuf 0.078 ps, outbuf 0.062 ps, about a tenth of the static figures in the table (0.746 and
0.741 ps); noise currents 6.9e-24 and 2.2e-23 A^2/Hz (refbuf's inner node and output), 8.5e-24 and
3.4e-23 (outbuf). The static figures stay in the parameters file, as the upper estimate. Wall
time 401 s, one ngspice process.

## The estimate at the three corners (schematic)

Every figure here is an **estimate** (simulated sensitivities and `.noise`, no noisy transient),
on the **schematic**, commit 006a5a5 (circuits as at 4d7e4d5), one ngspice process at a time
(TERVANE_WORKERS=1) on a machine shared by other runs (load about 5 on 8 cores). Runs:

- tt: `signoff sim build/cfg/tervane_noise_tt.toml model --corner tt` (a copy of the project's
  configuration; 1155 s), which makes the noise inputs and `jitter_rms_ps = 0.9179` (the jitter row,
  met); then `python3 -m benches.noise --params <that run's params.json>` with the SIGNOFF_*
  variables of that run (181 s), for the details in the table: 0.919 ps, at the lock vctl of the
  model's search (0.8729 V) where the bench measured at 0.8728 V.
- ss_hot and ff_cold: `signoff sim build/cfg/tervane_noise_<ss|ff>.toml model --corner
  ss_hot|ff_cold` (1495 s and 1565 s; block measurements and the model, no noise inputs: the model
  bench bounds jitter at tt only), then `python3 -m benches.noise --params <its params.json>` with
  that run's SIGNOFF_* variables (187 s and 355 s). (The ff_cold model-bench run was on commit
  5ccface, which differs from 006a5a5 only in benches/noise.py, not run by that bench there.)

| term | tt (band 11, 0.873 V) | ss_hot (band 13, 0.894 V) | ff_cold (band 6, 0.975 V) |
|---|---|---|---|
| f0_hz | 643.1 MHz | 646.7 MHz | 643.0 MHz |
| ring_thermal_l1mhz | 1.70e-11 (-107.7 dBc/Hz) | 3.31e-11 (-104.8) | 7.75e-12 (-111.1) |
| ring_flicker_l1mhz | 8.78e-11 (-100.6 dBc/Hz) | 9.89e-11 (-100.0) | 7.19e-11 (-101.4) |
| flicker's share of the ring's L at 1 MHz | 84 % | 75 % | 90 % |
| thermal period jitter sqrt(L df^2 / f0^3) | 0.252 ps | 0.350 ps | 0.171 ps |
| pump_white_a2_hz, pump_flicker_a2 | 9.14e-23, 2.22e-17 | 8.23e-23, 2.59e-17 | 1.01e-22, 1.80e-17 |
| w + k/f misfit, rms relative | 9 % | 21 % | 6 % |
| pump_on_s (UP, DN) | 210.6 ps (210.9, 210.2) | 284.4 ps (285.0, 283.9) | 161.0 ps (161.3, 160.6) |
| refbuf_sigma_s | 0.814 ps (1.803 with flicker) | 1.599 ps (3.223) | 0.394 ps (0.928) |
| refbuf: t_r, slew at vdd/2, v_n,rms | 84.6 ps, 19.7 V/ns, 16.0 mV | 102.5 ps, 16.2 V/ns, 25.9 mV | 69.9 ps, 24.4 V/ns, 9.6 mV |
| outbuf_sigma_s | 0.741 ps (1.694 with flicker) | 1.476 ps (3.142) | 0.361 ps (0.863) |
| Gamma_rms / Gamma_dc | 0.368 / -0.021 | 0.429 / -0.049 | 0.386 / -0.003 |
| ISF peaks (phase) | +0.72 (0.00), -0.67 (0.52) | +0.86 (0.98), -0.84 (0.52) | +0.71 (0.00), -0.63 (0.47) |
| C_node (s3), q_max | 82.5 fF, 149 fC | 70.6 fF, 121 fC | 124.5 fF, 235 fC |
| kick fit residual | 0.007 ps | 0.025 ps | 0.013 ps |
| half-charge ratio (rms apart) | 1.034 (7.5 %) | 0.987 (4.3 %) | 1.059 (9.7 %) |
| stage thermal PSD, 1 GHz / 1 MHz | 0.83 | 0.84 | 0.90 |
| negative channel terms `.id` (share of the spectrum) | none | none | tv_mux XMNr0 (24 of 24 points), XMNf0, XMNf1 (11 of 24): at most 8.3e-10 |
| **jitter estimate, 10 kHz-40 MHz** (model, seed 1) | **0.919 ps** | **1.665 ps** | **0.511 ps** |
| reference buffer alone (share of the variance) | 0.764 ps (69 %) | 1.476 ps (79 %) | 0.373 ps (53 %) |
| ring thermal alone | 0.357 ps (15 %) | 0.493 ps (9 %) | 0.242 ps (22 %) |
| output buffer alone | 0.261 ps (8 %) | 0.520 ps (10 %) | 0.127 ps (6 %) |
| ring flicker alone | 0.202 ps (5 %) | 0.222 ps (2 %) | 0.180 ps (12 %) |
| pump and bias alone | 0.141 ps (2 %) | 0.157 ps (1 %) | 0.116 ps (5 %) |

The sources alone add in power to within 0.6 % of each total (0.996, 0.997, 0.994 of its
square). The specification bounds jitter at tt only (at most 8 ps); the ss_hot and ff_cold figures
are recorded here, not judged. At every corner the reference buffer leads, and its figure is the
static method's upper estimate (about ten times the switching estimate at tt, above); ss_hot is
the worst corner by 1.8x, from the buffers' slower edges and the ring's thermal noise. The same
devices lead the ring's noise at all three corners: stage 3's switching NMOS XMN (flicker 5.7e-11,
5.6e-11 and 6.6e-11 of L at 1 MHz at tt, ff_cold and ss_hot), then the common bias replica
(XMNB0, XMPD, XMNB).

**The negative channel terms at ff_cold.** tv_mux's tristate NMOS XMNr0 (gate on ref, held high)
sits fully on under its select device XMNr1 (off): Vgs 1.89 V, Vds 2e-14 V, Id 6e-16 A, gds
25.5 mS; XMNf0 and XMNf1 likewise while fbk is high. One such device alone (7.5/0.15, gate at
vdd, drain and source held at 0 V, a throw-away deck on each corner's header) gives `.id` / 4kT gds
= +0.56 at tt, +0.68 at ss_hot and -0.015 at ff_cold (theta about 1.007), while a 5/0.15 device,
the width of these NMOS before commit 64aa155, gives +0.35 at ff_cold (theta about 0.81): the two
widths fall in different bins of the kit's model, consistent with the clean ff_cold runs of the
ring before that commit. Where theta^2 - 1 = 0.015 the channel's Johnson noise is about 70 times the magnitude of
the kit's negative term, so these devices' true channel noise at s3 is at most about 6e-8 of the
spectrum: no figure above can show it either way.

## Development figures (schematic, sources of commit acb52ba)

Development runs, `python3 -m benches.noise --band B --vctl V` with the SIGNOFF_* variables set by
hand: signoff's corner headers (copied from the headers that `signoff sim signoff/tervane.toml line
--corner tt` and `bias --corner ss_hot|ff_cold` left under build/signoff) and every block's
schematic as the cells netlist, on the sources of commit acb52ba (the ring on the revised window)
with benches/noise.py of commit 473c3d5. tt: band 11 at 0.945 V, the model bench's 640 MHz point
(its search on the ring table); ss_hot and ff_cold: a band and vctl found by free-ring runs near
640 MHz. Wall time with two ngspice processes on a machine shared by other runs (load 7-11 on 8
cores).

| term | tt (band 11, 0.945 V) | ss_hot (band 13, 1.00 V) | ff_cold (band 8, 0.75 V) |
|---|---|---|---|
| f0_hz | 641.9 MHz | 640.7 MHz | 635.0 MHz |
| ring_thermal_l1mhz | 1.09e-11 (-109.6 dBc/Hz) | 2.00e-11 (-107.0) | 8.18e-12 (-110.9) |
| ring_flicker_l1mhz | 5.75e-11 (-102.4 dBc/Hz) | 6.43e-11 (-101.9) | 5.48e-11 (-102.6) |
| pump_white_a2_hz | 9.14e-23 | 8.23e-23 | 1.01e-22 |
| pump_flicker_a2 | 2.20e-17 | 2.63e-17 | 1.87e-17 |
| w + k/f misfit, rms relative | 9 % | 22 % | 6 % |
| pump_on_s | 210.6 ps (UP 210.9, DN 210.2) | 284.4 ps | 161.0 ps |
| refbuf_sigma_s | 0.746 ps (1.632 with flicker) | 1.505 ps (3.003) | 0.358 ps (0.831) |
| refbuf: t_r, slew at vdd/2, v_n,rms | 77.4 ps, 21.9 V/ns, 16.3 mV | 95.8 ps, 17.5 V/ns, 26.3 mV | 62.9 ps, 27.5 V/ns, 9.8 mV |
| outbuf_sigma_s | 0.741 ps (1.694 with flicker) | 1.476 ps (3.142) | 0.361 ps (0.863) |
| Gamma_rms / Gamma_dc | 0.315 / -0.008 | 0.348 / -0.022 | 0.337 / -0.019 |
| ISF peaks (phase) | +0.69 (0.99), -0.57 (0.48) | +0.70 (0.98), -0.72 (0.50) | +0.67 (1.00), -0.64 (0.48) |
| C_node (s3), q_max | 82.7 fF, 149 fC | 69.7 fF, 119 fC | 104.2 fF, 197 fC |
| kick fit residual | 0.012 ps | 0.011 ps | 0.001 ps |
| half-charge ratio (rms apart) | 1.005 (9.1 %) | 1.065 (9.2 %) | 0.981 (7.0 %) |
| thermal period jitter sqrt(L df^2 / f0^3) | 0.203 ps | 0.275 ps | 0.179 ps |
| stage thermal PSD, 1 GHz / 1 MHz | 0.88 | 0.90 | 0.81 |
| wall time | 147 s | 155 s | 119 s |

Gamma is positive around s3's rising crossing (phase 0), negative around its falling one, and
within 0.02 of zero while the node sits at a rail.

Where the ring's noise comes from (tt; L at 1 MHz, thermal / flicker): stage 3's switching NMOS
XMN (4/0.15) 1.9e-12 / 4.2e-11, the bias replica's floor device XMNB0 0.8e-12 / 8.0e-12, the bias
diode XMPD 1.3e-12 / 3.2e-12, XMNB 1.0e-12 / 2.8e-12, the switching PMOS XMP 2.1e-12 / 0.5e-12,
the PMOS starver XMPS 2.0e-12 / 0.04e-12, the NMOS starvers XMNS 1.2e-12 / 0.3e-12 and XMNS0
0.6e-12 / 0.6e-12. Flicker is 84 % of the ring's L at 1 MHz, and three quarters of it is the
minimum-length switching NMOS; the common bias replica gives a quarter. The same devices lead at
ss_hot and ff_cold. The other blocks' devices reach s3 with 1e-9 of the stage's PSD.

Pump (tt, 0.945 V; UP alone 100.7 uA, DN alone 100.8 uA in the same deck): from 1.9e-21 A^2/Hz
at 10 kHz to 1.0e-22 at 1-6 MHz and 7.5e-23 at 40 MHz. Below about 1 MHz it is the flicker of the
DN cascode MN2 (15/0.3) and of its replica MN2X, whose noise the op-amp copies into the UP side
through the trim gate; above, the thermal noise of the DN mirror MN1 and its replica MN1X and of
the UP mirror MP1. The fit keeps the 10 kHz-2 MHz integral; at ss_hot the spectrum falls faster
than 1/f below 50 kHz (22 % misfit).

**Jitter from these terms** (model, `scripts/plot_phase_noise.py`, doc/img/phase_noise_tt.png;
superseded by the model bench's own runs above):
with the tt terms above and the loop parameters of the hand-written example
(tests/cases/params_example_tt.json: band 12, vctl 0.718 V, beta 0.141), seed 1, the model's
estimate is 0.83 ps rms over 10 kHz-40 MHz: reference buffer 0.70, ring thermal 0.29, output
buffer 0.26, ring flicker 0.17, pump and bias 0.14 ps, each alone. The loop parameters there are
not a transistor run's; the plot is to be made again from the model bench's params.json (which
holds these terms from the same function) once that bench runs through.

## Left out, or estimated more roughly

- The mux's fbk gate (a tristate inverter) and tv_line's output inverter (s5 to out = fbk), which
  are in the ring's loop path, are not in the parameters file's terms: only stage 3 is kicked,
  and the sum is 5 x stage 3. A one-off estimate (`python3 -m benches.noise --fast-gates`, tt,
  band 11, 0.945 V, 149 s): 1 fC kicks into fbk and lin at 9 times across each edge (from -1 to +3
  times the node's 10-90 % time about its crossing; the ISF taken as zero elsewhere), `.noise` with
  each gate's input and output held there, L at 1 MHz as for a stage. Output inverter: thermal
  8.2e-13, flicker 2.7e-12; mux gate: 7.2e-13, 0.8e-13; together about +14 % on the ring's thermal
  term (1.09e-11) and +5 % on its flicker (5.75e-11). The windows do not close fully (the mux
  gate's ISF is still half its peak at the late end of its falling edge, the inverter's a quarter
  at the early end of its rising edge), so this is a lower estimate of their share; +25 % on the
  thermal term is a fair bound from the shape.
- Filtering of the stages' thermal noise near the harmonics of f0 (an upper estimate), and the
  harmonics of a common source (DC term only).
- The buffers' flicker, and in the parameters file the time variation of their gain (the static
  method: an upper estimate, about ten times the switching estimate above);
  the reference source's own noise (not part of the IP); supply and substrate noise; the ladder
  (off in lock); the loop capacitor (a MIM, no noise model).
- The PFD's own jitter and the mux's path into the PFD: not estimated.

## Failures met (cause, fix)

1. **The pump's noise read 100 times low and moved 100 times with vctl.** Cause: the noise deck
   gave tv_pump and tv_bias a vss net that no source held; the devices found a floating DC state
   with UP and DN carrying 0.01-18 uA instead of 100 uA, without any ngspice error. Fix: the
   deck's ground as vss, and the deck now measures UP alone and DN alone first and fails unless
   each carries at least 20 uA and within 1.5x of the other (tt: 100.7 and 100.8 uA).

2. **Buffer jitter of 0.95 ps (tv_refbuf, tt).** Cause: the integrated output noise held the
   bench's 300 ohm source resistor and the first stage's flicker (1/f below 1 MHz at the high-gain
   midpoint), neither of them the buffer's white jitter. Fix: the buffer's own devices only,
   thermal part: 0.47 ps.
3. **A resistor named `rs` vanished from the device list.** Cause: the parser took any name
   ending in `.rs` or `rs` for a MOSFET's source-resistance term. Fix: a name is a term only when
   the name before its last `.` or `_` is itself a device in the plot.
4. **Half-charge check failed at ss_hot (ratio 0.884).** Cause: the full run's 24-point ISF was
   compared with the 12-point one interpolated at the denser phases, which cuts the peaks. Fix:
   the denser ISF interpolated at the sparser phases: 1.038.
5. **w + k/f missed the pump's noise by a factor 8 at 10 kHz** (in the floating run of item 1,
   where the spectrum fell faster than 1/f). Fix kept: the fit holds the integral over the loop's
   passband (10 kHz-2 MHz) and fits the shape under that constraint (misfit 6-22 % now).
6. **'timestep too small' at the output buffer's edge run.** Cause: a 1.5625 ns source period
   with a 1 ps step limit failed at the source's fall breakpoint. Fix: 1.6 ns, 2 ps step.
7. **'Bad syntax' in `dc Vs 0 {vdd} 0.001`.** Cause: braces are not expanded in the control
   section. Fix: the supply's value is written into the line.
8. **'no such plot named noise1' in the pump deck.** Cause: ngspice numbers the plots of all
   analyses in one run, so after two operating points the spectrum was noise2. Fix: `setplot
   previous` after each noise analysis (the spectrum precedes the integrated plot), in every
   noise deck; a raw file without frequency or onoise_spectrum fails.
9. **Kick runs of 150 s each.** Cause: 30 kicks 8 periods apart at T/300 steps with reltol 1e-5.
   Fix: 24 kicks 5 periods apart (the phase settles within 2), T/150 steps, reltol 1e-4, a
   12-kick check run: fit residual 0.015-0.040 ps, wall time 2-3 minutes with two processes.
10. **The fast gates' first estimate cut their ISF short.** Cause: kicks from -1.5 to +0.75 times
   the node's 10-90 % time about its crossing; the ISF was still at its peak at the late end (the
   next stage responds after the crossing). Fix: -1 to +3 times; still not fully closed for the
   mux gate's falling edge (stated above as a lower estimate).
11. **Non-finite `.noise` values at every bias point of the stage run at ff_cold** (revised ring;
   the model bench then exited non-zero at that corner). Cause: ngspice writes each noise term as the
   square root of its power density, and the kit's channel term `.id` of three of tv_mux's
   tristate NMOS, fully on at zero current, is negative there (theta just above 1, see "The
   negative channel terms at ff_cold"): its square root is NaN. Fix: `set sqrnoise` in every noise
   deck (power densities with their signs; a spectrum written without it fails), and a negative
   `.id` kept as the kit gives it while its device's total is non-negative and all such terms stay
   below 1e-6 of the spectrum; any other negative term or total still fails.

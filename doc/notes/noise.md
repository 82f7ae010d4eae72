# Random jitter: the estimate's inputs (benches/noise.py)

ngspice has no periodic noise analysis and its devices are silent in transient. Every figure on
this page is therefore an **estimate**, built from simulated sensitivities (charge kicks in a
noiseless transient) and `.noise` of the devices at bias points; none is the jitter of a noisy
run. All runs are **schematic** (hand-written SPICE with junction areas and estimated wire loads,
no extraction, no mismatch samples).

`measure_noise(env, folder, band, vctl)` in `benches/noise.py` returns the parameters file's
`"noise"` dict (the model's README): `f0_hz`, `ring_thermal_l1mhz`, `ring_flicker_l1mhz`,
`pump_white_a2_hz`, `pump_flicker_a2`, `pump_on_s`, `refbuf_sigma_s`, `outbuf_sigma_s`. The model
and loop benches call it at the 640 MHz band and vctl of their corner; the model turns the terms
into seeded per-edge noise and the integrated jitter (`tervane_model.jitter`). At most two ngspice
processes run at a time. The arithmetic has known-answer tests in `tests/test_noise.py`.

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
`.rb*` and the gate currents `.ig*`; resistors give `_thermal` and `_1overf`. Flicker is the
`.1overf` term, thermal the device's total less its flicker. Stage 3's devices are local (one set a
stage, uncorrelated between stages); tv_line's bias replica (XMNB, XMNB0, XMPD: vbp) and its bit
inverters are common to all five stages. Any negative or non-finite density, a flicker term above
its total, device terms that miss the total, or a run on KLU fails. The design holds no
nfet_g5v0d10v5 (whose fully-on thermal noise the kit gives negative); every density of the
01v8 devices here, the fully-on band switches included, was non-negative at all three corners.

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
output noise current. S_i(f) = w + k/f is fitted on the relative error over 10 kHz-40 MHz under one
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

## Figures (schematic)

Development runs, `python3 -m benches.noise --band B --vctl V` with the SIGNOFF_* variables set by
hand: signoff's corner headers (copied from the header that `signoff sim signoff/tervane.toml line
--corner tt` and `bias --corner ss_hot|ff_cold` left under build/signoff) and every block's
schematic as the cells netlist, sources of this commit's working tree. The band and vctl are near
640 MHz (the model and loop benches give their own); f0 is the ring's measured frequency there.
Wall time with two ngspice processes on a machine shared by other runs (load 7-11 on 8 cores).

| term | tt (band 12, 0.90 V) | ss_hot (band 14, 0.80 V) | ff_cold (band 9, 0.85 V) |
|---|---|---|---|
| f0_hz | 659.4 MHz | 641.0 MHz | 658.1 MHz |
| ring_thermal_l1mhz | 1.26e-11 (-109.0 dBc/Hz) | 3.01e-11 (-105.2) | 7.68e-12 (-111.1) |
| ring_flicker_l1mhz | 5.74e-11 (-102.4 dBc/Hz) | 5.86e-11 (-102.3) | 5.12e-11 (-102.9) |
| pump_white_a2_hz | 1.11e-24 | 2.14e-24 | 1.35e-24 |
| pump_flicker_a2 | 1.89e-19 | 1.49e-17 | 2.86e-19 |
| pump_on_s | 210.6 ps (UP 210.9, DN 210.2) | 284.4 ps | 161.0 ps |
| refbuf_sigma_s | 0.468 ps (0.945 with flicker) | 1.020 ps (1.902) | 0.219 ps (0.461) |
| outbuf_sigma_s | 0.741 ps (1.694 with flicker) | 1.476 ps (3.142) | 0.361 ps (0.863) |
| Gamma_rms / Gamma_dc | 0.302 / -0.010 | 0.352 / -0.025 | 0.322 / +0.003 |
| C_node (s3), q_max | 72.1 fF, 130 fC | 60.4 fF, 103 fC | 101.1 fF, 191 fC |
| kick fit residual | 0.015 ps | 0.020 ps | 0.040 ps |
| half-charge ratio (rms apart) | 1.027 (9.0 %) | 1.038 (7.1 %) | 0.995 (12.7 %) |
| thermal period jitter sqrt(L df^2 / f0^3) | 0.210 ps | 0.338 ps | 0.164 ps |
| wall time | 199 s (24-kick check run) | 118 s | 155 s |

The tt run used a 24-kick half-charge run (the check has 12 kicks since); its terms do not depend
on it. The ISF is positive around s3's rising crossing (peak +0.71 at x = 0.98, tt), negative
around its falling one (-0.61 at x = 0.48) and zero within 0.02 while the node sits at a rail.

Where the ring's noise comes from (tt; L at 1 MHz, thermal / flicker): stage 3's switching NMOS
XMN (4/0.15) 1.9e-12 / 3.7e-11, the bias replica's floor device XMNB0 1.1e-12 / 1.2e-11, the bias
diode XMPD 1.7e-12 / 4.3e-12, XMNB 1.3e-12 / 2.7e-12, the PMOS starver XMPS 2.6e-12 / 0.07e-12,
the switching PMOS XMP 1.8e-12 / 0.36e-12, the NMOS starvers XMNS0 0.9e-12 / 0.9e-12 and XMNS
1.4e-12 / 0.3e-12. Flicker is four fifths of the ring's L at 1 MHz, and two thirds of it is the
minimum-length switching NMOS; the common bias replica gives a third. At ss_hot the same
devices lead. The other blocks' devices reach s3 with 1e-9 of the stage's PSD.

Pump: at tt the spectrum falls as about f^-2.3 from 1.3e-22 A^2/Hz at 10 kHz to a floor of
1.05e-24 near 1-5 MHz and rises to 1.7e-24 at 40 MHz (the replica loop); below 50 kHz it is the
flicker of XMN2R (1.5/0.3, the NMOS cascode reference's device, which sets vbn); above, the bias
resistor, tv_bias's copy device and the DN cascode. At ss_hot XMN2R's flicker is ten times
higher (1.4e-21 at 10 kHz), hence k = 1.5e-17. w + k/f misses the shape by 35 % rms (tt) in the
relative sense; the band integral to 2 MHz is kept.

## Left out, or estimated more roughly

- The mux's gates (select NAND, output NAND) and the fbk tap buffer, which are in the ring's loop
  path, are not kicked: only stage 3 is, and the sum is 5 x stage 3. They switch in a few tens of
  ps against the starved stages' 200-260 ps edges; their share is not measured.
- Filtering of the stages' thermal noise near the harmonics of f0 (an upper estimate), and the
  harmonics of a common source (DC term only).
- The buffers' flicker and any time variation of their gain (the static method: upper estimate);
  the reference source's own noise (not part of the IP); supply and substrate noise; the ladder
  (off in lock); the loop capacitor (a MIM, no noise model).
- The PFD's own jitter and the mux's path into the PFD: not estimated.

## Failures met (cause, fix)

1. **Buffer jitter of 0.95 ps (tv_refbuf, tt).** Cause: the integrated output noise held the
   bench's 300 ohm source resistor and the first stage's flicker (1/f below 1 MHz at the high-gain
   midpoint), neither of them the buffer's white jitter. Fix: the buffer's own devices only,
   thermal part: 0.47 ps.
2. **A resistor named `rs` vanished from the device list.** Cause: the parser took any name
   ending in `.rs` or `rs` for a MOSFET's source-resistance term. Fix: a name is a term only when
   the name before its last `.` or `_` is itself a device in the plot.
3. **Half-charge check failed at ss_hot (ratio 0.884).** Cause: the full run's 24-point ISF was
   compared with the 12-point one interpolated at the denser phases, which cuts the peaks. Fix:
   the denser ISF interpolated at the sparser phases: 1.038.
4. **w + k/f missed the pump's noise by a factor 8 at 10 kHz.** Cause: below 50 kHz the spectrum
   falls faster than 1/f (XMN2R's flicker through the mirror gate). Fix: the fit keeps the
   integral over the loop's passband (10 kHz-2 MHz) and fits the shape under that constraint.
5. **'timestep too small' at the output buffer's edge run.** Cause: a 1.5625 ns source period
   with a 1 ps step limit failed at the source's fall breakpoint. Fix: 1.6 ns, 2 ps step.
6. **'Bad syntax' in `dc Vs 0 {vdd} 0.001`.** Cause: braces are not expanded in the control
   section. Fix: the supply's value is written into the line.
7. **Kick runs of 150 s each.** Cause: 30 kicks 8 periods apart at T/300 steps with reltol 1e-5.
   Fix: 24 kicks 5 periods apart (the phase settles within 2), T/150 steps, reltol 1e-4, a
   12-kick check run: fit residual 0.015-0.040 ps, wall time 2-3 minutes with two processes.

# The low-spur charge pump: tv_pump, tv_pump_opamp, tv_bias

All figures are **schematic** (hand-written SPICE with junction areas and estimated wire loads,
no extraction). Two kinds of run made them:

- **Sign-off benches**, `signoff sim signoff/tervane.toml pump|bias --corner C` (`-j 2`; the
  30-seed run adds the row's `samples = 30`; the crossings use `--at`). Decks `benches/pump.sp`
  and `benches/bias.sp`.
- **Scratch decks** (not kept in the repository) on the same model sections as signoff's header
  (tt; ss_hot: ss, high res and cap, 1.71 V, 125 C; ff_cold: ff, low res and cap, 1.89 V,
  -40 C), one thread, trapezoidal integration: the replica loop's gain with the loop opened at
  the op-amp's inp (1 GH from vx, 1 F to an AC source), the op-amp alone (output held at 0.6 V),
  and 1 ns single-side pulses for the turn-on time. Each such figure says so.

## What was built

- `tv_bias vdd vss en ib_cp ib_op`: the paper's M1-M4 with R1 (eq. 4: MN1's Vgs across R1),
  start-up M19, M20, R3, a copy branch MP5/MN5 that the two NMOS output mirrors follow, and a
  0.8 pF MIM on node Y as the core loop's dominant pole. ib_cp and ib_op sink about 9.6 uA at tt.
- `tv_pump_opamp vdd vss inp inn out ib`: a current-output amplifier with an NMOS-lvt pair and a
  PMOS-lvt pair side by side, each with its own x2 symmetrical mirror output, for an input
  common mode of 0.4-1.3 V; ib is a PMOS diode that tv_bias's ib_op sinks.
- `tv_pump vdd vss upb dn en ib_cp ib_op vctl`: UP mirror MP1 (280/2, 70 uA) plus trim MPT
  (60/2, 30 uA) -> bu -> UP switch SW (6/0.15) -> cu -> cascode MP2 (30/0.3) -> vctl; DN mirror
  MN1 (120/4) -> bd -> DN switch SWN (7/0.15) -> cd -> cascode MN2 (15/0.3) -> vctl. Discharge
  devices SWD and SWND on bu and bd, each into a cascode of the same size to the other rail, so
  the mirrors never turn off. A replica branch of the same devices, node vx; the op-amp holds vx
  at vctl by setting the trim gate a (a PMOS diode node, so the op-amp sets a current).
  Self-biased high-swing cascode references (RN, RP; their cascodes scaled with MP2 and MN2 to
  1/10), with a 30x30 MIM (about 1.8 pF) on each cascode gate, vbpc and vbnc. Each side drives
  its switch pair through a small input inverter, a x3 inverter and a complementary inverter /
  transmission-gate pair. Loop-node wire estimate Cwvctl 5 fF only.

## Figures

### Pump bench (`benches/pump.sp`), schematic

DC sweep of vctl 0.4-1.3 V, UP only then DN only, tv_bias feeding the pump; `pulse_offset_ps`
is the net charge into vctl over one 12.5 ns period with UP and DN both on for 200 ps (260 ps at
half swing, 300 ohm, 60 ps edges), divided by Icp.

| run | mismatch_pct | icp_ua | pump_power_mw (with op-amp) | pulse_offset_ps |
|---|---|---|---|---|
| `pump --corner tt --samples 0` | 0.202 | 100.3 | 0.85 | -5.5 |
| `pump --corner ss_hot --samples 0` | 0.689 | 81.4 | 0.65 | -0.9 |
| `pump --corner ff_cold --samples 0` | 0.124 | 121.8 | 1.08 | -13.7 |
| `pump --corner tt`, 30 seeds | worst 1.30 (seed 10), sigma 0.28 | 95.1-108.0 | 0.82-0.90 | -17.2 to 9.1 |
| `pump --corner ss_hot`, 30 seeds | worst 1.60 (seed 10), sigma 0.38 | | | |

These are for the current sizes (cascodes 30/0.3 and 15/0.3, SWN 7 um, cascode gates
decoupled). The first cut (cascodes 60/0.3 and 30/0.3, SWN 10 um) gave 0.056 / 0.107 / 0.037 %,
98.3 / 79.4 / 120.2 uA, 0.83 / 0.63 / 1.07 mW and a worst seed of 0.957 % at tt. The ff_cold
30-seed run was stopped after 7 seeds (time); it was not repeated. Wall time of
`pump bias --corner tt,ss_hot,ff_cold --samples 0 -j 2`: 30 s.

### PFD and pump together (bring-up deck `benches/dev/pdpump.sp`), schematic

The loop bench's phase-detector measurement, copied: tv_pfd driving tv_pump (with tv_bias) into
tv_loopcap, the reference preceding by -60, 0, +60 ps once a period, three copies in one
transient; gain = dQ/dx over the DC Icp at the same vctl, null = the skew where Q = 0
(`benches/dev/run.sh benches/dev/pdpump.sp CORNER`, vctl set in the deck; 18 s a corner).

| corner, vctl | first cut: gain (% of Icp), null (ps) | now: gain, null |
|---|---|---|
| tt, 0.904 V | 66.4, -15.4 | 86.5, +1.3 |
| tt, 0.7 / 1.1 V | 65.9 / 66.8, -23.8 / -7.5 | 85.8 / 86.9, -5.5 / +7.5 |
| ss_hot, 0.81 V | 68.7, -15.3 | 89.0, -5.5 |
| ss_hot, 0.904 V | 68.8, -11.0 | 89.2, -2.3 |
| ff_cold, 0.84 V | 64.8, -1.4 | 83.2, +11.5 |
| ff_cold, 0.904 V | 65.0, +0.8 | 83.4, +13.6 |

0.81 and 0.84 V are the lock voltages the line notes give for 640 MHz at ss_hot and ff_cold.
The loop bench at tt (`loop --corner tt -j 1`, 4 min 29 s, with the working tree's tv_mux as it
stood) measured pd_gain_ua 87.1 (86.5 % of 100.7 uA) and pd_null_ps 2.3 at its v_lock of 0.936 V,
and spo_ps 2.37 (first cut: 17.6), lock_residual_ps 0.30, spur_dbc -57.2, model_error_pct 11.1.

The op-amp's share of the power is 0.12-0.25 mW (scratch op-amp runs with tv_bias's current:
67-131 uA), so the pump without it is at most 0.82 mW (ff_cold). Wall time of the bench at tt: 12 s (one run, `-j 1`);
the 30-seed run at tt took 3 min 57 s on 2 cores.

### The pump's start from cp_en (`benches/dev/pump_start.py`), schematic

The model bench measures it at each corner (`pump_startup` in `benches/blocks.py`; the
parameters' `bias.pump_startup_s`, the figure `pump_start_us`): two copies of tv_pump, each fed
by its own tv_bias running from the operating point, one with UP held on (upb low, dn low) and
one with DN held on (upb high, dn high), each output held at the ladder's tap 32 by a source;
both pumps' en is one net, cp_en, from a kit sky130_fd_sc_hd__buf_2 whose input steps at 2 ns in
100 ps. 4 us at steps of at most 2 ns, both currents in 10 ns means; the start is the time from
cp_en's mid-crossing (read from the buffer's output: 237-362 ps after its input's) until both
currents stay within 0.5 % of their final values. 0.5 %: an UP/DN imbalance of x moves the
static offset by about x times the both-on time (348-474 ps on the drawn block), so about 2 ps.
Bring-up run `build/venv/bin/python3 benches/dev/pump_start.py`: at tt with the header and cells
of a `signoff sim` of the loop bench, at the other corners the crossings driver's header and the
cells from `spice/`; start in us after cp_en, currents in uA.

| corner (vctl at tap 32) | UP to 5 / 1 / 0.5 % | DN to 5 / 1 / 0.5 % | UP, DN 0.4 us after cp_en | UP, DN final |
|---|---|---|---|---|
| tt (0.857 V) | 1.361 / 1.446 / 1.503 | 1.274 / 1.440 / 1.501 | 0.0, 10.3 | 101.9, 102.0 |
| ss_hot (0.817 V) | 1.748 / 1.862 / 1.937 | 1.584 / 1.844 / 1.932 | 0.0, 1.2 | 83.3, 83.6 |
| ff_cold (0.897 V) | 1.081 / 1.151 / 1.194 | 1.033 / 1.147 / 1.191 | 0.0, 48.0 | 122.7, 122.8 |
| ss_cold crossing: ss, 1.71 V, -40 C, R and C high (0.812 V) | 1.571 / 1.627 / 1.665 | 1.447 / 1.609 / 1.664 | 0.0, 0.4 | 99.1, 99.2 |
| ff_hot_1v89: ff, 1.89 V, 125 C, R and C low (0.909 V) | 1.233 / 1.359 / 1.428 | 1.161 / 1.351 / 1.425 | 0.0, 15.5 | 99.7, 99.9 |

DN starts first; UP carries nothing (under 0.05 uA) for the first 0.4 us and, at tt, until
about 0.9 us, then overshoots its final current by 13-23 % (DN by 6-8 %) before both settle
together: at 0.5 % the two sides lie within 5 ns of each other, so the pump is usable 1.19 us
(ff_cold) to 1.94 us (ss_hot) after cp_en rises. What sets UP's late start was not probed. Both
currents stay within 0.1 % of their final values from 1.30-2.13 us (the same runs with 10 us
records), which sets the record's 4 us. The model bench at tt (`signoff sim
signoff/tervane.toml model --corner tt`, 528 s) measured the same 1.503 us and printed
`pump_start_us` 1.503; it was not run at ss_hot or ff_cold.

### Bias bench (`benches/bias.sp`), schematic

| run | startup_us | iref_ua | iop_ua | bias_power_mw | iref_supply_pct (1.71-1.89 V) |
|---|---|---|---|---|---|
| `bias --corner tt` | 0.821 | 9.62 | 9.54 | 0.057 | 1.75 |
| `bias --corner ss_hot` | 0.831 | 7.49 | 7.43 | 0.042 | 1.54 |
| `bias --corner ff_cold` | 0.804 | 11.98 | 11.88 | 0.074 | 1.96 |
| `bias --corner ss_hot --at temp=-40` (crossing) | 0.999 | 9.41 | 9.32 | 0.053 | 2.17 |
| `bias --corner ff_cold --at temp=125 --at vdd=1.71` (crossing) | 0.693 | 9.31 | 9.24 | 0.052 | 1.42 |

Wall time at tt: 1.4 s. The slow-cold crossing meets the 1 us row by 1 ns only: there the core
reaches regulation late in the ramp (start-up near 1.28 V, then settling); it stays listed as
marginal below.

### Replica loop and op-amp (scratch decks), schematic

First cut (cascodes 60/0.3 and 30/0.3); not re-run on the current sizes.

Loop gain with tv_bias feeding the pump; op-amp alone with its bias at tv_bias's ib_op current
for the corner (9.54, 7.43, 11.9 uA), output held at 0.6 V, GBW = gm / (2 pi 2.1 pF).

| corner, vctl | loop phase margin (deg) | loop crossover (MHz) | op-amp GBW into 2.1 pF (MHz) |
|---|---|---|---|
| tt, 0.4 / 0.85 / 1.3 V | 89 / 72 / 81 | 21 / 39 / 29 | 27 / 41 / 34 |
| ss_hot, 0.4 / 0.85 / 1.3 V | 94 / 86 / 92 | 13 / 21 / 14 | 20 / 28 / 23 |
| ff_cold, 0.4 / 0.85 / 1.3 V | 82 / 59 / 66 | 37 / 65 / 54 | 38 / 58 / 50 |

2.1 pF is the estimated gate capacitance on the trim node a (three 60/2 PMOS gates). The op-amp
sources and sinks at least 31 uA at every corner and input level; its supply current is
67-131 uA. With an ideal 10 uA bias its GBW is 24-51 MHz. The GBW meets 20 MHz at ss_hot with
0.4 V input by a hair (20.0 MHz), because tv_bias gives 7.4 uA there.

### Other checks (scratch decks), schematic

First cut; not re-run on the current sizes.

- en low, tt: pump supply 3 nA, vctl leakage 1.6 pA; bias 0.4 nA. ss_hot: pump 72 nA, vctl
  178 pA, bias 9 nA.
- en of bias and pump raised together (100 ps edge) with the supply up: Icp within 5 % of its
  final value 0.85 us after en at tt (1.06 us ss_hot, 0.69 us ff_cold).
- 1 ns single-side pulses through 300 ohm, tt: the current reaches about 75 % of its DC value
  within 80 ps of the drive edge, but 1 ns after the edge it is at 88 % (86 uA; ss_hot 80 %,
  ff_cold 94 %), and 90 % of that value takes 670 ps (ss_hot 700 ps, ff_cold 615 ps), UP and DN
  alike. See "Open" below.

## Failures met

1. **Bias did not start (DC: outputs at pA).** Cause: the plain pfet_01v8 needs 1.1-1.4 V of Vsg
   at these densities, so the PMOS gate P sat below X + Vds(MN2) and MN2 could not conduct; also
   the first M20 (from P to X) clamped P to X in a stuck state. Fix: lvt PMOS for MP3/MP4 (Vsg
   0.5-0.7 V), M20 from P to vss, weak (1/1).
2. **Bias core oscillated** (relaxation every 0.3 us; S kicked to 2.6-3 V, the current collapsed
   and restarted; bias bench transient at tt). Cause: the X-Y loop (MN1 inverts X into Y, MN2
   follows Y back) had about 5.5 pF of output-mirror and start-up gates on X and no dominant
   pole. Fix: outputs and M19 moved to a copy branch (MP5 into the diode MN5), X carries only
   MN1's gate, and a 0.8 pF MIM on Y makes Y the dominant pole. Stable at every corner since.
3. **Start-up too slow: startup_us 0.98-1.09.** Cause: with MP3/MP4/MP5 at 40/6 the current
   overshot by 20-30 % during the ramp and settled only after it (bias bench, three corners).
   Fix: 20/3; 0.80-0.83 us. The slow-cold crossing was then headroom-limited (Y = X + Vgs2 near
   vdd during the ramp); MN1 moved to lvt (X 0.54 V at tt): 0.999 us there.
4. **Bias drew 0.5 mA with en low** (scratch run, tt). Cause: with P held at vdd and X at vss,
   Y floated high and MN2 conducted from P to X. Fix: XMOFY holds Y low too; 0.4 nA now.
5. **UP and DN gave unequal charge for short pulses:** UP 30.4 fC against DN 22.6 fC for a
   200 ps pulse, net +7.8 fC (78 ps at Icp) in lock (scratch pulse deck, tt, drive from kit
   inverters). Causes: the discharge switch was driven by one inverter and the main switch by
   upb/dn directly, so the handover happened at different edge levels on the two sides, and
   the driving inverters' slow rising edges set UP's turn-off but DN's turn-on. Fix: both sides
   buffered alike (input inverter, x3 inverter, then an inverter and an always-on transmission
   gate that make complementary gates at the same instant); the NMOS switch widened from 5 to
   10 um, which sets the DN edge charge. Net now +0.9 fC at tt (pump bench: 8.7 ps tt, 3.9 ps
   ss_hot, -2.0 ps ff_cold).
6. **Short cascodes broke matching.** Trying L = 0.15 (and 20/0.3, 10/0.3) cascodes to speed
   the turn-on gave mismatch 2.7 % at tt and 5.5 % at ss_hot (scratch DC deck): the current moved
   18 % over the range and the trim ran out. Fix: back to 60/0.3 and 30/0.3.
7. **First sizing missed the design target on mismatch:** sigma 0.67 %, worst of 30 seeds 2.33 %
   (scratch 30-seed DC run, tt). Fix: by area, MP1 280/2, MPT 60/2, MN1 120/4 (and the replica);
   worst 0.957 % in the sign-off 30-seed run.
8. **Replica loop phase margin fell to 40 deg** (ff_cold, vctl 0.85 V, scratch loop run) once the
   op-amp's gm was raised for its GBW. Fix: CX 30x30 -> 36x36 um, RZ 10 -> 7 um long; 56 deg or
   more at every corner and vctl.
9. **Op-amp GBW 16-19 MHz at 0.4 V input, ss_hot** (scratch op-amp run). Cause: the PMOS pair
   neared triode on regular-Vt NMOS diode loads. Fix: lvt diode loads and a 24 uA tail; 24 MHz.

10. **Short-pulse charge 66 % of Icp, null -15 ps** (PFD-and-pump deck, tt; the loop's static
    offset 17.6 ps). Causes, found by probing the deck: (a) the switch nodes cu and cd swing
    0.2-0.3 V at each edge (the cascode's source sags while its switch is open) and the
    cascodes' Cgs kicked their gates vbpc and vbnc, which only 10 uA feeds: the current then
    settled over about 1 ns; (b) the charge that cu and cd take back at each turn-on, which is
    in proportion to the cascodes' width. Fix: a 30x30 MIM on each cascode gate (66 -> 76 %),
    cascodes halved to 30/0.3 and 15/0.3 with their references scaled (86 %), and SWN 10 -> 7 um
    to balance the edge charge with the PFD driving (null +1.3 ps at tt). Caps on the mirror
    gates vbp and vbn, or 3.2 pF on bu and bd, changed nothing (67-68 %). A cap on only one of
    vbpc and vbnc moves the null by 25-60 ps: both or neither.
11. **Steering at the cascodes' drains (tried, not kept).** Cascodes always on, a transmission-
    gate pair at each cascode's drain steering the current into vctl or into a dummy node held
    at vctl by a second tv_pump_opamp (2.5 uA bias). Gain 100-105 % at every corner, mismatch
    0.05 % at tt, but the null moved from -61 ps at vctl 0.7 V to +38 ps at 1.1 V (tt), with an
    ideal dummy-node source too: the gates' channel charge, which changes with vctl as the
    NMOS and PMOS halves trade places, lands on vctl. Half-size dummies, lvt NMOS halves, other
    widths and re-timed complementary drives did not flatten it, and the gates dropped 0.1-0.23 V
    at 100 uA. It also puts the switches at the output, which the paper's technique avoids.
12. **Cascodes 24/0.3 and 12/0.3 with a 4 um UP switch:** gain 89-93 %, but mismatch 4.7 % at
    ss_hot and 1.7 % at tt at vctl 1.3 V (headroom: the narrower cascode and switch take more of
    the 0.41 V). 20/0.3 and 10/0.3 gave 1.56 % at tt. Kept at 30/0.3 and 15/0.3.
13. **Null spread over corners** (open): with the switch widths as knobs, ss_hot and ff_cold
    move together (ss_hot about twice as far per um), so widths centre one corner at a time:
    SW 4 / SWN 7 gave ff_cold +19.7, ss_hot +10.5 ps; SW 6 / SWN 7 +11.5, -5.5; SW 9 / SWN 7
    +5.7, -20.9; SW 4 / SWN 5 +10.5, -7.4 (cascodes 24/12 or 30/15, lock voltages). Not fixed.

## Open

- **Null at ff_cold: +11.5 ps** at its lock voltage (first cut: -1.4 ps), against +-5 ps; ss_hot
  -5.5 ps. The gain there is 83.2 % (85 % wanted). See failure 13: the switch widths move both
  corners together; a knob that moves them apart is still to be found.
- **Worst seed 1.30 % at tt, 1.60 % at ss_hot** (first cut 0.957 % at tt): the halved cascodes
  cost matching margin; the 3 % row holds, the 1 % design target does not.
- **pump_power_mw 1.08 mW at ff_cold** with the op-amp (first cut 1.07); the pump alone is under
  the 1 mW budget, the op-amp's share is at most 0.25 mW.
- **Not re-run since the cascodes changed:** the replica loop's phase margin (scratch AC
  deck) and en-low leakage.
- **pulse_offset_ps over seeds:** -17.2 to 9.1 ps at tt (the pump bench's ideal 200 ps pulses).
- **Bias start-up at the slow-cold crossing:** 0.999 us against the 1 us row (met by 1 ns).
- Icp follows tv_bias: 79 uA at ss_hot, 120 uA at ff_cold (the loop model takes the measured
  value at each corner).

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
  (60/2, 30 uA) -> bu -> UP switch SW -> cu -> cascode MP2 -> vctl; DN mirror MN1 (120/4) -> bd
  -> DN switch SWN -> cd -> cascode MN2 -> vctl. Discharge devices SWD and SWND on bu and bd, each
  into a cascode of the same size to the other rail, so the mirrors never turn off. A replica
  branch of the same devices, node vx; the op-amp holds vx at vctl by setting the trim gate a
  (a PMOS diode node, so the op-amp sets a current). Self-biased high-swing cascode references
  (RN, RP). Each side drives its switch pair through a small input inverter, a x3 inverter and a
  complementary inverter / transmission-gate pair. Loop-node wire estimate Cwvctl 5 fF only.

## Figures

### Pump bench (`benches/pump.sp`), schematic

DC sweep of vctl 0.4-1.3 V, UP only then DN only, tv_bias feeding the pump; `pulse_offset_ps`
is the net charge into vctl over one 12.5 ns period with UP and DN both on for 200 ps (260 ps at
half swing, 300 ohm, 60 ps edges), divided by Icp.

| run | mismatch_pct | icp_ua | pump_power_mw (with op-amp) | pulse_offset_ps |
|---|---|---|---|---|
| `pump --corner tt` | 0.056 | 98.3 | 0.83 | 8.7 |
| `pump --corner ss_hot` | 0.107 | 79.4 | 0.63 | 3.9 |
| `pump --corner ff_cold` | 0.037 | 120.2 | 1.07 | -2.0 |
| `pump --corner tt`, 30 seeds | worst 0.957 (seed 6), sigma 0.25 | 95.2-104.2 | 0.81-0.87 | 1.9 to 17.5, sigma 4.3 |
| `pump --corner ss_hot --at temp=-40` (crossing) | 0.057 | 95.7 | 0.76 | -5.5 |
| `pump --corner ff_cold --at temp=125 --at vdd=1.71` (crossing) | 0.149 | 96.2 | 0.78 | 4.6 |

The op-amp's share of the power is 0.12-0.25 mW (scratch op-amp runs with tv_bias's current:
67-131 uA), so the pump without it is at most 0.82 mW (ff_cold). Wall time of the bench at tt: 12 s (one run, `-j 1`);
the 30-seed run at tt took 3 min 57 s on 2 cores.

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

## Open

- **Turn-on time.** The design goal is the current at its value within about 100 ps of the switch turning
  on; the pump reaches about 75 % in 80 ps, and 80-94 % of its DC value after 1 ns. Cause: with the
  switch at the cascode's source, the cascode's source node (cu, cd) droops about 0.3 V while the
  switch is open (the cascode's subthreshold current into vctl); at turn-on it charges from bu
  (bd), which then recovers through the cascode with a time constant of about
  (C_bu + C_cu)/gm(MP2), 0.3 ns, set mostly by the big mirror's drain. UP and DN rise alike
  (within 6 ps at 90 %, every corner). The charge is not lost:
  it arrives as a tail after turn-off, so the net charge in lock stays within 9 ps at the three
  corners (pulse_offset_ps) and within 17.5 ps over 30 seeds at tt. Smaller cascodes were faster
  but broke matching (failure 6); this is not fixed.
- **pulse_offset_ps over seeds:** 1.9 to 17.5 ps at tt (sigma 4.3 ps), against 6 ps of the
  static-offset budget for the pump; its source among the devices was not isolated.
- **Bias start-up at the slow-cold crossing:** 0.999 us against the 1 us row (met by 1 ns).
- Icp follows tv_bias: 79 uA at ss_hot, 120 uA at ff_cold (the loop model takes the measured
  value at each corner).

# Supply ripple: the supply bench (benches/supply.py)

The specification's stretch row: supply-induced jitter at most 50 ps peak to peak for 20 mV of
1 MHz ripple (row `supply_jitter`, figure `supply.tie_pp_ps`, bound at tt only, printed, gating
nothing). Every figure here is **schematic** (hand-written SPICE with junction areas and the
wire estimates `Cw*`; no extraction, no mismatch) on the whole tv_mdll on transistors.

**Result: missed.** 226 ps peak to peak at tt against 50 ps (4.5 times the row); 1.6 ps with no
ripple over the same span. The row stands in the pending list with this figure.

## Reading of the row

"20 mV of 1 MHz ripple" gives no form; the bench reads it as a sine of 20 mV **amplitude** (40 mV
peak to peak) about the corner's supply, the stricter of the two readings (the specification:
where its words allow two readings, the stricter holds). The ripple is on `vdd` of tv_mdll,
every block's supply, from t = 0; the reference's pad source and the serializer's clkbuf_16 keep
their own clean supplies (they are not the IP's). The other reading, 10 mV amplitude, is about
half the figure: 112.6 ps in one run outside the bench (see "Not run"), still over 50 ps.

## The bench

`python3 -m benches.supply`, `[[bench]] name = "supply"` in the sign-off configuration with the
loop bench's cells and 60 minutes. Its one row has `corners = ["tt"]` (`signoff help spec`: a
row's corners, where the specification names fewer), so the sign-off run measures it at tt
alone; no whole `signoff run` was made here to see it. The bench does not depend on it: it takes
its operating point at any corner (`signoff sim --corner`; not run at ss_hot or ff_cold: see
"Not run").

1. **Operating point**, without the loop bench's whole block measurement: tv_vcinit's 64 taps
   (one DC run), then the architecture's search as the loop bench emulates it (`blocks.search`:
   the band by successive approximation at the ladder's middle tap, then the tap) on the ring as
   tv_mdll loads it; each band's period row (`blocks.band_periods`, five control voltages) is
   measured only when the search asks for it, through the model's PCHIP interpolation. At tt the
   search asked for bands 8, 12, 10 and 11 (four runs in place of sixteen) and picked band 11,
   tap 33 (639.04 MHz), the band that the loop bench's full table gave in the fresh-clone CI run
   of 368a1a6 (free ring at 640 MHz at 0.875 V there); here at 0.8739 V, line gain 0.881 ns/V.
2. **Preset**: the loop bench's `loop.preset` (two-cycle runs of the whole transistor loop from
   the force flop's restart, secant on vctl) for a first injected error of 0 ps within 2 ps: at tt
   three runs, 0.86420 V, -0.01 ps. The loop bench's presets aim at the settling run's error,
   which needs its block measurements and settling run (about 770 s of its wall time); here the
   lead-in takes up the difference.
3. **Two runs side by side**, the loop bench's whole-loop deck (`loop.loop_deck`: tv_mdll on
   transistors, the 80 MHz pad source behind 300 ohm, the serializer's load, time step at most
   T_out / 200, trapezoidal, reltol 1e-4) with KLU and only the five vectors it reads saved, from
   the preset, each for the restart cycle, 20 reference cycles of lead-in and half of the span
   (one whole ripple period, 640 output periods, 1 us): the first with the ripple's sine from
   phase 0, the second from 180 degrees, so that the second's time stands 40 reference periods
   on in the ripple; their span's edges are joined (supply.joined_edges) into the one run's. Before
   the cuts of the design notes' "CI time", the bench ran the span as one run of 101 cycles, and a second such run without ripple beside it (its figure, 1.6 ps here and
   14.75 ps with the extracted PFD and pump, is no row and is no longer made): the halves read
   220.526 ps against the one run's 220.458 ps at tt.

KLU and the saved vectors change no result: on a three-cycle run of the same deck (tt, band 11,
0.875 V) the clkout edges agreed with the default solver's and with every node saved to 0.00000
ps. KLU took 9-18 % less wall time in three pairs of runs (machine load about 20); with every node
saved, one 101-cycle run held 5.5 GB.

## The time error (measure.time_error, tests/test_supply.py)

Edges: clkout's rising crossings of half the nominal supply (the serializer's threshold on its
clean supply), linearly interpolated. The span's edges are the 641 consecutive ones from the
first at or after the 20th reference edge after the restart cycle plus T_out / 2; every
reference cycle of the span must hold 8 of them (else the bench fails: not in lock).

The grid t0 + k T is fitted to those edges: **T is the span's mean period**, (t[640] - t[0]) /
640, and t0 gives a zero mean error; the figure is max - min of t[k] - (t0 + k T). Edges 0 and
640 stand at the same phase of the ripple and of the reference cycle, so the mean period removes
a constant frequency offset exactly and holds none of the ripple's modulation. A least-squares
line through one period of a sine would tilt with it and read 0.92 to 1.14 of its peak to peak by
the sine's phase (tested); over the 1 us that a run can afford, that is not the ideal grid.
Tests: a 20 ps sine phase modulation reads 40 ps within 0.002 ps at five phases; a 641 or 639 MHz
grid reads under 1e-6 ps, and with a sine on it the sine's peak to peak; one late and one early
edge in both orders read their sum, with the late one positive; a missing or extra edge, NaN, a
non-increasing, short, empty, garbled or two-dimensional input, or a bad nominal period raises.

## Runs (schematic, tt)

`signoff sim signoff/tervane.toml supply --corner tt` on commit e22cc9f, 14:41-15:08 UTC, 26 min
23 s of wall time (1582 s in the bench: operating point 81 s, preset 150 s, the two 101-cycle
runs 1327 and 1351 s side by side), two ngspice processes; on 8 cores shared with CI's whole run
until about 14:45 and three other benches' runs (load 20 falling to 4). Its lines:

```
supply tt: preset_error_ps=-0.011, tie_pp_ps=226.16, tie_rms_ps=48.957, quiet_tie_pp_ps=1.592, quiet_tie_rms_ps=0.472, err_pp_ps=223.13, quiet_err_pp_ps=0.088, quiet_err_drift_ps=0.054, vctl_pp_mv=57.989, quiet_vctl_pp_mv=1.979, ripple_pp_mv=40, grid_offset_ppm=0.3, quiet_grid_offset_ppm=-0, edges_per_ref=8
row supply_jitter, missed on the schematic: 226.164 ps (at most 50) at tt
```

The same command on commit fb87e89 (only the five vectors saved), 15:15-15:45 UTC, 30 min 04 s
of wall time (1803 s in the bench: operating point 93 s, preset 205 s, the two runs 1482 and 1505
s side by side; load 3-6 on the 8 cores from other benches' runs), printed the same lines to
the last digit; its largest process held 1.06 GB (5.5 GB before). The bench's time at tt is so
about 30 minutes on two processes, over the 25 that CI's budget allows it; its time-out is 60
minutes.

| figure (span: 80 reference cycles, 1 us) | with 20 mV ripple | without |
|---|---|---|
| tie_pp_ps: clkout against the fitted 640 MHz grid, peak to peak | 226.16 ps | 1.59 ps |
| tie_rms_ps | 48.96 ps | 0.47 ps |
| err_pp_ps: phase error at the mux's pins each reference cycle, peak to peak | 223.13 ps | 0.09 ps |
| vctl_pp_mv: the loop's correction | 58.0 mV | 2.0 mV (the pump's ripple each cycle) |
| grid's frequency against 640 MHz | +0.30 ppm | -0.00 ppm |
| output edges a reference cycle | 8 to 8 | 8 to 8 |
| vdd at the block, peak to peak | 40.000 mV | 0 |

The phase error at the mux swings from -115 to +108 ps through the ripple period (the log's
errors each cycle); the output's time error at the injected edges stays within -13 to +6 ps (the
injection resets the phase once a reference cycle), and the peak to peak comes from the edges
just before injection, where the ring's own accumulated error is largest. The lead-in: the error
at the span's first reference edge (-34.50 ps) and one ripple period later (-37.73 ps) differ by
3.2 ps, the ripple onset's leftover; the figure is good to a few ps of 226. The run without
ripple stays between +0.36 and +0.45 ps at the mux over the span (drift 0.05 ps).

## Why it is missed

The ring's period moves with its supply. The free ring at band 11 and the preset's 0.8642 V
(benches/blocks.py's `band_periods` on the same corner header with vdd at 1.78, 1.80 and 1.82 V,
one run each, outside signoff, with a header of signoff's form): 1598.06, 1565.79 and 1535.28 ps, so
dT/dvdd = -1.57 ps/mV an output period (its frequency moves 1.8 times as much as its supply, in
relative terms). In a reference cycle that is
8 x 1.57 x 20 = 251 ps of accumulated phase for the ripple's amplitude. The loop is first order
and sampled (architecture, section 1): vctl has corrected for the supply of the cycles before, so
the error follows the supply's change from cycle to cycle, e[k+1] = (1 - beta) e[k] + 8 Kv (v[k+1]
- v[k]). At 1 MHz from 80 MHz (w = 2 pi / 80) and beta 0.15, |1 - e^-jw| / |1 - (1 - beta) e^-jw| =
0.47: an amplitude of 118 ps, 237 ps peak to peak, against the run's 223 ps at the mux. The loop's
bandwidth is the specification's (2 MHz); to meet 50 ps the ring must move its period about five
times less with its supply (0.3 ps/mV), by a regulated supply for the line, or starvers whose
current does not follow vdd. Neither is built: the row stays open.

## Not run

- ss_hot and ff_cold: the row is bound at tt and signoff runs the bench there alone; the bench
  was not run at the other corners (26 minutes at tt on a loaded machine).
- The other reading is not a bench case; it was run once outside the bench: the bench's ripple run
  (`run_supply`, then `run_figures`) at 10 mV amplitude (20 mV peak to peak) from the same preset
  (band 11, 0.86420 V), commit 48d621e, a header and netlist of signoff's form, one ngspice
  process, 15:45-16:12 UTC, 1606 s (load about 3): tie_pp 112.58 ps, tie_rms 24.40 ps, err_pp
  110.95 ps, vctl 30.05 mV peak to peak, 8 edges every reference cycle. Half of the 20 mV
  figure: the response is linear, and the row is missed on either reading.
- No layout, no mismatch, no noise: the figure is the deterministic response to the ripple on the
  schematic.

# The logic's flow: tv_logic through the kit's stock OpenROAD flow (notes)

`flow/run.sh` takes `rtl/` (top `tv_logic`) through the OpenROAD-flow-scripts installed at
`$FLOW_HOME`, platform sky130hd, and the `flow` bench (`python3 -m benches.flow`, `make flow`)
runs it and times the routed design. Figures below are from the routed layout's extracted
parasitics (OpenRCX, the flow's final report stage) with OpenSTA; the logic's function is judged
by the logic bench (the logic note), not here.

## The script and its configuration

`flow/run.sh [WORK]` runs the flow's Makefile with `DESIGN_CONFIG=flow/config.mk`,
`WORK_HOME=WORK` (default `build/flow`; the bench gives it `$SIGNOFF_DIR/flow/work`) and
`NUM_CORES` (default 2), so logs, objects, reports and results stay under `build/` and nothing is
written under `$FLOW_HOME`. Steps: yosys with its built-in slang front end (`SYNTH_HDL_FRONTEND =
slang`, every `rtl/*.sv`), floorplan (30 % of the core in cells), tap cells and power grid, global
and detailed placement, clock trees, global routing with timing repair, detailed routing, fill,
final report with extraction (`6_final.v`, `6_final.spef`, `6_final.odb`, `6_final.gds`).

`flow/config.mk`:

| setting | why |
|---|---|
| `CORNERS = slow fast`, `SLOW_LIB_FILES` `sky130_fd_sc_hd__ss_n40C_1v60`, `FAST_LIB_FILES` `sky130_fd_sc_hd__ff_n40C_1v95` | the flow repairs setup and hold at both ends, not at the platform's typical view alone. Slow: the specification's supply floor is 1.71 V, and the kit's ss views nearest it are at 1.60 V (below it) and 1.76 V (above it; the others, 1.28-1.44 V, lie far below the supply's range); at 1.60 V the cells are slower cold than hot (on the first synthesised netlist, before the RTL changes below, unbuffered, ideal clocks: worst setup slack -9.56 ns with ss_n40C_1v60 against -5.83 ns with ss_100C_1v60). Fast: ff_n40C_1v95, above the 1.89 V top (hold 0.204 ns against 0.220 ns with ff_100C_1v95, same netlist) |
| `HOLD_SLACK_MARGIN = 0.1`, `SETUP_SLACK_MARGIN = 0.1` | repair to 0.1 ns beyond zero in the flow's own timing (both views at once, estimated parasitics), for what the sign-off timing (one Liberty a run, extracted parasitics) sees differently |
| `SKIP_CTS_REPAIR_TIMING = 1`, `POST_CTS_TCL = flow/post_cts.tcl` | after the tree: `clock_tree_built` set, the SDC read again (its clocks propagated), `repair_timing` at both corners, legalisation. The flow no longer has `SDC_FILE` then: the path goes as `TV_SDC` |
| `PRE_*_TCL = flow/pad_conb.tcl` | a site of padding each side of the tie cell `conb_1` before every legalisation (the kit's npc.2 rule beside some cells; not checked by the router) |
| `ADDER_MAP_FILE :=` | no full-adder cells for adders (see failure 2 below) |
| `CORE_MARGIN = 2` | 2 um between core and die (the flow's default 1 um): a met4 power strap that lands on the core's edge reaches 0.34 um past it with its via stacks (met2 and met3 pads), and a pin on the die's edge beside one is under met3's spacing (failure 7) |

## The constraints (flow/constraint.sdc)

- **Clocks.** `ref_clk` 10 ns (100 MHz, the highest reference); `div` 10 ns (800 MHz / 8); `early`
  and `late` 10 ns: each clocks a 2-bit Gray counter in `tv_lockdet`, at most one rising edge a
  reference period. Uncertainty 0.10 ns setup, 0.05 ns hold. Clocks are propagated once the tree
  is built.
- **Asynchronous domains.** The four clocks are asynchronous (reference and ring are locked only
  in lock; early and late are pulses of the ring's window), and every crossing ends on the first
  flop of a two-flop synchroniser (`tv_sync`, `tv_rst_sync`) carrying a level, a Johnson or Gray
  code or a count read while still. So no hold check across domains (`set_false_path -hold`), and
  each crossing keeps a bound instead of being cut: `set_max_delay 5.0 -ignore_clock_latency`
  between `ref_clk` and the other three (half a reference period: each synchroniser sees a change
  within one of its cycles, and the bits of a Gray count arrive well within one step of each
  other). No clock groups and no full false paths.
- **The search count** (the logic note, "The count"): q and the coarse counters g and h are
  sampled at the same reference edges and a counter is read only while it is two ring periods or
  more from its change, so two samples may differ by less than two ring periods. Each is bounded
  to 1.5 ring periods at 880 MHz (1.70 ns) from the event that moved it, latencies and the
  sampling flop's setup included (`set_max_delay` from `div` to the D pins of `u_g`'s and `u_h`'s
  first flops; from the `q` pins, timed as inputs of `div` with no delay, to `u_q`'s). The other
  half period is the flops' aperture.
- **The loss-of-reference mask.** `tv_lor`'s flag reaches `inj_en` and `lor` through gates only;
  `tv_div8` retimes `inj_en` on q3's rise, which is div's own rise, and the chip synchronises
  `lor`: a crossing's 5 ns bound from div's pin, output delay inside (`lor`: timed on `div` with
  none). `cp_en`, the pump's bias, is not masked: a falling-edge flop's output like the other
  controls.
- **Inputs.** `reg_wr`, `reg_addr`, `reg_wdata`: the chip's register port on `ref_clk`'s rise, 3 ns
  (30 %) max, 0 min. `rst_n`: asynchronous assertion, released through `tv_rst_sync` (and directly
  on the Gray counters, where a release beside a pulse gives one dirty cycle at most): timed from
  its pin, a 5 ns bound to every reset pin, no hold. Drive: a kit `buf_2` on every input.
- **Outputs** (10 fF each). The controls retimed on `ref_clk`'s fall: those acting within a window
  (`inj_en`, `bypass`, and `cp_en`, the pump's bias, which rises CP_SETTLE cycles or more before
  any window but keeps that bound) are settled 2 ns before the next reference rise (the window opens
  up to 0.45 of an output period, 0.56 ns at 800 MHz, before it; the rest is the blocks' input
  gates); the slow settings (`bias_en`, `b`, `vc_en`, and `tsel`, `gsel`: enables, band capacitors and
  the ladder's one-hot tap and group selects, which the sequencer lets settle 4 or 16 cycles) by
  the next rise, 0.5 ns for wire and input gate. `align` (from the rise) is settled 1 ns before the reference falls (the mux's force flop
  arms while the reference is low). Status and `reg_rdata` to the chip's logic: 3 ns (30 %).
- **Derate.** `set_timing_derate -early 0.95` and `-late 1.05` on cells and nets, in the SDC (so
  the flow repairs with it) and set again by the bench before timing.

## The bench (benches/flow.py)

Empties `$SIGNOFF_DIR/flow`, runs `flow/run.sh` there (fails on any exit but 0), then one OpenSTA
run a Liberty: the routed netlist `6_final.v`, the committed SDC with the tree built, the
flow's SPEF `6_final.spef` (extracted from the routed layout, not OpenROAD's estimate), the 5 %
derate. A run fails on any `Error` or `Warning` line (a name in the SDC that matches nothing,
`check_setup`'s unconstrained or unclocked items), and on a driver with loads but no parasitics
(the SPEF has no net for a driver with no load: 4 unused `reg_wdata` inputs, 28 dummy loads of the
clock trees, 2 tie cells' unused outputs). Its endpoint tables give the worst slack, checked
against `report_worst_slack`. Route violations: the detailed router's last count (DRT-0199) in
`5_2_route.log` plus the antenna check's violating nets after it (ANT-0002), the router's DRC
report checked against the count. Area: the final report's metrics (`6_report.json`). The
ladder's 16 selects (`tsel`, `gsel`; the design review, W6) in the routed netlist `6_final.v`:
each port must reach its own flop through cells of one input only (the flow's port buffer), no
gate after the flop, or the bench fails; it prints `select_ports_from_flops`.
Tests: `tests/test_flow.py` on excerpts in `tests/cases/flow_*`.

## The run

`signoff sim signoff/tervane.toml flow` on commit 7a992de (22 December 2026, 15:19-15:24 UTC;
4 min 24 s, NUM_CORES = 2; the machine's 8 cores shared with other benches' runs, load about
6-7; the CI run had ended). The same command gave the same figures on commits 6290bee (3 min 52 s)
and 8254464 (4 min 4 s), whose RTL, flow files and bench differ from 7a992de's only in comments and messages. The flow takes
about 200 s of it (detailed routing 129 s, global routing with repair 43 s, in the run of
6290bee). Its output:

```
flow tt: setup_slack_slow_ns=0.1386, hold_slack_fast_ns=0.0921, route_violations=0, setup_slack_fast_ns=1.4657, hold_slack_slow_ns=0.1432, drc_violations=0, antenna_nets=0, antenna_pins=0, core_area_um2=45771, cell_area_um2=17088, instances=2218
row setup_slack, met: 0.1386 ns (at least 0) at tt
row hold_slack, met: 0.0921 ns (at least 0) at tt
row route_violations, met: 0 (at most 0) at tt
```

(signoff names the bench's one run "tt"; the slack is timed at the Liberty views above.)

| figure (extracted layout, 5 % derate) | slow, ss_n40C_1v60 | fast, ff_n40C_1v95 |
|---|---|---|
| worst setup slack | **0.139 ns** (`cp_en`: falling-edge flop to the port, 2 ns output delay) | 1.466 ns (`u_count.u_g.s1[0]`, the count's sample bound) |
| worst hold slack | 0.143 ns (`u_seq.tr_done` reset) | **0.092 ns** (`u_lockdet.u_l.s1[0]` reset) |

Detailed routing: 673 violations after the first pass, 0 after the sixth; antenna check after it:
0 nets, 0 pins (no diodes). The count's sample paths at the slow view, against their 1.70 ns
bound: the coarse counters' keep 1.03 ns or more (`u_count.u_g.s1[0]` the least), q's 2.33 ns.

## The run on the larger logic (design review W6)

The tap code's 6 outputs `t` became the ladder's 16 one-hot selects `tsel`, `gsel` (the logic
note), 10 more outputs and 10 more flops. `signoff sim signoff/tervane.toml flow --corner tt` on
commit c828f83 (24 December 2026, 21:02-21:06 UTC; 4 min 03 s wall, 5 min 50 s of user CPU,
NUM_CORES = 2; the machine's 8 cores shared, load about 1.5):

```
flow tt: setup_slack_slow_ns=0.1089, hold_slack_fast_ns=0.1028, route_violations=0, setup_slack_fast_ns=1.4795, hold_slack_slow_ns=0.1822, drc_violations=0, antenna_nets=0, antenna_pins=0, core_area_um2=46754, cell_area_um2=17438, instances=2204, select_ports_from_flops=16, power_logic_mw=3.3674, power_logic_internal_mw=2.2385, power_logic_switching_mw=1.1289, power_logic_leakage_mw=8e-06
row setup_slack, met: 0.1089 ns (at least 0) at tt
row hold_slack, met: 0.1028 ns (at least 0) at tt
row route_violations, met: 0 (at most 0) at tt
```

| figure (extracted layout, 5 % derate) | 7a992de (output t) | c828f83 (tsel, gsel) |
|---|---|---|
| worst setup slack, slow | 0.1386 ns (`cp_en`) | 0.1089 ns (`cp_en`, the same 2 ns output delay) |
| worst hold slack, fast | 0.0921 ns (`u_lockdet.u_l.s1[0]` reset) | 0.1028 ns (`u_lor.u_arm.s1` reset) |
| worst setup slack, fast | 1.4657 ns | 1.4795 ns |
| worst hold slack, slow | 0.1432 ns | 0.1822 ns |
| route violations (DRC + antenna nets) | 0 | 0 (DRC 718, 265, 238, 6, 0 over the router's passes) |
| core / die | 45,771 / 47,640 um² | 46,754 / 49,357 um² (2 um margin) |
| cells | 17,088 um², 2,218 instances | 17,438 um², 2,204 instances |

The selects at the slow view: setup slack 1.150 ns (`tsel[0]`) to 1.704 ns against their 0.5 ns
output delay; the two set flops (`tsel[0]`, `gsel[4]`: code 32 at reset, `dfstp` with the clock
inverted) arrive last. All 16 ports arrive 7.70-8.25 ns after the reference's rise at the slow
view (the fall at 5 ns): the selects of one code change are apart by up to 0.55 ns there, with
the SDC's 10 fF a port, a skew that the ladder's make-before-break has to take (the analog
side's; not judged here). In the routed netlist
each select is its own flop (14 `dfrtn_1`, 2 `dfstp_1`) through the flow's port buffer
(`clkdlybuf4s15_1`) alone. The logic's power at 80 MHz, tt view, default activity (an estimate
that errs high, the bench's step 5): 3.367 mW, 2.239 internal, 1.129 switching.

## Area (for the datasheet)

From the run of c828f83 above: core 46,754 um² (die 49,357 um²), cells 17,438 um² (37 % of the
core) in 2,204 instances: 297 flops, 1,034 multi-input gates, 42 inverters, 150 buffers of
timing repair, 50 clock buffers and 24 clock inverters, 607 tap cells (759 um²); fill not
counted. Synthesis alone: 14,279 um² in cells.

With the output `t`, from the final report of the run of 7a992de (above): core 45,771 um² (die 47,640 um²), cells 17,088 um² (37 % of
the core) in 2,218 instances: 287 flops, 1,074 multi-input gates, 35 inverters, 151 buffers of
timing repair, 46 clock buffers and 25 clock inverters, 600 tap cells (751 um²); fill not
counted. Synthesis alone (before repair and the tree, sized at the typical view): 14,031 um² in
cells.

## Failures met

Each is also in the design notes, section "The logic's flow".

1. **The register read of band and tap missed setup by 2.06 ns** (slow, first routed run):
   `reg_rdata` read `b` and `t` from their falling-edge flops (the analog controls), so the chip's
   register port had half a period, less its 3 ns. Fix (RTL): `tv_seq` gives its rising-edge codes
   (`b_code`, `t_code`) to `tv_regs`; the register shows a new band or tap half a cycle before the
   analog side does. Logic bench after the change (`make logic` on 1b684c9, the RTL of 7a992de): 0 failed of 425 checks;
   each search trial is a reference cycle longer (failure 2), so lock takes 0.1-0.2 us more (the
   logic note).
2. **The count's subtraction missed setup by 0.50 ns, then 1.54 ns.** `count <= e_now - e_a`
   followed the index decode and the coarse counter's carry in one reference period; at the slow
   view that is more than 10 ns. Fix (RTL): E registered once (`e_q`) and both gate samples taken
   from it one edge later, so the count is still E(B) - E(A) and `done` comes M + 3 edges after
   `meas` (the trial's time-out is M + 16). The subtraction alone then missed by 1.54 ns: the
   platform maps adders to a ripple of `fa` cells, 0.93 ns a bit at ss_n40C_1v60. Fix: no adder map
   (`ADDER_MAP_FILE :=`), abc's own adder: met.
3. **b[3] and t[5] missed by 0.06 ns** with every control at a 2 ns output delay: they are the
   falling-edge flops with a set (band 8 and tap 32 at reset), a set flop and a clock inverter,
   1.33 ns from clock to Q at the slow view; the flow sizes flops only within their footprint.
   The constraint was revised on reading the blocks, not the design: band, tap and the two enables
   move analog nodes that the sequencer lets settle for cycles, so they have the half period
   (0.5 ns output delay); the controls that act within a window keep 2 ns and pass with 0.14 ns.
4. **The mask missed a first bound by 0.39 ns**: 4 ns from div's pin to `inj_en` and `cp_en`,
   taken as "before the next window", with the port's 2 ns inside. On reading `tv_div8`, `inj_en`
   is retimed on div's own rise, and `cp_en` and `lor` are levels to asynchronous consumers: the
   bound is a crossing's (5 ns). Met.
5. **The count's sample bound as first written (one ring period, 1.136 ns) could not hold**: it
   included the div tree's latency, the counter's clock-to-Q (0.81 ns at the slow view) and the
   sampling flop's setup (0.41 ns), which the q path carries too. Re-derived from the count's two
   ring periods of margin: 1.5 ring periods each (1.70 ns), met with 1.03 ns to spare.
6. **The bench failed on its own checks twice**: `lor` had no output delay once taken out of the
   status group (`check_setup` warning; now timed on `div`), and 34 drivers had no parasitics, all
   without loads (the annotation check now counts only drivers with loads).
7. **Seven routing violations that the router could not clear**, on the larger logic (the 16
   selects, review W6), first run: 797 DRC violations after the first pass, then 7 (at times 8,
   9 or 14) from the seventh count to the thirtieth; stopped in the 36th pass (the flow allows
   64). Each was met3 spacing between a
   pin on the die's right edge (`tsel[1]`, `tsel[2]`, `gsel[1]`, `gsel[4]`, `gsel[5]`,
   `reg_addr[2]`, `b[1]`) and VDD. Cause: the core grew with the cells (right edge at 218.96 um,
   was 217.12) and the platform's met4 straps, every 27.14 um from the core's corner, now put one
   at 217.70-219.30 um, on the core's edge; its via stacks to the met1 rails leave met2 and met3
   pads there, 0.075 um from the 0.8 um pins at 219.365 um (the old core ended before that strap).
   Fix (flow): `CORE_MARGIN = 2`: the pads end 1.1 um inside the die's edge; met. A fixed
   margin, not the pins kept off one edge, so the next change of size cannot bring it back.

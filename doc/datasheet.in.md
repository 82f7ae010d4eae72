# Tervane datasheet

Tervane is a multiplying DLL for a serial-link PHY's transmit clock on SKY130: 640 MHz from an
80 MHz reference, 400-800 MHz from 50-100 MHz (N = 8), one 1.8 V supply (1.71-1.89 V), -40 to
125 C, with its start-up sequence, modes, registers and an edge-by-edge model. The integration
note (doc/integration.md) gives power-up, the modes, the register map and what the chip provides.

**Status: not signed off.** {{STATUS}} The rows still open stand in `signoff/pending` with
their reasons.

## Rows

Figures of {{RUN}} (`signoff run signoff/tervane.toml`). Corners: tt (tt, 1.8 V, 27 C), ss_hot
(ss, 1.71 V, 125 C, high R and C), ff_cold (ff, 1.89 V, -40 C, low R and C). "from" says whether
the figure comes from the schematic (transistors), the model (or the RTL around it), or an
extracted layout (with the schematics of the blocks not drawn). The margin is the distance from
the worst corner's figure to the nearest bound. Rows named in the configuration but not measured
in the run say so. Stretch rows gate nothing. Where a row's bench stopped at one corner, signoff
keeps none of that row's figures; the table then reads them from the bench's log in the same run.
A figure printed before the bench stopped is marked "(bench stopped)": it was not judged, and the
worst corner and its margin are those of the corners where the bench ran to its end.

{{ROWS}}

Under the half_period row: met in the benches' cases; half_period fails after an align whose
held codes leave the ring slow within the exit count's tolerance (entry_first_window).

{{LOOP_RUNS}}

Thinnest margins in {{RUN}}: the model's agreement at ss_hot (19.75 of 20 %; it moves about 0.3 %
with where the step preset lands inside its 2 ps), the half-period at tt (40.93 of 40 %: the
first window after an align, which the logic times at fbk's 16th edge, not its 8th; listed in
`signoff/pending` as entry_first_window), the window's path difference and closing (the table),
the logic's setup slack (0.157 ns), spo at ff_cold (16.76 of 20 ps, in band 6, where the search
puts the loop). Every signoff row is met in the benches' cases (half_period: the note under the
table). The stretch rows on the spur at ff_cold (-39.22 against -40 dBc) and on supply ripple
are missed: the spur follows the loop's settled error there (+15.6 ps), the ripple the ring's
period against vdd (-1.57 ps/mV; the supply note).

## Power by block

Figures of {{RUN}}, unless the source names another run. The modes bench's power run takes the ring as the
top level wires it (line, mux, divider, lock window, output buffer into the serializer's input,
reference buffer fed 80 MHz), in lock at 640 MHz with vctl held by a source and the pump side
left out, each block's supply pin on a source of its own, averaged over two reference periods
of whole output periods; a block's figure is what its own pin draws, the nodes it drives
included. It runs at all three corners; the specification bounds only the whole, at tt. The logic's figure is an
estimate: OpenSTA's default switching activity on the routed netlist, with its four clocks
(reference, divided line, the lock window's two flags) toggling at 80 MHz, so it errs high (the
flags pulse only off lock); no simulated activity stands behind it.

| block | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
{{POWER_ROWS}}
| pump with its op-amp, the larger of its two DC states (UP on, DN on) over 0.4-1.3 V | 0.85 mW (at 1.06 V) | - | - | pump bench, schematic |
| bias, after start-up | 0.057 mW | - | - | bias bench, schematic |
| ladder (tv_vcinit), on during search and holds only | 0.33 mW (181 uA) | - | - | the small-blocks note's vcinit deck on the cell of commit c2cbc49 (181.24 uA; 181.25 on the decoder cell of 29b284b), schematic |

## Area by block

Reported, not bound. The PFD and pump, drawn as one block (tv_pfdcp: PFD, the UP and DN wires,
pump, replica amplifier, the discharge node's follower, four MIM capacitors and three res_high_po
resistors): 38,159 um2, 2,578 fF of extracted wiring capacitance (signoff's pex figures, {{RUN}},
extracted layout); the UP and DN routes 39.76 and 39.88 um, the switch gates 11.49-13.89 um
(`make layout`). The other analog blocks are not drawn: their areas are estimates from their
schematics' device footprints, scaled by the drawn block (MIM capacitors and resistors at their
footprint, transistors at 6.41 times theirs, the drawn block's share), good to about a factor of
two: line 7,590 um2, bias 10,945, ladder (tv_vcinit, its decoders in the logic) 20,180, loop
capacitor 2,261, mux 1,869, divider 1,631, lock window 912, output buffer 126, reference buffer
97; the analog blocks together about 84,000 um2 with the drawn 38,159 (the generated table "Area
of the analog blocks", doc/area.md, `make area` on the schematics and layout of this release).
The logic through the kit's stock OpenROAD flow (sky130hd; the flow note): core 48,849 um2,
standard cells 18,383 um2 (38 % of the core), 2,363 instances, the ladder's sixteen selects
among them (flow bench in {{RUN}}; routed layout); 306 flops by yosys's synthesis of the RTL
(the logic note).

## Pins

The analog top level (`spice/tv_mdll.spice`) and the logic (`rtl/tv_logic.sv`): see the integration
note, sections "Pins of the analog top level" and "Registers".

## Plots

![Ring tuning at tt (generated by scripts/plot_tuning.py)](img/tuning_tt.png)
![Lock from a 50 ps step at tt, transistors against the model (generated by scripts/plot_lock.py)](img/lock_tt.png)
![Phase noise by source at tt, an estimate (generated by scripts/plot_phase_noise.py)](img/phase_noise_tt.png)

![The drawn PFD and pump, tv_pfdcp (generated by scripts/plot_layout.py from make layout's GDS)](img/layout_pfdcp.png)

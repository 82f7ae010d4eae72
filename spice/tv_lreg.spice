* tv_lreg: NOT IN tv_mdll: a native follower measured as a supply
* for the ring and kept with its figures (design notes, "The ring's supply"): it left 0.37 (tt),
* 0.63 (ss_hot) and 0.25 (ff_cold) of vdd's ripple on the ring, at most a 2.9x smaller period
* sensitivity, because at the 0.08-0.13 V it drops its drain sits in the triode region.
*
* The ring's supply (line and mux), a native NMOS source follower whose gate is vdd
* through an RC low-pass, so the supply's ripple above the filter's corner reaches the ring only
* through the follower's drain (1 / (gm ro) of it) and the filter's remainder.
*
* Why. The ring's period moves -1.57 ps/mV with its supply at 640 MHz (tt, band 11, 0.87 V), and
* in a reference cycle of 8 periods that is 251 ps for 20 mV of ripple; the loop passes about half
* of it at 1 MHz (the specification's stretch row supply_jitter asks for 50 ps peak to peak).
* The line is starved lightly (its range comes from the bands), so its delay follows the supply
* like a plain inverter's: a stage's own starving devices, held by vctl, do not set it.
*
* What it costs. vr sits a native NMOS's Vgs below vdd at DC, 0.11-0.13 V at 1.5 mA (body at
* vss): the ring's fastest band at ss_hot loses about 0.9 MHz a mV.
*
* Ports: vdd, vss; en (the bias enable: low at power-up, when a PMOS shorts the filter's resistor
* so the gate starts at vdd and the ring's supply is up as the bias starts, not 5 RC later);
* vr, the ring's supply (tv_line and tv_mux).
.subckt tv_lreg vdd vss en vr
* filter: 1 Mohm of xhigh_po (2 kohm/sq, 0.35 um wide, 175 um) into 2 pF of MIM (32 x 32 um):
* corner 80 kHz, 1/12.6 of the ripple at 1 MHz on the gate. The gate draws no current, so the
* gate sits at vdd's mean exactly.
XRF vdd vg vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
XCF vg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* start-up: a minimum PMOS across the resistor while en is low (off once the bias is on)
XMSU vg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* follower: native 3.3 V NMOS (the only device whose Vgs at a few mA is near 0.1 V), 4 x 100 um
* at L = 0.5 um (its minimum; a longer L raises ro but the Vgs and the gate's load with it);
* body at vss (the native device sits in the substrate)
XMF1 vdd vg vr vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=210 ps=210
XMF2 vdd vg vr vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=210 ps=210
XMF3 vdd vg vr vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=210 ps=210
XMF4 vdd vg vr vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=210 ps=210
* the ring's local decoupling: 8 x 30 x 30 um of MIM, about 15 pF, for the charge of each edge
* (about 2 pC a period at 640 MHz), so the follower supplies the mean current
XCD1 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD5 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD6 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD7 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD8 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends tv_lreg

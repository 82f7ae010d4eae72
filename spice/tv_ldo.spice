* tv_ldo: NOT IN tv_mdll. Measured as the ring's supply and taken out again: on the ring alone it
* cut the period's sensitivity to vdd 7.5-9.2x at 1 MHz, but with it the whole loop did not lock
* after a restart (design notes, "The ring's supply").
* A supply for the ring (line and mux), a PMOS-pass regulator that holds vr at 0.96 of vdd's
* mean: the reference is vdd through a divider whose Thevenin resistance and a capacitor
* low-pass it, so vdd's ripple above the filter's corner is not in the reference, and the
* loop holds vr on it.
*
* Why. The ring's period moves -1.57 ps/mV with its supply at 640 MHz (tt, band 11, 0.87 V; the
* line -1.33, the mux -0.24 of it), 251 ps a reference cycle for 20 mV of ripple, and the loop
* passes about half of it at 1 MHz (the specification's stretch row supply_jitter: 50 ps peak to
* peak). The line is starved lightly (its range comes from the bands), so its delay follows its
* supply like a plain inverter's. A native follower with its gate filtered left 0.37-0.63 of the
* ripple on the ring: at the 0.08-0.13 V it may drop at 1.71 V its drain sits in the triode region.
*
* Headroom. vr = 0.96 vdd at DC: 68 mV below vdd at 1.71 V (the ring's fastest band at ss_hot
* loses about 0.9 MHz a mV of its supply). The pass device works in its triode region there, so
* the rejection at 1 MHz is the loop's: the ripple through the pass device's gds over the loop
* gain.
*
* Loop. One stage: the OTA's output into the pass device's gate (about 0.4 pF) is the dominant
* pole; the pass device in triode has gm / (gds + load) of about 0.3, so the OTA's gm sets the loop
* gain at 1 MHz (tail 48 uA: at 12 uA vr kept 0.135 of vdd's ripple at 1 MHz, tt, 1.5 mA load, AC).
* The second pole, the load and the pass device's gds (about 20 mS) into the 15 pF on vr, lies
* near 200 MHz; the response peaks 1.13-1.20 near 40-50 MHz (AC, 1.15 kohm load, three corners).
* vr / vdd at 1 MHz (AC, 1.15 kohm and the bleeder): 0.13 tt, 0.19 ss_hot, 0.10 ff_cold. Own
* current 0.45 mA at tt (0.37 ss_hot, 0.55 ff_cold), nearly all the bleeder's.
*
* Ports: vdd, vss; vr, the ring's supply (tv_line and tv_mux).
* Start-up: the reference settles with the filter's 4 us after vdd rises (not built: a switch
* that presets it).
.subckt tv_ldo vdd vss vr
* reference: vdd divided 24 / 50 by xhigh_po (2 kohm/sq, 0.35 um wide; 1.04 and 0.96 Mohm), into
* 8 pF of MIM (four 32 x 32 um): Thevenin 0.5 Mohm, corner 40 kHz, 1/25 of the ripple at 1 MHz
XRA vdd vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=182
XRB vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=168
XCR1 vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCR2 vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCR3 vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCR4 vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* feedback: vr halved by two equal xhigh_po of 200 kohm (4.3 uA); vr = vref / 0.5 = 0.96 vdd
XRC vr vfb vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRD vfb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
* OTA bias: 200 kohm from vdd into a diode NMOS, about 6 uA (follows vdd a little: a
* common-mode change of the pair's current, which the pair rejects)
XRBI vdd nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 8x the diode: 48 uA (the loop gain at 1 MHz; see the header)
XMT nt nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input pair (L = 0.5 for gain; weak inversion at 24 uA each): vfb on the diode side, vref on the
* output side, so vr falling pulls the pass device's gate down (on harder)
XM1 nd vfb nt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 ng vref nt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS mirror load from vdd: the output ng follows vdd's ripple, so the pass device's Vsg holds
XM3 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 ng nd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pass device: 200 um of PMOS at minimum length (8 x 25 um): about 25 ohm on at 1.71 V, so the
* ring's largest current (about 2.5 mA, fastest band) needs under 68 mV
XMP1 vr ng vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2 vr ng vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP3 vr ng vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP4 vr ng vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP5 vr ng vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP6 vr ng vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP7 vr ng vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP8 vr ng vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
* the ring's local decoupling: 8 x 30 x 30 um of MIM, about 15 pF, for the charge of each edge
* (about 2 pC a period at 640 MHz), so the pass device supplies the mean current
XCD1 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD5 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD6 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD7 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD8 vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* bleeder: about 0.5 mA from vr, a mirror of the OTA's bias diode (4 x 40 um against its 2 um),
* so the pass device is never near off while the ring is held (force): without it the gate rose
* to off, and when the ring started from rest its 1.5-3.5 mA pulled vr down to 1.39 V for 10 ns
* (tt, band 15) while the OTA slewed the gate. (A 3.4 kohm res_high_po in its place stopped the
* ring runs at their first time step, 'timestep too small', tt, band 12.)
XMBL1 vr nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMBL2 vr nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMBL3 vr nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMBL4 vr nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* wire estimates: the OTA's output to the pass devices (30 um), the reference and feedback nodes
Cwng ng vss 5f
Cwvf vfb vss 2f
* the OTA's inner nodes, 5 um each (without them the tail node nt, high impedance while the
* pair is off, stopped a ring run at its first step: 'timestep too small', tt, band 12)
Cwnt nt vss 1f
Cwnd nd vss 1f
Cwnb nb vss 1f
.ends tv_ldo

* tv_line: the tuned delay line of the ring, five current-starved inverting stages s1..s5
* (in -> s1 -> s2 -> s3 -> s4 -> s5 -> inverter -> out), each with a binary-weighted switched-capacitor bank.
*
* Tuning. vctl drives the NMOS starving device of every stage directly; a replica NMOS in the
* bias branch feeds a diode PMOS (vbp) that sets the PMOS starving devices to the same current,
* so rising and falling edges stay symmetric. Higher vctl = more current = faster line
* (Kt = dT/dvctl < 0). An always-on NMOS (gate at vdd) beside each starving device carries a
* floor current: the line is starved lightly, each band spans about 1.2-1.5x over vctl 0.4-1.3 V
* and the range comes from the bands. The starving devices are low-Vt (vctl acts from about
* 0.5 V, not 0.65 V) at 0.35 um, over twice the core minimum length, for flicker noise.
*
* Bands. Each stage output carries four MIM capacitors of 1, 2, 4, 8 units (about 16 fF a unit),
* each through an NMOS switch to vss sized with its capacitor (same RC per bit). A capacitor is in
* when its bit is 0: code b3..b0 = 0 is the slowest band, 15 the fastest.
*
* Ring. The mux (tv_mux) is one inverting gate (AOI22), the five stages invert, and out is s5
* through one inverter: seven inversions, so mux, line and buffer close into a ring whose
* half-period is the mux, five stages and the out inverter (one gate each at the fixed ends: at
* two gates each, NAND-NAND and two inverters, the fixed ends took 290 of 612 ps at ss_hot in the
* fastest band and the wire estimates left 722 MHz there).
*
* Taps, fbk (= out) rising at 0, T the period:
*   taps1 = s1 through a two-inverter buffer: rises a mux, a stage and the buffer after fbk
*           (in the injected cycle after the reference's edge); the lock-window sampler's input.
*   taps4 = s4 through the same buffer: rises a stage and a buffer less the out inverter before
*           fbk rises; the lock-window sampler's input.
*   tap2  = the window's opening and the divider's counter clock: out through one replica stage
*           (r1) and one inverter, so it falls a stage and an inverter after fbk falls (the
*           window opens about 0.35-0.4 T before fbk's rise) and rises as long after fbk rises.
*   tap1  = the window's close and the divider's arming clock: out through two replica stages
*           (r1, r2) and a two-inverter buffer: rises two stages and the buffer after fbk rises
*           (about 0.25 T).
* The replica stages are copies of the line's stage on the same vctl, vbp and band bits, driven
* by out, so the window's ends track the period in every band and corner, and they come from the
* ring's own edge at fbk, launched before the window opened: a late or missing reference cannot
* hold the window open (taps taken from s1..s5 follow the injected edge, and with the reference
* stuck low they would never close the window). r1 carries r2 and the tap2 inverter, r2 the tap1
* buffer and a dummy of one stage's input, so both see a line stage's load.
* s2 and s3 carry dummy tap buffers and s5 the out inverter (16.8 um, about a stage's input and
* a tap buffer), so all five stages see nearly the same load.
*
* s5 has no bank (tv_line_stage5), and the other four stages' capacitors are 1.25x the area, so
* the bands span what five banked stages gave: s5's edge, which the out inverter turns into fbk's,
* then stays sharp in the slow bands. With a bank on s5 fbk's edge slowed with the band and the
* reference's path through the mux (a 300 ohm, 100 ps source) came 4.7 ps faster than fbk's at
* 400 MHz, tt (window bench, schematic); without it +1.9 ps at tt and -1.7 ps at ss_hot.
*
* Switched-out capacitors. A capacitor's bottom plate, with its switch off, would float: held at
* 0 V by the switch's leakage while the line is held (force), it is pulled below ground by the
* stage's first falling edge, the switch conducts and the capacitor loads the stage until the plate
* has pumped up (the first period after a restart was 186 ps long at tt, band 11). A small NMOS
* (gate = the bit) shorts each switched-out capacitor, so its plate follows the stage output from
* the first edge on.
*
.subckt tv_line vdd vss in out tap1 tap2 taps1 taps4 vctl b0 b1 b2 b3
* bias replica of one stage's starving pair at 1/9.5 (vctl device 9.5 -> 1 um; always-on
* 3/0.35 -> 0.63/0.7, the same W/L over 9.5), so the PMOS starving devices (x9.5) carry the NMOS
* side's current at every vctl; ~0.1 mA at vctl = 1.3 V, tt
XMNB vbp vctl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB0 vbp vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.7 ad=0.18 as=0.18 pd=1.84 ps=1.84
* diode PMOS, 1/9.5 of a stage's PMOS starving device (42.75 -> 4.5 um)
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.3 ad=1.31 as=1.31 pd=9.58 ps=9.58
* band bits inverted: a switch conducts (capacitor in) when its bit is 0; static, small
XMBN0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP2 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP3 bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* the five stages
Xs1 vdd vss in s1 vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 tv_line_stage
Xs2 vdd vss s1 s2 vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 tv_line_stage
Xs3 vdd vss s2 s3 vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 tv_line_stage
Xs4 vdd vss s3 s4 vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 tv_line_stage
Xs5 vdd vss s4 s5 vctl vbp tv_line_stage5
* out = s5 through one inverter (tv_line_outinv, sized for fbk's edge)
Xo5 vdd vss s5 out tv_line_outinv
* taps for the lock-window sampler and dummies (equal stage loads)
Xd1 vdd vss s1 taps1 tv_line_tapbuf
Xd2 vdd vss s2 dum2 tv_line_tapbuf
Xd3 vdd vss s3 dum3 tv_line_tapbuf
Xd4 vdd vss s4 taps4 tv_line_tapbuf
* replica stages for the window's ends (see the header)
Xr1 vdd vss out r1 vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 tv_line_stage
Xr2 vdd vss r1 r2 vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 tv_line_stage
* tap2 = NOT r1: one inverter of a tap buffer's input size, into the divider's window gate and
* clock buffer (~12 fF with the wire)
XMt2n tap2 r1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMt2p tap2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xt1 vdd vss r2 tap1 tv_line_tap1buf
* r2's dummy: one stage's input (4 / 12 um), output open
XMr2n dumr r2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr2p dumr r2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wire estimates at the line's level: out is the ring's return to the mux and the output
* buffer (40 um, 6.4 fF); each tap 30 um to the divider or the lock-window sampler (4.8 fF);
* r1, r2: the replica stages' outputs, 20 um like a stage's (3.2 fF); the replica stages'
* own y nodes carry the stage cell's estimates;
* vctl, vbp and the band bits run along the five stages (100 um, 16 fF; static nodes)
Cwout out vss 6.4f
Cwt1 tap1 vss 4.8f
Cwt2 tap2 vss 4.8f
Cwts1 taps1 vss 4.8f
Cwts4 taps4 vss 4.8f
Cwr1 r1 vss 3.2f
Cwr2 r2 vss 3.2f
Cwvc vctl vss 16f
Cwvbp vbp vss 16f
Cwb0 b0 vss 16f
Cwb1 b1 vss 16f
Cwb2 b2 vss 16f
Cwb3 b3 vss 16f
Cwbb0 bb0 vss 16f
Cwbb1 bb1 vss 16f
Cwbb2 bb2 vss 16f
Cwbb3 bb3 vss 16f
.ends tv_line

* One starved stage with its capacitor bank.
.subckt tv_line_stage vdd vss a y vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3
* NMOS starving device driven by vctl: 9.5 um sets the top speed at vctl = 1.3 V, low-Vt so that
* control starts near 0.5 V. 8 um gave 792 MHz in the fastest band at ss_hot once the mux's window
* gate grew (line bench, schematic); 9.5 um with the PMOS below gives 819 MHz (the bias copy's
* vctl device is unchanged, so both starving devices carry 9.5/8 of the earlier vctl current)
XMNS ns vctl vss vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=0.35 ad=3.335 as=3.335 pd=23.58 ps=23.58
* always-on floor current (gate at vdd): sets the slow end of each band and bounds Kt there
XMNS0 ns vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS starving device, mirror of the bias diode x9.5 (42.75 um against its 4.5 um), in step with
* the NMOS; wide with the 12 um inverter PMOS so the rising edge matches the falling one
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=51.75 l=0.3 ad=15.007 as=15.007 pd=104.08 ps=104.08
* switching inverter at minimum length (speed at ss_hot); 3:1 P/N for equal rise and fall
XMN y a ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP y a ps vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* capacitor bank, 1-2-4-8 units of MIM (about 20.4 fF a unit), near-square plates (3.04, 4.3,
* 6.08, 8.6 um a side: the least perimeter, so the least bottom-plate fringe on the bank nodes,
* which load y in the fast bands where a capacitor is shorted out); switch 0.42 um a unit (RC ~
* 60 ps, small against the slow bands where the capacitors are in; small drain cap when off);
* XMKn (minimum size, gate = bit n) shorts capacitor n while it is out, so its plate never floats
XC0 y c0 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XMW0 c0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK0 y b0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1 y c1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XMW1 c1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMK1 y b1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2 y c2 sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08
XMW2 c2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMK2 y b2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3 y c3 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XMW3 c3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMK3 y b3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire estimates (removed once drawn; 0.16 fF/um of met1/met2, see the header):
* y: 20 um from the inverter's drains to the next stage, the tap buffer and the bank's plates
Cwy y vss 3.2f
* ns, ps: starving device to inverter source, 3 um each
Cwns ns vss 0.5f
Cwps ps vss 0.5f
* bank nodes: 4 um from the switch to the bottom plate (0.64 fF) plus the met3 plate's own
* capacitance to substrate (12.37 aF/um2 and 40.99 aF/um of perimeter, the kit's Magic tech
* values): c0 0.61, c1 0.93, c2 1.45, c3 2.33 fF
Cwc0 c0 vss 1.3f
Cwc1 c1 vss 1.6f
Cwc2 c2 vss 2.1f
Cwc3 c3 vss 3.0f
.ends tv_line_stage

* The last stage, s5: the same starved inverter without a bank (see the header).
.subckt tv_line_stage5 vdd vss a y vctl vbp
* NMOS starving device driven by vctl: 9.5 um sets the top speed at vctl = 1.3 V, low-Vt so that
* control starts near 0.5 V. 8 um gave 792 MHz in the fastest band at ss_hot once the mux's window
* gate grew (line bench, schematic); 9.5 um with the PMOS below gives 819 MHz (the bias copy's
* vctl device is unchanged, so both starving devices carry 9.5/8 of the earlier vctl current)
XMNS ns vctl vss vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=0.35 ad=3.335 as=3.335 pd=23.58 ps=23.58
* always-on floor current (gate at vdd): sets the slow end of each band and bounds Kt there
XMNS0 ns vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS starving device, mirror of the bias diode x9.5 (42.75 um against its 4.5 um), in step with
* the NMOS; wide with the 12 um inverter PMOS so the rising edge matches the falling one
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=51.75 l=0.3 ad=15.007 as=15.007 pd=104.08 ps=104.08
* switching inverter at minimum length (speed at ss_hot); 3:1 P/N for equal rise and fall
XMN y a ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP y a ps vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wire estimates (removed once drawn; 0.16 fF/um of met1/met2, see the header):
* y: 20 um from the inverter's drains to the next stage, the tap buffer and the bank's plates
Cwy y vss 3.2f
* ns, ps: starving device to inverter source, 3 um each
Cwns ns vss 0.5f
Cwps ps vss 0.5f
.ends tv_line_stage5

* Tap buffer (taps1, taps4 and the dummies on s2, s3): a first inverter of 3.36 um (the input
* load of every buffer, equal on all stages), a 3x second one for the lock-window sampler's
* input and its wire; 3:1 P/N, even edges
.subckt tv_line_tapbuf vdd vss a y
XMN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMN2 y m vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.192 as=2.192 pd=15.7 ps=15.7
* inner node: 3 um of wire
Cwm m vss 0.5f
.ends tv_line_tapbuf


* out inverter: s5 -> out, one stage into fbk's ~60 fF (the mux, the PFD gate, the force flop,
* the output buffer, the replica stage r1, the wire); 3:1 P/N. 3.8 / 11.4 um: fbk's edge (20-80 %)
* then lies between the corners' like edges of a reference through 300 ohm with 100 ps edges, and
* the mux's paths (whose delay grows about 0.1 ps a ps of input edge) match within 3 ps at
* ss_hot and ff_cold; at 4.2 / 12.6 um fbk's edge was the sharper at ff_cold and the reference's
* path 3.9 ps the slower there (window bench, schematic)
.subckt tv_line_outinv vdd vss a y
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38
.ends tv_line_outinv

* tap1 buffer: skewed for a fast rise (the window's close: r2 rises, m falls on the NMOS, tap1
* rises on a strong PMOS into the divider's window gate and arming clock). Input 3.36 um.
.subckt tv_line_tap1buf vdd vss a y
XMN1 m a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
XMN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 ad=2.56 as=2.56 pd=18.22 ps=18.22
* inner node: 3 um of wire
Cwm m vss 0.5f
.ends tv_line_tap1buf

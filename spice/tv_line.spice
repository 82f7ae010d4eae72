* tv_line: the tuned delay line of the ring, five current-starved inverting stages s1..s5
* (in -> s1 -> s2 -> s3 -> s4 -> s5 = out), each with a binary-weighted switched-capacitor bank.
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
* Taps. tap1 = s2 through a two-inverter buffer, tap2 = s3 through three inverters (both with the
* polarity of in: tap2 falls one stage and a buffer before fbk rises), for the divider's inputs
* (about 18 fF); out = s5 through the two-inverter buffer (the mux's fbk pin and the output
* buffer). s1 and s4 carry a dummy buffer, so all five stages see the same input load (3.36 um of
* gate). tap2 comes from s3, not s4: the window's select path in the mux (win -> NOR -> inverter
* -> NAND -> NAND) is about 80 ps slower than the fbk data path, so with the opening one stage
* before fbk (from s4) an early reference was injected only after the ring's own edge and the
* error grew from a 50 ps start (loop bench, tt, schematic); from s3 the window opens 0.13 T before
* fbk at the gate, about 0.08 T before it at the mux's output.
*
* Switched-out capacitors. A capacitor's bottom plate, with its switch off, would float: held at
* 0 V by the switch's leakage while the line is held (force), it is pulled below ground by the
* stage's first falling edge, the switch conducts and the capacitor loads the stage until the plate
* has pumped up (the first period after a restart was 186 ps long at tt, band 11). A small NMOS
* (gate = the bit) shorts each switched-out capacitor, so its plate follows the stage output from
* the first edge on.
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
Xs5 vdd vss s4 s5 vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 tv_line_stage
* out = s5 through the tap buffer, so fbk at the mux pin carries the same fixed delay as the taps
* (the window's advance on fbk is then one stage less the window gate) and an edge as sharp as the
* reference's (the mux's ref and fbk paths see like edges); tap1 and tap2 through buffers of the
* same input size, skewed for the edge the window uses; s1 and s4 through the same buffer as out,
* brought out as taps1 and taps4 (the lock-window sampler's inputs), so every stage sees the same
* input load
Xt5 vdd vss s5 out tv_line_tapbuf
Xt1 vdd vss s2 tap1 tv_line_tap1buf
Xt2 vdd vss s3 tap2 tv_line_tap2buf
Xd1 vdd vss s1 taps1 tv_line_tapbuf
Xd4 vdd vss s4 taps4 tv_line_tapbuf
.ends tv_line

* One starved stage with its capacitor bank.
.subckt tv_line_stage vdd vss a y vctl vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3
* NMOS starving device driven by vctl: 9.5 um sets the top speed at vctl = 1.3 V, low-Vt so that
* control starts near 0.5 V. 8 um gave 792 MHz in the fastest band at ss_hot once the mux's window
* gate grew (line bench, schematic); 9.5 um with the PMOS below gives 819 MHz (the bias copy's
* vctl device is unchanged, so both starving devices carry 9.5/8 of the earlier vctl current)
XMNS ns vctl vss vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=0.35 ad=2.76 as=2.76 pd=19.58 ps=19.58
* always-on floor current (gate at vdd): sets the slow end of each band and bounds Kt there
XMNS0 ns vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS starving device, mirror of the bias diode x9.5 (42.75 um against its 4.5 um), in step with
* the NMOS; wide with the 12 um inverter PMOS so the rising edge matches the falling one
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=42.75 l=0.3 ad=12.4 as=12.4 pd=86.08 ps=86.08
* switching inverter at minimum length (speed at ss_hot); 3:1 P/N for equal rise and fall
XMN y a ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP y a ps vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* capacitor bank, 1-2-4-8 units of MIM 2 x 3.7 um; switch 0.42 um a unit (RC ~ 60 ps, small
* against the slow bands where the capacitors are in; small drain cap when off); XMKn (minimum
* size, gate = bit n) shorts capacitor n while it is out, so its plate never floats
XC0 y c0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3.7
XMW0 c0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK0 y b0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1 y c1 sky130_fd_pr__cap_mim_m3_1 w=2 l=7.4
XMW1 c1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMK1 y b1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2 y c2 sky130_fd_pr__cap_mim_m3_1 w=2 l=14.8
XMW2 c2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMK2 y b2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3 y c3 sky130_fd_pr__cap_mim_m3_1 w=2 l=29.6
XMW3 c3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMK3 y b3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tv_line_stage

* Tap buffer (out = s5, and the dummies on s1, s3): a first inverter of 3.36 um (the input load
* of every buffer, equal on all stages), a 3x second one for fbk's 15-20 fF (the mux's fbk pin
* and the output buffer) with an edge close to the reference buffer's; 3:1 P/N, even edges
.subckt tv_line_tapbuf vdd vss a y
XMN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMN2 y m vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.192 as=2.192 pd=15.7 ps=15.7
.ends tv_line_tapbuf


* tap2 buffer: three inverters from s3 (inverting: tap2 falls as s3 rises), skewed for a fast
* fall (the window's opening): s3 rises, m1 falls on a strong NMOS, m2 rises on a strong PMOS,
* tap2 falls on a strong NMOS into the divider's ~18 fF; its rise (the divider's clock) is slower.
* Input 2.52 + 0.84 um, the same 3.36 um of gate as the other buffers.
.subckt tv_line_tap2buf vdd vss a y
XMN1 m1 a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMP1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* second inverter: strong PMOS for m2's rise, small NMOS (light load on m1)
XMN2 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
* output: 5.04 um NMOS for the fast fall into the divider's window gate and clock buffer
XMN3 y m2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
XMP3 y m2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
.ends tv_line_tap2buf

* tap1 buffer: skewed for a fast rise (the window's close: s2 rises, m falls on the NMOS, tap1
* rises on a strong PMOS). Same input size (3.36 um).
.subckt tv_line_tap1buf vdd vss a y
XMN1 m a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
XMN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 ad=2.56 as=2.56 pd=18.22 ps=18.22
.ends tv_line_tap1buf

* tv_outbuf: output clock buffer, from the line's output (s5 = fbk) into the serializer's clock
* input (benches: a kit clkbuf_16 input, about 10 fF, plus 50 fF of wire).
* Two tapered inverters: NON-INVERTING (out has the polarity of in). Taper about 3.5 per stage:
* 4 fF at in (charge of one edge over the supply), about 20 fF at n1, about 60 fF at out.
* Duty at the load 49.1-50.9 % for a 50 % input at 400, 640 and 800 MHz at tt, ss_hot and
* ff_cold, with 100 or 250 ps input edges (bring-up decks outbuf.sp and outbuf_slow.sp,
* schematic); 0.17 mW at 640 MHz tt (budget 1.5 mW).
.subckt tv_outbuf vdd vss in out
* first stage: small, so the line's last stage sees about 4 fF. P/N = 3.1 sets the threshold
* where both edges of the input ramp give equal delay through both stages at tt (a 2.75 ratio
* left the fall 5 ps late at tt and 11 ps late at ff_cold; 3.4 left the rise 16 ps late at ss_hot)
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.45 l=0.15 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
* second stage: 3.5x the first, drives about 60 fF with edges near 50 ps; P/N 2.8 for equal
* rise and fall at the load
XMN2 out n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
* wire between the two stages
Cw1 n1 vss 1f
.ends tv_outbuf

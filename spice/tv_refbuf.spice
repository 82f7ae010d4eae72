* tv_refbuf: reference input buffer for the mux and the PFD.
* Two inverters: ref has refin's polarity (non-inverting). The first is small, a light load
* (about 4 fF) on the source from the pad side; the second drives the mux's ref pin (about 3
* gate inputs, 10 fF with wire). P/N is set for equal rise and fall at the load: the 2:1 first
* cut rose 35 % slower than it fell (47/35 ps at tt); now 36/34 ps at tt, 46/45 ps at ss_hot,
* 29/27 ps at ff_cold, and the two edges' delays agree within 10 ps at every corner (bring-up
* deck refbuf.sp, schematic). About 10 uW at 80 MHz (budget 0.1 mW).
.subckt tv_refbuf vdd vss refin ref
* first stage: 1x, light load on the source; P/N 3.1 puts its threshold where both edges of a
* 100 ps input ramp give the same delay at tt
XMN1 refb refin vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1 refb refin vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage: 3x, 30-45 ps edges into about 20 fF; P/N 3.2 for equal rise and fall
XMN2 ref refb vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMP2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
* wire between the two stages
Cw1 refb vss 1f
.ends tv_refbuf

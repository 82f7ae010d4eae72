* tv_refbuf: reference input buffer for the mux and the PFD (first cut).
* Two inverters: the first presents a small, fixed load to the pad-side source; the second
* drives the mux's ref pin and the PFD's gate (about 10 fF with wire).
.subckt tv_refbuf vdd vss refin ref
* first stage: 1x, a light load for the source; 2:1 P/N for a near-mid threshold
XMN1 refb refin vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XMP1 refb refin vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.34 as=0.34 pd=3.12 ps=3.12
* second stage: 3x, sharp edges into about 10 fF
XMN2 ref refb vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.51 as=0.51 pd=4.42 ps=4.42
XMP2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.01 as=1.01 pd=8.42 ps=8.42
Cw1 refb vss 1f
.ends tv_refbuf

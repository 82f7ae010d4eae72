* tv_pfd: tristate phase-frequency detector with a reset delay and a window reset.
* ref, fb: the mux's ref_pd and fb_pd (ref AND win, fbk AND win). Rising ref -> UP, rising fb
* -> DN; UP AND DN, through a NOR and two inverters, resets both (a both-on pulse of about
* 220 ps at tt, so the pump's switches always open fully: no dead zone). While win is low both
* halves are held off, so the window's close ends any pumping and nothing pumps outside it.
* upb: UP, active low (the pump's PMOS switch gate); dn: DN, active high (NMOS switch gate).
*
* Each half is a dynamic edge-set cell, the same for ref and fb:
*   x: precharged high while clk and rst are low (armed); pulled low by rst.
*   y: falls when clk rises with x high and win high (the UP/DN state, active low); pulled
*      high by x low (reset) or by win low. With win in the pull-down stack the cell is also
*      set when win opens with clk already high (an early reference: UP for the clipped time).
*   Nodes x and y hold dynamically for at most one window (<= 0.35 T of the output).
* Output paths, from a two-inverter buffer yb of y:
*   UP: yb -> inverter (z rises: PMOS) -> inverter (upb falls: NMOS)      2 inversions
*   DN: yb -> always-on pass gate (t falls: NMOS-led) -> inverter (dn rises: PMOS)   1 inversion
* Each path has one PMOS-led and one NMOS-led stage, in either order, for the set edge and for
* the reset edge, so the two track over process, supply and temperature. Each yb also drives
* the other path's stages as a dummy, so both see one load: the dummy outputs dumu and dumd end
* in gate loads equal to the pump's input inverter (XNU9/XPU9, XND9/XPD9), drawn beside that
* inverter at the end of a wire as long as UP's and DN's (tv_pfdcp's layout). The four sizes of each path were set by a Newton step on the skews at tt, ss_hot and
* ff_cold (bench: benches/dev/pfd.sp).
.subckt tv_pfd vdd vss ref fb win upb dn

* ---- UP half (clk = ref) ----
* x stage: two series PMOS for the precharge (clk off while ref high; rst off during reset)
XPU1 pu1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU2 xu rst pu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pull-down of x: 2 um discharges x and the y stage's gates in ~20 ps
XNU1 xu rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* y stage pull-ups: x low (reset) restores y (3 um: sets the reset edge); win low holds y high
XPU3 yu xu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPU4 yu win vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* y stage pull-down: clk at the output end (its edge meets precharged-low inner nodes),
* then x, then win; three in series, 2 um each, into the buffer's and the NOR's gates
XNU2 yu ref nu1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU3 nu1 xu nu2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU4 nu2 win vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* buffer of y (two inverters): gives the split below sharp edges from a strong driver
XNU0 yau yu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU0 yau yu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNUB ybu yau vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUB ybu yau vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* UP output path: yb -> inverter (z rises: PMOS) -> inverter (upb falls: NMOS)
XNU5 zu ybu vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.36 as=0.36 pd=3.06 ps=3.06
XPU5 zu ybu vdd vdd sky130_fd_pr__pfet_01v8 w=4.15 l=0.15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XNU6 upb zu vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.418 as=0.418 pd=3.46 ps=3.46
XPU6 upb zu vdd vdd sky130_fd_pr__pfet_01v8 w=3.86 l=0.15 ad=1.119 as=1.119 pd=8.3 ps=8.3
* dummy of the DN path on ybu: pass gate and output inverter, with the output load's estimate
XNU7 ybu vdd tu vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1
XPU7 ybu vss tu vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36
XNU8 dumu tu vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.438 as=0.438 pd=3.6 ps=3.6
XPU8 dumu tu vdd vdd sky130_fd_pr__pfet_01v8 w=3.54 l=0.15 ad=1.027 as=1.027 pd=7.66 ps=7.66
* the dummy's load: the gates of the pump's input inverter (XIU0N 0.65, XIU0P 1.6), as MOS loads
XNU9 vss dumu vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XPU9 vdd dumu vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* ---- DN half (clk = fb): the same cell ----
XPD1 pd1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 xd rst pd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1 xd rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 yd xd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD4 yd win vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XND2 yd fb nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3 nd1 xd nd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND4 nd2 win vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* buffer of y (two inverters): gives the split below sharp edges from a strong driver
XND0 yad yd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD0 yad yd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDB ybd yad vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB ybd yad vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* DN output path: yb -> always-on pass gate (t falls: NMOS-led) -> inverter (dn rises: PMOS)
XND7 ybd vdd td vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1
XPD7 ybd vss td vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36
XND8 dn td vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.438 as=0.438 pd=3.6 ps=3.6
XPD8 dn td vdd vdd sky130_fd_pr__pfet_01v8 w=3.54 l=0.15 ad=1.027 as=1.027 pd=7.66 ps=7.66
* dummy of the UP path on ybd: two inverters, with the output load's estimate
XND5 zd ybd vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.36 as=0.36 pd=3.06 ps=3.06
XPD5 zd ybd vdd vdd sky130_fd_pr__pfet_01v8 w=4.15 l=0.15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XND6 dumd zd vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.418 as=0.418 pd=3.46 ps=3.46
XPD6 dumd zd vdd vdd sky130_fd_pr__pfet_01v8 w=3.86 l=0.15 ad=1.119 as=1.119 pd=8.3 ps=8.3
XND9 vss dumd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XPD9 vdd dumd vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* ---- reset: both = NOR(yu, yd) (high when UP and DN are both on), then the delay ----
XPR1 pr1 yu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR2 both yd pr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1 both yu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR2 both yd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* delay: two inverters; with the NOR and the cells they set the both-on pulse. The second
* drives both x stages' reset devices and the reset line
XNR3 rd1 both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR3 rd1 both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNR4 rst rd1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPR4 rst rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The wire loads (reset line, z, t) are the drawn block's: tv_pfdcp's extraction carries them.
.ends tv_pfd

* tv_pump_opamp: the pump's replica amplifier. A transconductance amplifier with a current
* output: out sources current when inp > inn (inp = the replica node, inn = vctl). In tv_pump
* its output drives the trim gate a, a node held near 0.6 V by a PMOS diode, so the amplifier
* sets a current, not a voltage.
* Input common mode 0.4-1.3 V at 1.71-1.89 V: two pairs side by side. The NMOS pair (lvt,
* 10 uA tail) works from about 0.65 V up; the PMOS pair (lvt, 24 uA tail) from 0.4 V to about
* 1.1 V. Each pair has its own symmetrical mirror output (x2), so each gives zero output
* current at balance whether the other pair is on or off.
* Measured over tt, ss_hot, ff_cold and 0.4-1.3 V input, biased by tv_bias's ib_op current
* (AC run, output held at 0.6 V): GBW into the trim gate's 2.1 pF 20-58 MHz (20.0 at ss_hot
* with 0.4 V input, where ib_op is 7.4 uA); output range +-31 uA or more.
* ib: bias. tv_bias's ib_op SINKS about 10 uA from this pin (current flows out of ib into
* tv_bias). Supply current 67-131 uA (0.25 mW at 1.89 V at most; budget 0.3 mW).
.subckt tv_pump_opamp vdd vss inp inn out ib
* ---- bias: ib is a PMOS diode; 10 uA in ----
XMB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS tail of the PMOS pair, 24 uA (long: current source); sets the GBW at low common mode
XMTP tp ib vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* PMOS copy into an NMOS diode for the NMOS tail, 10 uA
XMB1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN tn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- NMOS pair (lvt, weak inversion for common mode down to 0.65 V) ----
XMNA dna inp tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB dnb inn tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS lvt diode loads: low Vsg keeps the pair's drains near 1.2 V, above a 1.3 V input less Vgs
XMPDA dna dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDB dnb dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* x2 copy of side A sources into out; x1 copy of side B turned round by an NMOS x2 mirror sinks
XMPOA out dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPMB nmb dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMB nmb nmb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNOB out nmb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- PMOS pair (lvt, weak inversion for common mode up to about 1.1 V) ----
XMPA dpa inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPB dpb inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* NMOS lvt diode loads: low Vgs keeps the pair out of triode at 0.4 V input, hot
XMNDA dpa dpa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDB dpb dpb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* x2 copy of side A sinks from out (inp up: less sink); side B turned round by a PMOS x2 mirror
XMNOA out dpa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMA pmb dpb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPMA pmb pmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOB out pmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The output's wire load is the drawn block's: tv_pfdcp's extraction carries it.
.ends tv_pump_opamp

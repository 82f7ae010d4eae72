* tv_mux: edge-select mux of the ring, its PFD gates and the force flop.
*
* Select (non-inverting): out = fbk when sel = 0, out = ref when sel = 1, sel = win OR frc OR byp
* (byp: bypass, active high, the reference passes to the line continuously; the logic switches it
* between windows).
* Two gate levels: n1 = NOT(ref AND (win OR sel)), n2 = NOT(fbk AND selb), out = NAND(n1, n2);
* win acts on n1 directly so an early reference passes at the window's opening in two gates (see
* the select section). The two input gates are built alike, with ref and fbk on the same (lower)
* stack input; the output NAND's pull-down is split
* into two half stacks with the inputs in both orders, so n1 and n2 see the same gate and the same
* stack position. ref and fbk each load: one select NAND, one PFD NAND, one flop inverter (equal).
* sel/selb make before break when sel falls (selb = NOR first, sel after an inverter): both NANDs
* pass for a moment, out = ref OR fbk, so the release of the force flop (ref high, fbk high)
* leaves no glitch.
*
* PFD gates: ref_pd = ref AND win, fb_pd = fbk AND win, identical NAND + inverter taken at the
* mux's own input pins, each for the PFD's input (about 5 fF).
*
* Force flop (node frc): master-slave, clocked by the falling edge of fbk, D = force, cleared
* asynchronously while ref is high (NOR gates in both latches). It sets on a ring falling edge
* while the reference is low; the reference's next rising edge passes through the select to out
* and clears it. frc is the output of a static latch (NOR with a clocked keeper), so a bench may
* preset it with .ic. frcb = NOT frc drives the divider's active-low reset (about 10 fF).
.subckt tv_mux vdd vss ref fbk win force byp out ref_pd fb_pd frcb
* ---- select: input gates, equal; ref / fbk on the lower (source-grounded) NMOS so that a pin's
* load does not change with sel (in the window both pins feed the PFD gates and must match).
* n1 = NOT(ref AND (win OR sel)): win acts on n1 directly, so a reference already high when the
* window opens reaches out through two gates, as fbk does, not through the NOR, the inverter and
* two gates (about 80 ps later at tt; the ring's own edge then won and the error grew from a 50 ps
* start at ss_hot, loop bench, schematic). sel holds n1 on after win falls, so the break of the
* reference path still follows the make of the fbk path (selb, the NOR, first).
* n2 = NOT(fbk AND (selb OR selb)): the same devices, both parallel NMOS and both series PMOS on
* selb, so n1 and n2 are alike whenever they pass (equal path delays).
XMN1a n1 sel x1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN1w n1 win x1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN1b x1 ref vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP1a n1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* series pair, on only when both win and sel are low: it raises n1 only after the window has
* closed (ref path break after the fbk path's make), not a timed edge, so small (0.84 um): less
* capacitance on n1, which the fbk edge also sees through the output NAND's load
XMP1b n1 sel xp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1w xp1 win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2a n2 selb x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN2s n2 selb x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN2b x2 fbk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP2a n2 fbk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP2b n2 selb xp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2s xp2 selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ---- output NAND into the line's first stage (~20 fF): pull-down split in two half stacks,
* n1 over n2 and n2 over n1, so both inputs are symmetric
XMN3a out n1 x3a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMN3b x3a n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMN3c out n2 x3c vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMN3d x3c n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP3a out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3b out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- PFD gates, identical: ref_pd = ref AND win, fb_pd = fbk AND win. ref / fbk on the lower
* (source-grounded) NMOS, so the pin's load does not change with win (the select path's edge
* passes with win high for ref and low for fbk)
XMN4a rp win x4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN4b x4 ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP4a rp ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP4b rp win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN5 ref_pd rp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP5 ref_pd rp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN6a fp win x6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN6b x6 fbk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP6a fp fbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP6b fp win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN7 fb_pd fp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP7 fb_pd fp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* ---- flop inputs: one minimum inverter on ref and one on fbk (equal loads on the two pins)
XMN8 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP8 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN9 fbkb fbk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP9 fbkb fbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clr = ref (high clears); fbkd = fbk (master open while fbk is high); the first inverters
* (refb, fbkb) each drive one equal inverter only, so the two pins see the same Miller load
XMN10 clr refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP10 clr refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN11 fbkd fbkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP11 fbkd fbkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* fbkn = NOT fbk for the clocked inverters, from fbkd (keeps fbkb lightly and equally loaded)
XMN21 fbkn fbkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP21 fbkn fbkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* master: clocked inverter force -> ma while fbk is high; m = NOR(ma, clr); keeper m -> ma while
* fbk is low
XMN12a ma force xn12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN12b xn12 fbkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP12a ma force xp12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP12b xp12 fbkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN13a m ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN13b m clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP13a m ma x13 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP13b x13 clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN14a ma m xn14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN14b xn14 fbkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP14a ma m xp14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP14b xp14 fbkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slave: clocked inverter m -> sa while fbk is low; frc = NOR(sa, clr); keeper frc -> sa while
* fbk is high
XMN15a sa m xn15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN15b xn15 fbkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP15a sa m xp15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP15b xp15 fbkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN16a frc sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN16b frc clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP16a frc sa x16 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP16b x16 clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN17a sa frc xn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN17b xn17 fbkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP17a sa frc xp17 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP17b xp17 fbkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* frcb for the divider's reset (~10 fF)
XMN18 frcb frc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP18 frcb frc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* ---- select: selb = NOR(win, frc, byp) first, sel = NOT selb after it (make before break on
* release); byp (bypass, static between windows) holds sel on like frc
XMN19a selb win vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN19b selb frc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN19c selb byp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP19c x19c byp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMP19a selb win x19 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMP19b x19 frc x19c vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMN20 sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP20 sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends tv_mux

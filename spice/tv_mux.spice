* tv_mux: edge-select mux of the ring, its PFD gates and the force flop.
*
* Select (inverting, one gate of two tristate inverters): out = NOT fbk when sel = 0, out = NOT
* ref when sel = 1,
* sel = (win AND ok) OR frc (frc: the force flop, which holds the line on the reference for
* align and for bypass; byp acts only through it). ok: the reference was low when the
* window opened (design review R6): a latch on the reference, transparent while win is low and
* held while it is high, so a reference already high at the opening (stuck high, or so early
* that it rose before the window) is not injected: fbk passes through that window and the ring
* runs on, while the PFD (ref_pd) and the lock window (its own sample) still see the reference.
* The line inverts an odd number of times more, so mux and line close into a ring. ref and fbk
* each load one tristate's data pair, one PFD NAND, one flop inverter and one latch inverter
* (rd on ref; an equal inverter with an equal load, fd, on fbk): equal, about 22 um of gate
* each. sel/selb make before break when sel falls (selb first, sel after an inverter): at the
* force flop's release and at the window's close ref and fbk are both high, so out stays low
* throughout.
*
* The latch's keeper turns on through its NMOS enable as win rises through the NMOS threshold,
* when the select's win NMOS does, so ok is settled before the select moves: near the boundary
* sel rose late but whole, or not at all (at most 0.11 V), with no runt (scratch deck of single
* muxes, the reference stepped against win in 5-10 ps steps, each corner). A reference that rose
* more than about 0.21 ns (tt), 0.26 ns (ss_hot), 0.17 ns (ff_cold) before win's 50 % crossing
* reads high and is not injected (same deck, win from an inverter, about 150 ps edges); one
* that rises inside that setup is injected as the select opens, as every early reference was
* before. The select's timing is that of the NOR3 it replaces (window bench deck, ss_hot, 800
* MHz: sel at 98 % 247 ps after win against 255 ps).
*
* PFD gates: ref_pd = ref AND win, fb_pd = fbk AND win, identical NAND + inverter taken at the
* mux's own input pins, each for the PFD's input (about 5 fF).
*
* Force flop (node frc): master-slave, clocked by the falling edge of fbk, D = force OR byp,
* cleared asynchronously while clr = ref AND NOT (byp AND frc) is high (NOR gates in both
* latches). Align (force): it sets on a ring falling edge while the reference is low (out is then
* held high, the line static with fbk high); the reference's next rising edge passes through the
* select to out (out falls) and clears it: ring and divider restart in phase.
* Bypass (byp, active high: the output is the reference through line and buffer) acts through
* the same flop, so the line turns to the reference on the ring's own falling edge, at whatever
* phase the ring is in: byp high sets the flop on the ring's first falling edge while the
* reference is low (out rises there as fbk's fall makes it, then holds NOT ref), and with byp and
* frc high the clear is held off, so frc stays set through the reference's high halves (out = NOT
* ref; the flop takes D = 1 again at each fbk fall). byp low: the clear acts at the reference's
* next rise, with fbk high, the same release as align's (ring and divider restart in phase). byp
* must change while the reference is low (the logic changes it on the reference's fall): a byp
* that rises with the reference high sets the flop only after the reference falls, but one that
* falls with the reference high releases at once, with fbk low from half a period after the
* rise: a short half-period. The divider is held in reset through bypass (frcb low).
* frc is the output of a static latch (NOR with a clocked keeper), so a bench may preset it with
* .ic. frcb = NOT frc drives the divider's active-low reset (about 10 fF).
.subckt tv_mux vdd vss ref fbk win force byp out ref_pd fb_pd frcb
* ---- select: two tristate inverters onto out, out = NOT ref while sel, NOT fbk while selb
* (sel, selb complementary: the function of an AOI22). Each path is its own stack, the data
* device at the rail and the select device at out: ref: PMOS ref - PMOS selb - out - NMOS sel -
* NMOS ref; fbk: PMOS fbk - PMOS sel - out - NMOS selb - NMOS fbk. The stack that is off is cut
* from out by its select devices, so one path's delay does not depend on the other input's level
* (an AOI22 with a series-parallel pull-up made the ref path 10 ps faster than fbk's while fbk
* was high and ref low: window bench, tt, schematic). sel and selb are static while an edge
* passes (the window opens 0.25-0.45 T before it). NMOS 7.5 um, PMOS 13 um (two in series each;
* the NMOS at 7.5 um, not 5, for the injected edge, a rising input: its delay then grows less
* with the input's edge)
* into the line's first stage (16 um of gate, about 25 fF with the wire): the mux is one gate of
* the ring's half-period.
XMNr1 out sel xr vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNr0 xr ref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMPr1 out selb yr vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMPr0 yr ref vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMNf1 out selb xf vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNf0 xf fbk vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMPf1 out sel yf vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMPf0 yf fbk vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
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
* clr = NOR(refb, bh) = ref AND NOT bh (high clears; bh = byp AND frc holds the flop set through
* bypass's reference-high halves); fbkd = fbk (master open while fbk is high). The first
* inverters (refb, fbkb) each drive one gate only, so the two pins see the same Miller load:
* refb the NOR's refb pair (0.42 / 2.1 um), fbkb the inverter XMN11/XMP11 (0.42 / 0.84 um) and
* a 1.26 um PMOS gate (XMP11d) for the rest of the NOR's wider PMOS. The NOR's PMOS in series:
* bh's at the rail, 3.36 um (static through a release, so x10 sits at vdd and feeds the edge),
* refb's at clr, 2.1 um: clr rises after ref as fast as from one 0.84 um PMOS alone, the release's
* timing (the ring's first period after it) unmoved (scratch release deck, the modes bench's ring
* restarted from the preset flop: clr 98.3 / 133.2 / 74.4 ps after ref at tt / ss_hot / ff_cold
* against 100.9 / 134.1 / 78.8, frc falls 236.6 / 346.6 / 172.5 against 243.9 / 353.1 / 181.4
* ps, the 8th edge within 0.4 ps; 1.68 um each in series: 112.5 and 264.1 ps at tt); NMOS 0.42
* um each
XMN10 clr refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN10b clr bh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP10 clr refb x10 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMP10b x10 bh vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMP11d vdd fbkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN11 fbkd fbkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP11 fbkd fbkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* fbkn = NOT fbk for the clocked inverters, from fbkd (keeps fbkb lightly and equally loaded)
XMN21 fbkn fbkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP21 fbkn fbkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* the flop's D: dfo = force OR byp (NOR2 and inverter, minimum: D settles over most of a
* reference period before the ring's fall that samples it)
XMN27a nfo force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN27b nfo byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP27a x27 byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP27b nfo force x27 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN28 dfo nfo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP28 dfo nfo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* bh = byp AND frc = NOR(bypb, frcb): an inverter on byp and a NOR2 on frcb (frcb, not frc:
* frc's fall at a release sets the select's make-before-break and keeps its load; a NAND2 on frc
* made it fall 5 ps later, tt), minimum: bh rises after the flop sets and falls after byp, both
* while the reference is low, at least 4 ns before the next rise
XMN25 bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP25 bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN26a bh bypb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN26b bh frcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP26a x26 frcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP26b bh bypb x26 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* master: clocked inverter dfo -> ma while fbk is high; m = NOR(ma, clr); keeper m -> ma while
* fbk is low
XMN12a ma dfo xn12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN12b xn12 fbkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP12a ma dfo xp12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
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
* ---- the reference-low latch (design review R6). rd = NOT ref from its own minimum inverter on
* the pin (not from refb or clr: loading the flop's chain made frc clear later and stretched the
* ring's first half-period after a release by 35 ps, window-bench deck, ss_hot), with an equal
* inverter and load on the fbk pin (fd), so the pins stay matched
XMN22 rd ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP22 rd ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN23 fd fbk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP23 fd fbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* fd's load: the gate area of the latch's data pair on rd (NMOS 0.42, PMOS 0.84), as MOS capacitors
XMN24 vss fd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP24 vdd fd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wb = NOT win, the latch's other clock phase (minimum: two gates of 0.42 um)
XMNw1 wb win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPw1 wb win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* input clocked inverter rd -> la (la = ref while win is low; la high: the reference was high),
* PMOS enable on win itself (shuts as win rises: a rising reference pulls la up through it),
* NMOS enable on wb
XMPl1 yl rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPl2 la win yl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNl2 la wb xl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNl1 xl rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ok = NOT la, into the select's AND (6.3 um NMOS, 2.1 um PMOS); keeper ok -> la while win is
* high (clocked inverter, minimum: the input gate is off then)
XMNok ok la vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPok ok la vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPk1 yk ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPk2 la wb yk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNk2 la win xk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNk1 xk ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- select: selb = NOT((win AND ok) OR frc) first, sel = NOT selb after it, so on release
* (frc falls) and at the window's close the fbk path makes before the ref path breaks; at the
* opening both inputs are low and out is high whatever sel is. Each of sel, selb drives 18 um of
* the tristates. Pull-down: win 3.15 um over ok 6.3 um (together the NOR3's 2.1 um: the select
* opens as fast as before; win 2.1 over ok 8.4 um put sel's 98 % point 27 ps later and the path
* 0.3 ps nearer its limit for 5 ps at the close: window bench deck, ss_hot, 800 MHz), frc 2.1 um;
* pull-up XMP19c - frc - (win | ok), 8.4 um each in series as the NOR3's, ok's 2.1 um (it only
* holds selb high through a window whose reference was already high); inverter 2.1 / 4.2 um (not
* in any edge's path: the select settles 0.25 T before the edges). XMN19c and XMP19c, the
* NOR3's third input (bypass acts through the force flop), stay with their gates tied so that
* selb's load and pull-up are those the window's timing was set with: XMN19c's gate to vss (off:
* its junction and overlap on selb), XMP19c's to vss (on: the pull-up's series device at the
* rail).
XMN19a selb win n19a vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.913 as=0.913 pd=6.88 ps=6.88
XMN19e n19a ok vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XMN19b selb frc vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN19c selb vss vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMP19c x19c vss vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMP19b x19 frc x19c vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMP19a selb win x19 vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMP19e selb ok x19 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN20 sel selb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMP20 sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* ---- wire estimates (removed once drawn): metal 1 / 2 at 0.16 fF/um (the line's header gives
* the basis). out: 15 um to the line's first stage; ref and fbk: 10 um each inside the cell to
* their gates (equal); the AOI's inner nodes 2-3 um; sel, selb: 10 um to the tristates; win: 10 um to the select and PFD gates; ref_pd, fb_pd: 20 um each to the PFD
* (equal); frcb: 30 um to the divider's reset; the flop's inner nodes 3 um each; the latch
* beside the select gate: rd and fd 5 um each (equal), wb 5 um, la 4 um, ok 10 um to the select
* gate, the latch's and the select gate's stack nodes 2 um; the flop's D gate (nfo, dfo) and
* the clear's hold (bypb, bh) 3 um each, their stack nodes (x10, x26, x27) 2 um
Cwout out vss 2.4f
Cwref ref vss 1.6f
Cwfbk fbk vss 1.6f
Cwyr yr vss 0.5f
Cwyf yf vss 0.5f
Cwxr xr vss 0.3f
Cwxf xf vss 0.3f
Cwsel sel vss 1.6f
Cwselb selb vss 1.6f
Cwwin win vss 1.6f
Cwrpd ref_pd vss 3.2f
Cwfpd fb_pd vss 3.2f
Cwrp rp vss 0.5f
Cwfp fp vss 0.5f
Cwfrcb frcb vss 4.8f
Cwfrc frc vss 1f
Cwclr clr vss 1f
Cwfbkd fbkd vss 1f
Cwfbkn fbkn vss 1f
Cwrefb refb vss 0.5f
Cwfbkb fbkb vss 0.5f
Cwma ma vss 0.5f
Cwm m vss 0.5f
Cwsa sa vss 0.5f
Cwbyp byp vss 1.6f
Cwforce force vss 1.6f
Cwrd rd vss 0.8f
Cwfd fd vss 0.8f
Cwwb wb vss 0.8f
Cwla la vss 0.6f
Cwok ok vss 1.6f
Cwxl xl vss 0.3f
Cwyl yl vss 0.3f
Cwxk xk vss 0.3f
Cwyk yk vss 0.3f
Cwn19a n19a vss 0.3f
Cwbh bh vss 0.5f
Cwbypb bypb vss 0.5f
Cwnfo nfo vss 0.5f
Cwdfo dfo vss 0.5f
Cwx10 x10 vss 0.3f
Cwx26 x26 vss 0.3f
Cwx27 x27 vss 0.3f
.ends tv_mux

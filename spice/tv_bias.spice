* tv_bias: supply-independent current reference of the pump and its op-amp.
* The paper's M1-M4 with R1 ("A Charge Pump Design for Low-Spur PLL", section 3.2, eq. 4):
* MN1's gate-source voltage sits across R1, so I*R1 = Vgs1(I) and
*   Iref = Vth/R1 + 1/(R1^2 K) + sqrt(2 R1 K Vth + 1)/(R1^2 K),  K = mu_n Cox W/L of MN1,
* independent of the supply to first order (the digest calls the circuit a beta multiplier).
* Start-up is the paper's M19, M20, R3. en high = on; en low = off: R3 opened, every gate
* held off, no current drawn (0.4 nA at tt), outputs released.
*
* Outputs, NMOS mirror outputs that SINK current from the pin (a copy branch MP5/MN5):
*   ib_cp  9.6 uA at tt (7.5 ss_hot, 12.0 ff_cold): the pump's input, a PMOS diode there;
*          the pump mirrors it up to Icp = 98 uA
*   ib_op  9.5 uA at tt: the pump op-amp's bias
* Iref spread over 1.71-1.89 V: 1.5-2.0 % (row: 3 %). Start-up after a 1 us supply ramp:
* 0.81-0.84 us at the three corners. Own supply current 31 uA at tt (51 uA with the two
* output currents), 0.057 mW; budget 0.3 mW.
.subckt tv_bias vdd vss en ib_cp ib_op
* en inverter (static, no current when settled)
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- core (M1-M4, R1) ----
* MN1: Vgs1 = I*R1 = X, 0.54 V at tt (lvt, 0.5 uA/um): a low X leaves headroom for Y =
* X + Vgs2 at low supply during start-up. L=4 for low channel-length modulation: its drain Y
* moves with vdd.
XMN1 y x vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MN2: source follower that puts Vgs1 across R1.
XMN2 p y x vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* R1 on res_high_po, about 56 kohm: Vgs1/9.6 uA.
XR1 x vss vss sky130_fd_pr__res_high_po w=0.69 l=120
* MP3 (diode) and MP4 (mirror): 1:1, low-threshold PMOS so that P = vdd - Vsg3 stays above
* X + Vds(MN2) at low supply (the plain pfet_01v8 needs 1.1-1.4 V of Vsg here). L=3: long
* enough that the supply's change on MP4's drain moves the current little, short enough
* that their gate capacitance does not slow the start-up (at L=6 the current overshot the
* ramp's end by 20 %).
XMP3 p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 y p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- start-up (M19, M20, R3) ----
* Off state: no current, so M19 is off, R3 pulls S high, and M20 (weak, to vss) pulls the
* PMOS gate P down: MP4 lifts Y, MN2 lifts X, and the core runs. Running: M19, a 2x copy of
* MN5 (19 uA), holds S near vss (9 mV) against R3's 3 uA, so M20 is off. MSEN opens R3 when
* en is low (no current).
XMSEN s3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 s3 s vss sky130_fd_pr__res_high_po w=0.35 l=600
XM19 s nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM20 p s vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- enable: hold everything off when en is low ----
XMOFP p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFX x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFS s enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Y low too, or MN2 would conduct from P (held at vdd) into X (held at vss)
XMOFY y enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- outputs: a third branch, MP5 (copy of MP3) into the NMOS diode MN5; the outputs mirror
* MN5 (same size; Vds 0.61 V against 0.68 V at ib_cp), so X carries only MN1's gate ----
XMP5 nb p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN5 nb nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMOFN nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1 ib_cp nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO2 ib_op nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* compensation of the core's X-Y loop (MN1 inverts X into Y, MN2 follows Y back to X): Y is
* the dominant pole (MIM 20x20, about 0.8 pF); without it the core oscillated and collapsed
* every 0.3 us
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwx x vss 2f
Cwp p vss 2f
.ends tv_bias

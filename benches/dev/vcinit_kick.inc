* The circuit of the ladder's kick decks (vcinit_kick.sp, vcinit_kick_fine.sp), included by
* both after header.inc and netlist.inc; each deck's header says what it runs and reads.
.options method=trap
.csparam vs={vsup}
Vdd vdd 0 {vsup}
Ven sen 0 pulse(0 {vsup} 2n 100p 100p 100n 1u)
Ren sen en 300
* the selects: each instance's on its own pair, h<case> (from shi through 300 ohm) and l<case>
* (300 ohm to ground)
Vhi shi 0 {vsup}
* preset release: the ideal switches open at 1 ns (an ideal switch holds no charge)
Vpre spre 0 pulse({vsup} 0 1n 10p 10p 1u 2u)
.model swpre sw vt={vsup/2} vh=0 ron=1 roff=1e15
* static references: en high, the tap onto an unloaded pin; codes 0 (tsel0, gsel0), 32 (tsel0,
* gsel4) and 63 (tsel7, gsel7)
VddR vddR 0 {vsup}
XR0 vddR 0 vddR hr0 lr0 lr0 lr0 lr0 lr0 lr0 lr0
+ hr0 lr0 lr0 lr0 lr0 lr0 lr0 lr0 vr0 tv_vcinit
Rhr0 shi hr0 300
Rlr0 0 lr0 300
XR32 vddR 0 vddR hr32 lr32 lr32 lr32 lr32 lr32 lr32 lr32
+ lr32 lr32 lr32 lr32 hr32 lr32 lr32 lr32 vr32 tv_vcinit
Rhr32 shi hr32 300
Rlr32 0 lr32 300
XR63 vddR 0 vddR lr63 lr63 lr63 lr63 lr63 lr63 lr63 hr63
+ lr63 lr63 lr63 lr63 lr63 lr63 lr63 hr63 vr63 tv_vcinit
Rhr63 shi hr63 300
Rlr63 0 lr63 300
* code 15 = 8*1 + 7 (tsel7, gsel1)
XR15 vddR 0 vddR lr15 lr15 lr15 lr15 lr15 lr15 lr15 hr15
+ lr15 hr15 lr15 lr15 lr15 lr15 lr15 lr15 vr15 tv_vcinit
Rhr15 shi hr15 300
Rlr15 0 lr15 300
* code 16 = 8*2 + 0 (tsel0, gsel2)
XR16 vddR 0 vddR hr16 lr16 lr16 lr16 lr16 lr16 lr16 lr16
+ lr16 lr16 hr16 lr16 lr16 lr16 lr16 lr16 vr16 tv_vcinit
Rhr16 shi hr16 300
Rlr16 0 lr16 300
* code 47 = 8*5 + 7 (tsel7, gsel5)
XR47 vddR 0 vddR lr47 lr47 lr47 lr47 lr47 lr47 lr47 hr47
+ lr47 lr47 lr47 lr47 lr47 hr47 lr47 lr47 vr47 tv_vcinit
Rhr47 shi hr47 300
Rlr47 0 lr47 300
* code 48 = 8*6 + 0 (tsel0, gsel6)
XR48 vddR 0 vddR hr48 lr48 lr48 lr48 lr48 lr48 lr48 lr48
+ lr48 lr48 lr48 lr48 lr48 lr48 hr48 lr48 vr48 tv_vcinit
Rhr48 shi hr48 300
Rlr48 0 lr48 300
* one step: (code 63 - code 0) / 63
Elsb lsb 0 vol='(v(vr63)-v(vr0))/63'
* K0: code 0 (tsel0, gsel0)
XK0 vdd 0 en hk0 lk0 lk0 lk0 lk0 lk0 lk0 lk0
+ hk0 lk0 lk0 lk0 lk0 lk0 lk0 lk0 vk0 tv_vcinit
Rhk0 shi hk0 300
Rlk0 0 lk0 300
XCK0 vk0 0 tv_loopcap
SK0 vk0 vr0 spre 0 swpre
* K32: code 32 = 8*4 + 0 (tsel0, gsel4)
XK32 vdd 0 en hk32 lk32 lk32 lk32 lk32 lk32 lk32 lk32
+ lk32 lk32 lk32 lk32 hk32 lk32 lk32 lk32 vk32 tv_vcinit
Rhk32 shi hk32 300
Rlk32 0 lk32 300
XCK32 vk32 0 tv_loopcap
SK32 vk32 vr32 spre 0 swpre
* K63: code 63 = 8*7 + 7 (tsel7, gsel7)
XK63 vdd 0 en lk63 lk63 lk63 lk63 lk63 lk63 lk63 hk63
+ lk63 lk63 lk63 lk63 lk63 lk63 lk63 hk63 vk63 tv_vcinit
Rhk63 shi hk63 300
Rlk63 0 lk63 300
XCK63 vk63 0 tv_loopcap
SK63 vk63 vr63 spre 0 swpre
* K15: code 15 = 8*1 + 7 (tsel7, gsel1)
XK15 vdd 0 en lk15 lk15 lk15 lk15 lk15 lk15 lk15 hk15
+ lk15 hk15 lk15 lk15 lk15 lk15 lk15 lk15 vk15 tv_vcinit
Rhk15 shi hk15 300
Rlk15 0 lk15 300
XCK15 vk15 0 tv_loopcap
SK15 vk15 vr15 spre 0 swpre
* K16: code 16 = 8*2 + 0 (tsel0, gsel2)
XK16 vdd 0 en hk16 lk16 lk16 lk16 lk16 lk16 lk16 lk16
+ lk16 lk16 hk16 lk16 lk16 lk16 lk16 lk16 vk16 tv_vcinit
Rhk16 shi hk16 300
Rlk16 0 lk16 300
XCK16 vk16 0 tv_loopcap
SK16 vk16 vr16 spre 0 swpre
* K47: code 47 = 8*5 + 7 (tsel7, gsel5)
XK47 vdd 0 en lk47 lk47 lk47 lk47 lk47 lk47 lk47 hk47
+ lk47 lk47 lk47 lk47 lk47 hk47 lk47 lk47 vk47 tv_vcinit
Rhk47 shi hk47 300
Rlk47 0 lk47 300
XCK47 vk47 0 tv_loopcap
SK47 vk47 vr47 spre 0 swpre
* K48: code 48 = 8*6 + 0 (tsel0, gsel6)
XK48 vdd 0 en hk48 lk48 lk48 lk48 lk48 lk48 lk48 lk48
+ lk48 lk48 lk48 lk48 lk48 lk48 hk48 lk48 vk48 tv_vcinit
Rhk48 shi hk48 300
Rlk48 0 lk48 300
XCK48 vk48 0 tv_loopcap
SK48 vk48 vr48 spre 0 swpre
* H32: code 32 (tsel0, gsel4), half a step above
XH32 vdd 0 en hh32 lh32 lh32 lh32 lh32 lh32 lh32 lh32
+ lh32 lh32 lh32 lh32 hh32 lh32 lh32 lh32 vh32 tv_vcinit
Rhh32 shi hh32 300
Rlh32 0 lh32 300
XCH32 vh32 0 tv_loopcap
Eh32 ph32 0 vol='v(vr32)+0.5*v(lsb)'
SH32 vh32 ph32 spre 0 swpre
* S32: code 32 (tsel0, gsel4), one step above
XS32 vdd 0 en hs32 ls32 ls32 ls32 ls32 ls32 ls32 ls32
+ ls32 ls32 ls32 ls32 hs32 ls32 ls32 ls32 vs32 tv_vcinit
Rhs32 shi hs32 300
Rls32 0 ls32 300
XCS32 vs32 0 tv_loopcap
Es32 ps32 0 vol='v(vr32)+v(lsb)'
SS32 vs32 ps32 spre 0 swpre

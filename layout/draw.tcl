# draw.tcl: the small drawing helpers of layout/tv_pfdcp.tcl (Magic, sky130A). Nothing here
# decides a connection or a position: the block's script names every device's row and every
# wire's net, ends and track.
#   mos/res/mim  a device from the kit's generator, with its own straps: a transistor's gate pads
#                joined by metal 1 on its gate side; its source columns by local interconnect
#                and its drain columns by metal 1 on the other side; a pad (via1) for each
#                terminal: NAME.g, NAME.s, NAME.d (res: NAME.a on top, NAME.b below; mim:
#                NAME.t, NAME.b below the plate)
#   row          devices left to right from x0 at height y, gates up (or down: flip), with a tap
#                strip on the gate side of each run of one kind (n-well round P runs); "|NET" is a
#                feedthrough (a via stack at mid-row), a number extra space in um
#   track        a metal-3 wire at height y through the x of its ends; from each end a metal-2
#                stub if the end lies below the track, a metal-4 stub if above
#   spine        a vertical metal-2 wire at x, via2 at each listed height
#   strap        a metal-2 wire between two terminals at one height
# Units: Magic's internal unit (5 nm) inside, um in the block's script.

namespace eval lay {
    variable dev; array set dev {}     ;# name -> geometry dict
    variable pin; array set pin {}     ;# terminal name -> {x y net}
    variable len; array set len {}     ;# net -> drawn wire length (internal units)
    variable GAP 140                   ;# 0.7 um between device boxes
}

proc lay::um {v} { return [expr {int(round($v / 0.005))}] }
proc lay::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# a via centred at (x, y), from the kit's procedure
proc lay::via {kind x y} {
    set h [dict get {mcon 17 via1 26 via2 28 via3 32} $kind]
    box values [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    sky130::${kind}_draw
}
proc lay::addlen {net v} {
    variable len
    if {![info exists len($net)]} { set len($net) 0 }
    set len($net) [expr {$len($net) + abs($v)}]
}

# the rectangles of a generated cell, from the .mag file Magic writes for it
proc lay::cellrects {cell} {
    writeall force $cell
    set f [open "$cell.mag"]
    set layer ""; set out {}
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $layer ne "checkpaint"} {
            lappend out [list $layer $a $b $c $d]
        }
    }
    close $f
    return $out
}
proc lay::bbox {rects {layers {}}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r l a b c d
        if {[llength $layers] && [lsearch $layers $l] < 0} continue
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# mos NAME MODEL W L NF G D S: W (um) in NF fingers of W/NF; body vss (N) or the run's n-well (P)
proc lay::mos {name model w l nf g d s} {
    variable dev
    set cell [magic::gencell_makecell sky130::$model w [expr {double($w)/$nf}] l $l nf $nf m 1 \
                  guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
    set r [cellrects $cell]
    set cols {}; set pads {}
    foreach q $r {
        lassign $q ly a b c e
        if {$ly in {ndiffc pdiffc}} { lappend cols [list $a $b $c $e] }
        if {$ly eq "polycont"} { lappend pads [list $a $b $c $e] }
    }
    if {[llength $cols] != $nf + 1 || [llength $pads] != $nf} { error "mos $name: generator gave [llength $cols] columns" }
    set cols [lsort -integer -index 0 $cols]; set pads [lsort -integer -index 0 $pads]
    # source strap (li) 40 under the columns' ends, its pad 130 left of column 0; drain strap (m1)
    # 30 under the source pad; gate strap over the pads
    set licbot [expr {[lindex $cols 0 1] - 16}]
    set sy2 [expr {$licbot - 40}]; set sy1 [expr {$sy2 - 34}]; set sc [expr {($sy1+$sy2)/2}]
    set sx [expr {[lindex $cols 0 0] - 130}]
    set dy2 [expr {$sc - 59}]; set dy1 [expr {$dy2 - 46}]
    set gy1 [expr {[lindex $pads 0 1] - 6}]; set gy2 [expr {[lindex $pads 0 3] + 6}]
    set gp [lindex $pads [expr {$nf/2}]]
    set gx [expr {([lindex $gp 0] + [lindex $gp 2]) / 2}]
    set cl [lindex $cols [expr {$nf % 2 ? $nf : $nf - 1}]]
    set dx [expr {([lindex $cl 0] + [lindex $cl 2]) / 2}]
    lassign [bbox $r] bx1 by1 bx2 by2
    set dev($name) [dict create type mos cell $cell kind [expr {[string match *pfet* $model] ? "P" : "N"}] \
        cols $cols pads $pads licbot $licbot sy1 $sy1 sy2 $sy2 sx $sx sc $sc dy1 $dy1 dy2 $dy2 \
        gy1 $gy1 gy2 $gy2 gx $gx dx $dx rects $r \
        box [list [expr {min($bx1, $sx-60)}] [expr {$dy1-80}] [expr {max($bx2, $dx+40)}] [expr {$gy1+72}]] \
        pins [list g [list $gx [expr {$gy1+26}] $g] s [list $sx $sc $s] d [list $dx [expr {$dy2-26}] $d]]]
}

# res NAME L A B: high-resistance poly, 0.69 um wide and L long, A on top
proc lay::res {name l na nb} {
    variable dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $l m 1 guard 0]
    set r [cellrects $cell]
    set v {}
    foreach q $r { if {[lindex $q 0] eq "viali"} { lappend v [lrange $q 1 4] } }
    set v [lsort -integer -index 1 $v]
    lassign [lindex $v end] a b c e; set top [list [expr {($a+$c)/2}] [expr {$e-26}] $a]
    lassign [lindex $v 0] a b c e; set bot [list [expr {($a+$c)/2}] [expr {$b+26}] $b]
    lassign [bbox $r] bx1 by1 bx2 by2
    set dev($name) [dict create type res cell $cell kind N rects $r \
        box [list [expr {$bx1-100}] [expr {$by1-80}] [expr {$bx2+100}] [expr {$by2+80}]] \
        pins [list a [list [lindex $top 0] [lindex $top 1] $na] b [list [lindex $bot 0] [lindex $bot 1] $nb]]]
}

# mim NAME W L TOP BOT: MIM capacitor (metal-3 bottom plate); both terminals below the plate: the
# bottom plate through a metal-3 tab (capm.8), the top plate through a metal-4 tab to a landing
# 1.65 um below the plate (capm.11)
proc lay::mim {name w l top bot} {
    variable dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l m 1]
    set r [cellrects $cell]
    lassign [bbox $r {metal3}] mx1 my1 mx2 my2
    lassign [bbox $r {mimcapcontact}] cx1 cy1 cx2 cy2
    set xt [expr {($cx1+$cx2)/2}]
    set dev($name) [dict create type mim cell $cell kind C rects $r m3 [list $mx1 $my1 $mx2 $my2] cy1 $cy1 \
        box [list [expr {$mx1-100}] [expr {$my1-560}] [expr {$mx2+100}] [expr {$my2+100}]] \
        pins [list b [list [expr {$mx1+100}] [expr {$my1-100}] $bot] t [list $xt [expr {$my1-440}] $top]]]
}

# one placed device at (ox, oy); f = -1 draws it upside down (gate side down)
proc lay::drawdev {n ox oy f} {
    variable dev; variable pin
    set d $dev($n)
    box values $ox $oy $ox $oy
    if {$f < 0} { getcell [dict get $d cell] v child 0 0 parent $ox $oy } else { getcell [dict get $d cell] child 0 0 parent $ox $oy }
    foreach {t p} [dict get $d pins] {
        lassign $p x y net
        set pin($n.$t) [list [expr {$ox+$x}] [expr {$oy+$f*$y}] $net]
    }
    set Y [list apply {{oy f y} { expr {$oy + $f*$y} }} $oy $f]
    switch [dict get $d type] {
        mos {
            set k 0; set sxs {}; set dxs {}
            foreach c [dict get $d cols] {
                lassign $c a b cc e
                if {$k % 2 == 0} {
                    rect li [expr {$ox+$a}] [{*}$Y [dict get $d sy1]] [expr {$ox+$cc}] [{*}$Y [dict get $d licbot]]
                    lappend sxs [expr {$ox+$a}] [expr {$ox+$cc}]
                } else {
                    rect m1 [expr {$ox+$a-6}] [{*}$Y [dict get $d dy1]] [expr {$ox+$cc+6}] [{*}$Y [expr {$b-12}]]
                    lappend dxs [expr {$ox+$a-6}] [expr {$ox+$cc+6}]
                }
                incr k
            }
            set sx [expr {$ox + [dict get $d sx]}]
            lappend sxs [expr {$sx-17}] [expr {$sx+17}]
            rect li [tcl::mathfunc::min {*}$sxs] [{*}$Y [dict get $d sy1]] [tcl::mathfunc::max {*}$sxs] [{*}$Y [dict get $d sy2]]
            lay::via mcon $sx [{*}$Y [dict get $d sc]]
            rect m1 [tcl::mathfunc::min {*}$dxs] [{*}$Y [dict get $d dy1]] [tcl::mathfunc::max {*}$dxs] [{*}$Y [dict get $d dy2]]
            set p0 [lindex [dict get $d pads] 0]; set pn [lindex [dict get $d pads] end]
            rect m1 [expr {$ox+[lindex $p0 0]-12}] [{*}$Y [dict get $d gy1]] [expr {$ox+[lindex $pn 2]+12}] [{*}$Y [dict get $d gy2]]
            foreach t {g s d} { lay::via via1 {*}[lrange $pin($n.$t) 0 1] }
        }
        res { foreach t {a b} { lay::via via1 {*}[lrange $pin($n.$t) 0 1] } }
        mim {
            lassign [dict get $d m3] mx1 my1 mx2 my2
            lassign $pin($n.b) xb yb
            rect m3 [expr {$xb-50}] [expr {$oy+$my1+10}] [expr {$xb+50}] [expr {$yb-50}]
            lassign $pin($n.t) xt yt
            rect m4 [expr {$xt-60}] [expr {$oy+[dict get $d cy1]+40}] [expr {$xt+60}] $yt
        }
    }
}

# row NAME Y X0 ITEMS ?flip?: ITEMS left to right from X0 (um), the row's gate-side edge at Y (um);
# a run of one kind gets a tap strip on the gate side (N: substrate tap, P: n-tap and one
# n-well); its tap is the terminal NAME:tapK (K from 0 at the left); "|NET" a feedthrough, its
# terminal NAME|NET; a number extra space (um). Returns the row's box (um).
proc lay::row {name y x0 items {flip 0}} {
    variable dev; variable pin; variable GAP
    set f [expr {$flip ? -1 : 1}]
    # pass 1: x of each item and the row's height on each side of its gate line
    set x [um $x0]; set hi -1e9; set lo 1e9; set pl {}
    foreach it $items {
        if {[string is double -strict $it]} { set x [expr {$x + [um $it]}]; lappend pl - 0 GAP; continue }
        if {[string index $it 0] eq "|"} { lappend pl $it [expr {$x + 100}] FT; set x [expr {$x + 200 + $GAP}]; continue }
        lassign [dict get $dev($it) box] bx1 by1 bx2 by2
        lappend pl $it [expr {$x - $bx1}] [dict get $dev($it) kind]
        set x [expr {$x - $bx1 + $bx2 + $GAP}]
        set hi [expr {max($hi, $by2)}]; set lo [expr {min($lo, $by1)}]
    }
    # device origins: gate-side edges of the boxes on one line, the tap strip beyond it
    set oy [expr {[um $y] - $f * $hi}]
    set mid [expr {$oy + $f * ($hi + $lo) / 2}]
    set runs {}; set cur ""
    foreach {it ox k} $pl {
        if {$k eq "FT"} { set pin($name$it) [list $ox $mid [string range $it 1 end]]; continue }
        if {$k eq "GAP"} { set cur ""; continue }
        lay::drawdev $it $ox $oy $f
        lassign [dict get $dev($it) box] bx1 by1 bx2 by2
        if {$k ne $cur} { lappend runs [list $k [expr {$ox+$bx1}] [expr {$ox+$bx2}] [list $it]]; set cur $k } else {
            set r [lindex $runs end]
            lset runs end [list $k [lindex $r 1] [expr {$ox+$bx2}] [concat [lindex $r 3] $it]]
        }
    }
    # tap strips: 0.41 um of tap 0.3 um beyond the gate side
    set t1 [expr {[um $y] + $f*60}]; set t2 [expr {$t1 + $f*82}]
    set K 0
    foreach r $runs {
        lassign $r k a b devs
        if {$k eq "C"} continue
        if {$k eq "P"} { set dif nsubdiff; set con nsubdiffcont; set net vdd } else { set dif psubdiff; set con psubdiffcont; set net vss }
        rect $dif $a $t1 $b $t2
        rect $con [expr {$a+24}] [expr {$t1+$f*24}] [expr {$b-24}] [expr {$t2-$f*24}]
        rect li [expr {$a+8}] [expr {$t1+$f*24}] [expr {$b-8}] [expr {$t2-$f*24}]
        set vx [expr {$a + 60}]; set vy [expr {$t1 + $f*41}]
        lay::via mcon $vx $vy; lay::via via1 $vx $vy
        set pin($name:tap$K) [list $vx $vy $net]
        if {$k eq "P"} {
            set wy 1e9
            foreach n $devs {
                lassign [bbox [dict get $dev($n) rects] nwell] w1 w2 w3 w4
                set wy [expr {min($wy, $f > 0 ? $oy + $w2 : $oy - $w4)}]
            }
            if {$f > 0} { rect nwell [expr {$a-36}] $wy [expr {$b+36}] [expr {$t2+36}] } else {
                set wy2 -1e9
                foreach n $devs { lassign [bbox [dict get $dev($n) rects] nwell] w1 w2 w3 w4; set wy2 [expr {max($wy2, $oy - $w2)}] }
                rect nwell [expr {$a-36}] [expr {$t2-36}] [expr {$b+36}] $wy2
            }
        }
        incr K
    }
    set ylo [expr {$oy + $f*$lo}]
    return [list [expr {[um $x0]*0.005}] [expr {min($ylo,$t2)*0.005}] [expr {$x*0.005}] [expr {max($ylo,$t2)*0.005}]]
}

# place NAME X Y: one device with its origin at (X, Y) um (the capacitors)
proc lay::place {name x y} { lay::drawdev $name [um $x] [um $y] 1 }

# the (x, y) of an end: a terminal name, or a number (x um, no stub)
proc lay::endx {e} {
    variable pin
    if {[string is double -strict $e]} { return [um $e] }
    if {![info exists pin($e)]} { error "no terminal $e" }
    return [lindex $pin($e) 0]
}

# track NET Y ENDS: a metal-3 wire at Y (um) over the ends' x, and a stub from each terminal
proc lay::track {net y ends} {
    variable pin
    set ty [um $y]; set xs {}
    foreach e $ends {
        set x [endx $e]; lappend xs $x
        if {[string is double -strict $e]} continue
        lassign $pin($e) px py pnet
        if {$pnet ne $net} { error "track $net: $e is on $pnet" }
        if {$py < $ty} {
            rect m2 [expr {$x-28}] $py [expr {$x+28}] $ty
            lay::via via2 $x $ty
        } else {
            lay::via via2 $x $py; lay::via via3 $x $py
            rect m3 [expr {$x-34}] [expr {$py-74}] [expr {$x+34}] [expr {$py+74}]
            rect m4 [expr {$x-33}] $ty [expr {$x+33}] $py
            lay::via via3 $x $ty
        }
        lay::addlen $net [expr {$ty - $py}]
    }
    set a [expr {[tcl::mathfunc::min {*}$xs] - 40}]; set b [expr {[tcl::mathfunc::max {*}$xs] + 40}]
    if {$b - $a < 152} { set a [expr {($a+$b)/2 - 76}]; set b [expr {$a + 152}] }
    rect m3 $a [expr {$ty-34}] $b [expr {$ty+34}]
    lay::addlen $net [expr {$b - $a - 80}]
}

# spine NET X YS: a vertical metal-2 wire at X (um) from the lowest to the highest of YS, via2 at each
proc lay::spine {net x ys} {
    set x [um $x]; set v {}
    foreach y $ys { lappend v [um $y]; lay::via via2 $x [um $y] }
    set y1 [tcl::mathfunc::min {*}$v]; set y2 [tcl::mathfunc::max {*}$v]
    rect m2 [expr {$x-28}] [expr {$y1-40}] [expr {$x+28}] [expr {$y2+40}]
    lay::addlen $net [expr {$y2 - $y1}]
}

# strap NET A B: a metal-2 wire between two terminals at one height (two halves of one device)
proc lay::strap {net a b} {
    variable pin
    lassign $pin($a) x1 y1 n1; lassign $pin($b) x2 y2 n2
    if {$y1 != $y2 || $n1 ne $net || $n2 ne $net} { error "strap $net: $a and $b" }
    rect m2 $x1 [expr {$y1-28}] $x2 [expr {$y1+28}]
    lay::addlen $net [expr {$x2 - $x1}]
}

# port NET X Y LAYER: the block's port label on LAYER (metal 2 or 3) at (X, Y) um
proc lay::port {net x y {layer m3}} {
    box values [expr {[um $x]-20}] [expr {[um $y]-20}] [expr {[um $x]+20}] [expr {[um $y]+20}]
    magic::label $net c $layer
    magic::port make
}

proc lay::report {nets} {
    variable len
    foreach n $nets { if {[info exists len($n)]} { puts [format "route %-6s %8.2f um" $n [expr {$len($n)*0.005}]] } }
}

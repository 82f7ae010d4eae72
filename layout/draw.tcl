# draw.tcl: the drawing procedures of Tervane's layout scripts (Magic, sky130A).
#
# Devices come from the kit's own generators (magic::gencell_makecell with the sky130 device
# procedures); vias from the kit's sky130::mcon_draw / via1_draw / via2_draw / via3_draw. This file
# only places them and draws straight wires in a fixed style:
#   - devices stand in rows of one kind (N or P), gates on top, sources and drains below;
#   - a transistor's gate pads are joined by a metal-1 strap on top; its even diffusion columns
#     (sources, as the generator draws them from the left) by a local-interconnect strap below
#     the gate ends, its odd columns (drains) by a metal-1 strap under that;
#   - each terminal leaves on a vertical metal-2 stub: gates up to the channel above the row,
#     sources and drains down to the channel below it;
#   - in a channel each net has its own horizontal metal-3 track (two nets that never overlap in x
#     may share one, by name, see `pair`); a net in more than one channel also has a vertical
#     metal-2 spine at the block's left or right edge joining its tracks.
# Every row has a tap strip above it (N rows: substrate tap to vss; P rows: n-well tap to vdd
# inside the row's n-well). Units: Magic's internal unit, 5 nm (magscale 1 2), throughout.
#
# Nothing here decides a connection: each device's nets and each row's order are written in the
# block's own script.

namespace eval lay {
    variable dev      ;# name -> dict: cell kind nets geometry (relative to the device origin)
    variable rows {}  ;# list of dicts: name kind devices gap
    variable stubs {} ;# list of {net x ytop ybot channel dir}
    variable pairs    ;# net -> name of the shared track
    variable side     ;# net -> left | right (spine side)
    variable len      ;# net -> drawn route length (internal units), stubs, tracks and spines
    variable ports {} ;# nets labelled as the block's ports
    variable spineorder {} ;# nets given a side, innermost spine first
    array set dev {}
    array set pairs {}
    array set side {}
    variable quiet
    array set quiet {}
    array set len {}

    # metal-2 stub and metal-3 track sizes (kit: met2 0.14/0.14, met3 0.3/0.3, via2 0.28)
    variable STUB 56        ;# 0.28 um stub: the width of via2's metal-2 landing
    variable TRACK 68       ;# 0.34 um track: covers via2's 0.33 um metal-3 landing
    variable PITCH 140      ;# 0.70 um between tracks: 0.36 um of metal-3 space
    variable SPINE 120      ;# 0.60 um between spines
    variable MARGIN 160     ;# channel edge to the first track
    variable GAP 140        ;# between devices in a row (each device's box already has its stubs)
    variable M4PITCH 140    ;# 0.70 um between metal-4 spines (0.33 um wide, met4 space 0.3 um)
}

proc lay::um {v} { return [expr {int(round($v / 0.005))}] }

proc lay::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a via centred at (x, y) with the kit's procedure; its box is the cut's drawn size
proc lay::via {kind x y} {
    switch $kind {
        mcon { set h 17 } via1 { set h 26 } via2 { set h 28 } via3 { set h 32 }
    }
    box values [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    switch $kind {
        mcon { sky130::mcon_draw } via1 { sky130::via1_draw }
        via2 { sky130::via2_draw } via3 { sky130::via3_draw }
    }
}

# the rectangles of a generated cell, read from the .mag file Magic writes for it
proc lay::cellrects {cell} {
    writeall force $cell
    set f [open "$cell.mag"]
    set layer ""
    set out {}
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer ne "checkpaint"} { lappend out [list $layer $a $b $c $d] }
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

# ---- devices -----------------------------------------------------------------------------
# mos NAME MODEL W L NF G D S: one transistor of total width W (um) in NF fingers of W/NF;
# body: vss for nfets (substrate), vdd for pfets (the row's n-well).
proc lay::mos {name model w l nf g d s} {
    variable dev
    set wf [expr {double($w) / $nf}]
    set cell [magic::gencell_makecell sky130::$model w $wf l $l nf $nf m 1 guard 0 \
                  topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
    set r [cellrects $cell]
    set cols {}
    foreach q $r {
        lassign $q ly a b c dd
        if {$ly eq "ndiffc" || $ly eq "pdiffc"} { lappend cols [list $a $b $c $dd] }
    }
    set cols [lsort -integer -index 0 $cols]
    set pads {}
    foreach q $r {
        lassign $q ly a b c dd
        if {$ly eq "polycont"} { lappend pads [list $a $b $c $dd] }
    }
    if {[llength $cols] != $nf + 1 || [llength $pads] != $nf} {
        error "mos $name: generator gave [llength $cols] columns and [llength $pads] gate pads for nf=$nf"
    }
    set pads [lsort -integer -index 0 $pads]
    set kind [expr {[string match *pfet* $model] ? "P" : "N"}]
    lassign [bbox $r {ndiff pdiff}] dx1 dy1 dx2 dy2
    # local interconnect of the columns ends 16 below the contact; the source strap 40 under it
    set c0 [lindex $cols 0]
    set licbot [expr {[lindex $c0 1] - 16}]
    set sy2 [expr {$licbot - 40}]
    set sy1 [expr {$sy2 - 34}]
    set sc [expr {($sy1 + $sy2) / 2}]
    set sx [expr {[lindex $c0 0] - 130}]
    # source pad (mcon + via1) at sx: metal 1 reaches sc-29 .. sc+29; drain strap 30 below
    set dy2 [expr {$sc - 29 - 30}]
    set dy1 [expr {$dy2 - 46}]
    # gate pads' metal 1: polycont grown 12 in x, 6 in y
    set p0 [lindex $pads 0]; set pn [lindex $pads end]
    set gy1 [expr {[lindex $p0 1] - 6}]
    set gy2 [expr {[lindex $p0 3] + 6}]
    set gx1 [expr {[lindex $p0 0] - 12}]
    set gx2 [expr {[lindex $pn 2] + 12}]
    set gx [expr {([lindex $pads [expr {$nf/2}] 0] + [lindex $pads [expr {$nf/2}] 2]) / 2}]
    # the drain stub at the last odd column
    set last [expr {$nf % 2 ? $nf : $nf - 1}]
    set cl [lindex $cols $last]
    set dx [expr {([lindex $cl 0] + [lindex $cl 2]) / 2}]
    lassign [bbox $r] bx1 by1 bx2 by2
    set box [list [expr {min($bx1, $sx - 60)}] [expr {$dy1 - 80}] \
                 [expr {max($bx2, $dx + 40)}] [expr {$gy1 + 72}]]
    set dev($name) [dict create type mos cell $cell kind $kind nets [list g $g d $d s $s] \
        cols $cols pads $pads licbot $licbot sy1 $sy1 sy2 $sy2 sx $sx dy1 $dy1 dy2 $dy2 \
        gy1 $gy1 gy2 $gy2 gx1 $gx1 gx2 $gx2 gx $gx dx $dx box $box rects $r]
    return $name
}

# res NAME L A B: high-resistance poly of 0.69 um width and length L, terminal A on top.
proc lay::res {name l a b} {
    variable dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $l m 1 guard 0]
    set r [cellrects $cell]
    set m1 {}
    foreach q $r { if {[lindex $q 0] eq "viali"} { lappend m1 [lrange $q 1 4] } }
    set m1 [lsort -integer -index 1 $m1]
    lassign [bbox $r] bx1 by1 bx2 by2
    set top [lindex $m1 end]; set bot [lindex $m1 0]
    set dev($name) [dict create type res cell $cell kind N nets [list a $a b $b] \
        top $top bot $bot box [list [expr {$bx1 - 100}] [expr {$by1 - 80}] [expr {$bx2 + 100}] [expr {$by2 + 80}]] rects $r]
    return $name
}

# mim NAME W L TOP BOT: MIM capacitor (metal-3 bottom plate), both terminals leave below it.
proc lay::mim {name w l top bot} {
    variable dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l m 1]
    set r [cellrects $cell]
    lassign [bbox $r {metal3}] mx1 my1 mx2 my2
    lassign [bbox $r {mimcapcontact}] cx1 cy1 cx2 cy2
    set dev($name) [dict create type mim cell $cell kind N nets [list t $top b $bot] \
        m3 [list $mx1 $my1 $mx2 $my2] cc [list $cx1 $cy1 $cx2 $cy2] \
        box [list [expr {$mx1 - 100}] [expr {$my1 - 560}] [expr {$mx2 + 100}] [expr {$my2 + 100}]] rects $r]
    return $name
}

# flip NAMES: devices drawn mirrored left to right (the DN half of a mirrored pair), so that
# each terminal's stub sits where its mirror image's does
proc lay::flip {args} {
    variable dev
    foreach n $args {
        set d $dev($n)
        if {[dict get $d type] ne "mos"} { error "flip $n: only transistors are flipped" }
        foreach key {cols pads} {
            set out {}
            foreach r [dict get $d $key] { lassign $r a b c e; lappend out [list [expr {-$c}] $b [expr {-$a}] $e] }
            dict set d $key $out
        }
        set out {}
        foreach r [dict get $d rects] { lassign $r l a b c e; lappend out [list $l [expr {-$c}] $b [expr {-$a}] $e] }
        dict set d rects $out
        foreach key {sx gx dx} { dict set d $key [expr {-[dict get $d $key]}] }
        set g1 [dict get $d gx1]; set g2 [dict get $d gx2]
        dict set d gx1 [expr {-$g2}]; dict set d gx2 [expr {-$g1}]
        lassign [dict get $d box] a b c e
        dict set d box [list [expr {-$c}] $b [expr {-$a}] $e]
        dict set d flip 1
        set dev($n) $d
    }
}

# ---- rows ----------------------------------------------------------------------------------
# row NAME KIND DEVICES: a row, bottom to top in the order of the calls; DEVICES left to right.
# A device name may be followed by a number: extra space before it, in um.
proc lay::row {name kind devices} {
    variable rows
    lappend rows [dict create name $name kind $kind devices $devices]
}

# quiet NETS: a net whose tracks have an empty track on each side and whose spine keeps every
# other spine 2.4 um away, so that its wiring sees the same neighbours wherever it runs (UP, DN
# and the dummies: their loads must match)
proc lay::quiet {args} {
    variable quiet
    foreach n $args { set quiet($n) 1 }
}
proc lay::isquiet {net} {
    variable quiet
    return [info exists quiet([lay::real [string map {pair: ""} $net]])]
}

proc lay::pair {track args} {
    variable pairs
    foreach n $args { set pairs($n) $track }
}
proc lay::spine {where args} {
    variable side; variable spineorder
    foreach n $args { set side($n) $where; lappend spineorder $n }
}
proc lay::ports {args} {
    variable ports
    foreach n $args { lappend ports $n }
}

proc lay::addlen {net v} {
    variable len
    if {![info exists len($net)]} { set len($net) 0 }
    set len($net) [expr {$len($net) + abs($v)}]
}

# a stub of NET from (x, yfrom) to channel CH, going DIR (up | down)
proc lay::stub {net x yfrom ch dir} {
    variable stubs
    lappend stubs [list $net $x $yfrom $ch $dir]
}

# ---- placing ---------------------------------------------------------------------------------
proc lay::build {x0} {
    variable dev; variable rows; variable stubs; variable pairs; variable side
    variable STUB; variable TRACK; variable PITCH; variable SPINE; variable MARGIN; variable GAP
    # pass 1: x of each device in its row, and each row's height above and below its line
    set nrow [llength $rows]
    set placed {}
    for {set i 0} {$i < $nrow} {incr i} {
        set rw [lindex $rows $i]
        set x $x0
        set lo 0; set hi 0
        set xs {}
        set items [dict get $rw devices]
        for {set k 0} {$k < [llength $items]} {incr k} {
            set n [lindex $items $k]
            if {[string is double -strict $n]} { set x [expr {$x + [um $n]}]; continue }
            lassign [dict get $dev($n) box] bx1 by1 bx2 by2
            set ox [expr {$x - $bx1}]
            lappend xs $n $ox
            set x [expr {$ox + $bx2 + $GAP}]
            set lo [expr {min($lo, $by1)}]
            set hi [expr {max($hi, $by2)}]
        }
        # the tap strip above the row: 0.41 um of tap, then 0.3 um
        set tap [expr {$hi + 60}]
        set hi [expr {$tap + 82 + 60}]
        lappend placed [dict create xs $xs lo $lo hi $hi tap $tap x1 $x0 x2 $x]
    }
    # every row centred on the widest one, so that rows in mirror order are mirrored in place
    set wmax 0
    foreach p $placed { set wmax [expr {max($wmax, [dict get $p x2] - [dict get $p x1])}] }
    set shifted {}
    foreach p $placed {
        set dlt [expr {2 * (($wmax - ([dict get $p x2] - [dict get $p x1])) / 4)}]
        set xs {}
        foreach {n ox} [dict get $p xs] { lappend xs $n [expr {$ox + $dlt}] }
        dict set p xs $xs
        dict set p x1 [expr {[dict get $p x1] + $dlt}]
        dict set p x2 [expr {[dict get $p x2] + $dlt}]
        lappend shifted $p
    }
    set placed $shifted
    # the nets of each channel (channel i is below row i; channel nrow above the top row)
    for {set c 0} {$c <= $nrow} {incr c} { set chnets($c) {} }
    for {set i 0} {$i < $nrow} {incr i} {
        foreach {n ox} [dict get [lindex $placed $i] xs] {
            foreach {t net} [dict get $dev($n) nets] {
                set c [lay::termchan $n $t $i]
                set dir [expr {$c > $i ? "below" : "above"}]
                set net [lay::alias $net $dir]
                if {[lsearch $chnets($c) $net] < 0} { lappend chnets($c) $net }
                set from($c,$net,$dir) 1
                lappend sx($c) [list $net [lay::termx $n $t $ox] $dir]
                lappend allx($net) [lay::termx $n $t $ox]
                if {![info exists netch($net)] || [lsearch $netch($net) $c] < 0} { lappend netch($net) $c }
            }
        }
        set tnet [lay::alias [expr {[dict get [lindex $rows $i] kind] eq "P" ? "vdd" : "vss"}] below]
        if {[lsearch $chnets([expr {$i+1}]) $tnet] < 0} { lappend chnets([expr {$i+1}]) $tnet }
        set from([expr {$i+1}],$tnet,below) 1
        lappend netch($tnet) [expr {$i+1}]
        lappend sx([expr {$i+1}]) [list $tnet [expr {[dict get [lindex $placed $i] x1] + 20}] below]
        lappend sx([expr {$i+1}]) [list $tnet [expr {[dict get [lindex $placed $i] x2] - 100}] below]
    }
    # in each channel: nets reached only from the row below lowest, then from both, then from
    # the row above only, so that stubs from above and below rarely cross
    for {set c 0} {$c <= $nrow} {incr c} {
        set g0 {}; set g1 {}; set g2 {}
        foreach net $chnets($c) {
            set b [info exists from($c,$net,below)]
            set a [info exists from($c,$net,above)]
            if {$b && !$a} { lappend g0 $net } elseif {$a && $b} { lappend g1 $net } else { lappend g2 $net }
        }
        set chnets($c) [concat $g0 $g1 $g2]
    }
    # tracks: one per net, or one per pair name; nets reached only from below lowest
    array set track {}
    for {set c 0} {$c <= $nrow} {incr c} {
        set keys {}
        foreach net $chnets($c) {
            set key [expr {[info exists pairs($net)] ? "pair:$pairs($net)" : $net}]
            if {[lsearch $keys $key] < 0} { lappend keys $key }
        }
        # a stub from below and one from above at one x: the lower one's track goes lower
        set keys [lay::trackorder $keys [expr {[info exists sx($c)] ? $sx($c) : {}}] $c]
        # pack: each key on the lowest track above every key it must clear (trackorder) where
        # its x extent is free; a quiet key keeps the tracks next to it free over its extent
        set j 0
        foreach key $keys { set rank($c,$key) $j; incr j }
        set occ {}
        set maxt -1
        foreach key $keys {
            lassign [lay::extent $key $c [array get sx] [array get netch] [array get allx]] xa xb
            set lo 0
            foreach b [lay::mustbelow $key [expr {[info exists sx($c)] ? $sx($c) : {}}]] {
                if {[info exists ktrack($c,$b)]} { set lo [expr {max($lo, $ktrack($c,$b) + 1)}] }
            }
            set q [lay::isquiet [expr {[string match pair:* $key] ? [lay::pairnet $key] : $key}]]
            for {set t $lo} {1} {incr t} {
                set ok 1
                foreach o $occ {
                    lassign $o ot oa ob oq
                    set reach [expr {($q || $oq) ? 1 : 0}]
                    if {abs($ot - $t) <= $reach && $xa < $ob && $oa < $xb} { set ok 0; break }
                }
                if {$ok} break
            }
            set ktrack($c,$key) $t
            lappend occ [list $t $xa $xb $q]
            set maxt [expr {max($maxt, $t + ($q ? 1 : 0))}]
        }
        set ntr($c) [expr {$maxt + 1}]
        foreach net $chnets($c) {
            set track($c,$net) $ktrack($c,[lay::key $net])
        }
    }
    # y of each row and channel, bottom up
    variable chlo; variable chhi
    set y 0
    for {set i 0} {$i <= $nrow} {incr i} {
        set chy($i) [expr {$y + $MARGIN}]
        set chlo($i) $y
        set y [expr {$y + 2*$MARGIN + $ntr($i)*$PITCH}]
        set chhi($i) $y
        if {$i < $nrow} {
            set p [lindex $placed $i]
            set rowy($i) [expr {$y - [dict get $p lo]}]
            set y [expr {$rowy($i) + [dict get $p hi]}]
        }
    }
    variable trackY
    array set trackY {}
    foreach k [array names track] {
        lassign [split $k ,] c net
        set trackY($k) [expr {$chy($c) + $track($k)*$PITCH + $PITCH/2}]
    }
    # pass 2: draw
    set xmin 1e9; set xmax -1e9
    for {set i 0} {$i < $nrow} {incr i} {
        set p [lindex $placed $i]
        set yy $rowy($i)
        foreach {n ox} [dict get $p xs] {
            lay::drawdev $n $ox $yy $i
        }
        lay::drawtaps [dict get [lindex $rows $i] kind] [dict get $p x1] [dict get $p x2] \
            [expr {$yy + [dict get $p tap]}] [expr {$i + 1}] $p $yy
        set xmin [expr {min($xmin, [dict get $p x1])}]
        set xmax [expr {max($xmax, [dict get $p x2])}]
    }
    set ext {}
    foreach p $placed { lappend ext [list [dict get $p x1] [dict get $p x2]] }
    lay::drawroutes [array get trackY] $ext
    return [list $xmin 0 $xmax $y]
}

# a supply reached from both sides of a channel gets two tracks there, one for the stubs from
# below and one for those from above (both on its spine), so its stubs never cross others
proc lay::alias {net dir} {
    return [expr {$net eq "vdd" || $net eq "vss" ? "$net@$dir" : $net}]
}
proc lay::real {net} { return [lindex [split $net @] 0] }

proc lay::pairnet {key} {
    variable pairs
    foreach n [array names pairs] { if {"pair:$pairs($n)" eq $key} { return $n } }
    return $key
}

proc lay::key {net} {
    variable pairs
    return [expr {[info exists pairs($net)] ? "pair:$pairs($net)" : $net}]
}

# the order of a channel's tracks, bottom up: KEYS in their given order wherever the stubs allow;
# a stub coming up from the row below and one coming down from the row above within metal-2
# reach of each other need the first one's track below the second's
proc lay::trackorder {keys stubs c} {
    variable STUB
    foreach k $keys { set below($k) {}; set nin($k) 0 }
    set n [llength $stubs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $stubs $i] na xa da
        if {$da ne "below"} continue
        for {set j 0} {$j < $n} {incr j} {
            lassign [lindex $stubs $j] nb xb db
            if {$db ne "above"} continue
            set ka [lay::key $na]; set kb [lay::key $nb]
            if {$ka eq $kb || abs($xa - $xb) >= $STUB + 28 + 20} continue
            if {[lsearch $below($ka) $kb] < 0} { lappend below($ka) $kb; incr nin($kb) }
        }
    }
    set out {}
    set left $keys
    while {[llength $left]} {
        set pick ""
        foreach k $left { if {$nin($k) == 0} { set pick $k; break } }
        if {$pick eq ""} { error "channel $c: stubs cross both ways among $left" }
        lappend out $pick
        set left [lsearch -all -inline -not -exact $left $pick]
        foreach k $below($pick) { incr nin($k) -1 }
    }
    return $out
}

# keys whose tracks must lie below KEY's in a channel of stubs STUBS (see trackorder)
proc lay::mustbelow {key stubs} {
    variable STUB
    set out {}
    foreach a $stubs {
        lassign $a na xa da
        if {$da ne "below"} continue
        foreach b $stubs {
            lassign $b nb xb db
            if {$db ne "above" || [lay::key $nb] ne $key} continue
            if {[lay::key $na] ne $key && abs($xa - $xb) < $STUB + 28 + 20} { lappend out [lay::key $na] }
        }
    }
    return [lsort -unique $out]
}

# the x extent a key's track will take in channel C: its stubs there and, for a net on more than
# one channel, its spine (local, near the median of all its stubs, or at the block's edge for a
# net that reaches channel 0), with room for the spine to move 6 um
proc lay::extent {key c sxl netchl allxl} {
    array set sx $sxl; array set netch $netchl; array set allx $allxl
    set xs {}
    set nets {}
    foreach a $sx($c) {
        lassign $a n x d
        if {[lay::key $n] eq $key} { lappend xs $x; lappend nets [lay::real $n] }
    }
    foreach n [lsort -unique $nets] {
        set chs {}
        foreach k [array names netch] { if {[lay::real $k] eq $n} { set chs [concat $chs $netch($k)] } }
        set chs [lsort -unique -integer $chs]
        if {[llength $chs] > 1 || [lsearch $lay::ports $n] >= 0} {
            if {[lindex $chs 0] == 0} { lappend xs -1000000 1000000 } else {
                set all {}
                foreach k [array names allx] { if {[lay::real $k] eq $n} { set all [concat $all $allx($k)] } }
                set all [lsort -integer $all]
                set m [lindex $all [expr {[llength $all] / 2}]]
                lappend xs [expr {$m - 1200}] [expr {$m + 1200}]
            }
        }
    }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 200}] [expr {[tcl::mathfunc::max {*}$xs] + 200}]]
}

# the x of a terminal's stub, for a device whose origin is at x = OX
proc lay::termx {n t ox} {
    variable dev
    set d $dev($n)
    switch [dict get $d type] {
        mos { return [expr {$ox + [dict get $d [dict get {g gx d dx s sx} $t]]}] }
        res { lassign [dict get $d top] a b c dd; return [expr {$ox + ($a+$c)/2}] }
        mim {
            lassign [dict get $d m3] mx1 my1 mx2 my2
            lassign [dict get $d cc] cx1 cy1 cx2 cy2
            return [expr {$t eq "b" ? $ox + $mx1 + 100 : $ox + ($cx1+$cx2)/2}]
        }
    }
}

# the channel a terminal leaves to
proc lay::termchan {n t i} {
    variable dev
    switch [dict get $dev($n) type] {
        mos { return [expr {$t eq "g" ? $i + 1 : $i}] }
        res { return [expr {$t eq "a" ? $i + 1 : $i}] }
        mim { return $i }
    }
}

proc lay::drawdev {n ox oy i} {
    variable dev
    set d $dev($n)
    box values $ox $oy $ox $oy
    if {[dict exists $d flip]} {
        getcell [dict get $d cell] h child 0 0 parent $ox $oy
    } else {
        getcell [dict get $d cell] child 0 0 parent $ox $oy
    }
    set nets [dict get $d nets]
    switch [dict get $d type] {
        mos {
            set cols [dict get $d cols]
            set sy1 [dict get $d sy1]; set sy2 [dict get $d sy2]
            set dy1 [dict get $d dy1]; set dy2 [dict get $d dy2]
            set licbot [dict get $d licbot]
            set k 0
            set sxs {}; set dxs {}
            foreach c $cols {
                lassign $c a b cc dd
                if {$k % 2 == 0} {
                    # source column: local interconnect down into the source strap
                    rect li [expr {$ox+$a}] [expr {$oy+$sy1}] [expr {$ox+$cc}] [expr {$oy+$licbot}]
                    lappend sxs [expr {$ox+$a}] [expr {$ox+$cc}]
                } else {
                    # drain column: metal 1 down into the drain strap
                    rect m1 [expr {$ox+$a-6}] [expr {$oy+$dy1}] [expr {$ox+$cc+6}] [expr {$oy+$b-12}]
                    lappend dxs [expr {$ox+$a-6}] [expr {$ox+$cc+6}]
                }
                incr k
            }
            set sx [expr {$ox + [dict get $d sx]}]
            set sxs [concat $sxs [list [expr {$sx-17}] [expr {$sx+17}]]]
            rect li [tcl::mathfunc::min {*}$sxs] [expr {$oy+$sy1}] [tcl::mathfunc::max {*}$sxs] [expr {$oy+$sy2}]
            set sc [expr {$oy + ($sy1+$sy2)/2}]
            lay::via mcon $sx $sc
            lay::via via1 $sx $sc
            rect m1 [tcl::mathfunc::min {*}$dxs] [expr {$oy+$dy1}] [tcl::mathfunc::max {*}$dxs] [expr {$oy+$dy2}]
            set dx [expr {$ox + [dict get $d dx]}]
            set dvy [expr {$oy + $dy2 - 26}]
            lay::via via1 $dx $dvy
            # gate strap over the pads, and its via
            rect m1 [expr {$ox+[dict get $d gx1]}] [expr {$oy+[dict get $d gy1]}] \
                     [expr {$ox+[dict get $d gx2]}] [expr {$oy+[dict get $d gy2]}]
            set gx [expr {$ox + [dict get $d gx]}]
            set gvy [expr {$oy + [dict get $d gy1] + 26}]
            lay::via via1 $gx $gvy
            lay::stub [dict get $nets s] $sx $sc $i down
            lay::stub [dict get $nets d] $dx $dvy $i down
            lay::stub [dict get $nets g] $gx $gvy [expr {$i+1}] up
        }
        res {
            lassign [dict get $d top] a b c dd
            set x [expr {$ox + ($a+$c)/2}]
            set yt [expr {$oy + $dd - 26}]
            lay::via via1 $x $yt
            lay::stub [dict get $nets a] $x $yt [expr {$i+1}] up
            lassign [dict get $d bot] a b c dd
            set yb [expr {$oy + $b + 26}]
            lay::via via1 $x $yb
            lay::stub [dict get $nets b] $x $yb $i down
        }
        mim {
            lassign [dict get $d m3] mx1 my1 mx2 my2
            lassign [dict get $d cc] cx1 cy1 cx2 cy2
            # bottom plate: a metal-3 tab below the plate's lower left, via2 on it (capm.8)
            set xb [expr {$ox + $mx1 + 100}]
            set yb [expr {$oy + $my1 - 100}]
            rect m3 [expr {$xb-50}] [expr {$oy+$my1+10}] [expr {$xb+50}] [expr {$yb-50}]
            lay::via via2 $xb $yb
            lay::stub [dict get $nets b] $xb $yb $i down
            # top plate: a metal-4 tab from the contact down past the plate, via3 to a metal-3
            # landing 1.34 um or more from the capm (capm.11), via2 to the stub
            set xt [expr {$ox + ($cx1+$cx2)/2}]
            set yt [expr {$oy + $my1 - 330}]
            rect m4 [expr {$xt-60}] [expr {$oy+$cy1+40}] [expr {$xt+60}] [expr {$yt-40}]
            lay::via via3 $xt $yt
            rect m3 [expr {$xt-50}] [expr {$yt+40}] [expr {$xt+50}] [expr {$yt-150}]
            lay::via via2 $xt [expr {$yt-110}]
            lay::stub [dict get $nets t] $xt [expr {$yt-110}] $i down
        }
    }
}

proc lay::drawtaps {kind x1 x2 ty ch p yy} {
    variable dev
    set tx1 [expr {$x1 - 40}]
    if {$kind eq "P"} {
        set diff nsubdiff; set cont nsubdiffcont; set net vdd
    } else {
        set diff psubdiff; set cont psubdiffcont; set net vss
    }
    rect $diff $tx1 $ty $x2 [expr {$ty + 82}]
    rect $cont [expr {$tx1 + 24}] [expr {$ty + 24}] [expr {$x2 - 24}] [expr {$ty + 58}]
    rect li [expr {$tx1 + 8}] [expr {$ty + 24}] [expr {$x2 - 8}] [expr {$ty + 58}]
    # the strip leaves at both ends, so that a net running to either edge meets the same
    set vy [expr {$ty + 41}]
    foreach vx [list [expr {$tx1 + 60}] [expr {$x2 - 100}]] {
        lay::via mcon $vx $vy
        lay::via via1 $vx $vy
        lay::stub $net $vx $vy $ch up
    }
    if {$kind eq "P"} {
        # one n-well over the row's devices and its tap
        set wy1 1e9
        foreach {n ox} [dict get $p xs] {
            lassign [lay::bbox [dict get $dev($n) rects] {nwell}] a b c d
            if {$a < 1e8} { set wy1 [expr {min($wy1, $yy + $b)}] }
        }
        rect nwell [expr {$tx1 - 36}] $wy1 [expr {$x2 + 36}] [expr {$ty + 82 + 36}]
    }
}

# ext: each row's x extent. A net's spine stands just outside the rows that its channels touch,
# at the first slot clear of the spines already placed there.
proc lay::drawroutes {trackYlist ext} {
    variable stubs; variable side; variable ports
    variable STUB; variable TRACK; variable SPINE; variable M4PITCH
    array set trackY $trackYlist
    # stubs: metal 2 from the terminal to the net's track, via2 there
    set h [expr {$STUB/2}]
    array set span {}
    foreach s $stubs {
        lassign $s net x yf c dir
        set ty $trackY($c,[lay::alias $net [expr {$dir eq "up" ? "below" : "above"}]])
        rect m2 [expr {$x-$h}] $yf [expr {$x+$h}] $ty
        lay::via via2 $x $ty
        lay::addlen $net [expr {$ty - $yf}]
        lappend span($c,[lay::alias $net [expr {$dir eq "up" ? "below" : "above"}]]) $x
    }
    # spines: nets on more than one channel
    array set chans {}
    foreach k [array names trackY] {
        lassign [split $k ,] c net
        lappend chans([lay::real $net]) $c
        lappend ckeys([lay::real $net]) $k
    }
    variable spx
    array set spx {}
    variable spineorder
    set order $spineorder
    foreach net [lsort [array names chans]] { if {[lsearch $order $net] < 0} { lappend order $net } }
    set taken {}
    set taken4 {}
    variable spl
    array set spl {}
    set nrow [llength $ext]
    foreach net $order {
        if {![info exists chans($net)]} continue
        if {[llength $chans($net)] < 2 && [lsearch $ports $net] < 0} continue
        set where [expr {[info exists side($net)] ? $side($net) : "left"}]
        set cs [lsort -integer $chans($net)]
        set c1 [lindex $cs 0]; set c2 [lindex $cs end]
        set L 1e9; set R -1e9
        for {set r [expr {max(0, $c1 - 1)}]} {$r <= min($nrow - 1, $c2)} {incr r} {
            lassign [lindex $ext $r] a b
            set L [expr {min($L, $a)}]; set R [expr {max($R, $b)}]
        }
        set ys {}
        foreach k $ckeys($net) { lappend ys $trackY($k) }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 80}]; set y2 [expr {[tcl::mathfunc::max {*}$ys] + 80}]
        if {$c1 >= 1} {
            # a local spine on metal 4, over the rows at the median of the net's stubs: metal 4
            # is free above channel 0 (the capacitors' plates are in the row over it)
            set xs {}
            foreach k $ckeys($net) { set xs [concat $xs $span($k)] }
            set xs [lsort -integer $xs]
            set x0 [expr {2 * ([lindex $xs [expr {[llength $xs] / 2}]] / 2)}]
            set spx($net) [lay::freeslot $taken4 $net $y1 $y2 $M4PITCH \
                               {$x0 + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $M4PITCH} [list x0 $x0 M4PITCH $M4PITCH] 0]
            set x $spx($net)
            set spl($net) m4
            lappend taken4 [list $x $y1 $y2 [lay::isquiet $net]]
            continue
        }
        set spl($net) m2
        set x [lay::freeslot $taken $net $y1 $y2 $SPINE \
                   {$where eq "left" ? $L - 200 - $k*$SPINE : $R + 200 + $k*$SPINE} \
                   [list where $where L $L R $R] 1]
        set spx($net) $x
        lappend taken [list $x $y1 $y2 [lay::isquiet $net]]
    }
    # tracks
    set th [expr {$TRACK/2}]
    foreach k [array names trackY] {
        lassign [split $k ,] c key
        set net [lay::real $key]
        set xs $span($k)
        if {[info exists spx($net)]} { lappend xs $spx($net) }
        set a [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 40}]
        # at least metal 3's minimum area (0.24 um2: 0.71 um of track)
        if {$b - $a < 150} { set a [expr {($a + $b) / 2 - 76}]; set b [expr {$a + 152}] }
        foreach {a2 b2 n2} [expr {[info exists used($trackY($k))] ? $used($trackY($k)) : {}}] {
            if {$a < $b2 + 60 && $a2 < $b + 60} { error "nets $net and $n2 overlap on a shared track in channel $c" }
        }
        lappend used($trackY($k)) $a $b $net
        rect m3 $a [expr {$trackY($k)-$th}] $b [expr {$trackY($k)+$th}]
        lay::addlen $net [expr {$b - $a - 80}]
        if {[info exists spx($net)]} {
            lay::via [expr {$spl($net) eq "m4" ? "via3" : "via2"}] $spx($net) $trackY($k)
        }
    }
    foreach net [array names spx] {
        set ys {}
        foreach k $ckeys($net) { lappend ys $trackY($k) }
        set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
        set hw [expr {$spl($net) eq "m4" ? 33 : $h}]
        if {$y2 - $y1 < 80} { set y1 [expr {($y1 + $y2) / 2 - 40}]; set y2 [expr {$y1 + 80}] }
        if {$y2 > $y1} {
            rect $spl($net) [expr {$spx($net)-$hw}] [expr {$y1-40}] [expr {$spx($net)+$hw}] [expr {$y2+40}]
            lay::addlen $net [expr {$y2 - $y1}]
        }
        if {[lsearch $ports $net] >= 0} {
            box values [expr {$spx($net)-$hw}] [expr {$y1-40}] [expr {$spx($net)+$hw}] [expr {$y1+40}]
            magic::label $net c $spl($net)
            magic::port make
        }
    }
    foreach net $ports {
        if {![info exists spx($net)]} { error "port $net has no spine" }
    }
    lay::checkstubs [array get trackY]
}

# two stubs of different nets in one channel that come within metal-2 spacing of each other:
# the script stops, naming them, so that the block's row order is changed
proc lay::checkstubs {trackYlist} {
    variable stubs; variable STUB
    array set trackY $trackYlist
    set n [llength $stubs]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $stubs $i] na xa ya ca da
        set ta $trackY($ca,[lay::alias $na [expr {$da eq "up" ? "below" : "above"}]])
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $stubs $j] nb xb yb cb db
            if {$na eq $nb} continue
            if {abs($xa - $xb) >= $STUB + 28 + 20} continue
            set tb $trackY($cb,[lay::alias $nb [expr {$db eq "up" ? "below" : "above"}]])
            set a1 [expr {min($ya,$ta) - 40}]; set a2 [expr {max($ya,$ta) + 40}]
            set b1 [expr {min($yb,$tb) - 40}]; set b2 [expr {max($yb,$tb) + 40}]
            if {$a2 + 28 <= $b1 || $b2 + 28 <= $a1} continue
            puts stderr "stub clash: $na at x=$xa ($ya..$ta) and $nb at x=$xb ($yb..$tb)"
            incr bad
        }
    }
    if {$bad} { error "$bad stub clashes" }
}

# the first spine position X (the expression XEXPR of k = K0, K0+1, ... over the variables VARS)
# that keeps PITCH (2.4 um where either net is quiet) from every spine of TAKEN whose y range
# meets Y1..Y2
proc lay::freeslot {taken net y1 y2 pitch xexpr vars k0} {
    variable SPINE
    dict with vars {}
    for {set k $k0} {1} {incr k} {
        set x [expr $xexpr]
        set ok 1
        foreach t $taken {
            lassign $t tx ty1 ty2 tq
            set need [expr {$tq || [lay::isquiet $net] ? 4 * $SPINE : $pitch}]
            if {abs($tx - $x) < $need && $y1 < $ty2 && $ty1 < $y2} { set ok 0; break }
        }
        if {$ok} { return $x }
    }
}

# ring C1 C2 X1 X2: a substrate guard ring (tap, contacts, local interconnect) round the rows
# between channels C1 and C2, its sides at X1 and X2, its bottom and top edges in the middle of
# those channels (where there is only metal 2 and 3), tied to the vss spine on both edges
proc lay::ring {c1 c2 x1 x2} {
    variable chlo; variable chhi; variable spx
    set yb [expr {$c1 == 0 ? -300 : 2*(($chlo($c1) + $chhi($c1)) / 4)}]
    set yt [expr {2*(($chlo($c2) + $chhi($c2)) / 4)}]
    foreach {a b c d} [list $x1 $yb $x2 [expr {$yb+82}]  $x1 $yt $x2 [expr {$yt+82}] \
                            $x1 $yb [expr {$x1+82}] [expr {$yt+82}]  [expr {$x2-82}] $yb $x2 [expr {$yt+82}]] {
        rect psubdiff $a $b $c $d
        set w [expr {$c - $a > $d - $b}]
        if {$w} {
            rect psubdiffcont [expr {$a+24}] [expr {$b+24}] [expr {$c-24}] [expr {$d-24}]
            rect li [expr {$a+8}] [expr {$b+24}] [expr {$c-8}] [expr {$d-24}]
        } else {
            rect psubdiffcont [expr {$a+24}] [expr {$b+24}] [expr {$c-24}] [expr {$d-24}]
            rect li [expr {$a+24}] [expr {$b+8}] [expr {$c-24}] [expr {$d-8}]
        }
    }
    variable trackY
    set x $spx(vss)
    foreach y [list [expr {$yb+41}] [expr {$yt+41}]] c [list $c1 $c2] {
        lay::via mcon $x $y
        lay::via via1 $x $y
        # metal 2 from the via to the spine's vss track in that channel
        set ty ""
        foreach k [array names trackY "$c,vss*"] { set ty $trackY($k); break }
        if {$ty eq ""} { error "ring: no vss track in channel $c" }
        rect m2 [expr {$x-28}] $y [expr {$x+28}] $ty
    }
}

proc lay::report {nets} {
    variable len
    foreach n $nets {
        if {[info exists len($n)]} {
            puts [format "route %-6s %8.2f um" $n [expr {$len($n) * 0.005}]]
        }
    }
}

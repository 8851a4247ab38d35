# draw.tcl -- the Magic side of the layout: procedures that the emitted layout script
# carries with it. Devices come from the kit's generators (magic::gencell); this file
# places them in two rows around a routing channel and wires them:
#   P row (pfets, in one n-well) on top, vdd rail above it;
#   N row (nfets, resistors, MIM capacitors) below, vss rail under it;
#   the channel between the rows holds one metal3 track a net.
# A P-row device reaches the channel with metal2 stubs, an N-row device with metal4
# stubs, so stubs of the two rows never meet. Units are um unless a name says otherwise.

namespace eval ::ls {
    variable dev {}      ;# name -> device record (dict)
    variable stubs {}    ;# list of {net x yfrom layer}: stubs that end on a channel track
    variable pitch 1.0   ;# channel track pitch
    variable trackw 0.5  ;# channel track width
}

# --- units and painting -----------------------------------------------------------

proc ::ls::i {um} { return [expr {round($um * 200.0)}] }

proc ::ls::bx {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    magic::box values [i $x1] [i $y1] [i $x2] [i $y2]
}

proc ::ls::rect {layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    paint $layer
}

# A wire of width w from (x1,y1) to (x2,y2), horizontal or vertical.
proc ::ls::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        error "wire on $layer is neither horizontal nor vertical"
    }
}

# Contacts centred on (x, y), drawn by the kit's helpers.
proc ::ls::via1 {x y} { bx [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc ::ls::via2 {x y} { bx [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc ::ls::via3 {x y} { bx [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]; sky130::via3_draw }
proc ::ls::mcon {x y} { bx [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]; sky130::mcon_draw }

# From metal2 at (x, y) up to metal4: via2, a short metal3 jog, via3.
proc ::ls::m2_to_m4 {x y dir} {
    via2 $x $y
    set y3 [expr {$y + $dir * 0.6}]
    wire m3 0.4 $x $y $x $y3
    via3 $x $y3
    return $y3
}

# --- generated devices --------------------------------------------------------------

# Rectangles of a cell's .mag file, by layer, in um of the cell's own coordinates.
proc ::ls::read_mag {cell} {
    set f [open $cell.mag r]
    set text [read $f]
    close $f
    set scale 0.005
    set layers {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    if {![dict size $layers]} { error "no geometry in $cell.mag" }
    return $layers
}

proc ::ls::bbox_of {layers} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $layers {
        if {$layer in {labels properties end checkpaint m1shape}} { continue }
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Magic stores a metal around a contact as pieces, the contact holding the inside:
# join touching rectangles of the given layers into shapes, one bounding box a shape.
proc ::ls::shapes {layers names} {
    set rs {}
    foreach n $names {
        if {[dict exists $layers $n]} { lappend rs {*}[dict get $layers $n] }
    }
    set boxes {}
    foreach r $rs {
        lassign $r a b c d
        # Merge every shape that touches this rectangle into it.
        set keep {}
        foreach q $boxes {
            lassign $q e f g h
            if {$e <= $c && $a <= $g && $f <= $d && $b <= $h} {
                set a [expr {min($a, $e)}]; set b [expr {min($b, $f)}]
                set c [expr {max($c, $g)}]; set d [expr {max($d, $h)}]
            } else {
                lappend keep $q
            }
        }
        set boxes [concat $keep [list [list $a $b $c $d]]]
    }
    return $boxes
}

# Generate a device; record its cell.
proc ::ls::generate {name gen params} {
    variable dev
    # Each device starts at a place of its own: Magic refuses a cell on an exact copy.
    set k [dict size $dev]
    magic::box values [i [expr {-2000.0 - 100.0 * $k}]] [i -2000.0] [i [expr {-2000.0 - 100.0 * $k}]] [i -2000.0]
    magic::gencell sky130::$gen $name {*}$params
    set cell [instance list celldef $name]
    if {$cell eq ""} { error "$name: the generator made no cell ([cellname list children [cellname list self]])" }
    dict set dev $name cell $cell
    dict set dev $name gen $gen
}

# After `writeall`, read every generated cell back.
proc ::ls::read_geometry {} {
    variable dev
    set cache {}
    foreach name [dict keys $dev] {
        set cell [dict get $dev $name cell]
        if {![dict exists $cache $cell]} {
            dict set cache $cell [read_mag $cell]
        }
        set layers [dict get $cache $cell]
        dict set layers m1shape [shapes $layers {metal1 viali}]
        dict set dev $name layers $layers
        dict set dev $name cbox [bbox_of $layers]
    }
}

# Move a device so that its cell box has its lower-left corner at (x, y).
proc ::ls::place {name x y} {
    variable dev
    select clear
    select cell $name
    lassign [dict get $dev $name cbox] cx1 cy1
    magic::move to [i $x] [i $y]
    set got [magic::box values]
    if {[lindex $got 0] != [i $x] || [lindex $got 1] != [i $y]} { error "$name: placed at $got, not at [i $x] [i $y]" }
    select clear
    dict set dev $name off [list [expr {$x - $cx1}] [expr {$y - $cy1}]]
}

proc ::ls::width {name}  { variable dev; lassign [dict get $dev $name cbox] a b c d; return [expr {$c - $a}] }
proc ::ls::height {name} { variable dev; lassign [dict get $dev $name cbox] a b c d; return [expr {$d - $b}] }

# Placed rectangles of one layer of a device.
proc ::ls::rects {name layer} {
    variable dev
    lassign [dict get $dev $name off] dx dy
    set out {}
    if {[dict exists $dev $name layers $layer]} {
        foreach r [dict get $dev $name layers $layer] {
            lassign $r a b c d
            lappend out [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    return $out
}

proc ::ls::placed_box {name} {
    variable dev
    lassign [dict get $dev $name off] dx dy
    lassign [dict get $dev $name cbox] a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# --- terminals -----------------------------------------------------------------------

# Record a stub: from (x, yfrom) to the net's channel track, on metal2 (P row) or metal4.
proc ::ls::stub {net x yfrom layer} {
    variable stubs
    lappend stubs [list $net $x $yfrom $layer]
}

# A MOS device. nets: far (even strips), near (odd strips), gate; railnet is the bulk,
# tied through the ring to the rail at yrail. side: +1 when the channel is above the
# device (N row), -1 when below (P row). mirror: 1 for the right half of a row, whose
# gate leaves on the right and far net on the left.
proc ::ls::wire_mos {name far near gate railnet side yrail mirror} {
    lassign [placed_box $name] bx1 by1 bx2 by2
    set strips {}; set pads {}; set ring {}
    set shapes [rects $name m1shape]
    # The ring's metal is the widest shape; strips stand upright; gate pads lie flat.
    set widest {}; set wmax -1
    foreach r $shapes {
        set wr [expr {[lindex $r 2] - [lindex $r 0]}]
        if {$wr > $wmax} { set wmax $wr; set widest $r }
    }
    foreach r $shapes {
        lassign $r a b c d
        if {$r eq $widest} {
            lappend ring $r
        } elseif {($d - $b) > ($c - $a)} {
            lappend strips $r
        } else {
            lappend pads $r
        }
    }
    set strips [lsort -real -index 0 $strips]
    set pads [lsort -real -index 0 $pads]
    if {[llength $strips] < 2 || ![llength $pads] || [llength $ring] != 1} {
        error "$name: cannot read strips, gate pads and ring from the generated cell"
    }
    set layer [expr {$side > 0 ? "metal4" : "metal2"}]
    # Strip ends: near end faces the channel.
    lassign [lindex $strips 0] sa sb sc sd
    set ynear [expr {$side > 0 ? $sd - 0.14 : $sb + 0.14}]
    set yfar  [expr {$side > 0 ? $sb + 0.14 : $sd - 0.14}]
    set xs {}
    foreach s $strips { lappend xs [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}] }
    set even {}; set odd {}
    for {set k 0} {$k < [llength $xs]} {incr k} {
        if {$k % 2 == 0} { lappend even [lindex $xs $k] } else { lappend odd [lindex $xs $k] }
    }
    # Near bar: odd strips, one stub at the middle strip.
    foreach x $odd { via1 $x $ynear }
    wire metal2 0.36 [lindex $odd 0] $ynear [lindex $odd end] $ynear
    set xn [lindex $odd [expr {[llength $odd] / 2}]]
    if {$side > 0} { set y0 [m2_to_m4 $xn $ynear $side] } else { set y0 $ynear }
    stub $near $xn $y0 $layer
    # Gate: a metal1 bar over the pads, out beside the device (left, or right when
    # mirrored), a via to the stub.
    lassign [lindex $pads 0] pa pb pc pd
    set yg [expr {($pb + $pd) / 2.0}]
    set xg [expr {$mirror ? $bx2 + 0.6 : $bx1 - 0.6}]
    set xp1 [expr {([lindex $pads 0 0] + [lindex $pads 0 2]) / 2.0}]
    set xp2 [expr {([lindex $pads end 0] + [lindex $pads end 2]) / 2.0}]
    wire metal1 0.23 [expr {min($xg, $xp1)}] $yg [expr {max($xg, $xp2)}] $yg
    via1 $xg $yg
    if {$side > 0} { set y0 [m2_to_m4 $xg $yg $side] } else { set y0 $yg }
    stub $gate $xg $y0 $layer
    # Far bar: even strips.
    foreach x $even { via1 $x $yfar }
    wire metal2 0.36 [lindex $even 0] $yfar [lindex $even end] $yfar
    # Ring (far side) to the rail.
    lassign [lindex $ring 0] ra rb rc rd
    set yr [expr {($rb + $rd) / 2.0}]
    if {$far eq $railnet} {
        foreach x $even {
            wire metal2 0.3 $x $yfar $x $yrail
            via1 $x $yr
        }
    } else {
        set xc [expr {($bx1 + $bx2) / 2.0}]
        via1 $xc $yr
        wire metal2 0.3 $xc $yr $xc $yrail
        # Far net leaves on the right of the device.
        set xf [expr {$mirror ? $bx1 - 0.6 : $bx2 + 0.6}]
        wire metal2 0.36 [expr {min($xf, [lindex $even 0])}] $yfar [expr {max($xf, [lindex $even end])}] $yfar
        if {$side > 0} { set y0 [m2_to_m4 $xf $yfar $side] } else { set y0 $yfar }
        stub $far $xf $y0 $layer
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# A poly resistor of the N row, drawn as nx straight segments in one ring and joined in
# series here on metal1 (the generator's own snake breaks the resistor spacing rules).
# An end the generator left without metal1 gets an mcon. The upper terminal leaves
# straight up on metal4; the lower one (or, level, the outer one) first runs out of the
# device on metal2. The ring goes to the vss rail.
proc ::ls::wire_res {name r0 r1 yrail mirror} {
    lassign [placed_box $name] bx1 by1 bx2 by2
    set ends {}
    foreach c [rects $name xpolycontact] {
        lassign $c a b cc d
        set x [expr {($a + $cc) / 2.0}]
        set y [expr {($b + $d) / 2.0}]
        set metal 0
        foreach m [rects $name m1shape] {
            lassign $m e f g h
            if {$e <= $cc && $a <= $g && $f <= $d && $b <= $h} { set metal 1; break }
        }
        if {!$metal} { mcon $x $y }
        lappend ends [list $x $y]
    }
    set ends [lsort -real -index 0 $ends]
    set nseg [expr {[llength $ends] / 2}]
    if {$nseg < 1 || [llength $ends] != 2 * $nseg} { error "$name: resistor ends do not pair into segments" }
    set segs {}
    for {set k 0} {$k < $nseg} {incr k} {
        set pair [lsort -real -index 1 [lrange $ends [expr {2 * $k}] [expr {2 * $k + 1}]]]
        if {abs([lindex $pair 0 0] - [lindex $pair 1 0]) > 0.05} { error "$name: segment $k ends are not one above the other" }
        lappend segs $pair
    }
    # Series: leave segment k at its top when k is even, at its bottom when odd.
    for {set k 0} {$k < $nseg - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : 0}]
        lassign [lindex $segs $k $side] xa ya
        lassign [lindex $segs [expr {$k + 1}] $side] xb yb
        wire metal1 0.23 $xa $ya $xb $yb
    }
    set first [lindex $segs 0 0]
    set last [lindex $segs end [expr {($nseg - 1) % 2 == 0 ? 1 : 0}]]
    lassign $first x0 y0
    lassign $last x1 y1
    set outer0 [expr {$mirror ? $x0 > $x1 : $x0 < $x1}]
    if {$y0 < $y1 - 0.01 || (abs($y0 - $y1) <= 0.01 && $outer0)} {
        set low [list $x0 $y0 $r0]; set high [list $x1 $y1 $r1]
    } else {
        set low [list $x1 $y1 $r1]; set high [list $x0 $y0 $r0]
    }
    lassign $high x y net
    via1 $x $y
    stub $net $x [m2_to_m4 $x $y 1] metal4
    lassign $low x y net
    via1 $x $y
    set xj [expr {$mirror ? $bx2 + 0.6 : $bx1 - 0.6}]
    wire metal2 0.36 $x $y $xj $y
    stub $net $xj [m2_to_m4 $xj $y 1] metal4
    set ring [lindex [lsort -real -index 1 [rects $name m1shape]] 0]
    lassign $ring ra rb rc rd
    set xc [expr {($bx1 + $bx2) / 2.0}]
    set yr [expr {($rb + $rd) / 2.0}]
    via1 $xc $yr
    wire metal2 0.3 $xc $yr $xc $yrail
}

# A MIM capacitor of the N row: the top plate (its contact area) and the bottom plate,
# which the generator brings up to metal4 through a via3 strip; both leave on metal4.
proc ::ls::wire_cap {name top bot} {
    set plate [lindex [rects $name mimcapcontact] 0]
    set strip [lindex [rects $name via3] 0]
    if {$plate eq "" || $strip eq ""} { error "$name: cannot find the capacitor's plates" }
    lassign $plate a b c d
    stub $top [expr {($a + $c) / 2.0}] [expr {$d - 0.3}] metal4
    lassign $strip a b c d
    stub $bot [expr {($a + $c) / 2.0}] [expr {$d - 0.3}] metal4
}

# --- channel ---------------------------------------------------------------------------

# One metal3 track a net between ybot and ytop; each stub runs to its track.
proc ::ls::route_channel {ybot ytop nets} {
    variable stubs
    variable pitch
    variable trackw
    set n [llength $nets]
    if {$ybot + ($n + 1) * $pitch > $ytop} { error "channel too low for $n tracks" }
    set k 1
    foreach net $nets {
        dict set track $net [expr {$ybot + $k * $pitch}]
        incr k
    }
    # Two stubs of different nets on one layer must not overlap: a P-row stub runs down
    # to its track and an N-row stub up to its own, and at one x they would short.
    set runs {}
    foreach s $stubs {
        lassign $s net x y0 layer
        if {![dict exists $track $net]} { error "net $net has a stub but no track" }
        set yt [dict get $track $net]
        lappend runs [list $net $x [expr {min($y0, $yt)}] [expr {max($y0, $yt)}] $layer]
    }
    foreach a $runs {
        lassign $a na xa ya1 ya2 la
        foreach b $runs {
            lassign $b nb xb yb1 yb2 lb
            if {$na ne $nb && $la eq $lb && abs($xa - $xb) < 0.8 && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
                error "stubs of $na and $nb on $la collide at x = $xa and $xb"
            }
        }
    }
    set span {}
    foreach s $stubs {
        lassign $s net x y0 layer
        set yt [dict get $track $net]
        if {$layer eq "metal2"} {
            wire metal2 0.3 $x $y0 $x $yt
            via2 $x $yt
        } else {
            wire metal4 0.4 $x $y0 $x $yt
            via3 $x $yt
        }
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        set xs [lsort -real $xs]
        set yt [dict get $track $net]
        wire metal3 $trackw [expr {[lindex $xs 0] - 0.3}] $yt [expr {[lindex $xs end] + 0.3}] $yt
    }
    return $track
}

# Label a port on metal in the top cell.
proc ::ls::pin {name layer x1 y1 x2 y2 index use} {
    bx $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.2 0 0 0 c $layer
    magic::port make $index
    magic::port use $use
    magic::port class bidirectional
}

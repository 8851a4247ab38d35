
# --- floorplan: generate, place, wire, route, label, write ----------------------------

proc ::ls::row_place {names ybase align gap} {
    # Place a list left to right from x = 0; align bottom (P row) or top (N row) at ybase.
    set x 0.0
    foreach name $names {
        set y [expr {$align eq "bottom" ? $ybase : $ybase - [height $name]}]
        place $name $x $y
        set x [expr {$x + [width $name] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc ::ls::row {spec ybase align gap} {
    # Core centred on x = 0; the left list runs leftwards from it, the right list rightwards.
    set core [dict get $spec core]
    set wcore [expr {-$gap}]
    foreach n $core { set wcore [expr {$wcore + [width $n] + $gap}] }
    set x [expr {-$wcore / 2.0}]
    set placed {}
    foreach n $core {
        set y [expr {$align eq "bottom" ? $ybase : $ybase - [height $n]}]
        place $n $x $y
        lappend placed $n [expr {[lsearch $core $n] >= [llength $core] / 2 + ([llength $core] % 2)}]
        set x [expr {$x + [width $n] + $gap}]
    }
    set xr [expr {$x - $gap}]
    set xl [expr {-$wcore / 2.0}]
    foreach n [dict get $spec left] {
        set xl [expr {$xl - $gap - [width $n]}]
        set y [expr {$align eq "bottom" ? $ybase : $ybase - [height $n]}]
        place $n $xl $y
        lappend placed $n 0
    }
    foreach n [dict get $spec right] {
        set xr [expr {$xr + $gap}]
        set y [expr {$align eq "bottom" ? $ybase : $ybase - [height $n]}]
        place $n $xr $y
        lappend placed $n 1
        set xr [expr {$xr + [width $n]}]
    }
    return $placed
}

proc ::ls::extent {names} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach n $names {
        lassign [placed_box $n] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::ls::main {} {
    variable devices
    variable prow
    variable nrow
    variable stubs
    variable pitch
    drc off
    snap internal
    cellname rename (UNNAMED) lstia_ota
    load lstia_ota
    dict for {name d} $devices {
        lassign $d gen params
        generate $name $gen $params
    }
    writeall force
    read_geometry

    # Channel nets: every net of a stub, vss lowest and vdd highest.
    set nets {}
    dict for {name d} $devices {
        foreach n [lindex $d 3] { if {$n ni $nets} { lappend nets $n } }
    }
    set nets [lsort $nets]
    set nets [concat vss [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $nets vss] vdd] vdd]
    set gap 2.2
    set margin 2.5
    set ntr [llength $nets]
    set hchan [expr {($ntr + 1) * $pitch + 2 * $margin}]
    set ycb 0.0
    set yct [expr {$ycb + $hchan}]
    set pplaced [row $prow $yct bottom $gap]
    set nplaced [row $nrow $ycb top $gap]
    lassign [extent [dict keys $pplaced]] px1 py1 px2 py2
    lassign [extent [dict keys $nplaced]] nx1 ny1 nx2 ny2
    set yvdd [expr {$py2 + 1.5}]
    set yvss [expr {$ny1 - 1.5}]

    # Wire the devices.
    foreach {placed side yrail railnet} [list $pplaced -1 $yvdd vdd $nplaced 1 $yvss vss] {
        dict for {name mirror} $placed {
            lassign [dict get $devices $name] gen params kind dnets
            switch $kind {
                nfet - pfet {
                    lassign $dnets d g s b
                    if {$b ne $railnet} { error "$name: bulk $b is not $railnet" }
                    if {$s eq $railnet || $d ne $railnet} { set far $s; set near $d } else { set far $d; set near $s }
                    wire_mos $name $far $near $g $railnet $side $yrail $mirror
                }
                res {
                    lassign $dnets r0 r1 b
                    if {$b ne "vss"} { error "$name: resistor body $b is not vss" }
                    wire_res $name $r0 $r1 $yrail $mirror
                }
                cap {
                    lassign $dnets top bot
                    wire_cap $name $top $bot
                }
            }
        }
    }

    # Rails, and straps from the channel's vdd and vss tracks to them.
    set xl [expr {min($px1, $nx1) - 3.0}]
    set xr [expr {max($px2, $nx2) + 3.0}]
    wire metal2 2.0 $xl $yvdd $xr $yvdd
    wire metal2 2.0 $xl $yvss $xr $yvss
    foreach x [list [expr {$xl + 0.5}] [expr {$xr - 0.5}]] {
        stub vdd $x $yvdd metal2
        stub vss [expr {$x + ($x < 0 ? 1.0 : -1.0)}] $yvss metal2
    }
    set track [route_channel [expr {$ycb + $margin}] [expr {$yct - $margin}] $nets]

    # One n-well over the whole P row.
    rect nwell [expr {$px1 - 0.5}] [expr {$py1 - 0.2}] [expr {$px2 + 0.5}] [expr {$py2 + 0.2}]

    # Ports, labelled on metal in the top cell.
    set k 1
    foreach p $::ls::ports {
        set use [expr {$p eq "vdd" ? "power" : $p eq "vss" ? "ground" : "signal"}]
        if {$p eq "vdd"} {
            pin $p metal2 [expr {$xl}] [expr {$yvdd - 0.9}] [expr {$xl + 2.0}] [expr {$yvdd + 0.9}] $k $use
        } elseif {$p eq "vss"} {
            pin $p metal2 [expr {$xl}] [expr {$yvss - 0.9}] [expr {$xl + 2.0}] [expr {$yvss + 0.9}] $k $use
        } else {
            set yt [dict get $track $p]
            set xs {}
            foreach s $stubs { if {[lindex $s 0] eq $p} { lappend xs [lindex $s 1] } }
            set x0 [lindex [lsort -real $xs] 0]
            pin $p metal3 [expr {$x0 - 0.3}] [expr {$yt - 0.25}] [expr {$x0 + 0.3}] [expr {$yt + 0.25}] $k $use
        }
        incr k
    }

    select top cell
    save lstia_ota
    # Into the run folder; the Makefile moves both out once Magic has exited 0.
    gds write lstia_ota.gds
    lef write lstia_ota.lef
    # The abstract names its generator on its first line, as every generated view does.
    set f [open lstia_ota.lef r]
    set lef [read $f]
    close $f
    set f [open lstia_ota.lef w]
    puts -nonewline $f "# generated by magic lef write from layout/lstia_ota.tcl; do not edit\n$lef"
    close $f
}

if {[catch {::ls::main} msg]} {
    puts stderr "lstia_ota layout: $msg"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

namespace eval ::lustersizer::lookup {
    variable pi 3.14159265358979
}

proc ::lustersizer::lookup::fail {message} {
    return -code error -errorcode LUSTERSIZER $message
}

# The grid points around value on axis: {index weight ...}, one pair on a grid point.
# Within slack (relative) of a point counts as on it. With between 0 a value between two
# points fails naming them all.
proc ::lustersizer::lookup::bracket {name value points unit where {slack 1e-9} {between 1}} {
    if {![string is double -strict $value]} {
        fail "$name \"$value\" is not a number"
    }
    set first [lindex $points 0]
    set last [lindex $points end]
    set slack [expr {$slack * max(1.0, abs($last))}]
    if {$value < $first - $slack || $value > $last + $slack} {
        if {[llength $points] == 1} {
            fail "$name $value $unit is off the only value the table holds, $first $unit ($where)"
        }
        fail "$name $value $unit is outside the table's range $first to $last $unit ($where)"
    }
    for {set i 0} {$i < [llength $points]} {incr i} {
        if {abs($value - [lindex $points $i]) <= $slack} {
            return [list $i 1.0]
        }
    }
    if {!$between} {
        fail "$name [format %.10g $value] $unit lies between the table's values [join $points {, }] $unit, and only those are looked up ($where)"
    }
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        set a [lindex $points $i]
        set b [lindex $points $i+1]
        if {$value > $a && $value < $b} {
            set f [expr {($value - $a) / double($b - $a)}]
            return [list $i [expr {1.0 - $f}] [expr {$i + 1}] $f]
        }
    }
    fail "$name $value $unit: the table's points are not in rising order ($where)"
}

# The point of one curve at gm/ID gmid: {vgs ln(id) ln(gds) cgg}, or an error with the
# curve's range. The first crossing from the top; by bisection where the curve only falls.
proc ::lustersizer::lookup::on_curve {path curve gmid what} {
    set ratios [dict get $curve gmid]
    set top [dict get $curve top]
    if {$top < 0} {
        fail "gm/ID: $what holds no row inside the weak-inversion bound"
    }
    set best [lindex $ratios $top]
    set low [lindex $ratios end]
    set last [expr {[llength $ratios] - 1}]
    set i -1
    if {$gmid <= $best && $low ne "" && $gmid >= $low} {
        if {[dict get $curve falling]} {
            set a $top
            set b $last
            while {$b - $a > 1} {
                set m [expr {($a + $b) / 2}]
                if {[lindex $ratios $m] >= $gmid} {
                    set a $m
                } else {
                    set b $m
                }
            }
            set i [expr {$a == $last ? $last - 1 : $a}]
        } else {
            for {set j $top} {$j < $last} {incr j} {
                set x [lindex $ratios $j]
                set y [lindex $ratios $j+1]
                if {$x ne "" && $y ne "" && $x >= $gmid && $gmid >= $y} {
                    set i $j
                    break
                }
            }
        }
    }
    if {$i < 0} {
        fail [format "gm/ID %s S/A is outside the range %.4g to %.4g S/A of %s" $gmid \
            [expr {$low eq "" ? $best : $low}] $best $what]
    }
    set x [lindex $ratios $i]
    set y [lindex $ratios $i+1]
    set f [expr {$x == $y ? 0.0 : ($x - $gmid) / ($x - $y)}]
    set out {}
    set here [::lustersizer::table_file::values $path $curve $i {vgs id gds cgg}]
    set next [::lustersizer::table_file::values $path $curve [expr {$i + 1}] {vgs id gds cgg}]
    foreach p $here q $next log {0 1 1 0} {
        set p [expr {abs($p)}]
        set q [expr {abs($q)}]
        if {$log} {
            set p [expr {log(max($p, 1e-300))}]
            set q [expr {log(max($q, 1e-300))}]
        }
        lappend out [expr {$p + $f * ($q - $p)}]
    }
    return $out
}

# gamma of the noise table at a device, temperature, L and gm/ID (the typical corner's).
proc ::lustersizer::lookup::gamma {noisepath device temp l gmid} {
    set table [::lustersizer::table_file::noise $noisepath]
    if {![dict exists $table lengths $device]} {
        fail "$noisepath: holds no noise rows of $device"
    }
    set temps [dict get $table temps]
    set lengths [dict get $table lengths $device]
    set sum 0.0
    foreach {ti tw} [bracket temp $temp $temps C $noisepath 1e-9 0] {
        foreach {li lw} [bracket L $l $lengths um $noisepath 1e-9 0] {
            set t [lindex $temps $ti]
            set len [lindex $lengths $li]
            if {![dict exists $table groups $device,$t,$len]} {
                fail "$noisepath: holds no noise rows of $device L $len um at $t C"
            }
            set rows [dict get $table groups $device,$t,$len]
            set points [lmap {g y} $rows {set g}]
            set values [lmap {g y} $rows {set y}]
            # the noise rows' ends are the gm/ID table's ends at the noise bias, read from
            # numbers printed to six digits, so 1e-4 of slack
            if {[catch {bracket gm/ID $gmid $points S/A "noise of $device L $len um at $t C, $noisepath" 1e-4} spots]} {
                fail "gamma: $spots"
            }
            set value 0.0
            foreach {gi gw} $spots {
                set value [expr {$value + $gw * [lindex $values $gi]}]
            }
            set sum [expr {$sum + $tw * $lw * $value}]
        }
    }
    return $sum
}

# Opens a corner's gm/ID table and the noise table in dir.
proc ::lustersizer::lookup::load {dir corner} {
    ::lustersizer::table_file::open_table [file join $dir $corner.tsv] $corner
    ::lustersizer::table_file::open_noise [file join $dir noise.tsv]
}

# A device at corner, temperature (C) and L (um) of the grid, VDS and VSB (V, magnitudes,
# interpolated) and gm/ID (S/A):
# a dict of id_w (A/um), vgs (V), gm_w and gds_w (S/um), gm_gds, ft (Hz), cgg_w (F/um) and
# gamma (from the typical corner's noise table).
proc ::lustersizer::lookup::point {dir corner device temp l vds vsb gmid} {
    variable pi
    set path [file join $dir $corner.tsv]
    set noisepath [file join $dir noise.tsv]
    foreach {var name} {temp temp l L vds VDS vsb VSB} {
        if {[catch {::lustersizer::decimal::real [set $var]} value]} {
            fail "$name \"[set $var]\" is not a number"
        }
        set $var $value
    }
    if {[catch {::lustersizer::decimal::real $gmid} value] || $value <= 0} {
        fail "gm/ID \"$gmid\" is not a positive number"
    }
    set gmid $value
    load $dir $corner
    set grid [::lustersizer::table_file::grid $path]
    if {![dict exists $grid devices $device]} {
        fail "$path: holds no device \"$device\" (devices: [join [dict keys [dict get $grid devices]] {, }])"
    }
    set lengths [dict get $grid devices $device]
    set temps [dict get $grid temps]
    set vdss [dict get $grid vds]
    set vsbs [dict get $grid vsb]
    # Temperature and L are never interpolated, because ID/W bends far from linear between
    # their points (a linear lookup at 85 C missed ngspice by 64 %).
    set sums {0.0 0.0 0.0 0.0}
    foreach {ti tw} [bracket temp $temp $temps C $path 1e-9 0] {
        foreach {li lw} [bracket L $l $lengths um "$device, $path" 1e-9 0] {
            foreach {di dw} [bracket VDS $vds $vdss V $path] {
                foreach {si sw} [bracket VSB $vsb $vsbs V $path] {
                    set at [list $device [lindex $temps $ti] [lindex $lengths $li] [lindex $vdss $di] [lindex $vsbs $si]]
                    set curve [::lustersizer::table_file::curve $path {*}$at]
                    set what "$device L [lindex $at 2] um at [lindex $at 1] C, VDS [lindex $at 3] V, VSB [lindex $at 4] V ($path)"
                    set w [expr {$tw * $lw * $dw * $sw}]
                    set sums [lmap s $sums v [on_curve $path $curve $gmid $what] {expr {$s + $w * $v}}]
                }
            }
        }
    }
    lassign $sums vgs lnid lngds cgg
    set id [expr {exp($lnid)}]
    set gm [expr {$gmid * $id}]
    set gds [expr {exp($lngds)}]
    dict create id_w $id vgs $vgs gm_w $gm gds_w $gds gm_gds [expr {$gm / $gds}] \
        ft [expr {$gm / (2 * $pi * $cgg)}] cgg_w $cgg \
        gamma [gamma $noisepath $device $temp $l $gmid]
}

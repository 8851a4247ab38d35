# grid.tcl -- the points the gm/ID tables hold, the weak-inversion bound, and the form of
# a table row, written alike by the builder and the reader. Rows have a fixed width (the
# fields padded with spaces, tab-separated), so a reader finds a curve by its offset.

namespace eval ::lustersizer::grid {
    # Lengths run from each device's shortest legal L to 4 um. VDS and VSB reach past the
    # first cut's range because the mended block puts its rail detectors there: m_dh_r at
    # VDS 1.33 V and the low-rail detector's sense side at VSB 1.0 V (schematic, seven locked
    # corners).
    variable grids {
        full {
            devices {
                nfet_01v8     {0.15 0.25 0.5 1 1.5 2 4}
                pfet_01v8     {0.15 0.25 0.5 1 1.5 2 4}
                nfet_01v8_lvt {0.15 0.25 0.5 1 1.5 2 4}
                pfet_01v8_lvt {0.35 0.5 0.75 1 1.5 2 4}
            }
            temps {-40 27 125}
            vds   {0.1 0.2 0.5 0.9 1.3 1.6}
            vsb   {0 0.2 0.4 0.6 0.8 1.0 1.2}
        }
        small {
            devices {
                nfet_01v8_lvt {0.5 1}
                pfet_01v8_lvt {0.5 1}
            }
            temps {27}
            vds   {0.5 0.9}
            vsb   {0 0.2}
        }
    }

    # every device is drawn in fingers of this width (um), one finger an instance
    variable width 5
    variable vgs_max 1.8
    variable vgs_step 0.01
    variable corners {tt ss ff sf fs}
    variable columns {device temp l vds vsb vgs id gm gds gmb cgg cgs cgd vth beyond}
    # field widths: device, the four grid voltages and lengths, VGS, each number
    variable widths {device 13 axis 4 vgs 5 number 13}

    # noise at VGS 1.8 V, at gm/ID steps of 5 S/A the curve reaches, and at its top
    variable noise {vds 0.5 vsb 0 freq 5e6 step 5}
    # Pelgrom pairs, at two areas (W = width, these lengths)
    variable mismatch {pairs 40 seed 1 lengths {0.5 2} vgs 1.2 vds 0.9}

    variable kT_q_per_K 8.617333262e-5
}

proc ::lustersizer::grid::get {name} {
    variable grids
    if {![dict exists $grids $name]} {
        error "unknown grid \"$name\" (grids: [dict keys $grids])"
    }
    return [dict get $grids $name]
}

proc ::lustersizer::grid::polarity {device} {
    switch -- $device {
        nfet_01v8 - nfet_01v8_lvt { return 1 }
        pfet_01v8 - pfet_01v8_lvt { return -1 }
    }
    error "unknown device \"$device\""
}

# the weak-inversion limit q/kT (n = 1) in S/A
proc ::lustersizer::grid::bound {temp} {
    variable kT_q_per_K
    return [expr {1.0 / ($kT_q_per_K * ($temp + 273.15))}]
}

# 1 where gm/|id| exceeds the bound or id is zero
proc ::lustersizer::grid::beyond {gm id temp} {
    set id [expr {abs($id)}]
    if {$id == 0.0} {
        return 1
    }
    return [expr {$gm / $id > [bound $temp] ? 1 : 0}]
}

proc ::lustersizer::grid::vgs_points {} {
    variable vgs_max
    variable vgs_step
    return [expr {int(round($vgs_max / $vgs_step)) + 1}]
}

# a grid voltage as a table writes it: the grid's own spelling, signed as in SPICE
proc ::lustersizer::grid::signed {value sign} {
    if {$sign > 0 || $value == 0} {
        return $value
    }
    return -$value
}

proc ::lustersizer::grid::vgs_text {index sign} {
    variable vgs_step
    variable widths
    set v [format %.2f [expr {$index * $vgs_step}]]
    if {$sign < 0 && $index > 0} {
        set v -$v
    }
    format %[dict get $widths vgs]s $v
}

# The first five fields of every row of one curve, tab-joined and padded.
proc ::lustersizer::grid::curve_key {device temp l vds vsb} {
    variable widths
    set sign [polarity $device]
    set axis [dict get $widths axis]
    set fields [list [format %-[dict get $widths device]s $device]]
    foreach value [list $temp $l [signed $vds $sign] [signed $vsb $sign]] {
        if {[string length $value] > $axis} {
            error "grid value \"$value\" is wider than a table's $axis characters"
        }
        lappend fields [format %${axis}s $value]
    }
    join $fields \t
}

# The bytes of a row, its newline included.
proc ::lustersizer::grid::row_length {} {
    variable widths
    variable columns
    expr {[dict get $widths device] + 4 * [dict get $widths axis] + [dict get $widths vgs] \
        + 8 * [dict get $widths number] + 1 + [llength $columns] - 1 + 1}
}

# The curves of a grid in table order: {device temp l vds vsb} each.
proc ::lustersizer::grid::curves {grid} {
    set out {}
    dict for {device lengths} [dict get $grid devices] {
        foreach temp [dict get $grid temps] {
            foreach l $lengths {
                foreach vds [dict get $grid vds] {
                    foreach vsb [dict get $grid vsb] {
                        lappend out [list $device $temp $l $vds $vsb]
                    }
                }
            }
        }
    }
    return $out
}

proc ::lustersizer::grid::rows {grid} {
    expr {[llength [curves $grid]] * [vgs_points]}
}

# The kit's combined model library, as the tables' header names it and as found on disk.
proc ::lustersizer::grid::models_name {} {
    return {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
}

proc ::lustersizer::grid::models_dir {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set dir [file normalize [file join $env(PDK_ROOT) sky130A libs.tech combined]]
    if {![file readable [file join $dir sky130.lib.spice]]} {
        error "no kit models at [file join $dir sky130.lib.spice]"
    }
    return $dir
}

# table_cases.tcl -- the tables of the table tests. tests/cases/tables/ holds the small
# tables that `lustersizer tables --grid small --corners tt --out tests/cases/tables` made
# (the tests check that the tool still makes them); the procedures below derive faulty and
# synthetic tables from them in a test's scratch folder. Sourced after tests/common.tcl.

namespace eval ::table_cases {
    variable small tests/cases/tables
}

proc ::table_cases::write_text {path text} {
    set chan [open $path w]
    fconfigure $chan -translation binary
    puts -nonewline $chan $text
    close $chan
}

# A copy of the small tables in dir, with the typical corner's table given by text (or the
# committed one), under the file name corner.tsv.
proc ::table_cases::folder {dir {text ""} {corner tt}} {
    variable small
    file mkdir $dir
    if {$text eq ""} {
        set text [slurp [file join $small tt.tsv]]
    }
    write_text [file join $dir $corner.tsv] $text
    file copy -force [file join $small noise.tsv] [file join $dir noise.tsv]
    return $dir
}

# The committed small table split at its column line: {head body}, head ending in the
# column line and its newline.
proc ::table_cases::parts {} {
    variable small
    set text [slurp [file join $small tt.tsv]]
    set columns "\n[join $::lustersizer::grid::columns \t]\n"
    set at [expr {[string first $columns $text] + [string length $columns]}]
    list [string range $text 0 $at-1] [string range $text $at end]
}

# The row index, in the body, of a curve's first row in the small table.
proc ::table_cases::curve_row {key} {
    set grid [::lustersizer::grid::get small]
    set i [lsearch -exact [lmap c [::lustersizer::grid::curves $grid] {::lustersizer::grid::curve_key {*}$c}] $key]
    if {$i < 0} {
        error "the small grid has no curve [string map {\t " "} $key]"
    }
    expr {$i * [::lustersizer::grid::vgs_points]}
}

# The small table with the rows from index row on replaced by rows (each a full line).
proc ::table_cases::with_rows {row rows} {
    lassign [parts] head body
    set length [::lustersizer::grid::row_length]
    set text [join $rows \n]\n
    set from [expr {$row * $length}]
    set to [expr {$from + [string length $text] - 1}]
    return $head[string replace $body $from $to $text]
}

# A synthetic curve of an nfet: gm/ID at each VGS point given by ratios (181 values), the
# current rising along VGS; the other columns fixed positive values. beyond is marked by
# the builder's own row procedure.
proc ::table_cases::curve_rows {device temp l vds vsb ratios} {
    set key [::lustersizer::grid::curve_key $device $temp $l $vds $vsb]
    set sign [::lustersizer::grid::polarity $device]
    set w $::lustersizer::grid::width
    set rows {}
    set i 0
    foreach ratio $ratios {
        set id [expr {$w * 1e-9 * exp(0.05 * $i)}]
        lappend rows [::lustersizer::tables_parse::row $key [::lustersizer::grid::vgs_text $i $sign] $sign $temp \
            $id [expr {$ratio * $id}] [expr {$id / 50.0}] [expr {$id / 5.0}] 5e-15 -3e-15 -1e-17 1e-15 1e-15 1e-19 0.45]
        incr i
    }
    return $rows
}

# gm/ID along a curve through the given {index value} points, linear between them.
proc ::table_cases::ratios {points} {
    set out {}
    for {set i 0} {$i < [::lustersizer::grid::vgs_points]} {incr i} {
        foreach {a ya} $points {b yb} [lrange $points 2 end] {
            if {$b eq ""} {
                break
            }
            if {$i >= $a && $i <= $b} {
                lappend out [expr {$ya + ($yb - $ya) * ($i - $a) / double($b - $a)}]
                break
            }
        }
    }
    return $out
}

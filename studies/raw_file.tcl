# raw_file.tcl -- ngspice ASCII raw files and the figures of a run's log, for the second
# computations under studies/. Bad input ends the script with exit 2.

proc fail {msg} {
    puts stderr "[file rootname [file tail $::argv0]]: $msg"
    exit 2
}

proc slurp {path} {
    if {![file readable $path]} { fail "$path: cannot read" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The printed figure NAME of LOG, which must be printed once.
proc figure {log name path} {
    set hits [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log]
    if {[llength $hits] != 2 || ![string is double -strict [lindex $hits 1]]} {
        fail "$path: no single '$name = number' line"
    }
    return [lindex $hits 1]
}

# An ASCII raw file: a dict of vector name -> list of values, time included.
proc read_raw {path} {
    set text [slurp $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> nvar] || ![regexp {No\. Points:\s*(\d+)} $text -> npts]} {
        fail "$path: no variable or point count (not an ngspice ASCII raw file)"
    }
    set at [string first "Variables:\n" $text]
    set vat [string first "\nValues:\n" $text]
    if {$at < 0 || $vat < 0} { fail "$path: no Variables or Values section" }
    set names {}
    foreach line [lrange [split [string range $text $at $vat] \n] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 2} { lappend names [lindex $words 1] }
    }
    if {[llength $names] != $nvar} { fail "$path: $nvar variables announced, [llength $names] named" }
    set values [regexp -all -inline {\S+} [string range $text [expr {$vat + 9}] end]]
    if {[llength $values] != $npts * ($nvar + 1)} {
        fail "$path: [llength $values] numbers for $npts points of $nvar variables (truncated?)"
    }
    set out [dict create]
    foreach n $names { dict set out $n {} }
    for {set p 0} {$p < $npts} {incr p} {
        set base [expr {$p * ($nvar + 1)}]
        if {[lindex $values $base] != $p} { fail "$path: point $p is numbered [lindex $values $base]" }
        for {set k 0} {$k < $nvar} {incr k} {
            set x [lindex $values [expr {$base + 1 + $k}]]
            if {![string is double -strict $x]} { fail "$path: point $p: '$x' is not a number" }
            dict lappend out [lindex $names $k] $x
        }
    }
    return $out
}

# The vector NAME of RAW, read from PATH.
proc vector {raw name path} {
    if {![dict exists $raw $name]} { fail "$path: no vector $name" }
    return [dict get $raw $name]
}

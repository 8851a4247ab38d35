# read_raw.tcl -- a second reading of benches startup and ramp: the start-up times worked
# out again in Tcl from the waveforms that the bench's run wrote (startup.raw or ramp.raw,
# ngspice ASCII) and the enabled values that its log printed, against the figures of the
# same log.
#
#   tclsh studies/start_up/read_raw.tcl RUN_FOLDER
#
# RUN_FOLDER: a run of bench startup or ramp, e.g. build/signoff/lstia/spec/startup/tt_27.
# The starts, their event times and the window come from lib/lustersizer/emit_benches.tcl,
# as the bench was emitted. The method differs from the bench's: each point is tested in Tcl,
# and the time is the midpoint between the last point out of band and the next one (the
# bench interpolates the band's edge). Prints, a start a line: name, bench figure, this
# reading, their difference in %. Exits 1 when a difference exceeds 5 %, 2 on bad input.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib lustersizer emit_benches.tcl]

proc fail {msg} {
    puts stderr "read_raw: $msg"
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
        if {[llength $line] >= 2} { lappend names [lindex $line 1] }
    }
    if {[llength $names] != $nvar} { fail "$path: $nvar variables announced, [llength $names] named" }
    set values [string range $text [expr {$vat + 9}] end]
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

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh studies/start_up/read_raw.tcl RUN_FOLDER"
    exit 2
}
set dir [lindex $argv 0]
set benches [lmap bench {startup ramp} {
    expr {[file exists [file join $dir $bench.raw]] ? $bench : [continue]}
}]
if {[llength $benches] != 1} {
    fail "$dir: not one of startup.raw and ramp.raw"
}
set bench [lindex $benches 0]
set log [slurp [file join $dir run.log]]
set raw [read_raw [file join $dir $bench.raw]]
set refcm [figure $log vocm_on_v [file join $dir run.log]]
set refdm [expr {[figure $log vdm_on_mv [file join $dir run.log]] / 1e3}]
set window [dict get $::lustersizer::emit_benches::startup_run window]
set time [dict get $raw time]
set worst 0
dict for {name c} [::lustersizer::emit_benches::raw_starts $bench] {
    set t0 [expr {[dict get $c at] * 1e-6}]
    set t1 [expr {$t0 + $window * 1e-6}]
    set bench [figure $log ${name}_us [file join $dir run.log]]
    set cm [dict get $raw cm_$name]
    set dm [dict get $raw dm_$name]
    set last -1
    set end -1
    for {set p 0} {$p < [llength $time]} {incr p} {
        set t [lindex $time $p]
        if {$t < $t0 || $t > $t1} { continue }
        set end $p
        if {abs([lindex $cm $p] - $refcm) > 0.01 * abs($refcm) || abs([lindex $dm $p] - $refdm) > 1e-3} {
            set last $p
        }
    }
    if {$end < 0 || $last == $end || [lindex $time end] < $t1 - 1e-12} {
        set mine $window
    } elseif {$last < 0} {
        set mine 0
    } else {
        set mine [expr {(([lindex $time $last] + [lindex $time $last+1]) / 2 - $t0) * 1e6}]
    }
    set diff [expr {$bench == 0 && $mine == 0 ? 0 : 100 * abs($mine - $bench) / max(abs($bench), abs($mine))}]
    set worst [expr {max($worst, $diff)}]
    puts [format "%-8s bench %.4f us  raw %.4f us  %.2f %%" $name $bench $mine $diff]
}
exit [expr {$worst > 5}]

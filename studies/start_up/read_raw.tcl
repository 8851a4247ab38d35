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

set studies [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname $studies] lib lustersizer emit_benches.tcl]
source [file join $studies raw_file.tcl]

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
set rawpath [file join $dir $bench.raw]
set raw [read_raw $rawpath]
set refcm [figure $log vocm_on_v [file join $dir run.log]]
set refdm [expr {[figure $log vdm_on_mv [file join $dir run.log]] / 1e3}]
set window [dict get $::lustersizer::emit_benches::startup_run window]
set time [vector $raw time $rawpath]
set worst 0
dict for {name c} [::lustersizer::emit_benches::raw_starts $bench] {
    set t0 [expr {[dict get $c at] * 1e-6}]
    set t1 [expr {$t0 + $window * 1e-6}]
    set bench [figure $log ${name}_us [file join $dir run.log]]
    set cm [vector $raw cm_$name $rawpath]
    set dm [vector $raw dm_$name $rawpath]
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

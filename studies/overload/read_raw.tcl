# read_raw.tcl -- a second reading of bench overload: sign_ok and recover_us worked out again
# in Tcl from the waveforms that the bench's run wrote (overload.raw, ngspice ASCII) and the
# enabled values that its log printed, against the figures of the same log.
#
#   tclsh studies/overload/read_raw.tcl RUN_FOLDER
#
# RUN_FOLDER: a run of bench overload, e.g. build/signoff/lstia/spec/overload/tt_27. The step,
# the sign's window and the recovery window come from overload_run in
# lib/lustersizer/emit_benches.tcl, as the bench was emitted. Each point is tested in Tcl, and
# the recovery time is the midpoint between the last point out of band and the next one (the
# bench interpolates the band's edge). Prints, a figure a line: name, bench figure, this
# reading, their difference. Exits 1 when sign_ok differs, or when recover_us differs by more
# than 5 % and also by more than half the bench's largest step (tmax, 20 ns, so 0.01 us), the
# most that the midpoint and the interpolation can part. Exits 2 on bad input.

set studies [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname $studies] lib lustersizer emit_benches.tcl]
source [file join $studies raw_file.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh studies/overload/read_raw.tcl RUN_FOLDER"
    exit 2
}
set dir [lindex $argv 0]
if {![file isdirectory $dir]} { fail "$dir: no such folder" }

# the run
set logpath [file join $dir run.log]
set rawpath [file join $dir overload.raw]
set log [slurp $logpath]
set raw [read_raw $rawpath]
set time [vector $raw time $rawpath]
set cm [vector $raw cm_ov $rawpath]
set dm [vector $raw dm_ov $rawpath]
set refcm [figure $log vocm_on_v $logpath]
set refdm [expr {[figure $log vdm_on_mv $logpath] / 1e3}]
set bench_sign [figure $log sign_ok $logpath]
if {$bench_sign != 0 && $bench_sign != 1} { fail "$logpath: sign_ok is $bench_sign, neither 0 nor 1" }
set bench_recover [figure $log recover_us $logpath]

# windows, seconds
dict with ::lustersizer::emit_benches::overload_run {}
set sign_from [expr {($step + $sign_after) * 1e-6}]
set release [expr {($step + $on) * 1e-6}]
set window_end [expr {($step + $on + $after) * 1e-6}]
set floor_us [expr {$tmax / 2e3}]
# Points within 1 fs of a window's edge count as inside. The release is a breakpoint of the
# drive, so a point lies on it, and the raw file prints its time to 16 digits only.
set edge 1e-15
set stopped [expr {[lindex $time end] < $window_end - 1e-12}]

# sign over the step
set inside 0
set wrong 0
foreach t $time x $dm {
    if {$t < $sign_from - $edge || $t > $release + $edge} { continue }
    incr inside
    if {$x <= 0} { incr wrong }
}
if {[lindex $time end] < $release - 1e-12} {
    set sign 0
    set why "the run stopped at [format %.4f [expr {[lindex $time end] * 1e6}]] us"
} elseif {!$inside} {
    set sign 0
    set why "no point in the window"
} elseif {$wrong} {
    set sign 0
    set why "dm_ov not positive at $wrong of $inside points"
} else {
    set sign 1
    set why "dm_ov positive at $inside points"
}

# recovery after the release
set last -1
set final -1
for {set p 0} {$p < [llength $time]} {incr p} {
    set t [lindex $time $p]
    if {$t < $release - $edge || $t > $window_end + $edge} { continue }
    set final $p
    if {abs([lindex $cm $p] - $refcm) > 0.01 * abs($refcm) || abs([lindex $dm $p] - $refdm) > 1e-3} {
        set last $p
    }
}
if {$final < 0 || $last == $final || $stopped} {
    set recover $after
} elseif {$last < 0} {
    set recover 0
} else {
    set recover [expr {(([lindex $time $last] + [lindex $time $last+1]) / 2 - $release) * 1e6}]
}

# against the bench
set sign_differs [expr {$bench_sign != $sign}]
set diff_us [expr {abs($recover - $bench_recover)}]
set diff_pct [expr {$diff_us == 0 ? 0 : 100 * $diff_us / max(abs($bench_recover), abs($recover))}]
set recover_differs [expr {$diff_pct > 5 && $diff_us > $floor_us}]
puts [format "%-10s bench %d  raw %d  %s (%s)" sign_ok [expr {int($bench_sign)}] $sign \
    [expr {$sign_differs ? "differs" : "agrees"}] $why]
puts [format "%-10s bench %.4f us  raw %.4f us  %.2f %% (%.4f us)" recover_us $bench_recover $recover $diff_pct $diff_us]
exit [expr {$sign_differs || $recover_differs}]

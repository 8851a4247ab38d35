# studies.test -- studies/start_up/read_raw.tcl, the second reading of benches startup and
# ramp, on made-up run folders: an ASCII raw file of the starts (the common mode a ramp from
# 0.9 V that enters 1 % of 0.8 V 0.92 us after its start, the differential output 0) and a
# log with the bench's figures.
source [file join [file dirname [info script]] common.tcl]

# Writes a run folder DIR of BENCH (startup or ramp): points every 10 ns from 0 to 5 us;
# each start's ramp begins at its event time (1 us for startup and ramp, 0 for the
# releases). FIGURES: the log's figures of the starts, name -> us; DROP: lines of the raw
# file left off at its end.
proc raw_folder {dir figures {drop 0} {bench startup}} {
    set starts [::lustersizer::emit_benches::raw_starts $bench]
    set names {}
    dict for {name c} $starts { lappend names cm_$name dm_$name }
    set npts 501
    set lines [list "Title: made-up start-up" "Date: none" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [expr {[llength $names] + 1}]" "No. Points: $npts" "Variables:" "\t0\ttime\ttime"]
    set k 1
    foreach n $names { lappend lines "\t$k\t$n\tvoltage"; incr k }
    lappend lines "Values:"
    for {set p 0} {$p < $npts} {incr p} {
        set t [expr {$p * 1e-8}]
        lappend lines " $p\t$t"
        dict for {name c} $starts {
            set t0 [expr {[dict get $c at] * 1e-6}]
            set x [expr {min(max(($t - $t0) / 1e-6, 0), 1)}]
            lappend lines "\t[expr {0.9 - 0.1 * $x}]" "\t0"
        }
    }
    set f [open [file join $dir $bench.raw] w]
    puts $f [join [lrange $lines 0 end-$drop] \n]
    close $f
    set log [list "vocm_on_v = 8.0e-01" "vdm_on_mv = 0"]
    dict for {name us} $figures { lappend log "${name}_us = $us" }
    set f [open [file join $dir run.log] w]
    puts $f [join $log \n]
    close $f
}

proc read_raw {dir} {
    run_in $::root {} [info nameofexecutable] studies/start_up/read_raw.tcl $dir
}

set ::good {startup 0.92 out_lo 0.92 out_hi 0.92 o1_lo 0.92 o1_hi 0.92}

test raw-agrees {figures that the waveforms bear out: exit 0, each within a step} -body {
    set dir [scratch agrees]
    raw_folder $dir $::good
    lassign [read_raw $dir] code out
    set near [lmap {- v} [regexp -all -inline {raw (\S+) us} $out] { expr {abs($v - 0.92) <= 0.01} }]
    list $code $near
} -result {0 {1 1 1 1 1}}

test raw-ramp {a run of bench ramp, its one start borne out: exit 0} -body {
    set dir [scratch ramp]
    raw_folder $dir {ramp 0.92} 0 ramp
    lassign [read_raw $dir] code out
    list $code [regexp {^ramp +bench 0.9200 us +raw 0.9(1|2)\d\d us} $out]
} -result {0 1}

test raw-ramp-disagrees {bench ramp's figure 10 % off: exit 1} -body {
    set dir [scratch ramp_disagrees]
    raw_folder $dir {ramp 1.012} 0 ramp
    lindex [read_raw $dir] 0
} -result 1

test raw-both {a folder with both raw files: exit 2} -body {
    set dir [scratch both]
    raw_folder $dir $::good
    raw_folder $dir {ramp 0.92} 0 ramp
    lassign [read_raw $dir] code out err
    list $code [string match "*not one of*" $err]
} -result {2 1}

test raw-disagrees {a figure 10 % off (1.012 us): exit 1} -body {
    set dir [scratch disagrees]
    raw_folder $dir [dict replace $::good o1_hi 1.012]
    lindex [read_raw $dir] 0
} -result 1

test raw-disagrees-low {a figure 10 % off the other way (0.828 us): exit 1} -body {
    set dir [scratch disagrees_low]
    raw_folder $dir [dict replace $::good startup 0.828]
    lindex [read_raw $dir] 0
} -result 1

test raw-truncated {a raw file cut short: exit 2, one line naming the file} -body {
    set dir [scratch truncated]
    raw_folder $dir $::good 5
    lassign [read_raw $dir] code out err
    list $code [string match "*startup.raw*truncated*" $err]
} -result {2 1}

test raw-no-log {no run.log: exit 2} -body {
    set dir [scratch nolog]
    raw_folder $dir $::good
    file delete [file join $dir run.log]
    lassign [read_raw $dir] code out err
    list $code [string match "*run.log*cannot read*" $err]
} -result {2 1}

test raw-figure-missing {a start's figure missing from the log: exit 2} -body {
    set dir [scratch nofigure]
    raw_folder $dir [dict remove $::good o1_hi]
    lassign [read_raw $dir] code out err
    list $code [string match "*o1_hi_us*" $err]
} -result {2 1}

cleanupTests

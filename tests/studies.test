# studies.test -- the studies' scripts on made-up inputs. The second readings of benches
# startup, ramp and overload (studies/*/read_raw.tcl) get run folders: an ASCII raw file in
# which the common mode is a ramp from 0.9 V that enters 1 % of 0.8 V 0.92 us after its
# start, and a log with the bench's figures. studies/overload/table.tcl gets values.csv files.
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

# A run folder of bench overload: points every 10 ns from 0 to STOP us. The differential
# output is 1 V from 0.11 us to the release at 2.1 us and 0 V elsewhere, but -1 V at the
# points WRONG. The common mode is 0.9 V until a ramp that starts LAG us after the release,
# so it enters 1 % of 0.8 V 0.925 us after the release at the default lag (midway between
# two points). FIGURES: the log's figures, name -> value; VECTORS: the ones written; DROP:
# lines of the raw file left off at its end.
proc overload_folder {dir figures args} {
    set o [dict merge {wrong {} lag 0.005 stop 6.1 vectors {cm_ov dm_ov} drop 0} $args]
    dict with o {}
    set npts [expr {round($stop * 100) + 1}]
    set lines [list "Title: made-up overload" "Date: none" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [expr {[llength $vectors] + 1}]" "No. Points: $npts" "Variables:" "\t0\ttime\ttime"]
    set k 1
    foreach n $vectors { lappend lines "\t$k\t$n\tnotype"; incr k }
    lappend lines "Values:"
    for {set p 0} {$p < $npts} {incr p} {
        set t [expr {$p * 1e-8}]
        set x [expr {min(max(($t - (2.1 + $lag) * 1e-6) / 1e-6, 0), 1)}]
        set wave [dict create cm_ov [expr {0.9 - 0.1 * $x}] \
            dm_ov [expr {$p in $wrong ? -1 : $p >= 11 && $p <= 210 ? 1 : 0}]]
        lappend lines " $p\t$t" {*}[lmap n $vectors { string cat \t [dict get $wave $n] }]
    }
    set f [open [file join $dir overload.raw] w]
    puts $f [join [lrange $lines 0 end-$drop] \n]
    close $f
    set log [list "vocm_on_v = 8.0e-01" "vdm_on_mv = 0"]
    dict for {name value} $figures { lappend log "$name = $value" }
    set f [open [file join $dir run.log] w]
    puts $f [join $log \n]
    close $f
}

proc overload_raw {dir} {
    run_in $::root {} [info nameofexecutable] studies/overload/read_raw.tcl $dir
}

# A folder NAME with the log's recover_us at US, read; returns the exit code.
proc recover_code {name us args} {
    set dir [scratch $name]
    overload_folder $dir [list sign_ok 1 recover_us $us] {*}$args
    lindex [overload_raw $dir] 0
}

test overload-agrees {figures that the waveforms bear out: exit 0, 0.925 us} -body {
    set dir [scratch ov_agrees]
    overload_folder $dir {sign_ok 1.0000000000e+00 recover_us 9.25e-01}
    lassign [overload_raw $dir] code out
    list $code [regexp {sign_ok +bench 1 +raw 1 +agrees} $out] [regexp {recover_us +bench 0.9250 us +raw 0.9250 us} $out]
} -result {0 1 1}

test overload-sign-differs {sign_ok 0 in the log, positive throughout in the waveform: exit 1} -body {
    set dir [scratch ov_sign]
    overload_folder $dir {sign_ok 0 recover_us 0.925}
    lindex [overload_raw $dir] 0
} -result 1

test overload-wrong-point {one point of wrong sign at 1 us: the log's 1 exits 1, its 0 exits 0} -body {
    set dir [scratch ov_wrong]
    overload_folder $dir {sign_ok 1 recover_us 0.925} wrong 100
    set one [lindex [overload_raw $dir] 0]
    overload_folder $dir {sign_ok 0 recover_us 0.925} wrong 100
    list $one [lindex [overload_raw $dir] 0]
} -result {1 0}

test overload-stopped {a run stopped at 1.5 us: sign 0, recovery 4 us, as the bench gives} -body {
    set dir [scratch ov_stopped]
    overload_folder $dir {sign_ok 0 recover_us 4} stop 1.5
    lassign [overload_raw $dir] code out
    list $code [regexp {raw 0 +agrees} $out] [regexp {raw 4.0000 us} $out]
} -result {0 1 1}

test overload-recover-10 {recover_us 10 % off each way (1.0175 and 0.8325 us): exit 1} -body {
    list [recover_code ov_high 1.0175] [recover_code ov_low 0.8325]
} -result {1 1}

# against 0.925 us: 0.975 is 5.13 % off, 0.970 4.64 %, 0.878 5.08 %, 0.880 4.86 %
test overload-recover-5 {recover_us just over and just under 5 % off, each way: exit 1 and 0} -body {
    lmap us {0.975 0.970 0.878 0.880} { recover_code ov_[string map {. _} $us] $us }
} -result {1 0 1 0}

# the ramp 0.9 us earlier: 0.025 us
test overload-recover-small {near 0, over 5 % off: 0.009 us off exits 0, 0.011 us off exits 1} -body {
    list [recover_code ov_small_in 0.034 lag -0.895] [recover_code ov_small_out 0.036 lag -0.895]
} -result {0 1}

test overload-truncated {a raw file cut short: exit 2, one line naming the file} -body {
    set dir [scratch ov_truncated]
    overload_folder $dir {sign_ok 1 recover_us 0.925} drop 5
    lassign [overload_raw $dir] code out err
    list $code [string match "*overload.raw*truncated*" $err] [llength [split [string trim $err] \n]]
} -result {2 1 1}

test overload-no-log {no run.log: exit 2} -body {
    set dir [scratch ov_nolog]
    overload_folder $dir {sign_ok 1 recover_us 0.925}
    file delete [file join $dir run.log]
    lassign [overload_raw $dir] code out err
    list $code [string match "*run.log*cannot read*" $err]
} -result {2 1}

test overload-no-folder {a folder that is not there: exit 2} -body {
    lassign [overload_raw [file join $::run nowhere]] code out err
    list $code [string match "*nowhere*" $err]
} -result {2 1}

test overload-figure-missing {recover_us missing from the log: exit 2} -body {
    set dir [scratch ov_nofigure]
    overload_folder $dir {sign_ok 1}
    lassign [overload_raw $dir] code out err
    list $code [string match "*recover_us*" $err]
} -result {2 1}

test overload-figure-garbled {sign_ok not a number, or 0.5: exit 2} -body {
    set dir [scratch ov_garbled]
    overload_folder $dir {sign_ok yes recover_us 0.925}
    set word [lindex [overload_raw $dir] 0]
    overload_folder $dir {sign_ok 0.5 recover_us 0.925}
    list $word [lindex [overload_raw $dir] 0]
} -result {2 2}

test overload-vector-missing {no dm_ov in the raw file: exit 2} -body {
    set dir [scratch ov_novector]
    overload_folder $dir {sign_ok 1 recover_us 0.925} vectors cm_ov
    lassign [overload_raw $dir] code out err
    list $code [string match "*no vector dm_ov*" $err]
} -result {2 1}

# A values.csv at PATH, as signoff writes it (CRLF), of the lines ROWS: row where value.
proc values_csv {path rows} {
    set f [open $path w]
    fconfigure $f -translation crlf
    puts $f row,where,value,unit,netlist
    foreach {row where value} $rows {
        set unit [dict get {overload_sign "" overload_recovery us noise_tia nV/rtHz} $row]
        puts $f "$row,$where,$value,$unit,layout"
    }
    close $f
}

proc table {args} {
    run_in $::root {} [info nameofexecutable] studies/overload/table.tcl {*}$args
}

# The worst line's cases.
proc worst_cases {out} {
    set line [lindex [regexp -all -inline -line {^\| worst \|.*$} $out] 0]
    lmap cell [lrange [split $line |] 2 end-1] { lindex [string trim $cell] 0 }
}

test table-worst-first {the worse case first in each row: a in each, exit 0} -body {
    set path [file join [scratch table_first] values.csv]
    values_csv $path {overload_sign a 0 overload_sign b 1 overload_recovery a 4 overload_recovery b 0.5
        noise_tia a 5.8 noise_tia b 4.7}
    lassign [table $path] code out
    list $code [worst_cases $out] [string match "*generated by studies/overload/table.tcl*" [lindex [split $out \n] 0]]
} -result {0 {a a a} 1}

test table-worst-last {the worse case last in each row: b in each} -body {
    set path [file join [scratch table_last] values.csv]
    values_csv $path {overload_sign a 1 overload_sign b 0 overload_recovery a 0.5 overload_recovery b 4
        noise_tia a 4.7 noise_tia b 5.8}
    worst_cases [lindex [table $path] 1]
} -result {b b b}

test table-tie {equal figures: the first in file order} -body {
    set path [file join [scratch table_tie] values.csv]
    values_csv $path {overload_sign b 1 overload_sign a 1 overload_recovery b 0.5 overload_recovery a 0.5
        noise_tia b 4.7 noise_tia a 4.7}
    worst_cases [lindex [table $path] 1]
} -result {b b b}

test table-missing {overload_recovery missing at b: "none" in its line and the worst line, exit 1} -body {
    set path [file join [scratch table_missing] values.csv]
    values_csv $path {overload_sign a 1 overload_sign b 1 overload_recovery a 0.5 noise_tia a 4.7 noise_tia b 4.8}
    lassign [table $path] code out
    list $code [regexp -line {^\| b \| 1 \| none \| 4.8 \|$} $out] [worst_cases $out]
} -result {1 1 {a none b}}

test table-other-rows {another row's places (bench cm at 1.71 V) stay out of the table: exit 0} -body {
    set path [file join [scratch table_other] values.csv]
    set f [open $path w]
    fconfigure $f -translation crlf
    puts $f "row,where,value,unit,netlist\nstage1_cm_gain_supply,a vdd=1.71,14.3,V/V,layout"
    puts $f "overload_sign,a,1,,layout\noverload_recovery,a,0.5,us,layout\nnoise_tia,a,4.7,nV/rtHz,layout"
    close $f
    lassign [table $path] code out
    list $code [regexp {vdd=1.71} $out] [worst_cases $out]
} -result {0 0 {a a a}}

test table-garbled {a value that is not a number: exit 2, one line naming file and line} -body {
    set path [file join [scratch table_garbled] values.csv]
    values_csv $path {overload_sign a 1 overload_recovery a 0.5x noise_tia a 4.7}
    lassign [table $path] code out err
    list $code [string match "*values.csv:3: overload_recovery*" $err] [llength [split [string trim $err] \n]]
} -result {2 1 1}

test table-header {a file that is not a values.csv of signoff: exit 2} -body {
    set path [file join [scratch table_header] values.csv]
    set f [open $path w]
    puts $f "row,value\noverload_sign,1"
    close $f
    lassign [table $path] code out err
    list $code [string match "*values.csv:1: *header*" $err]
} -result {2 1}

test table-two-files {two files: each case named with its file, the worst over both} -body {
    set dir [scratch table_two]
    values_csv [file join $dir one.csv] {overload_sign a 1 overload_recovery a 0.5 noise_tia a 4.7}
    values_csv [file join $dir two.csv] {overload_sign a 1 overload_recovery a 0.7 noise_tia a 4.6}
    lassign [table [file join $dir one.csv] [file join $dir two.csv]] code out
    list $code [lmap cell [worst_cases $out] { file tail $cell }] [regexp -all -line {^\| a \(} $out]
} -result {0 {a a a} 2}

cleanupTests

# ideal elements in these test decks only, never in a signed-off block
source [file join [file dirname [info script]] common.tcl]

# Runs a made-up loop gain v(t) = gain * num / den through the crossover lines; returns
# the log. STAGES: the netlist lines that make v(t) from the AC source vin on node a.
proc crossover_run {name stages} {
    set dir [scratch xo-$name]
    set deck [list "* made-up loop gain: $name" "vin a 0 dc 0 ac 1" {*}$stages \
        ".control" "ac dec 40 1e3 1e10" "let tl = v(t)" \
        {*}[::lustersizer::emit_benches::crossover tl pm_deg fu_mhz sign_1k] ".endc" ".end"]
    set tool [auto_execok ngspice]
    if {$tool eq ""} { error "ngspice is not on PATH" }
    set f [open [file join $dir deck.sp] w]
    puts $f [join $deck \n]
    close $f
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$tool -b deck.sp >& deck.log << ""}]
    cd $here
    set log [slurp [file join $dir deck.log]]
    if {$status || [regexp -nocase -line {^\s*error} $log]} {
        error "ngspice failed on $name: see [file join $dir deck.log]"
    }
    return $log
}

# Runs DECK (a list of lines) through ngspice in a scratch folder NAME; returns the log, or
# an error when ngspice exits non-zero or prints an error line.
proc deck_run {name deck} {
    set dir [scratch $name]
    set tool [auto_execok ngspice]
    if {$tool eq ""} { error "ngspice is not on PATH" }
    set f [open [file join $dir deck.sp] w]
    puts $f [join $deck \n]
    close $f
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$tool -b deck.sp >& deck.log << ""}]
    cd $here
    set log [slurp [file join $dir deck.log]]
    if {$status || [regexp -nocase -line {^\s*error} $log]} {
        error "ngspice failed on $name: see [file join $dir deck.log]"
    }
    return $log
}

# A printed figure of a log; an error when it is printed other than once.
proc printed_value {log name} {
    set hits [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log]
    if {[llength $hits] != 2} { error "$name is printed [expr {[llength $hits] / 2}] times" }
    return [lindex $hits 1]
}

# Two real poles: T = a0 / ((1 + s/p1)(1 + s/p2)), p1 = 10 kHz, p2 = 10 MHz.
proc two_pole {a0} {
    list "e1 b 0 a 0 $a0" "r1 b c 1k" "c1 c 0 15.9155n" "e2 d 0 c 0 1" "r2 d t 1k" "c2 t 0 15.9155p"
}

# The crossover of T above, solved by bisection, and its phase margin.
proc two_pole_answer {a0} {
    set lo 1e3; set hi 1e10
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($lo * $hi)}]
        set mag [expr {$a0 / sqrt((1 + ($f / 1e4) ** 2) * (1 + ($f / 1e7) ** 2))}]
        if {$mag > 1} { set lo $f } else { set hi $f }
    }
    set pi [expr {acos(-1)}]
    set ph [expr {-(atan($f / 1e4) + atan($f / 1e7)) * 180 / $pi}]
    list [expr {180 + $ph}] [expr {$f / 1e6}]
}

test crossover-one {one crossover: the margin and fu of a two-pole loop, as solved by hand} -body {
    set log [crossover_run one [two_pole 1000]]
    lassign [two_pole_answer 1000] pm fu
    list [expr {abs([printed_value $log pm_deg] - $pm) < 0.2}] \
        [expr {abs([printed_value $log fu_mhz] / $fu - 1) < 0.01}] [expr {[printed_value $log sign_1k]}] \
        [format %.1f $pm]
} -result {1 1 1.0 51.9}

test crossover-none {no crossover: the figure 0, which fails a row, and an echo line} -body {
    set log [crossover_run none [two_pole 0.5]]
    list [expr {[printed_value $log pm_deg]}] [regexp {crosses 1 0 times} $log]
} -result {0.0 1}

# A band-pass with a peak gain of 10 above 1 at 1 MHz: |T| crosses 1 twice.
test crossover-two {two crossovers: the figure 0 and an echo line} -body {
    set log [crossover_run two [list "e1 b 0 a 0 20" "c1 b c 1.59155n" "r1 c 0 10" "r2 c t 1k" "c2 t 0 159.155p"]]
    list [expr {[printed_value $log pm_deg]}] [regexp {crosses 1 2 times} $log]
} -result {0.0 1}

test crossover-positive-feedback {a loop that is positive feedback at the first point: the figure 0} -body {
    set log [crossover_run positive [two_pole -1000]]
    list [expr {[printed_value $log sign_1k]}] [expr {[printed_value $log pm_deg]}] [regexp {positive feedback} $log]
} -result {-1.0 0.0 1}

test crossover-margin-order {margins of 60 and 30 deg come out unequal, each its own} -body {
    # Second pole at 10 MHz: gains 1000 and 10000 give crossovers where the pole costs
    # less and more phase; the larger gain must print the smaller margin.
    set a [printed_value [crossover_run gain1k [two_pole 1000]] pm_deg]
    set b [printed_value [crossover_run gain10k [two_pole 10000]] pm_deg]
    list [expr {$a > $b}] [format %.0f [lindex [two_pole_answer 10000] 0]]
} -result {1 18}

# The start-up lines on made-up waveforms: the common mode on node cm (PWL), the
# differential output on node dm, against 0.8 V and 0 V; a 10 ns step, so each figure must
# lie within 0.01 us of the answer worked out from the waveform's corners. T0 and T1: the
# window, us. PRE: control lines before the transient.
proc settle_run {name cm dm t0 t1 {pre {}}} {
    set deck [list "* made-up start-up: $name" "vcm cm 0 pwl($cm)" "rcm cm 0 1k" "vdm dm 0 pwl($dm)" \
        "rdm dm 0 1k" ".control" {*}$pre "tran 10n 5u 0 10n" \
        {*}[::lustersizer::emit_benches::settle v(cm) v(dm) 0.8 0 ${t0}e-6 ${t1}e-6 st_us] \
        "print st_us" ".endc" ".end"]
    format %.4f [printed_value [deck_run st-$name $deck] st_us]
}

# Within one 10 ns step of the answer.
proc near {value answer} {
    expr {abs($value - $answer) <= 0.01}
}

test settle-cm-last {the common mode settles last: it enters 1 % (0.808 V) at 1.92 us} -body {
    set v [settle_run cm_last "0 0.9 1u 0.9 2u 0.8 5u 0.8" "0 0.01 1u 0.01 1.5u 0 5u 0" 0 5]
    list [near $v 1.92] $v
} -match glob -result {1 *}

test settle-dm-last {the differential output settles last: it enters 1 mV at 1.9 us} -body {
    set v [settle_run dm_last "0 0.9 1u 0.9 1.5u 0.8 5u 0.8" "0 0.01 1u 0.01 2u 0 5u 0" 0 5]
    list [near $v 1.9] $v
} -match glob -result {1 *}

test settle-leaves {in band at 0.92 us, out again at 2.016 us, back at 2.92 us: the last entry counts} -body {
    set v [settle_run leaves "0 0.9 1u 0.8 2u 0.8 2.1u 0.85 2.5u 0.85 3u 0.8 5u 0.8" "0 0 5u 0" 0 5]
    list [near $v 2.92] $v
} -match glob -result {1 *}

test settle-from-window {timed from the window's start: the common mode enters 1 % at 1.92 us, the window opens at 1 us} -body {
    set v [settle_run from_window "0 0.9 1u 0.9 2u 0.8 5u 0.8" "0 0 5u 0" 1 5]
    list [near $v 0.92] $v
} -match glob -result {1 *}

test settle-never {never in band: the window's length, 3 us} -body {
    settle_run never "0 0.9 5u 0.9" "0 0 5u 0" 1 4
} -result 3.0000

test settle-end-cm-past {ends 1.1 % off (0.8088 V): the window's length} -body {
    settle_run cm_past "0 0.9 1u 0.8088 5u 0.8088" "0 0 5u 0" 0.5 4.5
} -result 4.0000

test settle-end-cm-inside {ends 0.9 % off (0.8072 V): it enters 1 % at 0.991 us} -body {
    set v [settle_run cm_inside "0 0.9 1u 0.8072 5u 0.8072" "0 0 5u 0" 0 4.5]
    list [near $v [expr {(0.9 - 0.808) / (0.9 - 0.8072)}]] $v
} -match glob -result {1 *}

test settle-end-dm-past {the differential output ends 1.1 mV off: the window's length} -body {
    settle_run dm_past "0 0.8 5u 0.8" "0 0.01 1u 0.0011 5u 0.0011" 0.5 4.5
} -result 4.0000

test settle-end-dm-inside {the differential output ends 0.9 mV off: it enters 1 mV at 0.989 us} -body {
    set v [settle_run dm_inside "0 0.8 5u 0.8" "0 0.01 1u 0.0009 5u 0.0009" 0 4.5]
    list [near $v [expr {(0.01 - 0.001) / (0.01 - 0.0009)}]] $v
} -match glob -result {1 *}

test settle-in-band {in band throughout: 0} -body {
    settle_run in_band "0 0.801 5u 0.801" "0 0 5u 0" 0 4
} -result 0.0000

test settle-stopped {a run stopped after 50 points, short of the window's end: the window's length} -body {
    settle_run stopped "0 0.9 1u 0.9 2u 0.8 5u 0.8" "0 0 5u 0" 0 4 {"stop after 50"}
} -result 4.0000

test settle-missing-vector {a waveform that is not there fails the run} -body {
    deck_run st-missing [list "* made-up start-up: missing" "vcm cm 0 pwl(0 0.8 5u 0.8)" "rcm cm 0 1k" \
        ".control" "tran 10n 5u 0 10n" \
        {*}[::lustersizer::emit_benches::settle v(cm) v(nowhere) 0.8 0 0 4e-6 st_us] "print st_us" ".endc" ".end"]
} -returnCodes error -match glob -result {ngspice failed on st-missing*}

# Two cycles of 2 us, each on for its last 1 us (windows 1-2 us and 3-4 us): the common
# mode enters 1 % 0.3 us and 0.6 us into them, or 0.6 us and 0.3 us.
proc cycles_run {name cm} {
    set deck [list "* made-up burst: $name" "vcm cm 0 pwl($cm)" "rcm cm 0 1k" "vdm dm 0 0" "rdm dm 0 1k" \
        ".control" "tran 10n 4u 0 10n" \
        {*}[::lustersizer::emit_benches::cycles 2 2 1 v(cm) v(dm) 0.8 0] \
        "print startup_us worst_cycle first_cycle_us" ".endc" ".end"]
    set log [deck_run cy-$name $deck]
    lmap n {startup_us worst_cycle first_cycle_us} { format %.2f [printed_value $log $n] }
}

# A ramp of 0.1 V a us from 0.9 V enters 1 % (0.808 V) 0.92 us after it starts.
test cycles-second-worse {the second cycle settles later: worst 0.6 us, cycle 2} -body {
    cycles_run second "0 0.9 0.38u 0.9 1.38u 0.8 2.2u 0.8 2.3u 0.9 2.68u 0.9 3.68u 0.8 4u 0.8"
} -result {0.60 2.00 0.30}

test cycles-first-worse {the first cycle settles later: worst 0.6 us, cycle 1} -body {
    cycles_run first "0 0.9 0.68u 0.9 1.68u 0.8 2.2u 0.8 2.3u 0.9 2.38u 0.9 3.38u 0.8 4u 0.8"
} -result {0.60 1.00 0.60}

# The end of a release as bench release judges it: the enabled values 0.8 V, 0 mV and
# 0.5 mA from the plot of an operating point run first, the figures at the end of a 5 us run,
# the supply current averaged over its last 1 us. CM, DM: PWL points of the outputs' common
# mode and differential voltage; IDD: of the supply current in mA.
proc release_run {name cm dm idd {pre {}}} {
    set deck [list "* made-up release: $name" "vcm cm 0 pwl($cm)" "edp outp cm dm 0 0.5" "edn outn cm dm 0 -0.5" \
        "vdm dm 0 pwl($dm)" "rdm dm 0 1k" "vdd vdd 0 1.8" "iload vdd 0 pwl($idd)" \
        ".control" "op" "let vocm_on_v = 0.8" "let vdm_on_mv = 0" "let idd_on_ma = 0.5" "set p_on = \$curplot" \
        {*}$pre "tran 10n 5u 0 10n" {*}[::lustersizer::emit_benches::released lo 5 1] \
        "print lo_cm_pct lo_dm_mv lo_idd_pct" ".endc" ".end"]
    set log [deck_run rl-$name $deck]
    lmap f {lo_cm_pct lo_dm_mv lo_idd_pct} {format %.3f [printed_value $log $f]}
}

set flat_cm "0 0.8 5u 0.8"
set flat_dm "0 0 5u 0"
set flat_idd "0 0.5m 5u 0.5m"

test release-in-band {ends in the enabled state: 0 each} -body {
    release_run band "0 0 0.5u 0.8 5u 0.8" "0 0.1 0.5u 0 5u 0" "0 0 0.5u 0.5m 5u 0.5m"
} -result {0.000 0.000 0.000}

test release-cm-past {the common mode ends 1.1 % off (0.8088 V): 1.1 %, which fails the goal of 1} -body {
    lindex [release_run cm-past "0 0 0.5u 0.8088 5u 0.8088" $flat_dm $flat_idd] 0
} -result 1.100

test release-cm-inside {the common mode ends 0.9 % off (0.7928 V): 0.9 %} -body {
    lindex [release_run cm-inside "0 0 0.5u 0.7928 5u 0.7928" $flat_dm $flat_idd] 0
} -result 0.900

test release-dm-past {the differential output ends 1.1 mV off: 1.1 mV} -body {
    lindex [release_run dm-past $flat_cm "0 0 0.5u 1.1m 5u 1.1m" $flat_idd] 1
} -result 1.100

test release-dm-inside {the differential output ends -0.9 mV off: 0.9 mV} -body {
    lindex [release_run dm-inside $flat_cm "0 0 0.5u -0.9m 5u -0.9m" $flat_idd] 1
} -result 0.900

test release-idd-past {the supply current 1.1 % high over the last microsecond: 1.1 %} -body {
    lindex [release_run idd-past $flat_cm $flat_dm "0 0.5m 3.9u 0.5m 3.91u 0.5055m 5u 0.5055m"] 2
} -result 1.100

test release-idd-average {a current 10 % high and low in turn over the last microsecond averages to the enabled value} -body {
    set v [lindex [release_run idd-average $flat_cm $flat_dm "0 0.5m 4u 0.5m 4.001u 0.55m 4.5u 0.55m 4.501u 0.45m 5u 0.45m"] 2]
    list [expr {$v < 0.01}] $v
} -match glob -result {1 *}

test release-idd-before-window {a current off before the last microsecond does not count: 0} -body {
    lindex [release_run idd-before $flat_cm $flat_dm "0 0.9m 3.99u 0.9m 4u 0.5m 5u 0.5m"] 2
} -result 0.000

test release-stopped {a run stopped after 50 points, short of 5 us: 100 each, which fails every goal} -body {
    release_run stopped $flat_cm $flat_dm $flat_idd {"stop after 50"}
} -result {100.000 100.000 100.000}

test release-missing-vector {a supply that is not there fails the run} -body {
    deck_run rl-missing [list "* made-up release: no supply" "vcm outp 0 0.8" "vcn outn 0 0.8" ".control" "op" \
        "let vocm_on_v = 0.8" "let vdm_on_mv = 0" "let idd_on_ma = 0.5" "set p_on = \$curplot" \
        "tran 10n 5u 0 10n" {*}[::lustersizer::emit_benches::released lo 5 1] ".endc" ".end"]
} -returnCodes error -match glob -result {ngspice failed on rl-missing*}

# The worse of two releases, each order.
proc worse_run {name a b} {
    set deck [list "* made-up releases: $name" "v1 a 0 1" "r1 a 0 1k" ".control" "op" \
        "let x = $a" "let y = $b" [::lustersizer::emit_benches::worse x y w] "print w" ".endc" ".end"]
    format %.3f [printed_value [deck_run wr-$name $deck] w]
}

test release-worse-orders {the greater of 0.3 and 1.2, whichever comes first} -body {
    list [worse_run up 0.3 1.2] [worse_run down 1.2 0.3] [worse_run equal 0.7 0.7]
} -result {1.200 1.200 0.700}

# The sign and value lines of bench overload on a made-up differential output (PWL on node
# dm, a 10 ns step), the sign judged from 0.3 us to 2.1 us as the bench judges it with its
# step at 0.1 us. LINES: control lines after the transient. PRE: control lines before it.
# Returns the log.
proc sign_run {name dm lines {pre {}}} {
    deck_run sg-$name [list "* made-up overload: $name" "vdm dm 0 pwl($dm)" "rdm dm 0 1k" \
        ".control" {*}$pre "tran 10n 3u 0 10n" {*}$lines ".endc" ".end"]
}

proc sign_ok {name dm {pre {}}} {
    set lines [list {*}[::lustersizer::emit_benches::sign_held v(dm) 0.3e-6 2.1e-6 sign_ok] "print sign_ok"]
    format %.0f [printed_value [sign_run $name $dm $lines $pre] sign_ok]
}

test sign-held {positive from 0.101 us to the window's end at 2.1 us: 1} -body {
    sign_ok held "0 0 0.1u 0 0.101u 1 2.1u 1 2.101u 0 3u 0"
} -result 1

test sign-one-step {negative for one 10 ns step at 1 us: 0} -body {
    sign_ok one_step "0 0 0.1u 0 0.101u 1 0.999u 1 1u -1 1.01u -1 1.011u 1 2.1u 1 2.101u 0 3u 0"
} -result 0

test sign-start-edge {negative until 1.5 ns before the window opens: 1; until 4 ns after: 0} -body {
    list [sign_ok before "0 0 0.1u 0 0.101u 1 0.28u 1 0.281u -1 0.298u -1 0.299u 1 2.1u 1 2.101u 0 3u 0"] \
        [sign_ok after "0 0 0.1u 0 0.101u 1 0.29u 1 0.291u -1 0.304u -1 0.305u 1 2.1u 1 2.101u 0 3u 0"]
} -result {1 0}

test sign-end-edge {falling to 0 from 2.1 us: 1; from 2.09 us: 0} -body {
    list [sign_ok end_after "0 0 0.1u 0 0.101u 1 2.1u 1 2.101u 0 3u 0"] \
        [sign_ok end_before "0 0 0.1u 0 0.101u 1 2.09u 1 2.091u 0 3u 0"]
} -result {1 0}

test sign-stopped {a run stopped after 50 points, before the step ends: 0, and an echo line} -body {
    set lines [list {*}[::lustersizer::emit_benches::sign_held v(dm) 0.3e-6 2.1e-6 sign_ok] "print sign_ok"]
    set log [sign_run stopped "0 0 0.1u 0 0.101u 1 2.1u 1 2.101u 0 3u 0" $lines {"stop after 50"}]
    list [format %.0f [printed_value $log sign_ok]] [string match "*sign_ok: the run stopped before*" $log]
} -result {0 1}

test sign-missing-vector {a waveform that is not there fails the run} -body {
    sign_run missing "0 1 3u 1" [list {*}[::lustersizer::emit_benches::sign_held v(nowhere) 0.3e-6 2.1e-6 sign_ok] "print sign_ok"]
} -returnCodes error -match glob -result {ngspice failed on sg-missing*}

# A ramp of 1 V a us at 100 ns steps: 1.25 V at 1.25 us, between two points.
test value-at-between {between two points: the interpolated value} -body {
    set log [deck_run va-between [list "* made-up ramp" "vx x 0 pwl(0 0 3u 3)" "rx x 0 1k" ".control" \
        "tran 100n 3u 0 100n" {*}[::lustersizer::emit_benches::value_at v(x) 1.25e-6 va] \
        "let va_lo = va_t\[va_k\]*1e6" "let va_hi = va_t\[va_k + 1\]*1e6" "print va va_lo va_hi" ".endc" ".end"]]
    list [format %.4f [printed_value $log va]] [expr {[printed_value $log va_lo] < 1.25 && [printed_value $log va_hi] > 1.25}]
} -result {1.2500 1}

test value-at-stopped {after a stopped run's last point: the last value} -body {
    set log [deck_run va-stopped [list "* made-up ramp" "vx x 0 pwl(0 0 3u 3)" "rx x 0 1k" ".control" \
        "stop after 10" "tran 100n 3u 0 100n" {*}[::lustersizer::emit_benches::value_at v(x) 2.5e-6 va] \
        "let va_last = v(x)\[length(time) - 1\]" "print va va_last" ".endc" ".end"]]
    set va [printed_value $log va]
    list [expr {$va == [printed_value $log va_last]}] [expr {$va < 2.5}]
} -result {1 1}

test value-at-missing-vector {a waveform that is not there fails the run} -body {
    deck_run va-missing [list "* made-up ramp" "vx x 0 pwl(0 0 3u 3)" "rx x 0 1k" ".control" \
        "tran 100n 3u 0 100n" {*}[::lustersizer::emit_benches::value_at v(nowhere) 1.25e-6 va] "print va" ".endc" ".end"]
} -returnCodes error -match glob -result {ngspice failed on va-missing*}

# The recovery as bench overload times it: the references from the plot of an operating point
# run first (0.8 V and 0 mV), the window 4 us from the release at 2.1 us.
proc recover_run {name cm {pre {}}} {
    set deck [list "* made-up overload recovery: $name" "vcm cm 0 pwl($cm)" "rcm cm 0 1k" "vdm dm 0 0" "rdm dm 0 1k" \
        ".control" "op" "let vocm_on_v = 0.8" "let vdm_on_mv = 0" "set p_on = \$curplot" {*}$pre \
        "tran 10n 6.1u 0 10n" "let cm_ov = v(cm)" "let dm_ov = v(dm)" \
        {*}[::lustersizer::emit_benches::settle cm_ov dm_ov "{\$p_on}.vocm_on_v" "{\$p_on}.vdm_on_mv/1e3" \
            2.1e-6 6.1e-6 recover_us] \
        "print recover_us" ".endc" ".end"]
    format %.4f [printed_value [deck_run rc-$name $deck] recover_us]
}

test recover-ramp {a ramp from 0.9 V at 2.1 us enters 1 % of 0.8 V 0.92 us later} -body {
    set v [recover_run ramp "0 0.9 2.1u 0.9 3.1u 0.8 6.1u 0.8"]
    list [near $v 0.92] $v
} -match glob -result {1 *}

test recover-never {never back in band: 4 us, which fails the goal of at most 2 us} -body {
    set v [recover_run never "0 0.9 6.1u 0.9"]
    list $v [expr {$v > 2}]
} -result {4.0000 1}

test recover-stopped {a run stopped after 400 points, in band but short of 6.1 us: 4 us, which fails the goal of at most 2 us} -body {
    set v [recover_run stopped "0 0.9 2.1u 0.9 3.1u 0.8 6.1u 0.8" {"stop after 400"}]
    list $v [expr {$v > 2}]
} -result {4.0000 1}

cleanupTests

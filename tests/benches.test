# benches.test -- the control-script measures of the benches, fed made-up loop gains with
# a known answer: ideal controlled sources in a test deck (never in a signed-off block),
# the lines of ::lustersizer::emit_benches::crossover below them, ngspice to run them.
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

cleanupTests

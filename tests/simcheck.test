source [file join [file dirname [info script]] common.tcl]

set views [scratch views]
lustersizer emit specs/lstia_ota.sizing --out $views
set sizing [::lustersizer::sizing::read specs/lstia_ota.sizing]

# Runs an emitted bench at tt 27 C; returns its log.
proc run_bench {bench} {
    set deck [::lustersizer::simcheck::deck [slurp [file join $::views benches $bench.sp]] \
        [file join $::views cells lstia_ota.spice] tt 27]
    return [::lustersizer::simcheck::run [scratch run-$bench] $deck]
}

# The names printed as "name = ..." at the start of a line.
proc printed {log} {
    lmap {all name} [regexp -all -inline -line {^\s*(\w+)\s*=} $log] {set name}
}

test op-idd {idd_ma of the op bench at tt 27 C is within 15 % of the sizing's currents} -body {
    set log [run_bench op]
    set idd [::lustersizer::simcheck::figure $log idd_ma]
    set expected [::lustersizer::simcheck::expected_idd_ma $sizing]
    puts [format "op at tt 27 C: idd_ma = %s, sizing %.4f mA" $idd $expected]
    ::lustersizer::simcheck::agree idd_ma $idd $expected 0.15
    list [printed $log] [::lustersizer::simcheck::figure $log ipd_na]
} -match glob -result {{idd_ma vocm_v ipd_na} *}

# Runs an emitted bench at a corner, with lines added after its title; returns its log.
proc run_bench_at {bench corner temp {extra {}}} {
    set text [slurp [file join $::views benches $bench.sp]]
    set lines [split $text \n]
    set text [join [linsert $lines 1 {*}$extra] \n]
    set deck [::lustersizer::simcheck::deck $text [file join $::views cells lstia_ota.spice] $corner $temp]
    return [::lustersizer::simcheck::run [scratch run-$bench-$corner-[llength $extra]] $deck]
}

test op-model-check {the op bench runs at every process corner with ngspice's model check on} -body {
    set out {}
    foreach corner {tt ss ff sf fs} {
        set log [run_bench_at op $corner 27]
        lappend out $corner [expr {[::lustersizer::simcheck::figure $log idd_ma] > 0}]
    }
    set out
} -result {tt 1 ss 1 ff 1 sf 1 fs 1}

test model-check-fails {a fatal model check in a log fails the run} -body {
    set dir [scratch fatal]
    set deck "* fatal\n.lib kit/sky130.lib.spice ss\nvd d 0 1.8\nxm d 0 d d sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1\n.control\nop\n.endc\n.end\n"
    list [catch {::lustersizer::simcheck::run $dir $deck}] [string match *Fatal* [slurp [file join $dir deck.log]]]
} -result {1 1}

# A node held just past each end of the range the op bench accepts, and just inside.
foreach {name value expect} {above 1.91 1 below_top 1.89 0 under -0.11 1 over_bottom -0.09 0} {
    test op-range-$name "a node at $value V [expr {$expect ? {voids} : {passes}}] the op bench" -body {
        set failed [catch {run_bench_at op tt 27 [list "vforce outp 0 $value"]} message]
        list $failed [expr {$failed ? [string match "*node outp lies*" $message] : 0}]
    } -result [list $expect $expect]
}

test op-path-space {the op bench runs on views emitted into a folder whose path holds a space} -body {
    set dir [scratch "views with space"]
    lassign [lustersizer emit specs/lstia_ota.sizing --out $dir] code
    set deck [::lustersizer::simcheck::deck [slurp [file join $dir benches op.sp]] \
        [file join $dir cells lstia_ota.spice] tt 27]
    set log [::lustersizer::simcheck::run [scratch "run with space"] $deck]
    list $code [string match "* *" [file normalize $dir]] [expr {[::lustersizer::simcheck::figure $log idd_ma] > 0}]
} -result {0 1 1}

test op-kit-path-space {the op bench runs with a PDK_ROOT whose path holds a space} -setup {
    set keep $env(PDK_ROOT)
    set spaced [file normalize [file join [scratch "kit with space"] "pdk root"]]
    file mkdir $spaced
    file link -symbolic [file join $spaced sky130A] [file normalize [file join $keep sky130A]]
    set env(PDK_ROOT) $spaced
} -body {
    set log [run_bench op]
    expr {[::lustersizer::simcheck::figure $log idd_ma] > 0}
} -cleanup {
    set env(PDK_ROOT) $keep
} -result 1

test deck-quote-in-path {a netlist path with a double quote cannot go into a deck} -body {
    ::lustersizer::simcheck::deck "* t\n.end\n" {a"b/x.spice} tt 27
} -returnCodes error -match glob -result {a path with a double quote cannot go into a deck: *}

# MOS sizes at the corners of the reader's limits (finger width 0.42 and 20 um, l at the
# type's shortest and at 20 um), and one inside them that a probe found failing (pfet_01v8,
# w 1, l 8), each alone in a deck, op at every process corner with the model check on.
test limits-model-check {MOS sizes inside the reader's limits pass BSIM4's model check at every process corner} -constraints [miss limits-model-check] -body {
    set points {}
    dict for {type lmin} $::lustersizer::sizing::lmin {
        foreach w {0.42 20} {
            foreach l [list $lmin 20] {
                lappend points $type $w $l
            }
        }
    }
    lappend points pfet_01v8 1 8
    set bad {}
    foreach {type w l} $points {
        set pol [expr {[string match n* $type] ? {d g 0 0} : {d g vdd vdd}}]
        foreach corner {tt ss ff sf fs} {
            set deck "* one device\n.lib kit/sky130.lib.spice $corner\nvdd vdd 0 1.8\nvd d 0 0.9\nvg g 0 0.9\nxm [join $pol] sky130_fd_pr__$type w=$w l=$l nf=1\n.control\nop\n.endc\n.end\n"
            if {[catch {::lustersizer::simcheck::run [scratch limits-$type-$w-$l-$corner] $deck}]} {
                lappend bad "$type w $w l $l at $corner"
            }
        }
    }
    set bad
} -result {}

test ac-ol-figures {the ac_ol bench runs and prints its figures as name = number, no others} -body {
    set log [run_bench ac_ol]
    foreach name {gain_db ugf_hz ugf_mhz} {
        ::lustersizer::simcheck::figure $log $name
    }
    printed $log
} -result {gain_db ugf_hz ugf_mhz}

test figure-good {a figure line reads as its number} -body {
    ::lustersizer::simcheck::figure "Note: x\nidd_ma = 5.516376e-01\nipd_na = 3.1e+00\n" idd_ma
} -result 5.516376e-01

test figure-garbled {a garbled figure line fails} -body {
    ::lustersizer::simcheck::figure "idd_ma = 5.51x6e-01\n" idd_ma
} -returnCodes error -match glob -result {log line 1: idd_ma is not a number*}

test figure-nan {a figure printed as nan fails} -body {
    ::lustersizer::simcheck::figure "idd_ma = nan\n" idd_ma
} -returnCodes error -match glob -result {log line 1: idd_ma is not a number*}

test figure-missing {a log without the figure fails} -body {
    ::lustersizer::simcheck::figure "Note: Simulation executed\nipd_na = 3.1e+00\n" idd_ma
} -returnCodes error -result {no "idd_ma = value" line in the log}

test figure-twice {a figure printed twice fails} -body {
    ::lustersizer::simcheck::figure "idd_ma = 1\nidd_ma = 2\n" idd_ma
} -returnCodes error -result {idd_ma is printed 2 times}

test agree-inside {just inside 15 % either way agrees} -body {
    list [format %.3f [::lustersizer::simcheck::agree idd_ma 1.149 1.0 0.15]] \
        [format %.3f [::lustersizer::simcheck::agree idd_ma 0.851 1.0 0.15]]
} -result {0.149 -0.149}

test agree-high {just past 15 % high fails} -body {
    ::lustersizer::simcheck::agree idd_ma 1.151 1.0 0.15
} -returnCodes error -match glob -result {idd_ma: 1.151 is +15.1 % off 1*}

test agree-low {just past 15 % low fails} -body {
    ::lustersizer::simcheck::agree idd_ma 0.849 1.0 0.15
} -returnCodes error -match glob -result {idd_ma: 0.849 is -15.1 % off 1*}

test agree-garbled {a value that is not a number fails} -body {
    ::lustersizer::simcheck::agree idd_ma 0.5x 1.0 0.15
} -returnCodes error -result {idd_ma: not a number: "0.5x"}

test agree-no-expectation {an expected value of zero fails} -body {
    ::lustersizer::simcheck::agree idd_ma 0.5 0 0.15
} -returnCodes error -match glob -result {idd_ma: expected value 0 is not positive}

test run-no-ngspice {a missing ngspice fails} -setup {
    set keep $::lustersizer::simcheck::ngspice
    set ::lustersizer::simcheck::ngspice nokit_ngspice
} -body {
    ::lustersizer::simcheck::run [scratch no-ngspice] "* empty\n.end\n"
} -cleanup {
    set ::lustersizer::simcheck::ngspice $keep
} -returnCodes error -result {nokit_ngspice is not on PATH}

test run-bad-deck {a deck that ngspice cannot run fails} -body {
    set deck [::lustersizer::simcheck::deck "* title\nxdut a b nokit_ota\n.control\nop\n.endc\n.end\n" \
        [file join $views cells lstia_ota.spice] tt 27]
    ::lustersizer::simcheck::run [scratch bad-deck] $deck
} -returnCodes error -match glob -result {ngspice *}

test deck-no-kit {no PDK_ROOT: the deck cannot be made} -setup {
    set keep $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    ::lustersizer::simcheck::deck "* t\n.end\n" x.spice tt 27
} -cleanup {
    set env(PDK_ROOT) $keep
} -returnCodes error -result {PDK_ROOT is not set}

# Benches startup and ramp at tt 27 C with the supply 5 % low, on the extracted layout of
# build/gds (make test builds it): every waveform follows {vdd}, so each start is timed,
# under 2 us, rather than read as the window's 4 us. On the schematic the EN edge kicks the
# CMFB pair's sources below -0.5 V (no wiring capacitance holds them), which voids the run.
test startup-low-supply {benches startup and ramp at 1.71 V: every start under 2 us} -body {
    if {![file exists build/gds/lstia_ota.gds]} {
        error "build/gds/lstia_ota.gds is missing (make test builds it)"
    }
    set out [file normalize [scratch low-supply]]
    lassign [run_in $::root {} signoff sim signoff/lstia.toml startup ramp --corner tt_27 \
        --at vdd=1.71 --out $out -j 2] code stdout stderr
    if {$code} {
        error "signoff sim exited $code: [string trim $stdout$stderr]"
    }
    set values {}
    foreach line [lrange [split [string trim [slurp [file join $out spec values.csv]]] \n] 1 end] {
        lassign [split $line ,] row where value
        dict set values $row [list $where $value]
    }
    lmap row {startup startup_out_lo startup_out_hi startup_o1_lo startup_o1_hi startup_ramp} {
        lassign [dict get $values $row] where value
        list $row $where [expr {$value < 2}]
    }
} -result {{startup {tt_27 vdd=1.71} 1} {startup_out_lo {tt_27 vdd=1.71} 1} {startup_out_hi {tt_27 vdd=1.71} 1} {startup_o1_lo {tt_27 vdd=1.71} 1} {startup_o1_hi {tt_27 vdd=1.71} 1} {startup_ramp {tt_27 vdd=1.71} 1}}

cleanupTests

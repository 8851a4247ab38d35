# tables_deck.tcl -- the ngspice decks of the table builder: one deck a job holds every
# instance of the job, loads one corner's models once and sweeps the grid by alter and
# `option temp`; the typical corner's deck adds the noise runs; the Pelgrom deck is a
# deck of its own on the mismatch section.

namespace eval ::lustersizer::tables_deck {
    # instance parameters saved on every sweep point, in this order
    variable quantities {id gm gds gmbs cgg cgs cgd cgso cgdo cgbo vth}
}

proc ::lustersizer::tables_deck::model {k device} {
    return "m.x$k.msky130_fd_pr__$device"
}

# Sources shared by every instance: gn, dn, bn for the nfets; gp, dp, bp mirror them for
# the pfets, so one sweep of vg biases both polarities alike.
proc ::lustersizer::tables_deck::sources {} {
    list \
        "vg gn 0 dc 0 ac 1" "eg gp 0 gn 0 -1" \
        "vd dn 0 dc 0.1" "ed dp 0 dn 0 -1" \
        "vb bn 0 dc 0" "eb bp 0 bn 0 -1"
}

# One instance k: its own gate offset (0 in the sweeps, the noise bias later) and a drain
# sense source whose current drives the noise output nk.
proc ::lustersizer::tables_deck::instance {k device l} {
    variable ::lustersizer::grid::width
    if {[::lustersizer::grid::polarity $device] > 0} {
        set offset "voff$k g$k gn 0"
        set sense "vsense$k d$k dn 0"
        set bulk bn
    } else {
        set offset "voff$k gp g$k 0"
        set sense "vsense$k d$k dp 0"
        set bulk bp
    }
    list $offset $sense "x$k d$k g$k 0 $bulk sky130_fd_pr__$device w=$width l=$l nf=1" \
        "h$k n$k 0 vsense$k 1"
}

# The deck of one job. instances: {k device l ...} triples; grid: the grid dict; noise:
# whether to add the noise runs.
proc ::lustersizer::tables_deck::sweep {corner instances grid noise} {
    variable quantities
    set lines [list "* lustersizer tables: $corner" ".lib kit/sky130.lib.spice $corner" {*}[sources]]
    set saves {}
    foreach {k device l} $instances {
        lappend lines {*}[instance $k $device $l]
        foreach q $quantities {
            lappend saves "@[model $k $device]\[$q\]"
        }
    }
    set step $::lustersizer::grid::vgs_step
    set top $::lustersizer::grid::vgs_max
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "save [join $saves]" \
        "foreach t [dict get $grid temps]" \
        "option temp=\$t" \
        "foreach s [dict get $grid vsb]" \
        "alter vb dc=-\$s" \
        "foreach d [dict get $grid vds]" \
        "alter vd dc=\$d" \
        "dc vg 0 $top $step" \
        "set f = \"sweep_t{\$t}_s{\$s}_d{\$d}.txt\"" \
        "wrdata \$f [join $saves]" \
        "destroy all" \
        "end" "end" "end"
    if {$noise} {
        lappend lines {*}[noise_lines $instances $grid]
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# The gm/ID targets of the noise runs at one temperature: multiples of the step below the
# weak-inversion bound; each is run only where the curve reaches it.
proc ::lustersizer::tables_deck::noise_targets {temp} {
    set step [dict get $::lustersizer::grid::noise step]
    set bound [::lustersizer::grid::bound $temp]
    set out {}
    for {set g $step} {$g < $bound} {incr g $step} {
        lappend out $g
    }
    return $out
}

# Noise of each instance alone at gm/ID targets, at the noise VDS and VSB. First a sweep a
# temperature finds each curve's top inside the weak-inversion bound (its last point at
# the largest gm/ID) and each target's VGS, the first crossing on the falling side from
# that top; ngspice variables keep them, -1 where the curve does not reach. (meas with
# fall=last misses a crossing in the sweep's first interval, so the search starts at the
# top.) Then, with the saves cleared (a save list also limits what .noise keeps), an
# operating point a target and one .noise a reachable instance.
proc ::lustersizer::tables_deck::noise_lines {instances grid} {
    set vds [dict get $::lustersizer::grid::noise vds]
    set vsb [dict get $::lustersizer::grid::noise vsb]
    set freq [dict get $::lustersizer::grid::noise freq]
    set step $::lustersizer::grid::vgs_step
    set vmax $::lustersizer::grid::vgs_max
    set lines [list "alter vd dc=$vds" "alter vb dc=-$vsb"]
    # ngspice variable names take the temperature's index: a minus sign would end them
    set i 0
    foreach temp [dict get $grid temps] {
        set bound [format %.4f [::lustersizer::grid::bound $temp]]
        lappend lines "option temp=$temp" "dc vg 0 $vmax $step" "let idx = vector([::lustersizer::grid::vgs_points])"
        foreach {k device l} $instances {
            set m [model $k $device]
            lappend lines \
                "let g$k = @$m\[gm\] / (abs(@$m\[id\]) + 1e-30)" \
                "let p$k = g$k * (g$k lt $bound)" \
                "let top$k = vecmax(p$k)" \
                "let vt$k = vecmax((p$k ge top$k) * idx) * $step" \
                "set vs${k}_t${i}_top = \"\$&vt$k\"" \
                "set vs${k}_t${i}_bot = \"$vmax\""
            foreach g [noise_targets $temp] {
                lappend lines \
                    "if top$k > $g" \
                    "meas dc v${k}_$g when g$k=$g fall=1 from=\$&vt$k" \
                    "set vs${k}_t${i}_$g = \"\$&v${k}_$g\"" \
                    "else" \
                    "set vs${k}_t${i}_$g = \"-1\"" \
                    "end"
            }
        }
        lappend lines "destroy all"
        incr i
    }
    lappend lines "delete all"
    set i 0
    foreach temp [dict get $grid temps] {
        lappend lines "option temp=$temp"
        foreach slot [list bot {*}[noise_targets $temp] top] {
            foreach {k device l} $instances {
                lappend lines "alter voff$k dc=\$vs${k}_t${i}_$slot"
            }
            lappend lines "op"
            foreach {k device l} $instances {
                set m [model $k $device]
                lappend lines "let qi = @$m\[id\]" "let qg = @$m\[gm\]" \
                    "echo nzop $k $temp $slot \$vs${k}_t${i}_$slot \$&qi \$&qg"
            }
            foreach {k device l} $instances {
                set m [model $k $device]
                lappend lines \
                    "if \$vs${k}_t${i}_$slot > -0.5" \
                    "noise v(n$k) vg dec 1 $freq $freq 1" \
                    "echo nz $k $temp $slot" \
                    "print onoise_spectrum onoise.$m.1overf" \
                    "destroy all" \
                    "end"
            }
        }
        incr i
    }
    return $lines
}

# The Pelgrom deck: pairs of each device at each length of the mismatch set, on the
# mismatch section of the typical corner with a fixed seed. A second operating point with
# |VGS| 1 mV higher gives each device's transconductance at its terminals: the intrinsic
# gm that BSIM4 reports leaves out the drop on the source resistance.
proc ::lustersizer::tables_deck::mismatch {devices} {
    variable ::lustersizer::grid::width
    set set $::lustersizer::grid::mismatch
    set seed [dict get $set seed]
    set vgs [dict get $set vgs]
    set vds [dict get $set vds]
    set lines [list "* lustersizer tables: Pelgrom pairs" ".lib kit/sky130.lib.spice tt_mm" \
        ".option seed=$seed" ".temp 27" \
        "vg gn 0 dc $vgs" "vgp gp 0 dc -$vgs" "vd dn 0 dc $vds" "vdp dp 0 dc -$vds"]
    set first {}
    set second {}
    set k 0
    foreach device $devices {
        set n [expr {[::lustersizer::grid::polarity $device] > 0 ? "n" : "p"}]
        foreach l [dict get $set lengths] {
            for {set pair 1} {$pair <= [dict get $set pairs]} {incr pair} {
                foreach side {a b} {
                    incr k
                    lappend lines "x$k d$n g$n 0 0 sky130_fd_pr__$device w=$width l=$l nf=1"
                    set m [model $k $device]
                    lappend first "let qv = @$m\[vth\]" "let qi = @$m\[id\]" \
                        "echo mm $device $l $pair $side \$&qv \$&qi"
                    lappend second "let qi = @$m\[id\]" "echo mm2 $device $l $pair $side \$&qi"
                }
            }
        }
    }
    set up [expr {$vgs + 0.001}]
    lappend lines ".control" "op" {*}$first "alter vg dc=$up" "alter vgp dc=-$up" "op" {*}$second ".endc" ".end"
    return "[join $lines \n]\n"
}

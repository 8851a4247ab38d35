namespace eval ::lustersizer::crossings {}

variable ::lustersizer::crossings::config signoff/crossings.toml

# The runs of `make crossings`, each one `signoff sim` into a folder of its own. CORNERS:
# all, locked (those of signoff/lstia.limits.toml), crossing (those that signoff/crossings.toml
# adds) or a list. AT: the --at options, each NAME=VALUES; signoff refuses a parameter that
# a deck of the run does not use, so Cf is set only on the benches that hold it.
variable ::lustersizer::crossings::runs {
    supply {
        benches {op cm loop overload release} corners all at {vdd=1.71,1.8,1.89}
        about "the cheap benches, the overload and the release at every corner and supply"
    }
    crossing {
        benches {ac_ol noise startup ramp} corners crossing at {}
        about "the other benches at the crossing corners, 1.8 V"
    }
    low_supply {
        benches {startup ramp} corners locked at {vdd=1.71}
        about "the starts at the locked corners, 1.71 V"
    }
    rf_cf_scaled {
        benches {loop noise startup ramp} corners {tt_27 ss_m40 ff_125} at {rf=7.5k cf=1.17p}
        about "Rf 7.5 kOhm, Cf 1.17 pF (the 4 kOhm // 2.2 pF pole kept)"
    }
    rf_cf_kept {
        benches {op loop noise startup ramp release} corners {tt_27 ss_m40 ff_125} at {rf=7.5k}
        about "Rf 7.5 kOhm, Cf 2.2 pF"
    }
}

# What signoff sim reads of build/ for a run, as signoff/lstia.toml names it, {bench} for each
# bench of the run. make gds builds them all.
variable ::lustersizer::crossings::inputs {
    build/gds/lstia_ota.gds
    build/views/cells/lstia_ota.spice
    build/views/benches/{bench}.sp
}

proc ::lustersizer::crossings::fail {message {code LUSTERSIZER}} {
    return -code error -errorcode $code $message
}

# The inputs of the runs NAMES that are missing or empty under ROOT, each once.
proc ::lustersizer::crossings::unbuilt {names {root .}} {
    variable runs
    variable inputs
    set missing {}
    foreach name $names {
        foreach bench [dict get $runs $name benches] {
            foreach pattern $inputs {
                set path [string map [list \{bench\} $bench] $pattern]
                set full [file join $root $path]
                if {$path ni $missing && (![file isfile $full] || [file size $full] == 0)} {
                    lappend missing $path
                }
            }
        }
    }
    return $missing
}

# The corner names of RUN's corners entry, from the configuration read by limits::read.
proc ::lustersizer::crossings::corners_of {limits run} {
    set corners [dict get $run corners]
    set all [dict keys [dict get $limits corners]]
    set locked [lmap c $all { expr {[string match *limits.toml [dict get $limits corners $c file]] ? $c : [continue]} }]
    switch -- $corners {
        all { return $all }
        locked { return $locked }
        crossing { return [lmap c $all { expr {$c in $locked ? [continue] : $c} }] }
    }
    foreach c $corners {
        if {$c ni $all} { fail "corner $c is not in the configuration" }
    }
    return $corners
}

# The cases a run must give: its corners times every combination of its --at values.
proc ::lustersizer::crossings::case_count {corners at} {
    set n [llength $corners]
    foreach option $at {
        set n [expr {$n * [llength [split [lindex [split $option =] 1] ,]]}]
    }
    return $n
}

# Checks the values.csv at PATH of a run: every row of ROWS holds a number at each of COUNT
# cases, each case at a corner of CORNERS. Returns the least and greatest of each row, a
# dict row -> {least where greatest where}.
proc ::lustersizer::crossings::check_values {path rows corners count} {
    if {![file isfile $path] || [catch {open $path r} chan]} {
        fail "$path: cannot read"
    }
    set lines [split [string trim [::read $chan]] \n]
    close $chan
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: not a values.csv of signoff (its first line: [lindex $lines 0])"
    }
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path:$number: not five fields: $line"
        }
        lassign $fields row where value
        if {$row ni $rows} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "$path:$number: $row at $where: no number ($value)"
        }
        if {[lindex $where 0] ni $corners} {
            fail "$path:$number: $row at $where: a corner outside the run"
        }
        if {[dict exists $seen $row $where]} {
            fail "$path:$number: $row at $where: twice"
        }
        dict set seen $row $where $value
    }
    set out [dict create]
    foreach row $rows {
        set got [expr {[dict exists $seen $row] ? [dict size [dict get $seen $row]] : 0}]
        if {$got != $count} {
            fail "$path: row $row has a figure at $got of $count cases"
        }
        set least {}
        set greatest {}
        dict for {where value} [dict get $seen $row] {
            if {$least eq "" || $value < [lindex $least 0]} { set least [list $value $where] }
            if {$greatest eq "" || $value > [lindex $greatest 0]} { set greatest [list $value $where] }
        }
        dict set out $row [concat $least $greatest]
    }
    return $out
}

# Runs every run of RUNS (default: all) with signoff sim into OUT/NAME, JOBS at once.
# Prints each run's case count before it and its time after it, with signoff's row lines
# between. Fails with errorcode {LUSTERSIZER UNBUILT} before any run when an input is not
# built, and at the first run that fails or leaves a case without its figure.
proc ::lustersizer::crossings::run {out jobs {names {}}} {
    variable config
    variable runs
    set limits [::lustersizer::limits::read $config]
    if {![llength $names]} {
        set names [dict keys $runs]
    }
    foreach name $names {
        if {![dict exists $runs $name]} {
            fail "no run named $name (runs: [join [dict keys $runs] {, }])"
        }
    }

    set missing [unbuilt $names]
    if {[llength $missing] == 1} {
        fail "[lindex $missing 0] is not built (make gds builds it)" {LUSTERSIZER UNBUILT}
    } elseif {[llength $missing]} {
        fail "[lindex $missing 0] and [expr {[llength $missing] - 1}] other inputs are not built (make gds builds them)" \
            {LUSTERSIZER UNBUILT}
    }

    set start [clock milliseconds]
    set number 0
    foreach name $names {
        incr number
        set run [dict get $runs $name]
        set corners [corners_of $limits $run]
        set benches [dict get $run benches]
        set rows [::lustersizer::limits::rows_of $limits $benches]
        set folder [file join $out $name]
        set command [list signoff sim $config {*}$benches -j $jobs --out $folder --corner [join $corners ,]]
        foreach option [dict get $run at] {
            lappend command --at $option
        }
        set cases [case_count $corners [dict get $run at]]
        set settings [expr {$cases / [llength $corners]}]
        set count "$cases cases[expr {$settings > 1 ? " ([llength $corners] corners by $settings --at settings)" : ""}]"
        puts "crossings: $name ($number of [llength $names]) starts, $count: [dict get $run about]"
        puts "  [join $command]"

        set began [clock milliseconds]
        set chan [open |[concat $command [list 2>@1]] r]
        set printed {}
        while {[gets $chan line] >= 0} {
            lappend printed $line
            if {[string match "row *" $line]} {
                puts "  $line"
            }
        }
        if {[catch {close $chan} message]} {
            puts [join [lrange $printed end-20 end] \n]
            fail "$name: signoff sim failed: [lindex [split $message \n] 0]"
        }
        check_values [file join $folder spec values.csv] $rows $corners $cases
        puts [format "crossings: %s (%d of %d) done, %s in %.0f s" $name $number [llength $names] $count \
            [expr {([clock milliseconds] - $began) / 1000.0}]]
    }
    puts [format "crossings: %d run%s in %.0f s" [llength $names] [expr {[llength $names] == 1 ? "" : "s"}] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# simcheck.tcl -- a second computation of a bench: runs an emitted bench in ngspice with the
# kit's models and the emitted netlist, reads a figure from the log and compares it with
# what the sizing expects. Anything that stops it from running is an error, never a pass.

namespace eval ::lustersizer::simcheck {
    variable ngspice ngspice
}

# The kit's combined model folder: a run reaches it through the link kit in its folder.
proc ::lustersizer::simcheck::kit {} {
    ::lustersizer::grid::models_dir
}

# A deck for ngspice alone: the kit's models at a corner and temperature, the netlist, then
# the bench below its title line. ngspice-45 takes no quoted .lib path, so the models are
# named through the link kit that run makes in the run folder (PDK_ROOT may hold a space);
# the netlist's .include path is quoted, and may not hold a double quote.
proc ::lustersizer::simcheck::deck {bench netlist corner temp} {
    kit
    set netlist [file normalize $netlist]
    if {[string first \" $netlist] >= 0} {
        error "a path with a double quote cannot go into a deck: $netlist"
    }
    set body [lrange [split [string trimright $bench \n] \n] 1 end]
    return [join [list "* simcheck: bench at $corner $temp C" ".lib kit/sky130.lib.spice $corner" \
        ".temp $temp" ".include \"$netlist\"" {*}$body] \n]\n
}

# Runs deck (a text) in folder dir with its own .spiceinit and the link kit to the kit's
# models; returns the log.
proc ::lustersizer::simcheck::run {dir deck} {
    variable ngspice
    set tool [auto_execok $ngspice]
    if {$tool eq ""} {
        error "$ngspice is not on PATH"
    }
    set combined [kit]
    file mkdir $dir
    file delete -- [file join $dir kit]
    file link -symbolic [file join $dir kit] $combined
    foreach {name text} [list .spiceinit "set ngbehavior=hsa\nset num_threads=1\n" deck.sp $deck] {
        set chan [open [file join $dir $name] w]
        puts -nonewline $chan $text
        close $chan
    }
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$tool -b deck.sp >& deck.log << ""} message]
    cd $here
    set chan [open [file join $dir deck.log]]
    set log [read $chan]
    close $chan
    if {$status} {
        error "$ngspice failed in $dir: [string trim $message]"
    }
    # An error, or a fatal model check (a kit bin whose parameters fail at this corner).
    if {[regexp -line -nocase {^\s*(error|fatal).*$} $log line]} {
        error "$ngspice reported in $dir: [string trim $line]"
    }
    return $log
}

# The value printed as "name = value" in a log: exactly one such line, and a number.
proc ::lustersizer::simcheck::figure {log name} {
    set found {}
    set n 0
    foreach line [split $log \n] {
        incr n
        if {![regexp "^\\s*[string map {. \\.} $name]\\s*=(.*)$" $line -> value]} {
            continue
        }
        set value [string trim $value]
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
            error "log line $n: $name is not a number: \"[string trim $line]\""
        }
        lappend found $value
    }
    if {![llength $found]} {
        error "no \"$name = value\" line in the log"
    }
    if {[llength $found] > 1} {
        error "$name is printed [llength $found] times"
    }
    return [lindex $found 0]
}

# The supply current the sizing expects: the sum of its branch currents, uA -> mA.
proc ::lustersizer::simcheck::expected_idd_ma {sizing} {
    set sum 0.0
    dict for {name value} [dict get $sizing currents] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / 1e3}]
}

# Throws unless measured is within the relative tolerance of expected.
proc ::lustersizer::simcheck::agree {name measured expected tolerance} {
    foreach value [list $measured $expected] {
        if {![string is double -strict $value]} {
            error "$name: not a number: \"$value\""
        }
    }
    if {$expected <= 0} {
        error "$name: expected value $expected is not positive"
    }
    set off [expr {($measured - $expected) / double($expected)}]
    if {abs($off) > $tolerance} {
        error [format "%s: %g is %+.1f %% off %g (tolerance %g %%)" \
            $name $measured [expr {100 * $off}] $expected [expr {100 * $tolerance}]]
    }
    return $off
}

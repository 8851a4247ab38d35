source [file join [file dirname [info script]] common.tcl]

# The [[fault]] entries of a configuration: {name {patch P fails F} ...}, in file order.
proc faults {path} {
    set out [dict create]
    set name ""
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set name ""
            set in [expr {$line eq {[[fault]]}}]
            continue
        }
        if {![info exists in] || !$in} {
            continue
        }
        if {[regexp {^(name|patch|fails)\s*=\s*"([^"]*)"$} $line -> key value]} {
            if {$key eq "name"} {
                set name $value
                dict set out $name {}
            } elseif {$name eq ""} {
                error "$path: $key before the fault's name"
            } else {
                dict set out $name $key $value
            }
        }
    }
    return $out
}

set patch [tool_path patch]
set clean [scratch clean-views]
lassign [lustersizer emit specs/lstia_ota.sizing --out $clean] code
if {$code} {
    error "the default sizing does not emit"
}

test faults-listed {the faults of signoff/lstia.toml, each with its patch and the row it must fail} -body {
    dict map {name entry} [faults signoff/lstia.toml] {
        list [dict get $entry patch] [dict get $entry fails]
    }
} -result {cz_halved {tests/faults/cz_halved.patch spec:pm_dm} cz_halved_cm {tests/faults/cz_halved.patch spec:pm_cm} narrow_tail {tests/faults/narrow_tail.patch spec:startup}}

foreach {name entry} [faults signoff/lstia.toml] {
    test fault-applies-$name "the patch of fault $name is a deliberate test bug, applies to a clean copy, and changes the views" -body {
        set path [dict get $entry patch]
        set dir [project_copy fault-$name]
        set first [lindex [split [slurp $path] \n] 0]
        lassign [run_in $dir {} $patch -p1 --forward --batch -i [file normalize $path]] applied out err
        lassign [run_in $dir {} [info nameofexecutable] bin/lustersizer emit specs/lstia_ota.sizing --out built] emitted
        set netlist [file join cells lstia_ota.spice]
        list [string match "# A deliberate test bug*" $first] $applied $emitted \
            [expr {[slurp [file join $dir built $netlist]] ne [slurp [file join $clean $netlist]]}]
    } -result {1 0 0 1}
}

test fault-applies-twice {a patch applied a second time is refused, so a patch that does not apply fails} -body {
    set dir [project_copy fault-twice]
    set path [file normalize tests/faults/cz_halved.patch]
    lassign [run_in $dir {} $patch -p1 --forward --batch -i $path] first
    lassign [run_in $dir {} $patch -p1 --forward --batch -i $path] second
    list $first [expr {$second != 0}]
} -result {0 1}

test faults-garbled {a fault field before its name is an error} -body {
    set path [file join [scratch garbled] faults.toml]
    set chan [open $path w]
    puts $chan "\[\[fault\]\]\npatch = \"x.patch\"\nname = \"x\""
    close $chan
    faults $path
} -returnCodes error -match glob -result {*patch before the fault's name}

cleanupTests

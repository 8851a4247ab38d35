# common.tcl -- what the test files share: the repo's root as working folder, the tool's
# stages, a scratch folder under build/tests/, and runs of bin/lustersizer.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set ::root [file dirname [file dirname [file normalize [info script]]]]
cd $::root
foreach stage {topology sizing emit_cells emit_benches files simcheck} {
    source [file join lib lustersizer $stage.tcl]
}
source [file join tests cases make_cases.tcl]
source [file join tests cases cases.tcl]

# A fresh, empty scratch folder for this test file: build/tests/FILE/NAME.
proc scratch {name} {
    set dir [file join build tests [file rootname [file tail $::argv0]] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs bin/lustersizer; returns {exit-code stdout stderr}.
proc lustersizer {args} {
    set err [file join build tests stderr[pid]]
    file mkdir [file dirname $err]
    set code 0
    if {[catch {exec [info nameofexecutable] bin/lustersizer {*}$args 2> $err} out options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set stderr [slurp $err]
    file delete $err
    return [list $code $out $stderr]
}

proc slurp {path} {
    set chan [open $path]
    fconfigure $chan -translation binary
    set text [read $chan]
    close $chan
    return $text
}

# Every file and folder under dir, by path below dir, with its inode and bytes: a rewrite
# changes the inode.
proc snapshot {dir {below ""}} {
    set out [dict create]
    foreach path [glob -nocomplain -directory $dir -tails *] {
        set full [file join $dir $path]
        set rel [file join {*}$below $path]
        if {[file isdirectory $full]} {
            dict set out $rel dir
            set out [dict merge $out [snapshot $full [list {*}$below $path]]]
        } else {
            file stat $full stat
            dict set out $rel [list $stat(ino) [slurp $full]]
        }
    }
    return $out
}

# The parts of a one-line error "lustersizer: FILE[:LINE]: KEY: message", or an error.
proc error_parts {stderr} {
    if {[llength [split [string trimright $stderr \n] \n]] != 1} {
        error "not one line: $stderr"
    }
    if {![regexp {^lustersizer: ([^:\s]+)(?::(\d+))?: (\S+): (\S.*)\n$} $stderr -> file line key message]} {
        error "not FILE: KEY: message: $stderr"
    }
    return [list $file $line $key]
}

# The 1-based number of the first line of path matching pattern.
proc line_of {path pattern} {
    return [expr {[lsearch -regexp [split [slurp $path] \n] $pattern] + 1}]
}

# Known misses (known_misses.tcl) are skipped unless the constraint knownMiss is given.
source [file join tests known_misses.tcl]
testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

# The constraints of a test: knownMiss if it is a known miss.
proc miss {name} {
    expr {[dict exists $::known_misses $name] ? "knownMiss" : ""}
}

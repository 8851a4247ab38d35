# all.tcl -- runs every tests/*.test file, each in its own tclsh, prints a summary and the
# known misses. Exits non-zero when any test fails. From the repo's root: tclsh tests/all.tcl
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
configure -testdir $here {*}$argv
set failed [runAllTests]
source [file join $here known_misses.tcl]
dict for {name reason} $::known_misses {
    puts "known miss: $name: $reason"
}
exit $failed

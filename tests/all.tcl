# all.tcl -- runs every tests/*.test file, each in its own tclsh, prints a summary and the
# known misses. Exits non-zero when any test fails. From the repo's root: tclsh tests/all.tcl
# Each run has a scratch folder of its own, build/tests/run-PID, which the test files
# find in LUSTERSIZER_TEST_RUN: two runs at once in one clone never share one. It is
# removed after a run in which every test passed, and kept (and named) otherwise.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
set run [file join build tests run-[pid]]
file delete -force $run
file mkdir $run
set env(LUSTERSIZER_TEST_RUN) $run
configure -testdir $here {*}$argv
set failed [runAllTests]
source [file join $here known_misses.tcl]
dict for {name reason} $::known_misses {
    puts "known miss: $name: $reason"
}
if {$failed} {
    puts "scratch files of this run kept in $run"
} else {
    file delete -force $run
}
exit $failed

# one scratch folder a run, so two runs in one clone never share one
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
set run [file join build tests run-[pid]]
file delete -force $run
file mkdir $run
set env(LUSTERSIZER_TEST_RUN) $run
puts "scratch folder of this run: $run"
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

# known_misses.tcl -- tests that fail today, each with its reason. They stay in, are
# skipped under the constraint knownMiss, and all.tcl prints this list after every run.
# Run them anyway with: tclsh tests/all.tcl -constraints knownMiss
set ::known_misses {}

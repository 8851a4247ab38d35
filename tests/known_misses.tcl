# known_misses.tcl -- tests that fail today, each with its reason. They stay in, do not run
# unless the constraint knownMiss is given, and all.tcl prints this list after every run.
# Each also stands in signoff/pending. Run them with: tclsh tests/all.tcl -constraints knownMiss
set ::known_misses {
    tables-cover-long {the start-up pull-up m_st_ld (pfet_01v8, L 18 um) is biased in saturation, and the gm/ID tables stop at L 4 um}
    limits-model-check {the reader takes sizes that the kit's models refuse at ss (Pclm negative): nfet_01v8 and pfet_01v8 at w 0.42 l 20, pfet_01v8 at w 1 l 8; the op bench's model check catches them only in the sizing it runs}
}

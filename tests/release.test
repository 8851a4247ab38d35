source [file join [file dirname [info script]] common.tcl]
source [file join lib lustersizer release.tcl]

set instance {xdut vdd 0 en inp inn outp outn outp outn lstia_ota}
set driven {0 vdd en}

# an extracted cell: one level, kit devices and wiring capacitors
set flat {* extracted
.subckt lstia_ota vdd vss en inp inn outp outn cmsp cmsn
X0 cmsp xcm_vcms sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X1 outn pb2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.79
+ w=2.5 l=0.5
Cw0 cmsn xs1_tp 5.5e-15
Cw1 inp 0 1e-15
.ends
}

# a schematic: the cell calls subcircuits of the same netlist
set nested {* schematic
.subckt lstia_ota_stage2 vdd vss o1 out
xm_cs out o1 mid vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10
.ends
.subckt lstia_ota vdd vss en inp inn outp outn cmsp cmsn
xs2p vdd vss o1p outp lstia_ota_stage2
xtail tp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
}

test nets-flat {an extracted cell: the undriven outer nets, then every inner net; flat} -body {
    ::lustersizer::release::nets $flat flat.spice $instance $driven
} -result {{inp inn outp outn xdut.pb2 xdut.xcm_vcms xdut.xs1_tp} 1}

test nets-nested {a schematic: the nets inside each called subcircuit too; not flat} -body {
    ::lustersizer::release::nets $nested nested.spice $instance $driven
} -result {{inp inn outp outn xdut.o1p xdut.tp xdut.xs2p.mid} 0}

foreach {name text pattern} {
    no-cell       "* nothing\n.subckt other a b\nC1 a b 1p\n.ends\n"                       {*holds no subcircuit lstia_ota}
    no-ends       ".subckt lstia_ota vdd vss en inp inn outp outn cmsp cmsn\nC1 inp x 1p\n" {*subcircuit lstia_ota has no .ends}
    stray-ends    ".ends\n"                                                                  {*.ends outside a subcircuit}
    first-plus    "+ w=1\n"                                                                  {*a continuation line opens the file}
    unread        ".subckt lstia_ota vdd vss en inp inn outp outn cmsp cmsn\nV1 inp x 1\n.ends\n" {*an element this check cannot read: V1 inp x 1}
    short-c       ".subckt lstia_ota vdd vss en inp inn outp outn cmsp cmsn\nC1 inp\n.ends\n" {*too few fields: C1 inp}
    ports         ".subckt lstia_ota vdd vss en inp inn\nC1 inp x 1p\n.ends\n"               {*lstia_ota has 5 ports, the bench's instance 9 nets}
    no-inner      ".subckt lstia_ota vdd vss en inp inn outp outn cmsp cmsn\nC1 inp inn 1p\n.ends\n" {*lstia_ota holds no inner net}
} {
    test nets-$name "a netlist that the check cannot use fails: $name" -body {
        ::lustersizer::release::nets [subst -nocommands -novariables $text] bad.spice $instance $driven
    } -returnCodes error -match glob -result $pattern
}

set template {* release: test template
.param vdd=1.8
.param rf=4k cf=2.2p
.param rel=0
xdut vdd 0 en inp inn outp outn outp outn lstia_ota
.nodeset v(xdut.xcm.vcms)=0.86
* .ic lines of every net at {rel} follow here
.control
foreach node xdut.xs1.tp outp
end
.endc
.end
}

test deck-flat {the deck: header and netlist first, the .ic lines before .control, flat names, the set parameters last} -body {
    ::lustersizer::release::deck $template run/header.spice run/cells.spice {inp xdut.xcm_vcms} 1 {vdd 1.71 rf 7.5k}
} -result {* release: test template
.include "run/header.spice"
.include "run/cells.spice"
.param vdd=1.8
.param rf=4k cf=2.2p
.param rel=0
xdut vdd 0 en inp inn outp outn outp outn lstia_ota
.nodeset v(xdut.xcm_vcms)=0.86
* .ic lines of every net at {rel} follow here
.ic v(inp)={rel}
.ic v(xdut.xcm_vcms)={rel}
.control
foreach node xdut.xs1_tp outp
end
.endc
.param vdd=1.71
.param rf=7.5k
.end
}

test deck-nested {a schematic keeps its dotted names} -body {
    regexp -inline -line {^\.nodeset.*$} [::lustersizer::release::deck $template h n {inp} 0 {}]
} -result {{.nodeset v(xdut.xcm.vcms)=0.86}}

test deck-no-control {a template without .control fails} -body {
    ::lustersizer::release::deck "* t\n.param rel=0\n.end\n" h n {inp} 1 {}
} -returnCodes error -result {the template has no .control line or does not end with .end}

test params-set {the template's parameters that signoff sets, in the template's order; rel is never set} -body {
    ::lustersizer::release::params $template {SIGNOFF_CF 1.17p SIGNOFF_VDD 1.71 SIGNOFF_TEMP 27 HOME /tmp}
} -result {vdd 1.71 cf 1.17p}

set quiet [open /dev/null w]

# A folder as signoff leaves it for a command: header, netlist, and the environment.
proc command_dir {name netlist} {
    set dir [file normalize [scratch $name]]
    set chan [open [file join $dir header.spice] w]
    puts $chan "* header\n.param vdd=1.8"
    close $chan
    set chan [open [file join $dir cells.spice] w]
    puts -nonewline $chan $netlist
    close $chan
    return [dict create SIGNOFF_HEADER [file join $dir header.spice] SIGNOFF_NETLIST [file join $dir cells.spice] \
        SIGNOFF_DIR $dir SIGNOFF_VDD 1.8]
}

# a cell of resistors whose inner net settles at half the supply
set divider {* divider
.subckt lstia_ota vdd vss en inp inn outp outn cmsp cmsn
R1 vdd mid 1k
R2 mid vss 1k
R3 mid outp 1k
R4 mid outn 1k
R5 mid inp 1k
R6 mid inn 1k
.ends
}

proc write_template {name control} {
    set path [file join [scratch $name-template] release.sp]
    set chan [open $path w]
    puts $chan "* release: $name\n.param vdd=1.8\n.param rel=0\nvdd vdd 0 {vdd}\nven en 0 {vdd}\nxdut vdd 0 en inp inn outp outn outp outn lstia_ota\n.control\n$control\n.endc\n.end"
    close $chan
    return $path
}

test run-divider {a run: the deck in SIGNOFF_DIR, each net held by .ic, the log on stdout, the figures found} -body {
    set given [command_dir run-divider $divider]
    set template [write_template divider "op\nlet cm_pct = v(xdut.mid)\nprint cm_pct"]
    set held [::lustersizer::release::run $template $given {cm_pct} $quiet]
    set deck [slurp [file join [dict get $given SIGNOFF_DIR] run.sp]]
    list $held [regexp -all -line {^\.ic } $deck] \
        [regexp -line {^cm_pct = 9\.0+e-01} [slurp [file join [dict get $given SIGNOFF_DIR] run.log]]]
} -result {5 5 1}

test run-missing-figure {a figure missing from the log fails the run} -body {
    set given [command_dir run-missing $divider]
    ::lustersizer::release::run [write_template missing "op\nprint v(outp)"] $given {cm_pct} $quiet
} -returnCodes error -match glob -result {*run.log: no figure cm_pct}

test run-error-line {an error line in the log fails the run} -body {
    set given [command_dir run-error $divider]
    ::lustersizer::release::run [write_template error "op\necho \"Error: transient: node outp rises above 2.3 V\"\nlet cm_pct = 0\nprint cm_pct"] $given {cm_pct} $quiet
} -returnCodes error -match glob -result {*run.log: Error: transient: node outp rises above 2.3 V}

test run-bad-deck {a deck that ngspice cannot run fails} -body {
    set given [command_dir run-bad [string map {"R6 mid inn 1k" "X6 mid inn nosuchcell"} $divider]]
    ::lustersizer::release::run [write_template bad "op\nlet cm_pct = 0\nprint cm_pct"] $given {cm_pct} $quiet
} -returnCodes error -match regexp -result {ngspice failed on .*run\.sp|run\.log: .*[Ee]rror.*}

test run-no-environment {a run without signoff's environment fails, naming what is missing} -body {
    ::lustersizer::release::run [write_template noenv "op"] {SIGNOFF_HEADER h SIGNOFF_DIR d SIGNOFF_VDD 1.8} {cm_pct} $quiet
} -returnCodes error -result {SIGNOFF_NETLIST is not set (signoff sets it for a bench command)}

test run-missing-netlist {a netlist that is not there fails} -body {
    set given [command_dir run-nonet $divider]
    dict set given SIGNOFF_NETLIST [file join [dict get $given SIGNOFF_DIR] none.spice]
    ::lustersizer::release::run [write_template nonet "op"] $given {cm_pct} $quiet
} -returnCodes error -match glob -result {*none.spice: cannot read}

test cli-release-no-template {the command without its template: exit 2, one line} -body {
    lassign [lustersizer release] code out err
    list $code $err
} -result {2 {lustersizer: release: give the bench's template (see: lustersizer help)
}}

cleanupTests

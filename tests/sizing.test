# sizing.test -- the sizing reader through bin/lustersizer: every case of cases.tcl either
# passes or fails with exit code 2, one error line naming the file and key, and nothing
# written, neither into an empty folder nor over a previous good build.
source [file join [file dirname [info script]] common.tcl]

test cases-current {tests/cases holds what make_cases.tcl makes from the default sizing (else rerun it)} -body {
    set stale {}
    dict for {name text} [::cases::texts] {
        set path tests/cases/$name.sizing
        if {![file exists $path] || [slurp $path] ne $text} {
            lappend stale $name
        }
    }
    foreach path [glob tests/cases/*.sizing] {
        if {![dict exists [::cases::texts] [file rootname [file tail $path]]]} {
            lappend stale $path
        }
    }
    set stale
} -result {}

set good [scratch good]
lassign [lustersizer emit specs/lstia_ota.sizing --out $good] code
if {$code} {
    error "the default sizing does not emit"
}
set before [snapshot $good]

# An input that must fail: exit 2, one line naming path and key, nothing written.
proc must_fail {name path key} {
    test fail-$name "$path fails on $key and writes nothing into an empty folder" -body {
        set dir [scratch fail-$name]
        lassign [lustersizer emit $path --out $dir] code out err
        list $code [lrange [error_parts $err] 0 0] [lindex [error_parts $err] 2] [snapshot $dir]
    } -result [list 2 [list $path] $key {}]
    test keep-$name "$path leaves a previous build as it was" -body {
        lassign [lustersizer emit $path --out $::good] code
        list $code [expr {[snapshot $::good] eq $::before}]
    } -result {2 1}
}

foreach {name expect edits} $cases {
    if {$expect eq "pass"} {
        test pass-$name "tests/cases/$name.sizing is just inside: $edits" -constraints [miss pass-$name] -body {
            set dir [scratch pass-$name]
            lassign [lustersizer emit tests/cases/$name.sizing --out $dir] code out err
            list $code $err [lsort [dict keys [snapshot $dir]]]
        } -result [list 0 {} [lsort [dict keys [snapshot $good]]]]
    } else {
        must_fail $name tests/cases/$name.sizing $expect
    }
}
must_fail missing_file tests/cases/no_such_case.sizing file

test line-garbled-number {a garbled number names the line it is on} -body {
    lindex [error_parts [lindex [lustersizer emit tests/cases/garbled_w.sizing --out [scratch line1]] 2]] 1
} -result [line_of tests/cases/garbled_w.sizing {^\s*m_cs\s}]

test line-unpaired-brace {an unpaired brace names the line it is on} -body {
    lindex [error_parts [lindex [lustersizer emit tests/cases/garbled_unclosed.sizing --out [scratch line2]] 2]] 1
} -result [line_of tests/cases/garbled_unclosed.sizing {^\s*m_cs\s}]

test line-duplicate {a device given twice names the line of the repeat, not the first} -body {
    set path tests/cases/duplicate_device.sizing
    set lines [lsearch -all -regexp [split [slurp $path] \n] {^\s*m_cs\s}]
    list [llength $lines] [lindex [error_parts [lindex [lustersizer emit $path --out [scratch line4]] 2]] 1]
} -result [list 2 [expr {[lindex [lsearch -all -regexp [split [slurp tests/cases/duplicate_device.sizing] \n] {^\s*m_cs\s}] 1] + 1}]]

foreach {name role} {duplicate_field m_cs duplicate_field_last m_pd_o1} {
    test line-$name "a field given twice on one line names that line ($role)" -body {
        set path tests/cases/$name.sizing
        lindex [error_parts [lindex [lustersizer emit $path --out [scratch line-$name]] 2]] 1
    } -result [line_of tests/cases/$name.sizing "^\\s*$role\\s"]
}

test line-duplicate-top {a top-level key given twice names the line of the repeat} -body {
    set path [file join [scratch twice] twice.sizing]
    set chan [open $path w]
    puts -nonewline $chan "[slurp specs/lstia_ota.sizing]vdd 1.8\n"
    close $chan
    lassign [lustersizer emit $path --out [scratch twice-out]] code out err
    list $code [lrange [error_parts $err] 1 2]
} -result [list 2 [list [llength [split [slurp specs/lstia_ota.sizing] \n]] vdd]]

test huge-says-so {a number too large for a double says it is not finite} -body {
    lassign [lustersizer emit tests/cases/huge_w.sizing --out [scratch huge]] code out err
    list $code [string match {*devices.m_tail_n.w: not a finite number: "1e309"*} $err]
} -result {2 1}

test empty-says-so {an empty sizing (blank and comment lines only) says it is empty} -body {
    lassign [lustersizer emit tests/cases/empty.sizing --out [scratch empty]] code out err
    list $code [string match "lustersizer: tests/cases/empty.sizing: file: empty: *" $err]
} -result {2 1}

test line-limit {a limit names the line of the device} -body {
    lindex [error_parts [lindex [lustersizer emit tests/cases/pfet_lvt_l.sizing --out [scratch line3]] 2]] 1
} -result [line_of tests/cases/pfet_lvt_l.sizing {^\s*m_in_p_p\s}]

test reader-values {the reader gives numbers as doubles and counts as integers} -body {
    set sizing [::lustersizer::sizing::read specs/lstia_ota.sizing]
    list [dict get $sizing vdd] [dict get $sizing devices m_cs] [dict get $sizing passives c_z]
} -result {1.8 {type nfet_01v8 w 60.0 l 0.5 nf 10 count 1} {type cap_mim_m3_1 w 29.0 l 29.0 count 1}}

# octal would give w 48, c_z 22 x 22 um, and refuse 08
test decimal-leading-zero {leading zeros are decimal: w 060 is 60, nf 010 is 10, c_z 026 x 026 is 26 x 26 um, in the reader and in the views} -body {
    set sizing [::lustersizer::sizing::read tests/cases/leading_zero.sizing]
    set dir [scratch decimal-leading-zero]
    lassign [lustersizer emit tests/cases/leading_zero.sizing --out $dir] code out err
    set netlist [slurp [file join $dir cells lstia_ota.spice]]
    list $code [dict get $sizing vdd] [dict get $sizing currents startup_ua] \
        [dict get $sizing devices m_cs] [dict get $sizing passives c_z] \
        [regexp -inline -line {^xm_cs .*$} $netlist] [regexp -inline -line {^xc_z .*$} $netlist]
} -result {0 1.8 0.6 {type nfet_01v8 w 60.0 l 0.5 nf 10 count 1} {type cap_mim_m3_1 w 26.0 l 26.0 count 1} {{xm_cs out o1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10}} {{xc_z z out sky130_fd_pr__cap_mim_m3_1 w=26 l=26}}}

test decimal-eight {08 is 8 in a size, in nf and with a leading zero in count} -body {
    dict get [::lustersizer::sizing::read tests/cases/leading_zero_eight.sizing] devices m_cs
} -result {type nfet_01v8 w 8.0 l 8.0 nf 8 count 1}

test reader-not-sourced {a command in the sizing file is data, never run} -body {
    set path [file join [scratch source] evil.sizing]
    set chan [open $path w]
    puts $chan "cell {\[exit 7\]}\n[string map {{cell lstia_ota} {}} [slurp specs/lstia_ota.sizing]]"
    close $chan
    lassign [lustersizer emit $path --out [scratch source-out]] code out err
    list $code [lindex [error_parts $err] 2]
} -result {2 cell}

cleanupTests

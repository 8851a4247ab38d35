source [file join [file dirname [info script]] common.tcl]
foreach stage {limits spec} {
    source [file join lib lustersizer $stage.tcl]
}
source [file join tests cases spec make_cases.tcl]

set ::limits signoff/lstia.limits.toml
set ::table [::lustersizer::limits::tables $::limits]

proc write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# A reader's error as {FILE LINE KEY}, held to what bin/lustersizer turns into exit 2: one
# line "FILE[:LINE]: KEY: message" with -errorcode LUSTERSIZER.
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LUSTERSIZER"} {
        return "not a LUSTERSIZER error: $message"
    }
    error_parts "lustersizer: $message\n"
}

proc spec_failure {args} {
    failure [list ::lustersizer::spec::read {*}$args]
}

# The default spec with its text changed by string map, in a scratch file.
proc spec_with {name map} {
    write_file [file join [scratch $name] $name.spec] [string map $map [slurp specs/lstia.spec]]
}

# The limits file with lines changed: edits of {drop ROW} (its [[spec]] or [[corner]] block),
# {sub ROW PATTERN WITH} (regsub inside that block) or {after ROW LINE}.
proc limits_with {name edits} {
    set blocks [split [string map [list \n\n \x00] [slurp $::limits]] \x00]
    foreach edit $edits {
        lassign $edit op row a b
        set hits [lsearch -all -regexp $blocks "(^|\n)\\\[\\\[(spec|corner)\\\]\\\]\nname = \"$row\"\n"]
        if {[llength $hits] != 1} {
            error "row $row is in [llength $hits] blocks of $::limits, not one"
        }
        set at [lindex $hits 0]
        set block [lindex $blocks $at]
        switch $op {
            drop {
                set blocks [lreplace $blocks $at $at]
                continue
            }
            sub {
                if {![regsub -line -- $a $block $b block]} {
                    error "{$a} is not in the block of $row"
                }
            }
            after {
                set block "$block\n$a"
            }
        }
        set blocks [lreplace $blocks $at $at $block]
    }
    write_file [file join [scratch $name] lstia.limits.toml] [join $blocks \n\n]
}

# The 1-based line of a limits file where the block of ROW begins.
proc block_line {path row} {
    set lines [split [slurp $path] \n]
    expr {[lsearch -exact $lines "name = \"$row\""]}
}

test cases-current {tests/cases/spec holds what its make_cases.tcl makes from the default spec (else rerun it)} -body {
    set stale {}
    set texts [::spec_cases::texts]
    dict for {name text} $texts {
        set path tests/cases/spec/$name.spec
        if {![file exists $path] || [slurp $path] ne $text} {
            lappend stale $name
        }
    }
    foreach path [glob -nocomplain tests/cases/spec/*.spec] {
        if {![dict exists $texts [file rootname [file tail $path]]]} {
            lappend stale $path
        }
    }
    set stale
} -result {}

test spec-reads {the committed spec reads, in SI units, with the limits file's corners and rows} -body {
    set spec [::lustersizer::spec::read specs/lstia.spec]
    set pole [expr {1.0 / (2 * acos(-1) * 4e3 * 2.2e-12)}]
    list [dict get $spec rf] [dict get $spec cf] [dict get $spec cs] [dict get $spec cl] \
        [expr {abs([dict get $spec pole] / $pole - 1) < 1e-12}] [dict get $spec margins] [dict get $spec pairs] \
        [expr {[dict keys [dict get $spec corners]] eq [dict keys [dict get $::table corners]]}] \
        [expr {[dict keys [dict get $spec rows]] eq [dict keys [dict get $::table specs]]}] \
        [expr {[dict get $spec rows noise max] eq [dict get $::table specs noise max]}] \
        [dict get $spec corners sf_m40 res] [dict get $spec rows cmrr stretch] [dict get $spec rows noise stretch]
} -result {4000.0 2.2e-12 5e-12 1e-12 1 {noise 0.25 idd 0.15 pm 5.0 headroom 0.05} {nfet_01v8_lvt {gmid {21.97 21.97} l 1} pfet_01v8_lvt {gmid {15.52 15.52} l 1}} 1 1 1 nominal 1 0}

# Each case passes, or fails on its key with the line of that key.
foreach {name expect edits} [::spec_cases::cases] {
    set path tests/cases/spec/$name.spec
    if {$expect eq "pass"} {
        test pass-$name "$path is just inside: $edits" -body {
            spec_failure $path
        } -result {no error}
        continue
    }
    test fail-$name "$path fails on $expect on its line: $edits" -body {
        set parts [spec_failure $path]
        lassign $parts file line key
        if {$line ne ""} {
            set text [lindex [split [slurp $path] \n] $line-1]
            set named [lmap part [split $key .] {regexp "(^|\[\\s\{\])[regsub -all {\W} $part {\\&}](\[\\s\}\]|$)" $text}]
            if {1 ni $named} {
                return "line $line names no part of $key: $text"
            }
        }
        list $file $key
    } -result [list $path $expect]
}

foreach {name pattern} {
    rf_ohm        {*: wrong or no unit: Rf is given in kOhm, as rf_kohm}
    rf_no_unit    {*: wrong or no unit: Rf is given in kOhm, as rf_kohm}
    cs_ff         {*: wrong or no unit: * in pF, as cs_pf}
    pole_hz       {*: wrong or no unit: * in MHz, as pole_mhz}
    noise_db      {*: wrong or no unit: * in %, as noise_pct}
    vocm          {*: the output common mode is derived by the sizer *}
    limit_given   {*: the limit of row noise is read from the limits file*}
    margin_at_top {*: a margin, which belongs in margins}
    rf_high       {*: must be at least 4 and at most 7.5 kOhm, not 7.51}
    gmid_high     {*: must be above 0 and at most 29.1461 S/A, not 29.15}
} {
    test says-$name "tests/cases/spec/$name.spec says why it fails" -body {
        catch {::lustersizer::spec::read tests/cases/spec/$name.spec} message
        string match $pattern $message
    } -result 1
}

test fail-missing-file {a spec that is not there} -body {
    spec_failure tests/cases/spec/no_such_case.spec
} -result {tests/cases/spec/no_such_case.spec {} file}

test fail-missing-limits {a limits file that is not there} -body {
    spec_failure specs/lstia.spec signoff/no_such.limits.toml
} -result {signoff/no_such.limits.toml {} file}

test line-duplicate {a key given twice names the line of the repeat} -body {
    lindex [spec_failure tests/cases/spec/duplicate_rf.spec] 1
} -result [expr {[lindex [lsearch -all -regexp [split [slurp tests/cases/spec/duplicate_rf.spec] \n] {^rf_kohm\s}] 1] + 1}]

foreach key {margins pairs} {
    test fail-missing-$key "a spec without $key" -body {
        set text [slurp specs/lstia.spec]
        set start [string first "\n$key \{" $text]
        set end [string first "\n\}\n" $text $start]
        set path [file join [scratch missing-$key] missing.spec]
        write_file $path [string replace $text $start+1 $end+2]
        spec_failure $path
    } -result [list [file join $::run spec missing-$key missing.spec] {} $key]
}

test decimal-leading-zero {07.5 kOhm, 02.2 pF, 08 pF, 080 mV, gm/ID 08 and L 01 and {00.5 02} read as decimal} -body {
    set spec [::lustersizer::spec::read tests/cases/spec/leading_zero.spec]
    list [dict get $spec rf] [dict get $spec cf] [dict get $spec cs] [dict get $spec margins headroom] \
        [dict get $spec pairs]
} -result {7500.0 2.2e-12 8e-12 0.08 {nfet_01v8_lvt {gmid {8.0 8.0} l 1} pfet_01v8_lvt {gmid {15.52 15.52} l {0.5 0.75 1 1.5 2}}}}

test pole-gives-cf {pole_mhz 18 in place of Cf gives Cf = 1 / (2 pi Rf f)} -body {
    set spec [::lustersizer::spec::read tests/cases/spec/inside_pole.spec]
    list [dict get $spec pole] [expr {abs([dict get $spec cf] * 2 * acos(-1) * 4e3 * 18e6 - 1) < 1e-12}]
} -result {18000000.0 1}

test ranges-searched {a range of L gives the tables' lengths from one end to the other} -body {
    dict get [::lustersizer::spec::read tests/cases/spec/inside_l_range.spec] pairs
} -result {nfet_01v8_lvt {gmid {21.97 21.97} l {0.15 0.25 0.5 1 1.5 2 4}} pfet_01v8_lvt {gmid {15.52 15.52} l {0.5 0.75 1 1.5 2}}}

# rows of the limits file
foreach row {gain_ol pm_dm pm_cm idd noise} {
    test limits-without-$row "a limits file without row $row fails naming it" -body {
        set path [limits_with no-$row [list [list drop $row]]]
        spec_failure specs/lstia.spec $path
    } -result [list [file join $::run spec no-$row lstia.limits.toml] {} $row]
}

test limits-without-max {a noise row without its max fails on the line of its header} -body {
    set path [limits_with no-max {{sub noise {^max = .*$} {}}}]
    lassign [spec_failure specs/lstia.spec $path] file line key
    list [expr {$file eq $path}] [expr {$line == [block_line $path noise]}] $key
} -result {1 1 noise}

test limits-wrong-unit {an idd row in uA fails: the sizer computes in mA} -body {
    set path [limits_with unit {{sub idd {^unit = .*$} {unit = "uA"}}}]
    lrange [spec_failure specs/lstia.spec $path] 2 2
} -result idd

test limits-garbled-line {a line that is no key fails naming file and line} -body {
    set path [limits_with garbled {{after noise {max 6.0}}}]
    set parts [spec_failure specs/lstia.spec $path]
    list [lindex $parts 2] [expr {[lindex $parts 1] == [lsearch -exact [split [slurp $path] \n] {max 6.0}] + 1}]
} -result {file 1}

foreach {name line key} {
    number  {temp = 1.2.3}            temp
    string  {about = "cut short}      about
    array   {corners = ["tt_27"}      corners
    table   "at = \{vdd = 1.71"      at
    type    {max2 = 6 6}              max2
    typed   {samples = "40"}          samples
    names   {corners = [1, 2]}        corners
    hex     {samples = 0x28}          samples
    twice   {unit = "V"}              unit
} {
    test limits-garbled-$name "a garbled value fails naming the key and line: $line" -body {
        set path [limits_with garbled-$name [list [list after noise $line]]]
        set parts [spec_failure specs/lstia.spec $path]
        list [lindex $parts 2] [expr {[lindex $parts 1] == [lsearch -exact [split [slurp $path] \n] $line] + 1}]
    } -result [list $key 1]
}

test limits-decimal {a temperature of 027 in the limits file is 27, never octal} -body {
    set path [limits_with decimal {{sub tt_27 {^temp = .*$} {temp = 027}}}]
    dict get [::lustersizer::spec::read specs/lstia.spec $path] corners tt_27
} -result {process tt vdd 1.8 temp 27 res nominal cap nominal}

foreach {name edit key} {
    temp    {sub tt_27 {^temp = .*$} {temp = 85}}             tt_27.temp
    process {sub tt_27 {^process = .*$} {process = "nokit"}}  tt_27.process
    res     {sub ss_125 {^res = .*$} {res = "mid"}}           ss_125.res
    vdd     {sub tt_27 {^vdd = .*$} {}}                        tt_27.vdd
} {
    test corner-$name "a corner the tables cannot predict fails: $edit" -body {
        set path [limits_with corner-$name [list $edit]]
        set parts [spec_failure specs/lstia.spec $path]
        list [lindex $parts 2] [expr {[lindex $parts 1] == [block_line $path [lindex $edit 1]]}]
    } -result [list $key 1]
}

# The phase margin's margin against the greater pm min, and the headroom against the least vdd,
# in both orders.
set ::pm [dict get $::table specs pm_dm min]
foreach row {pm_dm pm_cm} {
    test pm-margin-$row "the phase margin's margin fails on the greater min, here $row's" -body {
        set raised [expr {$::pm + 5}]
        set path [limits_with pm-$row [list [list sub $row {^min = .*$} "min = $raised"]]]
        set over [spec_with pm-$row-over [list {pm_deg      5} "pm_deg [expr {180 - $raised}]"]]
        set under [spec_with pm-$row-under [list {pm_deg      5} "pm_deg [expr {179.9 - $raised}]"]]
        catch {::lustersizer::spec::read $over $path} message
        list [lindex [spec_failure $over $path] 2] [string match "*($row)*" $message] [spec_failure $under $path]
    } -result {margins.pm_deg 1 {no error}}
}

set ::vdd [dict get $::table corners tt_27 vdd]
foreach low {tt_27 ss_125} {
    test headroom-$low "the headroom fails against the least vdd, here at $low" -body {
        set lowered [format %.3f [expr {$::vdd - 0.1}]]
        set path [limits_with vdd-$low [list [list sub $low {^vdd = .*$} "vdd = $lowered"]]]
        set over [spec_with vdd-$low-over [list {headroom_mv 50} "headroom_mv [expr {round($lowered * 1000)}]"]]
        set under [spec_with vdd-$low-under [list {headroom_mv 50} "headroom_mv [expr {round($lowered * 1000) - 0.1}]"]]
        catch {::lustersizer::spec::read $over $path} message
        list [lindex [spec_failure $over $path] 2] [string match "* at $low *" $message] [spec_failure $under $path]
    } -result {margins.headroom_mv 1 {no error}}
}

# the limits reader
test tables-include {crossings.toml with lstia.toml and lstia.limits.toml: 19 corners, typed keys} -body {
    set table [::lustersizer::limits::tables signoff/crossings.toml]
    list [dict size [dict get $table corners]] [dict get $table specs stage1_cm_gain_supply at] \
        [dict get $table specs cmrr stretch] [dict get $table specs offset_sigma at] \
        [dict get $table where spec.noise]
} -result [list 19 {vdd {1.71 1.89}} 1 {temp {-40 27 125}} $::limits:[block_line $::limits noise]]

test tables-single-bracket {a [corner] table is no [[corner]]} -body {
    set path [write_file [file join [scratch single] x.toml] "\[corner\]\nname = \"a\"\n\[\[corner\]\]\nname = \"b\"\n"]
    dict keys [dict get [::lustersizer::limits::tables $path] corners]
} -result b

test tables-twice {a key given twice in one table} -body {
    set path [write_file [file join [scratch twice] x.toml] "\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nmax = 1\nmax = 2\n"]
    failure [list ::lustersizer::limits::tables $path]
} -result [list [file join $::run spec twice x.toml] 5 max]

test tables-escapes {a quoted string keeps its escapes and its # and runs no command} -body {
    set path [write_file [file join [scratch escapes] x.toml] "\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nabout = \"say \\\"hi\\\" # \[exit 7\] \$x\" # note\n"]
    dict get [::lustersizer::limits::tables $path] specs a about
} -result {say "hi" # [exit 7] $x}

# the worst corner
test worst-max {a max row: the greatest, in both orders} -body {
    list [::lustersizer::limits::worst {max 6} {a 4.5 b 5.2}] [::lustersizer::limits::worst {max 6} {b 5.2 a 4.5}]
} -result {{b 5.2} {b 5.2}}

test worst-min {a min row: the least, in both orders} -body {
    list [::lustersizer::limits::worst {min 55} {a 61 b 58}] [::lustersizer::limits::worst {min 55} {b 58 a 61}]
} -result {{b 58} {b 58}}

test worst-both {a row with min and max: the nearer limit, in both orders} -body {
    list [::lustersizer::limits::worst {min -6 max 6} {a -5.5 b 5}] [::lustersizer::limits::worst {min -6 max 6} {b 5 a -5.5}]
} -result {{a -5.5} {a -5.5}}

test worst-refused {a row without a limit, no figures, or a figure that is no number} -body {
    list [catch {::lustersizer::limits::worst {unit MHz} {a 1}}] \
        [catch {::lustersizer::limits::worst {max 6} {}}] \
        [catch {::lustersizer::limits::worst {max 6} {a 1 b 0x5}}]
} -result {1 1 1}

test cli-spec-good {lustersizer spec prints what the sizer reads as name = value, exit 0} -body {
    lassign [lustersizer spec specs/lstia.spec] code out err
    list $code [regexp -line {^rf = 4000$} $out] [regexp -line {^cf = 2\.2e-12$} $out] [regexp -line {^corners = tt_27 } $out] $err
} -result {0 1 1 1 {}}

test cli-spec-bad {a bad spec through the command: exit 2, one line naming file, line and key} -body {
    lassign [lustersizer spec tests/cases/spec/cf_and_pole.spec] code out err
    list $code [error_parts $err]
} -result [list 2 [list tests/cases/spec/cf_and_pole.spec [line_of tests/cases/spec/cf_and_pole.spec {^pole_mhz\s}] pole_mhz]]

test cli-spec-no-limits {a limits file that is not there: exit 2, one line} -body {
    lassign [lustersizer spec specs/lstia.spec --limits tests/cases/spec/nosuch.toml] code out err
    list $code [llength [split [string trimright $err \n] \n]] [string match "*nosuch.toml*" $err]
} -result {2 1 1}

test cli-spec-usage {no spec file: exit 2 with the usage line} -body {
    lassign [lustersizer spec] code out err
    list $code $err
} -result {2 {lustersizer: spec: give one spec file, and --limits FILE after it if another (see: lustersizer help)
}}

test garbled-unknown-brace {an unknown key that an unpaired brace made names the line of the brace} -body {
    set path [file join [scratch brace] odd.spec]
    write_file $path [string map [list "cl_pf   1\n" "cl_pf   1\nbogus \{1\n"] [slurp specs/lstia.spec]]\}\n
    catch {::lustersizer::spec::read $path} message
    set message
} -match glob -result {*odd.spec:*: bogus: braces do not pair up on this line}

cleanupTests

source [file join [file dirname [info script]] common.tcl]
source [file join lib lustersizer limits.tcl]
source [file join lib lustersizer crossings.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The error of a script, or "no error".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set ::limits [::lustersizer::limits::read signoff/crossings.toml]
set ::locked {tt_27 ss_125 ss_m40 ff_125 ff_m40 sf_m40 fs_125}

test limits-corners {crossings.toml holds the seven locked corners and twelve crossing ones} -body {
    list [llength [dict keys [dict get $::limits corners]]] \
        [::lustersizer::crossings::corners_of $::limits {corners locked}] \
        [llength [::lustersizer::crossings::corners_of $::limits [dict get $::lustersizer::crossings::runs crossing]]]
} -result [list 19 $::locked 12]

test limits-rows {the rows of bench cm, the locked row first} -body {
    ::lustersizer::limits::rows_of $::limits cm
} -result {stage1_cm_gain stage1_cm_gain_supply cmfb_over_rf}

test limits-unknown-corner {a run naming a corner the configuration lacks fails} -body {
    error_of {::lustersizer::crossings::corners_of $::limits {corners {tt_27 nokit_27}}}
} -result {corner nokit_27 is not in the configuration}

test case-count {corners times every --at value} -body {
    list [::lustersizer::crossings::case_count {a b c} {vdd=1.71,1.8,1.89}] \
        [::lustersizer::crossings::case_count {a b} {rf=7.5k cf=1.17p}] \
        [::lustersizer::crossings::case_count {a b} {}]
} -result {9 2 2}

# A configuration in a scratch folder: FILES, name -> text.
proc config {name files} {
    set dir [scratch $name]
    dict for {path text} $files {
        write_file [file join $dir $path] $text
    }
    return $dir
}

test limits-missing {a file that is not there} -body {
    set dir [config missing {}]
    error_of {::lustersizer::limits::read x.toml $dir}
} -result {x.toml: file: cannot read}

test limits-empty {an empty file} -body {
    set dir [config empty {x.toml "\n# only a comment\n"}]
    error_of {::lustersizer::limits::read x.toml $dir}
} -result {x.toml: file: empty}

test limits-garbled-header {a table header cut short} -body {
    set dir [config header {x.toml "kind = \"analog\"\n\[\[spec\]\n"}]
    error_of {::lustersizer::limits::read x.toml $dir}
} -result {x.toml:2: file: neither a key, a table header nor a comment: [[spec]}

test limits-garbled-line {a line that is no key} -body {
    set dir [config line {x.toml "\[\[spec\]\]\nname = \"a\"\nfigure \"b.c\"\n"}]
    error_of {::lustersizer::limits::read x.toml $dir}
} -result {x.toml:3: file: neither a key, a table header nor a comment: figure "b.c"}

test limits-unquoted {a name that is no string} -body {
    set dir [config unquoted {x.toml "\[\[corner\]\]\nname = tt\n"}]
    error_of {::lustersizer::limits::read x.toml $dir}
} -result {x.toml:2: name: neither a quoted string, a number, a boolean, an array nor an inline table: tt}

test limits-no-figure {a spec without its figure} -body {
    set dir [config nofigure {x.toml "\[\[spec\]\]\nname = \"a\"\nmin = 0\n\[\[spec\]\]\nname = \"b\"\nfigure = \"c.d\"\n"}]
    error_of {::lustersizer::limits::read x.toml $dir}
} -result {x.toml:1: figure: a [[spec]] without figure}

test limits-bad-figure {a figure that is not BENCH.NAME} -body {
    set dir [config badfigure {x.toml "\[\[spec\]\]\nname = \"a\"\nfigure = \"gain\"\n"}]
    error_of {::lustersizer::limits::read x.toml $dir}
} -result {x.toml:3: figure: gain is not BENCH.NAME}

test limits-twice {a corner named twice across an include} -body {
    set dir [config twice {a.toml "include = \"b.toml\"\n\[\[corner\]\]\nname = \"tt\"\n" b.toml "\[\[corner\]\]\nname = \"tt\"\n"}]
    error_of {::lustersizer::limits::read a.toml $dir}
} -result {a.toml:3: name: corner tt is named twice}

test limits-loop {a file that includes itself through another} -body {
    set dir [config loop {a.toml "include = \"b.toml\"\n" b.toml "include = \"a.toml\"\n"}]
    error_of {::lustersizer::limits::read a.toml $dir}
} -result {a.toml: include: included again by itself}

# A values.csv of the rows ROWS at the cases CASES, values from VALUE (a list, cycled).
proc values_csv {path rows cases {value {1.5}}} {
    set lines [list "row,where,value,unit,netlist"]
    set k 0
    foreach row $rows {
        foreach case $cases {
            lappend lines "$row,$case,[lindex $value [expr {$k % [llength $value]}]],V/V,layout"
            incr k
        }
    }
    write_file $path "[join $lines \n]\n"
}

set ::cases {{tt_27 vdd=1.71} {tt_27 vdd=1.89} {ss_m40 vdd=1.71} {ss_m40 vdd=1.89}}

test values-complete {every case of every row: the least and greatest with their cases} -body {
    set path [file join [scratch complete] values.csv]
    values_csv $path {a b} $::cases {3 -2 7 5}
    ::lustersizer::crossings::check_values $path {a b} {tt_27 ss_m40} 4
} -result {a {-2 {tt_27 vdd=1.89} 7 {ss_m40 vdd=1.71}} b {-2 {tt_27 vdd=1.89} 7 {ss_m40 vdd=1.71}}}

test values-order {the least and greatest in the other order} -body {
    set path [file join [scratch order] values.csv]
    values_csv $path {a} $::cases {7 5 3 -2}
    ::lustersizer::crossings::check_values $path {a} {tt_27 ss_m40} 4
} -result {a {-2 {ss_m40 vdd=1.89} 7 {tt_27 vdd=1.71}}}

test values-missing-case {one case short of the count fails} -body {
    set path [file join [scratch short] values.csv]
    values_csv $path {a b} [lrange $::cases 0 2]
    error_of {::lustersizer::crossings::check_values $path {a b} {tt_27 ss_m40} 4}
} -match glob -result {*row a has a figure at 3 of 4 cases}

test values-missing-row {a row with no figure at all fails} -body {
    set path [file join [scratch norow] values.csv]
    values_csv $path {a} $::cases
    error_of {::lustersizer::crossings::check_values $path {a b} {tt_27 ss_m40} 4}
} -match glob -result {*row b has a figure at 0 of 4 cases}

test values-blank {a blank value fails} -body {
    set path [file join [scratch blank] values.csv]
    values_csv $path {a} $::cases {1 2 {} 4}
    error_of {::lustersizer::crossings::check_values $path {a} {tt_27 ss_m40} 4}
} -match glob -result {*:4: a at ss_m40 vdd=1.71: no number ()}

test values-outside {a case at a corner outside the run fails} -body {
    set path [file join [scratch outside] values.csv]
    values_csv $path {a} $::cases
    error_of {::lustersizer::crossings::check_values $path {a} {tt_27} 4}
} -match glob -result {*a at ss_m40 vdd=1.71: a corner outside the run}

test values-twice {a case given twice fails} -body {
    set path [file join [scratch twice] values.csv]
    values_csv $path {a} [linsert $::cases 0 {tt_27 vdd=1.71}]
    error_of {::lustersizer::crossings::check_values $path {a} {tt_27 ss_m40} 4}
} -match glob -result {*a at tt_27 vdd=1.71: twice}

test values-garbled {a line with a field too many fails} -body {
    set path [file join [scratch garbled] values.csv]
    write_file $path "row,where,value,unit,netlist\na,tt_27,1,V,layout,x\n"
    error_of {::lustersizer::crossings::check_values $path {a} {tt_27} 1}
} -match glob -result {*:2: not five fields*}

test values-header {a file that is not signoff's values.csv fails} -body {
    set path [file join [scratch header] values.csv]
    write_file $path "a,b\n"
    error_of {::lustersizer::crossings::check_values $path {a} {tt_27} 1}
} -match glob -result {*not a values.csv of signoff*}

test values-no-file {no values.csv fails} -body {
    error_of {::lustersizer::crossings::check_values [file join [scratch nofile] values.csv] {a} {tt_27} 1}
} -match glob -result {*values.csv: cannot read}

# A stand-in for signoff on PATH: prints a row line, copies $FAKE_VALUES/RUN.csv to
# OUT/spec/values.csv (RUN the last part of OUT) and exits with $FAKE_EXIT.
proc fake_signoff {dir} {
    set bin [file normalize [file join $dir bin]]
    write_file [file join $bin signoff] {#!/bin/sh
out=""
while [ $# -gt 0 ]; do
  if [ "$1" = "--out" ]; then out="$2"; shift; fi
  shift
done
mkdir -p "$out/spec"
cp "$FAKE_VALUES/$(basename "$out").csv" "$out/spec/values.csv"
echo "row startup, met: 0.2 us (at most 2) at tt_27 vdd=1.71"
exit "$FAKE_EXIT"
}
    file attributes [file join $bin signoff] -permissions 0755
    return $bin
}

# A copy of bin, lib and signoff under DIR, so that no run reads the clone's build/; with
# BUILT, a stand-in for each file of build/ that the runs read.
proc crossings_tree {dir built} {
    set tree [file join $dir tree]
    file mkdir $tree
    foreach item {bin lib signoff} {
        file copy $item $tree
    }
    if {$built} {
        foreach path {build/gds/lstia_ota.gds build/views/cells/lstia_ota.spice} {
            write_file [file join $tree $path] "stand-in\n"
        }
        foreach bench {op cm loop overload release ac_ol noise startup ramp} {
            write_file [file join $tree build views benches $bench.sp] "* stand-in\n"
        }
    }
    return $tree
}

# Runs `lustersizer crossings --jobs 1 RUNS` in TREE with the stand-in under DIR, which
# exits with CODE; DIR/values holds each run's values.csv and DIR/out takes the runs.
proc crossings_in {tree dir code args} {
    set bin [fake_signoff $dir]
    run_in $tree [list PATH $bin:$::env(PATH) FAKE_VALUES [file join $dir values] FAKE_EXIT $code] \
        [info nameofexecutable] bin/lustersizer crossings --out [file join $dir out] --jobs 1 {*}$args
}

# Runs `lustersizer crossings low_supply` with the stand-in; the run's rows are the six of
# benches startup and ramp at the seven locked corners, at 1.71 V.
proc crossings_run {name cases code} {
    set dir [file normalize [scratch $name]]
    set rows [::lustersizer::limits::rows_of $::limits {startup ramp}]
    values_csv [file join $dir values low_supply.csv] $rows $cases {0.3 0.2}
    crossings_in [crossings_tree $dir 1] $dir $code low_supply
}

set ::low [lmap c $::locked { list $c vdd=1.71 }]

test cli-complete {every case there: exit 0, the row lines and the run's time printed} -body {
    lassign [crossings_run complete_cli $::low 0] code out err
    list $code [regexp {row startup, met} $out] [regexp {low_supply \(1 of 1\) done, 7 cases in \d+ s} $out] $err
} -result {0 1 1 {}}

test cli-sim-fails {signoff sim exits 1: exit 1, naming the run} -body {
    lassign [crossings_run simfails $::low 1] code out err
    list $code [string match "*low_supply: signoff sim failed*" $err]
} -result {1 1}

test cli-case-missing {a corner's cases missing though sim exits 0: exit 1} -body {
    lassign [crossings_run casemissing [lrange $::low 1 end] 0] code out err
    list $code [string match "*has a figure at 6 of 7 cases*" $err]
} -result {1 1}

test cli-progress {each run's case count before it starts, and its count and time when it ends} -body {
    set dir [file normalize [scratch progress]]
    set supply {}
    foreach corner [dict keys [dict get $::limits corners]] {
        foreach vdd {1.71 1.8 1.89} {
            lappend supply [list $corner vdd=$vdd]
        }
    }
    values_csv [file join $dir values supply.csv] [::lustersizer::limits::rows_of $::limits {op cm loop overload release}] $supply
    values_csv [file join $dir values low_supply.csv] [::lustersizer::limits::rows_of $::limits {startup ramp}] $::low
    lassign [crossings_in [crossings_tree $dir 1] $dir 0 supply low_supply] code out err
    regsub -all -line {^  signoff sim .*$} $out {  signoff sim} out
    regsub -all -line { in \d+ s$} $out { in N s} out
    list $code [string trim $out] $err
} -result [list 0 [join {
{crossings: supply (1 of 2) starts, 57 cases (19 corners by 3 --at settings): the cheap benches, the overload and the release at every corner and supply}
{  signoff sim}
{  row startup, met: 0.2 us (at most 2) at tt_27 vdd=1.71}
{crossings: supply (1 of 2) done, 57 cases (19 corners by 3 --at settings) in N s}
{crossings: low_supply (2 of 2) starts, 7 cases: the starts at the locked corners, 1.71 V}
{  signoff sim}
{  row startup, met: 0.2 us (at most 2) at tt_27 vdd=1.71}
{crossings: low_supply (2 of 2) done, 7 cases in N s}
{crossings: 2 runs in N s}
} \n] {}]

test cli-unbuilt {no build: exit 2 with one line naming what to build, signoff never run} -body {
    set dir [file normalize [scratch unbuilt]]
    lassign [crossings_in [crossings_tree $dir 0] $dir 0 low_supply] code out err
    list $code [regexp crossings: $out] $err [file exists [file join $dir out]]
} -result [list 2 0 "lustersizer: crossings: build/gds/lstia_ota.gds and 3 other inputs are not built (make gds builds them)\n" 0]

test cli-unbuilt-gds {the views built but the layout empty: exit 2, naming the layout} -body {
    set dir [file normalize [scratch unbuilt_gds]]
    set tree [crossings_tree $dir 1]
    write_file [file join $tree build gds lstia_ota.gds] ""
    lassign [crossings_in $tree $dir 0 low_supply] code out err
    list $code [regexp crossings: $out] $err [file exists [file join $dir out]]
} -result [list 2 0 "lustersizer: crossings: build/gds/lstia_ota.gds is not built (make gds builds it)\n" 0]

test unbuilt-each-once {the inputs of two runs, each named once, a bench's deck only for its own runs} -body {
    set tree [crossings_tree [file normalize [scratch unbuilt_once]] 0]
    write_file [file join $tree build views benches noise.sp] "* stand-in\n"
    ::lustersizer::crossings::unbuilt {low_supply crossing} $tree
} -result {build/gds/lstia_ota.gds build/views/cells/lstia_ota.spice build/views/benches/startup.sp build/views/benches/ramp.sp build/views/benches/ac_ol.sp}

test unbuilt-named {the inputs checked are the layout, schematic and decks of signoff/lstia.toml} -body {
    set named {}
    foreach {-> path} [regexp -all -inline -line {^(?:layout|schematic|deck) = "([^"]*)"$} [slurp signoff/lstia.toml]] {
        lappend named [string map [list "{cell}" lstia_ota] $path]
    }
    foreach {-> path} [regexp -all -inline -line {^command = "tclsh bin/lustersizer release (\S+)"$} [slurp signoff/lstia.toml]] {
        lappend named $path
    }
    set checked [::lustersizer::crossings::unbuilt [dict keys $::lustersizer::crossings::runs] [scratch unbuilt_named]]
    list [llength $checked] [lmap path $checked { expr {$path in $named ? [continue] : $path} }]
} -result {11 {}}

test cli-unknown-run {a run that does not exist: exit 1} -body {
    lassign [lustersizer crossings --out [scratch unknown] nokit] code out err
    list $code [string match "*no run named nokit*" $err]
} -result {1 1}

test cli-bad-jobs {--jobs 0: exit 2} -body {
    lassign [lustersizer crossings --jobs 0] code out err
    list $code [string match "*--jobs takes a whole number*" $err]
} -result {2 1}

# The ratios the sizing records against the committed crossing table: the least a1cm_vv
# and cmfb_over_rf of studies/crossings/README.md, each the least of its row in the run it
# names, as results.md (made from that run's values.csv) gives it.
proc readme_ratios {} {
    set out {}
    foreach line [split [slurp studies/crossings/README.md] \n] {
        if {[regexp {^\| (a1cm_vv|cmfb_over_rf) \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$} $line -> name least where run]} {
            dict set out $name [list [string trim $least] [string trim $where] [string trim $run]]
        }
    }
    return $out
}

proc results_least {run row} {
    set text [slurp studies/crossings/results.md]
    set at [string first "## $run\n" $text]
    if {$at < 0} {
        error "results.md has no run $run"
    }
    foreach line [split [string range $text $at end] \n] {
        if {[regexp "^\\| $row \\| (\\S+) \\| (\[^|\]+) \\|" $line -> least where]} {
            return [list $least [string trim $where]]
        }
    }
    error "results.md: no row $row in run $run"
}

test ratios-recorded {the sizing's a1cm_least and cmfb_over_rf are the crossing table's least figures} -body {
    set sizing [::lustersizer::sizing::read specs/lstia_ota.sizing]
    set table [readme_ratios]
    set out {}
    foreach {name key row} {a1cm_vv a1cm_least stage1_cm_gain cmfb_over_rf cmfb_over_rf cmfb_over_rf} {
        lassign [dict get $table $name] least where run
        lassign [results_least $run $row] computed computed_where
        set recorded [dict get $sizing ratios $key]
        lappend out $name [expr {$least == $computed && $where eq $computed_where}] \
            [expr {$recorded <= $least && $recorded >= 0.99 * $least}]
    }
    set out
} -result {a1cm_vv 1 1 cmfb_over_rf 1 1}

cleanupTests

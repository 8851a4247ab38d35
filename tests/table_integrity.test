source [file join [file dirname [info script]] common.tcl]
foreach stage {decimal grid tables_deck tables_parse tables table_file lookup} {
    source [file join lib lustersizer $stage.tcl]
}
source [file join tests cases table_cases.tcl]

set small $::table_cases::small
set request {nfet_01v8_lvt tt 27 1 0.5 0 15}

# A copy of the small tables in a scratch folder with file replaced by text; the lookup's
# exit code, whether it wrote one line naming the file, and whether that line matches.
proc looked_up {name file text pattern} {
    set dir [::table_cases::folder [scratch $name]]
    ::table_cases::write_text [file join $dir $file] $text
    lassign [lustersizer lookup {*}$::request --tables $dir] code out err
    set lines [split [string trimright $err \n] \n]
    if {![string match $pattern $err]} {
        puts "$name: $err"
    }
    list $code [expr {[llength $lines] == 1 && [string match "lustersizer: lookup: [file join $dir $file]: *" $err]}] \
        [string match $pattern $err]
}

# The Pelgrom table from text, through its loader: {failed, names the file, matches}.
proc loaded {name text pattern} {
    set path [file join [scratch $name] mismatch.tsv]
    ::table_cases::write_text $path $text
    set failed [catch {::lustersizer::table_file::open_mismatch $path} message options]
    if {![string match $pattern $message]} {
        puts "$name: $message"
    }
    list $failed [expr {$failed && [dict get $options -errorcode] eq "LUSTERSIZER"
        && [llength [split $message \n]] == 1 && [string match "$path: *" $message]}] [string match $pattern $message]
}

# text with the first digit after the point of field (0-based) on line (0-based) raised by one
proc changed_digit {text line field} {
    set lines [split $text \n]
    set fields [split [lindex $lines $line] \t]
    set value [lindex $fields $field]
    if {![regexp -indices {\.[0-9]} $value at]} {
        error "field $field of line $line holds no digit after a point: \"$value\""
    }
    set i [lindex $at 1]
    lset fields $field [string replace $value $i $i [expr {([string index $value $i] + 1) % 10}]]
    lset lines $line [join $fields \t]
    join $lines \n
}

proc without_line {text line} {
    join [lreplace [split $text \n] $line $line] \n
}

# text with its header line "# key ..." replaced by value, or removed when value is "-"
proc header_line {text key value} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines "^# $key "]
    if {$i < 0} {
        error "no \"# $key\" line"
    }
    if {$value eq "-"} {
        return [join [lreplace $lines $i $i] \n]
    }
    join [lreplace $lines $i $i "# $key $value"] \n
}

proc header_value {text key} {
    regexp -line "^# $key (.*)\$" $text -> value
    return $value
}

# the line of a row (0-based) in the small tables: the column line's index plus one plus row
proc row_line {text row} {
    expr {[lsearch -exact [split $text \n] [lindex [regexp -inline -line {^device\t.*$} $text] 0]] + 1 + $row}
}

set tt [slurp [file join $small tt.tsv]]
set noise [slurp [file join $small noise.tsv]]
set pelgrom [slurp [file join $small mismatch.tsv]]

# the gds of VGS 0.57 V on the curve of the request, and the noise row at gm/ID 15
set tt_row [row_line $tt [expr {[::table_cases::curve_row [::lustersizer::grid::curve_key nfet_01v8_lvt 27 1 0.5 0]] + 57}]]
set noise_row [lsearch -regexp [split $noise \n] {^nfet_01v8_lvt\t27\t1\t14\.99}]

# unchanged tables

test integrity-unchanged {the committed tables load: the lookup prints its figures, the Pelgrom table gives its rows} -body {
    lassign [lustersizer lookup {*}$request --tables $small] code out err
    list $code $err [llength [::lustersizer::table_file::open_mismatch [file join $small mismatch.tsv]]]
} -result {0 {} 4}

test integrity-header-lines {each table's header holds its row count and the crc32 of its rows} -body {
    lmap text [list $tt $noise $pelgrom] {
        list [regexp -line {^# row_count [0-9]+$} $text] [regexp -line {^# row_crc32 [0-9a-f]{8}$} $text]
    }
} -result {{1 1} {1 1} {1 1}}

# changed and deleted rows

test integrity-tt-digit {one digit changed in a row of tt.tsv fails, naming the file} -body {
    looked_up tt-digit tt.tsv [changed_digit $tt $tt_row 8] "*its rows have crc32 * where its header holds*"
} -result {2 1 1}

test integrity-tt-deleted {one row deleted from tt.tsv fails, naming the file} -body {
    looked_up tt-deleted tt.tsv [without_line $tt $tt_row] "*holds 2895 rows of * where its grid holds 2896*"
} -result {2 1 1}

test integrity-noise-digit {one digit changed in a row of noise.tsv fails, naming the file} -body {
    looked_up noise-digit noise.tsv [changed_digit $noise $noise_row 9] "*its rows have crc32 * where its header holds*"
} -result {2 1 1}

test integrity-noise-deleted {one row deleted from noise.tsv fails, naming the file} -body {
    looked_up noise-deleted noise.tsv [without_line $noise $noise_row] "*holds 28 rows where its header counts 29*"
} -result {2 1 1}

test integrity-noise-added {one row added to noise.tsv fails, naming the file} -body {
    set lines [split $noise \n]
    looked_up noise-added noise.tsv [join [linsert $lines $noise_row [lindex $lines $noise_row]] \n] \
        "*holds 30 rows where its header counts 29*"
} -result {2 1 1}

test integrity-pelgrom-digit {one digit changed in a row of mismatch.tsv fails its loader, naming the file} -body {
    loaded pelgrom-digit [changed_digit $pelgrom [row_line $pelgrom 1] 7] "*its rows have crc32 * where its header holds*"
} -result {1 1 1}

test integrity-pelgrom-deleted {one row deleted from mismatch.tsv fails its loader, naming the file} -body {
    loaded pelgrom-deleted [without_line $pelgrom [row_line $pelgrom 1]] "*holds 3 rows where its header counts 4*"
} -result {1 1 1}

# the header's count and crc32

test integrity-tt-header {tt.tsv with its count or crc32 missing, garbled or off by one fails, naming the file} -body {
    set count [header_value $tt row_count]
    set crc [header_value $tt row_crc32]
    set out {}
    foreach {name key value pattern} [list \
        crc-missing row_crc32 - "*has no row_crc32 line*" \
        crc-short row_crc32 [string range $crc 0 end-1] "*row_crc32 line is garbled*" \
        crc-long row_crc32 ${crc}0 "*row_crc32 line is garbled*" \
        crc-not-hex row_crc32 [string range $crc 0 end-1]g "*row_crc32 line is garbled*" \
        crc-other row_crc32 [format %08x [expr {"0x$crc" ^ 1}]] "*its rows have crc32 $crc where its header holds*" \
        count-missing row_count - "*has no row_count line*" \
        count-garbled row_count ${count}x "*row_count line is garbled*" \
        count-empty row_count "" "*row_count line is garbled*" \
        count-less row_count [expr {$count - 1}] "*its header counts [expr {$count - 1}] rows where its grid holds $count*" \
        count-more row_count [expr {$count + 1}] "*its header counts [expr {$count + 1}] rows where its grid holds $count*"] {
        lappend out $name [looked_up tt-$name tt.tsv [header_line $tt $key $value] $pattern]
    }
    set out
} -result {crc-missing {2 1 1} crc-short {2 1 1} crc-long {2 1 1} crc-not-hex {2 1 1} crc-other {2 1 1} count-missing {2 1 1} count-garbled {2 1 1} count-empty {2 1 1} count-less {2 1 1} count-more {2 1 1}}

test integrity-noise-header {noise.tsv with its count or crc32 missing, garbled or off by one fails, naming the file} -body {
    set count [header_value $noise row_count]
    set crc [header_value $noise row_crc32]
    set out {}
    foreach {name key value pattern} [list \
        crc-missing row_crc32 - "*has no row_crc32 line*" \
        crc-short row_crc32 [string range $crc 0 end-1] "*row_crc32 line is garbled*" \
        crc-long row_crc32 ${crc}0 "*row_crc32 line is garbled*" \
        crc-other row_crc32 [format %08x [expr {"0x$crc" ^ 1}]] "*its rows have crc32 $crc where its header holds*" \
        count-missing row_count - "*has no row_count line*" \
        count-garbled row_count ${count}x "*row_count line is garbled*" \
        count-less row_count [expr {$count - 1}] "*holds $count rows where its header counts [expr {$count - 1}]*" \
        count-more row_count [expr {$count + 1}] "*holds $count rows where its header counts [expr {$count + 1}]*"] {
        lappend out $name [looked_up noise-$name noise.tsv [header_line $noise $key $value] $pattern]
    }
    set out
} -result {crc-missing {2 1 1} crc-short {2 1 1} crc-long {2 1 1} crc-other {2 1 1} count-missing {2 1 1} count-garbled {2 1 1} count-less {2 1 1} count-more {2 1 1}}

test integrity-pelgrom-header {mismatch.tsv with its count or crc32 missing or garbled fails its loader, naming the file} -body {
    set count [header_value $pelgrom row_count]
    set out {}
    foreach {name key value pattern} [list \
        crc-missing row_crc32 - "*has no row_crc32 line*" \
        crc-garbled row_crc32 0x1f2e3d4c "*row_crc32 line is garbled*" \
        count-missing row_count - "*has no row_count line*" \
        count-garbled row_count ${count}x "*row_count line is garbled*"] {
        lappend out $name [loaded pelgrom-$name [header_line $pelgrom $key $value] $pattern]
    }
    set out
} -result {crc-missing {1 1 1} crc-garbled {1 1 1} count-missing {1 1 1} count-garbled {1 1 1}}

test integrity-last-line {noise.tsv cut inside its last row fails, naming the file} -body {
    looked_up last-line noise.tsv [string range $noise 0 end-3] "*its last line has no end*"
} -result {2 1 1}

# the output folder, checked before the build

# lustersizer tables on the small grid, run in the scratch folder dir so that its run
# folder lies there; returns {exit-code stdout stderr}.
proc tables_in {dir changes args} {
    run_in $dir $changes [info nameofexecutable] [file join $::root bin lustersizer] tables \
        --grid small --corners tt {*}$args
}

# lustersizer tables into out with a stand-in ngspice that leaves a mark and fails;
# returns {exit-code stderr whether-ngspice-ran}.
proc tables_into {name out} {
    set dir [file normalize [scratch $name]]
    set mark [file join $dir ran]
    ::table_cases::write_text [file join $dir ngspice] "#!/bin/sh\ntouch '$mark'\nexit 1\n"
    file attributes [file join $dir ngspice] -permissions 0755
    lassign [tables_in $dir [list PATH $dir:$::env(PATH)] --jobs 1 --out $out] code stdout stderr
    list $code $stderr [file exists $mark]
}

test out-file {--out on a file is refused with one line, before any ngspice runs} -body {
    set taken [file normalize [file join [scratch out-file-taken] taken]]
    ::table_cases::write_text $taken "kept\n"
    lassign [tables_into out-file $taken] code err ran
    list $code [expr {$err eq "lustersizer: tables: $taken: the output folder is a file\n"}] $ran [slurp $taken]
} -result [list 2 1 0 "kept\n"]

test out-under-file {--out below a file is refused with one line, before any ngspice runs} -body {
    set taken [file normalize [file join [scratch out-under-file-taken] taken]]
    ::table_cases::write_text $taken "kept\n"
    lassign [tables_into out-under-file [file join $taken tables]] code err ran
    list $code [expr {$err eq "lustersizer: tables: $taken/tables: the output folder would be made in $taken, which is a file\n"}] $ran
} -result {2 1 0}

test out-unwritable {--out in a folder that cannot be written is refused, before any ngspice runs} -body {
    lassign [tables_into out-unwritable /proc/lustersizer/tables] code err ran
    list $code $err $ran
} -result {2 {lustersizer: tables: /proc/lustersizer/tables: the output folder would be made in /proc, which cannot be written
} 0}

test out-folder {--out on a folder, or on a path still to be made, passes the check and ngspice runs} -body {
    set dir [file normalize [scratch out-folder-target]]
    lmap out [list $dir [file join $dir new]] {
        lassign [tables_into out-folder $out] code err ran
        list $code $ran
    }
} -result {{1 1} {1 1}}

# progress and a stopped run

test progress-lines {a build names its run folder first, then prints one line a finished job, counted} -body {
    set dir [file normalize [scratch progress]]
    file mkdir [file join $dir out]
    ::table_cases::write_text [file join $dir out keep.txt] "kept\n"
    lassign [tables_in $dir {} --jobs 2 --out [file join $dir out]] code out err
    set lines [split [string trimright $out \n] \n]
    set jobs [lmap line [lrange $lines 1 end-1] {
        lrange [regexp -inline {^tables: job (\d of 2) done at [0-9.]+ s: (tt|mismatch)[ ,]} $line] 1 2
    }]
    list $code [llength $lines] \
        [regexp {^tables: 2 jobs, 2 at a time, in the run folder build/runs/tables-\d+$} [lindex $lines 0]] \
        [lmap job $jobs {lindex $job 0}] [lsort [lmap job $jobs {lindex $job 1}]] \
        [regexp {^tables: 3 table files in } [lindex $lines end]] \
        [lsort [glob -tails -directory [file join $dir out] *]] [glob -nocomplain -directory [file join $dir build runs] *]
} -result {0 4 1 {{1 of 2} {2 of 2}} {mismatch tt} 1 {keep.txt mismatch.tsv noise.tsv tt.tsv} {}}

# lustersizer tables on the small grid in a copy of the project, stopped by signal once
# its ngspice runs: TERM to tclsh as make passes it on, or INT to its process group as a
# terminal sends it. Returns {whether no process is left, whether the first line named the
# run folder, whether that folder is the only one left, whether the output folder exists}.
proc stopped_tables {name signal} {
    set dir [project_copy $name]
    set log [file join [file dirname $dir] tables.log]
    set command [list [info nameofexecutable] bin/lustersizer tables --grid small --corners tt --jobs 2 --out tables]
    if {$signal eq "TERM"} {
        set pid [start_in $dir $log {*}$command]
        set target $pid
    } else {
        set pid [start_in $dir $log setsid {*}$command]
        set target -$pid
    }
    if {![poll_until 800 {llength [procs_in [file join $dir build runs]]}]} {
        error "ngspice did not start within 800 polls"
    }
    exec kill -$signal -- $target
    set gone [poll_until 800 {expr {![llength [procs_in $dir]]}}]
    foreach left [procs_in $dir] {
        catch {exec kill -KILL $left}
    }
    set first [lindex [split [slurp $log] \n] 0]
    list $gone [expr {$first eq "tables: 2 jobs, 2 at a time, in the run folder build/runs/tables-$pid"}] \
        [expr {[glob -nocomplain -tails -directory [file join $dir build runs] *] eq "tables-$pid"}] \
        [file exists [file join $dir tables]]
}

test stopped-term {tables stopped by TERM part-way: no process of it is left, and its run folder was named} -body {
    stopped_tables stopped-term TERM
} -result {1 1 1 0}

test stopped-int {tables stopped by INT to its process group: no process of it is left, and its run folder was named} -body {
    stopped_tables stopped-int INT
} -result {1 1 1 0}

cleanupTests

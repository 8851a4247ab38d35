namespace eval ::lustersizer::tables {
    variable ngspice ngspice
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::lustersizer::tables::cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict [string trim $n]]} {
        return 1
    }
    return [string trim $n]
}

# The commit the tables are built from, or "unknown" outside a git checkout.
proc ::lustersizer::tables::commit {root} {
    if {[catch {exec git -C $root rev-parse --short=12 HEAD 2>/dev/null} hash]} {
        return unknown
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} dirty] && $dirty ne ""} {
        append hash -dirty
    }
    return $hash
}

# The jobs of a build: {name corner kind instances noise} each.
proc ::lustersizer::tables::jobs {grid corners split} {
    set all {}
    set k 0
    dict for {device lengths} [dict get $grid devices] {
        set i 0
        foreach l $lengths {
            lappend all [incr k] $device $l $i
            incr i
        }
    }
    set out {}
    foreach corner $corners {
        if {$split} {
            set count [tcl::mathfunc::max {*}[lmap l [dict values [dict get $grid devices]] {llength $l}]]
            for {set i 0} {$i < $count} {incr i} {
                set instances {}
                foreach {k device l index} $all {
                    if {$index == $i} {
                        lappend instances $k $device $l
                    }
                }
                lappend out [dict create name $corner-l$i corner $corner kind sweep instances $instances noise 0]
            }
        } else {
            set instances {}
            foreach {k device l index} $all {
                lappend instances $k $device $l
            }
            lappend out [dict create name $corner corner $corner kind sweep instances $instances \
                noise [expr {$corner eq "tt"}]]
        }
    }
    if {"tt" in $corners && !$split} {
        lappend out [dict create name mismatch corner tt_mm kind mismatch \
            instances [dict keys [dict get $grid devices]] noise 0]
    }
    return $out
}

proc ::lustersizer::tables::write_file {path text} {
    set chan [open $path w]
    fconfigure $chan -translation lf -encoding utf-8
    puts -nonewline $chan $text
    close $chan
}

proc ::lustersizer::tables::read_file {path} {
    set chan [open $path]
    fconfigure $chan -translation binary
    set text [read $chan]
    close $chan
    return $text
}

# Starts one job's ngspice in its run folder; returns the pipe.
proc ::lustersizer::tables::start {job grid work} {
    variable ngspice
    set dir [file join $work [dict get $job name]]
    file delete -force $dir
    file mkdir $dir
    file link -symbolic [file join $dir kit] [::lustersizer::grid::models_dir]
    write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    if {[dict get $job kind] eq "mismatch"} {
        set deck [::lustersizer::tables_deck::mismatch [dict get $job instances]]
    } else {
        set deck [::lustersizer::tables_deck::sweep [dict get $job corner] [dict get $job instances] \
            $grid [dict get $job noise]]
    }
    write_file [file join $dir deck.sp] $deck
    set tool [auto_execok $ngspice]
    if {$tool eq ""} {
        error "$ngspice is not on PATH"
    }
    set here [pwd]
    cd $dir
    set status [catch {open |[list {*}$tool -b deck.sp 2> deck.err < /dev/null] r} pipe]
    cd $here
    if {$status} {
        error "cannot start $ngspice in $dir: $pipe"
    }
    fconfigure $pipe -blocking 0 -translation binary
    return $pipe
}

# The output folder, or the folder it is to be made in, must be a folder that can be
# written; the error code is LUSTERSIZER.
proc ::lustersizer::tables::check_out {out} {
    set path $out
    while {![file exists $path] && [file dirname $path] ne $path} {
        set path [file dirname $path]
    }
    set where [expr {$path eq $out ? "the output folder" : "the output folder would be made in $path, which"}]
    if {![file isdirectory $path]} {
        return -code error -errorcode LUSTERSIZER "$out: $where is a file"
    }
    # a folder made and removed, since file writable holds for root on a read-only file system
    set probe [file join $path .tables-probe-[pid]]
    if {[catch {file mkdir $probe; file delete $probe}]} {
        return -code error -errorcode LUSTERSIZER "$out: $where cannot be written"
    }
}

# The whole build. options: corners, jobs, out, work (a folder of its own for the run
# folders), grid (a name), split (one process a length), command (for the header).
# Returns {seconds loads outputs}; throws on any failure, leaving out as it was.
proc ::lustersizer::tables::build {options} {
    set gridname [dict get $options grid]
    set grid [::lustersizer::grid::get $gridname]
    set corners [dict get $options corners]
    set out [dict get $options out]
    set work [dict get $options work]
    set split [dict get $options split]
    set header [dict create commit [commit $::lustersizer::tables::root] grid $gridname \
        command [expr {[dict exists $options command] ? [dict get $options command] : "the Tcl call ::lustersizer::tables::build"}]]

    check_out $out
    file delete -force $work
    file mkdir $work
    set queue [jobs $grid $corners $split]
    # A stopped run leaves its run folder behind, so the folder is named before any job starts.
    puts "tables: [llength $queue] jobs, [dict get $options jobs] at a time, in the run folder $work"
    flush stdout
    set start [clock milliseconds]
    set pending [dict create]
    foreach job $queue {
        dict incr pending [dict get $job corner]
    }
    set state [dict create running {} failed {} blocks {} outputs {} loads 0 \
        pending $pending done 0 total [llength $queue]]
    set ::lustersizer::tables::state $state
    set ::lustersizer::tables::queue $queue
    set ::lustersizer::tables::context [dict create grid $grid work $work header $header \
        start $start jobs [dict get $options jobs]]
    launch
    while {![finished]} {
        vwait ::lustersizer::tables::tick
    }
    set state $::lustersizer::tables::state
    if {[llength [dict get $state failed]]} {
        foreach {name message} [dict get $state failed] {
            set first "$name: $message"
            break
        }
        return -code error -errorcode LUSTERSIZER_RUN "$first (run folders kept in $work)"
    }

    file mkdir $out
    foreach file [dict get $state outputs] {
        file rename -force -- [file join $work $file] [file join $out $file]
    }
    file delete -force $work
    return [dict create seconds [expr {([clock milliseconds] - $start) / 1000.0}] \
        loads [dict get $state loads] outputs [dict get $state outputs]]
}

proc ::lustersizer::tables::finished {} {
    variable state
    variable queue
    if {[llength [dict get $state failed]]} {
        return [expr {![llength [dict get $state running]]}]
    }
    return [expr {![llength $queue] && ![llength [dict get $state running]]}]
}

# Starts jobs while fewer than the job count run.
proc ::lustersizer::tables::launch {} {
    variable state
    variable queue
    variable context
    while {[llength $queue] && [llength [dict get $state running]] < [dict get $context jobs] \
            && ![llength [dict get $state failed]]} {
        set queue [lassign $queue job]
        if {[catch {start $job [dict get $context grid] [dict get $context work]} pipe]} {
            dict lappend state failed [dict get $job name] $pipe
            continue
        }
        dict incr state loads
        dict lappend state running [dict get $job name]
        fileevent $pipe readable [list ::lustersizer::tables::drain $pipe $job]
        set ::lustersizer::tables::logs($pipe) {}
    }
}

proc ::lustersizer::tables::drain {pipe job} {
    variable state
    variable logs
    append logs($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set log $logs($pipe)
    unset logs($pipe)
    set name [dict get $job name]
    set running [dict get $state running]
    dict set state running [lsearch -all -inline -not -exact $running $name]
    if {[catch {collect $job $status $message $log} result]} {
        dict lappend state failed $name $result
    }
    launch
    set ::lustersizer::tables::tick 1
}

# Checks one finished job and turns its output into table text.
proc ::lustersizer::tables::collect {job status message log} {
    variable state
    variable context
    set work [dict get $context work]
    set dir [file join $work [dict get $job name]]
    write_file [file join $dir deck.log] $log
    set err [read_file [file join $dir deck.err]]
    if {$status} {
        error "ngspice failed: [lindex [split [string trim $message] \n] 0] (log: [file join $dir deck.log])"
    }
    foreach {text file} [list $log deck.log $err deck.err] {
        if {[regexp -line -nocase {^.*\m(error|fatal)\M.*$} $text line]} {
            error "ngspice reported: [string trim $line] ([file join $dir $file])"
        }
    }
    set grid [dict get $context grid]
    set header [dict get $context header]
    if {[dict get $job kind] eq "mismatch"} {
        set text [::lustersizer::tables_parse::mismatch $log [dict get $job instances] $header]
        write_file [file join $work mismatch.tsv] $text
        ::lustersizer::table_file::open_mismatch [file join $work mismatch.tsv]
        dict lappend state outputs mismatch.tsv
        progress "mismatch (tt_mm), [dict get $::lustersizer::grid::mismatch pairs] pairs a device and length"
        file delete -force $dir
        return
    }
    set corner [dict get $job corner]
    set blocks [::lustersizer::tables_parse::sweeps $dir [dict get $job instances] $grid]
    if {[dict exists $state blocks $corner]} {
        set blocks [dict merge [dict get $state blocks $corner] $blocks]
    }
    dict set state blocks $corner $blocks
    if {[dict get $job noise]} {
        set text [::lustersizer::tables_parse::noise $log [dict get $job instances] $grid $header]
        write_file [file join $work noise.tsv] $text
        ::lustersizer::table_file::open_noise [file join $work noise.tsv]
        ::lustersizer::table_file::forget [file join $work noise.tsv]
        dict lappend state outputs noise.tsv
    }
    foreach file [glob -nocomplain -directory $dir sweep_*.txt] {
        file delete $file
    }
    dict set state pending $corner [expr {[dict get $state pending $corner] - 1}]
    if {[dict get $state pending $corner]} {
        progress "[dict get $job name] of $corner"
        return
    }
    lassign [::lustersizer::tables_parse::table $corner $blocks $grid $header] text beyond
    dict unset state blocks $corner
    write_file [file join $work $corner.tsv] $text
    unset text
    # read back as a lookup reads it
    ::lustersizer::table_file::open_table [file join $work $corner.tsv] $corner
    ::lustersizer::table_file::forget [file join $work $corner.tsv]
    dict lappend state outputs $corner.tsv
    set counts [lmap {device n} $beyond {list $device $n}]
    progress "$corner, [::lustersizer::grid::rows $grid] points; beyond the weak-inversion bound: [join $counts {, }]"
    file delete -force $dir
}

# One line a finished job, timed from the start of the build. The jobs' own times are not
# given, because the end of a job is seen only after the parse of a corner then under way.
proc ::lustersizer::tables::progress {line} {
    variable context
    variable state
    dict incr state done
    set elapsed [expr {([clock milliseconds] - [dict get $context start]) / 1000.0}]
    puts [format "tables: job %d of %d done at %.1f s: %s" [dict get $state done] [dict get $state total] $elapsed $line]
    flush stdout
}

# common.tcl -- what the test files share: the repo's root as working folder, the tool's
# stages, the run's scratch folder, and runs of bin/lustersizer.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set ::root [file dirname [file dirname [file normalize [info script]]]]
cd $::root
foreach stage {decimal topology sizing emit_cells emit_benches files grid simcheck} {
    source [file join lib lustersizer $stage.tcl]
}
source [file join tests cases make_cases.tcl]
source [file join tests cases cases.tcl]

# The scratch folder of this run: the one all.tcl made (LUSTERSIZER_TEST_RUN), or, for a
# test file run alone, one of this process's own. A path relative to the repo's root.
if {[info exists env(LUSTERSIZER_TEST_RUN)]} {
    set ::run $env(LUSTERSIZER_TEST_RUN)
} else {
    set ::run [file join build tests run-[pid]]
}
file mkdir $::run

# A fresh, empty scratch folder for this test file: RUN/FILE/NAME.
proc scratch {name} {
    set dir [file join $::run [file rootname [file tail $::argv0]] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs bin/lustersizer from the repo's root, as run_in does; returns {exit-code stdout stderr}.
proc lustersizer {args} {
    run_in $::root {} [info nameofexecutable] bin/lustersizer {*}$args
}

proc slurp {path} {
    set chan [open $path]
    fconfigure $chan -translation binary
    set text [read $chan]
    close $chan
    return $text
}

# Every file and folder under dir, by path below dir, with its inode and bytes: a rewrite
# changes the inode.
proc snapshot {dir {below ""}} {
    set out [dict create]
    foreach path [glob -nocomplain -directory $dir -tails *] {
        set full [file join $dir $path]
        set rel [file join {*}$below $path]
        if {[file isdirectory $full]} {
            dict set out $rel dir
            set out [dict merge $out [snapshot $full [list {*}$below $path]]]
        } else {
            file stat $full stat
            dict set out $rel [list $stat(ino) [slurp $full]]
        }
    }
    return $out
}

# The parts of a one-line error "lustersizer: FILE[:LINE]: KEY: message", or an error.
proc error_parts {stderr} {
    if {[llength [split [string trimright $stderr \n] \n]] != 1} {
        error "not one line: $stderr"
    }
    if {![regexp {^lustersizer: ([^:\s]+)(?::(\d+))?: (\S+): (\S.*)\n$} $stderr -> file line key message]} {
        error "not FILE: KEY: message: $stderr"
    }
    return [list $file $line $key]
}

# The 1-based number of the first line of path matching pattern.
proc line_of {path pattern} {
    return [expr {[lsearch -regexp [split [slurp $path] \n] $pattern] + 1}]
}

# Known misses (known_misses.tcl) are skipped unless the constraint knownMiss is given.
source [file join tests known_misses.tcl]
testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

# The constraints of a test: knownMiss if it is a known miss.
proc miss {name} {
    expr {[dict exists $::known_misses $name] ? "knownMiss" : ""}
}

# A copy of the project's sources (Makefile, bin, lib, specs, studies) in a scratch folder
# whose path holds a space, for runs of make and of the study runner: they write into its
# own build/, never into the clone's. Returns the copy's absolute path.
proc project_copy {name} {
    set dir [file normalize [file join [scratch $name] "copy with space"]]
    file mkdir $dir
    foreach item {Makefile bin lib specs studies} {
        file copy $item $dir
    }
    return $dir
}

# Puts the environment back as saved by [array get env], one name at a time (unsetting the
# whole array would cut env off from the process's environment).
proc restore_env {saved} {
    global env
    foreach name [array names env] {
        if {![dict exists $saved $name]} {
            unset env($name)
        }
    }
    dict for {name value} $saved {
        set env($name) $value
    }
}

# Evaluates script in the caller with dir as the working folder and the environment changed
# by changes ({NAME VALUE ...}; a VALUE of {} unsets NAME), without the outer make's
# MAKEFLAGS, MAKELEVEL and MFLAGS; then puts folder and environment back. Returns the
# script's result, or its error.
proc in_folder {dir changes script} {
    global env
    set saved [array get env]
    set here [pwd]
    foreach name {MAKEFLAGS MAKELEVEL MFLAGS} {
        unset -nocomplain env($name)
    }
    foreach {name value} $changes {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    cd $dir
    catch {uplevel 1 $script} result options
    cd $here
    restore_env $saved
    return -options $options $result
}

# The path of a command on the PATH of this process, or an error.
proc tool_path {name} {
    set tool [lindex [auto_execok $name] 0]
    if {$tool eq ""} {
        error "$name is not on PATH"
    }
    return $tool
}

# Runs a command in folder dir with the environment changed as in_folder does; its first
# word is looked up on the PATH of this process. Returns {exit-code stdout stderr}.
proc run_in {dir changes args} {
    set err [file normalize [file join $::run stderr-run-[pid]]]
    set tool [tool_path [lindex $args 0]]
    set code 0
    in_folder $dir $changes {
        if {[catch {exec $tool {*}[lrange $args 1 end] 2> $err} out options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        }
    }
    set stderr [slurp $err]
    file delete $err
    return [list $code $out $stderr]
}

# Starts a command in the background in folder dir, as run_in does, with stdout and stderr
# into log. Returns its process id.
proc start_in {dir log args} {
    set tool [tool_path [lindex $args 0]]
    in_folder $dir {} {
        exec $tool {*}[lrange $args 1 end] > $log 2>@1 &
    }
}

# The ids of the processes whose working folder lies in dir (an absolute path; Linux /proc).
proc procs_in {dir} {
    set out {}
    foreach link [glob -nocomplain /proc/*/cwd] {
        if {![catch {file readlink $link} cwd] && [string first $dir/ $cwd/] == 0} {
            lappend out [lindex [file split $link] 2]
        }
    }
    return $out
}

# Polls every 25 ms, at most polls times, until the script returns true; returns whether
# it did. The limit is a count of polls.
proc poll_until {polls script} {
    for {set i 0} {$i < $polls} {incr i} {
        if {[uplevel 1 $script]} {
            return 1
        }
        after 25
    }
    return 0
}

# Whether a file starts with a GDSII HEADER record (length 6, type 0x0002).
proc is_gds {path} {
    if {![file isfile $path]} {
        return 0
    }
    set chan [open $path rb]
    set head [read $chan 4]
    close $chan
    return [expr {$head eq "\x00\x06\x00\x02"}]
}

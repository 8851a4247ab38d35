namespace eval ::lustersizer::limits {}

# Reads the [[corner]] and [[spec]] tables of a signoff configuration and of every file it
# includes, paths taken from ROOT. Returns a dict: corners (name -> {file FILE}) and specs
# (name -> {figure BENCH.NAME file FILE}). Only name, figure and include are read; the
# other keys are left to signoff. A file that cannot be read, an include that loops, a
# line that is neither a table header, a key nor a comment, or a table without its name
# is an error naming file and line.
proc ::lustersizer::limits::read {path {root .}} {
    set out [dict create corners {} specs {}]
    read_into out $path $root {}
    return $out
}

proc ::lustersizer::limits::fail {message} {
    return -code error -errorcode LUSTERSIZER $message
}

proc ::lustersizer::limits::read_into {outvar path root seen} {
    upvar 1 $outvar out
    set full [file join $root $path]
    if {$path in $seen} {
        fail "$path: included again by itself"
    }
    if {![file isfile $full] || [catch {open $full r} chan]} {
        fail "$path: cannot read"
    }
    set text [::read $chan]
    close $chan
    if {![llength [lsearch -all -inline -not -regexp [split $text \n] {^\s*(#.*)?$}]]} {
        fail "$path: empty"
    }

    set table ""
    set start 0
    set keys {}
    set number 0
    set lines [split $text \n]
    lappend lines "\[\[end\]\]"
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {![regexp {^\[\[([a-z_]+)\]\]$} $line -> next] && ![regexp {^\[([a-z_]+)\]$} $line -> next]} {
                fail "$path:$number: a garbled table header: $line"
            }
            close_table out $path $start $table $keys
            set table $next
            set start $number
            set keys {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path:$number: neither a key, a table nor a comment: $line"
        }
        if {$key ni {name figure include}} {
            continue
        }
        if {![regexp {^"([^"]*)"\s*(#.*)?$} $value -> word]} {
            fail "$path:$number: $key: a quoted string is needed, not $value"
        }
        if {$table eq "" && $key eq "include"} {
            read_into out $word $root [linsert $seen end $path]
        } else {
            dict set keys $key $word
        }
    }
}

# Files the table TABLE that began at line START with its KEYS, where it is a corner or a spec.
proc ::lustersizer::limits::close_table {outvar path start table keys} {
    upvar 1 $outvar out
    if {$table ni {corner spec}} {
        return
    }
    foreach key [expr {$table eq "spec" ? {name figure} : {name}}] {
        if {![dict exists $keys $key]} {
            fail "$path:$start: a \[\[$table\]\] without $key"
        }
    }
    set name [dict get $keys name]
    if {[dict exists $out ${table}s $name]} {
        fail "$path:$start: $table $name is named twice"
    }
    if {$table eq "spec"} {
        if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $keys figure]]} {
            fail "$path:$start: spec $name: figure [dict get $keys figure] is not BENCH.NAME"
        }
        dict set out specs $name [dict create figure [dict get $keys figure] file $path]
    } else {
        dict set out corners $name [dict create file $path]
    }
}

# The rows whose figure a bench of BENCHES prints.
proc ::lustersizer::limits::rows_of {limits benches} {
    set rows {}
    dict for {name spec} [dict get $limits specs] {
        if {[lindex [split [dict get $spec figure] .] 0] in $benches} {
            lappend rows $name
        }
    }
    return $rows
}

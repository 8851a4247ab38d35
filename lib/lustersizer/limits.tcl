namespace eval ::lustersizer::limits {}

# The corners and specs of a signoff configuration as `crossings` reads them: corners
# (name -> {file FILE}) and specs (name -> {figure BENCH.NAME file FILE}), from tables.
proc ::lustersizer::limits::read {path {root .}} {
    set table [tables $path $root]
    set out [dict create corners {} specs {}]
    foreach kind {corner spec} {
        dict for {name row} [dict get $table ${kind}s] {
            set file [regsub {:[0-9]+$} [dict get $table where $kind.$name] ""]
            dict set out ${kind}s $name [expr {$kind eq "spec"
                ? [dict create figure [dict get $row figure] file $file] : [dict create file $file]}]
        }
    }
    return $out
}

proc ::lustersizer::limits::fail {message} {
    return -code error -errorcode LUSTERSIZER $message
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

# The value types signoff gives the keys of a corner or a spec; other keys are parsed but
# not typed.
namespace eval ::lustersizer::limits {
    variable types {
        name string process string vdd number temp number res string cap string params table
        figure string min number max number unit string stretch boolean corners array
        at table samples number statistic string about string cell string
    }
}

# Reads every key of the [[corner]] and [[spec]] tables of a limits file and the files it
# includes, paths taken from ROOT. Returns a dict: corners (name -> {key value ...}),
# specs (the same) and where (corner.NAME or spec.NAME -> FILE:LINE of its header). Numbers
# are read as decimal, booleans as 1 or 0, arrays as lists and inline tables as dicts. An
# error is one line "FILE[:LINE]: KEY: message".
proc ::lustersizer::limits::tables {path {root .}} {
    set out [dict create corners {} specs {} where {}]
    tables_into out $path $root {}
    return $out
}

proc ::lustersizer::limits::tables_into {outvar path root seen} {
    upvar 1 $outvar out
    set full [file join $root $path]
    if {$path in $seen} {
        fail "$path: include: included again by itself"
    }
    if {![file isfile $full] || [catch {open $full r} chan]} {
        fail "$path: file: cannot read"
    }
    fconfigure $chan -encoding utf-8
    set text [::read $chan]
    close $chan
    set lines [lmap line [split $text \n] {string trim $line}]
    if {![llength [lsearch -all -inline -not -regexp $lines {^(#|$)}]]} {
        fail "$path: file: empty"
    }

    set table ""
    set start 0
    set keys {}
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\[" && [regexp {^\[(\[?)([a-z_]+)(\]?)\]\s*(#.*)?$} $line -> open next close]
                && ($open eq "") == ($close eq "")} {
            table_close out $path $start $table $keys
            # a single-bracket [corner] is no array of tables, so not a corner
            set table [expr {$open eq "" ? "\[$next\]" : $next}]
            set start $number
            set keys {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=} $line head key]} {
            fail "$path:$number: file: neither a key, a table header nor a comment: $line"
        }
        if {[catch {toml_value [string range $line [string length $head] end]} parsed]} {
            fail "$path:$number: $key: $parsed"
        }
        lassign $parsed type value rest kinds
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            fail "$path:$number: $key: more after the value: $rest"
        }
        if {[dict exists $keys $key]} {
            fail "$path:$number: $key: given twice in one table"
        }
        if {$table eq "" && $key eq "include"} {
            if {$type ne "string"} {
                fail "$path:$number: include: a quoted string is needed"
            }
            tables_into out $value $root [linsert $seen end $path]
            continue
        }
        dict set keys $key [list $type $value $number $kinds]
    }
    table_close out $path $start $table $keys
}

# Files a corner or spec table that began at line START, its keys typed {type value line}.
proc ::lustersizer::limits::table_close {outvar path start table keys} {
    upvar 1 $outvar out
    variable types
    if {$table ni {corner spec}} {
        return
    }
    set need [expr {$table eq "spec" ? {name figure} : {name}}]
    foreach key $need {
        if {![dict exists $keys $key]} {
            fail "$path:$start: $key: a \[\[$table\]\] without $key"
        }
    }
    set row [dict create]
    dict for {key typed} $keys {
        lassign $typed type value line
        if {[dict exists $types $key] && [dict get $types $key] ne $type} {
            fail "$path:$line: $key: [dict get $types $key] needed, not $type"
        }
        if {$key eq "corners" && [lsearch -exact -not [lindex $typed 3] string] >= 0} {
            fail "$path:$line: corners: an array of quoted names needed"
        }
        dict set row $key $value
    }
    set name [dict get $row name]
    set line [lindex [dict get $keys name] 2]
    if {[dict exists $out where $table.$name]} {
        fail "$path:$line: name: $table $name is named twice"
    }
    if {$table eq "spec" && ![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $row figure]]} {
        fail "$path:[lindex [dict get $keys figure] 2]: figure: [dict get $row figure] is not BENCH.NAME"
    }
    dict unset row name
    dict set out ${table}s $name $row
    dict set out where $table.$name $path:$start
}

# One TOML value at the start of text: {type value rest}, an array with the types of its
# items as a fourth element. type is string, number, boolean, array or table. Each pattern
# matches a prefix only: a trailing (.*)$ group makes Tcl's regexp about 7 times slower.
proc ::lustersizer::limits::toml_value {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        \" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"} $text quoted body]} {
                error "a string without its closing quote: $text"
            }
            set rest [string range $text [string length $quoted] end]
            foreach escape [regexp -all -inline {\\.} $body] {
                if {[string index $escape 1] ni {b t n f r \" \\ u U}} {
                    error "an escape TOML has not: $escape"
                }
            }
            return [list string [subst -nocommands -novariables $body] $rest]
        }
        ' {
            if {![regexp {^'([^']*)'} $text quoted body]} {
                error "a string without its closing quote: $text"
            }
            set rest [string range $text [string length $quoted] end]
            return [list string $body $rest]
        }
        \[ {
            set items {}
            set kinds {}
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\]"} {
                if {$rest eq ""} {
                    error "an array without its closing bracket: $text"
                }
                lassign [toml_value $rest] type value rest
                lappend items $value
                lappend kinds $type
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string trimleft [string range $rest 1 end]]
                } elseif {[string index $rest 0] ne "\]"} {
                    error "a comma or closing bracket is needed in the array: $text"
                }
            }
            return [list array $items [string range $rest 1 end] $kinds]
        }
        \{ {
            set items [dict create]
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\}"} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=} $rest head key]} {
                    error "KEY = VALUE is needed in the inline table: $text"
                }
                set rest [string range $rest [string length $head] end]
                if {[dict exists $items $key]} {
                    error "$key is given twice in the inline table"
                }
                lassign [toml_value $rest] type value rest
                dict set items $key $value
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string trimleft [string range $rest 1 end]]
                } elseif {[string index $rest 0] ne "\}"} {
                    error "a comma or closing brace is needed in the inline table: $text"
                }
            }
            return [list table $items [string range $rest 1 end]]
        }
    }
    if {![regexp {^[^\s,\]\}#]+} $text word]} {
        error "no value"
    }
    set rest [string range $text [string length $word] end]
    if {$word in {true false}} {
        return [list boolean [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^[+-]?[0-9]+$} $word]} {
        set status [catch {::lustersizer::decimal::integer $word} value]
    } else {
        set status [catch {::lustersizer::decimal::real $word} value]
    }
    if {$status} {
        error "neither a quoted string, a number, a boolean, an array nor an inline table: $word"
    }
    return [list number $value $rest]
}

# The worst of FIGURES (corner -> value) against a row's min and max: the least distance
# to the nearer limit, the first corner given on a tie. Returns {corner value}.
proc ::lustersizer::limits::worst {row figures} {
    if {![dict exists $row min] && ![dict exists $row max]} {
        fail "a row without min or max has no worst corner"
    }
    if {![dict size $figures]} {
        fail "no figures to pick the worst of"
    }
    set pick {}
    dict for {corner value} $figures {
        if {[catch {::lustersizer::decimal::real $value} number]} {
            fail "$corner: $number"
        }
        set room Inf
        if {[dict exists $row min]} {
            set room [expr {min($room, $number - [dict get $row min])}]
        }
        if {[dict exists $row max]} {
            set room [expr {min($room, [dict get $row max] - $number)}]
        }
        if {![llength $pick] || $room < [lindex $pick 2]} {
            set pick [list $corner $value $room]
        }
    }
    lrange $pick 0 1
}

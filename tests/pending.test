# pending.test -- the keys of signoff/pending: signoff's items under lstia:, the project's
# own under lustersizer:CLASS:NAME, and 'tool:' kept for a fault of the sign-off command
# itself: no project key holds it, and only a row under lstia: may give it as its reason.
source [file join [file dirname [info script]] common.tcl]

# The rows of a pending file as {key reason ...}. A line that is not blank, a comment or
# "KEY reason" with a key of either form is an error naming its line.
proc pending_rows {path} {
    set rows {}
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$n: not KEY reason: $line"
        }
        if {![regexp {^(lstia:[a-z_]+(:[a-z0-9_*]+)?|lustersizer:[a-z_]+:[a-z0-9_]+)$} $key]} {
            error "$path:$n: not a key of lstia:CHECK\[:ITEM\] or lustersizer:CLASS:NAME: $key"
        }
        lappend rows $key $reason
    }
    return $rows
}

# The rows that misuse 'tool:': a project key with a part 'tool', or a project row whose
# reason starts with 'tool:'.
proc tool_misuse {rows} {
    set out {}
    foreach {key reason} $rows {
        if {[string match lustersizer:* $key] && ("tool" in [split $key :] || [string match tool:* $reason])} {
            lappend out $key
        }
    }
    return $out
}

# A pending file of the given text in a scratch folder.
proc pending_file {name text} {
    set path [file join [scratch $name] pending]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test pending-keys {every row of signoff/pending has a key of either form, and no project row uses 'tool:'} -body {
    set rows [pending_rows signoff/pending]
    list [expr {[llength $rows] > 0}] [tool_misuse $rows]
} -result {1 {}}

test pending-known-misses {every known miss of make test stands in signoff/pending as lustersizer:miss:NAME} -body {
    set rows [pending_rows signoff/pending]
    lmap name [dict keys $::known_misses] {
        expr {[dict exists $rows lustersizer:miss:[string map {- _} $name]] ? [continue] : $name}
    }
} -result {}

test pending-tool-key {a project key named tool is flagged} -body {
    tool_misuse [pending_rows [pending_file tool-key "lustersizer:tool:tables  not built: tables\n"]]
} -result {lustersizer:tool:tables}

test pending-tool-reason {a project row whose reason starts with tool: is flagged; a row under lstia: may} -body {
    tool_misuse [pending_rows [pending_file tool-reason \
        "lstia:spec:noise  tool: the bench reads low\nlustersizer:step:size  tool: not built\n"]]
} -result {lustersizer:step:size}

test pending-garbled {a row without a reason fails, naming its line} -body {
    pending_rows [pending_file garbled "# rows\nlustersizer:step:size\n"]
} -returnCodes error -match glob -result {*pending:2: not KEY reason: lustersizer:step:size}

test pending-bad-key {a key of neither form fails} -body {
    pending_rows [pending_file bad-key "lustersizer:size  not built\n"]
} -returnCodes error -match glob -result {*pending:1: not a key of *: lustersizer:size}

test pending-missing {a missing pending file fails} -body {
    pending_rows [file join [scratch missing] pending]
} -returnCodes error -match glob -result {couldn't open *}

cleanupTests

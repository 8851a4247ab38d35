namespace eval ::lustersizer::release {
    variable top lstia_ota
}

proc ::lustersizer::release::fail {message} {
    return -code error -errorcode LUSTERSIZER $message
}

# subcircuits of a netlist, continuation lines joined
proc ::lustersizer::release::subckts {text path} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $joined]} {
                fail "$path: a continuation line opens the file"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set out [dict create]
    set name ""
    set number 0
    foreach line $joined {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                fail "$path: subcircuit [lindex $words 1] opens inside $name"
            }
            set name [lindex $words 1]
            dict set out $name [dict create ports [lrange $words 2 end] lines {}]
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                fail "$path: .ends outside a subcircuit"
            }
            set name ""
        } elseif {$name ne "" && $first ne "" && ![string match {[*.]*} $first]} {
            dict with out $name {
                lappend lines $words
            }
        }
    }
    if {$name ne ""} {
        fail "$path: subcircuit $name has no .ends"
    }
    return $out
}

# the nodes of one element line, and the subcircuit it calls (X lines)
proc ::lustersizer::release::element {words path} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch -- $kind {
        x {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nodes $word
            }
            if {[llength $nodes] < 2} {
                fail "$path: an instance without nodes: [join $words]"
            }
            return [list [lrange $nodes 0 end-1] [lindex $nodes end]]
        }
        c - r - l - d {
            if {[llength $words] < 4} {
                fail "$path: too few fields: [join $words]"
            }
            return [list [lrange $words 1 2] ""]
        }
        m {
            if {[llength $words] < 6} {
                fail "$path: too few fields: [join $words]"
            }
            return [list [lrange $words 1 4] ""]
        }
        default {
            fail "$path: an element this check cannot read: [join $words]"
        }
    }
}

# Every net inside subcircuit CELL as seen from the instance PREFIX (xdut.NET), nested
# subcircuits of the same netlist included; the ports are left to the caller.
proc ::lustersizer::release::inner_nets {subckts cell prefix path} {
    set ports [dict get $subckts $cell ports]
    set out {}
    foreach words [dict get $subckts $cell lines] {
        lassign [element $words $path] nodes called
        foreach node $nodes {
            if {$node ni $ports && [string tolower $node] ne "0"} {
                dict set out $prefix.$node 1
            }
        }
        if {$called ne "" && [dict exists $subckts $called]} {
            foreach net [inner_nets $subckts $called $prefix.[lindex $words 0] $path] {
                dict set out $net 1
            }
        }
    }
    return [dict keys $out]
}

# Nets held by the .ic lines: the outer nets on the instance's ports that no source drives,
# and every inner net. Returns {nets flat}; flat is 1 when the cell calls no subcircuit of
# the netlist (an extracted cell).
proc ::lustersizer::release::nets {netlist path instance driven} {
    variable top
    set subckts [subckts $netlist $path]
    if {![dict exists $subckts $top]} {
        fail "$path: holds no subcircuit $top"
    }
    set ports [dict get $subckts $top ports]
    set outer [lrange $instance 1 end-1]
    if {[llength $outer] != [llength $ports]} {
        fail "$path: $top has [llength $ports] ports, the bench's instance [llength $outer] nets"
    }
    set held {}
    foreach net $outer {
        if {$net ni $driven && $net ni $held} {
            lappend held $net
        }
    }
    set flat 1
    foreach words [dict get $subckts $top lines] {
        lassign [element $words $path] nodes called
        if {$called ne "" && [dict exists $subckts $called]} {
            set flat 0
        }
    }
    set inner [inner_nets $subckts $top [lindex $instance 0] $path]
    if {![llength $inner]} {
        fail "$path: $top holds no inner net"
    }
    return [list [concat $held [lsort $inner]] $flat]
}

# The deck to run: signoff's header and netlist, the template with the .ic lines before its
# control block and a flat netlist's names, and the parameters signoff sets, last.
proc ::lustersizer::release::deck {template header netlist nets flat params} {
    set lines [split [string trimright $template \n] \n]
    set at [lsearch -exact $lines .control]
    if {$at < 0 || [lindex $lines end] ne ".end"} {
        fail "the template has no .control line or does not end with .end"
    }
    set ic {}
    foreach net $nets {
        lappend ic ".ic v($net)=\{rel\}"
    }
    set body [concat [lrange $lines 1 $at-1] $ic [lrange $lines $at end-1]]
    if {$flat} {
        set body [lmap line $body {flat_names $line}]
    }
    set out [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" {*}$body]
    dict for {name value} $params {
        lappend out ".param $name=$value"
    }
    lappend out .end
    return "[join $out \n]\n"
}

# an extracted cell has one level: xdut.xcm.vcms is the net xcm_vcms of xdut
proc ::lustersizer::release::flat_names {line} {
    set out ""
    set from 0
    foreach pair [regexp -all -inline -indices {\mxdut\.[A-Za-z0-9_]+(?:\.[A-Za-z0-9_]+)+} $line] {
        lassign $pair first last
        append out [string range $line $from $first-1] \
            xdut.[string map {. _} [string range $line $first+5 $last]]
        set from [expr {$last + 1}]
    }
    return $out[string range $line $from end]
}

# The parameters of the template's .param lines that signoff sets for the run (SIGNOFF_VDD,
# SIGNOFF_RF and the like), in the template's order.
proc ::lustersizer::release::params {template environment} {
    set out [dict create]
    foreach line [split $template \n] {
        if {![regexp {^\.param\s+(.*)$} $line -> list]} {
            continue
        }
        foreach pair [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?==)} $list] {
            set key SIGNOFF_[string toupper $pair]
            if {[dict exists $environment $key]} {
                dict set out $pair [dict get $environment $key]
            }
        }
    }
    return $out
}

proc ::lustersizer::release::slurp {path} {
    if {[catch {open $path r} chan]} {
        fail "$path: cannot read"
    }
    set text [read $chan]
    close $chan
    return $text
}

# A run of the template at signoff's corner: the deck into SIGNOFF_DIR/run.sp, ngspice's
# log into run.log and onto stdout. An ngspice failure, an error line or a figure missing
# from the log is an error.
proc ::lustersizer::release::run {template_path environment figures {out stdout}} {
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![dict exists $environment $key] || [dict get $environment $key] eq ""} {
            fail "$key is not set (signoff sets it for a bench command)"
        }
    }
    set template [slurp $template_path]
    set netpath [dict get $environment SIGNOFF_NETLIST]
    set instance ""
    foreach line [split $template \n] {
        if {[regexp {^xdut\s} $line]} {
            set instance [regexp -all -inline {\S+} $line]
        }
    }
    if {$instance eq ""} {
        fail "$template_path: no instance xdut"
    }
    lassign [nets [slurp $netpath] $netpath $instance {0 vdd en}] held flat
    set text [deck $template [dict get $environment SIGNOFF_HEADER] $netpath $held $flat \
        [params $template $environment]]
    set dir [dict get $environment SIGNOFF_DIR]
    set chan [open [file join $dir run.sp] w]
    puts -nonewline $chan $text
    close $chan
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        fail "ngspice is not on PATH"
    }
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$ngspice -b run.sp < /dev/null > run.log 2>@1}]
    cd $here
    set log [slurp [file join $dir run.log]]
    puts -nonewline $out $log
    if {$status} {
        fail "ngspice failed on [file join $dir run.sp]"
    }
    if {[regexp -line {^\s*(Error|ERROR|error:).*$} $log line]} {
        fail "[file join $dir run.log]: $line"
    }
    foreach name $figures {
        if {![regexp -line "^$name\\s*=\\s*\\S+" $log]} {
            fail "[file join $dir run.log]: no figure $name"
        }
    }
    return [llength $held]
}

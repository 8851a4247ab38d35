# sizing.tcl -- reads a sizing file into a checked dict. The file is Tcl dict syntax with
# whole-line # comments; it is parsed as a list, never sourced or evaluated. An error is
# thrown as "FILE[:LINE]: KEY: message" with -errorcode LUSTERSIZER.

namespace eval ::lustersizer::sizing {
    # Keys of a device entry, by kind.
    variable fields {
        nfet {type w l nf count}
        pfet {type w l nf count}
        res  {type l count}
        cap  {type w l count}
    }
    # Shortest gate length of each MOS type, um.
    variable lmin {nfet_01v8 0.15 nfet_01v8_lvt 0.15 pfet_01v8 0.15 pfet_01v8_lvt 0.35}
    # Largest sizes a cell of this block can use (um, or a number), each with what it is.
    variable most {
        w      {1000 "total width of a MOS instance"}
        finger {20   "finger width w/nf of a MOS instance"}
        l      {20   "gate length (the kit's binned models of these four MOS types end at 20.2 um)"}
        nf     {64   "number of fingers of a MOS instance"}
        count  {16   "number of equal instances of a role"}
    }
    # Ratios a sizing records: cmfb_over_rf, how far the CMFB loop gain exceeds the loop
    # through Rf at DC, and a1cm_least, stage 1's signed common-mode gain, each least over
    # the corners and supplies of `make crossings` (bench cm); pull_over_tail, the rail
    # detectors' pull against the stage-1 tail current, least over the corners.
    variable ratios {cmfb_over_rf a1cm_least pull_over_tail}
    # Sizes of the kit's MIM generator, which draws 2 to 30 um and clamps anything else.
    variable mim {2 30}
    # Slack for sizes computed from others (w/nf): far below any size that can be drawn.
    variable eps 1e-12
    # the dict file being read, for its errors' lines (the spec reader reads through these too)
    variable path ""
    variable lines {}
    namespace export fail line_of as_dict syntax_error load
}

# The error of a sizing file: KEY is dotted (devices.m_cs.w); the line is found if it can be.
proc ::lustersizer::sizing::fail {key message {line ""}} {
    variable path
    if {$line eq "" && $key ne "file"} {
        set line [line_of $key]
    }
    set where $path
    if {$line ne ""} {
        append where :$line
    }
    return -code error -errorcode LUSTERSIZER "$where: $key: $message"
}

# The line where a dotted key is written in LINES: each part is looked for from the previous
# one's line on; with nth > 1, the line of the nth time the last part is written from there
# (a key given twice, on a line of its own or on the same line). The spec reader uses it too.
proc ::lustersizer::sizing::find_line {lines key {nth 1}} {
    set from 0
    set found ""
    set parts [split $key .]
    for {set k 0} {$k < [llength $parts]} {incr k} {
        set part [lindex $parts $k]
        set pattern "(?:^|\[\\s\{\])[regsub -all {\W} $part {\\&}](?=\[\\s\}\]|$)"
        set left [expr {$k == [llength $parts] - 1 ? $nth : 1}]
        for {set i $from} {$i < [llength $lines] && $left > 0} {incr i} {
            set hits [regexp -all $pattern [lindex $lines $i]]
            if {$hits} {
                set found [expr {$i + 1}]
                incr left -$hits
            }
        }
        # a device's fields share its line
        set from [expr {$found eq "" ? 0 : $found - 1}]
    }
    return $found
}

proc ::lustersizer::sizing::line_of {key {nth 1}} {
    variable lines
    find_line $lines $key $nth
}

# Whole-line comments become empty lines, so line numbers stay.
proc ::lustersizer::sizing::strip_comments {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} {
            set line ""
        }
        lappend out $line
    }
    return [join $out \n]
}

# The first line whose braces do not pair up, when it is neither "KEY {" nor "}" alone, as
# {line key}; empty if there is none. Only asked when the file does not read as a dict.
proc ::lustersizer::sizing::odd_brace_line {text} {
    set topkey file
    set depth 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set opens [regexp -all {\{} $line]
        set closes [regexp -all {\}} $line]
        if {$depth == 0 && [regexp {^\s*([^\s\{\}]+)} $line -> word]} {
            set topkey $word
        }
        set structural [regexp {^\s*([^\s\{\}]+\s+\{|\})\s*$} $line]
        if {$opens != $closes && !$structural} {
            set key $topkey
            if {$depth > 0 && [regexp {^\s*([^\s\{\}]+)} $line -> word]} {
                append key .$word
            }
            return [list $n $key]
        }
        incr depth [expr {$opens - $closes}]
    }
    return {}
}

# A file that does not read as a dict: the line of an unpaired brace if there is one.
proc ::lustersizer::sizing::syntax_error {text message} {
    set odd [odd_brace_line $text]
    if {[llength $odd]} {
        lassign $odd line key
        fail $key "braces do not pair up on this line" $line
    }
    fail file "not a Tcl dict: $message"
}

# A list of words that must be a dict without repeated keys.
proc ::lustersizer::sizing::as_dict {key value} {
    set where [expr {$key eq "" ? "file" : $key}]
    if {[catch {llength $value} count]} {
        fail $where "not a dict: $count"
    }
    if {$count % 2} {
        fail $where "not a dict: odd number of words ($count)"
    }
    set seen {}
    foreach {k v} $value {
        set name [expr {$key eq "" ? $k : "$key.$k"}]
        if {[dict exists $seen $k]} {
            fail $name "given twice" [line_of $name 2]
        }
        dict set seen $k $v
    }
    return $seen
}

# A decimal number, leading zeros included: no hex, no Inf or NaN, none past 1e308.
proc ::lustersizer::sizing::number {key value} {
    if {[catch {::lustersizer::decimal::real $value} number]} {
        fail $key $number
    }
    return $number
}

# A positive integer in decimal, leading zeros included.
proc ::lustersizer::sizing::count {key value} {
    if {![regexp {^0*[1-9][0-9]{0,8}$} $value]} {
        fail $key "must be a positive integer, not \"$value\""
    }
    return [::lustersizer::decimal::integer $value]
}

# A size must not pass its largest value in the table `most`, named by what.
proc ::lustersizer::sizing::at_most {key value what} {
    variable most
    variable eps
    lassign [dict get $most $what] max reason
    if {$value > $max + $eps} {
        fail $key "[fmt $value] is over $max, the largest $reason"
    }
}

# value in [lo, hi]; the edges themselves are inside.
proc ::lustersizer::sizing::within {key value lo hi} {
    variable eps
    if {$value < $lo - $eps || $value > $hi + $eps} {
        fail $key "[fmt $value] is outside \[[fmt $lo], [fmt $hi]\]"
    }
}

# Shortest stable text of a number: 1, 0.42, 65.6.
proc ::lustersizer::sizing::fmt {value} {
    set value [expr {double($value)}]
    if {$value == round($value) && abs($value) < 1e15} {
        return [format %.0f $value]
    }
    return $value
}

# The checked sizing of a file: {cell vdd vcm currents ratios devices passives}, numbers as
# doubles, nf and count as integers, every role of the topology in devices or passives.
# A dict file's top-level dict and its text with the comments cut; EMPTY is the message for a
# file of blank and comment lines alone.
proc ::lustersizer::sizing::load {file empty} {
    variable path $file
    variable lines {}
    if {[catch {open $file r} chan]} {
        fail file "cannot read: [string trim [lindex [split $chan :] end]]"
    }
    fconfigure $chan -encoding utf-8
    set status [catch {::read $chan} text]
    close $chan
    if {$status} {
        fail file "cannot read: [string trim [lindex [split $text :] end]]"
    }
    set text [strip_comments $text]
    set lines [split $text \n]
    if {[string trim $text] eq ""} {
        fail file $empty
    }
    if {[catch {llength $text} message]} {
        syntax_error $text $message
    }
    if {[llength $text] % 2} {
        syntax_error $text "odd number of words ([llength $text])"
    }
    return [list [as_dict "" $text] $text]
}

proc ::lustersizer::sizing::read {file} {
    lassign [load $file "empty: no keys, only blank or comment lines (a sizing gives cell vdd vcm currents ratios devices passives)"] top text
    return [check $top $text]
}

# The top-level keys, then every section.
proc ::lustersizer::sizing::check {top text} {
    set need {cell vdd vcm currents ratios devices passives}
    foreach key [dict keys $top] {
        if {$key ni $need} {
            if {[llength [odd_brace_line $text]]} {
                syntax_error $text ""
            }
            fail $key "unknown key (known: $need)"
        }
    }
    foreach key $need {
        if {![dict exists $top $key]} {
            fail $key "missing key"
        }
    }
    set out [dict create]
    set cell [dict get $top cell]
    if {$cell ne $::lustersizer::topology::top} {
        fail cell "\"$cell\" is not the topology's cell $::lustersizer::topology::top"
    }
    dict set out cell $cell
    set vdd [number vdd [dict get $top vdd]]
    if {$vdd <= 0 || $vdd > 2} {
        fail vdd "[fmt $vdd] is outside (0, 2]"
    }
    set vcm [number vcm [dict get $top vcm]]
    if {$vcm <= 0 || $vcm >= $vdd} {
        fail vcm "[fmt $vcm] is outside (0, vdd)"
    }
    dict set out vdd $vdd
    dict set out vcm $vcm
    set currents [as_dict currents [dict get $top currents]]
    if {![dict size $currents]} {
        fail currents "no currents"
    }
    dict for {name value} $currents {
        set value [number currents.$name $value]
        if {$value < 0} {
            fail currents.$name "[fmt $value] is negative"
        }
        dict set out currents $name $value
    }
    # Ratios the sizer keeps when it scales stage 1, each a positive number.
    variable ratios
    set given [as_dict ratios [dict get $top ratios]]
    foreach name [dict keys $given] {
        if {$name ni $ratios} {
            fail ratios.$name "unknown ratio (known: $ratios)"
        }
    }
    foreach name $ratios {
        if {![dict exists $given $name]} {
            fail ratios.$name "missing key"
        }
        set value [number ratios.$name [dict get $given $name]]
        if {$value <= 0} {
            fail ratios.$name "[fmt $value] is not positive"
        }
        dict set out ratios $name $value
    }
    dict set out devices [entries devices [dict get $top devices] {nfet pfet}]
    dict set out passives [entries passives [dict get $top passives] {res cap}]
    return $out
}

# The entries of one section: every role of the topology with one of these kinds, no other.
proc ::lustersizer::sizing::entries {section body kinds} {
    set roles [::lustersizer::topology::roles]
    set body [as_dict $section $body]
    foreach role [dict keys $body] {
        if {![dict exists $roles $role]} {
            fail $section.$role "unknown device: no such role in the topology"
        }
        if {[dict get $roles $role] ni $kinds} {
            fail $section.$role "[dict get $roles $role] roles belong in [expr {$section eq "devices" ? "passives" : "devices"}]"
        }
    }
    set out [dict create]
    dict for {role kind} $roles {
        if {$kind ni $kinds} {
            continue
        }
        if {![dict exists $body $role]} {
            fail $section.$role "missing key"
        }
        dict set out $role [entry $section.$role $kind [dict get $body $role]]
    }
    return $out
}

# One device entry: its fields, its type among the kind's, its sizes within the limits.
proc ::lustersizer::sizing::entry {key kind body} {
    variable fields
    variable lmin
    variable mim
    variable eps
    set body [as_dict $key $body]
    set need [dict get $fields $kind]
    foreach field [dict keys $body] {
        if {$field ni $need} {
            fail $key.$field "unknown key ($kind roles take: $need)"
        }
    }
    foreach field $need {
        if {![dict exists $body $field]} {
            fail $key.$field "missing key"
        }
    }
    set type [dict get $body type]
    set types [dict get $::lustersizer::topology::kinds $kind]
    if {$type ni $types} {
        fail $key.type "unknown device type \"$type\" ($kind roles take: $types)"
    }
    set out [dict create type $type]
    foreach field [lrange $need 1 end] {
        set raw [dict get $body $field]
        if {$field in {nf count}} {
            dict set out $field [count $key.$field $raw]
            at_most $key.$field [dict get $out $field] $field
            continue
        }
        set value [number $key.$field $raw]
        if {$value <= 0} {
            fail $key.$field "size must be positive, not [fmt $value]"
        }
        dict set out $field $value
    }
    switch $kind {
        nfet - pfet {
            at_most $key.w [dict get $out w] w
            set finger [expr {[dict get $out w] / [dict get $out nf]}]
            if {$finger < 0.42 - $eps} {
                fail $key.w "finger width w/nf = [fmt $finger] is under 0.42"
            }
            at_most $key.w $finger finger
            set min [dict get $lmin $type]
            if {[dict get $out l] < $min - $eps} {
                fail $key.l "[fmt [dict get $out l]] is under $min for $type"
            }
            at_most $key.l [dict get $out l] l
        }
        res {
            within $key.l [dict get $out l] 0.5 4000
        }
        cap {
            within $key.w [dict get $out w] {*}$mim
            within $key.l [dict get $out l] {*}$mim
        }
    }
    return $out
}

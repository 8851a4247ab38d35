namespace eval ::lustersizer::size_loop {
    variable pi 3.14159265358979
    variable two_pole_keys {gm1 gm2 beta c1_parts c2_parts bridge_parts}
}

proc ::lustersizer::size_loop::fail {key message} {
    return -code error -errorcode LUSTERSIZER "$key: $message"
}

proc ::lustersizer::size_loop::number {key value} {
    if {[catch {::lustersizer::decimal::real $value} number]} {
        fail $key "\"$value\" is not a number"
    }
    return $number
}

proc ::lustersizer::size_loop::positive {key value} {
    set number [number $key $value]
    if {$number <= 0} {
        fail $key "$value must be above zero"
    }
    return $number
}

proc ::lustersizer::size_loop::not_negative {key value} {
    set number [number $key $value]
    if {$number < 0} {
        fail $key "$value is negative"
    }
    return $number
}

# Structured Electronic Design (recap), step 5, bandwidth design
proc ::lustersizer::size_loop::seed_lp2 {gm1 gm2 ciss1 ciss2 cs} {
    set gm1 [positive gm1 $gm1]
    set gm2 [positive gm2 $gm2]
    set ciss1 [positive ciss1 $ciss1]
    set ciss2 [positive ciss2 $ciss2]
    set cs [not_negative cs $cs]
    return [expr {$gm1 * $gm2 / ($ciss2 * ($cs + $ciss1))}]
}

proc ::lustersizer::size_loop::loaded_lp2 {gm1 gm2 ciss1 ciss2 cs cl cf} {
    set gm1 [positive gm1 $gm1]
    set gm2 [positive gm2 $gm2]
    set ciss1 [positive ciss1 $ciss1]
    set ciss2 [positive ciss2 $ciss2]
    set cs [not_negative cs $cs]
    set cl [not_negative cl $cl]
    set cf [positive cf $cf]
    return [expr {$gm1 * $gm2 / ($ciss2 * ($cs + $ciss1 + $cl * ($cf + $cs + $ciss1) / $cf))}]
}

# named capacitances of one node: {total share}, share as {name fraction ...}
proc ::lustersizer::size_loop::node_total {key parts} {
    if {[catch {dict size $parts}]} {
        fail $key "not a list of names and capacitances"
    }
    set total 0.0
    set values [dict create]
    dict for {name value} $parts {
        dict set values $name [not_negative "$key $name" $value]
        set total [expr {$total + [dict get $values $name]}]
    }
    set share [dict create]
    dict for {name value} $values {
        dict set share $name [expr {$total > 0 ? $value / $total : 0.0}]
    }
    return [list $total $share]
}

proc ::lustersizer::size_loop::two_pole_lp2 {inputs} {
    variable pi
    variable two_pole_keys
    if {[catch {dict size $inputs}]} {
        fail inputs "not a list of keys and values"
    }
    foreach key [dict keys $inputs] {
        if {$key ni $two_pole_keys} {
            fail $key "unknown key (known: [join $two_pole_keys {, }])"
        }
    }
    foreach key $two_pole_keys {
        if {![dict exists $inputs $key]} {
            fail $key "missing"
        }
    }

    set gm1 [positive gm1 [dict get $inputs gm1]]
    set gm2 [positive gm2 [dict get $inputs gm2]]
    set beta [positive beta [dict get $inputs beta]]
    if {$beta > 1} {
        fail beta "$beta is above 1"
    }
    lassign [node_total c1_parts [dict get $inputs c1_parts]] c1 c1_share
    lassign [node_total c2_parts [dict get $inputs c2_parts]] c2 c2_share
    lassign [node_total bridge_parts [dict get $inputs bridge_parts]] bridge bridge_share
    if {$c1 <= 0} {
        fail c1_parts "total must be above zero"
    }
    if {$c2 <= 0} {
        fail c2_parts "total must be above zero"
    }

    set lp2 [expr {$gm1 * $gm2 * $beta / ($c1 * $c2 + $bridge * ($c1 + $c2))}]
    return [dict create lp2 $lp2 bandwidth_hz [expr {sqrt($lp2) / (2 * $pi)}] \
        c1 $c1 c2 $c2 bridge $bridge \
        c1_share $c1_share c2_share $c2_share bridge_share $bridge_share]
}

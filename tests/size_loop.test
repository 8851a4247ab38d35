source [file join [file dirname [info script]] common.tcl]
source [file join lib lustersizer size_loop.tcl]

namespace eval ::size_loop_test {
    namespace path ::lustersizer::size_loop
    variable pi 3.14159265358979

    # the recap's example (step 5, bandwidth design)
    variable gm1 23e-3
    variable gm2 28e-3
    variable cs 5e-12
    variable ciss1 1e-12
    variable ciss2 1.2e-12

    # load and feedback capacitor of the loaded case
    variable cl 1e-12
    variable cf 2.2e-12

    # Cf in series with Cs + ciss1 on the output, and Cf / (Cf + Cs + ciss1)
    variable network [expr {2.2e-12 * 6e-12 / 8.2e-12}]
    variable beta [expr {2.2 / 8.2}]
}

proc ::size_loop_test::off {value expected} {
    return [expr {abs($value / $expected - 1)}]
}

# the recap's circuit as the two-pole model: ciss2 on node 1, CL and the network on node 2
proc ::size_loop_test::recap_loop {args} {
    variable gm1
    variable gm2
    variable ciss2
    variable cl
    variable network
    variable beta
    set inputs [dict create gm1 $gm1 gm2 $gm2 beta $beta \
        c1_parts [dict create cgg2 $ciss2] \
        c2_parts [dict create cl $cl network $network] \
        bridge_parts {}]
    foreach {path value} $args {
        dict set inputs {*}$path $value
    }
    return $inputs
}

proc ::size_loop_test::lp2 {inputs} {
    return [dict get [two_pole_lp2 $inputs] lp2]
}

# the result of a copy of proc name with from replaced by to
proc ::size_loop_test::planted {name from to args} {
    set original ::lustersizer::size_loop::$name
    set body [info body $original]
    set changed [string map [list $from $to] $body]
    if {$changed eq $body} {
        error "\"$from\" is not in $name"
    }
    proc ::lustersizer::size_loop::planted [info args $original] $changed
    try {
        return [::lustersizer::size_loop::planted {*}$args]
    } finally {
        rename ::lustersizer::size_loop::planted {}
    }
}

proc ::size_loop_test::refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

namespace eval ::size_loop_test {

    # seed formula
    # 23 mS * 28 mS / (1.2 pF * (5 pF + 1 pF)) = 6.44e-4 / 7.2e-24 = 8.9444e19 rad^2/s^2,
    # sqrt 9.4575e9 rad/s, over 2 pi 1.5052 GHz against the recap's 1.5 GHz
    test size_loop-1.1 {the recap's example} -body {
        set lp2 [seed_lp2 $gm1 $gm2 $ciss1 $ciss2 $cs]
        list [expr {[off $lp2 8.9444e19] < 0.01}] [expr {[off [expr {sqrt($lp2) / (2 * $pi)}] 1.5e9] < 0.01}]
    } -result {1 1}

    test size_loop-1.2 {a factor of 2 fails the example} -body {
        set lp2 [planted seed_lp2 {$gm1 * $gm2} {2 * $gm1 * $gm2} $gm1 $gm2 $ciss1 $ciss2 $cs]
        expr {[off $lp2 8.9444e19] > 0.01}
    } -result 1

    # ciss1 (Cs + ciss2) = 1 pF * 6.2 pF, 16 % above the right product
    test size_loop-1.3 {ciss1 and ciss2 swapped fails the example} -body {
        set lp2 [planted seed_lp2 {$ciss2 * ($cs + $ciss1)} {$ciss1 * ($cs + $ciss2)} $gm1 $gm2 $ciss1 $ciss2 $cs]
        expr {[off $lp2 8.9444e19] > 0.01}
    } -result 1

    # 6.44e-4 / (1.2 pF * 1 pF) = 5.3667e20, 6 times the right value
    test size_loop-1.4 {Cs dropped moves the example past verify's 25 %} -body {
        set lp2 [planted seed_lp2 {($cs + $ciss1)} {$ciss1} $gm1 $gm2 $ciss1 $ciss2 $cs]
        list [expr {[off $lp2 8.9444e19] > 0.25}] [expr {[off $lp2 5.3667e20] < 0.001}]
    } -result {1 1}

    # loaded formula
    test size_loop-2.1 {no load gives the seed exactly} -body {
        expr {[loaded_lp2 $gm1 $gm2 $ciss1 $ciss2 $cs 0 $cf] == [seed_lp2 $gm1 $gm2 $ciss1 $ciss2 $cs]}
    } -result 1

    # 5 + 1 + 1 * (2.2 + 5 + 1) / 2.2 = 9.72727 pF, times 1.2 pF = 11.6727e-24,
    # 6.44e-4 / 11.6727e-24 = 5.5171e19 rad^2/s^2 (0.61682 of the seed)
    test size_loop-2.2 {CL 1 pF with Cf 2.2 pF} -body {
        expr {[off [loaded_lp2 $gm1 $gm2 $ciss1 $ciss2 $cs $cl $cf] 5.5171e19] < 0.001}
    } -result 1

    # CL * Cf / (Cf + Cs + ciss1) instead: 5 + 1 + 1 * 2.2 / 8.2 = 6.26829 pF, 55 % above the hand value
    test size_loop-2.3 {the load's factor inverted fails the hand value} -body {
        set lp2 [planted loaded_lp2 {($cf + $cs + $ciss1) / $cf} {$cf / ($cf + $cs + $ciss1)} \
            $gm1 $gm2 $ciss1 $ciss2 $cs $cl $cf]
        expr {[off $lp2 5.5171e19] > 0.001}
    } -result 1

    # two-pole model
    test size_loop-3.1 {no bridge gives the loaded formula} -body {
        expr {[off [lp2 [recap_loop]] [loaded_lp2 $gm1 $gm2 $ciss1 $ciss2 $cs $cl $cf]] < 1e-12}
    } -result 1

    test size_loop-3.2 {no bridge and no load gives the seed} -body {
        expr {[off [lp2 [recap_loop {c2_parts cl} 0]] [seed_lp2 $gm1 $gm2 $ciss1 $ciss2 $cs]] < 1e-12}
    } -result 1

    # C1 = 1.2 pF, C2 = 1 + 2.2 * 6 / 8.2 = 2.60976 pF, CZ 1 pF (the recap's ciss1):
    # 1.2 * 2.60976 + 1 * (1.2 + 2.60976) = 3.13171 + 3.80976 = 6.94146 pF^2,
    # 6.44e-4 * 2.2 / 8.2 = 1.72780e-4, 1.72780e-4 / 6.94146e-24 = 2.4891e19 rad^2/s^2
    test size_loop-3.3 {a bridge of 1 pF against the hand value} -body {
        expr {[off [lp2 [recap_loop {bridge_parts cz} 1e-12]] 2.4891e19] < 0.001}
    } -result 1

    # 3.13171 + 1 * 2.60976 = 5.74147 pF^2, 21 % above the hand value
    test size_loop-3.4 {the bridge on one node only fails the hand value} -body {
        set lp2 [dict get [planted two_pole_lp2 {$bridge * ($c1 + $c2)} {$bridge * $c2} \
            [recap_loop {bridge_parts cz} 1e-12]] lp2]
        expr {[off $lp2 2.4891e19] > 0.001}
    } -result 1

    # with CZ = 1000 (C1 + C2) the term C1 C2 is 1.2 * 2.60976 / (3809.76 * 3.80976) = 2.2e-4
    # of the bridge's, so LP2 = gm1 gm2 beta / (CZ (C1 + C2)): the crossover gm1 beta / CZ
    # times the split pole gm2 / (C1 + C2)
    test size_loop-3.5 {a large bridge gives the pole-splitting product} -body {
        set c2 [expr {$cl + $network}]
        set cz [expr {1000 * ($ciss2 + $c2)}]
        set lp2 [lp2 [recap_loop {bridge_parts cz} $cz]]
        expr {[off $lp2 [expr {$gm1 * $gm2 * $beta / ($cz * ($ciss2 + $c2))}]] < 0.001}
    } -result 1

    test size_loop-3.6 {the large bridge doubled halves the product} -body {
        set cz [expr {1000 * ($ciss2 + $cl + $network)}]
        set ratio [expr {[lp2 [recap_loop {bridge_parts cz} [expr {2 * $cz}]]] / [lp2 [recap_loop {bridge_parts cz} $cz]]}]
        expr {[off $ratio 0.5] < 0.001}
    } -result 1

    test size_loop-3.7 {node 1 doubled halves the product} -body {
        set ratio [expr {[lp2 [recap_loop {c1_parts cgg2} [expr {2 * $ciss2}]]] / [lp2 [recap_loop]]}]
        expr {[off $ratio 0.5] < 1e-12}
    } -result 1

    # C2 from 2.60976 to 3.60976 pF: 2.60976 / 3.60976 = 0.72297
    test size_loop-3.8 {CL doubled} -body {
        set ratio [expr {[lp2 [recap_loop {c2_parts cl} [expr {2 * $cl}]]] / [lp2 [recap_loop]]}]
        expr {[off $ratio 0.72297] < 0.001}
    } -result 1

    test size_loop-3.9 {gm1 doubled doubles the product} -body {
        set ratio [expr {[lp2 [recap_loop gm1 [expr {2 * $gm1}]]] / [lp2 [recap_loop]]}]
        expr {[off $ratio 2] < 1e-12}
    } -result 1

    # 1 / 2.60976 = 0.38318 and 1.60976 / 2.60976 = 0.61682
    test size_loop-3.10 {totals and shares} -body {
        set result [two_pole_lp2 [recap_loop {bridge_parts cz} 1e-12]]
        list [expr {[off [dict get $result c2] 2.60976e-12] < 1e-5}] \
            [dict get $result c1_share] \
            [expr {[off [dict get $result c2_share cl] 0.38318] < 1e-4}] \
            [expr {[off [dict get $result c2_share network] 0.61682] < 1e-4}] \
            [dict get $result bridge] [dict get $result bridge_share]
    } -result {1 {cgg2 1.0} 1 1 1e-12 {cz 1.0}}

    test size_loop-3.11 {bandwidth is sqrt(LP2) over 2 pi} -body {
        set result [two_pole_lp2 [recap_loop]]
        expr {[off [dict get $result bandwidth_hz] [expr {sqrt([dict get $result lp2]) / (2 * $pi)}]] < 1e-12}
    } -result 1

    # bad input
    test size_loop-4.1 {each missing key fails naming it} -body {
        lmap key {gm1 gm2 beta c1_parts c2_parts bridge_parts} {
            refusal {two_pole_lp2 [dict remove [recap_loop] $key]}
        }
    } -result [lmap key {gm1 gm2 beta c1_parts c2_parts bridge_parts} {list LUSTERSIZER "$key: missing"}]

    test size_loop-4.2 {a negative capacitance fails naming it} -body {
        refusal {two_pole_lp2 [recap_loop {c2_parts cl} -1e-12]}
    } -result {LUSTERSIZER {c2_parts cl: -1e-12 is negative}}

    test size_loop-4.3 {a negative Cs fails naming it} -body {
        list [refusal {seed_lp2 $gm1 $gm2 $ciss1 $ciss2 -5e-12}] \
            [refusal {loaded_lp2 $gm1 $gm2 $ciss1 $ciss2 $cs -1e-12 $cf}]
    } -result {{LUSTERSIZER {cs: -5e-12 is negative}} {LUSTERSIZER {cl: -1e-12 is negative}}}

    test size_loop-4.4 {an empty value fails naming it} -body {
        list [refusal {seed_lp2 $gm1 {} $ciss1 $ciss2 $cs}] [refusal {two_pole_lp2 [recap_loop {c1_parts cgg2} {}]}]
    } -result {{LUSTERSIZER {gm2: "" is not a number}} {LUSTERSIZER {c1_parts cgg2: "" is not a number}}}

    test size_loop-4.5 {zero ciss2 or Cf fails naming it} -body {
        list [refusal {seed_lp2 $gm1 $gm2 $ciss1 0 $cs}] [refusal {loaded_lp2 $gm1 $gm2 $ciss1 $ciss2 $cs $cl 0}]
    } -result {{LUSTERSIZER {ciss2: 0 must be above zero}} {LUSTERSIZER {cf: 0 must be above zero}}}

    test size_loop-4.6 {an unknown key fails naming it} -body {
        refusal {two_pole_lp2 [dict merge [recap_loop] {cz 1e-12}]}
    } -result {LUSTERSIZER {cz: unknown key (known: gm1, gm2, beta, c1_parts, c2_parts, bridge_parts)}}

    test size_loop-4.7 {beta above 1 fails} -body {
        refusal {two_pole_lp2 [recap_loop beta 1.2]}
    } -result {LUSTERSIZER {beta: 1.2 is above 1}}

    test size_loop-4.8 {an empty node fails} -body {
        list [refusal {two_pole_lp2 [recap_loop c1_parts {}]}] [refusal {two_pole_lp2 [recap_loop c2_parts {cl}]}]
    } -result {{LUSTERSIZER {c1_parts: total must be above zero}} {LUSTERSIZER {c2_parts: not a list of names and capacitances}}}
}

cleanupTests

namespace eval ::lustersizer::spec {
    # each key carries its unit: the quantity it gives, the unit, and the power of ten to SI
    variable network {
        rf_kohm  {Rf kOhm 3}
        cf_pf    {Cf pF -12}
        pole_mhz {"the transimpedance pole" MHz 6}
        cs_pf    {"Cs, per side" pF -12}
        cl_pf    {"CL, per side" pF -12}
    }
    variable margins {
        noise_pct   {"the noise margin" % -2}
        pm_deg      {"the margin on phase margin" deg 0}
        idd_pct     {"the supply current margin" % -2}
        headroom_mv {"the headroom of each stage-1 stack" mV -3}
    }
    variable pairs {nfet_01v8_lvt pfet_01v8_lvt}
    variable fields {gmid l}
    # the rows the sizer reads, each with the limit it holds and the unit it computes in
    variable needs {
        gain_ol {min dB}
        pm_dm   {min deg}
        pm_cm   {min deg}
        idd     {max mA}
        noise   {max nV/rtHz}
    }
    namespace import ::lustersizer::sizing::fail ::lustersizer::sizing::line_of ::lustersizer::sizing::as_dict \
        ::lustersizer::sizing::syntax_error
}

proc ::lustersizer::spec::number {key value unit} {
    if {[catch {::lustersizer::decimal::real $value} number]} {
        fail $key "$number (a bare number in $unit)"
    }
    return $number
}

# value above lo and below hi, or at them where closed names the end; an empty end is none
proc ::lustersizer::spec::bounds {key value unit lo hi {closed {lo hi}}} {
    set words {}
    set inside 1
    if {$lo ne ""} {
        if {"lo" in $closed} {
            lappend words "at least [fmt $lo]"
            set inside [expr {$value >= $lo}]
        } else {
            lappend words "above [fmt $lo]"
            set inside [expr {$value > $lo}]
        }
    }
    if {$hi ne ""} {
        if {"hi" in $closed} {
            lappend words "at most [fmt $hi]"
            set inside [expr {$inside && $value <= $hi}]
        } else {
            lappend words "below [fmt $hi]"
            set inside [expr {$inside && $value < $hi}]
        }
    }
    if {!$inside} {
        fail $key "must be [join $words { and }] $unit, not [fmt $value]"
    }
}

# Shifts the decimal exponent of the shortest text of value, so that 2.2 pF is the double
# nearest 2.2e-12 F; a product with 1e-12 is one step off it.
proc ::lustersizer::spec::si {value power} {
    regexp {^([-+]?[0-9.]+)(?:e([-+]?[0-9]+))?$} [expr {double($value)}] -> mantissa exponent
    if {$exponent eq ""} {
        set exponent 0
    }
    scan ${mantissa}e[expr {[scan $exponent %d] + $power}] %g si
    return $si
}

proc ::lustersizer::spec::fmt {value} {
    format %.6g $value
}

# A key that is not one of KNOWN: a margin at the top, a limit of a row of ROWS, the output
# common mode, a quantity of TABLE in another unit, or a key unknown.
proc ::lustersizer::spec::unknown {key known table rows} {
    variable margins
    set name [lindex [split $key .] end]
    if {$key eq $name && [dict exists $margins $name]} {
        fail $key "a margin, which belongs in margins"
    }
    foreach row $rows {
        if {$name eq $row || [string match ${row}_* $name]} {
            fail $key "the limit of row $row is read from the limits file, never given here"
        }
    }
    regexp {^([a-z]*)} [string tolower $name] -> stem
    if {$stem in {vocm vcm ocm}} {
        fail $key "the output common mode is derived by the sizer from the stage-1 stacks, not given"
    }
    foreach {known_name about} $table {
        if {$stem ne "" && [string match ${stem}_* $known_name]} {
            lassign $about what unit
            fail $key "wrong or no unit: $what is given in $unit, as $known_name"
        }
    }
    fail $key "unknown key (known: $known)"
}

# The checked spec of FILE with the rows and corners of LIMITS, as a dict:
#   rf cf cs cl pole   Rf (ohm), Cf (F, from pole_mhz when the file gives the pole), Cs and CL
#                      per side (F), and the pole 1 / (2 pi Rf Cf) (Hz)
#   margins            noise and idd as fractions of their rows' max, pm in deg above the
#                      pm rows' min, headroom in V on each stage-1 stack
#   pairs              nfet_01v8_lvt and pfet_01v8_lvt, each {gmid {FROM TO} l {L ...}}: gm/ID in
#                      S/A (FROM = TO for one value), L the tables' lengths to search, in um
#   corners            name -> {process vdd temp res cap} of the limits file, res and cap
#                      nominal when it gives neither
#   rows               name -> every key of its [[spec]] but name, stretch 0 when not given
#   file limits        the two paths
proc ::lustersizer::spec::read {file {limits signoff/lstia.limits.toml}} {
    lassign [::lustersizer::sizing::load $file "empty: no keys, only blank or comment lines"] top text

    set table [::lustersizer::limits::tables $limits]
    set out [dict create file $file limits $limits]
    dict set out corners [corners $limits $table]
    dict set out rows [rows $limits $table]
    check_network out $top $text [dict keys [dict get $table specs]]
    check_margins out $top
    check_pairs out $top
    return $out
}

# The corners, each at a process and temperature the tables hold.
proc ::lustersizer::spec::corners {limits table} {
    set grid [::lustersizer::grid::get full]
    set temps [dict get $grid temps]
    set out [dict create]
    if {![dict size [dict get $table corners]]} {
        return -code error -errorcode LUSTERSIZER "$limits: corner: no \[\[corner\]\]"
    }
    dict for {name corner} [dict get $table corners] {
        set where [dict get $table where corner.$name]
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                return -code error -errorcode LUSTERSIZER "$where: $name.$key: missing key"
            }
        }
        set process [dict get $corner process]
        if {$process ni $::lustersizer::grid::corners} {
            return -code error -errorcode LUSTERSIZER \
                "$where: $name.process: \"$process\" is not a process of the tables ($::lustersizer::grid::corners)"
        }
        set temp [dict get $corner temp]
        if {[lsearch -exact [lmap t $temps {expr {$t == $temp}}] 1] < 0} {
            return -code error -errorcode LUSTERSIZER \
                "$where: $name.temp: $temp C is not a temperature of the tables ($temps)"
        }
        if {[dict get $corner vdd] <= 0} {
            return -code error -errorcode LUSTERSIZER "$where: $name.vdd: [dict get $corner vdd] V is not above 0"
        }
        set row [dict create process $process vdd [dict get $corner vdd] temp $temp]
        foreach key {res cap} {
            set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nominal"}]
            if {$value ni {low nominal high}} {
                return -code error -errorcode LUSTERSIZER "$where: $name.$key: \"$value\" is not low or high"
            }
            dict set row $key $value
        }
        dict set out $name $row
    }
    return $out
}

# Every row, and the rows the sizer reads with their limit in its unit.
proc ::lustersizer::spec::rows {limits table} {
    variable needs
    set out [dict create]
    dict for {name row} [dict get $table specs] {
        if {![dict exists $row stretch]} {
            dict set row stretch 0
        }
        dict set out $name $row
    }
    dict for {name need} $needs {
        lassign $need side unit
        if {![dict exists $out $name]} {
            return -code error -errorcode LUSTERSIZER \
                "$limits: $name: no \[\[spec\]\] row $name, which the sizer needs (it reads [dict keys $needs])"
        }
        set where [dict get $table where spec.$name]
        if {![dict exists $out $name $side]} {
            return -code error -errorcode LUSTERSIZER "$where: $name: no $side, which the sizer holds"
        }
        if {![dict exists $out $name unit] || [dict get $out $name unit] ne $unit} {
            set given [expr {[dict exists $out $name unit] ? "\"[dict get $out $name unit]\"" : "none"}]
            return -code error -errorcode LUSTERSIZER "$where: $name: unit $given, where the sizer computes in $unit"
        }
    }
    return $out
}

# Rf, Cf or the pole, Cs and CL.
proc ::lustersizer::spec::check_network {outvar top text rows} {
    upvar 1 $outvar out
    variable network
    set known [concat [dict keys $network] margins pairs]
    foreach key [dict keys $top] {
        if {$key ni $known} {
            if {[llength [::lustersizer::sizing::odd_brace_line $text]]} {
                syntax_error $text ""
            }
            unknown $key $known $network $rows
        }
    }
    foreach key {rf_kohm cs_pf cl_pf margins pairs} {
        if {![dict exists $top $key]} {
            fail $key "missing key"
        }
    }
    set given [lmap key {cf_pf pole_mhz} {expr {[dict exists $top $key] ? $key : [continue]}}]
    if {![llength $given]} {
        fail cf_pf "missing key (give cf_pf or pole_mhz)"
    }
    if {[llength $given] == 2} {
        set later [expr {[line_of pole_mhz] > [line_of cf_pf] ? "pole_mhz" : "cf_pf"}]
        fail $later "give cf_pf or pole_mhz, not both"
    }

    set value {}
    foreach key [concat rf_kohm $given cs_pf cl_pf] {
        lassign [dict get $network $key] what unit power
        dict set value $key [number $key [dict get $top $key] $unit]
        set si($key) [si [dict get $value $key] $power]
    }
    bounds rf_kohm [dict get $value rf_kohm] kOhm 4 7.5
    set cf [lindex $given 0]
    bounds $cf [dict get $value $cf] [lindex [dict get $network $cf] 1] 0 "" {}
    bounds cs_pf [dict get $value cs_pf] pF 0 ""
    bounds cl_pf [dict get $value cl_pf] pF 0 ""

    set pi [expr {acos(-1)}]
    dict set out rf $si(rf_kohm)
    if {$given eq "cf_pf"} {
        dict set out cf $si(cf_pf)
        dict set out pole [expr {1.0 / (2 * $pi * $si(rf_kohm) * $si(cf_pf))}]
    } else {
        dict set out cf [expr {1.0 / (2 * $pi * $si(rf_kohm) * $si(pole_mhz))}]
        dict set out pole $si(pole_mhz)
    }
    dict set out cs $si(cs_pf)
    dict set out cl $si(cl_pf)
    foreach {key name} [list rf_kohm rf $cf cf $cf pole cs_pf cs cl_pf cl] {
        set v [dict get $out $name]
        if {$v != $v || $v > 1e308 || ($name in {cf pole} && $v <= 0)} {
            fail $key "gives $name = $v, outside what a double holds"
        }
    }
}

# The margins, each kept inside what a row or corner allows.
proc ::lustersizer::spec::check_margins {outvar top} {
    upvar 1 $outvar out
    variable margins
    set given [as_dict margins [dict get $top margins]]
    foreach key [dict keys $given] {
        if {![dict exists $margins $key]} {
            unknown margins.$key [dict keys $margins] $margins {}
        }
    }
    foreach key [dict keys $margins] {
        if {![dict exists $given $key]} {
            fail margins.$key "missing key"
        }
        lassign [dict get $margins $key] what unit
        set value($key) [number margins.$key [dict get $given $key] $unit]
    }
    bounds margins.noise_pct $value(noise_pct) % 0 100 lo
    bounds margins.idd_pct $value(idd_pct) % 0 100 lo

    # the phase margin with its margin must stay below 180 deg on both pm rows
    foreach row {pm_dm pm_cm} {
        set least [dict get $out rows $row min]
        if {$least + $value(pm_deg) >= 180} {
            fail margins.pm_deg "[fmt $least] deg ($row) plus [fmt $value(pm_deg)] deg reaches 180 deg"
        }
    }
    bounds margins.pm_deg $value(pm_deg) deg 0 ""
    dict for {name corner} [dict get $out corners] {
        set vdd [si [dict get $corner vdd] 3]
        if {$value(headroom_mv) >= $vdd} {
            fail margins.headroom_mv "[fmt $value(headroom_mv)] mV is not below vdd at $name ([fmt $vdd] mV)"
        }
    }
    bounds margins.headroom_mv $value(headroom_mv) mV 0 ""

    foreach {key name} {noise_pct noise idd_pct idd pm_deg pm headroom_mv headroom} {
        dict set out margins $name [si $value($key) [lindex [dict get $margins $key] 2]]
    }
}

# gm/ID and L of each input pair: one value or a range {from to}.
proc ::lustersizer::spec::check_pairs {outvar top} {
    upvar 1 $outvar out
    variable pairs
    variable fields
    set grid [::lustersizer::grid::get full]
    set top_gmid [::lustersizer::grid::bound [tcl::mathfunc::max {*}[dict get $grid temps]]]
    set given [as_dict pairs [dict get $top pairs]]
    foreach device [dict keys $given] {
        if {$device ni $pairs} {
            fail pairs.$device "unknown input pair device (pairs: $pairs)"
        }
    }
    foreach device $pairs {
        set key pairs.$device
        if {![dict exists $given $device]} {
            fail $key "missing key"
        }
        set body [as_dict $key [dict get $given $device]]
        foreach field [dict keys $body] {
            if {$field ni $fields} {
                fail $key.$field "unknown key (a pair takes: $fields)"
            }
        }
        foreach field $fields {
            if {![dict exists $body $field]} {
                fail $key.$field "missing key"
            }
        }

        set gmid [span $key.gmid [dict get $body gmid] S/A]
        foreach end $gmid {
            bounds $key.gmid $end S/A 0 $top_gmid hi
        }

        set lengths [dict get $grid devices $device]
        set slack [expr {1e-9 * [tcl::mathfunc::max {*}$lengths]}]
        set ends {}
        foreach end [span $key.l [dict get $body l] um] {
            set at [lsearch -exact [lmap len $lengths {expr {abs($len - $end) <= $slack}}] 1]
            if {$at < 0} {
                fail $key.l "[fmt $end] um is not a length of the tables for $device ($lengths)"
            }
            lappend ends $at
        }
        dict set out pairs $device [dict create gmid $gmid l [lrange $lengths {*}$ends]]
    }
}

# One number, or a range {from to} with from below to: {from to}, from = to for one number.
proc ::lustersizer::spec::span {key value unit} {
    if {[catch {llength $value} count] || $count < 1 || $count > 2} {
        fail $key "one number or a range {from to} is needed, not \"$value\""
    }
    set ends [lmap end $value {number $key $end $unit}]
    if {$count == 1} {
        return [list {*}$ends {*}$ends]
    }
    if {[lindex $ends 0] >= [lindex $ends 1]} {
        fail $key "a range {from to} runs upward, not from [fmt [lindex $ends 0]] to [fmt [lindex $ends 1]]"
    }
    return $ends
}

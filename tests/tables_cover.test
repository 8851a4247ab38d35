# tables_cover.test -- the gm/ID tables' grid covers the circuit that exists: every biased
# MOS of the sizing is looked up at its schematic operating point at the seven locked corners.
source [file join [file dirname [info script]] common.tcl]
foreach stage {decimal grid tables_deck tables_parse tables table_file lookup} {
    source [file join lib lustersizer $stage.tcl]
}

set sizing [::lustersizer::sizing::read specs/lstia_ota.sizing]

# not gm/ID devices, each with its reason; each must be off or in triode at every corner,
# so that the list cannot hide a biased device
set not_biased {
    m_pd_pref  "power-down switch, off while enabled"
    m_pd_pb2   "power-down switch, off while enabled"
    m_pd_nref  "power-down switch, off while enabled"
    m_pd_st    "power-down switch, off while enabled"
    m_pd_pcm   "power-down switch, off while enabled"
    m_pd_ncmr  "power-down switch, off while enabled"
    m_pd_dl    "power-down switch, off while enabled"
    m_pd_dh    "power-down switch, off while enabled"
    m_pd_park  "power-down switch, off while enabled"
    m_pd_ncm   "power-down switch, off while enabled"
    m_pd_cms   "power-down switch, off while enabled"
    m_pd_o1    "power-down switch, off while enabled"
    m_en_p     "enable inverter, a logic gate"
    m_en_n     "enable inverter, a logic gate"
    m_rf_sp    "reference ladder switch, on in triode"
    m_rf_sn    "reference ladder switch, on in triode"
    m_st_kick  "start-up kick, off once the reference runs"
    m_st_sense "start-up sense, holds its node near vss"
    m_dl_ld    "low-rail detector diode, off while enabled"
    m_dl_p     "low-rail detector pull, off while enabled"
    m_dl_n     "low-rail detector pull, off while enabled"
    m_dl_c     "low-rail detector pull, off while enabled"
    m_dl_b     "low-rail detector bleeder, in triode"
    m_dh_ld    "high-rail detector diode, off while enabled"
    m_dh_p     "high-rail detector pull, off while enabled"
    m_dh_n     "high-rail detector pull, off while enabled"
    m_dh_b     "high-rail detector bleeder, in triode"
}

# the sense sides of the rail detectors' pairs, two devices in series each: while the
# outputs sit between the thresholds the reference side takes the pair's tail, and the
# sense side idles at the top of its gm/ID curve, where no gm/ID is sized; each must carry
# under 5 % of its tail
set idle_sides {
    m_dl_sp m_dl_t
    m_dl_sn m_dl_t
    m_dh_sp m_dh_t
    m_dh_sn m_dh_t
}

# biased, but beyond the grid's lengths (a listed miss, tables-cover-long)
set beyond_grid {
    m_st_ld "start-up weak pull-up of the sense node, L 18 um against the tables' 4 um"
}

proc left_out {role} {
    expr {[dict exists $::not_biased $role] || [dict exists $::idle_sides $role] || [dict exists $::beyond_grid $role]}
}

proc is_number {text} {
    regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $text
}

# the [[corner]] blocks of a limits file: name {process P temp T} each, in file order
proc locked_corners {path} {
    set entries {}
    set entry {}
    set inside 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend entries $entry
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set entry {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(\S+))$} $line -> key text value]
                || ($value ne "" && ![is_number $value])} {
            error "$path:$number: cannot read the corner line \"$line\""
        }
        dict set entry $key [expr {$value ne "" ? $value : $text}]
    }
    if {$inside} {
        lappend entries $entry
    }

    set out [dict create]
    foreach entry $entries {
        foreach key {name process temp} {
            if {![dict exists $entry $key]} {
                error "$path: a corner has no $key"
            }
        }
        if {[dict get $entry process] ni $::lustersizer::grid::corners} {
            error "$path: corner [dict get $entry name] has the unknown process \"[dict get $entry process]\""
        }
        if {![is_number [dict get $entry temp]]} {
            error "$path: corner [dict get $entry name] has a temp that is not a number"
        }
        dict set out [dict get $entry name] [dict create process [dict get $entry process] temp [dict get $entry temp]]
    }
    if {![dict size $out]} {
        error "$path: no corners"
    }
    return $out
}

# every MOS instance of the cell under xdut: name INST.ROLE, as emit_cells names them
proc mos_instances {sizing} {
    set out {}
    foreach {inst cell nets} $::lustersizer::topology::instances {
        foreach device [dict get $::lustersizer::topology::subckts $cell devices] {
            lassign $device role kind
            if {$kind ni {nfet pfet}} {
                continue
            }
            set entry [dict get $sizing devices $role]
            set type [dict get $entry type]
            set count [dict get $entry count]
            set finger [::lustersizer::sizing::fmt [expr {[dict get $entry w] / [dict get $entry nf]}]]
            for {set i 1} {$i <= $count} {incr i} {
                set suffix [expr {$count == 1 ? "" : "_$i"}]
                lappend out [dict create name $inst.$role$suffix role $role type $type \
                    l [::lustersizer::sizing::fmt [dict get $entry l]] finger $finger \
                    model m.xdut.$inst.x$role$suffix.msky130_fd_pr__$type]
            }
        }
    }
    return $out
}

set corners [locked_corners signoff/lstia.limits.toml]
set mos [mos_instances $sizing]

# the op bench's circuit and start points, then one echo line of each MOS's bias
proc op_deck {bench mos} {
    set at [string first "\n.control\n" $bench]
    if {$at < 0} {
        error "the op bench has no .control line"
    }
    set lines [lreplace [split [string range $bench 0 $at-1] \n] 0 0 \
        "* mos_op: the operating point of every MOS of the op bench's circuit"]
    lappend lines .control "option gmin=1e-10" op
    foreach m $mos {
        set model [dict get $m model]
        foreach q {vgs vds vbs id gm} {
            lappend lines "let q_$q = @$model\[$q\]"
        }
        lappend lines "echo mos [dict get $m name] [dict get $m type] [dict get $m l] [dict get $m finger]\
            \$&q_vgs \$&q_vds \$&q_vbs \$&q_id \$&q_gm"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# one corner's log: name {vgs vds vbs id gm} of each MOS, in ngspice's signs
proc read_biases {log corner mos} {
    set text [slurp $log]
    if {[regexp -line -nocase {^\s*error.*$} $text line]} {
        error "$corner: ngspice reported \"[string trim $line]\" ($log)"
    }
    set found [dict create]
    foreach line [regexp -all -inline -line {^mos .*$} $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 10} {
            error "$corner: cannot read \"$line\" ($log)"
        }
        set values [lrange $fields 5 end]
        foreach value $values {
            if {![is_number $value]} {
                error "$corner: [lindex $fields 1] reads \"$value\", not a number ($log)"
            }
        }
        dict lappend found [lindex $fields 1] $values
    }

    set out [dict create]
    foreach m $mos {
        set name [dict get $m name]
        set times [expr {[dict exists $found $name] ? [llength [dict get $found $name]] : 0}]
        if {$times != 1} {
            error "$corner: $name is reported $times times ($log)"
        }
        dict set out $name [lindex [dict get $found $name] 0]
    }
    if {[dict size $found] != [dict size $out]} {
        error "$corner: the log reports MOS the cell does not hold ($log)"
    }
    return $out
}

# corner {name {vgs vds vbs id gm} ...} of the schematic, run once a file
proc operating_points {} {
    if {[info exists ::points]} {
        return $::points
    }
    set schematic build/views/cells/lstia_ota.spice
    if {![file isfile $schematic]} {
        error "no $schematic: build it with make views"
    }
    set dir [scratch op]
    lassign [lustersizer emit specs/lstia_ota.sizing --out [file join $dir views]] code out err
    if {$code} {
        error "emit failed: $err"
    }
    if {[slurp $schematic] ne [slurp [file join $dir views cells lstia_ota.spice]]} {
        error "$schematic is not the netlist of specs/lstia_ota.sizing: run make views"
    }

    set deck [file join $dir mos_op.sp]
    set chan [open $deck w]
    puts -nonewline $chan [op_deck [slurp [file join $dir views benches op.sp]] $::mos]
    close $chan
    set config [file join $dir mos_op.toml]
    set chan [open $config w]
    puts $chan "include = \"signoff/lstia.toml\"\nname = \"lstia\"\n"
    puts $chan "\[\[bench\]\]\nname = \"mos_op\"\ndeck = \"$deck\"\ncell = \[\"lstia_ota\"\]"
    close $chan

    set sim [file join $dir sim]
    lassign [run_in $::root {} signoff sim $config mos_op --schematic --out $sim] code out err
    if {$code} {
        error "signoff sim exited $code: [string trim $err]"
    }
    set points [dict create]
    dict for {corner info} $::corners {
        set folder [file join $sim spec mos_op $corner]
        foreach file {run.sp run.log} {
            if {![file isfile [file join $folder $file]]} {
                error "$corner: no [file join $folder $file]"
            }
        }
        if {![regexp {^\* run at (\w+), [^,]+, (\S+) C} [slurp [file join $folder run.sp]] -> process temp]
                || $process ne [dict get $info process] || $temp != [dict get $info temp]} {
            error "$corner: [file join $folder run.sp] does not run [dict get $info process] at [dict get $info temp] C"
        }
        dict set points $corner [read_biases [file join $folder run.log] $corner $::mos]
    }
    set ::points $points
}

# gate above both channel ends by less than 0.1 V (ngspice's signs: positive turns either
# polarity on), or the channel across less than 0.1 V
# VSB from ngspice's vbs. A device whose source is tied to its bulk reads a few uV below 0
# (the drop on the model's source resistance, -1.3 uV on the nfet tail at sf_m40); within
# 1 mV that is 0. Anything lower is a bias the tables do not hold, and stays as it is.
proc vsb_of {vbs} {
    set vsb [expr {-$vbs}]
    expr {$vsb < 0 && $vsb > -1e-3 ? 0.0 : $vsb}
}

proc off_or_triode {vgs vds} {
    expr {max($vgs, $vgs - $vds) < 0.1 || abs($vds) < 0.1}
}

# the full grid's lengths at l: the one it equals or the two around it, none outside
proc around {l lengths} {
    foreach x $lengths {
        if {abs($x - $l) <= 1e-9} {
            return [list $x]
        }
    }
    foreach a [lrange $lengths 0 end-1] b [lrange $lengths 1 end] {
        if {$l > $a && $l < $b} {
            return [list $a $b]
        }
    }
    return {}
}

# the full grid cut to the lengths around the biased MOS, every temp, VDS and VSB kept
proc cover_grid {sizing} {
    set full [::lustersizer::grid::get full]
    set wanted [dict create]
    foreach m [mos_instances $sizing] {
        set type [dict get $m type]
        if {[left_out [dict get $m role]] || ![dict exists $full devices $type]} {
            continue
        }
        foreach l [around [dict get $m l] [dict get $full devices $type]] {
            dict lappend wanted $type $l
        }
    }
    set devices [dict create]
    dict for {type lengths} [dict get $full devices] {
        if {[dict exists $wanted $type]} {
            set picked [dict get $wanted $type]
            dict set devices $type [lmap l $lengths {if {$l ni $picked} continue; set l}]
        }
    }
    dict create devices $devices temps [dict get $full temps] vds [dict get $full vds] vsb [dict get $full vsb]
}

# tables of the five process corners on that grid, built once a file
proc cover_tables {} {
    if {[info exists ::tables]} {
        return $::tables
    }
    set dir [scratch tables]
    dict set ::lustersizer::grid::grids cover [cover_grid $::sizing]
    ::lustersizer::tables::build [dict create corners $::lustersizer::grid::corners \
        jobs [::lustersizer::tables::cores] out [file join $dir out] work [file join $dir work] \
        grid cover split 0]
    set ::tables [file join $dir out]
}

test cover-op {the op run reports each MOS once, every value a number, at each locked corner} -body {
    set points [operating_points]
    lmap corner [dict keys $points] {
        list $corner [expr {[dict size [dict get $points $corner]] == [llength $mos]}]
    }
} -result {{tt_27 1} {ss_125 1} {ss_m40 1} {ff_125 1} {ff_m40 1} {sf_m40 1} {fs_125 1}}

test cover-not-biased {each MOS left out of the lookups is a MOS of the cell, off or in triode at every corner} -body {
    set points [operating_points]
    set roles [lsort -unique [lmap m $mos {dict get $m role}]]
    set bad {}
    dict for {role reason} $not_biased {
        if {$role ni $roles} {
            lappend bad "$role: no MOS of the cell"
        }
    }
    dict for {corner biases} $points {
        foreach m $mos {
            if {![dict exists $not_biased [dict get $m role]]} {
                continue
            }
            lassign [dict get $biases [dict get $m name]] vgs vds vbs id
            if {![off_or_triode $vgs $vds]} {
                lappend bad [format "%s at %s: VGS %.3f V, VDS %.3f V, ID %.3g A (%s)" [dict get $m name] $corner \
                    $vgs $vds $id [dict get $not_biased [dict get $m role]]]
            }
        }
    }
    set bad
} -result {}

test cover-idle-sides {each detector's sense side carries under 5 % of its tail at every corner} -body {
    set points [operating_points]
    set bad {}
    dict for {corner biases} $points {
        dict for {side tail} $idle_sides {
            set i_side [expr {abs([lindex [dict get $biases xcm.$side] 3])}]
            set i_tail [expr {abs([lindex [dict get $biases xcm.$tail] 3])}]
            if {$i_side >= 0.05 * $i_tail} {
                lappend bad [format "%s at %s: %.3g A against its tail's %.3g A" $side $corner $i_side $i_tail]
            }
        }
    }
    set bad
} -result {}

test tables-cover-long {the long biased devices are looked up without an error at every locked corner} -constraints [miss tables-cover-long] -body {
    set points [operating_points]
    set dir [cover_tables]
    set failures {}
    dict for {corner info} $corners {
        foreach m $mos {
            if {![dict exists $beyond_grid [dict get $m role]]} {
                continue
            }
            lassign [dict get $points $corner [dict get $m name]] vgs vds vbs id gm
            if {[catch {::lustersizer::lookup::point $dir [dict get $info process] [dict get $m type] [dict get $info temp] \
                    [dict get $m l] $vds [vsb_of $vbs] [expr {$gm / abs($id)}]} message]} {
                lappend failures "[dict get $m name] at $corner: $message"
            }
        }
    }
    set failures
} -result {}

test cover-grid-subset {the tables looked up hold only points of the full grid: its lengths of each device, its temps, VDS and VSB} -body {
    set dir [cover_tables]
    set full [::lustersizer::grid::get full]
    set registered [dict get $::lustersizer::grid::grids cover devices]
    set bad {}
    foreach corner $::lustersizer::grid::corners {
        set path [file join $dir $corner.tsv]
        ::lustersizer::table_file::open_table $path $corner
        set grid [::lustersizer::table_file::grid $path]
        if {![dict size [dict get $grid devices]]} {
            lappend bad "$corner: no devices"
        }
        if {[dict keys [dict get $grid devices]] ne [dict keys $registered]} {
            lappend bad "$corner: devices [dict keys [dict get $grid devices]], not [dict keys $registered]"
        }
        dict for {device lengths} [dict get $grid devices] {
            if {![dict exists $full devices $device]} {
                lappend bad "$corner: $device"
                continue
            }
            foreach l $lengths {
                if {![llength [lsearch -real -all [dict get $full devices $device] $l]]} {
                    lappend bad "$corner: $device L $l"
                }
            }
        }
        foreach axis {temps vds vsb} {
            if {[lmap x [dict get $grid $axis] {expr {double($x)}}] ne [lmap x [dict get $full $axis] {expr {double($x)}}]} {
                lappend bad "$corner: $axis [dict get $grid $axis]"
            }
        }
    }
    set bad
} -result {}

test cover-lookup {every other MOS is looked up at its bias at every locked corner without an error} -body {
    set points [operating_points]
    set dir [cover_tables]
    set full [::lustersizer::grid::get full]
    set failures {}
    dict for {corner info} $corners {
        set ranges {}
        foreach m $mos {
            if {[left_out [dict get $m role]]} {
                continue
            }
            set name [dict get $m name]
            set type [dict get $m type]
            set l [dict get $m l]
            lassign [dict get $points $corner $name] vgs vds vbs id gm
            if {$vgs <= 0 || $vds <= 0 || $id == 0} {
                lappend failures [list $name $corner "VGS $vgs V, VDS $vds V, ID $id A: not biased in ngspice's signs"]
                continue
            }

            set vsb [vsb_of $vbs]
            set gmid [expr {$gm / abs($id)}]
            lappend ranges [list $vds $vsb $gmid]
            if {![dict exists $full devices $type]} {
                lappend failures [list $name $corner "the full grid holds no $type"]
                continue
            }
            set lengths [dict get $full devices $type]
            if {![llength [around $l $lengths]]} {
                lappend failures [list $name $corner "L $l um is outside the full grid's $type lengths [lindex $lengths 0] to [lindex $lengths end] um"]
                continue
            }
            if {[catch {::lustersizer::lookup::point $dir [dict get $info process] $type [dict get $info temp] \
                    $l $vds $vsb $gmid} message]} {
                lappend failures [list $name $corner [format "%s L %s um, VDS %.3f V, VSB %.3f V, gm/ID %.2f S/A: %s" \
                    $type $l $vds $vsb $gmid $message]]
            }
        }

        set line "$corner ([llength $ranges] MOS):"
        foreach label {VDS VSB gm/ID} unit {V V S/A} i {0 1 2} {
            set values [lsort -real [lmap r $ranges {lindex $r $i}]]
            append line [format " %s %.3f..%.3f %s" $label [lindex $values 0] [lindex $values end] $unit]
        }
        puts $line
    }

    foreach failure $failures {
        puts "lookup failed: [join $failure {: }]"
    }
    set failures
} -result {}

cleanupTests

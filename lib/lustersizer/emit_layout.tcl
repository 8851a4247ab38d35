# emit_layout.tcl -- writes the Magic Tcl script that draws lstia_ota: the device list
# (generator, parameters, nets, row and place), the procedures of magic/draw.tcl, and
# the floorplan. `make gds` runs a copy of the script in a run folder of its own under
# build/magic, where it writes lstia_ota.gds and lstia_ota.lef; make moves them to build/gds
# and build/views/lef.

namespace eval ::lustersizer::emit_layout {
    variable here [file dirname [file normalize [info script]]]

    # Longest resistor segment drawn; a longer resistor becomes segments in series.
    variable segment 18.0

    # Floorplan: each row is a left list, a core centred on x = 0, and a right list, both
    # lists running outwards from the core. Paired devices (the two halves of stage 2,
    # the CMFB pair and its tails, sense resistors, diode loads, detector pulls) come
    # first, at mirrored places; the devices that have no twin follow, split between the
    # halves. Names are layout instances: a role, or INSTANCE_ROLE for stage 2.
    variable prow {
        left  {xs2p_m_src m_dh_p m_cm_fp m_cm_s m_cm_tail_s m_b2_p m_pd_pb2 m_ref_pb m_ref_pa m_pd_pref m_st_ld m_en_p}
        core  {m_in_p_p m_tail_p m_in_p_n}
        right {xs2n_m_src m_dh_n m_cm_fn m_cm_r m_cm_tail_r m_dl_t m_dl_sp m_dl_sn m_dl_r m_dh_ld m_dh_b m_cm_pld m_pd_pcm m_pd_dh m_rf_sp m_vr_p}
    }
    variable nrow {
        left  {xs2p_c_z xs2p_r_z xs2p_m_cs xs2p_m_pd_o1 r_sen_p c_sen_p m_cm_ld_s m_dl_p r_ref m_ref_nb m_ref_na m_st_sense m_st_kick m_b2_n m_en_n m_pd_nref m_pd_st r_rf_1 r_rf_2 r_dv_1 r_vr_p}
        core  {m_in_n_p m_tail_n m_in_n_n}
        right {xs2n_c_z xs2n_r_z xs2n_m_cs xs2n_m_pd_o1 r_sen_n c_sen_n m_cm_ld_r m_dl_n m_dl_c r_cm_deg m_cm_mir m_pd_ncmr m_dh_t m_dh_sp m_dh_sn m_dh_r m_dl_ld m_dl_b m_pd_cms m_pd_dl m_pd_park m_pd_ncm r_rf_3 r_rf_4 m_rf_sn r_dv_2 m_vr_n r_vr_n}
    }
}

# Format a number in um: shortest stable form.
proc ::lustersizer::emit_layout::num {x} {
    set s [format %.4f $x]
    set s [string trimright [string trimright $s 0] .]
    return [expr {$s eq "-0" ? "0" : $s}]
}

# Every drawn device: name -> {gen params kind nets}, nets flattened to top-level names.
proc ::lustersizer::emit_layout::devices {sizing} {
    variable segment
    set out {}
    set subckts $::lustersizer::topology::subckts
    set insts {}
    foreach {inst sub conns} $::lustersizer::topology::instances {
        lappend insts $inst $sub $conns
    }
    foreach {inst sub conns} $insts {
        set ports [dict keys [dict get $subckts $sub ports]]
        set map {}
        foreach p $ports c $conns { dict set map $p $c }
        set shared [expr {[llength [lsearch -all -exact $insts $sub]] > 1}]
        foreach d [dict get $subckts $sub devices] {
            lassign $d role kind nets
            set flat {}
            foreach n $nets {
                lappend flat [expr {[dict exists $map $n] ? [dict get $map $n] : "${inst}_$n"}]
            }
            set base [expr {$shared ? "${inst}_$role" : $role}]
            switch $kind {
                nfet - pfet {
                    set e [dict get $sizing devices $role]
                    set nf [dict get $e nf]
                    set wf [expr {[dict get $e w] / double($nf)}]
                    set params [list w [num $wf] l [num [dict get $e l]] nf $nf guard 1]
                    if {$kind eq "nfet"} {
                        lappend params topc 1 botc 0 viagb 100 viagt 0
                    } else {
                        lappend params topc 0 botc 1 viagt 100 viagb 0
                    }
                    set count [dict get $e count]
                    # Contacts at both ends of a short finger would crowd each other; and a
                    # finger under 0.9 um drew drain and source shorted (lvs) at l 1, 1.5, 2, 4
                    # and 8 um (pfet_01v8_lvt w 0.42 and 0.5), and right at l 18 um.
                    if {$wf < 0.9 && [dict get $e l] < 18} {
                        return -code error -errorcode LUSTERSIZER \
                            "devices.$role: finger width [num $wf] is under 0.9 um at l [num [dict get $e l]]; the layout draws such a finger only at l 18 um or more"
                    }
                }
                res {
                    set e [dict get $sizing passives $role]
                    set l [dict get $e l]
                    set nx [expr {int(ceil($l / $segment))}]
                    set params [list l [num [expr {$l / $nx}]] nx $nx snake 0 guard 1 viagb 100]
                    set count [dict get $e count]
                }
                cap {
                    set e [dict get $sizing passives $role]
                    set params [list w [num [dict get $e w]] l [num [dict get $e l]]]
                    set count [dict get $e count]
                }
            }
            set gen sky130_fd_pr__[dict get $e type]
            for {set k 1} {$k <= $count} {incr k} {
                set name [expr {$count > 1 ? "${base}_$k" : $base}]
                dict set out $name [list $gen $params $kind $flat]
            }
        }
    }
    return $out
}

# A floorplan entry stands for its device, or for all instances of a device drawn count
# times (NAME_1 .. NAME_N), side by side.
proc ::lustersizer::emit_layout::expand {spec devs} {
    set out {}
    dict for {part names} $spec {
        set list {}
        foreach n $names {
            if {[dict exists $devs $n]} {
                lappend list $n
                continue
            }
            for {set k 1} {[dict exists $devs ${n}_$k]} {incr k} {
                lappend list ${n}_$k
            }
        }
        dict set out $part $list
    }
    return $out
}

proc ::lustersizer::emit_layout::views {sizing sizingpath} {
    variable here
    set devs [devices $sizing]
    set prow [expand $::lustersizer::emit_layout::prow $devs]
    set nrow [expand $::lustersizer::emit_layout::nrow $devs]
    # Every drawn device is placed exactly once.
    set placed [concat {*}[dict values $prow] {*}[dict values $nrow]]
    foreach name [dict keys $devs] {
        if {[llength [lsearch -all -exact $placed $name]] != 1} {
            error "layout floorplan places $name [llength [lsearch -all -exact $placed $name]] times"
        }
    }
    foreach name $placed {
        if {![dict exists $devs $name]} { error "layout floorplan names $name, which the circuit does not have" }
    }
    set f [open [file join $here magic draw.tcl] r]
    set library [read $f]
    close $f

    set lines {}
    lappend lines "# generated by lustersizer emit from $sizingpath; do not edit"
    lappend lines "# Magic Tcl: draws lstia_ota with the kit's device generators. make gds runs a copy of"
    lappend lines "# it in a run folder of its own:"
    lappend lines "#   magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lstia_ota.tcl"
    lappend lines "# It writes lstia_ota.gds and lstia_ota.lef into that folder; make gds moves them out."
    lappend lines ""
    lappend lines [string trimright $library]
    lappend lines ""
    lappend lines "# --- devices: name {generator parameters kind nets}; nets are d g s b, r0 r1 b, or top bottom"
    lappend lines "set ::ls::devices \{"
    dict for {name d} $devs {
        lappend lines "    $name [list $d]"
    }
    lappend lines "\}"
    lappend lines "set ::ls::prow [list $prow]"
    lappend lines "set ::ls::nrow [list $nrow]"
    lappend lines "# ports of the top cell, in the netlist's order, each labelled on metal"
    lappend lines "set ::ls::ports [list [dict keys $::lustersizer::topology::top_ports]]"
    set f [open [file join $here magic floorplan.tcl] r]
    lappend lines [string trimright [read $f]]
    close $f
    return [dict create layout/lstia_ota.tcl "[join $lines \n]\n"]
}

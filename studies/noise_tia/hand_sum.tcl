set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach stage {decimal grid table_file lookup} {
    source [file join $root lib lustersizer $stage.tcl]
}

source [file join $root studies raw_file.tcl]

# complex numbers as {re im}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh studies/noise_tia/hand_sum.tcl RUN_FOLDER ?NOISE_TABLE?"
    exit 2
}
set logpath [file join [lindex $argv 0] run.log]
set table [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root build tables noise.tsv]}]
set log [slurp $logpath]

set names {
    temp_c vn_tia_nv
    gm_in_n_p_ms gm_in_n_n_ms gm_in_p_p_ms gm_in_p_n_ms
    gmid_in_n_p gmid_in_n_n gmid_in_p_p gmid_in_p_n
    l_in_n_p_um l_in_n_n_um l_in_p_p_um l_in_p_n_um
    cg_in_n_p_pf cg_in_n_n_pf cg_in_p_p_pf cg_in_p_n_pf
    gm_cs_ms gm_src_ms gmid_cs gmid_src l_cs_um l_src_um c_o1_pf
    cz_pf rz_kohm rf_kohm cf_pf cs_pf
}
foreach name $names {
    set value [figure $log $name $logpath]
    if {$name ne "temp_c" && $value <= 0} {
        fail "$logpath: $name = $value, not a positive number"
    }
    dict set run $name $value
}

# gamma of each device from the noise table
set types {
    in_n_p nfet_01v8_lvt in_n_n nfet_01v8_lvt
    in_p_p pfet_01v8_lvt in_p_n pfet_01v8_lvt
    cs nfet_01v8 src pfet_01v8
}
set temp [dict get $run temp_c]
if {[catch {::lustersizer::table_file::open_noise $table} message]} {
    fail $message
}
dict for {device type} $types {
    set l [dict get $run l_${device}_um]
    set gmid [dict get $run gmid_$device]
    if {[catch {::lustersizer::lookup::gamma $table $type $temp $l $gmid} gamma]} {
        fail "m_$device: $gamma"
    }
    dict set gammas $device $gamma
    puts [format "gamma_%s = %.4f (%s, L %g um, gm/ID %.2f S/A)" $device $gamma $type $l $gmid]
}

set kt4 [expr {4 * 1.380649e-23 * ($temp + 273.15)}]
set w [expr {2 * acos(-1) * 5e6}]
foreach key {gm_in_n_p_ms gm_in_n_n_ms gm_in_p_p_ms gm_in_p_n_ms gm_cs_ms gm_src_ms} {
    dict set gm [string range $key 3 end-3] [expr {[dict get $run $key] * 1e-3}]
}
set rz [expr {[dict get $run rz_kohm] * 1e3}]
set yc [cdiv {1 0} [list $rz [expr {-1 / ($w * [dict get $run cz_pf] * 1e-12)}]]]
set y1 [list 0 [expr {$w * [dict get $run c_o1_pf] * 1e-12}]]
set gm2 [dict get $gm cs]
set ynetwork [list [expr {1 / ([dict get $run rf_kohm] * 1e3)}] [expr {$w * ([dict get $run cf_pf] + [dict get $run cs_pf]) * 1e-12}]]

# each side's noise as a shift of its gates' voltage that the drain currents alone see
set power {pair 0.0 stage2 0.0 rz 0.0}
foreach side {p n} {
    set gmn [dict get $gm in_n_$side]
    set gmp [dict get $gm in_p_$side]
    set gm1 [expr {$gmn + $gmp}]
    set pair [expr {$kt4 * ([dict get $gammas in_n_$side] * $gmn + [dict get $gammas in_p_$side] * $gmp) / ($gm1 * $gm1)}]

    # stage 2 through stage 1 and the Miller branch Yc
    set k2 [expr {[cabs [cadd $y1 $yc]] / ($gm1 * [cabs [csub [list $gm2 0] $yc]])}]
    set stage2 [expr {$kt4 * ([dict get $gammas cs] * $gm2 + [dict get $gammas src] * [dict get $gm src]) * $k2 * $k2}]

    # r_z drives its noise current through Yc into o1. The same current leaves the output,
    # where it is referred about |Yc| / gm2 (2 %) as strongly, and is left out.
    set resistor [expr {$kt4 * $rz * pow([cabs $yc] / $gm1, 2)}]

    # to vts: the gates' capacitance Cg does not see that shift, which adds a current
    # j w Cg vn at the input, and the network turns it into a voltage j w Cg vn / Ys
    set cg [expr {([dict get $run cg_in_n_${side}_pf] + [dict get $run cg_in_p_${side}_pf]) * 1e-12}]
    set factor [cabs [cadd {1 0} [cdiv [list 0 [expr {$w * $cg}]] $ynetwork]]]
    puts [format "gate_factor_%s = %.4f" $side $factor]
    foreach kind {n p} {
        set device in_${kind}_$side
        set alone [expr {$kt4 * [dict get $gammas $device] * [dict get $gm $device] / ($gm1 * $gm1)}]
        puts [format "%s_nv = %.4f" $device [expr {$factor * sqrt($alone) * 1e9}]]
    }
    foreach {term value} [list pair $pair stage2 $stage2 rz $resistor] {
        dict set power $term [expr {[dict get $power $term] + $factor * $factor * $value}]
    }
}

set sum 0.0
foreach term {pair stage2 rz} {
    set sum [expr {$sum + [dict get $power $term]}]
    puts [format "%s_nv = %.4f" $term [expr {sqrt([dict get $power $term]) * 1e9}]]
}
puts "rf_nv = 0"
set hand [expr {sqrt($sum) * 1e9}]
set bench [dict get $run vn_tia_nv]
set ratio [expr {$hand / $bench}]
puts [format "sum_nv = %.6f" $hand]
puts [format "vn_tia_nv = %.6f" $bench]
puts [format "hand_over_ngspice = %.4f" $ratio]
if {abs($ratio - 1) > 0.2} {
    puts "the hand sum is more than 20 % off vn_tia_nv"
    exit 1
}
puts "the hand sum is within 20 % of vn_tia_nv"

source [file join [file dirname [info script]] common.tcl]
source [file join lib lustersizer table_file.tcl]

# near the schematic's operating point at tt_27
set ::figures {
    temp_c 27
    gm_in_n_p_ms 1.28 gm_in_n_n_ms 1.28 gm_in_p_p_ms 0.904 gm_in_p_n_ms 0.904
    gmid_in_n_p 21.97 gmid_in_n_n 21.97 gmid_in_p_p 15.52 gmid_in_p_n 15.52
    l_in_n_p_um 1 l_in_n_n_um 1 l_in_p_p_um 1 l_in_p_n_um 1
    cg_in_n_p_pf 0.93 cg_in_n_n_pf 0.93 cg_in_p_p_pf 0.91 cg_in_p_n_pf 0.91
    gm_cs_ms 2.69 gm_src_ms 1.22 gmid_cs 15.2 gmid_src 6.88 l_cs_um 0.5 l_src_um 0.5
    c_o1_pf 0.18 cz_pf 1.70 rz_kohm 1.96 rf_kohm 4 cf_pf 2.2 cs_pf 5
    vn_tia_nv 4.7
}

# the small table and made-up rows of nfet_01v8 and pfet_01v8 at L 0.5 um, 27 C
proc noise_table {dir} {
    set rows {
        {nfet_01v8 27 0.5 5 0.98 3e-05 1.5e-04 3e-23 2.6e-23 12 86}
        {nfet_01v8 27 0.5 20 0.63 7e-07 1.4e-05 6e-25 2.2e-25 2.5 38}
        {pfet_01v8 27 0.5 5 -1.34 -9e-06 4.6e-05 9e-25 1.1e-25 1.2 12}
        {pfet_01v8 27 0.5 20 -0.74 -4e-09 8.4e-08 7e-28 5e-31 0.5 0.07}
    }
    set text [slurp tests/cases/tables/noise.tsv]
    foreach row $rows {
        append text [join $row \t]\n
    }
    set path [file join $dir noise.tsv]
    set chan [open $path w]
    puts -nonewline $chan [::lustersizer::table_file::seal $text]
    close $chan
    return $path
}

# a run.log that prints FIGURES as ngspice does, less the names in DROP
proc run_folder {dir figures {drop {}}} {
    set lines {}
    dict for {name value} $figures {
        if {$name ni $drop} {
            lappend lines [format "%s = %.10e" $name $value]
        }
    }
    set chan [open [file join $dir run.log] w]
    puts $chan [join $lines \n]
    close $chan
}

# hand_sum.tcl on the folder dir with a table of its own: {exit-code stdout stderr}
proc hand_sum {dir} {
    run_in $::root {} [info nameofexecutable] studies/noise_tia/hand_sum.tcl $dir [noise_table $dir]
}

proc printed {out name} {
    if {![regexp -line "^$name = (\\S+)" $out -> value]} {
        error "no $name in: $out"
    }
    return $value
}

# the exit code with vn_tia_nv at the hand sum of a first run divided by RATIO
proc code_at {name figures ratio} {
    set dir [scratch $name]
    run_folder $dir $figures
    lassign [hand_sum $dir] code out err
    set sum [printed $out sum_nv]
    run_folder $dir [dict replace $figures vn_tia_nv [expr {$sum / $ratio}]]
    lindex [hand_sum $dir] 0
}

test hand-agrees {vn_tia_nv equal to the hand sum: exit 0} -body {
    code_at agrees $::figures 1.0
} -result 0

test hand-high {the hand sum 20.1 % above vn_tia_nv: exit 1} -body {
    code_at high $::figures 1.201
} -result 1

test hand-low {the hand sum 20.1 % below vn_tia_nv: exit 1} -body {
    code_at low $::figures 0.799
} -result 1

test hand-inside {the hand sum 19.9 % above and 19.9 % below vn_tia_nv: exit 0 each} -body {
    list [code_at inside_high $::figures 1.199] [code_at inside_low $::figures 0.801]
} -result {0 0}

# Cg and CZ negligible leave the pair alone, with gm/ID on rows of the table (gamma 1.4899
# and 0.7033)
test hand-pair-alone {the pair's channel noise as written out by hand, within 1e-4} -body {
    set dir [scratch pair]
    set figures [dict merge $::figures {
        gmid_in_n_p 20.002944 gmid_in_n_n 20.002944 gmid_in_p_p 15.000558 gmid_in_p_n 15.000558
        cg_in_n_p_pf 1e-9 cg_in_n_n_pf 1e-9 cg_in_p_p_pf 1e-9 cg_in_p_n_pf 1e-9
        cz_pf 1e-9
    }]
    run_folder $dir $figures
    lassign [hand_sum $dir] code out err
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set hand [expr {sqrt(2 * $kt4 * (1.4899 * 1.28e-3 + 0.7033 * 0.904e-3) / pow(2.184e-3, 2)) * 1e9}]
    expr {abs([printed $out sum_nv] / $hand - 1) < 1e-4}
} -result 1

# with Rf open the factor is 1 + Cg / (Cf + Cs) = 1 + 1.8 / 7.2
test hand-gate-factor {the gates' capacitance against Cf + Cs alone: a factor 1.25} -body {
    set dir [scratch gate]
    set figures [dict merge $::figures {cg_in_n_p_pf 0.9 cg_in_p_p_pf 0.9 rf_kohm 1e9}]
    run_folder $dir $figures
    lassign [hand_sum $dir] code out err
    printed $out gate_factor_p
} -result 1.2500

test hand-no-figure {cz_pf missing from the log: exit 2, naming it} -body {
    set dir [scratch no_figure]
    run_folder $dir $::figures cz_pf
    lassign [hand_sum $dir] code out err
    list $code [string match "*cz_pf*" $err]
} -result {2 1}

test hand-no-sum-figure {vn_tia_nv missing from the log: exit 2} -body {
    set dir [scratch no_vn]
    run_folder $dir $::figures vn_tia_nv
    lindex [hand_sum $dir] 0
} -result 2

test hand-gmid-outside {gm/ID 40 S/A of m_in_n_p, beyond the table: exit 2, naming the device} -body {
    set dir [scratch gmid_outside]
    run_folder $dir [dict replace $::figures gmid_in_n_p 40]
    lassign [hand_sum $dir] code out err
    list $code [string match "*m_in_n_p*outside*" $err]
} -result {2 1}

test hand-length-outside {L 4 um of m_in_p_n, beyond the small table: exit 2} -body {
    set dir [scratch length_outside]
    run_folder $dir [dict replace $::figures l_in_p_n_um 4]
    lindex [hand_sum $dir] 0
} -result 2

test hand-no-log {no run.log: exit 2} -body {
    set dir [scratch no_log]
    lassign [hand_sum $dir] code out err
    list $code [string match "*run.log*cannot read*" $err]
} -result {2 1}

test hand-no-table {no noise table: exit 2} -body {
    set dir [scratch no_table]
    run_folder $dir $::figures
    lassign [run_in $::root {} [info nameofexecutable] studies/noise_tia/hand_sum.tcl $dir [file join $dir none.tsv]] code out err
    list $code [string match "*none.tsv*" $err]
} -result {2 1}

cleanupTests

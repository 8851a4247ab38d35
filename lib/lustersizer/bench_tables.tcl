namespace eval ::lustersizer::bench_tables {}

proc ::lustersizer::bench_tables::build {corners split out jobs} {
    set options [dict create corners $corners jobs $jobs out $out grid full split $split \
        work [file join build runs tables-[pid]] command "lustersizer bench-tables"]
    set result [::lustersizer::tables::build $options]
    return [list [dict get $result seconds] [dict get $result loads]]
}

# 1,000 lookups drawn with a fixed seed at the table's lengths; where: corner (27 C, the
# sizer's requests at one locked corner) or grid (every temperature of the table). VDS,
# VSB and gm/ID (5 to 20 S/A) are drawn anywhere in range. Returns the seconds they took
# and the count the lookup refused, which are requests outside the tables (a gm/ID above
# the top of a curve); any other error stops the benchmark.
proc ::lustersizer::bench_tables::lookups {dir corner where} {
    set grid [::lustersizer::table_file::grid [file join $dir $corner.tsv]]
    set devices [dict get $grid devices]
    set vds [dict get $grid vds]
    set vsb [dict get $grid vsb]
    set temps [dict get $grid temps]
    expr {srand(1)}
    set refused 0
    set start [clock microseconds]
    for {set i 0} {$i < 1000} {incr i} {
        set device [lindex [dict keys $devices] [expr {int(rand() * [dict size $devices])}]]
        set lengths [dict get $devices $device]
        set l [lindex $lengths [expr {int(rand() * [llength $lengths])}]]
        set temp [expr {$where eq "corner" ? 27 : [lindex $temps [expr {int(rand() * [llength $temps])}]]}]
        set d [expr {[lindex $vds 0] + rand() * ([lindex $vds end] - [lindex $vds 0])}]
        set s [expr {[lindex $vsb 0] + rand() * ([lindex $vsb end] - [lindex $vsb 0])}]
        set gmid [expr {5 + 15 * rand()}]
        if {[catch {::lustersizer::lookup::point $dir $corner $device $temp $l $d $s $gmid} message options]} {
            if {[dict get $options -errorcode] ne "LUSTERSIZER" || ![string match "*is outside the*" $message]} {
                return -options $options $message
            }
            incr refused
        }
    }
    return [list [expr {([clock microseconds] - $start) / 1e6}] $refused]
}

proc ::lustersizer::bench_tables::run {jobs} {
    set five build/bench/tables
    set split build/bench/tables-split
    lassign [build $::lustersizer::grid::corners 0 $five $jobs] t5 l5
    lassign [build tt 1 $split $jobs] t1 l1
    puts [format "five_corners_s = %.1f" $t5]
    puts [format "five_corners_model_loads = %d" $l5]
    puts [format "five_corners_s_a_corner = %.1f" [expr {$t5 / [llength $::lustersizer::grid::corners]}]]
    puts [format "tt_a_length_s = %.1f" $t1]
    puts [format "tt_a_length_model_loads = %d" $l1]
    puts [format "ratio_tt_a_length_over_five_corners = %.3f" [expr {$t1 / $t5}]]
    foreach where {corner grid} {
        ::lustersizer::table_file::forget
        set start [clock microseconds]
        ::lustersizer::lookup::load $five tt
        set load [expr {([clock microseconds] - $start) / 1e6}]
        lassign [lookups $five tt $where] seconds refused
        puts [format "load_tt_s = %.3f" $load]
        puts [format "lookups_1000_%s_s = %.3f" $where $seconds]
        puts [format "lookups_1000_%s_outside_tables = %d" $where $refused]
        puts [format "load_and_lookups_%s_s = %.3f" $where [expr {$load + $seconds}]]
    }
}

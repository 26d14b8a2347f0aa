#!/usr/bin/env tclsh
# Figures of the crossing runs as one table, from the run folders that make crossings leaves.

set corners {ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high ss_cold_hv_rc_low ss_cold ff_hot}

# BENCH FIGURE LIMIT, then the point folder's suffix after the corner and a label
set rows {
    {bias_dc ib_na_lp0 none}
    {bias_dc ib_na_lp1 none}
    {bias_dc ib_spread_pct_lp0 {5 max}}
    {bias_dc ib_spread_pct_lp1 {5 max}}
    {bias_dc thin_pair_v_lp0 {1.8 max}}
    {bias_dc thin_pair_v_lp1 {1.8 max}}
    {bias_start t_ramp_us_lp0 {300 max}}
    {bias_start t_ramp_us_lp1 {300 max}}
    {bias_start t_slow_ramp_us_lp0 {300 max}}
    {bias_start t_slow_ramp_us_lp1 {300 max}}
    {bias_start t_enable_us_lp0 {300 max}}
    {bias_start t_enable_us_lp1 {300 max}}
    {bias_start t_dip_us_lp0 {300 max}}
    {bias_start t_dip_us_lp1 {300 max}}
    {bias_start thin_pair_v_lp0 {1.8 max}}
    {bias_start thin_pair_v_lp1 {1.8 max}}
    {bias_loop bias_pm_deg_lp0 {45 min}}
    {bias_loop bias_pm_deg_lp1 {45 min}}
    {buffer_loop buffer_pm_deg_lp0 {45 min}}
    {buffer_loop buffer_pm_deg_lp1 {45 min}}
    {core_tc vcore_27_default_v none}
    {core_tc tc_full_default_ppm none}
    {core_tc best_n none}
    {core_tc tc_full_ppm {80 max}}
    {core_tc tc_low_ppm {120 max}}
    {core_tc min_up_vds_ut {5 min}}
    {core_tc max_nfet_v {1.8 max}}
    {tb vref_v {1.17 to 1.33}}
    {tb iq_ua none}
    {startup bias_start_us {300 max} _ramp_us_10000.0}
    {startup scct_vmax_v {1.8 max} _ramp_us_10000.0}
    {startup bias_start_us {300 max} _ramp_us_10000.0_vdd_5.5 {, 5.5 V}}
    {startup scct_vmax_v {1.8 max} _ramp_us_10000.0_vdd_5.5 {, 5.5 V}}
}

proc fail {message} {
    puts stderr "crossings_table: $message"
    exit 1
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Lines 'name = number' of the logs of each point of a run, the last value of each name.
proc run_figures {folder} {
    set points [dict create]
    foreach log [lsort [glob -nocomplain -directory $folder sim/spec/*/*/run.log sim/spec/*/*/post.log]] {
        set point [file tail [file dirname $log]]
        foreach line [split [read_file $log] "\n"] {
            if {[regexp {^([A-Za-z_]\w*) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict set points $point $name $value
            }
        }
    }
    return $points
}

if {$argc != 1} { fail "usage: tclsh scripts/crossings_table.tcl RUN_FOLDER" }
set base [lindex $argv 0]
if {![file isdirectory $base]} { fail "no run folder $base" }

# RUNS
# Each folder is BENCH.CORNER: signoff output in sim, its log in sim.log, its exit status in status.
set runs [dict create]
set causes {}
foreach folder [lsort [glob -nocomplain -type d -directory $base *.*]] {
    lassign [split [file tail $folder] .] bench corner
    set status -1
    if {[file readable $folder/status]} { set status [string trim [read_file $folder/status]] }
    if {$status ne "0"} {
        set first ""
        if {[file readable $folder/sim.log]} { set first [lindex [split [read_file $folder/sim.log] "\n"] 0] }
        lappend causes "$bench at $corner: exit $status, $first"
        dict set runs $bench $corner failed
    } else {
        dict set runs $bench $corner [run_figures $folder]
    }
}
if {[dict size $runs] == 0} { fail "no run under $base" }

# TABLE
if {[file readable $base/commit]} { puts [string trim [read_file $base/commit]] }
puts ""
puts "| bench | figure | limit | [join $corners { | }] |"
puts "|---|---|---|[string repeat ---| [llength $corners]]"
set missing 0
foreach row $rows {
    lassign $row bench name limit suffix label
    set cells {}
    foreach corner $corners {
        if {![dict exists $runs $bench $corner]} {
            lappend cells "-"
            continue
        }
        set points [dict get $runs $bench $corner]
        if {$points eq "failed" || ![dict exists $points $corner$suffix $name]} {
            lappend cells FAIL
            incr missing
        } else {
            lappend cells [format %.4g [dict get $points $corner$suffix $name]]
        }
    }
    puts "| $bench | $name$label | $limit | [join $cells { | }] |"
}
puts ""
puts "A dash marks a bench that is not run at that corner. FAIL is a run that failed or printed no such figure."
foreach cause $causes { puts "failed run: $cause" }
puts "$missing figures missing"
if {$missing > 0} { exit 1 }

package require tcltest
namespace import tcltest::*

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] production-trim-test-[pid]]
file mkdir $scratch
tcltest::configure -tmpdir $scratch

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts production_trim.tcl]
set generator [file join $root scripts production_trim_table.tcl]
set cases [file join $root tests cases production_trim]

proc run_script {path args} {
    set status [catch {exec tclsh $path {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

# A part read at 27 C and 125 C, its slope given in uV/K.
proc part {table slope {v27 1.23}} {
    global script cases
    set v125 [expr {$v27 + $slope * 98e-6}]
    lassign [run_script $script --table [file join $cases $table] $v27 $v125] status output
    return [list $status [figure $output level] [figure $output trim] [figure $output tc_expected_ppm]]
}

proc bench {case {table table_round}} {
    global script cases
    run_script $script --table [file join $cases $table] --bench [file join $cases $case]
}

# KNOWN ANSWERS
# table_round: target -30 uV/K, steps 100 40 0 -20 -40 -50 -60, floor 20 ppm/C, gains 0.5 and 0.25
test centred {a part on target at the default level keeps it} -body {
    part table_round -30
} -result {0 2 000011 20.0}

test edge-low {a part that needs the most PTAT level} -body {
    part table_round -130
} -result {0 0 000000 20.0}

test edge-high {a part that needs the most CTAT level} -body {
    part table_round 30
} -result {0 6 111111 20.0}

test beyond-edge {a part beyond the last level gets it, with its expected TC} -body {
    part table_round 60
} -result {0 6 111111 35.0}

test between {a part between the edges, off target} -body {
    part table_round 2
} -result {0 4 001111 22.0}

test measured {readings of the tt corner at the default level} -body {
    global script cases
    lassign [run_script $script --table [file join $cases table_round] 1.23013 1.22494] status output
    list $status [figure $output level] [figure $output tc_expected_ppm] [figure $output slope_uv_per_k]
} -result {0 1 28.5 -52.96}

test swapped {readings given in the wrong order give the opposite slope} -body {
    global script cases
    set v125 [expr {1.23 - 30 * 98e-6}]
    lassign [run_script $script --table [file join $cases table_round] $v125 1.23] status output
    list $status [figure $output level]
} -result {0 6}

# PICK BETWEEN TWO LEVELS
# Levels 3 and 4 are equally far from the target at a slope of 0 uV/K.
test nearer-level-4 {above the midpoint} -body {
    part table_round 4
} -result {0 4 001111 21.5}

test nearer-level-3 {below the midpoint} -body {
    part table_round -4
} -result {0 3 000111 23.0}

# TIES
test tie-above-default {a tie above the default goes to the lower level} -body {
    part table_round 0
} -result {0 3 000111 25.0}

test tie-below-default {a tie below the default goes to the higher level} -body {
    part table_round -100
} -result {0 1 000001 27.5}

test tie-at-default {a tie with the default keeps the default} -body {
    part table_round -50
} -result {0 2 000011 25.0}

# BROKEN READINGS
foreach {name readings} {
    one-reading {1.23}
    three-readings {1.23 1.22 1.21}
    not-a-number {1.23 1.22x}
    nan {nan 1.22}
    negative {1.23 -1.22}
    empty {1.23 {}}
} {
    test reading-$name "a missing or garbled reading fails ($name)" -body {
        lindex [run_script $script --table [file join $cases table_round] {*}$readings] 0
    } -result 1
}

# BROKEN TABLES
foreach {table about} {
    table_gap "a level without a step"
    table_garbled "a value that is not a number"
    table_unordered "a step out of order"
    table_default "a default level outside the levels"
    table_offset "a non-zero step at the default level"
    table_twice "a key given twice"
    table_unknown "an unknown key"
    table_empty "an empty table"
    table_absent "no table at all"
} {
    test $table "a broken table fails: $about" -body {
        lindex [run_script $script --table [file join $cases $table] 1.23 1.22] 0
    } -result 1
}

# BENCH MODE
test bench-corner {the tt corner's log: level 1 picked, its own TC read} -body {
    lassign [bench bench_corner] status output
    list $status [llength [split [string trim $output] \n]] [figure $output picked_level] \
        [figure $output tc_picked_ppm] [figure $output tc_picked_pass_20] [figure $output tc_pass_15]
} -result {0 4 1 25.7104 0 0}

test bench-sample {a mismatch sample: the picked level's TC, not the best level's, each on its bar} -body {
    lassign [bench bench_sample] status output
    list $status [figure $output picked_level] [figure $output tc_picked_ppm] \
        [figure $output tc_picked_pass_20] [figure $output tc_pass_15]
} -result {0 1 20.0000 1 1}

test bench-folder-from-signoff {the run folder comes from SIGNOFF_DIR when none is given} -body {
    global script cases env
    set env(SIGNOFF_DIR) [file join $cases bench_sample]
    set result [run_script $script --table [file join $cases table_round] --bench]
    unset env(SIGNOFF_DIR)
    lassign $result status output
    list $status [figure $output picked_level]
} -result {0 1}

test bench-void {a sample out of the running state is a miss, not an error} -body {
    lassign [bench bench_void] status output
    list $status [figure $output tc_picked_pass_20] [figure $output tc_pass_15] [figure $output picked_level]
} -result {0 0 0 {}}

foreach {case about} {
    bench_garbled "a reading that is not a number"
    bench_missing "a level's TC missing"
    bench_twice "a reading given twice"
    bench_nan "a nan in a running sample"
    bench_absent "no run log"
} {
    test $case "a broken run log fails: $about" -body {
        lindex [bench $case] 0
    } -result 1
}

test bench-wrong-levels {a table with more levels than the run fails} -body {
    set table [tcltest::makeFile "default_level 2\ntarget_slope_uv_per_k -30\n[join [lmap level {0 1 2 3 4 5 6 7} {
        format "step_uv_per_k %d %d" $level [expr {(2 - $level) * 20}]}] \n]\ntc_floor_ppm 20\ntc_gain_above 0.5\ntc_gain_below 0.25\n" table_eight]
    lindex [run_script $script --table $table --bench [file join $cases bench_corner]] 0
} -result 1

# GENERATOR
# Each corner is a tent peaking at 50 C with slope a on both sides, tilted at every level. A
# tilt leaves the peak at 50 C, so the best-TC curve, its floor and both gains are exact.
set chain {27 20 5 -10 -25 -40 27 35 50 65 80 95 110 125}
set level_tilts {65 30 0 -15 -27 -35 -41}   ;# uV/K from the default level

proc tent_target {a} {
    return [expr {(-52 * $a / 98.0 - 15 * $a / 165.0) * 1e6}]
}

proc tent_v27 {a} {
    return [expr {1.25 - 23 * $a}]
}

proc make_corner {runs name a {mismatch 0} {levels 7} {running 1}} {
    global chain level_tilts
    set folder [file join $runs spec trim $name]
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle "* run at $name\n.param MC_MM_SWITCH=$mismatch\n.param vdd=3.3 lp=0 level=2 low_all=0"
    close $handle

    set best [expr {-15 * $a / 165.0}]
    set handle [open [file join $folder run.log] w]
    for {set level 0} {$level < $levels} {incr level} {
        set tilt [expr {$best + 10e-6 + [lindex $level_tilts $level] * 1e-6}]
        set values {}
        foreach temp $chain {
            lappend values [expr {1.25 - $a * abs($temp - 50) + $tilt * ($temp - 27)}]
        }
        set v27 [lindex $values 0]
        set tc [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $v27 / 165 * 1e6}]
        puts $handle "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"
        puts $handle [format "vref_cold_level%d = %.9f" $level [lindex $values 5]]
        puts $handle [format "vref_27_level%d = %.9f" $level $v27]
        puts $handle [format "vref_hot_level%d = %.9f" $level [lindex $values 13]]
        puts $handle [format "tc_full_level%d = %.9f" $level $tc]
    }
    if {!$running} { puts $handle "trim: a point of a sweep is not the running state" }
    close $handle
}

proc make_runs {name args} {
    set runs [file join [tcltest::makeDirectory $name] runs]
    foreach {corner a} {tt 200e-6 ss_cold 180e-6 ff_hot 220e-6} {
        set change {}
        if {[dict exists $args $corner]} { set change [dict get $args $corner] }
        make_corner $runs $corner $a {*}$change
    }
    return $runs
}

proc table_value {path key} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$key (\\S+)\$" $text -> value]} { return "" }
    return $value
}

proc mean_of {script} {
    set sum 0.0
    foreach a {200e-6 180e-6 220e-6} { set sum [expr {$sum + [apply [list a $script] $a]}] }
    return [expr {$sum / 3}]
}

test generator-known {target, steps, floor and gains of three tent corners} -body {
    global generator level_tilts
    set runs [make_runs tents]
    set table [file join [tcltest::temporaryDirectory] tents table]
    lassign [run_script $generator $table $runs] status output
    set target [mean_of {tent_target $a}]
    set floor [mean_of {expr {90 * ($a - 15 * $a / 165.0) * 1e6 / ([tent_v27 $a] * 165)}}]
    set above [mean_of {expr {90 / ([tent_v27 $a] * 165)}}]
    set below [mean_of {expr {75 / ([tent_v27 $a] * 165)}}]
    set steps {}
    foreach level {0 1 2 3 4 5 6} {
        lappend steps [expr {abs([table_value $table "step_uv_per_k $level"] - [lindex $level_tilts $level]) < 2e-3}]
    }
    list $status [table_value $table default_level] \
        [expr {abs([table_value $table target_slope_uv_per_k] - $target) < 2e-3}] $steps \
        [expr {abs([table_value $table tc_floor_ppm] - $floor) < 2e-3}] \
        [expr {abs([table_value $table tc_gain_above] - $above) < 1e-4}] \
        [expr {abs([table_value $table tc_gain_below] - $below) < 1e-4}]
} -result {0 2 1 {1 1 1 1 1 1 1} 1 1 1}

test generator-header {the table's first line names the generator and the runs, then each corner's fit} -body {
    global generator
    set runs [make_runs header]
    set table [file join [tcltest::temporaryDirectory] header table]
    run_script $generator $table $runs
    set handle [open $table]
    set lines [split [read $handle] \n]
    close $handle
    list [string match "# generated by tclsh scripts/production_trim_table.tcl from *$runs*" [lindex $lines 0]] \
        [string match "*ff_hot, ss_cold, tt*" [lindex $lines 0]] \
        [llength [lsearch -all -glob $lines "# *: target * between levels 2 and 3, bow peak at 50 C, *"]]
} -result {1 1 3}

test generator-round-trip {the product script reads the generated table and keeps a centred part} -body {
    global generator script
    set runs [make_runs round]
    set table [file join [tcltest::temporaryDirectory] round table]
    run_script $generator $table $runs
    set slope [expr {[table_value $table target_slope_uv_per_k] - [table_value $table "step_uv_per_k 3"]}]
    lassign [run_script $script --table $table 1.2 [expr {1.2 + $slope * 98e-6}]] status output
    list $status [figure $output level]
} -result {0 3}

test generator-default-option {a default level from the command line sets the zero step} -body {
    global generator
    set runs [make_runs option]
    set table [file join [tcltest::temporaryDirectory] option table]
    lassign [run_script $generator --default-level 4 $table $runs] status output
    list $status [table_value $table default_level] [expr {abs([table_value $table "step_uv_per_k 0"] - 92) < 2e-3}]
} -result {0 4 1}

foreach {name change about} {
    sample {ss_cold {1}} "a mismatch sample in place of a corner"
    void {ff_hot {0 7 0}} "a corner out of the running state"
    short {tt {0 6}} "a corner with fewer levels"
} {
    test generator-$name "the generator refuses $about" -body {
        global generator
        set runs [make_runs $name {*}$change]
        set table [file join [tcltest::temporaryDirectory] $name table]
        list [lindex [run_script $generator $table $runs] 0] [file exists $table]
    } -result {1 0}
}

test generator-two-corners {two corners are not enough} -body {
    global generator
    set runs [make_runs two]
    file delete -force [file join $runs spec trim ff_hot]
    lindex [run_script $generator [file join [tcltest::temporaryDirectory] two table] $runs] 0
} -result 1

test generator-no-runs {a folder without trim runs fails} -body {
    global generator
    set empty [tcltest::makeDirectory empty_runs]
    lindex [run_script $generator [file join $empty table] $empty] 0
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]

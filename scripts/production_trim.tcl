#!/usr/bin/env tclsh

set span_k 98.0                        ;# 27 to 125 C
set tie_uv_per_k 1e-6                  ;# residual slopes this close count as equal

proc fail {message} {
    puts stderr "production_trim: $message"
    exit 1
}

proc is_number {value} {
    if {![string is double -strict $value]} { return 0 }
    return [expr {$value == $value && abs($value) < 1e30}]
}

# TABLE
proc read_table {path} {
    if {![file readable $path]} { fail "no table $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set table [dict create]
    set steps [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $key {
            default_level - target_slope_uv_per_k - tc_floor_ppm - tc_gain_above - tc_gain_below {
                if {[llength $words] != 2 || ![is_number [lindex $words 1]]} {
                    fail "$path line $number: expected '$key NUMBER'"
                }
                if {[dict exists $table $key]} { fail "$path line $number: $key given twice" }
                dict set table $key [lindex $words 1]
            }
            step_uv_per_k {
                lassign $words - level step
                if {[llength $words] != 3 || ![string is digit -strict $level] || ![is_number $step]} {
                    fail "$path line $number: expected 'step_uv_per_k LEVEL NUMBER'"
                }
                set level [scan $level %d]
                if {[dict exists $steps $level]} { fail "$path line $number: level $level given twice" }
                dict set steps $level $step
            }
            default {
                fail "$path line $number: unknown key '$key'"
            }
        }
    }

    foreach key {default_level target_slope_uv_per_k tc_floor_ppm tc_gain_above tc_gain_below} {
        if {![dict exists $table $key]} { fail "$path: no $key" }
    }
    set count [dict size $steps]
    if {$count < 2} { fail "$path: fewer than two levels" }
    for {set level 0} {$level < $count} {incr level} {
        if {![dict exists $steps $level]} { fail "$path: no step for level $level" }
        if {$level > 0 && [dict get $steps $level] >= [dict get $steps [expr {$level - 1}]]} {
            fail "$path: the step of level $level is not below that of level [expr {$level - 1}]"
        }
    }
    set default [dict get $table default_level]
    if {![string is digit -strict $default] || $default >= $count} {
        fail "$path: default level $default is not one of the levels 0 to [expr {$count - 1}]"
    }
    if {abs([dict get $steps $default]) > 1e-9} { fail "$path: the default level's step is not zero" }
    foreach key {tc_floor_ppm tc_gain_above tc_gain_below} {
        if {[dict get $table $key] < 0} { fail "$path: $key is negative" }
    }
    dict set table steps $steps
    dict set table levels $count
    return $table
}

# PICK
# The expected TC is the floor plus a gain times the distance of the predicted slope from the
# target. The gain is larger on the PTAT side, because the bow peaks above the middle of the
# range and a PTAT tilt moves the cold end further from the peak than a CTAT tilt moves the hot end.
proc expected_tc {table residual} {
    set gain [dict get $table [expr {$residual >= 0 ? "tc_gain_above" : "tc_gain_below"}]]
    return [expr {[dict get $table tc_floor_ppm] + $gain * abs($residual)}]
}

# Equal distances go to the level nearer the default, whose step is the best known.
proc pick {table v27 v125} {
    global span_k tie_uv_per_k
    set slope [expr {($v125 - $v27) / $span_k * 1e6}]
    set default [dict get $table default_level]
    set best ""
    for {set level 0} {$level < [dict get $table levels]} {incr level} {
        set residual [expr {$slope + [dict get $table steps $level] - [dict get $table target_slope_uv_per_k]}]
        if {$best ne ""} {
            lassign $best best_level best_residual
            set distance [expr {abs($residual) - abs($best_residual)}]
            set nearer [expr {abs($level - $default) < abs($best_level - $default)}]
            if {$distance > $tie_uv_per_k || ($distance >= -$tie_uv_per_k && !$nearer)} { continue }
        }
        set best [list $level $residual]
    }
    lassign $best level residual
    return [list $level [expected_tc $table $residual] $residual $slope]
}

proc trim_code {level levels} {
    set width [expr {$levels - 1}]
    return [string repeat 0 [expr {$width - $level}]][string repeat 1 $level]
}

# RUN LOG OF THE TRIM BENCH
proc read_log {path levels} {
    if {![file readable $path]} { fail "no run log $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # A void sample may print nan or inf at its failed points, so the running state is read first.
    if {[regexp -line {^trim: a point of a sweep is not the running state} $text]} { return "" }

    set readings [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(vref_(?:cold|27|hot)_level\d+|tc_full_level\d+|tc_full_ppm)\M(.*)$} $line -> name rest]} {
            continue
        }
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest -> value] || ![is_number $value]} {
            fail "$path line $number: garbled reading '[string trim $line]'"
        }
        if {[dict exists $readings $name]} { fail "$path line $number: $name read twice" }
        dict set readings $name $value
    }

    set needed {tc_full_ppm}
    for {set level 0} {$level < $levels} {incr level} {
        lappend needed vref_27_level$level vref_hot_level$level tc_full_level$level
    }
    foreach name $needed {
        if {![dict exists $readings $name]} { fail "$path: no $name" }
    }
    return $readings
}

proc bench {table folder} {
    set readings [read_log [file join $folder run.log] [dict get $table levels]]
    if {$readings eq ""} {
        puts "tc_picked_pass_20 = 0"
        puts "tc_pass_15 = 0"
        return
    }
    set default [dict get $table default_level]
    lassign [pick $table [dict get $readings vref_27_level$default] [dict get $readings vref_hot_level$default]] level
    set tc [dict get $readings tc_full_level$level]
    puts "picked_level = $level"
    puts [format "tc_picked_ppm = %.4f" $tc]
    puts "tc_picked_pass_20 = [expr {$tc <= 20}]"
    puts "tc_pass_15 = [expr {[dict get $readings tc_full_ppm] <= 15}]"
}

proc part {table v27 v125} {
    foreach value [list $v27 $v125] {
        if {![is_number $value] || $value <= 0} { fail "'$value' is not a VREF reading in volts" }
    }
    lassign [pick $table $v27 $v125] level tc residual slope
    puts "trim = [trim_code $level [dict get $table levels]]"
    puts "level = $level"
    puts [format "tc_expected_ppm = %.1f" $tc]
    puts [format "slope_uv_per_k = %.2f" $slope]
}

# COMMAND LINE
if {[info exists argv0] && [file tail $argv0] eq "production_trim.tcl"} {
    set usage "usage: production_trim.tcl ?--table FILE? V27 V125 | ?--table FILE? --bench ?FOLDER?"
    set table_path [file join [file dirname [info script]] production_trim.table]
    if {[lindex $argv 0] eq "--table"} {
        if {[llength $argv] < 2} { fail $usage }
        set table_path [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    set table [read_table $table_path]
    if {[lindex $argv 0] eq "--bench"} {
        if {[llength $argv] > 2} { fail $usage }
        if {[llength $argv] == 2} {
            set folder [lindex $argv 1]
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            set folder $env(SIGNOFF_DIR)
        } else {
            fail "no folder given and SIGNOFF_DIR unset"
        }
        bench $table $folder
    } elseif {[llength $argv] == 2} {
        part $table {*}$argv
    } else {
        fail $usage
    }
    exit 0
}

#!/usr/bin/env tclsh
# usage: tclsh scripts/model_table.tcl RUN_FOLDER GRID_FILE

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]
lassign $argv run grid_file
if {$run eq "" || $grid_file eq ""} {
    puts stderr "usage: tclsh scripts/model_table.tcl RUN_FOLDER GRID_FILE"
    exit 2
}

if {[catch {
    set log [file join $run command.log]
    set table [fit::log_rows $log table 5]
    set grid [fit::log_rows [file join $run model.log] grid 5]
} message]} {
    puts stderr "model table: $message"
    exit 1
}

# MODEL AGAINST TRANSISTORS
set text [fit::read_text $log]
foreach name {chosen_level err_full_mv err_low_mv} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        puts stderr "model table: no $name in $log"
        exit 1
    }
    set figure($name) $value
}
puts "VREF at level $figure(chosen_level), model and transistors"
puts [format "%-6s %8s %12s %12s %10s" mode temp model transistors error]
foreach row $table {
    lassign $row mode temp model transistors error
    if {$temp in {-40.0 27.0 125.0}} {
        puts [format "%-6s %6.0f C %10.5f V %10.5f V %+7.3f mV" [expr {$mode ? "low" : "full"}] $temp $model $transistors $error]
    }
}
puts [format "largest error over -40 to 125 C: %.3f mV full rate, %.3f mV low power (limit 1.5)" \
    $figure(err_full_mv) $figure(err_low_mv)]

# GRID
# VREF at every point, then the box TC of each supply, mode and level against the TC limits
set handle [open $grid_file w]
puts $handle "# VREF of the BLORA model over temperature, supply, level and mode"
puts $handle "# written by scripts/model_table.tcl from the model bench run in $run"
puts $handle "# mode (0 full rate, 1 low power), level, VDD (V), temperature (C), VREF (V)"
foreach row $grid {
    lassign $row mode level vdd temp vref
    puts $handle [format "%d %d %.2f %.1f %.6f" $mode $level $vdd $temp $vref]
    dict lappend curves [list $vdd $mode $level] [list $temp $vref]
}
puts $handle "# box TC (ppm/C) over -40 to 125 C of each supply, mode and level; limits 80 full rate, 120 low power"
puts $handle "# vdd mode level tc verdict"
set over 0
dict for {key points} $curves {
    lassign $key vdd mode level
    set tc [fit::box_tc $points]
    set limit [expr {$mode ? 120 : 80}]
    set verdict [expr {$tc <= $limit ? "within" : "over"}]
    if {$verdict eq "over"} { incr over }
    puts $handle [format "# %.2f %d %d %.1f %s" $vdd $mode $level $tc $verdict]
}
close $handle
puts "grid of [llength $grid] points in $grid_file, [dict size $curves] curves, $over over their TC limit"

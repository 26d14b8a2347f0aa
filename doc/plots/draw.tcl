#!/usr/bin/env tclsh

source [file join [file dirname [info script]] runs.tcl]

if {$argc != 2} { fail "usage: tclsh doc/plots/draw.tcl RUN_FOLDER OUTPUT_FOLDER" }
lassign $argv base output
if {![file isdirectory $base]} { fail "no run folder $base" }
if {![file isdirectory $output]} { fail "no output folder $output" }
set here [file dirname [info script]]
set record [run_record $base]

# PLOTS
# A script NAME.gp writes OUTPUT/plot_NAME*.png, so stale files of that name go first.
set drawn {}
foreach script [lsort [glob -directory $here *.gp]] {
    set name [file rootname [file tail $script]]
    set lines [run_lines [file rootname $script].run]
    if {[llength $lines] != 1} { fail "$name.run names [llength $lines] runs, expected one" }
    set line [lindex $lines 0]
    set point [run_point $base $line]
    file delete {*}[glob -nocomplain -directory $output plot_$name*.png]
    # gnuplot only warns about a missing data file, so any message it prints fails the plot
    if {[catch {exec gnuplot -e "run='$point'; doc='$output'" $script 2>@1} message] || $message ne ""} {
        file delete {*}[glob -nocomplain -directory $output plot_$name*.png]
        fail "$script: $message"
    }
    set files [lsort [glob -nocomplain -directory $output plot_$name*.png]]
    if {[llength $files] == 0} { fail "$script drew nothing" }
    foreach file $files {
        if {[file size $file] == 0} { fail "$file is empty" }
        lappend drawn [list $file $script $line]
    }
}

# RECORD
set handle [open $here/RUN.md w]
puts $handle "# Runs behind the plots"
puts $handle ""
puts $handle "The plots of the datasheet were drawn from these runs."
puts $handle ""
foreach text $record { puts $handle "- $text" }
puts $handle "- plots: `tclsh doc/plots/draw.tcl $base $output`"
puts $handle ""
puts $handle "| plot | script | bench and corner |"
puts $handle "|---|---|---|"
foreach entry $drawn {
    lassign $entry file script line
    puts $handle "| $file | $script | $line |"
}
close $handle
foreach entry $drawn { puts "drew [lindex $entry 0]" }

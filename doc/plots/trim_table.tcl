#!/usr/bin/env tclsh

source [file join [file dirname [info script]] runs.tcl]

set corners {tt ss_cold ff_hot}

# The two benches must give the same full-rate VREF at -40 and 125 C, where both sweeps
# have a point, before the low-power ends of vref_temp stand beside the trim figures.
set agreement 0.1e-3

if {$argc != 1} { fail "usage: tclsh doc/plots/trim_table.tcl RUN_FOLDER" }
set base [lindex $argv 0]
if {![file isdirectory $base]} { fail "no run folder $base" }
set here [file dirname [info script]]
set record [run_record $base]

proc figure {figures bench corner name} {
    if {![dict exists $figures $name]} { fail "$bench at $corner printed no $name" }
    return [dict get $figures $name]
}

# RUNS
set runs [dict create]
foreach line [run_lines $here/trim_table.run] {
    lassign $line bench corner
    dict set runs $bench $corner [run_figures [run_point $base $line]]
}
foreach corner $corners {
    foreach bench {trim vref_temp} {
        if {![dict exists $runs $bench $corner]} { fail "trim_table.run names no $bench run at $corner" }
    }
}

# HEADER
lassign $record commit run
puts "<!-- $commit, $run, made by tclsh doc/plots/trim_table.tcl $base -->"
foreach text [lrange $record 2 end] { puts "<!-- $text -->" }
puts "# Trim levels"
puts ""
puts "VREF at -40, 27 and 125 C and the box TC from -40 to 125 C at each of the seven trim levels, for both modes at each corner of the specification. Every block is simulated from its extraction. Level 3 is the default code. Full-rate figures and the low-power VREF at 27 C and TC come from the trim bench, which solves an operating point every 15 C. The low-power VREF at -40 and 125 C comes from the vref_temp plot bench, which solves an operating point every 5 C."

# TABLES
foreach corner $corners {
    set trim [dict get $runs trim $corner]
    set sweep [dict get $runs vref_temp $corner]
    puts ""
    puts "## $corner"
    puts ""
    puts "| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    for {set level 0} {$level < 7} {incr level} {
        set cold [figure $trim trim $corner vref_cold_level$level]
        set hot [figure $trim trim $corner vref_hot_level$level]
        foreach {name value} [list vref_cold_level$level $cold vref_hot_level$level $hot] {
            set other [figure $sweep vref_temp $corner $name]
            if {abs($other - $value) > $agreement} {
                fail "$name at $corner: trim gives $value V, vref_temp $other V"
            }
        }
        set cells [list $level]
        lappend cells [format %.4f $cold]
        lappend cells [format %.4f [figure $trim trim $corner vref_27_level$level]]
        lappend cells [format %.4f $hot]
        lappend cells [format %.1f [figure $trim trim $corner tc_full_level$level]]
        lappend cells [format %.4f [figure $sweep vref_temp $corner vref_cold_low_level$level]]
        lappend cells [format %.4f [figure $trim trim $corner vref_27_low_level$level]]
        lappend cells [format %.4f [figure $sweep vref_temp $corner vref_hot_low_level$level]]
        lappend cells [format %.1f [figure $trim trim $corner tc_low_level$level]]
        puts "| [join $cells { | }] |"
    }
    set best [format %.0f [figure $trim trim $corner best_level]]
    puts ""
    puts "The best full-rate level at $corner is level $best."
}

#!/usr/bin/env tclsh
# usage: tclsh scripts/open_top.tcl OUTPUT
# Writes the loop benches' open copy of the top level from the top level with its route loads.

proc read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    # join continuation lines
    return [split [regsub -all {\n\+} $text " "] "\n"]
}

proc port_index {cell port} {
    foreach line [read_lines cells/$cell.spice] {
        if {[string match -nocase ".subckt $cell *" $line]} {
            set index [lsearch -exact [lrange $line 2 end] $port]
            if {$index < 0} { error "$cell has no port $port" }
            return $index
        }
    }
    error "cells/$cell.spice has no .subckt $cell"
}

proc bench_net {net} {
    set net [string tolower $net]
    return [expr {$net eq "vss" ? "0" : $net}]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/open_top.tcl OUTPUT"
    exit 2
}
cd [file join [file dirname [info script]] ..]

# BREAK POINTS
# The OTA output is cut from PB, and the buffer's inverting input from VREF.
set breaks [dict create \
    blora_ota [list [port_index blora_ota OUT] _ota] \
    blora_buffer [list [port_index blora_buffer INN] _fb]]

# TOP-LEVEL BODY
set body {}
set inside 0
set cut {}
foreach line [read_lines benches/include/blora_wired.inc] {
    set line [string trim $line]
    if {[string match -nocase ".subckt blora *" $line]} { set inside 1; continue }
    if {!$inside} continue
    if {[string match -nocase ".ends*" $line]} { set inside 0; break }
    if {$line eq "" || [string index $line 0] eq "*"} continue
    set words [split [regsub -all {\s+} $line " "] " "]
    set first [string toupper [string index [lindex $words 0] 0]]
    if {$first eq "X"} {
        set cell [lindex $words end]
        set nets [lmap net [lrange $words 1 end-1] {bench_net $net}]
        if {[dict exists $breaks $cell]} {
            lassign [dict get $breaks $cell] index suffix
            set net [lindex $nets $index]
            lset nets $index $net$suffix
            lappend cut $net $net$suffix
            dict unset breaks $cell
        }
        lappend body "[lindex $words 0] [join $nets] $cell"
    } elseif {$first eq "C"} {
        lappend body "[lindex $words 0] [bench_net [lindex $words 1]] [bench_net [lindex $words 2]] [lindex $words 3]"
    } else {
        error "benches/include/blora_wired.inc: no rule for the line '$line'"
    }
}
if {[dict size $breaks] > 0} {
    error "benches/include/blora_wired.inc has no instance of [dict keys $breaks]"
}
lassign $cut bias_net bias_cut buffer_net buffer_cut

# OUTPUT
set handle [open [lindex $argv 0] w]
puts $handle "* OPEN REFERENCE"
puts $handle "* Written by scripts/open_top.tcl from benches/include/blora_wired.inc, with a probe pair in each"
puts $handle "* feedback loop: between the OTA output and $bias_net, and between $buffer_net and the"
puts $handle "* buffer's inverting input. Remake it with that script after any change to the top level."
foreach line $body { puts $handle $line }
puts $handle ""
puts $handle "* LOOP PROBES"
puts $handle "VBIASPROBE $bias_net $bias_cut DC 0 AC 0"
puts $handle "IBIASPROBE 0 $bias_cut DC 0 AC 0"
puts $handle "VBUFPROBE $buffer_cut $buffer_net DC 0 AC 0"
puts $handle "IBUFPROBE 0 $buffer_net DC 0 AC 0"
close $handle

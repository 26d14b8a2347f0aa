#!/usr/bin/env tclsh
# usage: tclsh scripts/area_estimate.tcl CORE_AREA_UM2
#
# Estimates the area of each block from its schematic. Each MOS counts its gate plus one
# contacted strip of 0.5 um on each side (W x (L + 1)); the drawn core's ratio of area to that
# sum is applied to the other blocks. MIM capacitors lie over the devices where they fit, so a
# block takes the larger of its device estimate and its MIM area.

set root [file normalize [file join [file dirname [info script]] ..]]
set core_area [lindex $argv 0]
if {![string is double -strict $core_area]} {
    puts stderr "usage: tclsh scripts/area_estimate.tcl CORE_AREA_UM2"
    exit 2
}

proc block_sums {cell} {
    global root
    set handle [open [file join $root cells $cell.spice]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices 0.0
    set mim 0.0
    foreach line [split $text \n] {
        if {![regexp {^X} $line]} { continue }
        if {![regexp {\mw=([0-9.]+)} $line -> w] || ![regexp {\ml=([0-9.]+)} $line -> l]} { continue }
        if {[string match *cap_mim* $line]} {
            set mim [expr {$mim + $w * $l}]
        } elseif {[string match *fet* $line]} {
            set devices [expr {$devices + $w * ($l + 1.0)}]
        } elseif {[string match *pnp_05v5* $line]} {
            set devices [expr {$devices + 3.4 * 3.4}]
        }
    }
    return [list $devices $mim]
}

lassign [block_sums blora_core] core_devices core_mim
set factor [expr {$core_area / $core_devices}]
puts [format "core: %.0f um2 drawn over %.0f um2 of devices, factor %.2f" $core_area $core_devices $factor]
puts "| block | devices (um2) | MIM (um2) | area (um2) | basis |"
puts "|---|---|---|---|---|"
set total $core_area
puts [format "| blora_core | %.0f | %.0f | %.0f | drawn |" $core_devices $core_mim $core_area]
foreach cell {blora_bias blora_ota blora_startup blora_buffer blora_ctrl} {
    lassign [block_sums $cell] devices mim
    set estimate [expr {max($factor * $devices, $mim)}]
    set basis [expr {$mim > $factor * $devices ? "MIM area" : [format "devices x %.2f" $factor]}]
    puts [format "| %s | %.0f | %.0f | %.0f | %s |" $cell $devices $mim $estimate $basis]
    set total [expr {$total + $estimate}]
}
puts [format "| whole IP | | | %.0f | sum of the blocks, routing between them not included |" $total]

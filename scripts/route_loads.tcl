# ROUTES ALONE
# The macro without its blocks holds only the straps, tracks and ring, so its extraction is
# the load of the routes between the blocks.
set out [lindex $argv end]
gds read build/gds/blora.gds
load blora
foreach cell {blora_core blora_bias blora_buffer blora_startup blora_ota blora_ctrl} {
    select cell ${cell}_0
    delete
}
if {[llength [cellname list children blora]] > 0} {
    error "blocks left in the macro: [cellname list children blora]"
}
select top cell
expand
file mkdir build/views/routes
cd build/views/routes
extract do local
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o routes.spice
cd ../../..

# TOP LEVEL WITH ROUTE LOADS
# Ground and substrate terms go to VSS. Loads under 0.1 fF are left out.
proc lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [regsub -all {\n\+} $text " "] "\n"]
}
set loads {}
foreach line [lines build/views/routes/routes.spice] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+?)([fp]?)$} $line -> a b value unit]} continue
    set farads [expr {$value * ($unit eq "p" ? 1e3 : $unit eq "f" ? 1.0 : 1e15)}]
    if {$farads < 0.1} continue
    set pair [lsort [lmap net [list $a $b] {expr {[regexp {^(VSUBS|0|GND|VSS)$} $net] ? "VSS" : $net}}]]
    if {[lindex $pair 0] eq [lindex $pair 1]} continue
    dict set loads $pair [expr {[dict exists $loads $pair] ? [dict get $loads $pair] + $farads : $farads}]
}
if {[dict size $loads] == 0} { error "no route loads in build/views/routes/routes.spice" }
set handle [open $out w]
puts $handle "* TOP LEVEL WITH ROUTE LOADS"
puts $handle "* Written by scripts/route_loads.tcl from cells/blora.spice and the extraction of the"
puts $handle "* macro's routes alone (build/gds/blora.gds without its blocks); make views remakes it."
foreach line [lines cells/blora.spice] {
    if {[string match -nocase .ends* $line]} break
    puts $handle $line
}
puts $handle "\n* ROUTES"
set index 0
foreach pair [lsort [dict keys $loads]] {
    lassign $pair a b
    puts $handle [format "CR%d %s %s %.2ff" [incr index] $a $b [dict get $loads $pair]]
}
puts $handle ".ends"
close $handle
quit -noprompt

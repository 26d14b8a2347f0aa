# BLOCK PORTS
# port of each block and its net at the top level, as in cells/blora.spice
set ports {
    blora_core {VDD VDD VSS VSS PB PB ENA_B ENA_B LP LP LP_B LP_B VCORE VCORE}
    blora_bias {VDD VDD VSS VSS ENA ENA ENA_B ENA_B LP LP LP_B LP_B PB PB NG NG DA DA DB DB}
    blora_ota {VDD VDD VSS VSS INP DB INN DA OUT PB NG NG}
    blora_startup {VDD VDD VSS VSS ENA_B ENA_B PB PB NG NG RUN RUN}
    blora_buffer {VDD VDD VSS VSS PB PB ENA BENA ENA_B BENA_B INP VCORE INN VREF OUT VREF}
    blora_ctrl {VDD VDD VSS VSS EN EN MODE MODE RUN RUN ENA ENA ENA_B ENA_B LP LP LP_B LP_B
        BENA BENA BENA_B BENA_B}
}
foreach i {0 1 2 3 4 5} {
    dict lappend ports blora_core TB$i TB$i TBB$i TBB$i
    dict lappend ports blora_ctrl TRIM$i TRIM$i TB$i TB$i TBB$i TBB$i
}
set pins {EN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5}

# TRACKS
# Channel tracks 1 um apart, counted from the core's lowest pad. The core's own nets keep the
# heights of its pads. A net placed on a core net's height must lie clear of it along x.
set track {VREF 17 DA 18 DB 19 NG 20 RUN 21 ENA 22 BENA 23 BENA_B 24}

# RING
# VDD outside, VSS inside, both on metal 4
set ringwidth 2.0
set ringgap 0.8
set margin [expr {2 * $ringwidth + $ringgap + 1.5}]
set gap 2.0

source [file join [file dirname [info script]] draw.tcl]

snap internal
foreach cell [dict keys $ports] {
    gds read build/gds/$cell.gds
}

# PADS
# from each block's labels; the edge is the side of the bounding box that the label sits on
proc um {value} { return [expr {$value / 200.0}] }
foreach cell [dict keys $ports] {
    load $cell
    select top cell
    set size($cell) [lmap value [box values] {um $value}]
    lassign $size($cell) x0 y0 x1 y1
    foreach {port net} [dict get $ports $cell] {
        if {[catch {findlabel $port}]} { error "$cell has no label $port" }
        lassign [lmap value [box values] {um $value}] x y
        set edge [expr {$y - $y0 < 1.0 ? "bottom" : $y1 - $y < 1.0 ? "top" : $x1 - $x < 1.0 ? "right" : "inside"}]
        if {$edge eq "inside"} { error "$cell: $port at $x $y is not on an edge" }
        lappend pads($cell) $port $net $edge [expr {$x - $x0}] [expr {$y - $y0}]
    }
}

# FLOORPLAN
# The core sits on the left. The control block, the start-up and the OTA sit in a row at the
# bottom, the generator and the buffer above them, and the channel runs between the rows
# at the height of the core's pads.
proc width {cell} { global size; lassign $size($cell) x0 y0 x1 y1; return [expr {$x1 - $x0}] }
proc height {cell} { global size; lassign $size($cell) x0 y0 x1 y1; return [expr {$y1 - $y0}] }
set corepad [tcl::mathfunc::min {*}[lmap {port net edge x y} $pads(blora_core) {
    expr {$edge eq "right" ? $y : [continue]}}]]
set corepadtop [tcl::mathfunc::max {*}[lmap {port net edge x y} $pads(blora_core) {
    expr {$edge eq "right" ? $y : [continue]}}]]
set lowtop [expr {$margin + [tcl::mathfunc::max {*}[lmap cell {blora_ctrl blora_startup blora_ota} {height $cell}]]}]
set place(blora_core) [list $margin [expr {max($margin, $lowtop + 1.5 - $corepad)}]]
set base [expr {[lindex $place(blora_core) 1] + $corepad}]
set right [expr {$margin + [width blora_core] + $gap}]
set x $right
foreach cell {blora_ctrl blora_startup blora_ota} {
    set place($cell) [list $x $margin]
    set x [expr {$x + [width $cell] + $gap}]
}
set lowright $x
set channeltop [expr {$base + [tcl::mathfunc::max {*}[dict values $track]] + 1.5}]
set x $right
foreach cell {blora_bias blora_buffer} {
    set place($cell) [list $x $channeltop]
    set x [expr {$x + [width $cell] + $gap}]
}
set macrowidth [expr {max($x, $lowright) - $gap + $margin}]
set macroheight [expr {max([lindex $place(blora_core) 1] + [height blora_core],
    $channeltop + max([height blora_bias], [height blora_buffer])) + $margin}]

load blora
foreach cell [dict keys $ports] {
    lassign $size($cell) x0 y0
    lassign $place($cell) x y
    box 0 0 0 0
    getcell $cell child [microns $x0] [microns $y0] parent [microns $x] [microns $y]
}

# RING
set inner [expr {$ringwidth + $ringgap}]
ring metal4 0 0 $macrowidth $macroheight $ringwidth
ring metal4 $inner $inner [expr {$macrowidth - $inner}] [expr {$macroheight - $inner}] $ringwidth
set ringy(VDD,bottom) [expr {$ringwidth / 2.0}]
set ringy(VDD,top) [expr {$macroheight - $ringwidth / 2.0}]
set ringy(VSS,bottom) [expr {$inner + $ringwidth / 2.0}]
set ringy(VSS,top) [expr {$macroheight - $inner - $ringwidth / 2.0}]

# STRAPS
# Each pad's stub runs on metal 2 straight across its edge to its track or to the ring.
# Tracks run on metal 3, so stubs cross them freely.
foreach cell [dict keys $ports] {
    lassign $place($cell) left bottom
    foreach {port net edge x y} $pads($cell) {
        set x [expr {$left + $x}]
        set y [expr {$bottom + $y}]
        if {$net in {VDD VSS}} {
            set to $ringy($net,$edge)
            rect metal2 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $to
            via2 $x $to
            via3 $x $to
        } elseif {$net in $pins} {
            vline metal2 $x $y 0
            pin metal2 $x 0.3 $net
            port make
        } elseif {$edge eq "right" && $cell eq "blora_core"} {
            lappend reach($net) $x
            set level($net) $y
        } elseif {$edge eq ($cell in {blora_bias blora_buffer} ? "bottom" : "top")} {
            lappend stubs($net) $x $y
        } else {
            error "$cell: $port faces away from the channel"
        }
    }
}
set level(VREF) [expr {$base + [dict get $track VREF]}]
foreach {net slot} $track {
    if {![info exists level($net)]} { set level($net) [expr {$base + $slot}] }
}
foreach net [array names stubs] {
    foreach {x y} $stubs($net) {
        vline metal2 $x $y $level($net)
        via2 $x $level($net)
        lappend reach($net) $x
    }
}
lappend reach(VREF) $macrowidth

# tracks that share a height must lie clear of each other
foreach net [array names reach] {
    set span($net) [list [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]]
    lassign $span($net) x0 x1
    foreach other [array names span] {
        if {$other eq $net || abs($level($other) - $level($net)) > 0.9} continue
        lassign $span($other) u0 u1
        if {$x0 < $u1 + 1.0 && $u0 < $x1 + 1.0} { error "tracks of $net and $other overlap" }
    }
    hline metal3 $x0 $x1 $level($net)
    if {$net ne "VREF"} { pin metal3 [expr {($x0 + $x1) / 2.0}] $level($net) $net }
}

# PINS
pin metal3 [expr {$macrowidth - 0.3}] $level(VREF) VREF
port make
pin metal4 [expr {$macrowidth / 2.0}] $ringy(VDD,top) VDD
port make
pin metal4 [expr {$macrowidth / 2.0}] $ringy(VSS,bottom) VSS
port make

gds write build/gds/blora.gds
lef write build/gds/blora.lef -hide
quit -noprompt

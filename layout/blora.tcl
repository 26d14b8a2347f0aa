# BLOCK PORTS
# Port of each block and its net at the top level, as in cells/blora.spice. The generator's LP
# port reaches no device inside it, so its pad is left unstrapped.
set ports {
    blora_core {VDD VDD VSS VSS PB PB ENA_B ENA_B LP LP LP_B LP_B VCORE VCORE}
    blora_bias {VDD VDD VSS VSS ENA ENA ENA_B ENA_B LP_B LP_B PB PB NG NG DA DA DB DB}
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

# TRACKS
# channel tracks on metal 3, 0.8 um apart
set pitch 0.8

# RING
# VDD outside, VSS inside, both on metal 4
set ringwidth 1.2
set ringgap 0.6
set margin [expr {2 * $ringwidth + $ringgap + 0.6}]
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
set lower {blora_ctrl blora_startup blora_ota}
set upper {blora_bias blora_buffer}
set corepads [lmap {port net edge x y} $pads(blora_core) {expr {$edge eq "right" ? $y : [continue]}}]
set corepad [tcl::mathfunc::min {*}$corepads]
set lowtop [expr {$margin + [tcl::mathfunc::max {*}[lmap cell $lower {height $cell}]]}]
set place(blora_core) [list $margin [expr {max($margin, $lowtop + 1.0 - $corepad)}]]
set base [expr {[lindex $place(blora_core) 1] + $corepad}]
set right [expr {$margin + [width blora_core] + $gap}]
set pins {EN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5}

# TRACK HEIGHTS
# A pad's stub crosses its block's edge on metal 2 and meets its track on metal 3. A net takes
# the lowest height where its track lies 1 um clear of the tracks beside it along x and where
# its stubs cross no stub of another net. Stubs closer than 0.9 um along x need two pitches
# between their ends, because their via pads are 0.6 um wide. Blocks move right in steps of
# 0.1 um until every net has such a height.
proc clear {net height} {
    global level span pitch stubs
    lassign $span($net) x0 x1
    foreach other [array names level] {
        if {$other eq $net} continue
        if {abs($level($other) - $height) < $pitch - 0.01} {
            lassign $span($other) u0 u1
            if {$x0 < $u1 + 1.0 && $u0 < $x1 + 1.0} { return 0 }
        }
        foreach {x row} [dict get $stubs $net] {
            foreach {u other_row} [dict get $stubs $other] {
                if {abs($x - $u) >= 0.9} continue
                if {$row eq $other_row} { return 0 }
                set below [expr {$row eq "upper" ? $level($other) : $height}]
                set above [expr {$row eq "upper" ? $height : $level($other)}]
                if {$above - $below < 2 * $pitch - 0.01} { return 0 }
            }
        }
    }
    return 1
}
proc longer {a b} {
    global span
    expr {[lindex $span($b) 1] - [lindex $span($b) 0] > [lindex $span($a) 1] - [lindex $span($a) 0] ? 1 : -1}
}
proc plan {lowshift shifts} {
    global lower upper pads place left level span pins margin gap right base pitch
    global macrowidth stubs
    array unset level
    array unset span
    foreach row [list $lower $upper] shift [list [list $lowshift 0 0] $shifts] {
        set x $right
        foreach cell $row step $shift {
            set x [expr {$x + $step}]
            set left($cell) $x
            set x [expr {$x + [width $cell] + $gap}]
        }
        lappend rowright $x
    }
    set macrowidth [expr {[tcl::mathfunc::max {*}$rowright] - $gap + $margin}]
    set stubs {VREF {}}
    set reach(VREF) $macrowidth
    foreach cell [concat blora_core $lower $upper] {
        foreach {port net edge x y} $pads($cell) {
            if {$net in [concat VDD VSS $pins]} continue
            if {![dict exists $stubs $net]} { dict set stubs $net {} }
            if {$cell eq "blora_core"} {
                lappend reach($net) [expr {$margin + $x}]
                set level($net) [expr {[lindex $place(blora_core) 1] + $y}]
            } elseif {$edge eq ($cell in $upper ? "bottom" : "top")} {
                lappend reach($net) [expr {$left($cell) + $x}]
                dict lappend stubs $net [expr {$left($cell) + $x}] [expr {$cell in $upper ? "upper" : "lower"}]
            } else {
                error "$cell: $port faces away from the channel"
            }
        }
    }
    foreach net [array names reach] {
        set span($net) [list [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]]
    }
    foreach net [array names level] {
        if {![clear $net $level($net)]} { return 0 }
    }
    set free [lsort -command longer [lmap net [lsort [array names span]] {
        expr {[info exists level($net)] ? [continue] : $net}}]]
    foreach net $free {
        for {set step 0} {![clear $net [expr {$base + $step * $pitch}]]} {incr step} {
            if {$step > 40} { return 0 }
        }
        set level($net) [expr {$base + $step * $pitch}]
    }
    return 1
}
# The lower row is the shorter, so the control block moves first, as far as it stays so.
set slack [expr {[width blora_bias] + [width blora_buffer] - [width blora_startup] - [width blora_ota]
    - [width blora_ctrl] - $gap}]
set found {}
for {set step 0} {$step * 0.1 <= $slack && $found eq ""} {incr step} {
    if {[plan [expr {$step * 0.1}] {0 0}]} { set found [list [expr {$step * 0.1}] 0 0] }
}
for {set total 0} {$total <= 100 && $found eq ""} {incr total} {
    for {set first 0} {$first <= $total && $found eq ""} {incr first} {
        set shifts [list [expr {$first * 0.1}] [expr {($total - $first) * 0.1}]]
        if {[plan 0 $shifts]} { set found [list 0 {*}$shifts] }
    }
}
if {$found eq ""} { error "no placement of the blocks keeps their stubs apart" }
plan [lindex $found 0] [lrange $found 1 2]
puts [format "control block moved %.1f um, upper blocks %.1f um and %.1f um" {*}$found]
# The generator's MIM plates reach its lower edge and must clear the top track by 1.34 um.
set channeltop [expr {[tcl::mathfunc::max {*}[lmap net [array names level] {set level($net)}]] + 1.7}]
foreach cell $lower { set place($cell) [list $left($cell) $margin] }
foreach cell $upper { set place($cell) [list $left($cell) $channeltop] }
set macroheight [expr {max([lindex $place(blora_core) 1] + [height blora_core],
    $channeltop + [tcl::mathfunc::max {*}[lmap cell $upper {height $cell}]]) + $margin}]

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
# Supply stubs run on metal 2 straight to the ring, pins straight down to the macro's edge.
foreach cell [dict keys $ports] {
    lassign $place($cell) x0 y0
    foreach {port net edge x y} $pads($cell) {
        set x [expr {$x0 + $x}]
        set y [expr {$y0 + $y}]
        if {$net in {VDD VSS}} {
            set to $ringy($net,$edge)
            rect metal2 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $to
            via2 $x $to
            via3 $x $to
        } elseif {$net in $pins} {
            vline metal2 $x $y 0
            pin metal2 $x 0.3 $net
            port make
        } elseif {$cell ne "blora_core"} {
            vline metal2 $x $y $level($net)
            via2 $x $level($net)
        }
    }
}

foreach net [array names level] {
    lassign $span($net) x0 x1
    hline metal3 $x0 $x1 $level($net)
    if {$net ne "VREF"} { pin metal3 [expr {($x0 + $x1) / 2.0}] $level($net) $net }
}

# PINS
# VDD's pin is the top side of the outer ring, VSS's the bottom side of the inner ring.
proc bar {net x0 y0 x1 y1 use} {
    rect metal4 $x0 $y0 $x1 $y1
    label $net FreeSans 0.2um 0 0 0 c metal4
    port make
    port use $use
    port class inout
}
pin metal3 [expr {$macrowidth - 0.3}] $level(VREF) VREF
port make
port use signal
port class output
foreach net $pins {
    findlabel $net
    port use signal
    port class input
}
bar VDD 0 [expr {$macroheight - $ringwidth}] $macrowidth $macroheight power
bar VSS $inner $inner [expr {$macrowidth - $inner}] [expr {$inner + $ringwidth}] ground

puts [format "macro %.2f x %.2f um" $macrowidth $macroheight]
foreach net [lsort [array names level]] { puts [format "track %-7s %7.2f  %7.2f to %7.2f" $net $level($net) {*}$span($net)] }
gds write build/gds/blora.gds
lef write build/gds/blora.lef -hide
quit -noprompt

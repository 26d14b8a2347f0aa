# UNIT ROWS
# Strip nets left to right, then one gate net a finger. The end fingers are dummies, shorted
# to their outer strip.
set load {
    {VDD VDD MIR VDD OUT VDD VDD}
    {VDD VDD OUT VDD MIR VDD VDD}
    {VDD VDD MIR VDD OUT VDD VDD}
    {VDD VDD OUT VDD MIR VDD VDD}
}
set pair {TAIL TAIL MIR TAIL OUT TAIL OUT TAIL MIR TAIL TAIL}
set pairgates {TAIL INP INP INN INN INN INN INP INP TAIL}
set tail {VSS VSS TAIL VSS TAIL VSS VSS}

# track heights over the diffusion, from its bottom
set loadtracks {VDD 0.7 OUT 2.0 MIR 3.3}
set pairtracks {TAIL 1.0 MIR 2.5 OUT 4.0}
set tailtracks {VSS 0.5 TAIL 1.4}

# columns on metal 1, pads at the top
set column {VDD 0.5 VSS 1.2 TAIL 0.5 MIR 52.5 OUT 53.2 INN 54.4 INP 55.6}
set top 37.2

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# One multi-finger device: a via on each strip at its net's track, gate contacts joined over
# each run of fingers on the same net. Returns the band height.
proc row {type w l x0 yb strips gates tracks} {
    set pitch [expr {$l + 0.29}]
    set nf [llength $gates]
    fet $type $w $l $nf $x0 $yb
    set i 0
    foreach net $strips {
        if {[dict exists $tracks $net]} {
            via [expr {$x0 + $pitch * $i}] [expr {$yb + [dict get $tracks $net]}]
        }
        incr i
    }
    set band [expr {$yb + $w + ([string match pfet* $type] ? 0.32 : 0.275)}]
    set start 0
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i == $nf || [lindex $gates $i] ne [lindex $gates $start]} {
            rect metal1 [expr {$x0 + $pitch * $start + 0.165}] [expr {$band - 0.115}] \
                [expr {$x0 + $pitch * $i - 0.165}] [expr {$band + 0.115}]
            set start $i
        }
    }
    return $band
}

# strip carried up onto the gate band beside it
proc lift {x yb w band} {
    rect metal1 [expr {$x - 0.115}] [expr {$yb + $w - 0.1}] [expr {$x + 0.3}] [expr {$band + 0.115}]
}
proc liftleft {x yb w band} {
    rect metal1 [expr {$x - 0.3}] [expr {$yb + $w - 0.1}] [expr {$x + 0.115}] [expr {$band + 0.115}]
}

snap internal
load blora_ota
array set col $column

# MIRROR LOAD
# Four rows of W=4 L=8 units, each feed's pairs crossed between rows. XLD's drains are lifted
# onto the gate line, which makes it the diode.
set x0 2.0
set loadpitch 8.29
set yb 2.6
foreach strips $load {
    set band [row pfet_g5v0d10v5 4 8 $x0 $yb $strips {VDD MIR MIR MIR MIR VDD} $loadtracks]
    lift $x0 $yb 4 $band
    liftleft [expr {$x0 + 6 * $loadpitch}] $yb 4 $band
    set i 0
    foreach net $strips {
        if {$net eq "MIR"} { lift [expr {$x0 + $loadpitch * $i}] $yb 4 $band }
        incr i
    }
    foreach {net dy} $loadtracks {
        set y [expr {$yb + $dy}]
        set far [expr {$x0 + ($net eq "VDD" ? 6 : 2) * $loadpitch}]
        hline metal2 $col($net) $far $y
        lappend reach($net) $y
    }
    set yb [expr {$yb + 4.9}]
}
set loadright [expr {$x0 + 6 * $loadpitch + 0.145}]

# LOAD WELL
rect nwell 1.2 1.2 [expr {$loadright + 0.33}] 22.95
foreach y {1.6 22.1} {
    tap mvntap 1.7 $y [expr {$loadright - 0.2}] [expr {$y + 0.5}]
    via 2.0 [expr {$y + 0.25}]
    hline metal2 $col(VDD) 2.0 [expr {$y + 0.25}]
    lappend reach(VDD) [expr {$y + 0.25}]
}

# SUBSTRATE TIE
tap mvptap 1.04 23.4 50.0 23.9

# INPUT PAIR
# XIP and XIN in pairs about the centre (PP NN NN PP), each drain strip shared by a pair
set yb 24.3
set px0 [expr {$x0 + 3 * $loadpitch - 5 * 4.29}]
set band [row nfet_g5v0d10v5 8 4 $px0 $yb $pair $pairgates $pairtracks]
lift $px0 $yb 8 $band
liftleft [expr {$px0 + 10 * 4.29}] $yb 8 $band
foreach {net dy} $pairtracks {
    set y [expr {$yb + $dy}]
    if {$net eq "TAIL"} {
        hline metal2 $col(TAIL) [expr {$px0 + 10 * 4.29}] $y
    } else {
        hline metal2 [expr {$px0 + 4.29}] $col($net) $y
    }
    lappend reach($net) $y
}
# INP gates down to a track over the pair, INN gates up to a line above it
set inp [expr {$yb + 6.5}]
foreach finger {1 7} {
    set x [expr {$px0 + 4.29 * $finger + 2.145}]
    via $x $band
    vline metal2 $x $inp $band
    via $x $inp
}
hline metal2 [expr {$px0 + 4.29 + 2.145}] $col(INP) $inp
lappend reach(INP) $inp
set inn [expr {$band + 0.8}]
set x [expr {$px0 + 4.29 * 4 + 2.145}]
via $x $band
vline metal2 $x $band $inn
hline metal2 $x $col(INN) $inn
lappend reach(INN) $inn

# TAIL
set yb 34.0
set tx0 [expr {$x0 + 3 * $loadpitch - 3 * 4.29}]
set band [row nfet_g5v0d10v5 2 4 $tx0 $yb $tail {VSS NG NG NG NG VSS} $tailtracks]
lift $tx0 $yb 2 $band
liftleft [expr {$tx0 + 6 * 4.29}] $yb 2 $band
foreach {net dy} $tailtracks {
    set y [expr {$yb + $dy}]
    hline metal2 $col($net) [expr {$tx0 + ($net eq "VSS" ? 6 : 4) * 4.29}] $y
    lappend reach($net) $y
}
set ngx [expr {$tx0 + 2 * 4.29 + 2.145}]
via $ngx $band
rect metal2 [expr {$ngx - 0.3}] [expr {$band - 0.16}] [expr {$ngx + 0.3}] $top
pin metal2 $ngx [expr {$top - 0.35}] NG

# COLUMNS AND PORTS
foreach {net x} $column {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    if {$net in {OUT INN INP}} { set high [expr {$top - 0.35}] }
    if {$net eq "VDD"} { set low 0.5 }
    if {$net eq "VSS"} { set low 1.2 }
    vline metal1 $x [expr {$low - 0.16}] [expr {$high + 0.16}]
    foreach y $reach($net) { via $x $y }
    if {$net in {OUT INN INP}} {
        via $x [expr {$top - 0.35}]
        rect metal2 [expr {$x - 0.3}] [expr {$top - 0.7}] [expr {$x + 0.3}] $top
        pin metal2 $x [expr {$top - 0.35}] $net
    }
}

# SUPPLY PADS
rect metal2 0 0 2.0 1.0
via 0.5 0.5
pin metal2 1.0 0.5 VDD
rect metal2 2.6 0 4.6 1.0
via 3.6 0.5
rect metal1 3.485 0.37 3.715 1.36
hline metal1 1.2 3.715 1.2
pin metal2 3.6 0.5 VSS

gds write build/gds/blora_ota.gds
quit -noprompt

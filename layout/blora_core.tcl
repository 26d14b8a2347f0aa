# MIRROR UNITS
# One line a row of the array, one letter a W=2 L=4 unit. Every feed sits in pairs about
# the centre unit (G3), and the four inner dummies (-) pair up too. The dummy ring is added
# around the array. The six trim units and the series pairs on F5 sit in the trim rows below
# the stack.
set array {
    v1v
    q2q
    v4v
    -qp
    5v-
    1v2
    333
    2v1
    -v5
    pq-
    v4v
    q2q
    v1v
}
set feed {v VCORE 1 G1 2 G2 3 G3 4 G4 p F4 5 G5 q F5}

# SCCT STAGES
# down fingers (W=16 L=4), up finger W and L, up fingers in each sub-row
set stages {
    {10 2 0.5 {32 32 32 32}}
    {10 2 0.5 {32 32 32 32}}
    {6  4 1   {25 24 24}}
    {6  4 1   {28 27 27}}
    {3  4 1   {28 27 27}}
}

# SWITCHES
# left strip, shared strip, right strip, left gate, right gate
set switches {
    {G3 T0 S2 TBB0 TB0} {G3 T1 S2 TBB1 TB1} {G3 T2 S2 TBB2 TB2}
    {G3 T3 S2 TBB3 TB3} {G3 T4 S2 TBB4 TB4} {G3 T5 S2 TBB5 TB5}
    {G4 F4 S4 LP LP_B} {G5 F5 VCORE LP LP_B}
}

# bus columns between the stack and the mirror array
set bus {G1 G2 S2 G3 T0 T1 T2 T3 T4 T5 G4 S4 F4 G5 F5 VCORE}

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# strip dropped on metal 1 to its channel track, the track run on metal 2 to the bus
proc drop {x yb y net} {
    global busx reach tracks
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yb + 0.1}]
    via $x $y
    if {[info exists busx($net)]} {
        hline metal2 $busx($net) $x $y
        lappend reach($net) $y
        lappend tracks $y
    }
}

snap internal
load blora_core

# SCCT STACK
set pitch 17.6
set stackx0 6.0
set stacky0 16.0
set riserleft [expr {$stackx0 + 0.6}]
set downx0 [expr {$stackx0 + 2.0}]
set width 0
foreach stage $stages {
    lassign $stage down upw upl rows
    set row [expr {($down + 1) * 4.29 + 1.86 + ([tcl::mathfunc::max {*}$rows] + 1) * ($upl + 0.29)}]
    set width [expr {max($width, $row)}]
}
set riserright [expr {$downx0 + $width + 0.9}]
set clampx [expr {$riserright + 1.5}]
set stackx1 [expr {$clampx + 1.2}]
set stacky1 [expr {$stacky0 + 0.8 + 5 * $pitch}]
set busx0 [expr {$stackx1 + 6.5}]
foreach net $bus { set busx($net) [expr {$busx0 + 0.7 * [lsearch $bus $net]}] }
set busx1 [expr {$busx0 + 0.7 * [llength $bus]}]

# Rows are 17.6 um apart. In a row the down source strap runs 1 um above the diffusion,
# the down drain strap at 15 um and the gate line at 16.275 um, all on metal 2.
set k 0
foreach stage $stages {
    lassign $stage down upw upl rows
    incr k
    set source [expr {$k == 1 ? "S0" : "S[expr {$k - 1}]"}]
    set drain [expr {$k == 5 ? "VCORE" : "S$k"}]
    set gate G$k
    set yb [expr {$stacky0 + 0.8 + ($k - 1) * $pitch}]
    set gapx [expr {$downx0 + ($down + 1) * 4.29 + 1.06}]

    # down device, dummy finger on the left
    fet nfet_01v8 16 4 [expr {$down + 1}] $downx0 $yb
    set last 0
    for {set i 0} {$i <= $down + 1} {incr i} {
        set x [expr {$downx0 + 4.29 * $i}]
        if {$i == 0 || ($i - 1) % 2 == 0} {
            via $x [expr {$yb + 1.0}]
            set last $x
        } else {
            via $x [expr {$yb + 15.0}]
        }
    }
    hline metal2 $riserleft $last [expr {$yb + 1.0}]
    hline metal2 $riserleft $gapx [expr {$yb + 15.0}]
    rect metal1 [expr {$downx0 + 4.455}] [expr {$yb + 16.16}] \
        [expr {$downx0 + 4.29 * ($down + 1) - 0.165}] [expr {$yb + 16.39}]
    rect metal1 [expr {$downx0 - 0.115}] [expr {$yb + 15.7}] \
        [expr {$downx0 + 0.6}] [expr {$yb + 16.39}]
    set gatex [expr {$downx0 + 4.29 * $down + 2.145}]
    via $gatex [expr {$yb + 16.275}]
    hline metal2 $gatex $stackx1 [expr {$yb + 16.275}]
    lappend stacklines $gate [expr {$yb + 16.275}]

    # up device, sub-rows with a dummy finger on the right
    set step [expr {$upw == 2 ? 4.0 : 5.4}]
    set p [expr {$upl + 0.29}]
    set j 0
    foreach n $rows {
        set y0 [expr {$yb + $j * $step}]
        set ys [expr {$y0 + $upw / 2.0}]
        set upx0 [expr {$riserright - 0.9 - ($n + 1) * $p}]
        fet nfet_01v8 $upw $upl [expr {$n + 1}] $upx0 $y0
        set last 0
        for {set i 0} {$i <= $n + 1} {incr i} {
            set x [expr {$upx0 + $p * $i}]
            if {$i == $n + 1 || ($n - $i) % 2 == 0} {
                rect metal1 [expr {$x - 0.115}] [expr {$y0 + $upw - 0.1}] \
                    [expr {$x + 0.115}] [expr {$y0 + $upw + 0.39}]
            } else {
                via $x $ys
                set last $x
            }
        }
        rect metal1 [expr {$upx0 - 0.115}] [expr {$y0 + $upw + 0.16}] \
            $riserright [expr {$y0 + $upw + 0.39}]
        if {$j == 0} {
            set stapy $ys
            if {[info exists busx($drain)]} {
                hline metal2 $gapx $stackx1 $ys
                lappend stacklines $drain $ys
            } else {
                hline metal2 $gapx [expr {$clampx + 0.395}] $ys
            }
        } else {
            hline metal2 $gapx $last $ys
        }
        via $gapx $ys
        incr j
    }
    vline metal1 $gapx [expr {$yb + $upw / 2.0 - 0.16}] [expr {$yb + 15.16}]
    via $gapx [expr {$yb + 15.0}]
    vline metal1 $riserright [expr {$yb + 2.1}] [expr {$yb + 16.435}]
    via $riserright [expr {$yb + 16.275}]

    # clamp from the middle node onto the gate, W=8 L=0.5
    fet nfet_01v8 8 0.5 1 [expr {$clampx - 0.395}] [expr {$yb + 0.5}]
    rect metal1 $riserright [expr {$yb + 4.34}] [expr {$clampx - 0.28}] [expr {$yb + 4.66}]
    rect metal1 [expr {$clampx + 0.1}] [expr {$yb + 8.3}] [expr {$clampx + 0.51}] [expr {$yb + 8.89}]
    via [expr {$clampx + 0.395}] $stapy

    # source riser to the stage below
    if {$k > 1} {
        vline metal1 $riserleft [expr {$yb - $pitch + 14.84}] [expr {$yb + 1.16}]
        via $riserleft [expr {$yb - $pitch + 15.0}]
    }
    via $riserleft [expr {$yb + 1.0}]

    # p-well tie above the row, against latch-up
    if {$k < 5} {
        rect ptap [expr {$stackx0 - 1.1}] [expr {$yb + 16.65}] [expr {$stackx1 + 1.1}] [expr {$yb + 17.1}]
        rect locali [expr {$stackx0 - 1.1}] [expr {$yb + 16.65}] [expr {$stackx1 + 1.1}] [expr {$yb + 17.1}]
        rect ptapc [expr {$stackx0 - 0.8}] [expr {$yb + 16.79}] [expr {$stackx1 + 0.8}] [expr {$yb + 16.96}]
    }
}

# STACK WELLS
# p-well tie to S0 inside, n-well ring to VDD over the deep n-well edge
tapring ptap [expr {$stackx0 - 1.1}] [expr {$stacky0 - 1.1}] \
    [expr {$stackx1 + 1.1}] [expr {$stacky1 + 1.1}] 0.6 0.3
rect dnwell [expr {$stackx0 - 3.0}] [expr {$stacky0 - 3.0}] \
    [expr {$stackx1 + 3.0}] [expr {$stacky1 + 3.0}]
ring nwell [expr {$stackx0 - 3.6}] [expr {$stacky0 - 3.6}] \
    [expr {$stackx1 + 3.6}] [expr {$stacky1 + 3.6}] 1.9
tapring ntap [expr {$stackx0 - 3.2}] [expr {$stacky0 - 3.2}] \
    [expr {$stackx1 + 3.2}] [expr {$stacky1 + 3.2}] 1.1 0.5

# MIRROR ARRAY
set arrayx [expr {$busx1 + 6.5}]
set pbx [expr {$arrayx + 23.6}]
set vddx [expr {$arrayx + 24.4}]
set rows [list -----]
foreach line $array { lappend rows -${line}- }
lappend rows -----
set yb 104.0
foreach line $rows {
    set nets VDD
    foreach letter [split $line ""] {
        if {$letter ne "-" && [dict get $feed $letter] ni $nets} {
            lappend nets [dict get $feed $letter]
        }
    }
    set j 0
    foreach letter [split $line ""] {
        set x [expr {$arrayx + 5.2 * $j}]
        fet pfet_g5v0d10v5 2 4 1 [expr {$x - 2.145}] $yb
        set strips [list [expr {$x - 2.145}] VDD]
        if {$letter eq "-"} {
            rect metal1 [expr {$x - 2.26}] [expr {$yb + 1.7}] [expr {$x + 2.26}] [expr {$yb + 2.435}]
        } else {
            lappend strips [expr {$x + 2.145}] [dict get $feed $letter]
        }
        foreach {sx net} $strips {
            drop $sx $yb [expr {$yb - 0.75 - 0.7 * [lsearch $nets $net]}] $net
        }
        incr j
    }
    hline metal2 [expr {$arrayx - 2.145}] $vddx [expr {$yb - 0.75}]
    via $vddx [expr {$yb - 0.75}]
    if {$line ne "-----"} {
        # the gate line spans the row's units only, so that an inner dummy's gate stays on VDD
        set units [lsearch -all -not -exact [split $line ""] -]
        set first [expr {$arrayx + 5.2 * [lindex $units 0]}]
        set last [expr {$arrayx + 5.2 * [lindex $units end]}]
        rect metal1 [expr {$first - 1.98}] [expr {$yb + 2.205}] [expr {$last + 1.98}] [expr {$yb + 2.435}]
        via $last [expr {$yb + 2.32}]
        hline metal2 $last $pbx [expr {$yb + 2.32}]
        via $pbx [expr {$yb + 2.32}]
        if {![info exists pbtop]} { set pbtop [expr {$yb + 2.32}] }
        lappend pbrows [expr {$yb + 2.32}]
        set pbbottom [expr {$yb + 2.32}]
    }
    set arraybottom [expr {$yb - 0.75}]
    set yb [expr {$yb - 3.75 - 0.7 * ([llength $nets] - 1)}]
}
vline metal1 $pbx [expr {$pbbottom - 0.16}] [expr {$pbtop + 0.16}]

# SWITCH ROW
set yb [expr {$arraybottom - 3.5}]
set nets {}
foreach switch $switches {
    foreach net [lrange $switch 0 2] { if {$net ni $nets} { lappend nets $net } }
}
set i 0
foreach switch $switches {
    lassign $switch left shared right leftgate rightgate
    set x0 [expr {$arrayx - 1.79 + 3.0 * $i}]
    fet pfet_g5v0d10v5 1 0.5 2 $x0 $yb
    foreach net [list $left $shared $right] sx [list $x0 [expr {$x0 + 0.79}] [expr {$x0 + 1.58}]] {
        drop $sx $yb [expr {$yb - 0.75 - 0.7 * [lsearch $nets $net]}] $net
    }
    foreach gate [list $leftgate $rightgate] gx [list [expr {$x0 + 0.395}] [expr {$x0 + 1.185}]] {
        rect metal1 [expr {$gx - 0.23}] [expr {$yb + 1.205}] [expr {$gx + 0.23}] [expr {$yb + 1.435}]
        if {$gate eq "LP"} {
            rect metal1 [expr {$gx - 0.115}] [expr {$yb + 1.3}] [expr {$gx + 0.115}] [expr {$yb + 2.26}]
            lappend lpx $gx
        } elseif {$gate eq "LP_B"} {
            via $gx [expr {$yb + 1.32}]
            lappend lpbx $gx
        } else {
            set portpin($gate) [list $gx [expr {$yb + 1.32}]]
        }
    }
    incr i
}
hline metal1 [lindex $lpx 0] [lindex $lpx end] [expr {$yb + 2.1}]
set portpin(LP) [list [expr {[lindex $lpx 0] + 0.375}] [expr {$yb + 2.1}]]
hline metal2 [lindex $lpbx 0] [lindex $lpbx end] [expr {$yb + 1.32}]
set portpin(LP_B) [list [expr {[lindex $lpbx end] - 1.915}] [expr {$yb + 1.32}]]
set switchbottom [expr {$yb - 0.75 - 0.7 * ([llength $nets] - 1)}]

# MIRROR WELL
set wellx0 [expr {$arrayx - 4.4}]
set wellx1 [expr {$vddx + 0.8}]
set welly0 [expr {$yb - 2.0}]
set welly1 108.0
rect nwell $wellx0 $welly0 $wellx1 $welly1
tapring mvntap [expr {$wellx0 + 0.5}] [expr {$welly0 + 0.5}] \
    [expr {$wellx1 - 0.5}] [expr {$welly1 - 0.5}] 0.6 0.2
rect mcon [expr {$vddx - 0.085}] [expr {$welly0 + 1.5}] [expr {$vddx + 0.085}] [expr {$welly1 - 1.5}]
vline metal1 $vddx [expr {$welly0 + 1.0}] 110.16

# TRIM ROWS
# Under the stack, in an n-well joined to the stack's n-well ring: the six trim units as single
# W=2 L=4 cells between two dummies, and above them the three series pairs on F5 as one
# eight-finger device (VDD, mid, F5, mid, VDD, mid, F5) with a dummy finger at each end. Gates
# are contacted below each row.
set trimx [expr {$stackx0 + 16.0}]
set trimy 2.6
set pairx [expr {$stackx0 + 8.0}]
set pairy 9.6
set trimtracks {T0 4.2 T1 4.9 T2 5.6 T3 6.3 T4 7.0 T5 7.7}
set vddtrim 8.4
set f5track 10.6
set vddpair 11.3
set pby 5.0
set vddriser [expr {$stackx1 - 0.2}]

set j 0
foreach net {- T0 T1 T2 T3 T4 T5 -} {
    set x [expr {$trimx + 5.2 * $j}]
    mos pfet_g5v0d10v5 2 4 1 [expr {$x - 2.145}] $trimy bottom
    if {$net eq "-"} {
        rect metal1 [expr {$x - 2.26}] [expr {$trimy - 0.435}] [expr {$x + 2.26}] [expr {$trimy + 0.3}]
        set pair [list [expr {$x - 2.145}] $vddtrim [expr {$x + 2.145}] $vddtrim]
    } else {
        set pair [list [expr {$x - 2.145}] $vddtrim [expr {$x + 2.145}] [dict get $trimtracks $net]]
        hline metal2 [expr {$x + 2.145}] $busx($net) [dict get $trimtracks $net]
        lappend reach($net) [dict get $trimtracks $net]
    }
    foreach {sx sy} $pair {
        vline metal1 $sx [expr {$trimy + 0.5}] [expr {$sy + 0.16}]
        via $sx $sy
    }
    incr j
}
hline metal2 [expr {$trimx - 2.145}] $vddriser $vddtrim
rect metal1 [expr {$trimx + 5.2 - 1.98}] [expr {$trimy - 0.435}] [expr {$trimx + 5.2 * 6 + 1.98}] [expr {$trimy - 0.205}]

mos pfet_g5v0d10v5 2 4 8 $pairx $pairy bottom
foreach {i net} {0 VDD 1 VDD 3 F5 5 VDD 7 F5 8 F5} {
    set sx [strip $pairx 4 $i]
    set sy [expr {$net eq "F5" ? $f5track : $vddpair}]
    vline metal1 $sx [expr {$pairy + 0.2}] [expr {$sy + 0.16}]
    via $sx $sy
}
hline metal2 [strip $pairx 4 3] $busx(F5) $f5track
lappend reach(F5) $f5track
hline metal2 $pairx $vddriser $vddpair
rect metal1 [expr {[gatex $pairx 4 1] - 0.23}] [expr {$pairy - 0.435}] \
    [expr {[gatex $pairx 4 6] + 0.23}] [expr {$pairy - 0.205}]
foreach {i edge} {0 0 7 8} {
    set gx [gatex $pairx 4 $i]
    set sx [strip $pairx 4 $edge]
    rect metal1 [expr {min($gx, $sx) - 0.23}] [expr {$pairy - 0.435}] [expr {max($gx, $sx) + 0.23}] [expr {$pairy + 0.3}]
}

# PB from the array's gate line on metal 3, onto each row's gate line at a gate contact;
# VDD from the stack's n-well ring
set pbtrim [expr {$trimx + 5.2 * 3}]
set pbpair [gatex $pairx 4 3]
foreach {x y} [list $pbtrim [expr {$trimy - 0.32}] $pbpair [expr {$pairy - 0.32}]] {
    via $x $y
    via2 $x $y
    vline metal3 $x [expr {min($y, $pby) - 0.3}] [expr {max($y, $pby) + 0.3}]
}
hline metal3 [expr {min($pbtrim, $pbpair)}] $pbx $pby
via2 $pbx $pby
via $pbx $pby
vline metal1 $pbx $pby $pbbottom
vline metal1 $vddriser [expr {$vddtrim - 0.16}] [expr {$stacky0 - 2.7}]
via $vddriser $vddtrim
via $vddriser $vddpair
rect mcon [expr {$vddriser - 0.085}] [expr {$stacky0 - 3.1}] [expr {$vddriser + 0.085}] [expr {$stacky0 - 2.8}]
rect nwell [expr {$stackx0 + 6.5}] 1.0 [expr {$stackx1 + 3.6}] [expr {$stacky0 - 3.5}]

# Q1 AND DISABLE SWITCH
# Base ring joined to the collector ring on local interconnect, both to VSS
set q1x 4.0
set q1y 1.5
cell pnp_05v5_W3p40L3p40 $q1x $q1y
vline metal1 $riserleft [expr {$q1y + 2.5}] [expr {$stacky0 + 1.96}]
rect locali [expr {$q1x + 3.0}] [expr {$q1y + 0.13}] [expr {$q1x + 3.7}] [expr {$q1y + 1.3}]
rect mcon [expr {$q1x + 3.265}] [expr {$q1y + 0.25}] [expr {$q1x + 3.435}] [expr {$q1y + 0.42}]
rect metal1 [expr {$q1x + 3.2}] 1.0 [expr {$q1x + 3.5}] [expr {$q1y + 0.5}]
via [expr {$q1x + 3.35}] 1.0

# disable switch, its body tapped beside it
set menx [expr {$arrayx - 3.0}]
set meny [expr {$switchbottom - 2.5}]
fet nfet_g5v0d10v5 1 1 1 $menx $meny
via $menx [expr {$meny + 0.5}]
hline metal2 $busx(VCORE) $menx [expr {$meny + 0.5}]
lappend reach(VCORE) [expr {$meny + 0.5}]
rect metal1 [expr {$menx + 1.175}] 1.0 [expr {$menx + 1.405}] [expr {$meny + 0.5}]
via [expr {$menx + 1.29}] 1.0
rect metal1 [expr {$menx + 0.165}] [expr {$meny + 1.16}] [expr {$menx + 1.125}] [expr {$meny + 1.39}]
set portpin(ENA_B) [list [expr {$menx + 0.645}] [expr {$meny + 1.275}]]
rect ptap [expr {$menx + 2.3}] $meny [expr {$menx + 2.9}] [expr {$meny + 1.0}]
rect locali [expr {$menx + 2.3}] $meny [expr {$menx + 2.9}] [expr {$meny + 1.0}]
rect ptapc [expr {$menx + 2.515}] [expr {$meny + 0.2}] [expr {$menx + 2.685}] [expr {$meny + 0.8}]
rect mcon [expr {$menx + 2.515}] [expr {$meny + 0.2}] [expr {$menx + 2.685}] [expr {$meny + 0.8}]
rect metal1 [expr {$menx + 1.175}] [expr {$meny + 0.1}] [expr {$menx + 2.96}] [expr {$meny + 0.9}]
hline metal2 1.2 [expr {$menx + 1.29}] 1.0
via 1.2 1.0

# VCORE CAPACITOR
# Nine 23.35 um units centred on the core, joined on metal 4 along their edges
set capx [expr {$vddx / 2.0}]
set capy [expr {$switchbottom + 38.8}]
cell cap_mim_m3_1 $capx $capy w 23.35 l 23.35 nx 3 ny 3
# top plates to VCORE along the lower edge, bottom plates to VSS along the upper edge
foreach {left right} {-38.62 -15.66 -12.21 10.75 14.2 37.16} {
    rect metal4 [expr {$capx + $left}] [expr {$capy - 38.4}] [expr {$capx + $right}] [expr {$capy - 37.4}]
}
foreach {left right} {-14.325 -13.805 12.085 12.605 38.495 39.015} {
    rect metal4 [expr {$capx + $left}] [expr {$capy + 37.4}] [expr {$capx + $right}] [expr {$capy + 38.4}]
}
rect metal4 [expr {$capx - 38.62}] [expr {$capy - 39.2}] [expr {$busx(VCORE) + 0.3}] [expr {$capy - 38.4}]
rect metal4 0.8 [expr {$capy + 38.4}] [expr {$capx + 39.015}] [expr {$capy + 39.2}]
viastack $busx(VCORE) [expr {$capy - 38.8}]
lappend reach(VCORE) [expr {$capy - 38.8}]
viastack 1.2 [expr {$capy + 38.8}]
vline metal1 1.2 0.84 [expr {$capy + 38.96}]

# SUPPLY AND BUS
# stack n-well ring to the VDD line along the top, p-well tie ring to S0
rect mcon [expr {$stackx0 + 10.0}] [expr {$stacky1 + 2.1}] [expr {$stackx0 + 10.17}] [expr {$stacky1 + 3.2}]
vline metal1 [expr {$stackx0 + 10.085}] [expr {$stacky1 + 2.0}] 110.16
via [expr {$stackx0 + 10.085}] 110.0
hline metal2 [expr {$stackx0 + 10.085}] $vddx 110.0
via $vddx 110.0
rect mcon [expr {$riserleft - 0.085}] [expr {$stacky0 - 1.0}] [expr {$riserleft + 0.085}] [expr {$stacky0 - 0.6}]

# Stack lines step onto a free height on a metal 1 jog where an array track is in the way.
set jogx [expr {$stackx1 + 0.8}]
foreach {net y} $stacklines {
    set free $y
    for {set n 0} {$n < 100} {incr n} {
        set clear 1
        foreach t $tracks { if {abs($t - $free) < 0.7} { set clear 0 } }
        if {$clear} break
        set free [expr {$y + 0.05 * ($n / 2 + 1) * (($n % 2) ? -1 : 1)}]
    }
    if {$free != $y} {
        hline metal2 $stackx1 $jogx $y
        via $jogx $y
        vline metal1 $jogx [expr {min($y, $free) - 0.16}] [expr {max($y, $free) + 0.16}]
        via $jogx $free
        if {abs($free - $y) < 0.7} { vline metal2 $jogx $y $free }
        hline metal2 $jogx $busx($net) $free
        set jogx [expr {$jogx + 0.7}]
    } else {
        hline metal2 $stackx1 $busx($net) $y
    }
    lappend reach($net) $free
}

# bus columns
foreach net $bus {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    vline metal1 $busx($net) [expr {$low - 0.16}] [expr {$high + 0.16}]
    foreach y $reach($net) { via $busx($net) $y }
}

# PORT PADS
# Every signal port leaves on metal 3 at the right edge, where the macro's channel takes it.
# Each rises on metal 4 from its pin to a height of its own, the pin farthest right lowest,
# so that no riser passes beside a turn on its right. PB leaves along one of its array rows.
# The TBB pins step up 1.13 um first, because their via stacks would sit too close to the
# TB ones.
set padx [expr {$vddx + 0.8}]
set pady [expr {$welly0 + 9.0}]
set pbrow [lindex [lsort -real [lmap y $pbrows {expr {$y > $pady + 14.0 ? $y : [continue]}}]] 0]
foreach net {TBB0 TBB1 TBB2 TBB3 TBB4 TBB5} {
    lassign $portpin($net) x y
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.1}] [expr {$x + 0.16}] [expr {$y + 1.29}]
    set portpin($net) [list $x [expr {$y + 1.13}]]
}
set portpin(VCORE) [list [expr {$menx - 0.5}] [expr {$capy - 38.8}]]
rect metal4 [expr {$busx(VCORE) - 0.3}] [expr {$capy - 39.2}] [expr {$menx - 0.2}] [expr {$capy - 38.4}]
foreach net {LP_B LP TB5 TBB5 TB4 TBB4 TB3 TBB3 TB2 TBB2 TB1 TBB1 TB0 TBB0 ENA_B VCORE} {
    if {abs($pady - $pbrow) < 0.8} { set pady [expr {$pbrow + 0.8}] }
    lassign $portpin($net) x y
    if {$net ne "VCORE"} { viastack $x $y }
    vline metal4 $x $y [expr {$pady + 0.16}]
    via3 [expr {$x + 0.2}] $pady 0.2
    hline metal3 $x $padx $pady
    rect metal3 [expr {$padx - 0.6}] [expr {$pady - 0.23}] $padx [expr {$pady + 0.23}]
    pin metal3 [expr {$padx - 0.3}] $pady $net
    set pady [expr {$pady + 0.8}]
}
viastack $pbx $pbrow
hline metal3 $pbx $padx $pbrow
rect metal3 [expr {$padx - 0.6}] [expr {$pbrow - 0.23}] $padx [expr {$pbrow + 0.23}]
pin metal3 [expr {$padx - 0.3}] $pbrow PB

# supply pads on the top and bottom edges
pin metal2 [expr {$vddx - 1.0}] 110.0 VDD
pin metal2 20.0 1.0 VSS

gds write build/gds/blora_core.gds
quit -noprompt

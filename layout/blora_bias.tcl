# Lower half: the thin-oxide triode stack and the switches. Upper half: the pair and lifter
# rows on the left, the PMOS unit array on the right. Three columns of stacked MIM cover it all.

# LOW-POWER TRIODE XR2
set r2w 0.75
set r2l 13.82

# PMOS UNITS
# One letter a W=2 L=4 unit, inner rows only. The dummy ring is added around them. Every row
# reads the same both ways and the rows mirror about the centre one, so each feed has its
# centroid on the NG unit.
set array {
    XBABX
    AXGXA
    BAXAB
    XBGBX
    BXAXB
    GBXBG
    XABAX
    B-N-B
    XABAX
    GBXBG
    BXAXB
    XBGBX
    BAXAB
    AXGXA
    XBABX
}
set feed {A DA B DB G GT X GX N NG - VDD}

# MIM UNITS
# Unit length, and the unit width of each column: G-XA (XA on metal 3 and 5, G on metal 4),
# then two PB-VDD columns (VDD on metal 3 and 5, PB on metal 4)
set unitl 26.8
set columns {29.75 19.78 19.78}

# CHANNEL COLUMNS
set channel {DA 44.3 DB 44.9 GT 45.5 GX 46.1 NG 46.7 VDD 47.3}

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]



# centre height of the gate contacts above or below the diffusion
proc band {type w yb {side top}} {
    set gap [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    return [expr {$side eq "top" ? $yb + $w + $gap : $yb - $gap}]
}

# gate contacts of fingers i0 to i1 joined on metal 1
proc run {type w l x0 yb i0 i1 {side top}} {
    set y [band $type $w $yb $side]
    rect metal1 [expr {[strip $x0 $l $i0] + 0.165}] [expr {$y - 0.115}] \
        [expr {[strip $x0 $l [expr {$i1 + 1}]] - 0.165}] [expr {$y + 0.115}]
}

# strip i carried up into the gate band above it
proc lift {type w l x0 yb i} {
    set x [strip $x0 $l $i]
    rect metal1 [expr {$x - 0.115}] [expr {$yb + $w - 0.1}] [expr {$x + 0.115}] [expr {[band $type $w $yb] + 0.115}]
}

# vias on strips, joined by a metal 2 track at height y out to x1
proc track {l x0 y strips {x1 {}}} {
    set xs {}
    foreach i $strips { lappend xs [strip $x0 $l $i]; via [lindex $xs end] $y }
    if {$x1 ne {}} { lappend xs $x1 }
    hline metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

proc mcons {x0 y0 x1 y1} { rect mcon $x0 $y0 $x1 $y1 }

# metal 4 plate down to metal 2 through a metal 3 island
proc platedrop {x y} {
    foreach {layer half} {metal4 0.3 via3 0.2 metal3 0.3 via2 0.2 metal2 0.3} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# metal 3 plate down onto a metal 2 track
proc drop {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

snap internal
load blora_bias
array set col $channel

# MIM COLUMNS
# Each unit is a cap_mim_m3_1, flipped so that its bottom-plate contact lies on the left,
# under a cap_mim_m3_2 of the same size. The upper unit sits 0.2 um to the right, so that
# its plate clears the lower unit's contact strip by the 1.34 um that the rules ask.
set capgap 0.84
set capy0 0.405
set capx 1.66
set captop [expr {$capy0 + 3 * $unitl + 2 * $capgap}]
set top [expr {$captop + 2.64}]
foreach w $columns {
    set left $capx
    set right [expr {$left + $w}]
    lappend capcolumns [list $left $right]
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$capy0 + $unitl / 2.0 + $row * ($unitl + $capgap)}]
        cell cap_mim_m3_1 [expr {$left + $w / 2.0 - 0.73}] $y w $w l $unitl
        sideways
        cell cap_mim_m3_2 [expr {$left + $w / 2.0 + 1.545}] $y w $w l $unitl
    }
    # plates joined across the gaps between units
    for {set row 1} {$row < 3} {incr row} {
        set y0 [expr {$capy0 + $row * ($unitl + $capgap) - $capgap}]
        set y1 [expr {$y0 + $capgap}]
        rect metal3 [expr {$left - 1.66}] $y0 [expr {$right + 0.2}] $y1
        rect metal4 [expr {$left - 0.2}] $y0 [expr {$right + 3.29}] $y1
        rect metal4 [expr {$left - 1.64}] $y0 [expr {$left - 1.16}] $y1
        rect metal5 [expr {$left + 0.28}] [expr {$y0 - 0.1}] [expr {$right + 0.12}] [expr {$y1 + 0.1}]
        rect metal5 [expr {$right + 1.8}] $y0 [expr {$right + 3.4}] $y1
    }
    # Upper plate down to the lower plate's contact strip through a via above the column,
    # 1.34 um clear of the upper unit
    rect metal4 [expr {$left - 1.64}] [expr {$captop - 0.2}] [expr {$left - 1.16}] [expr {$captop + 2.52}]
    rect metal4 [expr {$left - 1.64}] [expr {$captop + 1.34}] [expr {$left + 1.1}] [expr {$captop + 2.52}]
    rect via4 [expr {$left - 0.08}] [expr {$captop + 1.34}] [expr {$left + 1.1}] [expr {$captop + 2.52}]
    rect metal5 [expr {$left - 0.3}] [expr {$captop - 0.5}] [expr {$left + 3.0}] $top
    set capx [expr {$right + 5.33}]
}
set gright [lindex $capcolumns 0 1]
lassign [lindex $capcolumns 1] pb1left pb1right
lassign [lindex $capcolumns 2] pb2left pb2right
set pbx [expr {$pb2right + 2.27}]

# PMOS UNIT ARRAY
# Rows are 2.9 um apart, with an n-tap row after the sixth and the eleventh. Over each row
# run four metal 2 tracks, VDD lowest, the row's feeds above it in their order.
set arrayx 48.0
set arrayy 31.4
set rows [list [string repeat - 7]]
foreach line $array { lappend rows -${line}- }
lappend rows [string repeat - 7]
set r 0
foreach line $rows {
    set yb [expr {$arrayy + 2.9 * $r + 1.3 * ($r >= 6) + 1.3 * ($r >= 11)}]
    lappend rowy $yb
    set nets {}
    foreach letter [split $line ""] {
        set net [dict get $feed $letter]
        if {$net ne "VDD" && $net ni $nets} { lappend nets $net }
    }
    set height(VDD) [expr {$yb + 0.3}]
    set i 0
    foreach net $nets { set height($net) [expr {$yb + 0.77 + 0.47 * $i}]; incr i }
    set reachx [dict create VDD [expr {$arrayx + 4.29}]]
    set gates {}
    set c 0
    foreach letter [split $line ""] {
        set x [expr {$arrayx + 4.9 * $c}]
        set net [dict get $feed $letter]
        fet pfet_g5v0d10v5 2 4 1 $x $yb
        via $x $height(VDD)
        via [expr {$x + 4.29}] $height($net)
        dict set reachx $net [expr {$x + 4.29}]
        if {$net eq "VDD"} {
            rect metal1 [expr {$x - 0.115}] [expr {$yb + 1.7}] [expr {$x + 4.405}] [expr {$yb + 2.435}]
        } else {
            lappend gates [expr {$x + 2.145}]
        }
        incr c
    }
    dict for {net x} $reachx {
        hline metal2 $col($net) $x $height($net)
        lappend reach($net) $height($net)
    }
    # PB on metal 2 over the gate contacts, so that the dummies keep their gates on VDD
    if {[llength $gates] > 0} {
        set y [expr {$yb + 2.32}]
        foreach x $gates { via $x $y }
        hline metal2 [lindex $gates 0] $pbx $y
        lappend pbrows $y
    }
    incr r
}
set arraytop [expr {[lindex $rowy end] + 2.0}]

# ARRAY WELL
# n-tap ring and two tap rows, the ring's left side under the VDD column
set ringx0 [expr {$col(VDD) - 0.25}]
set ringx1 [expr {$arrayx + 4.9 * 6 + 4.29 + 0.145 + 0.27 + 0.5}]
set ringy0 [expr {$arrayy - 0.8}]
set ringy1 [expr {$arraytop + 1.1}]
tapring mvntap $ringx0 $ringy0 $ringx1 $ringy1 0.5 0.17
foreach r {5 10} {
    set y [expr {[lindex $rowy $r] + 2.85}]
    tapbar mvntap $ringx0 $y $ringx1 [expr {$y + 0.5}]
}
mcons [expr {$col(VDD) - 0.085}] [expr {$ringy0 + 0.2}] [expr {$col(VDD) + 0.085}] [expr {$ringy1 - 0.2}]
rect nwell [expr {$ringx0 - 0.33}] [expr {$ringy0 - 0.33}] [expr {$ringx1 + 0.33}] [expr {$ringy1 + 0.33}]

# PB COLUMN
# The right PB plate comes down onto the column, the left one onto the PB line of the row
# below the centre, clear of the centre row's dummies.
set pblow [tcl::mathfunc::min {*}$pbrows]
set pbhigh [tcl::mathfunc::max {*}$pbrows]
vline metal1 $pbx [expr {$pblow - 0.16}] [expr {$pbhigh + 0.16}]
foreach y $pbrows { via $pbx $y }
viastack $pbx [expr {[lindex $pbrows 7] + 1.45}]
platedrop [expr {$pb1right + 2.27}] [lindex $pbrows 6]

# right column's VDD plate onto the array's VDD tracks, through the strip left of its units
foreach yb $rowy { drop [expr {$pb2left - 0.85}] [expr {$yb + 0.3}] }

# PAIR AND LIFTER ROWS
# Two rows of sixteen W=24 fingers about a row of eight W=8 fingers, each strip shared by
# the pair device and the lifter on either side of it. Every lifter run has its drain strip
# in the middle and is joined to it. Every pair run goes to its drain track by a via.
# End fingers are dummies tied to the outer strip.
set x0 2.6
set pairstrips {S S XB DB XB S XB DB XB S XB DB XB S XB DB XB S S}
set midstrips {VSS VSS XA DA XA VSS XA DA XA VSS VSS}
# track depths below each row's top (DB and DA cross the channel between array rows)
set lowtracks {XB 0.35 S 1.05 DB 3.41}
set uppertracks {XB 0.35 DB 1.45 S 2.15}
set midtracks {XA 0.235 DA 2.95 VSS 1.635}
set leftcolumns {VSS 0.5 S 1.15 XB 1.8}
array set leftcol $leftcolumns

# Gate net of each finger, from the strips beside it: a pair finger (end net to diode net)
# takes the diode net, a lifter finger (diode net to drain net) the drain net.
proc gates {strips} {
    set end [lindex $strips 0]
    set diode [lindex $strips 2]
    set last [expr {[llength $strips] - 2}]
    set nets {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $strips $i [expr {$i + 1}]] a b
        if {$i == 0 || $i == $last} {
            lappend nets $end
        } elseif {$end in [list $a $b]} {
            lappend nets $diode
        } else {
            lappend nets [expr {$a eq $diode ? $b : $a}]
        }
    }
    return $nets
}

proc pairrow {w x0 yb strips tracks} {
    global reach leftcol col
    set l 2
    set n [expr {[llength $strips] - 1}]
    set end [lindex $strips 0]
    set diode [lindex $strips 2]
    set gatenets [gates $strips]
    fet nfet_g5v0d10v5 $w $l $n $x0 $yb
    set top [expr {$yb + $w}]
    set bandy [band nfet $w $yb]
    dict for {net depth} $tracks { set height($net) [expr {$top - $depth}] }

    # gate runs
    set start 0
    for {set i 1} {$i <= $n} {incr i} {
        if {$i < $n && [lindex $gatenets $i] eq [lindex $gatenets $start]} continue
        set net [lindex $gatenets $start]
        run nfet $w $l $x0 $yb $start [expr {$i - 1}]
        if {$net eq $end} {
            set s [expr {$start == 0 ? 0 : $n}]
            set x [strip $x0 $l $s]
            set reachx [expr {$s == 0 ? $x + 0.3 : $x - 0.3}]
            rect metal1 [expr {min($x - 0.115, $reachx)}] [expr {$top - 0.1}] \
                [expr {max($x + 0.115, $reachx)}] [expr {$bandy + 0.115}]
        } elseif {$net eq $diode} {
            for {set k $start} {$k < $i} {incr k} {
                set x [gatex $x0 $l $k]
                via $x $bandy
                vline metal2 $x $height($diode) $bandy
            }
        } else {
            for {set k [expr {$start + 1}]} {$k < $i} {incr k} { lift nfet $w $l $x0 $yb $k }
        }
        set start $i
    }

    # strips onto their tracks
    dict for {net depth} $tracks {
        set mine {}
        for {set i 0} {$i <= $n} {incr i} { if {[lindex $strips $i] eq $net} { lappend mine $i } }
        if {[info exists col($net)]} {
            track $l $x0 $height($net) $mine $col($net)
        } elseif {[info exists leftcol($net)]} {
            track $l $x0 $height($net) $mine $leftcol($net)
        } else {
            track $l $x0 $height($net) $mine [gatex $x0 $l 1]
        }
        if {$net eq $diode} {
            hline metal2 [gatex $x0 $l 1] [gatex $x0 $l [expr {$n - 2}]] $height($net)
        }
        lappend reach($net) $height($net)
    }
}

set lowy 21.96
set midy 47.5
set upy 57.4
pairrow 24 $x0 $lowy $pairstrips $lowtracks
pairrow 8 [strip $x0 2 4] $midy $midstrips $midtracks
pairrow 24 $x0 $upy $pairstrips $uppertracks

# XA plate down onto its track through the gap between the units
set xay [expr {$midy + 8 - 0.235}]
foreach x {18.0 20.5 26.9 29.2} { drop $x $xay }

# substrate ties between the rows, to VSS at their left ends
foreach {y0 y1} {20.9 21.55 46.6 47.1 56.4 57.0 82.3 82.9} {
    tapbar mvptap 2.2 $y0 44.2 $y1
    set y [expr {($y0 + $y1) / 2.0}]
    mcons 2.335 [expr {$y - 0.085}] 2.505 [expr {$y + 0.085}]
    via 2.42 $y
    hline metal2 $leftcol(VSS) 2.42 $y
    lappend reach(VSS) $y
}

# S CLAMP
# XCLS beside the middle row, gate on its S strip
set clx 4.0
fet nfet_g5v0d10v5 8 1 1 $clx $midy
rect metal1 [expr {$clx - 0.115}] [expr {$midy + 7.9}] [expr {$clx + 0.3}] [expr {[band nfet 8 $midy] + 0.115}]
via [expr {$clx + 1.29}] [expr {$midy + 8 - 1.635}]
via $clx [expr {$midy + 5.0}]
hline metal2 $leftcol(S) $clx [expr {$midy + 5.0}]
lappend reach(S) [expr {$midy + 5.0}]

# TRIODE STACK
# Thin-oxide devices one above the other, left ends aligned, a dummy at each end. Left
# strips go to the S or VSS column, right strips and gate lines to the spines on the right.
set stack [list \
    {D0 0.5 20 VSS VSS} {XR1a 0.5 8.8 S R1} {XR1b 0.5 8.8 S R1} {XGD 0.5 20 VSS G} \
    {XR1c 0.5 8.8 S R1} [list XR2 $r2w $r2l VSS R1] {D1 0.5 20 VSS VSS}]
set stackx 2.8
set gspine [expr {$stackx + max(20.0, $r2l) + 1.3}]
set rspine [expr {$gspine + 0.7}]
set yb 2.4
foreach device $stack {
    lassign $device name w l leftnet rightnet
    set xr [expr {$stackx + $l + 0.29}]
    set ys [expr {$yb + $w / 2.0}]
    set bandy [band nfet $w $yb]
    fet nfet_01v8 $w $l 1 $stackx $yb
    via $stackx $ys
    hline metal2 $leftcol($leftnet) $stackx $ys
    lappend reach($leftnet) $ys
    if {[string match D* $name]} {
        rect metal1 [expr {$stackx - 0.16}] $yb [expr {$stackx + 0.3}] [expr {$bandy + 0.115}]
        rect metal1 [expr {$xr - 0.3}] $yb [expr {$xr + 0.115}] [expr {$bandy + 0.115}]
    } else {
        set spine [expr {$rightnet eq "G" ? $gspine : $rspine}]
        via $xr $ys
        hline metal2 $xr $spine $ys
        lappend spines($rightnet) $ys
        via [expr {$xr - 0.6}] $bandy
        hline metal2 [expr {$xr - 0.6}] $gspine $bandy
        lappend spines(G) $bandy
    }
    set yb [expr {$yb + $w + 1.1}]
}

# LOWER TRACKS
# metal 2 heights of G, LP_B and VSS above the stack, and of VDD under the array
set gy 14.2
set lpby 12.8
set vssy 20.0
set vddy [expr {$capy0 + $unitl + $capgap / 2.0}]
lappend spines(G) $gy
lappend spines(R1) 5.0
foreach {net x} [list G $gspine R1 $rspine] {
    set low [tcl::mathfunc::min {*}$spines($net)]
    set high [tcl::mathfunc::max {*}$spines($net)]
    vline metal1 $x [expr {$low - 0.16}] [expr {$high + 0.16}]
    foreach y $spines($net) { via $x $y }
}

# G CLAMP
# XCG (G to C) beside the spines, then XCN (C to C2) and XCN2 (C2 to VSS) as one
# two-finger device
set cgx 28.5
fet nfet_g5v0d10v5 4 2 1 $cgx 2.4
set bandy [band nfet 4 2.4]
rect metal1 [expr {$cgx - 0.115}] 6.3 [expr {$cgx + 0.3}] [expr {$bandy + 0.115}]
vline metal1 [gatex $cgx 2 0] $bandy [expr {$gy + 0.16}]
via [gatex $cgx 2 0] $gy
set cnx 33.0
fet nfet_01v8 1 0.5 2 $cnx 2.4
set bandy [band nfet 1 2.4]
rect metal1 [expr {$cnx - 0.115}] 3.3 [expr {$cnx + 0.3}] [expr {$bandy + 0.115}]
# C2 turns right under its gate contact, because a straight lift from the strip would pass
# 0.05 um from the first gate's metal 1
set c2x [strip $cnx 0.5 1]
set g2x [gatex $cnx 0.5 1]
rect metal1 [expr {$c2x - 0.115}] 3.2 [expr {$g2x + 0.115}] 3.4
rect metal1 [expr {$g2x - 0.115}] 3.2 [expr {$g2x + 0.115}] [expr {$bandy + 0.115}]
via [strip $cgx 2 1] 3.0
via $cnx 3.0
hline metal2 [strip $cgx 2 1] $cnx 3.0

# LOW-POWER SWITCH XSW
set swx 35.5
fet nfet_g5v0d10v5 8 0.5 1 $swx 2.4
via $swx 5.0
hline metal2 $rspine $swx 5.0
set bandy [band nfet 8 2.4]
via [gatex $swx 0.5 0] $bandy
vline metal2 [gatex $swx 0.5 0] $bandy $lpby

# OFF SWITCHES ON G AND NG
# one diffusion, G and NG on the outer strips, gates at the bottom on ENA_B
set offx 37.5
mos nfet_g5v0d10v5 1 0.5 2 $offx 2.4 bottom
set bandy [band nfet 1 2.4 bottom]
run nfet 1 0.5 $offx 2.4 0 1 bottom
set enabx [gatex $offx 0.5 0]
via $enabx $bandy
vline metal2 $enabx 0 $bandy
set ngy 8.5
foreach {i net y} [list 0 G $gy 1 VSS $vssy 2 NG $ngy] {
    set x [strip $offx 0.5 $i]
    vline metal1 $x 3.2 [expr {$y + 0.16}]
    via $x $y
}

# VSS RAIL
# thin-oxide tap along the bottom, reached by XSW and XCN2 on local interconnect
tapbar ptap 0.3 1.0 36.9 1.5
mcons [expr {$leftcol(VSS) - 0.085}] 1.1 [expr {$leftcol(VSS) + 0.085}] 1.4
lappend reach(VSS) 1.25
foreach x [list [strip $swx 0.5 1] [strip $cnx 0.5 2]] {
    rect locali [expr {$x - 0.085}] 1.2 [expr {$x + 0.085}] 2.6
}

# NG DIODE XNG
set ngdx 50.0
fet nfet_g5v0d10v5 2 4 1 $ngdx 8.0
rect metal1 [expr {$ngdx - 0.115}] 9.9 [expr {$ngdx + 0.3}] [expr {[band nfet 2 8.0] + 0.115}]
via $ngdx $ngy
hline metal2 [strip $offx 0.5 2] $ngdx $ngy
lappend reach(NG) $ngy
set ngvss 56.0
via [strip $ngdx 4 1] 9.0
hline metal2 [strip $ngdx 4 1] $ngvss 9.0
via $ngvss 9.0
vline metal1 $ngvss 6.1 [expr {$vssy + 0.16}]
via $ngvss $vssy

# GATE LIFTER XLG
# W=32 turned flat along the bottom, gate contact on the left, GT below and G above
set lgx 66.4
set lgy 4.0
turned nfet_g5v0d10v5 270 $lgx $lgy w 32 l 2 nf 1 guard 0 topc 1 botc 0
set lggate [expr {$lgx - 16.12}]
rect metal1 [expr {$lggate - 0.115}] [expr {$lgy - 1.26}] [expr {$lgx - 15.6}] [expr {$lgy - 0.9}]
via $lggate 3.8
hline metal2 $col(GT) $lggate 3.8
lappend reach(GT) 3.8
set lgsource 60.0
via $lgsource [expr {$lgy + 1.145}]
vline metal2 $lgsource [expr {$lgy + 1.145}] $gy
tapbar mvptap 50.0 6.0 83.0 6.5
mcons [expr {$ngvss - 0.085}] 6.1 [expr {$ngvss + 0.085}] 6.4

# G TRACK
set islandx [expr {$gright + 2.27}]
hline metal2 $gspine $lgsource $gy
viastack $islandx $gy

# LP_B TRACK
set lpbx 48.5
hline metal2 [gatex $swx 0.5 0] $lpbx $lpby

# VSS TRACK
hline metal2 $leftcol(VSS) $ngvss $vssy
lappend reach(VSS) $vssy

# SWITCH ROW
# XSWG and XOFFP under the array, in its well, gates at the bottom
set swgx 49.0
set offpx 80.0
set rowtop [expr {$ringy0 - 0.37}]
mos pfet_g5v0d10v5 2 0.5 1 $swgx [expr {$rowtop - 2.0}] bottom
mos pfet_g5v0d10v5 1 0.5 1 $offpx [expr {$rowtop - 1.0}] bottom
set swgband [band pfet 2 [expr {$rowtop - 2.0}] bottom]
set offband [band pfet 1 [expr {$rowtop - 1.0}] bottom]
via $swgx [expr {$rowtop - 1.2}]
hline metal2 $col(GX) $swgx [expr {$rowtop - 1.2}]
lappend reach(GX) [expr {$rowtop - 1.2}]
via [strip $swgx 0.5 1] [expr {$rowtop - 0.5}]
hline metal2 $col(GT) [strip $swgx 0.5 1] [expr {$rowtop - 0.5}]
lappend reach(GT) [expr {$rowtop - 0.5}]
rect metal1 [expr {$lpbx - 0.16}] [expr {$swgband - 0.115}] [gatex $swgx 0.5 0] [expr {$swgband + 0.115}]
vline metal1 $lpbx 0.34 [expr {$swgband + 0.115}]
via $lpbx $lpby
via $lpbx 0.5
via $offpx [expr {$rowtop - 0.5}]
vline metal2 $offpx $vddy [expr {$rowtop - 0.5}]
via [strip $offpx 0.5 1] [expr {$rowtop - 0.3}]
hline metal2 [strip $offpx 0.5 1] $pbx [expr {$rowtop - 0.3}]
via $pbx [expr {$rowtop - 0.3}]
set enax [gatex $offpx 0.5 0]
vline metal1 $enax [expr {$vssy + 1.5}] $offband
via $enax [expr {$vssy + 1.5}]
vline metal2 $enax 0 [expr {$vssy + 1.5}]
rect nwell [expr {$ringx0 - 0.33}] [expr {$swgband - 0.4}] [expr {$ringx1 + 0.33}] [expr {$ringy0}]

# VDD TRACK
# PB plates' metal 3 down between their lower units
hline metal2 [expr {$pb1left + 0.1}] [expr {$pb2right - 0.1}] $vddy
lappend reach(VDD) $vddy
foreach {x0 x1} [list $pb1left $pb1right $pb2left $pb2right] {
    for {set x [expr {$x0 + 0.6}]} {$x < $x1 - 0.5} {set x [expr {$x + 2.0}]} { drop $x $vddy }
}

# PORT PADS
# signal ports on the bottom edge, DA, DB and NG stepping left from their columns
proc pad {x y0 y1 net} {
    rect metal2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    pin metal2 $x [expr {min($y0 + 0.3, $y1)}] $net
}
foreach {net x y} {NG 44.15 1.6 DB 42.6 2.4 DA 41.05 3.2} {
    hline metal2 $x $col($net) $y
    vline metal2 $x 0 $y
    lappend reach($net) $y
    pad $x 0 1.0 $net
}
pad $enabx 0 1.0 ENA_B
pad 39.45 0 1.0 LP
pad $lpbx 0 1.0 LP_B
pad $enax 0 1.0 ENA
vline metal1 $pbx 0.34 [expr {$pblow + 0.16}]
via $pbx 0.5
pad $pbx 0 1.0 PB

# SUPPLY PADS
rect metal2 [expr {$col(VDD) - 0.7}] [expr {$top - 1.0}] [expr {$col(VDD) + 0.7}] $top
pin metal2 $col(VDD) [expr {$top - 0.3}] VDD
lappend reach(VDD) [expr {$top - 0.5}]
rect metal2 0 [expr {$top - 1.0}] 1.4 $top
pin metal2 0.7 [expr {$top - 0.3}] VSS
lappend reach(VSS) [expr {$top - 0.5}]

# COLUMNS
foreach {net x} [concat $channel $leftcolumns] {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    vline metal1 $x [expr {$low - 0.16}] [expr {$high + 0.16}]
    foreach y $reach($net) { via $x $y }
}
foreach label [list VDD VSS ENA ENA_B LP LP_B PB NG DA DB] {
    findlabel $label
    port make
}

gds write build/gds/blora_bias.gds
quit -noprompt

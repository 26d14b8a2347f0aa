# Left band: the second stage, XN7 under XP6, with the feeds and switches above XP6.
# Right band: the input pair over the tail array, the mirror over the pair.
# The Miller capacitor covers both, cap_mim_m3_2 stacked on cap_mim_m3_1.

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# centre height of the gate contacts
proc pady {type w yb side} {
    set gap [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    return [expr {$side eq "top" ? $yb + $w + $gap : $yb - $gap}]
}

# gate contacts i0 to i1 joined on metal 1 at their own height
proc gateline {type w l x0 yb side i0 i1} {
    set y [pady $type $w $yb $side]
    rect metal1 [expr {[gatex $x0 $l $i0] - $l / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {[gatex $x0 $l $i1] + $l / 2.0 - 0.02}] [expr {$y + 0.115}]
}

# metal 1 at the height of a row of gate contacts
proc padwire {x0 x1 y} { rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}] }

# strip i carried on metal 1 to the gate contact beside it, for a dummy tied to its strip
proc tie {type w l x0 yb side i finger} {
    set y [pady $type $w $yb $side]
    set x [strip $x0 $l $i]
    set edge [expr {$side eq "top" ? $yb + $w - 0.1 : $yb + 0.1}]
    rect metal1 [expr {$x - 0.115}] [expr {min($edge, $y - 0.115)}] [expr {$x + 0.115}] [expr {max($edge, $y + 0.115)}]
    rect metal1 [expr {min($x, [gatex $x0 $l $finger])}] [expr {$y - 0.115}] \
        [expr {max($x, [gatex $x0 $l $finger])}] [expr {$y + 0.115}]
}

# strip i run on metal 1 from the diffusion edge to height y
proc extend {w l x0 yb i y} {
    set x [strip $x0 $l $i]
    set edge [expr {$y > $yb ? $yb + $w - 0.1 : $yb + 0.1}]
    rect metal1 [expr {$x - 0.115}] [expr {min($edge, $y)}] [expr {$x + 0.115}] [expr {max($edge, $y)}]
}

# vias on strips, joined by a metal 2 track at height y
proc track {l x0 y strips {x1 {}} {x2 {}}} {
    set xs {}
    foreach i $strips { lappend xs [strip $x0 $l $i]; via [lindex $xs end] $y }
    if {$x1 ne {}} { lappend xs $x1 }
    if {$x2 ne {}} { lappend xs $x2 }
    hline metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}


proc pad {x y0 y1 half net} {
    rect metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    pin metal2 $x [expr {($y0 + $y1) / 2.0}] $net
}

snap internal
load blora_buffer

# EDGE LINES
# metal 2 from the pads on the bottom edge up the left side
set vssx 1.0
set pbx 1.9
set enax 3.1
set enabx 4.3
set nbx 5.0
set outx 9.0
set inpx 59.3
set innx 60.5
set top 65.0
set vddx 46.0

# SECOND-STAGE SINK XN7
# five fingers of W=26 between end dummies, VSS on the odd strips, OUT on the even ones
# Every dummy has its gate on its own strips, which LVS drops as a shorted device.
set n7x 5.8
set n7y 15.2
mos nfet_g5v0d10v5 26 4 7 $n7x $n7y bottom
gateline nfet 26 4 $n7x $n7y bottom 1 5
tie nfet 26 4 $n7x $n7y bottom 0 0
tie nfet 26 4 $n7x $n7y bottom 7 6
set nby [pady nfet 26 $n7y bottom]
foreach i {0 1 3 5} { extend 26 4 $n7x $n7y $i 41.95 }
track 4 $n7x [expr {$n7y + 0.6}] {2 4 6 7} $outx

# NB passes under the left dummy's gate contact on metal 1 to the line up to XPFS
set linky 14.465
rect metal1 $nbx [expr {$linky - 0.115}] 10.9 [expr {$linky + 0.115}]
rect metal1 10.3 [expr {$linky - 0.115}] 10.9 $nby
via $nbx $linky

# SECOND-STAGE SOURCE XP6
# sixteen fingers of W=12.5 between end dummies, VDD on the odd strips, OUT on the even ones
set p6x 5.8
set p6y 44.2
mos pfet_g5v0d10v5 12.5 1 18 $p6x $p6y bottom
gateline pfet 12.5 1 $p6x $p6y bottom 1 16
tie pfet 12.5 1 $p6x $p6y bottom 0 0
tie pfet 12.5 1 $p6x $p6y bottom 18 17
set g2y [pady pfet 12.5 $p6y bottom]
foreach i {0 1 3 5 7 9 11 13 15 17 18} { extend 12.5 1 $p6x $p6y $i 57.45 }
track 1 $p6x [expr {$p6y + 0.6}] {2 4 6 8 10 12 14 16}
set outtopx [strip $n7x 4 2]
vline metal2 $outtopx [expr {$n7y + 0.6}] [expr {$p6y + 0.6}]
via [gatex $p6x 1 16] $g2y
set spinex 30.0
hline metal2 [gatex $p6x 1 16] $spinex $g2y

# OUT DOWN TO ITS PAD
vline metal2 $outx 0 [expr {$n7y + 0.6}]
pad $outx 0 1.2 0.8 OUT

# TAIL ARRAY
# two rows of five tail units about the diode row, a dummy at each end of every row
# The upper rows turn their gate contacts down, so that NB runs from row to row on short
# metal 1 straps and the top row's VSS strips rise to the tap bar under XN7.
set tailx 12.4
set nx [strip $tailx 4 2]
mos nfet_g5v0d10v5 2 4 7 $tailx 3.0 top
gateline nfet 2 4 $tailx 3.0 top 1 5
tie nfet 2 4 $tailx 3.0 top 0 0
tie nfet 2 4 $tailx 3.0 top 7 6
foreach i {0 1 3 5} { extend 2 4 $tailx 3.0 $i 1.95 }
track 4 $tailx 4.5 {2 4 6 7} 44.78

mos nfet_g5v0d10v5 2 4 3 $nx 7.0 bottom
padwire [gatex $nx 4 1] [gatex $nx 4 2] [pady nfet 2 7.0 bottom]
tie nfet 2 4 $nx 7.0 bottom 0 0
tie nfet 2 4 $nx 7.0 bottom 3 2
track 4 $nx 7.5 {0 1} 11.6
vline metal1 [gatex $nx 4 1] [pady nfet 2 3.0 top] [pady nfet 2 7.0 bottom]

mos nfet_g5v0d10v5 2 4 7 $tailx 11.0 bottom
gateline nfet 2 4 $tailx 11.0 bottom 1 5
tie nfet 2 4 $tailx 11.0 bottom 0 0
tie nfet 2 4 $tailx 11.0 bottom 7 6
foreach i {2 3} { extend 2 4 $nx 7.0 $i [pady nfet 2 11.0 bottom] }
track 4 $tailx 12.5 {2 4 6 7} 44.78
foreach i {0 1 3 5} {
    extend 2 4 $tailx 11.0 $i 14.0
    rect mcon [expr {[strip $tailx 4 $i] - 0.085}] 13.765 [expr {[strip $tailx 4 $i] + 0.085}] 13.935
}
vline metal1 [gatex $tailx 4 3] [pady nfet 2 11.0 bottom] $nby
vline metal2 11.6 1.95 7.5
via 11.6 1.95

# INPUT PAIR
# ABBA, two fingers of W=30 a side between end dummies
set pairx 38.2
set pairy 15.2
mos nfet_g5v0d10v5 30 3 6 $pairx $pairy bottom
gateline nfet 30 3 $pairx $pairy bottom 2 3
tie nfet 30 3 $pairx $pairy bottom 0 0
tie nfet 30 3 $pairx $pairy bottom 6 5
set padline [pady nfet 30 $pairy bottom]
set inpy 14.2
foreach i {1 4} {
    vline metal1 [gatex $pairx 3 $i] $inpy $padline
}
hline metal1 [gatex $pairx 3 1] $inpx $inpy
via $inpx $inpy
vline metal2 $inpx 0 $inpy
pad $inpx 0 1.0 0.3 INP
via [strip $pairx 3 3] $padline
hline metal2 [strip $pairx 3 3] $innx $padline
vline metal2 $innx 0 $padline
pad $innx 0 1.0 0.3 INN
track 3 $pairx [expr {$pairy + 0.6}] {2 4}
vline metal2 44.78 4.5 [expr {$pairy + 0.6}]
track 3 $pairx [expr {$pairy + 29.4}] {0 1 5 6} $spinex
extend 30 3 $pairx $pairy 3 [pady pfet 2 47.5 bottom]

# MIRROR LOAD
# two rows, A (XP3, MIR) and B (XP4, G2) crossed between them, a dummy at each end
set mirx 30.6
mos pfet_g5v0d10v5 2 8 4 $mirx 47.5 bottom
gateline pfet 2 8 $mirx 47.5 bottom 0 2
extend 2 8 $mirx 47.5 1 [pady pfet 2 47.5 bottom]
tie pfet 2 8 $mirx 47.5 bottom 0 0
tie pfet 2 8 $mirx 47.5 bottom 4 3
track 8 $mirx 49.0 {3 4}
vline metal2 [strip $mirx 8 3] [expr {$pairy + 29.4}] 49.0
mos pfet_g5v0d10v5 2 8 4 $mirx 51.0 top
gateline pfet 2 8 $mirx 51.0 top 1 3
extend 2 8 $mirx 51.0 3 [pady pfet 2 51.0 top]
tie pfet 2 8 $mirx 51.0 top 4 3
tie pfet 2 8 $mirx 51.0 top 0 0
track 8 $mirx 51.5 {0 1} $spinex
extend 2 8 $mirx 47.5 2 50.25
extend 2 8 $mirx 51.0 2 50.25
via 43.0 [pady pfet 2 47.5 bottom]
via 43.0 [pady pfet 2 51.0 top]
vline metal2 43.0 [pady pfet 2 47.5 bottom] [pady pfet 2 51.0 top]

# FEEDS AND SWITCHES
# XPFS, the two feed units between end dummies, XPG2
set feedy 58.2
mos pfet_g5v0d10v5 2 0.5 1 5.0 $feedy top
mos pfet_g5v0d10v5 2 4 4 6.6 $feedy top
mos pfet_g5v0d10v5 1 0.5 1 24.8 $feedy top
gateline pfet 2 4 6.6 $feedy top 1 2
tie pfet 2 4 6.6 $feedy top 0 0
tie pfet 2 4 6.6 $feedy top 4 3
extend 2 4 6.6 $feedy 2 57.45
extend 1 0.5 24.8 $feedy 0 57.45
via 5.79 [expr {$feedy + 1.5}]
track 4 6.6 [expr {$feedy + 1.5}] {0 1 3 4} 5.79
vline metal2 $nbx $linky [expr {$feedy + 0.5}]
via $nbx [expr {$feedy + 0.5}]
via 25.59 [expr {$feedy + 0.5}]
hline metal2 25.59 $spinex [expr {$feedy + 0.5}]

# SWITCHES ON OUT AND NB
mos nfet_g5v0d10v5 2 0.5 1 6.6 3.0 top
mos nfet_g5v0d10v5 1 0.5 1 9.9 4.0 top
extend 2 0.5 6.6 3.0 0 1.95
extend 1 0.5 9.9 4.0 0 1.95
via 7.39 3.5
hline metal2 7.39 $outx 3.5
via 10.69 4.5
vline metal2 10.69 4.5 $nby
via 10.69 $nby
rect metal1 [gatex 6.6 0.5 0] 5.16 [gatex 9.9 0.5 0] 5.39
via [gatex 6.6 0.5 0] [pady nfet 2 3.0 top]

# CONTROL LINES
set enaby [pady pfet 2 $feedy top]
vline metal2 $enabx 0 $enaby
hline metal2 $enabx [gatex 6.6 0.5 0] [pady nfet 2 3.0 top]
hline metal2 $enabx [gatex 5.0 0.5 0] $enaby
via [gatex 5.0 0.5 0] $enaby
pad $enabx 0 1.0 0.3 ENA_B
set enay 61.5
vline metal1 [gatex 24.8 0.5 0] [pady pfet 1 $feedy top] $enay
via [gatex 24.8 0.5 0] $enay
vline metal2 $enax 0 $enay
hline metal2 $enax [gatex 24.8 0.5 0] $enay
pad $enax 0 1.0 0.3 ENA
set pby 62.4
vline metal1 15.0 $enaby $pby
via 15.0 $pby
vline metal2 $pbx 0 $pby
hline metal2 $pbx 15.0 $pby
pad $pbx 0 1.0 0.3 PB

# MILLER CAPACITOR
# A column of two cap_mim_m3_1 units, OUT on metal 3 and G2 on metal 4, under two cap_mim_m3_2
# units, G2 on metal 4 and OUT on metal 5. The upper plate covers the lower one's contacts, as
# the stacking rule asks, and the lower units are flipped so that their OUT contact strip on
# metal 4 lies on the side away from the upper units' own contact.
set capy 31.83
foreach x {2.3 33.63} {
    cell cap_mim_m3_1 [expr {$x + 12.435}] $capy w 26.33 l 26.33 nx 1 ny 2
    sideways
    cell cap_mim_m3_2 [expr {$x + 14.54}] $capy w 25.93 l 25.93 nx 1 ny 2
}
rect metal3 0.64 4.5 60.16 59.16

# G2 joined above the array on metal 4, down to the spine on metal 2
foreach {x0 x1} {2.8 30.8 34.1 62.1} { rect metal4 $x0 59.0 $x1 60.2 }
rect metal4 2.8 60.1 62.1 61.0
viastack $spinex 60.7

# OUT: the upper plates' metal 5 joined below the array and dropped onto the left contact
# strip, the lower plates' metal 3 dropped onto the OUT line
foreach {x0 x1} {2.61 28.38 33.94 59.71} { rect metal5 $x0 0.2 $x1 5.1 }
rect metal5 0.3 0.2 59.71 1.8
rect metal4 0.45 0.3 1.65 3.0
rect metal4 0.64 2.9 1.16 3.95
rect via4 0.46 0.41 1.64 1.59
rect metal3 8.7 2.45 9.3 4.6
rect via2 8.8 2.55 9.2 2.95
rect metal2 8.7 2.45 9.3 3.05

# G2 SPINE
vline metal2 $spinex $g2y 60.7

# WELLS AND RAILS
# VSS on p-tap strips below the tail array and above XN7, VDD on n-tap strips above XP6
# and between the mirror rows
foreach {x0 x1 y} [list 5.5 43.5 1.95 5.5 37.2 41.95] {
    tapbar mvptap $x0 [expr {$y - 0.35}] $x1 [expr {$y + 0.35}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $vssx [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    via $vssx $y
}
# Latch-up: every n-diffusion within 15 um of a tap. Bars on local interconnect below XN7 and
# about the pair, all to VSS.
tapbar mvptap 5.5 13.55 36.3 14.15
rect mcon 5.7 13.765 6.0 13.935
rect metal1 $vssx 13.7 6.1 14.0
via $vssx 13.85
tapbar mvptap 36.6 15.5 37.2 46.2
tapbar mvptap 36.6 45.6 59.25 46.2
tapbar mvptap 58.65 15.5 59.25 46.2
rect nwell 4.4 42.8 30.3 61.0
rect nwell 30.2 46.6 64.3 54.6
foreach {x0 x1 y} [list 5.5 29.5 57.45 31.0 63.8 50.25] {
    rect mvntap $x0 [expr {$y - 0.35}] $x1 [expr {$y + 0.35}]
    rect locali $x0 [expr {$y - 0.35}] $x1 [expr {$y + 0.35}]
    rect mvntapc [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
}
rect metal1 29.5 57.15 46.2 57.75
via $vddx 57.45

# SUPPLY PADS
vline metal2 $vssx 1.95 $top
pad $vssx [expr {$top - 1.0}] $top 1.0 VSS
vline metal2 $vddx 50.25 $top
via $vddx 50.25
pad $vddx [expr {$top - 1.0}] $top 1.0 VDD

gds write build/gds/blora_buffer.gds
quit -noprompt

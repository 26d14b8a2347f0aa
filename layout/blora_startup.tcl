# NMOS ROWS
# Row 1 holds the timer sink and the kick pull-down on one diffusion, row 2 the kick, the
# disable switches and the kick mirror diode. Each strip drops on metal 1 to its track below
# the row, or to the substrate tie rail.
set row1 1.9
set row2 7.0
set y1 3.8
set y2 9.5

# port columns on metal 1, pads at the top
set column {KG 24.7 RUN 25.5 ENA_B 26.7 PB 27.9 NG 29.1}
set top 22.6

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc drop {x yb y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.13}] [expr {$x + 0.115}] [expr {$yb + 0.1}]
    via $x $y
}
proc tie {x yb rail} {
    rect metal1 [expr {$x - 0.115}] [expr {$rail - 0.1}] [expr {$x + 0.115}] [expr {$yb + 0.1}]
}

snap internal
load blora_startup
array set col $column

# SUBSTRATE TIE RAILS
tap mvptap 0.9 [expr {$row1 - 0.6}] 22.8 $row1
tap mvptap 0.9 [expr {$row2 - 0.6}] 15.4 $row2
vline metal1 1.1 [expr {$row1 - 0.6}] $row2

# ROW 1
# XSK (RUN to VSS, L=16) and XKD (KG to VSS) share the VSS strip, gates on NG
fet nfet_g5v0d10v5 2 16 1 2.0 $y1
fet nfet_g5v0d10v5 2 4 1 18.29 $y1
drop 2.0 $y1 2.5
tie 18.29 $y1 $row1
drop 22.58 $y1 3.2
hline metal2 2.0 $col(RUN) 2.5
hline metal2 22.58 $col(KG) 3.2
set gate [expr {$y1 + 2.275}]
rect metal1 2.165 [expr {$gate - 0.115}] 22.415 [expr {$gate + 0.115}]
via 22.3 $gate
hline metal2 22.3 $col(NG) $gate
lappend reach(RUN) 2.5
lappend reach(KG) 3.2
lappend reach(NG) $gate

# ROW 2
# XK (PB to VSS, L=10) and XCLR (VSS to RUN) share the VSS strip; XKOFF, then the diode XKC
fet nfet_g5v0d10v5 1 10 1 2.0 $y2
fet nfet_g5v0d10v5 1 0.5 1 12.29 $y2
fet nfet_g5v0d10v5 1 0.5 1 13.67 $y2
fet nfet_g5v0d10v5 2 1 1 15.05 [expr {$y2 - 1.0}]
drop 2.0 $y2 7.7
tie 12.29 $y2 $row2
drop 13.08 $y2 8.3
drop 13.67 $y2 8.9
tie 14.46 $y2 $row2
tie 15.05 [expr {$y2 - 1.0}] $row2
via 16.34 8.9
hline metal2 2.0 $col(PB) 7.7
hline metal2 13.08 $col(RUN) 8.3
hline metal2 11.9 $col(KG) 8.9
set gate [expr {$y2 + 1.275}]
# XK gate down to the KG track
via 11.9 $gate
vline metal2 11.9 8.9 $gate
# XCLR and XKOFF gates on ENA_B
rect metal1 12.455 [expr {$gate - 0.115}] 14.295 [expr {$gate + 0.115}]
via 14.2 $gate
hline metal2 14.2 $col(ENA_B) $gate
# XKC gate onto its drain
rect metal1 16.0 [expr {$gate - 0.4}] 16.455 [expr {$gate + 0.115}]
lappend reach(PB) 7.7
lappend reach(RUN) 8.3
lappend reach(KG) 8.9
lappend reach(ENA_B) $gate

# PMOS
# XDE (VDD to DS, L=20) with the detector XDT (DS to KG, W=10) beside it, XCH (VDD to RUN) above
set y3 11.4
rect nwell 0.35 11.0 24.6 21.75
tap mvntap 0.8 $y3 1.3 15.4
vline metal1 0.4 0.5 19.16
fet pfet_g5v0d10v5 1 20 1 1.9 $y3
fet pfet_g5v0d10v5 10 1 1 22.78 $y3
fet pfet_g5v0d10v5 2 4 1 1.9 13.4
rect metal1 0.4 [expr {$y3 + 0.1}] 2.015 [expr {$y3 + 0.9}]
rect metal1 0.4 13.6 2.015 15.2
# second tie beside the detector, within latch-up reach of it
tap mvntap 21.0 13.6 21.5 21.0
via 21.25 19.0
via 0.4 19.0
hline metal2 0.4 21.25 19.0
rect metal1 22.075 [expr {$y3 + 0.1}] 22.895 [expr {$y3 + 0.9}]
# XDE gate on ENA_B
via 21.8 12.72
hline metal2 21.8 $col(ENA_B) 12.72
# XCH drain on RUN, gate on PB
via 6.19 14.0
hline metal2 6.19 $col(RUN) 14.0
via 5.8 15.72
hline metal2 5.8 $col(PB) 15.72
# XDT drain on KG, gate on RUN along metal 1
via 24.07 17.0
hline metal2 24.07 $col(KG) 17.0
rect metal1 22.945 21.605 $col(RUN) 21.835
lappend reach(ENA_B) 12.72
lappend reach(RUN) 14.0
lappend reach(PB) 15.72
lappend reach(KG) 17.0

# TIMER CAPACITOR
# Top plate (RUN) out on metal 4 to the row 1 RUN track, bottom plate (VSS) onto the row 2 rail.
# The cell's origin is the middle of its metal 3, which includes the plate contact on the right.
set capx 9.0
set capy 6.0
cell cap_mim_m3_1 $capx $capy w 8 l 8
rect metal4 2.3 2.2 [expr {$capx - 4.4}] 2.8
viastack 2.6 2.5
set platex [expr {$capx + 4.0}]
set platey [expr {$row2 - 0.3}]
rect via2 [expr {$platex - 0.2}] [expr {$platey - 0.2}] [expr {$platex + 0.2}] [expr {$platey + 0.2}]
rect metal2 [expr {$platex - 0.3}] [expr {$platey - 0.3}] [expr {$platex + 0.3}] [expr {$platey + 0.3}]
via $platex $platey

# COLUMNS AND PORTS
foreach {net x} $column {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    if {$net ne "KG"} { set high [expr {$top - 0.35}] }
    vline metal1 $x [expr {$low - 0.16}] [expr {$high + 0.16}]
    foreach y $reach($net) { via $x $y }
    if {$net ne "KG"} {
        via $x [expr {$top - 0.35}]
        rect metal2 [expr {$x - 0.3}] [expr {$top - 0.7}] [expr {$x + 0.3}] $top
        pin metal2 $x [expr {$top - 0.35}] $net
    }
}

# SUPPLY PADS
rect metal2 0 0 2.0 1.0
via 0.4 0.5
pin metal2 1.0 0.5 VDD
rect metal2 2.6 0 4.6 1.0
via 3.6 0.5
rect metal1 3.485 0.37 3.715 [expr {$row1 - 0.3}]
pin metal2 3.6 0.5 VSS

gds write build/gds/blora_startup.gds
quit -noprompt

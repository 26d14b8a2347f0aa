# GATE COLUMNS
# kind, input, output, NMOS W L, PMOS W L. An input is a bottom pad or the column to the left.
set columns {
    {inv EN       ENA_B  1 1   2 1}
    {inv left     ENA    2 0.5 4 0.5}
    {nand left    BENA_B 1 1   1 1}
    {inv left     BENA   1 0.5 2 0.5}
    {inv MODE     LP_B   1 1   2 1}
    {inv left     LP     1 0.5 2 0.5}
    {inv TRIM0    TBB0   1 1   2 1}
    {inv left     TB0    1 0.5 2 0.5}
    {inv TRIM1    TBB1   1 1   2 1}
    {inv left     TB1    1 0.5 2 0.5}
    {inv TRIM2    TBB2   1 1   2 1}
    {inv left     TB2    1 0.5 2 0.5}
    {inv TRIM3    TBB3   1 1   2 1}
    {inv left     TB3    1 0.5 2 0.5}
    {inv TRIM4    TBB4   1 1   2 1}
    {inv left     TB4    1 0.5 2 0.5}
    {inv TRIM5    TBB5   1 1   2 1}
    {inv left     TB5    1 0.5 2 0.5}
}

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# PMOS with its gate contacts below the diffusion, facing the NMOS row
proc pfet {w l nf x0 yb} {
    cell pfet_g5v0d10v5 [expr {$x0 + $nf * ($l + 0.29) / 2.0}] [expr {$yb + $w / 2.0 - 0.18}] \
        w $w l $l nf $nf guard 0 topc 0 botc 1
}

proc pad {x y0 y1 net} {
    rect metal2 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
    pin metal2 $x [expr {($y0 + $y1) / 2.0}] $net
}

snap internal
load blora_ctrl

# Rows: NMOS diffusion from 2.6 um, PMOS diffusion from 7.4 um. Between the rows the gate
# straps rise on metal 1 and the jogs run at two heights.
set yn 2.6
set yp 7.4
set jogy 5.45
set runy 6.3
set top 14.0
set x0 6.5

# GATES
set xs $x0
set previous {}
foreach column $columns {
    lassign $column kind input output nw nl pw pl
    set p [expr {$nl + 0.29}]
    set nf [expr {$kind eq "nand" ? 2 : 1}]
    if {$kind eq "nand"} { set xs [expr {$xs + 0.6}] }

    fet nfet_g5v0d10v5 $nw $nl $nf $xs $yn
    pfet $pw $pl $nf $xs $yp
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$xs + ($i + 0.5) * $p}]
    }
    foreach xg $gates {
        vline metal1 $xg [expr {$yn + $nw + 0.16}] [expr {$yp - 0.205}]
    }

    # sources to the rails
    if {$kind eq "inv"} {
        set nsource [list $xs]
        set psource [list $xs]
        set nout [expr {$xs + $p}]
        set pout $nout
    } else {
        set nsource [list $xs]
        set psource [list $xs [expr {$xs + 2 * $p}]]
        set nout [expr {$xs + 2 * $p}]
        set pout [expr {$xs + $p}]
    }
    foreach x $nsource {
        rect metal1 [expr {$x - 0.115}] 1.6 [expr {$x + 0.115}] [expr {$yn + 0.1}]
    }
    foreach x $psource {
        rect metal1 [expr {$x - 0.115}] [expr {$yp + $pw - 0.1}] [expr {$x + 0.115}] 12.25
    }

    # output up to its pad on the top edge
    via $nout [expr {$yn + $nw / 2.0}]
    via $pout [expr {$yp + $pw / 2.0}]
    if {$nout == $pout} {
        vline metal2 $nout [expr {$yn + $nw / 2.0}] $top
    } else {
        vline metal2 $nout [expr {$yn + $nw / 2.0}] $runy
        hline metal2 $pout $nout $runy
        vline metal2 $pout $runy $top
    }
    pad $pout [expr {$top - 1.0}] $top $output

    # input from the bottom edge, the column to the left, or RUN from the top edge
    set xg [lindex $gates end]
    if {$input eq "left"} {
        hline metal2 $previous [expr {$xg - 0.4}] $jogy
        via [expr {$xg - 0.4}] $jogy
        hline metal1 [expr {$xg - 0.4}] $xg $jogy
    } else {
        set xin [expr {$xs - 0.6}]
        vline metal2 $xin 0 $jogy
        via $xin $jogy
        hline metal1 $xin $xg $jogy
        pad $xin 0 1.0 $input
    }
    if {$kind eq "nand"} {
        set xrun [expr {$xs - 0.8}]
        vline metal2 $xrun $runy $top
        via $xrun $runy
        hline metal1 $xrun [lindex $gates 0] $runy
        pad $xrun [expr {$top - 1.0}] $top RUN
    }

    set previous $nout
    set xs [expr {$xs + $nf * $p + 1.6}]
}
set width [expr {$xs - 0.6}]

# RAILS
# VSS on a p-tap strip below the NMOS row, VDD on an n-tap strip above the PMOS row
rect mvptap 0.5 1.25 [expr {$width - 0.5}] 1.95
rect locali 0.5 1.25 [expr {$width - 0.5}] 1.95
rect mvptapc 0.7 1.515 [expr {$width - 0.7}] 1.685
rect mcon 0.7 1.515 [expr {$width - 0.7}] 1.685
rect metal1 0.5 1.3 [expr {$width - 0.5}] 1.9

rect nwell 0.1 6.2 [expr {$width - 0.1}] 13.0
rect mvntap 0.5 11.9 [expr {$width - 0.5}] 12.6
rect locali 0.5 11.9 [expr {$width - 0.5}] 12.6
rect mvntapc 0.7 12.165 [expr {$width - 0.7}] 12.335
rect mcon 0.7 12.165 [expr {$width - 0.7}] 12.335
rect metal1 0.5 11.95 [expr {$width - 0.5}] 12.55

# SUPPLY PADS
# VDD rises along the left edge to its rail, VSS drops straight onto its rail
rect metal2 0 0 2.0 1.0
rect metal2 0.5 0 1.5 12.6
via 0.7 12.25
via 1.3 12.25
pin metal2 1.0 0.5 VDD
rect metal2 2.6 0 4.6 1.9
foreach x {3.0 3.6 4.2} { via $x 1.6 }
pin metal2 3.6 0.5 VSS

gds write build/gds/blora_ctrl.gds
quit -noprompt

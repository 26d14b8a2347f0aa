proc microns {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [microns [expr {min($x0, $x1)}]] [microns [expr {min($y0, $y1)}]] \
        [microns [expr {max($x0, $x1)}]] [microns [expr {max($y0, $y1)}]]
    paint $layer
}
proc hline {layer x0 x1 y} { rect $layer $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}] }
proc vline {layer x y0 y1} { rect $layer [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1 }
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc pin {layer x y net} {
    box [microns $x] [microns $y] [microns $x] [microns $y]
    label $net FreeSans 0.2um 0 0 0 c $layer
}

# Generated cells are made once for each parameter set and placed by their origin.
set made {}
proc generated {type args} {
    global made
    set key [list $type {*}$args]
    if {![dict exists $made $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type scratch {*}$args
        dict set made $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    return [dict get $made $key]
}
proc cell {type x y args} {
    box 0 0 0 0
    getcell [generated $type {*}$args] child 0 0 parent [microns $x] [microns $y]
}
proc turned {type orient x y args} {
    box 0 0 0 0
    getcell [generated $type {*}$args] $orient child 0 0 parent [microns $x] [microns $y]
}

# MOS by its first strip and the bottom of its diffusion, gate contacts on the top or bottom
proc mos {type w l nf x0 yb side} {
    set lift [expr {[string match pfet* $type] ? 0.18 : 0.155}]
    if {$side eq "bottom"} { set lift [expr {-$lift}] }
    cell $type [expr {$x0 + $nf * ($l + 0.29) / 2.0}] [expr {$yb + $w / 2.0 + $lift}] \
        w $w l $l nf $nf guard 0 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]
}
proc strip {x0 l i} { return [expr {$x0 + $i * ($l + 0.29)}] }
proc gatex {x0 l i} { return [expr {$x0 + ($i + 0.5) * ($l + 0.29)}] }

# MOS by its first strip and the bottom of its diffusion, gate contacts on top
proc fet {type w l nf x0 yb} {
    set lift [expr {[string match pfet* $type] ? 0.18 : 0.155}]
    cell $type [expr {$x0 + $nf * ($l + 0.29) / 2.0}] [expr {$yb + $w / 2.0 + $lift}] \
        w $w l $l nf $nf guard 0 topc 1 botc 0
}

# tap bar with its contacts on local interconnect
proc tapbar {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    set inx [expr {min(0.2, ($x1 - $x0 - 0.17) / 2.0)}]
    set iny [expr {min(0.2, ($y1 - $y0 - 0.17) / 2.0)}]
    rect ${type}c [expr {$x0 + $inx}] [expr {$y0 + $iny}] [expr {$x1 - $inx}] [expr {$y1 - $iny}]
}

# tap with its contacts up to metal 1
proc tap {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect ${type}c [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect mcon [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect metal1 $x0 $y0 $x1 $y1
}

# tap ring with its contacts and local interconnect
proc ring {layer x0 y0 x1 y1 w} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
    rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
}
proc tapring {tap x0 y0 x1 y1 w cut} {
    ring $tap $x0 $y0 $x1 $y1 $w
    ring locali $x0 $y0 $x1 $y1 $w
    set inset [expr {($w - $cut) / 2.0}]
    ring ${tap}c [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] $cut
}

# metal 4 down to metal 1
proc viastack {x y} {
    foreach {layer half} {metal4 0.3 via3 0.2 metal3 0.3 via2 0.2 metal2 0.3} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    via $x $y
}


# metal 2 to metal 3, and metal 3 to metal 4
proc via2 {x y} {
    foreach {layer half} {metal3 0.3 via2 0.2 metal2 0.3} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
proc via3 {x y {pad 0.3}} {
    foreach {layer half} [list metal4 $pad via3 0.2 metal3 $pad] {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

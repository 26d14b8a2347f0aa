package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases model]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set temps {}
for {set t -40} {$t <= 125} {incr t 5} { lappend temps $t }

# KNOWN ANSWERS

test veb-known {Q1 fit recovers EG, NF, IS0 and XTI from a synthetic VEB at two currents} -body {
    set truth [dict create eg 1.12 nf 1.012 ln_is0 -39.5 xti 4.2]
    set points {}
    foreach t $temps {
        foreach current {3.9e-6 1.0e-6} {
            lappend points [list $t $current [fit::veb_at $truth $t $current]]
        }
    }
    set got [fit::veb $points]
    list [near [dict get $got eg] 1.12 1e-4] [near [dict get $got nf] 1.012 1e-4] \
        [near [dict get $got ln_is0] -39.5 1e-3] [near [dict get $got xti] 4.2 1e-3]
} -result {1 1 1 1}

test veb-sign {a VEB rising with temperature gives the opposite drift, not the same fit} -body {
    set truth [dict create eg 1.12 nf 1.0 ln_is0 -39.5 xti 4.2]
    set points {}
    foreach t $temps {
        foreach current {3.9e-6 1.0e-6} {
            set veb [fit::veb_at $truth $t $current]
            set at27 [fit::veb_at $truth 27 $current]
            lappend points [list $t $current [expr {2 * $at27 - $veb}]]
        }
    }
    set got [fit::veb $points]
    near [dict get $got eg] 1.12 0.1
} -result 0

test current-known {generator current fit recovers a quintic in ln I} -body {
    set truth {-16.1 0.21 -0.73 0.4 -0.2 0.1}
    set currents [lmap t $temps { fit::current_at $truth $t }]
    set got [fit::current $temps $currents]
    set worst 0.0
    foreach t $temps i $currents { set worst [expr {max($worst, abs([fit::current_at $got $t] / $i - 1))}] }
    list [expr {$worst < 1e-9}] [near [lindex $got 0] -16.1 1e-6] [near [lindex $got 2] -0.73 1e-4]
} -result {1 1 1}

# Stage terms built from known weights, then fitted
proc stage_points {stage truth} {
    global temps
    lassign $truth w d b e c0 c1 c2 c3
    set points {}
    foreach level {0 1 2 3 4 5 6} {
        foreach t $temps {
            set ut [expr {$::fit::k_q * ($t + 273.15)}]
            set dt [expr {$t - 27.0}]
            set unit [expr {1e-7 * (1 + 0.002 * $dt - 1e-5 * $dt * $dt)}]
            set trim [expr {0.98 - 6e-4 * $dt}]
            set units [expr {$stage == 3 ? 3 + $level * $trim : 4.0}]
            set ratio [expr {$stage == 3 ? 292 / 24.0 * (28.5 + $level * $trim) / $units : 82.0}]
            set source [expr {0.3 + 0.01 * $level + 0.0004 * $dt}]
            set volts [expr {$w * $ut * log(1 + $ratio) + $d * $ut * log($units) + $b * $source
                + $e * $ut * log($unit / 1e-7) + $c0 + $dt * ($c1 + $dt * ($c2 + $dt * $c3))}]
            lappend points [list $t $ratio $units $source $unit $volts]
        }
    }
    return $points
}

test stage3-known {stage 3 fit recovers its weights and departure} -body {
    set truth {0.95 0.12 0.0 0.3 -0.012 -8.6e-5 1.2e-7 -3e-10}
    set got [fit::stage 3 [stage_points 3 $truth]]
    set ok {}
    foreach value [lrange $got 0 7] expected $truth {
        lappend ok [near $value $expected [expr {1e-3 * max(abs($expected), 1e-6)}]]
    }
    list $ok [expr {[lindex $got end] < 1e-9}]
} -result {{1 1 1 1 1 1 1 1} 1}

test stage4-known {stage 4 fit recovers its body coefficient, with the logarithm's weight fixed at one} -body {
    set truth {1.0 0.0 0.009 -0.4 0.0012 -4.5e-5 1.4e-7 -3.6e-10}
    set got [fit::stage 4 [stage_points 4 $truth]]
    list [near [lindex $got 2] 0.009 1e-6] [near [lindex $got 3] -0.4 1e-4] [near [lindex $got 4] 0.0012 1e-6]
} -result {1 1 1}

test stage-factor-two {stage 3 with its logarithm doubled is fitted as doubled} -body {
    set got [fit::stage 3 [stage_points 3 {1.9 0.12 0.0 0.3 -0.012 -8.6e-5 1.2e-7 -3e-10}]]
    near [lindex $got 0] 1.9 1e-3
} -result 1

test offset-known {buffer offset: cubic at the fit supply and the mean supply slope} -body {
    set points {}
    foreach t $temps {
        set dt [expr {$t - 27.0}]
        foreach vdd {2.7 3.3 5.5} {
            lappend points [list $t $vdd [expr {1e-3 + 2e-6 * $dt - 3e-9 * $dt * $dt + 5e-5 * ($vdd - 3.3)}]]
        }
    }
    lassign [fit::offset $points 3.3] o0 o1 o2 o3 slope worst
    list [near $o0 1e-3 1e-9] [near $o1 2e-6 1e-11] [near $slope 5e-5 1e-9]
} -result {1 1 1}

test first-order-known {dead time and time constant from the 10% and 90% times} -body {
    set tau 20e-6
    set delay 5e-6
    lassign [fit::first_order [expr {$delay + $tau * log(1 / 0.9)}] [expr {$delay + $tau * log(10)}]] d t
    list [near $d $delay 1e-12] [near $t $tau 1e-12]
} -result {1 1}

# UNIT SHARES

set share_temps {}
for {set t -40} {$t <= 125} {incr t 15} { lappend share_temps $t }

test share-known {unit share fit recovers a cubic in T - 27 C} -body {
    set truth {1.36 -2.5e-3 7e-6 -2.2e-8}
    set ratios [lmap t $share_temps { fit::share_at $truth $t }]
    set got [fit::share $share_temps $ratios]
    list [near [lindex $got 0] 1.36 1e-9] [near [lindex $got 1] -2.5e-3 1e-9] [near [lindex $got 3] -2.2e-8 1e-12] \
        [expr {[lindex $got end] < 1e-9}] [near [fit::share_at $got 27] 1.36 1e-9]
} -result {1 1 1 1 1}

test share-factor-two {a doubled share is fitted as doubled} -body {
    set ratios [lmap t $share_temps { expr {2 * [fit::share_at {0.86 -6e-4 2e-6 -4.6e-9} $t]} }]
    near [fit::share_at [fit::share $share_temps $ratios] 27] 1.72 1e-9
} -result 1

test share-sign {a share rising with temperature gives a positive slope} -body {
    set ratios [lmap t $share_temps { fit::share_at {0.86 6e-4 0.0 0.0} $t }]
    near [lindex [fit::share $share_temps $ratios] 1] 6e-4 1e-9
} -result 1

test share-empty {no points is an error, not a zero share} -body {
    fit::share {} {}
} -returnCodes error -result {unit share: 0 ratios at 0 temperatures}

test share-count {a missing ratio is an error} -body {
    fit::share {-40 27 125} {0.9 0.86}
} -returnCodes error -result {unit share: 2 ratios at 3 temperatures}

test share-garbled {a share that is not a positive number is an error} -body {
    lmap bad {abc nan inf 0 -0.86} {
        list [catch {fit::share {-40 27 125} [list 0.9 $bad 0.82]}]
    }
} -result {1 1 1 1 1}

# MIRROR GROUPS

# PMOS lines of the core as Magic extracts them: a dummy, other feeds, a switch, the trim units,
# the F5 units (one with its channel reversed) and three series pairs on unnamed inner nodes,
# drawn with either terminal first
proc mirror_lines {} {
    set tail "sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58"
    set lines [list "X6 VDD VDD VDD VDD $tail w=2 l=4" "X12 VCORE PB VDD VDD $tail w=2 l=4" \
        "X18 t1 TBB1 g3 VDD $tail w=1 l=0.5" "X20 g3 PB VDD VDD $tail w=2 l=4"]
    for {set i 0} {$i < 6} {incr i} {
        lappend lines "X5$i t$i PB VDD VDD $tail w=2 l=4"
        lappend lines [expr {$i == 2 ? "X6$i VDD PB f5 VDD $tail w=2 l=4" : "X6$i f5 PB VDD VDD $tail w=2 l=4"}]
    }
    foreach pair {a b c} outer {"f5 PB net_a" "net_b PB f5" "f5 PB net_c"} inner {"net_a PB VDD" "VDD PB net_b" "net_c PB VDD"} {
        lappend lines "X7$pair $outer VDD $tail w=2 l=4" "X8$pair $inner VDD $tail w=2 l=4"
    }
    return $lines
}

proc edit_line {lines name from to} {
    lmap line $lines { expr {[string match "$name *" $line] ? [string map [list $from $to] $line] : $line} }
}

test mirror-known {trim units, F5 units and series pairs each land on their own measured node} -body {
    set deck [split [fit::mirror_groups [mirror_lines]] \n]
    list [llength $deck] [lsearch -all -inline -glob $deck "x53 *"] [llength [lsearch -all $deck "* f5_unit *"]] \
        [lrange [lsearch -inline -glob $deck "x7b *"] 1 3] [lrange [lsearch -inline -glob $deck "x8b *"] 1 3] \
        [llength [lsearch -all $deck "* f5_pairs *"]] [llength [lsearch -all $deck "* f5 *"]]
} -result {18 {{x53 h3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4}} 6 {net_b pb f5_pairs} {vdd pb net_b} 3 0}

test mirror-missing-inner {a pair without its device to VDD is an error} -body {
    fit::mirror_groups [lsearch -all -inline -not -glob [mirror_lines] "X8c *"]
} -returnCodes error -result {mirror device x7c on f5 is not the outer device of one series pair}

test mirror-missing-pair {a missing pair is an error} -body {
    fit::mirror_groups [lsearch -all -inline -not -glob [mirror_lines] "X?a *"]
} -returnCodes error -result {mirror: 4 devices in the pairs group, 6 expected}

test mirror-shared-inner {two outer devices on one inner node are an error} -body {
    fit::mirror_groups [edit_line [lsearch -all -inline -not -glob [mirror_lines] "X8c *"] X7c net_c net_a]
} -returnCodes error -result {mirror device x7c on f5 is not the outer device of one series pair}

test mirror-unit-open {an F5 unit whose other end is not VDD is an error, not a pair} -body {
    fit::mirror_groups [edit_line [mirror_lines] X61 VDD net_d]
} -returnCodes error -result {mirror device x61 on f5 is not the outer device of one series pair}

test mirror-size {a trim unit of half width is an error} -body {
    fit::mirror_groups [edit_line [mirror_lines] X54 w=2 w=1]
} -returnCodes error -result {mirror device x54 on t4 is W=1 L=4, not W=2 L=4}

test mirror-inner-size {a pair's inner device of another length is an error} -body {
    fit::mirror_groups [edit_line [mirror_lines] X8a l=4 l=8]
} -returnCodes error -result {mirror device x8a on net_a is W=2 L=8, not W=2 L=4}

test mirror-garbled {a device line without its length is an error} -body {
    fit::mirror_groups [edit_line [mirror_lines] X62 l=4 {}]
} -returnCodes error -result {mirror device x62 has no W or L}

test mirror-empty {no lines is an error} -body {
    fit::mirror_groups {}
} -returnCodes error -result {mirror: 0 devices in the trim group, 6 expected}

# WORST ERROR

test worst-first {the larger error wins when it comes second} -body {
    lassign [fit::worst {{-40 1.2300} {27 1.2300} {125 1.2300}} {{-40 1.2303} {27 1.2308} {125 1.2300}}] worst at
    list [near $worst 0.8e-3 1e-9] $at
} -result {1 27}

test worst-second {the larger error wins when it comes first, and its sign does not matter} -body {
    lassign [fit::worst {{-40 1.2300} {27 1.2300} {125 1.2300}} {{-40 1.2292} {27 1.2303} {125 1.2300}}] worst at
    list [near $worst 0.8e-3 1e-9] $at
} -result {1 -40}

test worst-mismatch {points at different temperatures are not compared} -body {
    fit::worst {{-40 1.23} {27 1.23}} {{-40 1.23} {35 1.23}}
} -returnCodes error -match glob -result {comparison: model at 27*}

test worst-count {a missing point is an error, not a smaller worst} -body {
    fit::worst {{-40 1.23} {27 1.23}} {{-40 1.23}}
} -returnCodes error -match glob -result {comparison: 2 model points against 1}

test box-tc {box TC over the span against VREF at 27 C, written with decimals} -body {
    near [fit::box_tc {{-40.00 1.2000} {27.00 1.2010} {125.00 1.2005}}] [expr {0.001 / 1.201 / 165 * 1e6}] 1e-9
} -result 1

test box-tc-no27 {a curve without 27 C has no box TC} -body {
    fit::box_tc {{-40 1.2} {125 1.2}}
} -returnCodes error -result {box TC: no point at 27 C}

# SIMULATION OUTPUT

test table-good {a wrdata table is read} -body {
    llength [fit::read_table [file join $cases generator_good] 3]
} -result 2

test table-missing {a missing table is an error} -body {
    fit::read_table [file join $cases no_such_file] 3
} -returnCodes error -match glob -result {no simulation output *}

test table-nan {a NaN in a table is an error} -body {
    fit::read_table [file join $cases generator_nan] 3
} -returnCodes error -match glob -result {*not a number: nan}

test table-short {a short row is an error} -body {
    fit::read_table [file join $cases generator_short] 3
} -returnCodes error -match glob -result {*line 2: 2 fields, 3 expected}

test table-empty {an empty table is an error} -body {
    fit::read_table [file join $cases generator_empty] 3
} -returnCodes error -match glob -result {*holds no points}

test log-good {echoed rows are read} -body {
    llength [fit::log_rows [file join $cases stack_good.log] stack 11]
} -result 2

test log-interleaved {a row cut by a note is an error} -body {
    fit::log_rows [file join $cases stack_interleaved.log] stack 11
} -returnCodes error -match glob -result {*stack row with 8 fields, 11 expected*}

test log-norows {a log without rows is an error} -body {
    fit::log_rows [file join $cases stack_norows.log] stack 11
} -returnCodes error -match glob -result {*no stack rows}

test log-missing {a missing log is an error} -body {
    fit::log_rows [file join $cases no_such.log] stack 11
} -returnCodes error -match glob -result {no simulation log *}

test driver-environment {the bench stops with an error outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set status [catch {exec tclsh [file join $root scripts model.tcl] 2>@1} output]
    array set ::env $saved
    list $status [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

cleanupTests

#!/usr/bin/env tclsh
# usage: tclsh scripts/model.tcl   (from the project's root, under signoff's command bench)

set root [pwd]
source [file join $root scripts model_fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} { puts stderr "model: $name is not set"; exit 2 }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
cd $work

set modes {0 1}
set mode_name {0 full 1 low}

# SIMULATION
# Writes DECK from a template in benches/model with its @TOKENS@ filled, and runs it. Any
# ngspice error stops the bench.
proc simulate {template deck tokens} {
    global root
    set text [string map $tokens [fit::read_text [file join $root benches model $template]]]
    if {[regexp {@[A-Z_]+@} $text token]} { error "$template: $token left unfilled" }
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    # Notes go to stderr and rows to stdout, kept apart so that they never interleave.
    set log [file rootname $deck].log
    set notes [file rootname $deck].err
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        error "ngspice $deck failed: $message (see $log)"
    }
    foreach file [list $log $notes] {
        foreach line [split [fit::read_text $file] \n] {
            if {[regexp -nocase {error|fatal|singular matrix|timestep too small|no convergence} $line]} {
                error "ngspice $deck: $line"
            }
        }
    }
}

proc check_running {name values floor} {
    set low [tcl::mathfunc::min {*}$values]
    if {$low < $floor} { error "$name: $low is below the running-state floor $floor" }
}

# The drawn core's own devices, taken from its extracted netlist
proc core_devices {pattern} {
    global netlist
    set text [fit::read_text $netlist]
    set start [string first "\n.subckt blora_core " [string tolower "\n$text"]]
    if {$start < 0} { error "no blora_core in $netlist" }
    set body [string range $text $start end]
    set body [string range $body 0 [string first "\n.ends" [string tolower $body]]]
    set lines {}
    foreach line [split [string map {"\n+" " "} $body] \n] {
        if {[regexp $pattern $line]} { lappend lines $line }
    }
    if {[llength $lines] == 0} { error "no device of blora_core matches $pattern" }
    return $lines
}

# Control-language form of the fitted unit current and PB gate voltage, for the decks'
# temperature loops
proc unit_lines {} {
    global unit gate
    set lines [list "let t0 = $::fit::t0"]
    foreach mode {0 1} {
        foreach name {a0 a1 a2 a3 a4 a5} value [dict get $unit $mode] {
            lappend lines "let ${name}_$mode = $value"
        }
        foreach name {b0 b1 b2 b3 b4 b5} value [dict get $gate $mode] {
            lappend lines "let ${name}_$mode = $value"
        }
    }
    return [join $lines \n]
}

set figures {}
proc figure {name value} {
    global figures
    lappend figures $name $value
}

# ARCHITECTURE
# Mirror units into each stage's up and down device at LEVEL (0 to 6) and MODE. TRIM is the
# current of one trim unit and PAIRS that of the three series pairs on F5 together, both in
# units, measured in the stack block against the mean F5 unit. A pair carries about half a unit,
# and its share differs between the modes by 7%.
proc up_units {stage low level trim pairs} {
    switch $stage {
        1 - 2 { return 4.0 }
        3 { return [expr {3.0 + $level * $trim}] }
        4 { return [expr {$low ? 2.0 : 4.0}] }
        5 { return [expr {$low ? 2.0 : 8.0 + $pairs}] }
    }
}
# Units through the down device: its own up units, every feed above it and the off trim units,
# which return into S2
proc down_units {stage level trim pairs} {
    switch $stage {
        1 { return [expr {35.0 + 6 * $trim + $pairs}] }
        2 { return [expr {31.0 + 6 * $trim + $pairs}] }
        3 { return [expr {27.0 + $level * $trim + $pairs}] }
        4 { return [expr {24.0 + $pairs}] }
        5 { return [expr {20.0 + $pairs}] }
    }
}
# Q1 carries stage 1's down current
proc q1_units {trim pairs} {
    return [down_units 1 0 $trim $pairs]
}
# S_up/S_down as drawn
set size_ratio [dict create 1 [expr {512 / 40.0}] 2 [expr {512 / 40.0}] 3 [expr {292 / 24.0}] \
    4 [expr {328 / 24.0}] 5 [expr {328 / 12.0}]]

# Control-language form of Q1's current in units against T - 27 C, both modes
proc q1_lines {} {
    global shares
    set lines {}
    foreach mode {0 1} {
        set offset 0.0
        foreach name {n0 n1 n2 n3} trim [dict get $shares $mode trim] pairs [dict get $shares $mode pairs] {
            lappend lines "let ${name}_$mode = [expr {[q1_units $trim $pairs] - $offset}]"
            set offset [q1_units 0.0 0.0]
        }
    }
    return [join $lines \n]
}

if {[catch {

    # GENERATOR
    simulate generator.sp generator.sp [list @HEADER@ $header @NETLIST@ $netlist @VDD@ $vdd]
    foreach mode $modes {
        set rows [fit::read_table generator_temp_lp$mode 3]
        set currents [fit::column $rows 1]
        dict set gate $mode [fit::polynomial [lmap t [fit::column $rows 0] { expr {($t + 273.15 - $::fit::t0) / $::fit::t0} }] [fit::column $rows 2] 5]
        check_running "generator current, [dict get $mode_name $mode]" $currents [expr {$mode ? 12.5e-9 : 50e-9}]
        dict set unit $mode [fit::current [fit::column $rows 0] $currents]
        set worst 0.0
        foreach t [fit::column $rows 0] i $currents {
            set worst [expr {max($worst, abs([fit::current_at [dict get $unit $mode] $t] / $i - 1))}]
        }
        figure ib_fit_pct_[dict get $mode_name $mode] [expr {100 * $worst}]
        set rows [fit::read_table generator_vdd_lp$mode 2]
        check_running "generator current against supply" [fit::column $rows 1] [expr {$mode ? 12.5e-9 : 50e-9}]
        dict set supply $mode [fit::supply [fit::column $rows 0] [fit::column $rows 1]]
    }

    # SCCT STACK
    set q1 [core_devices {(?i)pnp_05v5}]
    set q1 [regsub -all {(?i)\mVSS\M} [lindex $q1 0] 0]
    set stack [lmap line [core_devices {(?i)nfet_01v8}] { string tolower $line }]
    simulate stack.sp stack.sp [list @HEADER@ $header @UNIT@ [unit_lines] @STACK@ [join $stack \n] \
        @Q1@ $q1 @MIRROR@ [fit::mirror_groups [core_devices {(?i)pfet_g5v0d10v5}]] @VDD@ $vdd]
    set rows [fit::log_rows stack.log stack 11]
    if {[llength $rows] != 168} { error "stack: [llength $rows] points, 168 expected" }

    # UNIT SHARES
    set share_rows [fit::log_rows stack.log share 5]
    if {[llength $share_rows] != 168} { error "stack: [llength $share_rows] share points, 168 expected" }
    foreach mode $modes {
        set group_rows [lmap row $share_rows { expr {[lindex $row 0] == $mode ? $row : [continue]} }]
        foreach group {trim pairs} column {3 4} {
            set p [fit::share [fit::column $group_rows 2] [fit::column $group_rows $column]]
            dict set shares $mode $group [lrange $p 0 3]
            figure ${group}_units_[dict get $mode_name $mode] [format %.4f [fit::share_at $p 27.0]]
            figure ${group}_fit_pct_[dict get $mode_name $mode] [expr {100 * [lindex $p end] / [fit::share_at $p 27.0]}]
        }
    }

    # Q1
    simulate q1.sp q1.sp [list @HEADER@ $header @UNIT@ [unit_lines] @Q1_UNITS@ [q1_lines] @Q1@ $q1]
    set points {}
    foreach row [fit::log_rows q1.log q1 4] {
        lassign $row mode t current veb
        lappend points [list $t $current $veb]
    }
    if {[llength $points] != 68} { error "q1: [llength $points] points, 68 expected" }
    set q1_fit [fit::veb $points]
    figure q1_fit_mv [expr {1e3 * [dict get $q1_fit worst]}]

    # SCCT STAGES
    set stage_worst 0.0
    foreach mode $modes {
        foreach stage {1 2 3 4 5} {
            set points {}
            foreach row $rows {
                lassign $row low level t unit_amps
                if {$low != $mode} { continue }
                set source 0.0
                for {set k 1} {$k < $stage} {incr k} { set source [expr {$source + [lindex $row [expr {$k + 3}]]}] }
                set trim [fit::share_at [dict get $shares $low trim] $t]
                set pairs [fit::share_at [dict get $shares $low pairs] $t]
                set units [up_units $stage $low $level $trim $pairs]
                set ratio [expr {[dict get $size_ratio $stage] * [down_units $stage $level $trim $pairs] / $units}]
                lappend points [list $t $ratio $units $source $unit_amps [lindex $row [expr {$stage + 3}]]]
            }
            set p [fit::stage $stage $points]
            set stage_worst [expr {max($stage_worst, [lindex $p end])}]
            dict set stages $mode $stage [lrange $p 0 end-1]
        }
    }
    figure stage_fit_mv [expr {1e3 * $stage_worst}]

    # BUFFER
    simulate buffer.sp buffer.sp [list @HEADER@ $header @NETLIST@ $netlist @VDD@ $vdd @UNIT@ [unit_lines]]
    set rows [fit::log_rows buffer.log buffer 4]
    if {[llength $rows] != 72} { error "buffer: [llength $rows] points, 72 expected" }
    set offset_worst 0.0
    foreach mode $modes {
        set points [lmap row $rows {
            lassign $row low t supply_v volts
            expr {$low == $mode ? [list $t $supply_v $volts] : [continue]}
        }]
        set p [fit::offset $points $vdd]
        set offset_worst [expr {max($offset_worst, [lindex $p end])}]
        dict set offsets $mode [lrange $p 0 end-1]
    }
    figure offset_fit_mv [expr {1e3 * $offset_worst}]

    # START-UP AND MODE CHANGE
    simulate dynamics.sp dynamics.sp [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VDD@ $vdd @LEVEL@ 3]
    lassign [lindex [fit::log_rows dynamics.log dynamics 7] 0] start10 start90 tau_low tau_full
    lassign [fit::first_order $start10 $start90] delay tau_start
    foreach value [list $tau_low $tau_full] {
        if {$value <= 0} { error "dynamics: mode time constant $value s" }
    }
    figure start_delay_us [expr {1e6 * $delay}]
    figure start_tau_us [expr {1e6 * $tau_start}]
    figure mode_tau_low_us [expr {1e6 * $tau_low}]
    figure mode_tau_full_us [expr {1e6 * $tau_full}]

    # FIT FILE
    set handle [open blora_fit.txt w]
    foreach mode $modes {
        puts $handle "unit $mode [dict get $unit $mode] [dict get $supply $mode]"
    }
    puts $handle "vdd_fit $vdd"
    puts $handle "q1 [dict get $q1_fit eg] [dict get $q1_fit nf] [dict get $q1_fit ln_is0] [dict get $q1_fit xti]"
    foreach mode $modes {
        foreach stage {1 2 3 4 5} { puts $handle "stage $mode $stage [dict get $stages $mode $stage]" }
    }
    foreach mode $modes { puts $handle "share $mode [dict get $shares $mode trim] [dict get $shares $mode pairs]" }
    foreach mode $modes { puts $handle "offset $mode [dict get $offsets $mode]" }
    puts $handle "start [expr {1e9 * $delay}] [expr {1e9 * $tau_start}]"
    puts $handle "mode_tau [expr {1e9 * $tau_full}] [expr {1e9 * $tau_low}]"
    close $handle

    # MODEL IN ICARUS
    exec iverilog -g2012 -o blora_model [file join $root model blora.sv] [file join $root model tb_blora.sv] 2>@1
    exec vvp -n blora_model +vdd=$vdd +temp=$env(SIGNOFF_TEMP) +grid=1 > model.log 2>@1
    set model_rows [fit::log_rows model.log model 5]
    if {[llength $model_rows] != 182} { error "model: [llength $model_rows] points, 182 expected" }
    set start_settle [lindex [fit::log_rows model.log start_settle_us 1] 0 0]
    figure model_start_settle_us $start_settle

    # CHOSEN LEVEL
    # the level of the smallest box TC at full rate in the model, as a trim would choose it
    set best_tc 1e9
    for {set level 0} {$level <= 6} {incr level} {
        set points [lmap row $model_rows {
            lassign $row low l supply_v t volts
            expr {$low == 0 && $l == $level ? [list $t $volts] : [continue]}
        }]
        set tc [fit::box_tc $points]
        if {$tc < $best_tc} {
            set best_tc $tc
            set chosen $level
        }
    }
    figure chosen_level $chosen
    figure model_tc_full_ppm $best_tc

    # TRANSISTORS
    simulate reference.sp reference.sp [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VDD@ $vdd @LEVEL@ $chosen]
    # A mode with a point out of the running state gives no figure, and its row fails unmeasured.
    set reference {}
    foreach row [fit::log_rows reference.log reference 3] {
        lassign $row low t volts
        set key [list $low [expr {double($t)}]]
        if {[dict exists $reference $key]} { error "reference: two operating points at $t C, mode $low" }
        dict set reference $key $volts
    }
    # COMPARISON
    foreach mode $modes {
        set model_points [lmap row $model_rows {
            lassign $row low l supply_v t volts
            expr {$low == $mode && $l == $chosen ? [list $t $volts] : [continue]}
        }]
        set missing [lmap m $model_points {
            expr {[dict exists $reference [list $mode [expr {double([lindex $m 0])}]]] ? [continue] : [lindex $m 0]}
        }]
        if {[llength $missing] > 0} {
            puts "model: [dict get $mode_name $mode] has no running transistor point at $missing C"
            continue
        }
        set transistor_points [lmap m $model_points { list [lindex $m 0] [dict get $reference [list $mode [expr {double([lindex $m 0])}]]] }]
        lassign [fit::worst $model_points $transistor_points] worst at
        figure err_[dict get $mode_name $mode]_mv [expr {1e3 * $worst}]
        foreach m $model_points t $transistor_points {
            lassign $m temp model_v
            puts [format "table %d %7.1f %.5f %.5f %+.3f" $mode $temp $model_v [lindex $t 1] [expr {1e3 * ($model_v - [lindex $t 1])}]]
        }
        figure transistor_tc_[dict get $mode_name $mode]_ppm [fit::box_tc $transistor_points]
    }

}  message]} {
    puts "model: $message"
    exit 1
}

foreach {name value} $figures { puts "$name = $value" }

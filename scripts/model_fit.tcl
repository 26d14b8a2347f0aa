namespace eval fit {
    variable k_q 8.617333262e-5
    variable t0 300.15
}

# SIMULATION OUTPUT
proc fit::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A wrdata file: one row a point, COLUMNS numbers a row. A missing, empty, short or
# non-numeric file is an error, never an empty fit.
proc fit::read_table {path columns} {
    if {![file readable $path]} { error "no simulation output $path" }
    set text [read_text $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number: [llength $fields] fields, $columns expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
                error "$path line $number: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} { error "$path holds no points" }
    return $rows
}

proc fit::column {rows index} {
    return [lmap row $rows { lindex $row $index }]
}

# Rows that a deck echoed into its log as "TAG field...", each with COLUMNS numbers
proc fit::log_rows {log tag columns} {
    if {![file readable $log]} { error "no simulation log $log" }
    set text [read_text $log]
    set rows {}
    foreach line [split $text \n] {
        if {[catch {lindex $line 0} first] || $first ne $tag} { continue }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $columns} { error "$log: $tag row with [llength $fields] fields, $columns expected: $line" }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "$log: not a number in: $line"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} { error "$log: no $tag rows" }
    return $rows
}

# LINEAR LEAST SQUARES
# Normal equations on scaled columns, solved by Gaussian elimination with pivoting.
proc fit::lsq {regressors values} {
    set count [llength $values]
    set size [llength [lindex $regressors 0]]
    if {$count < $size} { error "least squares: $count points for $size parameters" }
    set scale {}
    for {set j 0} {$j < $size} {incr j} {
        set largest 0.0
        foreach row $regressors { set largest [expr {max($largest, abs([lindex $row $j]))}] }
        if {$largest == 0.0} { error "least squares: regressor $j is zero at every point" }
        lappend scale $largest
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} { set a($i,$j) 0.0 }
    }
    foreach row $regressors value $values {
        set scaled [lmap x $row s $scale { expr {$x / $s} }]
        for {set i 0} {$i < $size} {incr i} {
            set xi [lindex $scaled $i]
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $xi * [lindex $scaled $j]}]
            }
            set a($i,$size) [expr {$a($i,$size) + $xi * $value}]
        }
    }
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i [expr {$col + 1}]} {$i < $size} {incr i} {
            if {abs($a($i,$col)) > abs($a($pivot,$col))} { set pivot $i }
        }
        if {abs($a($pivot,$col)) < 1e-12 * $count} { error "least squares: singular at parameter $col" }
        if {$pivot != $col} {
            for {set j 0} {$j <= $size} {incr j} {
                set swap $a($col,$j)
                set a($col,$j) $a($pivot,$j)
                set a($pivot,$j) $swap
            }
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $col} { continue }
            set factor [expr {$a($i,$col) / $a($col,$col)}]
            for {set j $col} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($col,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {$a($i,$size) / $a($i,$i) / [lindex $scale $i]}]
    }
    return $solution
}

proc fit::residual {regressors values solution} {
    set worst 0.0
    foreach row $regressors value $values {
        set model 0.0
        foreach x $row p $solution { set model [expr {$model + $x * $p}] }
        set worst [expr {max($worst, abs($model - $value))}]
    }
    return $worst
}

# GENERATOR CURRENT
# ln I_B as a quintic in x = (T - T0)/T0. In low power the generator's current turns up
# above 110 C, which a cubic misses by over 1%.
proc fit::current {temps currents} {
    variable t0
    set regressors {}
    set values {}
    foreach temp $temps current $currents {
        if {$current <= 0} { error "generator current $current A at $temp C is not positive" }
        set x [expr {($temp + 273.15 - $t0) / $t0}]
        lappend regressors [list 1.0 $x [expr {$x ** 2}] [expr {$x ** 3}] [expr {$x ** 4}] [expr {$x ** 5}]]
        lappend values [expr {log($current)}]
    }
    return [lsq $regressors $values]
}

proc fit::current_at {coefficients temp} {
    variable t0
    set x [expr {($temp + 273.15 - $t0) / $t0}]
    set value 0.0
    foreach a [lreverse $coefficients] { set value [expr {$value * $x + $a}] }
    return [expr {exp($value)}]
}

# Coefficients of a polynomial of DEGREE in X through the points
proc fit::polynomial {xs values degree} {
    set regressors [lmap x $xs {
        set row {}
        for {set d 0} {$d <= $degree} {incr d} { lappend row [expr {$x ** $d}] }
        set row
    }]
    return [lsq $regressors $values]
}

# Supply coefficient of ln I_B, per volt, from a sweep at one temperature
proc fit::supply {volts currents} {
    set regressors [lmap v $volts { list 1.0 $v }]
    set values [lmap i $currents { expr {log($i)} }]
    return [lindex [lsq $regressors $values] 1]
}

# UNIT SHARE
# Current of a mirror group in units, as a cubic in dT = T - 27 C, from its measured ratios to a
# unit at each point. Returns {c0 c1 c2 c3 worst}.
proc fit::share {temps ratios} {
    if {[llength $temps] == 0 || [llength $temps] != [llength $ratios]} {
        error "unit share: [llength $ratios] ratios at [llength $temps] temperatures"
    }
    set regressors {}
    foreach temp $temps ratio $ratios {
        if {![string is double -strict $ratio] || !($ratio > 0 && $ratio < 1e3)} {
            error "unit share $ratio at $temp C is not a positive ratio"
        }
        set dt [expr {$temp - 27.0}]
        lappend regressors [list 1.0 $dt [expr {$dt * $dt}] [expr {$dt * $dt * $dt}]]
    }
    set p [lsq $regressors $ratios]
    return [list {*}$p [residual $regressors $ratios $p]]
}

proc fit::share_at {coefficients temp} {
    set dt [expr {$temp - 27.0}]
    lassign $coefficients c0 c1 c2 c3
    return [expr {$c0 + $dt * ($c1 + $dt * ($c2 + $dt * $c3))}]
}

# MEASURED MIRROR GROUPS
# The trim units and the F5 group among the core's PMOS lines, each group on a node of its own
# for a 0 V source that measures it: trim unit i on Hi, the six F5 units on F5_UNIT, and the
# series pairs on F5_PAIRS at their outer device. Every device must be a W=2 L=4 unit. Returns
# the deck's lines.
proc fit::mirror_groups {lines} {
    set devices {}
    set inner {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        lassign $fields name drain gate source
        if {$gate ne "pb"} { continue }
        if {![regexp {\mw=([0-9.]+)} $fields -> width] || ![regexp {\ml=([0-9.]+)} $fields -> length]} {
            error "mirror device $name has no W or L"
        }
        lappend devices [list $name $drain $source $width $length $fields]
        foreach terminal [list $drain $source] other [list $source $drain] {
            if {$other eq "vdd"} { dict lappend inner $terminal $name }
        }
    }

    # Magic may name either channel terminal the drain, and it leaves a pair's inner node unnamed
    set groups [dict create trim {} unit {} pairs {}]
    set outer {}
    foreach device $devices {
        lassign $device name drain source width length fields
        set channel [lsort [list $drain $source]]
        if {[regexp {^t([0-5])$} [lindex $channel 0] -> index] && [lindex $channel 1] eq "vdd"} {
            lassign [list trim t$index h$index] group node measured
        } elseif {$channel eq {f5 vdd}} {
            lassign {unit f5 f5_unit} group node measured
        } elseif {"f5" in $channel && "vdd" ni $channel} {
            lassign {pairs f5 f5_pairs} group node measured
            set middle [lindex [lsearch -all -inline -not -exact $channel f5] 0]
            set feeds [expr {[dict exists $inner $middle] ? [dict get $inner $middle] : {}}]
            if {$middle eq "" || [llength $feeds] != 1 || $middle in [dict keys $outer]} {
                error "mirror device $name on f5 is not the outer device of one series pair"
            }
            dict set outer $middle [lindex $feeds 0]
        } else {
            continue
        }
        if {$width != 2 || $length != 4} {
            error "mirror device $name on $node is W=$width L=$length, not W=2 L=4"
        }
        set terminals [lmap terminal [list $drain pb $source] { expr {$terminal eq $node ? $measured : $terminal} }]
        dict lappend groups $group [join [list $name {*}$terminals {*}[lrange $fields 4 end]]]
    }

    # inner devices of the pairs, as extracted
    dict for {middle name} $outer {
        set device [lsearch -inline -exact -index 0 $devices $name]
        lassign $device name drain source width length fields
        if {$width != 2 || $length != 4} {
            error "mirror device $name on $middle is W=$width L=$length, not W=2 L=4"
        }
        dict lappend groups pairs [join $fields]
    }

    foreach {group count} {trim 6 unit 6 pairs 6} {
        set found [llength [dict get $groups $group]]
        if {$found != $count} { error "mirror: $found devices in the $group group, $count expected" }
    }
    return [join [concat {*}[dict values $groups]] \n]
}

# PNP EMITTER-BASE VOLTAGE
# VEB = NF UT ln(I/IS0) - XTI UT ln(T/T0) + EG (1 - T/T0), fitted on points {temp current veb}.
# Returns a dict of eg, nf, ln_is0 and xti.
proc fit::veb {points} {
    variable k_q
    variable t0
    set regressors {}
    set values {}
    foreach point $points {
        lassign $point temp current veb
        set kelvin [expr {$temp + 273.15}]
        set ut [expr {$k_q * $kelvin}]
        lappend regressors [list [expr {1 - $kelvin / $t0}] [expr {$ut * log($current)}] \
            [expr {-$ut}] [expr {-$ut * log($kelvin / $t0)}]]
        lappend values $veb
    }
    lassign [lsq $regressors $values] eg nf nf_ln_is0 xti
    return [dict create eg $eg nf $nf ln_is0 [expr {$nf_ln_is0 / $nf}] xti $xti \
        worst [residual $regressors $values [list $eg $nf $nf_ln_is0 $xti]]]
}

proc fit::veb_at {parameters temp current} {
    variable k_q
    variable t0
    set kelvin [expr {$temp + 273.15}]
    set ut [expr {$k_q * $kelvin}]
    dict with parameters {
        return [expr {$nf * $ut * (log($current) - $ln_is0) - $xti * $ut * log($kelvin / $t0)
            + $eg * (1 - $kelvin / $t0)}]
    }
}

# SCCT STAGE
# V = w UT ln(1 + r) + d UT ln(N_up) + b V_source + e UT ln(I_unit/100 nA) + c0 + c1 dT + c2 dT^2
# + c3 dT^3, dT = T - 27 C. Stages 1 and 2 fix w = 1 and d = b = 0, since nothing but temperature
# moves them within a mode. Stage 3's level moves r and N_up; stages 4 and 5 see the level only
# through their source, so they fix w = 1 and d = 0 and fit b. Points are
# {temp ratio up_units source_volts unit_amps volts}; returns {w d b e c0 c1 c2 c3 worst}.
proc fit::stage {stage points} {
    variable k_q
    set regressors {}
    set values {}
    foreach point $points {
        lassign $point temp ratio units source unit volts
        if {$ratio <= 0 || $units <= 0 || $unit <= 0} { error "stage $stage: a ratio, count or current is not positive" }
        set ut [expr {$k_q * ($temp + 273.15)}]
        set dt [expr {$temp - 27.0}]
        set row [list 1.0 $dt [expr {$dt * $dt}] [expr {$dt * $dt * $dt}] [expr {$ut * log($unit / 1e-7)}]]
        set law [expr {$ut * log(1 + $ratio)}]
        if {$stage == 3} {
            lappend row $law [expr {$ut * log($units)}]
        } else {
            set volts [expr {$volts - $law}]
        }
        if {$stage >= 4} { lappend row $source }
        lappend regressors $row
        lappend values $volts
    }
    set p [lsq $regressors $values]
    lassign $p c0 c1 c2 c3 e
    switch $stage {
        3 { lassign [lrange $p 5 6] w d; set b 0.0 }
        4 - 5 { set w 1.0; set d 0.0; set b [lindex $p 5] }
        default { set w 1.0; set d 0.0; set b 0.0 }
    }
    return [list $w $d $b $e $c0 $c1 $c2 $c3 [residual $regressors $values $p]]
}

# BUFFER OFFSET
# VOS = o0 + o1 dT + o2 dT^2 + o3 dT^3 at the fit supply, plus s (VDD - supply), on points
# {temp vdd volts}. The temperature terms come from the points at the fit supply, and s is the
# mean slope between the lowest and highest supply at each temperature. Returns
# {o0 o1 o2 o3 s worst}.
proc fit::offset {points supply} {
    set regressors {}
    set values {}
    set by_temp {}
    foreach point $points {
        lassign $point temp vdd volts
        dict lappend by_temp $temp [list $vdd $volts]
        if {abs($vdd - $supply) > 1e-9} { continue }
        set dt [expr {$temp - 27.0}]
        lappend regressors [list 1.0 $dt [expr {$dt * $dt}] [expr {$dt * $dt * $dt}]]
        lappend values $volts
    }
    set slopes {}
    dict for {temp pairs} $by_temp {
        set pairs [lsort -real -index 0 $pairs]
        lassign [lindex $pairs 0] low_vdd low_volts
        lassign [lindex $pairs end] high_vdd high_volts
        if {$high_vdd - $low_vdd < 0.1} { error "offset at $temp C: no supply span" }
        lappend slopes [expr {($high_volts - $low_volts) / ($high_vdd - $low_vdd)}]
    }
    set p [lsq $regressors $values]
    return [list {*}$p [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}] [residual $regressors $values $p]]
}

# FIRST-ORDER RESPONSE
# Dead time and time constant of v = V (1 - exp(-(t - td)/tau)) from its 10% and 90% times
proc fit::first_order {t10 t90} {
    if {$t90 <= $t10} { error "first-order fit: 90% time $t90 not after 10% time $t10" }
    set tau [expr {($t90 - $t10) / log(9.0)}]
    return [list [expr {$t10 - $tau * log(10.0 / 9.0)}] $tau]
}

# COMPARISON
# Largest |model - transistors| over matching points; both lists are {temp volts} pairs.
proc fit::worst {model transistors} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "comparison: [llength $model] model points against [llength $transistors]"
    }
    set worst -1.0
    foreach m $model t $transistors {
        lassign $m model_temp model_volts
        lassign $t temp volts
        if {abs($model_temp - $temp) > 1e-6} { error "comparison: model at $model_temp C, transistors at $temp C" }
        set error [expr {abs($model_volts - $volts)}]
        if {$error > $worst} {
            set worst $error
            set at $temp
        }
    }
    return [list $worst $at]
}

# Box temperature coefficient in ppm/C of {temp volts} pairs, against VREF at 27 C
proc fit::box_tc {points} {
    set temps [lmap p $points { lindex $p 0 }]
    set volts [lmap p $points { lindex $p 1 }]
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    set at27 [lsearch -exact -real -index 0 $points 27.0]
    if {$at27 < 0} { error "box TC: no point at 27 C" }
    set middle [lindex $points $at27 1]
    return [expr {([tcl::mathfunc::max {*}$volts] - [tcl::mathfunc::min {*}$volts]) / $middle / $span * 1e6}]
}

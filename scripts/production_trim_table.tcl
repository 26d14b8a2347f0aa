#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts production_trim.tcl]

set cold_c -40.0
set hot_c 125.0
set span_k [expr {$hot_c - 27.0}]
set range_k [expr {$hot_c - $cold_c}]

proc fail {message} {
    global scratch
    if {[info exists scratch]} { file delete $scratch }
    puts stderr "production_trim_table: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ONE CORNER RUN
# Returns the default level of the run's deck and, per level, {vref_cold vref_27 vref_hot tc}.
proc read_corner {folder} {
    set deck [read_file [file join $folder run.sp]]
    if {![regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)} $deck -> mismatch] || $mismatch != 0} {
        fail "$folder is a mismatch sample or does not say, and the table comes from corner runs only"
    }
    set default ""
    foreach {- value} [regexp -all -inline -line {^\.param\s.*\mlevel\s*=\s*(\d+)} $deck] {
        set default $value
    }

    set log [file join $folder run.log]
    set text [read_file $log]
    if {[regexp -line {^trim: a point of a sweep is not the running state} $text]} {
        fail "$log: the corner run left the running state"
    }
    set readings [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*((?:vref_(?:cold|27|hot)|tc_full)_level\d+)\M(.*)$} $text] {
        if {![regexp {^\s*=\s*(\S+)\s*$} $value -> number] || ![is_number $number]} {
            fail "$log: garbled reading '[string trim $line]'"
        }
        if {[dict exists $readings $name]} { fail "$log: $name read twice" }
        dict set readings $name $number
    }

    set levels {}
    for {set level 0} {[dict exists $readings tc_full_level$level]} {incr level} {
        set row {}
        foreach name {vref_cold vref_27 vref_hot tc_full} {
            if {![dict exists $readings ${name}_level$level]} { fail "$log: no ${name}_level$level" }
            lappend row [dict get $readings ${name}_level$level]
        }
        lappend levels $row
    }
    if {[llength $levels] < 2} { fail "$log: fewer than two levels" }
    if {[dict size $readings] != 4 * [llength $levels]} { fail "$log: levels are not numbered from 0 without a gap" }
    return [list $default $levels]
}

# BEST-TC CURVE OF ONE CORNER
# With a concave bow, the smallest box TC has equal ends at -40 and 125 C. That curve lies
# between the two levels whose end difference changes sign, and is interpolated there. Its
# range grows by (peak - cold) per unit of PTAT tilt and by (hot - peak) per unit of CTAT tilt,
# which gives the peak temperature and the floor from the two levels' own box TCs.
proc fit_corner {name levels} {
    global span_k range_k cold_c hot_c
    set slopes {}
    set ends {}
    foreach row $levels {
        lassign $row cold v27 hot
        lappend slopes [expr {($hot - $v27) / $span_k * 1e6}]
        lappend ends [expr {($hot - $cold) / $range_k * 1e6}]
    }

    set lower ""
    for {set level 0} {$level < [llength $levels] - 1} {incr level} {
        if {[lindex $ends $level] >= 0 && [lindex $ends $level+1] < 0} {
            set lower $level
            break
        }
    }
    if {$lower eq ""} { fail "$name: no two adjacent levels bracket equal ends at -40 and 125 C" }
    set upper [expr {$lower + 1}]

    set share [expr {[lindex $ends $lower] / ([lindex $ends $lower] - [lindex $ends $upper])}]
    set target [expr {[lindex $slopes $lower] + $share * ([lindex $slopes $upper] - [lindex $slopes $lower])}]
    set v27_lower [lindex $levels $lower 1]
    set v27_upper [lindex $levels $upper 1]
    set v27 [expr {$v27_lower + $share * ($v27_upper - $v27_lower)}]

    # ranges in uV, residual slopes in uV/K
    set above [expr {[lindex $slopes $lower] - $target}]
    set below [expr {$target - [lindex $slopes $upper]}]
    set range_lower [expr {[lindex $levels $lower 3] * $v27_lower * $range_k}]
    set range_upper [expr {[lindex $levels $upper 3] * $v27_upper * $range_k}]
    set cold_side [expr {($range_lower - $range_upper + $range_k * $below) / ($above + $below)}]
    if {$cold_side <= 0 || $cold_side >= $range_k} {
        fail "$name: the bow's peak falls outside -40 to 125 C"
    }
    set floor [expr {$range_lower - $cold_side * $above}]
    if {$floor <= 0} { fail "$name: the best-TC curve has no bow" }

    set scale [expr {$v27 * $range_k}]
    return [dict create slopes $slopes target $target lower $lower peak [expr {$cold_c + $cold_side}] \
        floor [expr {$floor / $scale}] above [expr {$cold_side / $scale}] \
        below [expr {($range_k - $cold_side) / $scale}]]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc source_state {} {
    global root
    if {[catch {exec git -C $root log -1 --format=%h} commit]} { return "outside git" }
    if {[catch {exec git -C $root status --porcelain} changes]} { return "commit $commit" }
    return [expr {$changes eq "" ? "commit $commit" : "commit $commit, working tree"}]
}

# COMMAND LINE
set usage "usage: production_trim_table.tcl ?--default-level N? TABLE RUNS..."
set default ""
if {[lindex $argv 0] eq "--default-level"} {
    set default [lindex $argv 1]
    if {![string is digit -strict $default]} { fail $usage }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} { fail $usage }
set argv [lassign $argv output]

set corners [dict create]
foreach runs $argv {
    set found [lsort [glob -nocomplain -type d [file join $runs spec trim *]]]
    if {$found eq ""} { fail "$runs holds no trim bench run (expected $runs/spec/trim/CORNER)" }
    foreach folder $found {
        set name [file tail $folder]
        if {[dict exists $corners $name]} { fail "corner $name given twice" }
        dict set corners $name [read_corner $folder]
    }
}
if {[dict size $corners] < 3} { fail "[dict size $corners] corners given, the table needs the three of the specification" }

# default level from the command line, else from the run decks
set bench_defaults [lsort -unique [lmap {name corner} $corners {lindex $corner 0}]]
if {$default eq ""} {
    if {[llength $bench_defaults] != 1 || [lindex $bench_defaults 0] eq ""} {
        fail "the run decks do not agree on one default level (found '$bench_defaults'); give --default-level"
    }
    set default $bench_defaults
}
set default [scan $default %d]

set counts [lsort -unique [lmap {name corner} $corners {llength [lindex $corner 1]}]]
if {[llength $counts] != 1} { fail "the corners ran different numbers of levels ($counts)" }
if {$default >= $counts} { fail "default level $default is not one of the $counts levels" }

set fits [dict create]
dict for {name corner} $corners {
    dict set fits $name [fit_corner $name [lindex $corner 1]]
}

# TABLE
set lines {}
lappend lines "# generated by tclsh scripts/production_trim_table.tcl from the trim bench runs in [join $argv {, }] ([join [dict keys $corners] {, }]), [source_state], not to be edited"
dict for {name fit} $fits {
    set lower [dict get $fit lower]
    lappend lines [format "# %s: target %.2f uV/K between levels %d and %d, bow peak at %.0f C, floor %.1f ppm/C" \
        $name [dict get $fit target] $lower [expr {$lower + 1}] [dict get $fit peak] [dict get $fit floor]]
}
lappend lines "default_level $default"
lappend lines [format "target_slope_uv_per_k %.3f" [mean [lmap {name fit} $fits {dict get $fit target}]]]
for {set level 0} {$level < $counts} {incr level} {
    set steps [lmap {name fit} $fits {
        expr {[lindex [dict get $fit slopes] $level] - [lindex [dict get $fit slopes] $default]}
    }]
    lappend lines [format "step_uv_per_k %d %.3f" $level [mean $steps]]
}
lappend lines [format "tc_floor_ppm %.3f" [mean [lmap {name fit} $fits {dict get $fit floor}]]]
lappend lines [format "tc_gain_above %.5f" [mean [lmap {name fit} $fits {dict get $fit above}]]]
lappend lines [format "tc_gain_below %.5f" [mean [lmap {name fit} $fits {dict get $fit below}]]]

set scratch $output.new
set handle [open $scratch w]
puts $handle [join $lines \n]
close $handle
read_table $scratch
file rename -force $scratch $output
puts [join $lines \n]

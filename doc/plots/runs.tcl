proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Lines BENCH CORNER [settings] of a .run file beside a script.
proc run_lines {path} {
    if {![file readable $path]} { fail "no run list $path" }
    set lines {}
    foreach line [split [read_file $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend lines $line
    }
    if {[llength $lines] == 0} { fail "empty run list $path" }
    return $lines
}

# Point folder of one run, after checking its exit status and log.
# signoff sim leaves exit 0 after an ngspice error, so the log is read for errors too.
proc run_point {base line} {
    lassign $line bench corner
    set folder $base/$bench.$corner
    if {![file readable $folder/status]} { fail "$bench at $corner: not run ($folder/status missing)" }
    set status [string trim [read_file $folder/status]]
    if {$status ne "0"} { fail "$bench at $corner: exit $status, see $folder/sim.log" }
    set points [glob -nocomplain -type d -directory $folder/sim/spec/$bench *]
    if {[llength $points] != 1} { fail "$bench at $corner: [llength $points] point folders, expected one" }
    set point [lindex $points 0]
    if {![file readable $point/run.log]} { fail "$bench at $corner: no run.log in $point" }
    set figures 0
    foreach text [split [read_file $point/run.log] "\n"] {
        if {[regexp {^Error|not the running state|not running} $text]} {
            fail "$bench at $corner: '$text' in $point/run.log"
        }
        if {[regexp {^[A-Za-z_]\w* = \S+\s*$} $text]} { incr figures }
    }
    if {$figures == 0} { fail "$bench at $corner: no figure in $point/run.log" }
    return $point
}

# Figures 'name = number' of a run's log, the last value of each name.
proc run_figures {point} {
    set figures [dict create]
    foreach text [split [read_file $point/run.log] "\n"] {
        if {[regexp {^([A-Za-z_]\w*) = (\S+)\s*$} $text -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Lines of the commit file that make plots writes beside the runs.
proc run_record {base} {
    if {![file readable $base/commit]} { fail "no commit record $base/commit" }
    return [split [string trim [read_file $base/commit]] "\n"]
}

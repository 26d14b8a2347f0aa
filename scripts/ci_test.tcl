#!/usr/bin/env tclsh
# CI entry: the project's own tests, then signoff on every configuration, then the pending list.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

# OWN TESTS
foreach suite [lsort [glob -nocomplain tests/test_*.tcl]] {
    puts "== $suite"
    set status [catch {exec tclsh $suite 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$suite: no tcltest summary"
        incr failed
        continue
    }
    if {$status != 0 && $fail == 0} {
        puts "$suite: exited with an error"
        incr fail
    }
    incr passed $pass
    incr failed $fail
}

# BUILT VIEWS
# Every block's GDS, the macro with its LEF and schematic, the route loads and the loop benches'
# open top level come from their scripts before any signoff run.
puts "== make views"
if {[catch {exec make views >@stdout 2>@1} message]} {
    puts "make views: $message"
    incr failed
} else {
    incr passed
}

# SIGNOFF
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lmap config $configs {expr {[string match *.limits.toml $config] ? [continue] : $config}}]
if {[llength $configs] == 0} {
    puts "no signoff configuration"
    incr failed
}
foreach config $configs {
    puts "== signoff run $config"
    set status [catch {exec signoff run $config >@stdout 2>@1} message]
    set verdict [expr {$status == 0 ? "passed" : "failed"}]
    if {$status != 0} { puts "signoff run $config: $message" }
    puts "signoff run $config: $verdict"
    incr [expr {$status == 0 ? "passed" : "failed"}]
}

# PENDING
puts "== signoff/pending"
set pending ""
if {[file readable signoff/pending]} {
    set handle [open signoff/pending]
    set pending [string trimright [read $handle]]
    close $handle
}
puts [expr {$pending eq "" ? "(none)" : $pending}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

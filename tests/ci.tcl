#!/usr/bin/env tclsh
# CI driver

# parse arguments
set jobs 7
set configs {}
foreach {key value} [lrange $argv 0 1] {
    if {$key eq "-jobs"} {
        set jobs $value
        set argv [lrange $argv 2 end]
    }
}
set configs $argv
if {[llength $configs] == 0} {
    puts stderr "ci: no signoff configuration given"
    exit 1
}

set passed 0
set failed 0

# run the Tcl tests and take their counts
puts "ci: running the Tcl tests"
set status [catch {exec tclsh tests/run_tests.tcl 2>@1} output]
puts $output
if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> test_passed test_failed]} {
    puts "ci: the Tcl tests printed no count"
    incr failed
} else {
    incr passed $test_passed
    incr failed $test_failed
}
if {$status && (![info exists test_failed] || $test_failed == 0)} {
    puts "ci: the Tcl tests exited with an error"
    incr failed
}

# run signoff on each configuration, whole
foreach config $configs {
    puts "ci: signoff run $config"
    set status [catch {exec signoff run $config -j $jobs >@stdout 2>@1} result]
    set report [file join build signoff [file rootname [file tail $config]] report.json]
    set verdict ""
    if {[file exists $report]} {
        set channel [open $report]
        set text [read $channel]
        close $channel
        regexp {"verdict"\s*:\s*"([A-Z]+)"} $text -> verdict
    }
    puts "ci: $config gave [expr {$verdict eq "" ? "no verdict" : $verdict}]"
    if {$verdict in {PASS OPEN} && !$status} {
        incr passed
    } else {
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

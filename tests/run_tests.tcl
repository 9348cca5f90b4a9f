#!/usr/bin/env tclsh
# Test runner

# Hand arguments on to tcltest, for example -match
set folder [file dirname [file normalize [info script]]]
set options [expr {[llength $argv] > 0 ? $argv : {-verbose bps}}]

# Read the counts from the line that cleanupTests prints in each file
set summary {^([^:]+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$}

set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts "no test files in $folder"
}

foreach file $files {
    puts "running [file tail $file]"
    flush stdout
    set counted 0

    # Run the file and pass its output through
    set pipe [open [list | [info nameofexecutable] $file {*}$options 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp $summary $line -> name total pass skip fail]} {
            incr passed $pass
            incr failed $fail
            set counted 1
        }
    }
    flush stdout

    # Count a file that crashed or gave no summary as one failure
    if {[catch {close $pipe} message] || !$counted} {
        puts "[file tail $file] did not finish: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

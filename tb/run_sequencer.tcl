# Sequencer benches

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build seq]
}
file mkdir $work

proc fail {message} {
    puts stderr "run_sequencer: $message"
    exit 1
}

# Run a command, echo its output with a prefix, and return that output
proc run {label command} {
    puts "run_sequencer: $label"
    flush stdout
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        fail "$label did not start: $channel"
    }
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
        puts "  > $line"
        flush stdout
    }
    if {[catch {close $channel} message]} {
        fail "$label failed: $message"
    }
    return $lines
}

# Take exactly one figure line of the given name
proc figure {lines name label} {
    set found {}
    foreach line $lines {
        if {[regexp "^$name = (\\d+)\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "$label printed [llength $found] lines of $name, not one"
    }
    return [lindex $found 0]
}

set rtl [file join $root rtl sequencer.sv]
set results {}
foreach {bench name} {sequencer_tb failures sequencer_reset_tb unknown_outputs} {
    set image [file join $work $bench.vvp]
    file delete -force $image

    # Compile and run the bench
    run "compile $bench" [list iverilog -g2012 -Wall -o $image -s $bench $rtl [file join $root tb $bench.sv]]
    set lines [run $bench [list vvp -n $image]]
    lappend results $name [figure $lines $name $bench]
}

foreach {name value} $results {
    puts "$name = $value"
}

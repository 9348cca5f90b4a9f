#!/usr/bin/env tclsh
# Crossings of the operating ranges

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# Five crossings of the supply, temperature and passives ranges; the first is
# the ss corner itself, the others are left out by the three signed-off corners
set crossings {
    slow_cold_low_supply   {ss 1.2 0 high "slow and cold at 1.2 V (the ss corner itself)"}
    slow_cold_high_supply  {ss 1.6 0 high "slow and cold at 1.6 V"}
    fast_hot_low_supply    {ff 1.2 70 low "fast and hot at 1.2 V"}
    slow_low_passives      {ss 1.2 0 low "slow transistors, low resistance and capacitance"}
    fast_high_passives     {ff 1.6 70 high "fast transistors, high resistance and capacitance"}
}

# Parse the command line
set jobs 2
set benches {path qproc qgain mux}
set corners [dict keys $crossings]
foreach {option value} $argv {
    switch -- $option {
        -jobs {set jobs $value}
        -benches {set benches $value}
        -corners {set corners $value}
        default {fail "unknown option $option"}
    }
}
foreach corner $corners {
    if {![dict exists $crossings $corner]} {
        fail "no crossing named $corner"
    }
}

set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]

# Write a scratch configuration with the crossing corners
set work [file join build crossings]
file mkdir $work
set config [file join $work iserend.toml]
set channel [open $config w]
puts $channel "# Written by benches/crossings.tcl: the project's configuration with the crossing corners"
puts $channel "include = \"signoff/iserend.toml\""
dict for {name corner} $crossings {
    if {$name eq "slow_cold_low_supply"} continue
    lassign $corner process vdd temp passives
    puts $channel "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    puts $channel "res = \"$passives\"\ncap = \"$passives\""
}
close $channel

# Run every bench at every crossing
set figures [dict create]
set rows {}
set failures 0
foreach bench $benches {
    foreach corner $corners {
        set name [expr {$corner eq "slow_cold_low_supply" ? "ss" : $corner}]
        puts "crossings: $bench at $corner"
        flush stdout
        set log [file join $work $bench.$corner.log]
        set status [catch {exec $signoff sim $config $bench --corner $name -j $jobs > $log 2>@1}]
        set channel [open $log]
        set text [read $channel]
        close $channel
        set found 0
        foreach line [split $text \n] {
            if {[regexp "^$bench \\S+: (.*)\$" $line -> values]} {
                foreach pair [split $values ,] {
                    if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value]} {
                        dict set figures $bench $figure $corner $value
                        incr found
                    }
                }
            } elseif {[regexp {^row (\w+), (.*)$} $line -> row verdict]} {
                lappend rows [list $bench $corner $row $verdict]
            }
        }
        if {$found == 0} {
            puts "crossings: $bench at $corner gave no figure, see $log"
            lappend rows [list $bench $corner - "no figure (exit status $status)"]
            incr failures
        }
    }
}

# Write the record
set record [file join doc crossings.md]
set channel [open $record w]
puts $channel "# Crossings\n"
puts $channel "Written by benches/crossings.tcl (`make crossings`), with the processor simulated from its extracted layout and the other blocks from their schematics. The [join $benches {, }] benches ran once at each of the [llength $corners] crossings in the table below and at no other crossing, and no other bench ran here. The string's bandwidth at the supply and temperature ends is judged by the bandwidth_crossings row of the signoff run, not in this record.\n"
puts $channel "| Crossing | Process | Supply | Temperature | Passives |"
puts $channel "|---|---|---|---|---|"
foreach corner $corners {
    lassign [dict get $crossings $corner] process vdd temp passives words
    puts $channel "| $corner ($words) | $process | $vdd V | $temp C | $passives |"
}
foreach bench $benches {
    puts $channel "\n## $bench\n"
    puts $channel "| Figure | [join $corners { | }] |"
    puts $channel "|---[string repeat |--- [llength $corners]]|"
    if {[dict exists $figures $bench]} {
        dict for {figure values} [dict get $figures $bench] {
            set cells {}
            foreach corner $corners {
                lappend cells [expr {[dict exists $values $corner] ? [dict get $values $corner] : "none"}]
            }
            puts $channel "| $figure | [join $cells { | }] |"
        }
    }
}
puts $channel "\n## Rows judged at the crossings\n"
puts $channel "| Bench | Crossing | Row | Result |"
puts $channel "|---|---|---|---|"
foreach row $rows {
    puts $channel "| [join $row { | }] |"
}
close $channel
puts "crossings: wrote $record"
if {$failures > 0} {
    fail "$failures runs gave no figure"
}

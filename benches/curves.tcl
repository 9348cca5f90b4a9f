#!/usr/bin/env tclsh
# Datasheet curves

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "curves: $message"
    exit 1
}

proc say {message} {
    puts "curves: $message"
    flush stdout
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Convert a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        fail "cannot read '$text' as a number"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

proc is_number {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

# Parse the command line
set jobs 2
if {[llength $argv] % 2} {
    fail "an option lacks its value"
}
foreach {option value} $argv {
    switch -- $option {
        -jobs {set jobs $value}
        default {fail "unknown option $option"}
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "-jobs takes a positive count, not '$jobs'"
}
set corners {tt ss ff}

set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
set config signoff/iserend.toml
set work [file join build curves]
file mkdir $work

# Read the settings that the benches sweep
if {![regexp -line {^\.param\s+vc27_max\s*=\s*(\S+)} [read_text benches/parts.spice] -> vc27_max]} {
    fail "benches/parts.spice gives no vc27_max"
}
set vc27_max [spice_number $vc27_max]
if {![regexp -line {^let\s+steps\s*=\s*(\d+)\s*$} [read_text benches/gain.sp] -> gain_steps]} {
    fail "benches/gain.sp gives no step count"
}
if {![regexp -line -nocase {^ac\s+dec\s+(\d+)\s+(\S+)\s+(\S+)\s*$} [read_text benches/bw.sp] -> per_decade start stop]} {
    fail "benches/bw.sp gives no ac sweep"
}
set response_points [expr {int(round($per_decade * log10([spice_number $stop] / [spice_number $start]))) + 1}]

# Read the floor bench's input peaks, sweep 0 taking them in order
if {![regexp -line {^\.param\s+ipk\s*=\s*\{(.*)\}\s*$} [read_text benches/floor.sp] -> choice]} {
    fail "benches/floor.sp gives no ipk"
}
set floor_peaks_na {}
foreach {-> peak} [regexp -all -inline {[?:]\s*\(?\s*([0-9.]+[a-z]*)} $choice] {
    lappend floor_peaks_na [format %.6g [expr {[spice_number $peak] * 1e9}]]
}
if {[llength $floor_peaks_na] < 2} {
    fail "cannot read the input peaks from '$choice'"
}
set drivers {source_p sink_p source_n sink_n}

# Run one bench at one corner and find its run folder
proc run_bench {bench corner} {
    global signoff config jobs work
    set log [file join $work $bench.$corner.log]
    say "$bench at $corner"
    set started [clock seconds]

    # Judge the run by what it wrote, because signoff sim also exits 1 for a missed row.
    set status [catch {exec $signoff sim $config $bench --corner $corner -j $jobs > $log 2>@1}]
    set seconds [expr {[clock seconds] - $started}]
    set text [read_text $log]

    # Show the rows that the run judged
    foreach line [split $text \n] {
        if {[string match "row *" $line]} {
            puts "  $line"
        }
    }
    flush stdout

    set folder [file join build signoff iserend.sim.$bench spec]
    regexp -line {runs in (\S+)$} $text -> folder
    set run [file join $folder $bench $corner]
    if {![file isdirectory $run]} {
        fail "$bench at $corner left no run folder $run (exit status $status, see $log)"
    }

    # Refuse a folder that an earlier run left behind
    set deck [file join $run run.sp]
    if {![file exists $deck] || [file mtime $deck] < $started - 1} {
        fail "$bench at $corner wrote no new deck in $run (exit status $status, see $log)"
    }
    set heading [lindex [split [read_text $deck] \n] 0]
    if {![regexp {^\* run at (\S+), (.*)$} $heading -> named conditions] || $named ne $corner} {
        fail "$deck is not a run at $corner: '$heading'"
    }

    # Check that the processor came from its extraction
    set cells [file join $run cells.spice]
    if {![file exists $cells] || ![regexp -line {^\* qprocessor, extracted} [read_text $cells]]} {
        fail "$bench at $corner did not simulate the extracted processor ($cells)"
    }
    say "$bench at $corner done in $seconds s, exit status $status, $run"
    return [list $run $conditions $status]
}

# Take the gains vector from the gain bench's log
proc collect_gain {run expected} {
    set values {}
    set inside 0
    foreach line [split [read_text [file join $run run.log]] \n] {
        if {[regexp {^Index\s+gains\s*$} $line]} {
            set inside 1
            continue
        }
        if {!$inside || [regexp {^-+\s*$} $line]} continue
        if {![regexp {^(\d+)\s+(\S+)\s*$} $line -> index value]} {
            set inside 0
            continue
        }
        if {$index != [llength $values] || ![is_number $value]} {
            fail "$run/run.log: gains row '$line' is out of order or not a number"
        }
        lappend values $value
    }
    if {[llength $values] != $expected} {
        fail "$run/run.log: [llength $values] gains, $expected expected"
    }
    return $values
}

# Read the bw bench's response and refer it to 1 kHz
proc collect_response {run expected} {
    set path [file join $run response.txt]
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set frequencies {}
    set levels {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [lindex $fields 0] eq "frequency"} continue
        lassign $fields frequency level
        if {[llength $fields] != 2 || ![is_number $frequency] || ![is_number $level]} {
            fail "$path: cannot read '$line'"
        }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            fail "$path: frequency does not rise at $frequency Hz"
        }
        lappend frequencies $frequency
        lappend levels $level
    }
    if {[llength $frequencies] != $expected} {
        fail "$path: [llength $frequencies] points, $expected expected"
    }

    # Interpolate at 1 kHz as the bench's measure does
    set reference ""
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            l0 [lrange $levels 0 end-1] l1 [lrange $levels 1 end] {
        if {$f0 <= 1e3 && $f1 >= 1e3} {
            set reference [expr {$l0 + ($l1 - $l0) * (1e3 - $f0) / ($f1 - $f0)}]
            break
        }
    }
    if {$reference eq ""} {
        fail "$path does not span 1 kHz"
    }
    set relative {}
    foreach level $levels {
        lappend relative [expr {$level - $reference}]
    }
    return [list $frequencies $relative]
}

# Read each driver's minimum at each level from floor.tcl's output
proc collect_floor {run drivers levels} {
    set path [file join $run post.log]
    if {![file exists $path]} {
        fail "$path is missing, floor.tcl did not run"
    }
    set text [read_text $path]
    set table {}
    for {set level 1} {$level <= $levels} {incr level} {
        set row {}
        foreach driver $drivers {
            if {![regexp -line "^floor_min_ua_${driver}_$level = (\\S+)\$" $text -> value] || ![is_number $value]} {
                fail "$path gives no floor_min_ua_${driver}_$level"
            }
            lappend row $value
        }
        lappend table $row
    }
    if {[regexp -line "^floor_min_ua_\\w+_[expr {$levels + 1}] = " $text]} {
        fail "$path holds more than $levels levels"
    }
    return $table
}

# Run the benches, one at a time
set started [clock seconds]
set conditions [dict create]
set data [dict create]
foreach bench {gain bw floor} {
    foreach corner $corners {
        lassign [run_bench $bench $corner] run words status
        dict set conditions $corner $words
        switch -- $bench {
            gain {
                set gains [collect_gain $run $gain_steps]
                dict set data gain $corner $gains
                say [format "%s at %s: %d gains, %.2f to %.2f dB" $bench $corner \
                    [llength $gains] [lindex $gains 0] [lindex $gains end]]
            }
            bw {
                set response [collect_response $run $response_points]
                dict set data bw $corner $response
                say [format "%s at %s: %d points, %.2f dB at %g Hz" $bench $corner \
                    [llength [lindex $response 0]] [lindex $response 1 end] [lindex $response 0 end]]
            }
            floor {
                set table [collect_floor $run $drivers [llength $floor_peaks_na]]
                dict set data floor $corner $table
                say "$bench at $corner: [llength $table] levels of [llength $drivers] drivers, [join [lindex $table 0] { }] uA at [lindex $floor_peaks_na 0] nA"
            }
        }
    }
}

# Write one CSV with its comment lines
proc write_csv {name bench about columns rows} {
    global corners conditions
    set path [file join doc data $name]
    file mkdir [file dirname $path]
    set corner_words {}
    foreach corner $corners {
        lappend corner_words "$corner ([dict get $conditions $corner])"
    }
    set channel [open $path.new w]
    puts $channel "# Generated by `make curves` (benches/curves.tcl), do not edit"
    puts $channel "# Bench $bench, signoff sim signoff/iserend.toml $bench --corner C"
    puts $channel "# Corners [join $corner_words {, }]"
    puts $channel "# Netlist: the string at transistor level, the processor from its extraction (build/extracted/qprocessor.merged.spice)"
    foreach line $about {
        puts $channel "# $line"
    }
    puts $channel [join $columns ,]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            fail "$name: a row has [llength $row] values for [llength $columns] columns"
        }
        puts $channel [join $row ,]
    }
    close $channel
    file rename -force $path.new $path
    say "wrote $path, [llength $rows] rows"
}

# Gain against the control voltage
set rows {}
for {set index 0} {$index < $gain_steps} {incr index} {
    set row [list [format %.6f [expr {$vc27_max * $index / ($gain_steps - 1)}]]]
    foreach corner $corners {
        lappend row [format %.4f [lindex [dict get $data gain $corner] $index]]
    }
    lappend rows $row
}
set columns [list vc27_v]
foreach corner $corners {
    lappend columns gain_${corner}_db
}
write_csv gain_vc.csv gain [list \
    "Gain at 1 kHz, differential output voltage over input current in dB re 1 V/A, 800 ohm receiver" \
    "VC27 is the control voltage at 27 C, PTAT across temperature, 0 to vc27_max = $vc27_max V"] \
    $columns $rows

# Frequency response at maximum gain
set reference_frequencies [lindex [dict get $data bw [lindex $corners 0]] 0]
foreach corner $corners {
    foreach f0 $reference_frequencies f1 [lindex [dict get $data bw $corner] 0] {
        if {abs($f1 - $f0) > 1e-6 * $f0} {
            fail "the bw runs at [lindex $corners 0] and $corner used other frequencies ($f0, $f1 Hz)"
        }
    }
}
set rows {}
for {set index 0} {$index < $response_points} {incr index} {
    set row [list [format %.6g [lindex $reference_frequencies $index]]]
    foreach corner $corners {
        lappend row [format %.4f [lindex [dict get $data bw $corner] 1 $index]]
    }
    lappend rows $row
}
set columns [list frequency_hz]
foreach corner $corners {
    lappend columns receiver_${corner}_db
}
write_csv response.csv bw [list \
    "Receiver current at maximum gain (VC27 = $vc27_max V) into 800 ohm, in dB relative to its 1 kHz value"] \
    $columns $rows

# Driver floors against the input level
set rows {}
set level 0
foreach peak $floor_peaks_na {
    set row [list $peak]
    foreach corner $corners {
        foreach value [lindex [dict get $data floor $corner] $level] {
            lappend row $value
        }
    }
    lappend rows $row
    incr level
}
set columns [list ipk_na]
foreach corner $corners {
    foreach driver $drivers {
        lappend columns ${driver}_${corner}_ua
    }
}
write_csv floor.csv floor [list \
    "Each driver's minimum current over the last 1 ms cycle in uA (floor.tcl), sweep 0, maximum gain, 800 ohm" \
    "source and sink are the pfet and nfet drivers, p and n the two halves of the bridge"] \
    $columns $rows

set minutes [expr {([clock seconds] - $started) / 60.0}]
say [format "done in %.1f minutes" $minutes]

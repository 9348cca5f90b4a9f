# Floor test cases

# Each driver carries sign * (floor + amplitude * (1 + sin(2 pi t / period))),
# so its minimum magnitude is the floor, reached at 3/4 of every period.
# Floors and amplitudes are in uA, one row of four drivers per input level,
# and early rows hold the floors of every cycle before the last. Each ratio is
# typed in from the floors rather than computed by the test.
set floor_vectors {i(vpn) i(vps) i(vnn) i(vns)}

set floor_cases {
    sine {
        cycles 3 points 400 amplitude 20 signs {1 -1 1 -1}
        floors {
            {40 38 42 44}
            {40 38 42 44}
            {30 38 42 44}
            {40 57 42 44}
            {40 38 42 55}
        }
        ratio 1.5
    }
    low_first {
        cycles 3 points 400 amplitude 20 signs {1 1 -1 -1}
        floors {
            {40 38 42 44}
            {16 38 42 44}
            {40 50 42 44}
            {40 38 60 44}
            {40 38 42 33}
        }
        ratio 2.5
    }
    high_last {
        cycles 3 points 400 amplitude 20 signs {-1 -1 1 1}
        floors {
            {40 38 42 44}
            {30 38 42 44}
            {40 38 42 44}
            {40 27 42 44}
            {40 38 42 77}
        }
        ratio 1.75
    }
    last_period {
        cycles 4 points 400 amplitude 20 signs {1 -1 1 -1}
        floors {
            {40 38 42 44}
            {40 38 42 44}
            {40 38 42 48}
        }
        early {
            {10 12 14 16}
            {5 5 5 5}
            {80 80 80 80}
        }
        ratio 1.09091
    }
}

# Sample one level of a case
proc floor_case_record {case level period} {
    set cycles [dict get $case cycles]
    set points [dict get $case points]
    set amplitude [dict get $case amplitude]
    set floors [lindex [dict get $case floors] $level]
    set early $floors
    if {[dict exists $case early]} {
        set early [lindex [dict get $case early] $level]
    }
    set last_start [expr {($cycles - 1) * $points}]

    # Build time and a constant voltage
    set time {}
    set voltage {}
    for {set index 0} {$index <= $cycles * $points} {incr index} {
        lappend time [expr {$index * $period / $points}]
        lappend voltage 0.65
    }

    # Build the drivers
    set columns [list $time]
    foreach sign [dict get $case signs] floor $floors early_floor $early {
        set series {}
        for {set index 0} {$index <= $cycles * $points} {incr index} {
            set base [expr {$index < $last_start ? $early_floor : $floor}]
            set phase [expr {2 * acos(-1) * $index / $points}]
            lappend series [expr {$sign * 1e-6 * ($base + $amplitude * (1 + sin($phase)))}]
        }
        lappend columns $series
    }

    # Put the voltage between drivers to catch a lookup by position
    return [linsert $columns 2 $voltage]
}

# List vectors in file order
proc floor_case_names {} {
    return [linsert $::floor_vectors 1 v(outp)]
}

# Write every level of a case and return the paths
proc floor_case_files {name format folder {period 1e-3}} {
    set case [dict get $::floor_cases $name]
    set paths {}
    set level 0
    foreach floors [dict get $case floors] {
        set path [file join $folder ${name}_[incr level].raw]
        set columns [floor_case_record $case [expr {$level - 1}] $period]
        lappend paths [raw_write $path $format [concat time [floor_case_names]] $columns]
    }
    return $paths
}

# Put a sample on the window start and a low one just before it
proc floor_edge_record {period} {
    set points 200
    set time {}
    set current {}
    for {set index 0} {$index <= 2 * $points} {incr index} {
        lappend time [expr {$index * $period / $points}]
        switch -- [expr {$index - $points}] {
            -1 {lappend current 5e-6}
            0 {lappend current 30e-6}
            default {lappend current 50e-6}
        }
    }

    # Move the start sample a few ulps early, as rounding in a simulator can
    set start [expr {[lindex $time end] - $period}]
    lset time $points [expr {$start * (1 - 1e-15)}]
    return [list $time $current]
}

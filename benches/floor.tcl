#!/usr/bin/env tclsh
# Driver floor ratio

proc usage {} {
    puts stderr {usage: tclsh benches/floor.tcl -period SECONDS -vectors {NAME ...} REFERENCE.raw LEVEL.raw ...

Give one ngspice transient raw file (binary or ASCII) per input level, the
reference level first. For every file and every named current vector, the
minimum of the absolute current over the last period of the record is printed
in uA as floor_min_ua_<vector>_<level>. The last line is "ratio = X", where X is
the largest max(r, 1/r) and r is a minimum divided by the same vector's minimum
in the reference file. A bare NAME also finds i(NAME) or v(NAME), as ngspice
writes let vectors. Quote the vector list for the shell, for example
-vectors 'i(vpn) i(vps) i(vnn) i(vns)'.

An input that cannot be read makes the script exit 1 without a ratio line.}
    exit 2
}

proc fail {message} {
    puts stderr "floor: $message"
    exit 1
}

proc finite {x} {
    if {![string is double -strict $x]} {
        return 0
    }
    expr {$x == $x && abs($x) <= 1.7976931348623157e308}
}

# Parse the command line
proc parse_arguments {arguments} {
    set period ""
    set vectors {}
    set files {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -period {
                if {[llength $arguments] == 0} usage
                set arguments [lassign $arguments period]
            }
            -vectors {
                if {[llength $arguments] == 0} usage
                set arguments [lassign $arguments vectors]
                if {[catch {llength $vectors}]} {
                    fail "the vector list '$vectors' is not a list"
                }
            }
            -help - -h - --help {
                usage
            }
            default {
                if {[string match -* $word]} {
                    puts stderr "floor: unknown option $word"
                    usage
                }
                lappend files $word
            }
        }
    }

    if {$period eq "" || [llength $vectors] == 0 || [llength $files] < 2} usage
    if {![finite $period] || $period <= 0} {
        fail "the period '$period' is not a positive number"
    }
    if {[llength [lsort -unique [string tolower $vectors]]] != [llength $vectors]} {
        fail "a vector is named twice in '$vectors'"
    }
    return [list $period $vectors $files]
}

# Turn a vector name into part of a figure name
proc figure_label {vector} {
    string trim [regsub -all {[^a-z0-9]+} [string tolower $vector] _] _
}

# Read the header of a raw file
proc read_header {path data} {
    set offset 0
    set names {}
    set variable_count ""
    set point_count ""
    set flags ""
    set seen {}

    while {1} {
        set end [string first \n $data $offset]
        if {$end < 0} {
            fail "$path: the header ends before Binary: or Values:"
        }
        set line [string trimright [string range $data $offset [expr {$end - 1}]] \r]
        set offset [expr {$end + 1}]

        if {$line eq "Binary:" || $line eq "Values:"} {
            set format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*?)\s*$} $line -> key value]} {
            fail "$path: cannot parse header line '$line'"
        }
        if {$key in $seen && $key ni {Command Option}} {
            fail "$path: header line '$key' appears twice"
        }
        lappend seen $key

        switch -- $key {
            Title - Date - Plotname - Command - Option {}
            Flags {
                set flags [string tolower $value]
                foreach flag $flags {
                    if {$flag ni {real padded}} {
                        fail "$path: flag '$flag' is not supported, only real vectors are read"
                    }
                }
            }
            "No. Variables" {
                if {![string is digit -strict $value] || $value < 2} {
                    fail "$path: bad variable count '$value'"
                }
                set variable_count [scan $value %d]
            }
            "No. Points" {
                if {![string is digit -strict $value]} {
                    fail "$path: bad point count '$value'"
                }
                set point_count [scan $value %d]
            }
            Variables {
                if {$variable_count eq "" || $value ne ""} {
                    fail "$path: Variables: must follow No. Variables: and stand alone"
                }
                for {set index 0} {$index < $variable_count} {incr index} {
                    set end [string first \n $data $offset]
                    if {$end < 0} {
                        fail "$path: the variable list ends early"
                    }
                    set entry [string trim [string range $data $offset [expr {$end - 1}]]]
                    set offset [expr {$end + 1}]
                    if {![regexp {^(\d+)\s+(\S+)\s+(\S+)(\s+\S+)*$} $entry -> number name type]
                            || $number != $index} {
                        fail "$path: cannot parse variable line '$entry'"
                    }
                    lappend names $name
                }
            }
            default {
                fail "$path: unknown header line '$line'"
            }
        }
    }

    foreach key {Flags "No. Variables" "No. Points" Variables} {
        if {$key ni $seen} {
            fail "$path: the header has no '$key:' line"
        }
    }
    if {"real" ni $flags} {
        fail "$path: the flags '$flags' do not say real"
    }
    if {[string tolower [lindex $names 0]] ne "time"} {
        fail "$path: the first vector is '[lindex $names 0]', not time"
    }
    return [list $format $names $point_count $offset]
}

# Read the values of a raw file
proc read_values {path data format variable_count point_count offset} {
    set count [expr {$variable_count * $point_count}]

    if {$format eq "binary"} {
        set available [expr {([string length $data] - $offset) / 8}]
        if {$available < $count} {
            fail "$path: truncated, $available of $count values present"
        }
        if {[string length $data] - $offset > 8 * $count} {
            fail "$path: data follows the last point, only one plot is read"
        }
        # Read doubles in native order, the order in which ngspice writes them.
        binary scan $data @${offset}d$count values
        return $values
    }

    set tokens [regexp -all -inline {\S+} [string range $data $offset end]]
    set per_point [expr {$variable_count + 1}]
    set available [expr {[llength $tokens] / $per_point}]
    if {$available < $point_count} {
        fail "$path: truncated, $available of $point_count points present"
    }
    if {[llength $tokens] != $per_point * $point_count} {
        fail "$path: [llength $tokens] values do not fill $point_count points of $variable_count vectors"
    }
    set values {}
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^[-+]?(nan|inf|infinity)$}
    for {set point 0} {$point < $point_count} {incr point} {
        set first [expr {$point * $per_point}]
        if {[lindex $tokens $first] ne $point} {
            fail "$path: point $point is numbered '[lindex $tokens $first]'"
        }
        foreach token [lrange $tokens [expr {$first + 1}] [expr {$first + $variable_count}]] {
            if {![regexp -nocase $number $token]} {
                fail "$path: cannot parse value '$token' of point $point"
            }
            lappend values $token
        }
    }
    return $values
}

proc read_raw {path wanted} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    lassign [read_header $path $data] format names point_count offset
    set variable_count [llength $names]
    if {$point_count < 2} {
        fail "$path: the header gives $point_count points"
    }

    # Find the wanted columns
    # ngspice writes a let vector of current or voltage type as i(NAME) or
    # v(NAME), so a bare name also matches those when it is not found as is.
    set columns {}
    set lowered [string tolower $names]
    foreach vector [concat time $wanted] {
        set key [string tolower $vector]
        set found [lsearch -all -exact $lowered $key]
        if {[llength $found] == 0} {
            set found [concat [lsearch -all -exact $lowered i($key)] [lsearch -all -exact $lowered v($key)]]
        }
        if {[llength $found] != 1} {
            fail "$path: vector '$vector' found [llength $found] times among: $names"
        }
        lappend columns [lindex $found 0]
    }

    set values [read_values $path $data $format $variable_count $point_count $offset]

    # Split the wanted columns out
    set record {}
    foreach column $columns {
        set series {}
        for {set index $column} {$index < [llength $values]} {incr index $variable_count} {
            lappend series [lindex $values $index]
        }
        lappend record $series
    }
    return [list $format $point_count $record]
}

# Take the minimum magnitude over the last period
proc last_period_minimum {path vector time series period} {
    set end [lindex $time end]
    set start [expr {$end - $period}]

    # Accept a sample a hair before the window start, because end - period
    # rounds and would otherwise drop a sample placed on the boundary.
    set slack [expr {1e-9 * $period}]
    if {![finite [lindex $time 0]] || [lindex $time 0] > $start + $slack} {
        fail "$path: the record spans [lindex $time 0] to $end s, shorter than one period of $period s"
    }

    set minimum ""
    set previous [lindex $time 0]
    foreach t $time value $series {
        if {![finite $t] || $t < $previous} {
            fail "$path: time is not increasing at $t s"
        }
        set previous $t
        if {$t < $start - $slack} continue
        if {![finite $value]} {
            fail "$path: $vector is not a finite number ($value) at $t s"
        }
        set magnitude [expr {abs($value)}]
        if {$minimum eq "" || $magnitude < $minimum} {
            set minimum $magnitude
        }
    }
    if {$minimum eq "" || $minimum <= 0} {
        fail "$path: the minimum of |$vector| over the last period is not positive"
    }
    return $minimum
}

lassign [parse_arguments $argv] period vectors files

# Name the figures
set labels {}
foreach vector $vectors {
    set label [figure_label $vector]
    if {$label eq "" || $label in $labels} {
        fail "vector '$vector' gives no figure name of its own"
    }
    lappend labels $label
}

# Measure every level
set minima {}
set level 0
foreach path $files {
    incr level
    lassign [read_raw $path $vectors] format point_count record
    set time [lindex $record 0]
    puts [format "floor: level %d, %s, %s, %d points to %g s" $level [file tail $path] $format $point_count [lindex $time end]]
    set row {}
    foreach vector $vectors series [lrange $record 1 end] {
        lappend row [last_period_minimum $path $vector $time $series $period]
    }
    lappend minima $row
}

# Print the minima in uA
set level 0
foreach row $minima {
    incr level
    foreach label $labels minimum $row {
        puts [format "floor_min_ua_%s_%d = %.6g" $label $level [expr {$minimum * 1e6}]]
    }
}

# Find the worst ratio
set worst 0.0
set where ""
set reference [lindex $minima 0]
set level 1
foreach row [lrange $minima 1 end] {
    incr level
    foreach vector $vectors minimum $row base $reference {
        set ratio [expr {$minimum / $base}]
        set spread [expr {max($ratio, 1.0 / $ratio)}]
        if {$spread > $worst} {
            set worst $spread
            set where "$vector at level $level"
        }
    }
}
puts "floor: worst spread from $where"
puts [format "ratio = %.6g" $worst]

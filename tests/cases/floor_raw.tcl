# Raw file writer for floor tests

# Write one real transient plot the way ngspice does. Options:
# -declared N states N points in the header whatever is written,
# -header LINES adds header lines before Variables:, -flags sets Flags:.
proc raw_write {path format names columns args} {
    set options [dict merge {-declared "" -header {} -flags real} $args]
    set points [llength [lindex $columns 0]]
    set declared [dict get $options -declared]
    if {$declared eq ""} {
        set declared $points
    }

    # Build the header
    set text "Title: floor test record\n"
    append text "Date: fixed\n"
    append text "Plotname: Transient Analysis\n"
    append text "Flags: [dict get $options -flags]\n"
    append text "No. Variables: [llength $names]\n"
    append text "No. Points: $declared\n"
    foreach line [dict get $options -header] {
        append text "$line\n"
    }
    append text "Variables:\n"
    set index 0
    foreach name $names {
        set type [expr {$index == 0 ? "time" : [string match i(* $name] ? "current" : "voltage"}]
        append text "\t$index\t$name\t$type\n"
        incr index
    }

    # Write the values point by point
    set channel [open $path wb]
    if {$format eq "binary"} {
        append text "Binary:\n"
        set flat {}
        for {set point 0} {$point < $points} {incr point} {
            foreach column $columns {
                lappend flat [lindex $column $point]
            }
        }
        puts -nonewline $channel $text
        puts -nonewline $channel [binary format d* $flat]
    } else {
        append text "Values:\n"
        for {set point 0} {$point < $points} {incr point} {
            set first 1
            foreach column $columns {
                set value [lindex $column $point]
                if {[string is double -strict $value] && $value == $value} {
                    set value [format %.15e $value]
                }
                if {$first} {
                    append text " $point"
                    set first 0
                }
                append text "\t$value\n"
            }
            append text "\n"
        }
        puts -nonewline $channel $text
    }
    close $channel
    return $path
}

# Drop the last bytes of a file
proc raw_chop {path bytes} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-$bytes]
    close $channel
    return $path
}

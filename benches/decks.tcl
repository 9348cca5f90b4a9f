# Deck helpers for the model benches

proc fail {message} {
    global tool
    puts stderr "$tool: $message"
    exit 1
}

# Read one plain .param of the bench parts
proc parts_parameter {name} {
    global root
    set channel [open [file join $root benches parts.spice]]
    set parts [read $channel]
    close $channel
    if {![regexp -line "^\\.param $name = (\\S+)\$" $parts -> value] || ![string is double -strict $value]} {
        fail "benches/parts.spice gives no number for $name"
    }
    return $value
}

# Read a deck and point its includes at the project
proc deck_body {path} {
    global root
    set channel [open [file join $root $path]]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file join $root $file]"
        }
        lappend body $line
    }
    return [list [lindex $lines 0] $body]
}

# Write a deck with the corner's models and cells, or with the model in place of the string
proc write_deck {name path mode} {
    global work header netlist osdi parameters_file
    lassign [deck_body $path] title body
    set lines [list $title]
    if {$mode eq "transistors"} {
        lappend lines ".include $header" ".include $netlist"
    } else {
        lappend lines ".include $header" ".include $parameters_file"
    }
    foreach line $body {
        if {$mode eq "model" && [regexp {cells/iserend\.spice$} $line]} {
            continue
        }
        lappend lines $line
        if {$mode eq "model" && $line eq ".control"} {
            lappend lines "pre_osdi $osdi"
        }
    }
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel
    return $deck
}

# Run one deck and return its data lines
proc simulate {name path mode} {
    global work tool
    set deck [write_deck $name $path $mode]
    set log [file join $work $name.log]
    puts "$tool: simulating $name ($mode)"
    flush stdout
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $name: [string range $message 0 200] (log in $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^Error[: ].*$} $text error]} {
        fail "$name: $error (log in $log)"
    }
    set data {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            lappend data measure [list $name $value]
        }
        if {[regexp {^data (\S+) (.*)$} $line -> kind values]} {
            foreach value $values {
                if {![string is double -strict $value]} {
                    fail "$name printed a data line with no number: $line"
                }
            }
            lappend data $kind $values
        }
    }
    puts [format "%s: %s gave %d lines of data and measures in %.1f s" $tool $name [expr {[llength $data]/2}] \
        [expr {([clock milliseconds] - $start)/1000.0}]]
    return $data
}

# Take one measure that a deck printed as NAME = VALUE
proc measure {data name} {
    set found {}
    foreach {kind values} $data {
        if {$kind eq "measure" && [lindex $values 0] eq $name} {
            lappend found [lindex $values 1]
        }
    }
    if {[llength $found] != 1} {
        fail "expected one measure $name, found [llength $found]"
    }
    return [lindex $found 0]
}

# Collect the values of one kind of data line
proc rows {data kind {count -1}} {
    set found {}
    foreach {name values} $data {
        if {$name eq $kind} {
            lappend found $values
        }
    }
    if {$count >= 0 && [llength $found] != $count} {
        fail "expected $count lines of $kind data, found [llength $found]"
    }
    return $found
}

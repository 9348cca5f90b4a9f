# Driver floor measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches floor.tcl]
source [file join $here cases floor_raw.tcl]
source [file join $here cases floor_cases.tcl]

# Keep raw records out of the checkout
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base floor-test-[pid]]
file delete -force $scratch
file mkdir $scratch
puts "floor.test: records in $scratch"

# Run the script and collect its exit status and output
proc run_floor {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set channel [open $errors r]
    set message [read $channel]
    close $channel
    return [dict create status $status output $output errors $message]
}

# Read the figures printed as name = number
proc figures {run} {
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [dict get $run output]] {
        dict set found $name $value
    }
    return $found
}

proc near {value expected {tolerance 1e-5}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}
}

proc run_case {name format} {
    set folder [file join $::scratch $name-$format]
    file mkdir $folder
    run_floor -period 1e-3 -vectors $::floor_vectors {*}[floor_case_files $name $format $folder]
}

# Compare every minimum and the ratio with the case, and list what differs
proc check_case {name run} {
    set case [dict get $::floor_cases $name]
    set found [figures $run]
    set wrong {}
    if {[dict get $run status] != 0} {
        lappend wrong "exit [dict get $run status]: [dict get $run errors]"
    }
    set level 0
    foreach floors [dict get $case floors] {
        incr level
        foreach vector $::floor_vectors floor $floors {
            set label [string trim [regsub -all {[^a-z0-9]+} $vector _] _]
            set key floor_min_ua_${label}_$level
            if {![dict exists $found $key] || ![near [dict get $found $key] $floor]} {
                lappend wrong "$key expected $floor"
            }
        }
    }
    if {![dict exists $found ratio] || ![near [dict get $found ratio] [dict get $case ratio]]} {
        lappend wrong "ratio expected [dict get $case ratio]"
    }
    return $wrong
}

# Summarise a run that must fail
proc failure {run pattern} {
    list [dict get $run status] [dict exists [figures $run] ratio] \
        [regexp -nocase -- $pattern [dict get $run errors]]
}

# Known sine in both formats

test floor-sine-binary {sine with known floors, binary raw} -body {
    check_case sine [run_case sine binary]
} -result {}

test floor-sine-ascii {sine with known floors, ASCII raw} -body {
    check_case sine [run_case sine ascii]
} -result {}

test floor-formats-agree {binary and ASCII give the same figures} -body {
    expr {[figures [run_case sine binary]] eq [figures [run_case sine ascii]]}
} -result 1

# Worst driver in both directions and both ends of the vector list

test floor-low-first {worst is a higher level lower, first driver} -body {
    check_case low_first [run_case low_first binary]
} -result {}

test floor-high-last {worst is a higher level higher, last driver} -body {
    check_case high_last [run_case high_last ascii]
} -result {}

# Only the last period counts

test floor-last-period {earlier cycles dip lower than the last one} -body {
    check_case last_period [run_case last_period binary]
} -result {}

test floor-window-start {sample on the window start counts, one before it does not} -body {
    lassign [floor_edge_record 1e-3] time current
    set paths {}
    foreach level {1 2} {
        lappend paths [raw_write [file join $scratch edge_$level.raw] binary {time i(vpn)} [list $time $current]]
    }
    set found [figures [run_floor -period 1e-3 -vectors i(vpn) {*}$paths]]
    list [dict get $found floor_min_ua_i_vpn_1] [dict get $found ratio]
} -result {30 1}

# Inputs that must make the script fail

test floor-truncated-binary {binary record shorter than its header says} -body {
    set paths [floor_case_files sine binary $scratch]
    raw_chop [lindex $paths 2] 12
    failure [run_floor -period 1e-3 -vectors $floor_vectors {*}$paths] truncated
} -result {1 0 1}

test floor-truncated-ascii {ASCII record with fewer points than its header says} -body {
    set case [dict get $floor_cases sine]
    set columns [floor_case_record $case 0 1e-3]
    set names [concat time [floor_case_names]]
    set paths [list [raw_write [file join $scratch cut_1.raw] ascii $names $columns -declared 1300]]
    lappend paths [raw_write [file join $scratch cut_2.raw] ascii $names $columns]
    failure [run_floor -period 1e-3 -vectors $floor_vectors {*}$paths] truncated
} -result {1 0 1}

test floor-missing-vector {a vector that is not in the file} -body {
    set paths [floor_case_files sine binary $scratch]
    failure [run_floor -period 1e-3 -vectors {i(vpn) i(vps) i(vnn) i(vnx)} {*}$paths] {i\(vnx\)}
} -result {1 0 1}

test floor-bare-name {a bare name finds the i(NAME) that ngspice writes for a let vector} -body {
    set paths [floor_case_files sine binary $scratch]
    set found [figures [run_floor -period 1e-3 -vectors {vpn vps vnn vns} {*}$paths]]
    list [dict get $found floor_min_ua_vns_5] [dict get $found ratio]
} -result {55 1.5}

test floor-missing-file {a level whose file does not exist} -body {
    set paths [floor_case_files sine binary $scratch]
    lappend paths [file join $scratch absent.raw]
    failure [run_floor -period 1e-3 -vectors $floor_vectors {*}$paths] {no such file}
} -result {1 0 1}

test floor-short-record {record shorter than one period} -body {
    set paths [floor_case_files sine binary $scratch]
    failure [run_floor -period 4e-3 -vectors $floor_vectors {*}$paths] {shorter than one period}
} -result {1 0 1}

test floor-zero-minimum {a driver that reaches zero} -body {
    set time {0 0.5e-3 1e-3 1.5e-3}
    set paths {}
    foreach level {1 2} current {{1e-6 2e-6 1e-6 2e-6} {1e-6 0.0 1e-6 2e-6}} {
        lappend paths [raw_write [file join $scratch zero_$level.raw] binary {time i(vpn)} [list $time $current]]
    }
    failure [run_floor -period 1e-3 -vectors i(vpn) {*}$paths] {not positive}
} -result {1 0 1}

test floor-nan {a driver sample that is not a number} -body {
    binary scan [binary format w 0x7ff8000000000000] q nan
    set time {0 0.5e-3 1e-3 1.5e-3}
    set paths {}
    foreach level {1 2} current [list {1e-6 2e-6 1e-6 2e-6} [list 1e-6 2e-6 $nan 2e-6]] {
        lappend paths [raw_write [file join $scratch nan_$level.raw] binary {time i(vpn)} [list $time $current]]
    }
    failure [run_floor -period 1e-3 -vectors i(vpn) {*}$paths] {not a finite number}
} -result {1 0 1}

test floor-unknown-header {a header line the reader does not know} -body {
    set case [dict get $floor_cases sine]
    set columns [floor_case_record $case 0 1e-3]
    set names [concat time [floor_case_names]]
    set paths [list [raw_write [file join $scratch header_1.raw] binary $names $columns -header {{Dimensions: 2}}]]
    lappend paths [raw_write [file join $scratch header_2.raw] binary $names $columns]
    failure [run_floor -period 1e-3 -vectors $floor_vectors {*}$paths] {unknown header}
} -result {1 0 1}

test floor-complex {a complex plot} -body {
    set case [dict get $floor_cases sine]
    set columns [floor_case_record $case 0 1e-3]
    set names [concat time [floor_case_names]]
    set paths {}
    foreach level {1 2} {
        lappend paths [raw_write [file join $scratch complex_$level.raw] binary $names $columns -flags complex]
    }
    failure [run_floor -period 1e-3 -vectors $floor_vectors {*}$paths] {not supported}
} -result {1 0 1}

test floor-usage {one file is not enough} -body {
    set paths [floor_case_files sine binary $scratch]
    set run [run_floor -period 1e-3 -vectors $floor_vectors [lindex $paths 0]]
    list [expr {[dict get $run status] != 0}] [dict exists [figures $run] ratio]
} -result {1 0}

file delete -force $scratch
cleanupTests

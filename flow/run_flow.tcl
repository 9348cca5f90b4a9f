# Sequencer flow and its judgement

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set start [clock milliseconds]

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc say {message} {
    global start
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    puts [format "run_flow: %4d s  %s" $seconds $message]
    flush stdout
}

# Find the flow and the kit, at the machine's own places unless set
foreach {name place} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $place
    }
    if {![file isdirectory $env($name)]} {
        fail "$name ($env($name)) is not a folder"
    }
}

# Start from an empty run folder
file delete -force [file join $work flow] [file join $work judge]
file mkdir [file join $work flow] [file join $work judge]
set flowlog [file join $work flow.log]

# Run the stock flow, with each step named as it starts
set design sequencer
set results [file join $work flow results sky130hd $design base]
set reports [file join $work flow reports sky130hd $design base]
set logs [file join $work flow logs sky130hd $design base]
set make [list make -C [file join $work flow] -f [file join $env(FLOW_HOME) Makefile] \
              DESIGN_CONFIG=[file join $root flow config.mk] \
              WORK_HOME=[file join $work flow] NUM_CORES=2 finish]
say "flow from Verilog to 6_final.odb, log in $flowlog"
set log [open $flowlog w]
puts $log [join $make]
set channel [open |[concat $make [list 2>@1]] r]
while {[gets $channel line] >= 0} {
    puts $log $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> step]
        || [regexp {scripts/synth\.sh \S+/(\w+)\.tcl} $line -> step]
        || [regexp {tee \S*/logs/\S+/(6_1_merge)\.log} $line -> step]} {
        say "step $step"
    }
}
close $log
if {[catch {close $channel} message]} {
    fail "the flow failed ($message), see $flowlog"
}
foreach file {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        fail "the flow left no $file"
    }
}
say "flow done"

# Count the detailed router's final violations
# The report lists the last iteration's violations, and its count must agree
# with the last count in the router's log.
set drcfile [file join $reports 5_route_drc.rpt]
set routelog [file join $logs 5_2_route.log]
foreach file [list $drcfile $routelog] {
    if {![file exists $file]} {
        fail "the detailed router left no [file tail $file]"
    }
}
set channel [open $drcfile r]
set routing_drc [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
set channel [open $routelog r]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
close $channel
if {$counts eq ""} {
    fail "the router's log gives no count of violations"
}
if {[lindex $counts end] != $routing_drc} {
    fail "[file tail $drcfile] lists $routing_drc violations, the router's log [lindex $counts end]"
}
say "routing DRC: $routing_drc in [file tail $drcfile]"

# Judge each corner alone in OpenSTA
# The parasitics are the flow's OpenRCX extraction of the routed database
# (6_final.spef, the platform's one set of rules), read at both corners.
set judge_body {
    read_liberty $liberty
    read_db [file join $results 6_final.odb]
    read_sdc $constraints
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    report_checks -path_delay max -format full_clock_expanded -digits 4
    report_checks -path_delay min -format full_clock_expanded -digits 4
    puts "judge setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
    puts "judge hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"

    # Measure the die and count the cells
    set block [ord::get_db_block]
    set die [$block getDieArea]
    puts "judge die [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]"
    set logic 0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {![$master isFiller] && [$master getType] ne "CORE_WELLTAP"} {
            incr logic
        }
    }
    puts "judge cells [llength [$block getInsts]] $logic"
    puts "judge antennas [check_antennas]"
}
set libdir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set judge [file join $work judge]
# The flow repairs at slow and fast (-40 C). The hot fast view is judged too,
# because 70 C lies inside the cell's range and its flip-flops differ there.
set views {slow sky130_fd_sc_hd__ss_n40C_1v28 fast sky130_fd_sc_hd__ff_n40C_1v65 fast_hot sky130_fd_sc_hd__ff_100C_1v65}
foreach {corner view} $views {
    set script [file join $judge $corner.tcl]
    set out [open $script w]
    puts $out [list set liberty [file join $libdir $view.lib]]
    puts $out [list set results $results]
    puts $out [list set constraints [file join $root flow sequencer.sdc]]
    puts $out $judge_body
    close $out

    say "judge $corner corner ($view)"
    set reportfile [file join $judge $corner.log]
    if {[catch {exec openroad -exit -no_init -threads 2 $script > $reportfile 2>@1} message]} {
        fail "OpenSTA at the $corner corner failed ($message), see $reportfile"
    }
    set channel [open $reportfile r]
    set text [read $channel]
    close $channel
    foreach key {setup hold die cells antennas} {
        if {![regexp -line "^judge $key (.+)\$" $text -> value]} {
            fail "OpenSTA at the $corner corner gave no $key figure"
        }
        set found($corner,$key) $value
    }
    foreach key {setup hold} {
        if {![string is double -strict $found($corner,$key)] || abs($found($corner,$key)) > 1e6} {
            fail "$key slack at the $corner corner is not a number: $found($corner,$key)"
        }
    }
    say [format "%s: setup slack %.4f ns, hold slack %.4f ns" $corner $found($corner,setup) $found($corner,hold)]
}

# Combine the corners
set antennas $found(slow,antennas)
if {![string is integer -strict $antennas]} {
    fail "check_antennas gave no count"
}
lassign $found(slow,die) width height
lassign $found(slow,cells) cells logic
say "die $width x $height um, $cells instances, $logic without fill and taps"
say "antenna violations: $antennas"
set setup [expr {min($found(slow,setup), $found(fast,setup), $found(fast_hot,setup))}]
set hold [expr {min($found(slow,hold), $found(fast,hold), $found(fast_hot,hold))}]
say "run time [expr {([clock milliseconds] - $start) / 1000}] s"

puts "violations = [expr {$routing_drc + $antennas}]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]

# Model parameters and the model against the transistors

set root [file dirname [file dirname [file normalize [info script]]]]
set tool model
source [file join $root benches decks.tcl]

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
    return $env($name)
}

set work [file normalize [need SIGNOFF_DIR]]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set temperature [need SIGNOFF_TEMP]
set osdi [file join $root build iserend.osdi]
if {![file exists $osdi]} {
    fail "$osdi is missing; run make first"
}
file mkdir $work
set parameters_file [file join $work model_params.spice]

# Least-squares line y = a + b x
proc line_fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set b [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    set a [expr {($sy - $b*$sx)/$n}]
    return [list $a $b]
}

# Headroom at which a driver reaches 90% of its current at the widest headroom
proc knee {levels currents} {
    set target [expr {0.9*[lindex $currents end]}]
    set previous_level [lindex $levels 0]
    set previous [lindex $currents 0]
    if {$previous >= $target} {
        fail "the driver is above 90% of its current at the smallest headroom"
    }
    foreach level [lrange $levels 1 end] current [lrange $currents 1 end] {
        if {$current >= $target} {
            set crossing [expr {$previous_level + ($target - $previous)*($level - $previous_level)/($current - $previous)}]
            return [expr {$crossing/log(10.0)}]
        }
        set previous_level $level
        set previous $current
    }
    fail "the driver never reached 90% of its current"
}

set ut [expr {1.380649e-23*($temperature + 273.15)/1.602176634e-19}]

# Simulate the blocks
set half [simulate half benches/model_half.sp transistors]
set split [simulate split benches/model_split.sp transistors]
set output [simulate output benches/model_output.sp transistors]
set string [simulate string benches/model_gain.sp transistors]

# Fit one half's law: gain at idle, the power of its current, and the output device's knee
# The knee is taken at maximum gain and 25 times idle, where the half runs near its full output.
proc fit_half {half column} {
    global ut
    set exponents {}
    set logs {}
    set controls {}
    foreach slope [rows $half slope 12] idle [rows $half idle 12] upper [rows $half upper 12] {
        set index [lindex $slope 0]
        set gain [lindex $slope [expr {2 + $column}]]
        lassign $idle - control iquiet
        set out_idle [lindex $idle [expr {3 + $column}]]
        set ratio [lindex $upper 1]
        set out_upper [lindex $upper [expr {2 + $column}]]
        if {$gain <= 0 || $out_idle <= 0 || $out_upper <= 0} {
            fail "half $column at setting $index gave a gain or current that is not positive"
        }
        lappend controls $control
        lappend logs [expr {log($gain)}]
        lappend exponents [expr {log($out_upper/$out_idle)/log($ratio)}]
    }
    lassign [line_fit $controls $logs] log_aw slope_law
    set aw [expr {exp($log_aw)}]
    set kappa [expr {max($slope_law*$ut, 0.0)}]
    lassign [line_fit $controls $exponents] epsilon_0 epsilon_slope
    set epsilon_0 [expr {min($epsilon_0, 1.0)}]
    set epsilon_v [expr {max(-$epsilon_slope, 0.0)}]

    lassign [lindex [rows $half idle 12] end] - control_max iquiet_max
    set top [lindex [rows $half top 12] end]
    set ratio [lindex $top 1]
    set out_top [lindex $top [expr {2 + $column}]]
    set gain_max [expr {$aw*exp($kappa*$control_max/$ut)}]
    set epsilon_max [expr {max($epsilon_0 - $epsilon_v*$control_max, 0.2)}]
    set ideal [expr {$gain_max*$iquiet_max*pow($ratio, $epsilon_max)/$epsilon_max}]
    if {$ideal > 1.01*$out_top} {
        set iknee [expr {$ideal*$out_top/sqrt($ideal*$ideal - $out_top*$out_top)}]
    } else {
        set iknee 1e-3
    }
    return [list $aw $kappa $epsilon_0 $epsilon_v $iknee]
}

lassign [fit_half $half 0] aw_p kappa_p epsilon_0_p epsilon_v_p iknee_p
lassign [fit_half $half 1] aw_n kappa_n epsilon_0_n epsilon_v_n iknee_n

# Split: the product of the halves at zero input, their difference and the input node
set quiet [lindex [rows $split quiet 1] 0 0]
set levels {}; set differences {}; set nodes {}
foreach row [rows $split split] {
    lassign $row level half_p half_n node
    lappend levels $level
    lappend differences [expr {$half_p - $half_n}]
    lappend nodes $node
    if {abs($level) < 1e-15} {
        set product [expr {$half_p*$half_n}]
    }
}
if {![info exists product] || [llength $levels] < 5} {
    fail "the split sweep has no point at zero input"
}
set ksplit [expr {$product/($quiet*$quiet)}]
set gsplit [lindex [line_fit $levels $differences] 1]
set impedance [lindex [line_fit $levels $nodes] 1]
set nsplit [expr {2*sqrt($product)*$impedance/$ut}]

# Output stage: mirror gain at idle and each driver's knee
set bmirror [expr {[lindex [rows $output gain 1] 0 1]/[lindex [rows $output gain 1] 0 0]}]
set heads {}; set sources {}; set sinks {}
foreach row [rows $output knee] {
    lassign $row head source sink
    lappend heads $head
    lappend sources $source
    lappend sinks $sink
}
set vknee_p [knee $heads $sources]
set vknee_n [knee $heads $sinks]

# Dominant pole: the input node's capacitance that gives the string's bandwidth
set f3db [lindex [rows $string pole 1] 0 0]
set ienv 60e-9
set ibias 90e-9
set vc27_max [parts_parameter vc27_max]
set vc_max [expr {$vc27_max*($temperature + 273.15)/300.15}]
set gain_vc_max [expr {$aw_p*exp($kappa_p*$vc_max/$ut)}]
set iqui_raw [expr {$ienv*$ienv/(0.1*$gain_vc_max*$ibias)}]
set iqui [expr {$iqui_raw/pow(1 + pow($iqui_raw/1.5e-6, 4), 0.25)}]
set conductance [expr {2*sqrt($ksplit)*$iqui/($nsplit*$ut)}]
set cin [expr {$conductance/(2*3.141592653589793*$f3db*1e3) - 1e-12}]
if {$cin < 0} {
    fail "the string is faster than the bench's own source capacitance allows"
}

# Write the model card and a drop-in for the string's top level
proc write_parameters {parameters} {
    global env parameters_file
    set channel [open $parameters_file w]
    puts $channel "* iserend model parameters at corner $env(SIGNOFF_CORNER), written by benches/model.tcl"
    puts $channel ".model iserend_corner iserend_model"
    foreach {name value} $parameters {
        puts $channel [format "+ %s=%.6g" $name $value]
    }
    puts $channel ".subckt iserend iin ienv ibias vc outp outn tpin sel0 sel1 sel2 sel3 vdd vss"
    puts $channel "ndut iin ienv ibias vc outp outn vdd vss iserend_corner"
    puts $channel "* The test mode is not modelled, so the test pin stays open."
    puts $channel "rtest tpin vss 1e12"
    puts $channel ".ends"
    close $channel
}

set parameters [list aw_p $aw_p kappa_p $kappa_p epsilon_0_p $epsilon_0_p epsilon_v_p $epsilon_v_p iknee_p $iknee_p \
    aw_n $aw_n kappa_n $kappa_n epsilon_0_n $epsilon_0_n epsilon_v_n $epsilon_v_n iknee_n $iknee_n \
    ienv_ref 60e-9 ksplit $ksplit gsplit $gsplit nsplit $nsplit cin $cin gain_copy 0.1 ilimit 1.5e-6 \
    bmirror $bmirror vknee_p $vknee_p vknee_n $vknee_n gcm 1e-3]
write_parameters $parameters

# Run the model, set its input capacitance to the string's bandwidth, and run it again
set model [simulate model_first benches/model_gain.sp model]
set model_f3db [lindex [rows $model pole 1] 0 0]
set cin [expr {($cin + 1e-12)*$model_f3db/$f3db - 1e-12}]
if {$cin < 0} {
    fail "the model is slower than the string with no input capacitance of its own"
}
dict set parameters cin $cin
write_parameters $parameters
set model [simulate model benches/model_gain.sp model]

# Compare the 1 kHz gain with the transistors
set transistor_gains [rows $string gain 12]
set model_gains [rows $model gain 12]
set worst 0.0
foreach transistor $transistor_gains modelled $model_gains {
    lassign $transistor index setting gain
    set difference [expr {[lindex $modelled 2] - $gain}]
    puts [format "model: setting %.3f, transistors %.2f dB, model %.2f dB, difference %+.2f dB" \
        $setting $gain [lindex $modelled 2] $difference]
    if {abs($difference) > $worst} {
        set worst [expr {abs($difference)}]
    }
}
set model_f3db [lindex [rows $model pole 1] 0 0]
puts [format "model: bandwidth %.2f kHz on transistors, %.2f kHz on the model" $f3db $model_f3db]

# Run the model in the function bench's large-signal condition
set function [simulate model_func benches/func.sp model]
set vout_pp [measure $function vout_pp]
puts [format "model: output %.3f Vpp from a 60 nA peak at maximum gain into 800 ohm" $vout_pp]

foreach {name value} $parameters {
    puts [format "model: parameter %s %.4g" $name $value]
}
puts [format "gain_error_db = %.4f" $worst]
puts [format "f3db_khz = %.4f" $model_f3db]
puts [format "gain_max_db = %.3f" [lindex $model_gains end 2]]
puts [format "vout_pp = %.4f" $vout_pp]

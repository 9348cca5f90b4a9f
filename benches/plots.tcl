#!/usr/bin/env tclsh
# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc say {message} {
    puts "plots: $message"
    flush stdout
}

proc is_number {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

# Read a CSV whose comment lines begin with #
proc read_csv {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set comments {}
    set columns {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        set fields {}
        foreach field [split $line ,] {
            lappend fields [string trim $field]
        }
        if {[llength $columns] == 0} {
            set columns $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number has [llength $fields] fields for [llength $columns] columns"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no data rows"
    }
    return [dict create path $path comments $comments columns $columns rows $rows]
}

# Take one numeric column by name
proc column {table name} {
    set index [lsearch -exact [dict get $table columns] $name]
    if {$index < 0} {
        error "[dict get $table path] has no column $name"
    }
    set values {}
    foreach row [dict get $table rows] {
        set value [lindex $row $index]
        if {![is_number $value]} {
            error "[dict get $table path]: $name holds '$value', not a number"
        }
        lappend values $value
    }
    return $values
}

# Name each corner as the CSV's comment lines describe it
proc corner_titles {table} {
    set titles [dict create]
    foreach comment [dict get $table comments] {
        if {[string match "Corners *" $comment]} {
            foreach {-> corner words} [regexp -all -inline {(\w+) \(([^)]*)\)} $comment] {
                set fields [split $words ,]
                dict set titles $corner "$corner, [string trim [join [lrange $fields 0 1] ,]]"
            }
        }
    }
    foreach corner {tt ss ff} {
        if {![dict exists $titles $corner]} {
            error "[dict get $table path] does not describe corner $corner"
        }
    }
    return $titles
}

# Write a gnuplot datablock
proc datablock {name xs ys} {
    set text "\$$name << EOD\n"
    foreach x $xs y $ys {
        append text "$x $y\n"
    }
    append text "EOD\n"
    return $text
}

proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

set colors {tt "#000000" ss "#1f5fbf" ff "#c0392b"}
set corners {tt ss ff}

proc preamble {output title} {
    set text "set terminal pngcairo size 640,420 font \"DejaVu Sans,10\" linewidth 1\n"
    append text "set output [quoted $output]\n"
    append text "set title [quoted $title] font \",11\"\n"
    append text "set grid lt 1 lw 0.5 lc rgb \"#dcdcdc\"\n"
    append text "set key box opaque samplen 3\n"
    append text "set border lw 1\n"
    return $text
}

# Run gnuplot on a written script
proc draw {name script output} {
    global work
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts -nonewline $channel $script
    close $channel
    file delete $output
    exec gnuplot $path 2>@1
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    say "wrote $output, [expr {([file size $output] + 512) / 1024}] kB"
}

# Log axis of input peaks in nA
proc peak_axis {} {
    set text "set logscale x\nset xrange \[50:6000\]\n"
    append text "set xtics (\"60\" 60, \"100\" 100, \"200\" 200, \"500\" 500, \"1000\" 1000, \"2000\" 2000, \"5000\" 5000)\n"
    append text "set xlabel \"Input peak (nA)\"\n"
    return $text
}

proc plot_gain_vc {data output} {
    global colors corners
    set table [read_csv [file join $data gain_vc.csv]]
    set titles [corner_titles $table]
    set control {}
    foreach value [column $table vc27_v] {
        lappend control [expr {$value * 1e3}]
    }
    if {[llength $control] < 2} {
        error "gain_vc.csv holds fewer than two settings"
    }
    set script [preamble $output "Gain at 1 kHz against the gain control, 800 ohm receiver"]
    set plots {}
    foreach corner $corners {
        append script [datablock gain_$corner $control [column $table gain_${corner}_db]]
        lappend plots "\$gain_$corner using 1:2 with linespoints pt 7 ps 0.7 lc rgb [quoted [dict get $colors $corner]] title [quoted [dict get $titles $corner]]"
    }
    append script "set xlabel \"Gain control at 27 C, VC27 (mV)\"\n"
    append script "set ylabel \"Transimpedance gain (dB re 1 V/A)\"\n"
    append script "set key top left\nset xrange \[0:[lindex $control end]\]\n"
    append script "plot [join $plots {, }]\n"
    draw gain_vc $script $output
}

# Find where a response first falls through a level
proc falling_edge {frequencies levels edge} {
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            l0 [lrange $levels 0 end-1] l1 [lrange $levels 1 end] {
        if {$l0 >= $edge && $l1 < $edge} {
            return [expr {$f0 + ($f1 - $f0) * ($edge - $l0) / ($l1 - $l0)}]
        }
    }
    return ""
}

proc plot_response {data output} {
    global colors corners
    set table [read_csv [file join $data response.csv]]
    set titles [corner_titles $table]
    set frequencies [column $table frequency_hz]
    set script [preamble $output "Receiver current at maximum gain, 800 ohm, relative to 1 kHz"]
    set plots {}
    foreach corner $corners {
        set levels [column $table receiver_${corner}_db]
        set edge [falling_edge $frequencies $levels -3]
        if {$edge eq ""} {
            error "response.csv: the $corner response never falls 3 dB"
        }
        append script [datablock response_$corner $frequencies $levels]
        set title [format "%s, -3 dB at %.2f kHz" [dict get $titles $corner] [expr {$edge / 1e3}]]
        lappend plots "\$response_$corner using 1:2 with lines lw 1.5 lc rgb [quoted [dict get $colors $corner]] title [quoted $title]"
    }
    # Widen the range a hair, because gnuplot drops a tic label that rounds outside it.
    append script "set logscale x\nset xrange \[99.9:1.001e6\]\nset mxtics 10\n"
    append script "set xtics (\"100 Hz\" 100, \"1 kHz\" 1e3, \"10 kHz\" 1e4, \"100 kHz\" 1e5, \"1 MHz\" 1e6)\n"
    append script "set xlabel \"Frequency\"\nset ylabel \"Receiver current relative to 1 kHz (dB)\"\n"
    append script "set yrange \[*:5\]\nset key bottom left\n"
    append script "set arrow from 100,-3 to 1e6,-3 nohead dashtype 2 lc rgb \"#808080\"\n"
    append script "plot [join $plots {, }]\n"
    draw response $script $output
}

proc plot_floor {data output} {
    global colors corners
    set table [read_csv [file join $data floor.csv]]
    set titles [corner_titles $table]
    set peaks [column $table ipk_na]
    set drivers {source_p sink_p source_n sink_n}
    set points {source_p 7 sink_p 5 source_n 9 sink_n 13}
    set dashes {source_p 1 sink_p 1 source_n 3 sink_n 3}
    set script [preamble $output "Each driver's minimum current at maximum gain, four drivers per corner"]
    set plots {}
    foreach corner $corners {
        foreach driver $drivers {
            set name floor_${driver}_$corner
            append script [datablock $name $peaks [column $table ${driver}_${corner}_ua]]
            set title "$corner [string map {_ " "} $driver]"
            lappend plots "\$$name using 1:2 with linespoints pt [dict get $points $driver] ps 0.8 dashtype [dict get $dashes $driver] lc rgb [quoted [dict get $colors $corner]] title [quoted $title]"
        }
    }
    append script [peak_axis]
    append script "set ylabel \"Driver minimum over the last cycle (uA)\"\n"
    append script "set yrange \[0:*\]\nset key bottom left maxrows 4 width -1\n"
    append script "plot [join $plots {, }]\n"
    draw floor $script $output
}

# Pick the lowest, a middle and the highest gain of a grid
proc chosen_gains {gains} {
    set gains [lsort -real -unique $gains]
    if {[llength $gains] <= 3} {
        return $gains
    }
    set low [lindex $gains 0]
    set high [lindex $gains end]
    set centre [expr {sqrt($low * $high)}]
    set middle ""
    foreach gain [lrange $gains 1 end-1] {
        if {$middle eq "" || abs(log($gain / $centre)) < abs(log($middle / $centre))} {
            set middle $gain
        }
    }
    return [list $low $middle $high]
}

proc plot_thd_grid {data output} {
    global corner
    set path [file join $data thd_grid_$corner.csv]
    if {![file exists $path]} {
        error "$path is missing (the model's THD grid writes it), so [file tail $output] is not drawn"
    }
    set table [read_csv $path]
    set loads [column $table load_ohm]
    set gains [column $table gain]
    set peaks [column $table ipk_na]
    set distortion [column $table thd_pct]
    foreach name {vpp met} {
        if {$name ni [dict get $table columns]} {
            error "$path has no column $name"
        }
    }
    foreach gain $gains {
        if {$gain <= 0} {
            error "$path: gain $gain is not positive"
        }
    }

    # Gather one curve per load and gain
    set curves [dict create]
    foreach load $loads gain $gains peak $peaks value $distortion {
        dict lappend curves [list $load $gain] [list $peak $value]
    }
    set logarithmic 1
    foreach value $distortion {
        if {$value <= 0} {
            set logarithmic 0
        }
    }

    set palette {"#1f5fbf" "#2e8b3d" "#c0392b" "#7d3c98" "#d68910"}
    set script [preamble $output "THD on the model at $corner against input peak, one line per load and gain"]
    set plots {}
    set index 0
    foreach gain [chosen_gains $gains] {
        set color [lindex $palette [expr {$index % [llength $palette]}]]
        set dash 1
        foreach load [lsort -real -unique $loads] {
            set key [list $load $gain]
            if {![dict exists $curves $key]} {
                error "$path has no points at $load ohm and gain $gain"
            }
            set samples [lsort -real -index 0 [dict get $curves $key]]
            if {[llength $samples] < 2} {
                error "$path has one point only at $load ohm and gain $gain"
            }
            set xs {}
            set ys {}
            foreach sample $samples {
                lassign $sample peak value
                if {[llength $xs] > 0 && $peak == [lindex $xs end]} {
                    error "$path holds $peak nA twice at $load ohm and gain $gain"
                }
                lappend xs $peak
                lappend ys $value
            }
            set name thd_${index}_$dash
            append script [datablock $name $xs $ys]
            set words [expr {$load >= 1000 ? "[format %g [expr {$load / 1e3}]] kohm" : "[format %g $load] ohm"}]
            lappend plots "\$$name using 1:2 with linespoints pt 7 ps 0.6 dashtype $dash lc rgb [quoted $color] title [quoted "$words, A = [format %g $gain]"]"
            incr dash
        }
        incr index
    }
    append script [peak_axis]
    append script "set ylabel \"THD (%)\"\nset key below vertical maxrows 2 height 1\n"
    append script "set xlabel offset 0,0.6\n"
    if {$logarithmic} {
        append script "set logscale y\nset format y \"%g\"\n"
    }
    append script "plot [join $plots {, }]\n"
    draw thd_grid_$corner $script $output
}

# Parse the command line
set data [file join doc data]
set out doc
set names {}
set corner tt
set known {gain_vc response floor thd_grid}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -data {set data [lindex $argv [incr index]]}
        -out {set out [lindex $argv [incr index]]}
        -corner {set corner [lindex $argv [incr index]]}
        default {
            if {$word ni $known} {
                puts stderr "plots: unknown plot or option '$word', the plots are $known"
                exit 2
            }
            lappend names $word
        }
    }
}
if {[llength $names] == 0} {
    set names $known
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is missing (Debian package gnuplot-nox)"
    exit 1
}
set work [file join build plots]
file mkdir $work $out

# Draw each plot, reporting every failure
set failed {}
foreach name $names {
    set output [file join $out [expr {$name eq "thd_grid" ? "thd_grid_$corner" : $name}].png]
    say "drawing $output"
    if {[catch {plot_$name $data $output} message]} {
        puts stderr "plots: $name failed: $message"
        lappend failed $name
    }
}
if {[llength $failed] > 0} {
    puts stderr "plots: not drawn: $failed"
    exit 1
}

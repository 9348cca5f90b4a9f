# quiescent current processor layout

# paint one rectangle given in microns, corners in any order
proc paint_um {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

# translinear cell

# Drop a contact centred on (x, y) with its metal landing pads
proc tl_via {kind x y} {
    switch $kind {
        mcon {
            paint_um li [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
            paint_um m1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
            paint_um mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        pc {
            paint_um poly [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            paint_um pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            tl_via mcon $x $y
        }
        via1 {
            paint_um m1 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
            paint_um m2 [expr {$x - 0.28}] [expr {$y - 0.13}] [expr {$x + 0.28}] [expr {$y + 0.13}]
            paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }
}

# Place a generated device with its own origin at (x, y)
proc tl_place {name params x y {orient ""}} {
    global tl_defs
    if {![info exists tl_defs($params)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt tl_scratch {*}$params
        set tl_defs($params) [instance list celldef tl_scratch]
        select cell tl_scratch
        delete
    }
    select clear
    getcell $tl_defs($params) {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc draw_qprocessor_tl {} {
    global tl_defs
    array unset tl_defs
    set cell qprocessor_tl
    load $cell -silent
    units microns
    snap internal
    drc off

    set loop   {w 20 l 2 nf 22 m 1 guard 0 topc 0 botc 0}
    set casc   {w 20 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0}
    set follow {w 1 l 4 nf 1 m 1 guard 0 topc 1 botc 0}

    # Set the floorplan
    # The MIMs run along the bottom, the deep n-well with both loop wells sits
    # at the left, the cascodes and followers at the right, the pads on top.
    set width 88.0
    set height 86.8
    set y0 56.7
    set xc 30.73
    set pitch 2.29
    set pad_bottom 84.8
    set pad_top 86.3

    # Draw the deep n-well, its ring and the divider between the p-wells
    set inner_l [expr {$xc - 28.9}]
    set inner_r [expr {$xc + 27.7}]
    set inner_b [expr {$y0 - 25.0}]
    set inner_t [expr {$y0 + 25.0}]
    paint_um dnwell [expr {$inner_l - 1.03}] [expr {$inner_b - 1.03}] [expr {$inner_r + 1.03}] [expr {$inner_t + 1.03}]
    foreach {x0 y0r x1 y1r} [list \
            [expr {$inner_l - 1.43}] [expr {$inner_b - 1.43}] $inner_l [expr {$inner_t + 1.43}] \
            $inner_r [expr {$inner_b - 1.43}] [expr {$inner_r + 1.43}] [expr {$inner_t + 1.43}] \
            $inner_l [expr {$inner_b - 1.43}] $inner_r $inner_b \
            $inner_l $inner_t $inner_r [expr {$inner_t + 1.43}] \
            $inner_l [expr {$y0 - 0.5}] $inner_r [expr {$y0 + 0.5}]] {
        paint_um nwell $x0 $y0r $x1 $y1r
    }
    set ring_l [expr {$inner_l - 0.715}]
    set ring_r [expr {$inner_r + 0.715}]
    set ring_b [expr {$inner_b - 0.715}]
    set ring_t [expr {$inner_t + 0.715}]
    foreach {x0 y0r x1 y1r} [list \
            $ring_l $ring_b $ring_l $ring_t  $ring_r $ring_b $ring_r $ring_t \
            $ring_l $ring_b $ring_r $ring_b  $ring_l $ring_t $ring_r $ring_t \
            $ring_l $y0 $ring_r $y0] {
        paint_um nsd [expr {$x0 - 0.25}] [expr {$y0r - 0.25}] [expr {$x1 + 0.25}] [expr {$y1r + 0.25}]
        paint_um li [expr {$x0 - 0.165}] [expr {$y0r - 0.165}] [expr {$x1 + 0.165}] [expr {$y1r + 0.165}]
        paint_um nsc [expr {$x0 - 0.085}] [expr {$y0r - 0.085}] [expr {$x1 + 0.085}] [expr {$y1r + 0.085}]
    }

    # Draw the loop wells, P above the divider and Q mirrored below it
    # Between one dummy finger at each end, fingers run A B B A from the
    # left, A on fixed and B on u, so the strips repeat D_A S D_B S and both
    # drains sit on even strips.
    foreach side {p q} s {1 -1} {
        set yc [expr {$y0 + $s * 12.75}]
        set near [expr {$yc - $s * 10}]
        set far [expr {$yc + $s * 10}]
        set flip [expr {$s > 0 ? "" : "v"}]
        tl_place x${side}loop $loop $xc $yc $flip

        # Tie each end dummy to the A drain it shares
        # The row ends on a D_A strip, so the dummy's gate and outer strip go
        # to that drain too. A gate on p would leave an lvt device at Vgs = 0
        # leaking from the drain into p, and a dummy with drain, gate and
        # source on one net is dropped by LVS.
        foreach out {-1 1} {
            set gx [expr {$xc + $out * 10.5 * $pitch}]
            paint_um poly [expr {$gx - 1}] $far [expr {$gx + 1}] [expr {$far + $s * 0.45}]
            paint_um pc [expr {$gx - 0.085}] [expr {$far + $s * 0.215}] [expr {$gx + 0.085}] [expr {$far + $s * 0.385}]
            tl_via mcon $gx [expr {$far + $s * 0.3}]
            paint_um m1 [expr {$gx - 1.26}] [expr {$far - $s * 0.3}] [expr {$gx + 1.26}] [expr {$far + $s * 0.5}]
        }

        # Run the gate bars, A on the far side and B on the near side
        paint_um poly [expr {$xc - 28.45}] [expr {$far + $s * 0.7}] [expr {$xc + 26.0}] [expr {$far + $s * 1.2}]
        paint_um poly [expr {$xc - 26.0}] [expr {$near - $s * 0.7}] [expr {$xc + 27.15}] [expr {$near - $s * 1.2}]
        for {set i 0} {$i < 20} {incr i} {
            set gx [expr {$xc + ($i - 9.5) * $pitch}]
            if {$i % 4 == 0 || $i % 4 == 3} {
                paint_um poly [expr {$gx - 1}] $far [expr {$gx + 1}] [expr {$far + $s * 0.95}]
            } else {
                paint_um poly [expr {$gx - 1}] $near [expr {$gx + 1}] [expr {$near - $s * 0.95}]
            }
        }
        tl_via pc [expr {$xc - 28.1}] [expr {$far + $s * 0.95}]
        tl_via pc [expr {$xc + 26.9}] [expr {$near - $s * 0.95}]

        # Tap the well on its source net
        foreach ty [list [expr {$y0 + $s * 1.05}] [expr {$y0 + $s * 24.45}]] {
            paint_um psd [expr {$xc - 28.6}] [expr {$ty - 0.25}] [expr {$xc + 27.4}] [expr {$ty + 0.25}]
            paint_um li [expr {$xc - 28.5}] [expr {$ty - 0.165}] [expr {$xc + 27.3}] [expr {$ty + 0.165}]
            paint_um psc [expr {$xc - 28.4}] [expr {$ty - 0.085}] [expr {$xc + 27.2}] [expr {$ty + 0.085}]
            tl_via mcon [expr {$xc - 26.9}] $ty
        }
        paint_um m1 [expr {$xc - 27.2}] [expr {$y0 + $s * 1.05}] [expr {$xc - 26.6}] [expr {$y0 + $s * 24.45}]

        # Run the source and drain buses on metal2
        set yp [expr {$y0 + $s * 14.3}]
        set ya [expr {$y0 + $s * 3.2}]
        set yb [expr {$y0 + $s * 5.0}]
        paint_um m2 [expr {$xc - 27.2}] [expr {$yp - 0.3}] 63.2 [expr {$yp + 0.3}]
        tl_via via1 [expr {$xc - 26.9}] $yp
        for {set j 0} {$j <= 20} {incr j} {
            set sx [expr {$xc + ($j - 10) * $pitch}]
            switch [expr {$j % 4}] {
                0 {tl_via via1 $sx $ya}
                2 {tl_via via1 $sx $yb}
                default {tl_via via1 $sx $yp}
            }
        }
        set ${side}_bus [list $ya $yb]
    }

    puts "draw_qprocessor_tl: loop wells placed"

    # Run the fixed and u wires at the row ends
    paint_um m1 [expr {$xc - 28.4}] [expr {$y0 - 23.7}] [expr {$xc - 27.8}] 84.1
    paint_um m1 [expr {$xc + 26.6}] [expr {$y0 - 8.6}] [expr {$xc + 27.2}] $pad_top

    # Place the cascode row, 1 2 3 4 4 3 2 1 between two dummies
    set order {0 1 2 3 4 4 3 2 1 0}
    set drain_net {- x y z u}
    set drain_y [list - [expr {$y0 + 6.8}] [expr {$y0 - 6.8}] [expr {$y0 + 8.6}] [expr {$y0 - 8.6}]]
    set source_y [list - [lindex $p_bus 0] [lindex $q_bus 0] [lindex $p_bus 1] [lindex $q_bus 1]]
    for {set k 0} {$k < 10} {incr k} {
        set cx [expr {61.1 + 1.35 * $k}]
        set c [lindex $order $k]
        tl_place xcasc$k $casc $cx [expr {$y0 + 0.155}]
        if {$c == 0} {
            # Tie the dummy to both vss taps
            set side [expr {$k == 0 ? -1 : 1}]
            paint_um m1 [expr {$cx + $side * 0.51}] [expr {$y0 + 9.7}] $cx [expr {$y0 + 11.2}]
            tl_via mcon [expr {$cx + $side * 0.3}] [expr {$y0 + 11.05}]
            foreach sx [list [expr {$cx - 0.395}] [expr {$cx + 0.395}]] {
                paint_um m1 [expr {$sx - 0.115}] [expr {$y0 - 10.9}] [expr {$sx + 0.115}] [expr {$y0 - 9.9}]
                tl_via mcon $sx [expr {$y0 - 10.85}]
            }
            continue
        }
        tl_via via1 [expr {$cx - 0.395}] [lindex $drain_y $c]
        tl_via via1 [expr {$cx + 0.395}] [lindex $source_y $c]
    }
    foreach ty [list [expr {$y0 + 11.05}] [expr {$y0 - 10.85}]] {
        paint_um psd 60.3 [expr {$ty - 0.25}] 74.3 [expr {$ty + 0.25}]
        paint_um li 60.4 [expr {$ty - 0.165}] 74.2 [expr {$ty + 0.165}]
        paint_um psc 60.5 [expr {$ty - 0.085}] 74.1 [expr {$ty + 0.085}]
    }
    paint_um m1 62.22 [expr {$y0 + 10.16}] 72.13 [expr {$y0 + 10.39}]

    # Run the cascode buses
    foreach {net y x0 x1} [list \
            d1 [lindex $p_bus 0] [expr {$xc - 22.9}] 72.3 \
            d3 [lindex $p_bus 1] [expr {$xc - 18.32}] 69.6 \
            d2 [lindex $q_bus 0] [expr {$xc - 22.9}] 71.0 \
            d4 [lindex $q_bus 1] [expr {$xc - 18.32}] 68.3 \
            x [expr {$y0 + 6.8}] 61.9 82.4 \
            z [expr {$y0 + 8.6}] 64.6 77.8 \
            y [expr {$y0 - 6.8}] 63.2 87.0 \
            u [expr {$y0 - 8.6}] [expr {$xc + 26.6}] 67.7] {
        paint_um m2 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    }
    tl_via via1 [expr {$xc + 26.9}] [expr {$y0 - 8.6}]

    # Place the followers, mirrored about the divider
    tl_place xtp $follow 65.2 [expr {$y0 + 14}] v
    tl_place xtq $follow 65.2 [expr {$y0 - 14}]
    tl_via via1 63.055 [expr {$y0 + 14.3}]
    tl_via via1 63.055 [expr {$y0 - 14.3}]
    foreach s {1 -1} trunk {82.15 86.75} {
        set gy [expr {$y0 + $s * 13.38}]
        tl_via via1 66.5 $gy
        paint_um m2 66.3 [expr {$gy - 0.2}] [expr {$trunk + 0.25}] [expr {$gy + 0.2}]
        tl_via via1 $trunk $gy
    }
    paint_um m1 67.23 [expr {$y0 - 15.5}] 67.46 [expr {$y0 - 14.5}]
    paint_um m1 67.23 [expr {$y0 - 15.5}] 68.55 [expr {$y0 - 15.1}]

    # Run the right trunks on metal1
    paint_um m1 62.05 [expr {$y0 + 10.16}] 62.55 $pad_top
    paint_um m1 67.23 [expr {$y0 + 14.5}] 67.46 [expr {$y0 + 15.5}]
    paint_um m1 67.1 [expr {$y0 + 15.2}] 67.6 $pad_top
    paint_um m1 71.95 [expr {$y0 + 10.8}] 72.95 $pad_top
    tl_via mcon 72.45 [expr {$y0 + 11.05}]
    paint_um m1 77.3 [expr {$y0 + 8.3}] 77.8 $pad_top
    tl_via via1 77.55 [expr {$y0 + 8.6}]
    paint_um m1 81.9 29.0 82.4 $pad_top
    tl_via via1 82.15 [expr {$y0 + 6.8}]
    tl_via via1 82.15 29.3
    paint_um m1 86.5 27.65 87.0 $pad_top
    tl_via via1 86.75 [expr {$y0 - 6.8}]
    tl_via via1 86.75 27.95
    paint_um m1 68.05 0.3 68.55 [expr {$y0 - 10.6}]
    tl_via mcon 68.3 [expr {$y0 - 10.85}]
    tl_via via1 68.3 0.8

    puts "draw_qprocessor_tl: cascodes and followers placed"

    # Place the MIMs, x twice and y once, bottom plates joined below
    # Each top plate comes down through its own metal3 island, kept 1.4 um
    # clear of capm because of capm.11.
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tl_scratch w 24 l 24 nx 1 ny 1
    set mim [instance list celldef tl_scratch]
    select cell tl_scratch
    delete
    foreach name {xcx1 xcx2 xcy} cx {13.93 41.23 68.53} {
        set cy 14.05
        select clear
        getcell $mim child 0 0 parent ${cx}um ${cy}um
        identify $name
        select clear
        paint_um m3 [expr {$cx - 12.93}] [expr {$cy - 13.6}] [expr {$cx + 12.93}] [expr {$cy - 12.2}]
        paint_um via2 [expr {$cx - 12.5}] [expr {$cy - 13.39}] [expr {$cx + 12.5}] [expr {$cy - 13.11}]
        paint_um m4 [expr {$cx + 5.0}] [expr {$cy + 11.5}] [expr {$cx + 8.0}] [expr {$cy + 14.4}]
        paint_um m3 [expr {$cx + 5.0}] [expr {$cy + 13.4}] [expr {$cx + 8.0}] [expr {$cy + 14.4}]
        paint_um via3 [expr {$cx + 5.3}] [expr {$cy + 13.6}] [expr {$cx + 5.9}] [expr {$cy + 14.2}]
        paint_um m2 [expr {$cx + 6.6}] [expr {$cy + 13.4}] [expr {$cx + 8.0}] [expr {$cy + 14.4}]
        paint_um via2 [expr {$cx + 7.0}] [expr {$cy + 13.6}] [expr {$cx + 7.6}] [expr {$cy + 14.2}]
    }
    paint_um m2 0.5 0.3 81.2 1.3
    paint_um m2 [expr {13.93 + 6.6}] 27.45 [expr {13.93 + 8.0}] 29.6
    paint_um m2 [expr {41.23 + 6.6}] 27.45 [expr {41.23 + 8.0}] 29.6
    paint_um m2 [expr {13.93 + 6.6}] 29.0 82.4 29.6
    paint_um m2 [expr {68.53 + 6.6}] 27.7 87.0 28.2

    # Run the left vss trunk and the jogs to the pads
    paint_um m1 0.5 0.3 1.5 $pad_top
    tl_via via1 1.0 0.8
    paint_um m1 [expr {$xc - 28.4}] 83.6 7.3 84.1
    paint_um m1 6.3 83.6 7.3 $pad_top
    foreach vx {12.0 40.0} {
        paint_um m1 [expr {$vx - 1.0}] [expr {$ring_t - 0.2}] [expr {$vx + 1.0}] $pad_top
        tl_via mcon [expr {$vx - 0.5}] $ring_t
        tl_via mcon [expr {$vx + 0.5}] $ring_t
    }

    # Drop the port pads on metal2 along the top edge
    foreach {net px w vx} {vss 1.75 2.5 1.0  fixed 6.8 1.5 6.8  vdd 12.0 2.5 12.0
                           vdd 40.0 2.5 40.0  u 57.63 1.5 57.63  vcas 62.3 1.5 62.3
                           sink 67.35 1.5 67.35  vss 72.45 2.5 72.45  z 77.55 1.5 77.55
                           x 82.15 1.5 82.15  y 86.75 1.5 86.75} {
        set half [expr {$w / 2.0}]
        paint_um m2 [expr {$px - $half}] $pad_bottom [expr {$px + $half}] $pad_top
        paint_um via1 [expr {$vx - 0.2}] [expr {$pad_bottom + 0.4}] [expr {$vx + 0.2}] [expr {$pad_top - 0.4}]
        box ${px}um [expr {($pad_bottom + $pad_top) / 2}]um ${px}um [expr {($pad_bottom + $pad_top) / 2}]um
        label $net FreeSans 0.5 0 0 0 c metal2
    }

    save $cell
    units default
    puts "draw_qprocessor_tl: drew $cell"
    return $cell
}

# bias and current mirrors

proc bm_via {x y} {
    paint_um metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_um metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# One row of unit transistors with a tap column on each side of every unit.
# Every terminal rises on metal1 to its own metal2 track in the channel above
# the row, the gate over the middle of its channel. A unit with all terminals
# on the bulk net is a dummy. Returns the row's top edge, its right end and
# its tracks as {net y leftmost_x}.
proc bm_row {x0 yb bulk units} {
    set tap [expr {$bulk eq "vdd" ? "nsubdiff" : "psubdiff"}]
    set tapcont [expr {$bulk eq "vdd" ? "nsubdiffcont" : "psubdiffcont"}]

    # assign tracks in order of first use
    set nets [list $bulk]
    set wmax 0
    foreach unit $units {
        lassign $unit cell w l d g s
        foreach net [list $s $g $d] {
            if {$net ni $nets} {lappend nets $net}
        }
        set wmax [expr {max($wmax, $w)}]
    }
    set yd [expr {$yb + 0.6}]
    set tapx [expr {$yd + $wmax + 0.4}]
    foreach net $nets {
        set ytrack($net) [expr {$tapx + 1.0 + [lsearch $nets $net]}]
    }

    # place units and their taps
    set x $x0
    set taps {}
    foreach unit $units {
        lassign $unit cell w l d g s
        lappend taps $x
        set cx [expr {$x + 0.97 + $l / 2.0}]
        set cy [expr {$yd + $w / 2.0}]
        box 0 0 0 0
        getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
        set xs [expr {$cx - $l / 2.0 - 0.145}]
        set xd [expr {$cx + $l / 2.0 + 0.145}]
        set xnext [expr {$x + $l + 1.53}]
        if {$d eq $bulk && $g eq $bulk && $s eq $bulk} {
            paint_um metal1 [expr {$x + 0.09}] [expr {$yd - 0.2}] [expr {$xnext + 0.32}] [expr {$yd + $w + 0.1}]
        } else {
            set y $ytrack($g)
            paint_um metal1 [expr {$cx - 0.15}] [expr {$yd - 0.2}] [expr {$cx + 0.15}] [expr {$y + 0.2}]
            bm_via $cx $y
            lappend left($g) $cx
            foreach net [list $s $d] xc [list $xs $xd] {
                if {$net eq $s && $net eq $bulk} {
                    paint_um metal1 [expr {$x + 0.09}] [expr {$yd + 0.3}] [expr {$xs + 0.115}] [expr {$yd + $w + 0.1}]
                    continue
                }
                set y $ytrack($net)
                paint_um metal1 [expr {$xc - 0.115}] [expr {$yd + $w / 2.0 + 0.1}] [expr {$xc + 0.115}] [expr {$y + 0.2}]
                bm_via $xc $y
                lappend left($net) $xc
            }
        }
        set x $xnext
    }
    lappend taps $x

    # tie the tap columns to the bulk track
    set y $ytrack($bulk)
    foreach x $taps {
        paint_um $tap $x $yd [expr {$x + 0.41}] $tapx
        paint_um $tapcont [expr {$x + 0.12}] [expr {$yd + 0.12}] [expr {$x + 0.29}] [expr {$tapx - 0.12}]
        paint_um locali [expr {$x + 0.12}] [expr {$yd + 0.04}] [expr {$x + 0.29}] [expr {$tapx - 0.04}]
        paint_um viali [expr {$x + 0.12}] [expr {$yd + 0.12}] [expr {$x + 0.29}] [expr {$tapx - 0.12}]
        paint_um metal1 [expr {$x + 0.09}] [expr {$yd + 0.06}] [expr {$x + 0.32}] [expr {$y + 0.2}]
        bm_via [expr {$x + 0.205}] $y
        lappend left($bulk) [expr {$x + 0.205}]
    }

    # report the tracks for the columns
    set tracks {}
    foreach net $nets {
        lappend tracks [list $net $ytrack($net) [tcl::mathfunc::min {*}$left($net)]]
    }
    return [list [expr {$ytrack([lindex $nets end]) + 0.5}] [expr {$x + 0.41}] $tracks]
}

proc draw_qprocessor_mirrors {} {
    set name qprocessor_mirrors
    puts "draw_qprocessor_mirrors: drawing $name"
    cellname create bm_work
    load bm_work

    # generate the unit devices
    set cells {}
    foreach {key device w l} {
        p8 sky130_fd_pr__pfet_01v8 10 8
        p2 sky130_fd_pr__pfet_01v8 10 2
        p1 sky130_fd_pr__pfet_01v8 10 1
        n10 sky130_fd_pr__nfet_01v8_lvt 10 10
        n5 sky130_fd_pr__nfet_01v8_lvt 10 5
        n1 sky130_fd_pr__nfet_01v8_lvt 10 1
        nsu sky130_fd_pr__nfet_01v8 0.42 4
        nf sky130_fd_pr__nfet_01v8_lvt 2 2
        nv sky130_fd_pr__nfet_01v8 0.5 8
        nve sky130_fd_pr__nfet_01v8_lvt 0.42 8
    } {
        box 0 0 0 0
        magic::gencell sky130::$device bm_gen w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1
        dict set cells $key [list [instance list celldef bm_gen] $w $l]
        select cell bm_gen
        delete
    }

    # map unit letters to device, drain, gate and source
    set kinds {
        B {p8 bias_p bias_p vdd}    F {p8 fixed bias_p vdd}     V {p8 vcas bias_p vdd}
        E {p8 vcase bias_p vdd}     Y {p8 ibias2 bias_p vdd}    Z {p8 ibias3 bias_p vdd}
        b {p8 vdd vdd vdd}
        P {p1 iqui_p iqui_p vdd}    Q {p1 iqui iqui_p vdd}      T {p1 iqui_t iqui_p vdd}
        A {p1 iqui2 iqui_p vdd}     C {p1 iqui3 iqui_p vdd}
        R {p1 iretp_n iretp_n vdd}  S {p1 iretp iretp_n vdd}    U {p1 iret_t iretp_n vdd}
        N {p1 iretn_n iretn_n vdd}  O {p1 iretn iretn_n vdd}
        q {p1 vdd vdd vdd}
        G {p2 ienv_p ienv_p vdd}    X {p2 ienv_x ienv_p vdd}    W {p2 ienv_u ienv_p vdd}
        g {p2 vdd vdd vdd}
        M {n5 limit ibias vss}      D {n5 ibias_d ibias vss}    H {n5 bias_c ibias vss}
        m {n5 vss vss vss}
        I {n10 ienv_d ienv vss}     J {n10 ienv_c ienv vss}     i {n10 vss vss vss}
        K {n1 ienv vcase ienv_d}    L {n1 ienv_p vcase ienv_c}
        k {n1 ibias vcase ibias_d}  l {n1 bias_p vcase bias_c}  n {n1 vss vss vss}
        1 {nsu vdd ibias vcase}     2 {nf fixed fixed vss}      3 {nv vcas vcas vss}
        4 {nve vcase vcase vss}     5 {p8 gain_in bias_p vdd}
    }

    # set the common-centroid orders, bottom row first
    # Bank rows are palindromes apart from the V/E pair, whose sides alternate
    # by row: 5 units each cannot sit on a common centroid in an even array.
    # XPGI (5) splits the V/E pair of bank row 1. Bank rows 1 and 3 sit nearest
    # the bank's centroid, and only row 1 is drawn beside a group short enough
    # to take one more unit without widening the section.
    set iqui [string repeat APCQATC 5]
    set bank {}
    foreach r {0 1 2 3 4} {
        set pairs [string range [string repeat YZBFZY 2] $r [expr {$r + 5}]]
        set middle [expr {$r % 2 ? "EV" : "VE"}]
        if {$r == 1} {
            set middle [string index $middle 0]5[string index $middle 1]
        }
        lappend bank b$pairs$middle[string reverse $pairs]b
    }
    set rows [list \
        vss {iIJJIi nKLklLKn 1234 mMMMMMMMMMMDHMMMMMMMMMMm} \
        vdd [list {*}[lrange $bank 0 1] qSUSURSUSUSUSURSUSUSUSURUSUSUSUSRUSUSUSUSRUSUSq] \
        vdd [lrange $bank 2 4] \
        vdd [list qq$iqui[string reverse $iqui]qq qOOOONOOONOOONOOONOOONOOOOq gGXGWGXGWGXWGWGXGWGXGg]]

    # draw the rows, pfets in one n-well
    set x0 0.4
    set y 0.0
    set tracks {}
    set right 0
    set xmax 0
    set nwell {}
    foreach {bulk groups} $rows {
        set units {}
        foreach group $groups {
            foreach letter [split $group ""] {
                lassign [dict get $kinds $letter] key d g s
                lassign [dict get $cells $key] cell w l
                lappend units [list $cell $w $l $d $g $s]
            }
        }
        lassign [bm_row $x0 $y $bulk $units] top xend rowtracks
        if {$bulk eq "vdd"} {
            if {$nwell eq ""} {set nwell $y}
            set right [expr {max($right, $xend)}]
        }
        set xmax [expr {max($xmax, $xend)}]
        lappend tracks {*}$rowtracks
        set y $top
    }
    paint_um nwell 0 $nwell [expr {$right + 0.4}] $y
    puts [format "draw_qprocessor_mirrors: %d rows, top at %.2f um" [expr {[llength $rows] / 2}] $y]

    # spread the pads along the top edge, clear of the columns
    set pads {vss ibias ienv limit ienv_x ienv_u iqui_p fixed vcas gain_in vdd
              ibias2 iqui2 iretp_n ibias3 iqui3 iretn_n iqui iqui_t iretp iretn iret_t vss vdd}
    set ports [lsearch -all -inline -not [lsort -unique $pads] gain_in]
    set ypad [expr {$y + 0.7 + [llength $ports] + 0.5}]
    set widths 0
    foreach net $pads {
        set widths [expr {$widths + ($net in {vdd vss} ? 2.0 : 1.0)}]
    }
    set gap [expr {floor(2.0 * ($xmax - 1.0 - $widths) / ([llength $pads] - 1)) / 2.0}]
    set x 1.0
    foreach net $pads {
        set width [expr {$net in {vdd vss} ? 2.0 : 1.0}]
        lappend padx($net) [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }

    # join the row tracks to one column per net right of the rows
    set nets {}
    foreach track $tracks {
        set net [lindex $track 0]
        if {$net ni $nets && $net ne "gain_in"} {lappend nets $net}
    }
    set xs [expr {$xmax + 1.5}]
    foreach net $nets {
        set xcol($net) $xs
        set xs [expr {$xs + 1.0}]
    }
    foreach track $tracks {
        lassign $track net ytr xleft
        if {$net eq "gain_in"} {
            set gain_in [list $ytr $xleft]
            continue
        }
        lappend ycol($net) $ytr
        paint_um metal2 [expr {$xleft - 0.2}] [expr {$ytr - 0.2}] [expr {$xcol($net) + 0.2}] [expr {$ytr + 0.2}]
        bm_via $xcol($net) $ytr
    }

    # take gain_in from XPGI to its pad, over the rows above on metal3
    # It is the gain simulator's 9 nA input, so it keeps off the columns and
    # the port tracks, which would add about 500 um of metal2 to it.
    lassign $gain_in ytr xdrain
    set xp $padx(gain_in)
    set ytop [expr {$ypad + 0.5}]
    paint_um metal2 [expr {min($xp, $xdrain) - 0.2}] [expr {$ytr - 0.2}] [expr {max($xp, $xdrain) + 0.2}] [expr {$ytr + 0.2}]
    paint_um metal3 [expr {$xp - 0.3}] [expr {$ytr - 0.3}] [expr {$xp + 0.3}] [expr {$ytop + 0.3}]
    foreach yv [list $ytr $ytop] {
        paint_um via2 [expr {$xp - 0.2}] [expr {$yv - 0.2}] [expr {$xp + 0.2}] [expr {$yv + 0.2}]
    }
    paint_um metal2 [expr {$xp - 0.5}] $ypad [expr {$xp + 0.5}] [expr {$ypad + 1.0}]
    set labels [list [list gain_in [expr {$xp - 0.5}] $ypad [expr {$xp + 0.5}] [expr {$ypad + 1.0}]]]

    # route the ports over the rows and up to their pads
    set ytr [expr {$y + 0.7}]
    foreach net $ports {
        lappend ycol($net) $ytr
        set xleft [tcl::mathfunc::min {*}$padx($net)]
        paint_um metal2 [expr {$xleft - 0.2}] [expr {$ytr - 0.2}] [expr {$xcol($net) + 0.2}] [expr {$ytr + 0.2}]
        bm_via $xcol($net) $ytr
        foreach xp $padx($net) {
            set half [expr {$net in {vdd vss} ? 1.0 : 0.5}]
            bm_via $xp $ytr
            paint_um metal1 [expr {$xp - 0.2}] $ytr [expr {$xp + 0.2}] [expr {$ypad + 0.5}]
            bm_via $xp [expr {$ypad + 0.5}]
            paint_um metal2 [expr {$xp - $half}] $ypad [expr {$xp + $half}] [expr {$ypad + 1.0}]
            lappend labels [list $net [expr {$xp - $half}] $ypad [expr {$xp + $half}] [expr {$ypad + 1.0}]]
        }
        set ytr [expr {$ytr + 1.0}]
    }
    foreach net $nets {
        set ylo [tcl::mathfunc::min {*}$ycol($net)]
        set yhi [tcl::mathfunc::max {*}$ycol($net)]
        paint_um metal1 [expr {$xcol($net) - 0.2}] [expr {$ylo - 0.2}] [expr {$xcol($net) + 0.2}] [expr {$yhi + 0.2}]
    }

    # flatten into the section cell, lower-left corner on the origin
    set units [units]
    units internal
    select top cell
    lassign [box values] xll yll
    units {*}$units
    if {[cellname list exists $name] ne 0} {cellname delete $name}
    cellname create bm_place
    load bm_place
    box 0 0 0 0
    getcell bm_work child ll parent 0 0
    flatten $name
    load $name
    cellname delete bm_place
    cellname delete bm_work

    # label the pads after flattening, which would prefix the labels
    set dx [expr {-0.005 * $xll}]
    set dy [expr {-0.005 * $yll}]
    foreach pad $labels {
        lassign $pad net x1 y1 x2 y2
        box [format %.3fum [expr {$x1 + $dx}]] [format %.3fum [expr {$y1 + $dy}]] \
            [format %.3fum [expr {$x2 + $dx}]] [format %.3fum [expr {$y2 + $dy}]]
        label $net FreeSans 0.5 0 0 0 c metal2
    }
    save $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "draw_qprocessor_mirrors: drew %s, %.2f x %.2f um" $name [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# gain simulator

# Drop a via1 with its metal1 and metal2 landings
proc gs_via {x y} {
    paint_um metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_um metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a kit device so that the bottom centre of its diffusion sits at (x, y).
# Every parameter set is generated once and then instanced with getcell.
proc gs_mos {name device w l x y} {
    global gs_cells
    set key $device/$w/$l
    if {![info exists gs_cells($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$device gs_tmp w $w l $l nf 1 m 1 \
            guard 0 topc 0 botc 1
        set gs_cells($key) [instance list celldef gs_tmp]
        select cell gs_tmp
        delete
    }
    set offset [expr {[string match pfet* $device] ? 0.18 : 0.155}]
    box position ${x}um [expr {$y + $w / 2.0 - $offset}]um
    getcell $gs_cells($key) child 0 0
    identify $name
    select clear
}

# Draw a straight tap strip of diffusion and local interconnect, contacted every micron
proc gs_tap {diff contact x1 y1 x2 y2} {
    paint_um $diff $x1 $y1 $x2 $y2
    paint_um locali $x1 $y1 $x2 $y2
    set along_x [expr {$x2 - $x1 > $y2 - $y1}]
    set length [expr {$along_x ? $x2 - $x1 : $y2 - $y1}]
    set n [expr {int(($length - 0.5) / 1.0)}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {0.25 + ($n ? $i * ($length - 0.5) / $n : 0)}]
        set cx [expr {$along_x ? $x1 + $t : ($x1 + $x2) / 2.0}]
        set cy [expr {$along_x ? ($y1 + $y2) / 2.0 : $y1 + $t}]
        paint_um $contact [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    }
}

# Draw a tap ring from four strips
proc gs_ring {diff contact x1 y1 x2 y2} {
    gs_tap $diff $contact $x1 $y1 $x2 [expr {$y1 + 0.5}]
    gs_tap $diff $contact $x1 [expr {$y2 - 0.5}] $x2 $y2
    gs_tap $diff $contact $x1 [expr {$y1 + 0.5}] [expr {$x1 + 0.5}] [expr {$y2 - 0.5}]
    gs_tap $diff $contact [expr {$x2 - 0.5}] [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
}

proc draw_qprocessor_gain {} {
    global gs_cells
    array unset gs_cells
    load qprocessor_gain -force
    select top cell
    erase *
    drc off

    # set the divider geometry
    set y_rbot 0.5
    set seg_l 20
    set seg_n 100
    set pitch_r 0.83
    set x_rc 84.6

    # place the divider, 2 x 100 segments of 20 um and a dummy at each end
    puts "draw_qprocessor_gain: divider"
    set nseg [expr {2 * $seg_n + 2}]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrv l $seg_l nx $nseg m 1 guard 0
    select cell xrv
    set bb [box values]
    set h_r [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
    set cell_r [instance list celldef xrv]
    delete
    box position ${x_rc}um [expr {$y_rbot + $h_r / 2.0}]um
    getcell $cell_r child 0 0
    identify xrv
    select clear
    set y_rtop [expr {$y_rbot + $h_r}]

    set yb [expr {$y_rtop + 4.5}]
    set y_chan [expr {$yb + 26.6}]

    # assign track heights per channel
    # ibias runs between gain_in and gain_out, which would otherwise be neighbours
    set names {vmid vdd vss sa vs pbias hold_p vrep gain_in ibias gain_out gain_g}
    set ypg [expr {$y_chan + 0.7 * ([llength $names] - 1) + 1.85}]
    set y_top [expr {$ypg + 16.0}]
    set i 0
    foreach net $names {
        dict set track main $net [expr {$y_chan + 0.7 * $i}]
        incr i
    }
    dict set track low vss [expr {$y_rtop + 0.8}]
    dict set track low vmid [expr {$y_rtop + 1.6}]
    dict set track low vdd [expr {$y_rtop + 2.4}]
    dict set track pg vdd [expr {$ypg + 11.6}]
    dict set track pg gain_out [expr {$ypg + 12.4}]
    dict set track pg igain_t [expr {$ypg + 13.2}]
    set taps {}

    # join the segments in series, odd pairs at the bottom and even pairs at the top
    set head 0.9
    for {set k 1} {$k < 2 * $seg_n} {incr k} {
        set xa [expr {$x_rc + ($k - ($nseg - 1) / 2.0) * $pitch_r}]
        set xb [expr {$xa + $pitch_r}]
        if {$k % 2} {
            paint_um metal1 [expr {$xa - 0.125}] [expr {$y_rbot + 0.03}] [expr {$xb + 0.125}] [expr {$y_rbot + $head}]
        } else {
            paint_um metal1 [expr {$xa - 0.125}] [expr {$y_rtop - $head}] [expr {$xb + 0.125}] [expr {$y_rtop - 0.03}]
        }
    }
    set xs0 [expr {$x_rc - ($nseg - 1) / 2.0 * $pitch_r}]
    set xs_end [expr {$x_rc + ($nseg - 1) / 2.0 * $pitch_r}]

    # tie both ends of each dummy segment to vss
    foreach {xs side} [list $xs0 -1 $xs_end 1] {
        set xo [expr {$xs + $side * 0.6}]
        paint_um metal1 [expr {min($xs, $xo) - 0.15}] [expr {$y_rbot + 0.03}] [expr {max($xs, $xo) + 0.15}] [expr {$y_rbot + $head}]
        paint_um metal1 [expr {min($xs, $xo) - 0.15}] [expr {$y_rtop - $head}] [expr {max($xs, $xo) + 0.15}] [expr {$y_rtop - 0.03}]
        paint_um metal1 [expr {$xo - 0.15}] [expr {$y_rbot + 0.03}] [expr {$xo + 0.15}] [expr {$y_rtop - 0.03}]
    }
    paint_um metal1 [expr {$xs_end - $pitch_r - 0.125}] [expr {$y_rtop - $head}] [expr {$xs_end + 0.125}] [expr {$y_rtop - 0.03}]

    # take the divider nodes up to the low channel
    set xs1 [expr {$xs0 + $pitch_r}]
    set x_mid $x_rc
    set x_vss_r [expr {$xs_end - $pitch_r / 2.0}]
    lappend drops [list low vss $xs0 [expr {$y_rtop - 0.5}] 0.3]
    lappend drops [list low vdd $xs1 [expr {$y_rtop - 0.5}] 0.3]
    lappend drops [list low vmid $x_mid [expr {$y_rtop - 0.5}] 0.3]
    lappend drops [list main vss $x_vss_r [expr {$y_rtop - 0.5}] 0.3]
    lappend drops [list low vss $x_vss_r [expr {$y_rtop - 0.5}] 0.3]

    # lay out the middle row, preamp half array, bias nfets, then the pfet well
    set x_arr 3.6
    set xw [expr {$x_arr + 2.7 * 13 + 5.9 + 22.3 + 2.5}]

    # rise from the low channel to the main channel
    set x_vmid_up [expr {$xw - 1.2}]
    set x_vdd_up [expr {$xw + 40.1}]
    lappend drops [list low vmid $x_vmid_up [dict get $track low vmid] 0.3]
    lappend drops [list main vmid $x_vmid_up [dict get $track low vmid] 0.3]
    lappend drops [list low vdd $x_vdd_up [dict get $track low vdd] 0.3]
    lappend drops [list main vdd $x_vdd_up [dict get $track low vdd] 0.3]

    # place the preamp half, dummies at the ends, I for XMIN and O for XMOUT
    puts "draw_qprocessor_gain: devices"
    # A tap stripe beside every finger keeps all of the 25 um diffusion within
    # 6 um of a p-tap and gives each finger the same neighbours.
    set order {D I I O I I O O I I O I I D}
    set finger_l 0.5
    set nmin 0
    set nmout 0
    set ptaps {}
    for {set k 0} {$k < 14} {incr k} {
        set x [expr {$x_arr + 2.7 * $k}]
        set kind [lindex $order $k]
        switch $kind {
            I {set name xmin[incr nmin]}
            O {set name xmout[incr nmout]}
            D {set name dummy_n$k}
        }
        gs_mos $name nfet_01v8_lvt 25 $finger_l $x $yb
        lappend ptaps [expr {$x + 1.35}]

        # take source and drain from the contacts 0.145 um outside the gate
        set xl [expr {$x - $finger_l / 2.0 - 0.145}]
        set xr [expr {$x + $finger_l / 2.0 + 0.145}]
        if {$k < 7} {set xs $xl; set xd $xr} else {set xs $xr; set xd $xl}
        switch $kind {
            I {
                lappend drops [list main sa $xs [expr {$yb + 25}]]
                lappend drops [list main gain_in $xd [expr {$yb + 25}]]
                paint_um metal1 [expr {$xd - 0.115}] [expr {$yb - 0.39}] [expr {$xd + 0.115}] [expr {$yb + 0.05}]
            }
            O {
                lappend drops [list main vss $xs [expr {$yb + 25}]]
                lappend drops [list main gain_out $xd [expr {$yb + 25}]]
                lappend taps $xs
            }
            D {
                lappend drops [list main vss $xs [expr {$yb + 25}]]
                lappend drops [list main vss $xd [expr {$yb + 25}]]
                lappend taps $xs $xd
                paint_um metal1 [expr {$x - 0.76}] [expr {$yb - 0.39}] [expr {$x + 0.76}] [expr {$yb + 0.05}]
            }
        }
    }
    paint_um metal1 [expr {$x_arr + 2.7 - 0.48}] [expr {$yb - 0.39}] [expr {$x_arr + 2.7 * 12 + 0.48}] [expr {$yb - 0.16}]

    # place the ibias nfets with tap stripes on both sides of XNPB
    set x_npb [expr {$x_arr + 2.7 * 13 + 5.9}]
    gs_mos xnpb nfet_01v8_lvt 10 5 $x_npb $yb
    lappend drops [list main vss [expr {$x_npb - 2.645}] [expr {$yb + 10}]]
    lappend drops [list main pbias [expr {$x_npb + 2.645}] [expr {$yb + 10}]]
    lappend taps [expr {$x_npb - 2.645}]
    lappend ptaps [expr {$x_npb + 3.35}]
    foreach name {xnsr xnsg xnsp} offset {6.7 12.7 18.7} net {vrep gain_g hold_p} {
        set x [expr {$x_npb + $offset}]
        gs_mos $name nfet_01v8_lvt 1 5 $x $yb
        lappend drops [list main vss [expr {$x - 2.645}] [expr {$yb + 1}]]
        lappend drops [list main $net [expr {$x + 2.645}] [expr {$yb + 1}]]
        lappend taps [expr {$x - 2.645}]
    }
    paint_um metal1 [expr {$x_npb - 3.85}] [expr {$yb - 0.39}] [expr {$x_npb + 21.18}] [expr {$yb - 0.16}]
    lappend drops [list main ibias [expr {$x_npb - 3.7}] [expr {$yb - 0.39}] 0.3]

    # close the nfet tap ring
    gs_ring psubstratepdiff psubstratepcontact 2.0 [expr {$yb - 1.3}] [expr {$x_npb + 22.3}] [expr {$yb + 25.85}]
    foreach x $ptaps {
        gs_tap psubstratepdiff psubstratepcontact [expr {$x - 0.25}] [expr {$yb - 0.8}] [expr {$x + 0.25}] [expr {$yb + 25.35}]
    }
    set y_ptap [expr {$yb + 25.6}]
    foreach x $taps {
        paint_um mcon [expr {$x - 0.085}] [expr {$y_ptap - 0.085}] [expr {$x + 0.085}] [expr {$y_ptap + 0.085}]
    }

    # place the pfets from the left edge of their well
    set taps {}
    gs_mos xppb pfet_01v8 2 1 [expr {$xw + 13.8}] $yb
    lappend drops [list main vdd [expr {$xw + 13.155}] [expr {$yb + 2}]]
    lappend drops [list main pbias [expr {$xw + 14.445}] [expr {$yb + 2}]]
    lappend taps [expr {$xw + 13.155}]
    paint_um metal1 [expr {$xw + 14.1}] [expr {$yb - 0.435}] [expr {$xw + 14.56}] [expr {$yb + 0.05}]

    gs_mos xmr pfet_01v8 10 0.15 [expr {$xw + 16.8}] $yb
    gs_mos xmcg pfet_01v8 10 0.15 [expr {$xw + 18.3}] $yb
    lappend drops [list main vmid [expr {$xw + 16.58}] [expr {$yb + 10}]]
    lappend drops [list main vrep [expr {$xw + 17.02}] [expr {$yb + 10}]]
    lappend drops [list main gain_out [expr {$xw + 18.08}] [expr {$yb + 10}]]
    lappend drops [list main gain_g [expr {$xw + 18.52}] [expr {$yb + 10}]]
    paint_um metal1 [expr {$xw + 16.655}] [expr {$yb - 0.435}] [expr {$xw + 18.445}] [expr {$yb - 0.205}]
    paint_um metal1 [expr {$xw + 16.905}] [expr {$yb - 0.435}] [expr {$xw + 17.135}] [expr {$yb + 0.05}]

    gs_mos xpsd pfet_01v8 2 8 [expr {$xw + 23.8}] $yb
    gs_mos xpsi pfet_01v8 2 8 [expr {$xw + 32.8}] $yb
    lappend drops [list main vdd [expr {$xw + 19.655}] [expr {$yb + 2}]]
    lappend drops [list main hold_p [expr {$xw + 27.945}] [expr {$yb + 2}]]
    lappend drops [list main vdd [expr {$xw + 28.655}] [expr {$yb + 2}]]
    lappend drops [list main gain_out [expr {$xw + 36.945}] [expr {$yb + 2}]]
    lappend taps [expr {$xw + 19.655}] [expr {$xw + 28.655}]
    paint_um metal1 [expr {$xw + 19.82}] [expr {$yb - 0.435}] [expr {$xw + 36.78}] [expr {$yb - 0.205}]
    paint_um metal1 [expr {$xw + 27.83}] [expr {$yb - 0.435}] [expr {$xw + 28.06}] [expr {$yb + 0.05}]

    # draw the pfet well and its tap ring, closed just above the 10 um devices
    paint_um nwell $xw [expr {$yb - 1.6}] [expr {$xw + 38.8}] [expr {$yb + 11.15}]
    gs_ring nsubstratendiff nsubstratencontact [expr {$xw + 0.5}] [expr {$yb - 1.3}] [expr {$xw + 38.3}] [expr {$yb + 10.85}]
    set y_ntap [expr {$yb + 10.6}]
    foreach x $taps {
        paint_um mcon [expr {$x - 0.085}] [expr {$y_ntap - 0.085}] [expr {$x + 0.085}] [expr {$y_ntap + 0.085}]
    }

    # place the gain_g array, all sources on the left
    set order {D A T A T X2 Y X3 T A T A D}
    set count(A) 0
    set count(T) 0
    set taps {}
    for {set k 0} {$k < 13} {incr k} {
        set x [expr {23.5 + 11.0 * $k}]
        set kind [lindex $order $k]
        switch $kind {
            A  {set name xpg[incr count(A)]; set net gain_out}
            T  {set name xpgt[incr count(T)]; set net igain_t}
            Y  {set name xpgy; set net igain1}
            X2 {set name xpgx2; set net igain2}
            X3 {set name xpgx3; set net igain3}
            D  {set name dummy_p$k; set net vdd}
        }
        gs_mos $name pfet_01v8 10 10 $x $ypg
        set xs [expr {$x - 5.145}]
        set xd [expr {$x + 5.145}]
        set pin($kind) $xd
        lappend taps $xs
        lappend drops [list pg vdd $xs [expr {$ypg + 10}]]
        if {$kind eq "D"} {
            lappend taps $xd
            lappend drops [list pg vdd $xd [expr {$ypg + 10}]]
            paint_um metal1 [expr {$x - 5.26}] [expr {$ypg - 0.435}] [expr {$x + 5.26}] [expr {$ypg + 0.05}]
            continue
        }
        if {[dict exists $track pg $net]} {
            lappend drops [list pg $net $xd [expr {$ypg + 10}]]
        }
        set y_gate [expr {[dict get $track main gain_g] - 0.2}]
        paint_um metal1 [expr {$x - 0.16}] $y_gate [expr {$x + 0.16}] [expr {$ypg - 0.205}]
        gs_via $x [dict get $track main gain_g]
        dict lappend spans main/gain_g $x
    }
    set x_pg0 [expr {23.5 - 5.29}]
    set x_pg1 [expr {23.5 + 132.0 + 5.29}]
    paint_um nwell [expr {$x_pg0 - 1.9}] [expr {$ypg - 1.65}] [expr {$x_pg1 + 1.9}] [expr {$ypg + 11.15}]
    gs_ring nsubstratendiff nsubstratencontact [expr {$x_pg0 - 1.2}] [expr {$ypg - 1.35}] \
        [expr {$x_pg1 + 1.2}] [expr {$ypg + 10.85}]
    set y_ntap [expr {$ypg + 10.6}]
    foreach x $taps {
        paint_um mcon [expr {$x - 0.085}] [expr {$y_ntap - 0.085}] [expr {$x + 0.085}] [expr {$y_ntap + 0.085}]
    }

    # rise in the right column between the channels
    lappend drops [list main gain_out 163.7 [dict get $track main gain_out] 0.3]
    lappend drops [list pg gain_out 163.7 [dict get $track main gain_out] 0.3]
    lappend drops [list main vdd 165.2 [dict get $track main vdd] 0.3]
    lappend drops [list pg vdd 165.2 [dict get $track main vdd] 0.3]

    # place the metal strap RSA, vs at the bottom and sa at the top
    set x_rsa [expr {$xw + 41.8}]
    box position ${x_rsa}um ${yb}um
    magic::gencell sky130::sky130_fd_pr__res_generic_m1 rsa w 4 l 20
    select clear
    paint_um metal1 $x_rsa [expr {$yb - 0.6}] [expr {$x_rsa + 5.15}] $yb
    lappend drops [list main vs [expr {$x_rsa + 5.0}] [expr {$yb - 0.6}] 0.3]
    lappend drops [list main sa [expr {$x_rsa + 2.0}] [expr {$yb + 20.5}] 0.3]

    # draw the port pads, left risers between the preamp fingers
    puts "draw_qprocessor_gain: wiring"
    set y_pad [expr {$ypg + 14.2}]
    set rx1 [expr {$x_arr + 1.35}]
    set rx2 [expr {$x_arr + 2.7 * 2 + 1.35}]
    set rx3 [expr {$x_arr + 2.7 * 3 + 1.35}]
    set pads [list vss 1.4 2.0 main 1.4 ibias 6.0 1.0 main $rx1 gain_in 10.1 1.0 main $rx2 \
                  vs 14.2 1.0 main $rx3 vdd [expr {23.5 + 5.145}] 2.0 pg 0 \
                  igain1 $pin(Y) 1.0 pg 0 igain2 $pin(X2) 1.0 pg 0 igain3 $pin(X3) 1.0 pg 0 \
                  igain_t [expr {23.5 + 88.0 + 5.145}] 1.0 pg 0 \
                  vdd [expr {23.5 + 132.0 - 5.145}] 2.0 pg 0 vss 167.6 2.0 main 167.6]
    foreach {net x w from riser} $pads {
        set yc [expr {$y_pad + 0.3}]
        switch $from {
            main {
                lappend drops [list main $net $riser $yc 0.3]
                paint_um metal1 [expr {min($x, $riser) - 0.15}] [expr {$yc - 0.15}] [expr {max($x, $riser) + 0.15}] [expr {$yc + 0.15}]
            }
            pg {
                if {[dict exists $track pg $net]} {
                    lappend drops [list pg $net $x [expr {$yc - 0.16}] 0.3]
                } else {
                    paint_um metal1 [expr {$x - 0.115}] [expr {$ypg + 10}] [expr {$x + 0.115}] $yc
                }
            }
        }
        paint_um metal2 [expr {$x - $w / 2.0}] $y_pad [expr {$x + $w / 2.0}] [expr {$y_pad + 1.2}]
        gs_via $x $yc
        set yl [expr {$y_pad + 0.9}]
        box ${x}um ${yl}um ${x}um ${yl}um
        label $net FreeSans 0.5 0 0 0 c metal2
    }

    # run each metal1 drop to its track
    foreach drop $drops {
        lassign $drop chan net x y0 w
        if {$w eq ""} {set w 0.23}
        set yt [dict get $track $chan $net]
        paint_um metal1 [expr {$x - $w / 2.0}] [expr {min($y0, $yt)}] [expr {$x + $w / 2.0}] [expr {max($y0, $yt)}]
        gs_via $x $yt
        dict lappend spans $chan/$net $x
    }

    # draw the tracks
    dict for {key xs} $spans {
        lassign [split $key /] chan net
        set yt [dict get $track $chan $net]
        set xs [lsort -real $xs]
        paint_um metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.2}]
    }

    save qprocessor_gain
    puts "draw_qprocessor_gain: drew qprocessor_gain, [format %.2f $y_top] um tall"
}

# read a section's metal2 port pads from its .mag file
proc section_pads {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set unit 0.01
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    if {[info exists numerator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set pads {}
    foreach line [split $text \n] {
        if {![regexp {^[fr]label (?:metal2|via1) (s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line \
                -> sticky x0 y0 x1 y1 net]} {
            continue
        }
        lappend pads $net [expr {($x0 + $x1) * $unit / 2.0}] [expr {($y0 + $y1) * $unit / 2.0}]
    }
    return $pads
}

proc place_section {cell instance x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
}

# pad stubs as {net x y turned}, y from the row's own base
proc channel_stubs {placed boxes pads maps} {
    set stubs {}
    foreach {instance cell x y turned} $placed {
        lassign [dict get $boxes $cell] x0 y0 x1 y1
        set map [dict get $maps $instance]
        foreach {port px py} [dict get $pads $cell] {
            set net [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
            set py [expr {$turned ? $y1 - $py : $py - $y0}]
            lappend stubs $net [expr {$x + $px - $x0}] $py $turned
        }
    }
    return $stubs
}

# Stop where a stub from below would cross a stub from above: where two meet
# in x, the lower one must end on the lower track.
proc check_stubs {stubs order} {
    foreach {low xl yl tl} $stubs {
        if {$tl} continue
        foreach {high xh yh th} $stubs {
            if {!$th || $low eq $high} continue
            set gap [expr {$low in {vdd vss} || $high in {vdd vss} ? 2.0 : 1.5}]
            if {abs($xl - $xh) < $gap && [lsearch $order $low] > [lsearch $order $high]} {
                error "the stub of $low at x = $xl crosses the stub of $high"
            }
        }
    }
}

proc draw_qprocessor {} {
    foreach section {qprocessor_tl qprocessor_mirrors qprocessor_gain} {
        draw_$section
    }

    # nets of the translinear cells, port by port
    set tl_ports {x y u z fixed vcas sink vdd vss}
    set map(tl1) {}
    set map(tl2) {}
    set map(tl3) {}
    foreach port $tl_ports \
            one {ienv_x igain1 ienv_u iqui_p fixed vcas limit vdd vss} \
            two {igain2 ibias2 iqui2 iretp_n fixed vcas vss vdd vss} \
            three {igain3 ibias3 iqui3 iretn_n fixed vcas vss vdd vss} {
        lappend map(tl1) $port $one
        lappend map(tl2) $port $two
        lappend map(tl3) $port $three
    }
    set map(gain) {}
    set map(mirrors) {}

    # measure the sections
    foreach cell {qprocessor_tl qprocessor_mirrors qprocessor_gain} {
        load $cell
        select top cell
        set box($cell) [lmap value [box values] {expr {$value * 0.005}}]
        set pads($cell) [section_pads $cell]
    }

    # place the mirrors below the channel, pads up, and the gain simulator and
    # the translinear cells above it, turned so that their pads face down
    lassign $box(qprocessor_mirrors) x0 y0 x1 y1
    set bottom [expr {$y1 - $y0}]
    set ports {ienv ibias vs iqui iretp iretn iqui_t iret_t igain_t vdd vss}
    set placed [list mirrors qprocessor_mirrors 0.0 0.0 0]
    set x 0.0
    foreach {instance cell} {gain qprocessor_gain tl1 qprocessor_tl tl2 qprocessor_tl tl3 qprocessor_tl} {
        lappend placed $instance $cell $x 0.0 1
        set x [expr {$x + [lindex $box($cell) 2] - [lindex $box($cell) 0] + 10.0}]
    }
    set stubs [channel_stubs $placed [array get box] [array get pads] [array get map]]

    # Give the mirrors' own ports the lowest tracks and the upper row's the
    # highest. The supplies go above the shared nets, because the translinear
    # cells' supply pads meet the mirrors' pads in x. gain_in sits in the middle
    # of the tracks that begin right of its pads, four pitches from the nearest
    # track that runs beside it.
    set order {ienv iqui iqui_t iret_t iretn iretp ibias ienv_x fixed ienv_u ibias2 iqui2 iretp_n
        gain_in ibias3 iqui3 iretn_n iqui_p limit vss vcas vdd igain1 igain2 igain3 igain_t vs}
    check_stubs $stubs $order

    # one metal4 track per net, lower tracks for nets that reach down
    set pitch 1.2
    set channel [expr {$bottom + 4.0}]
    set y $channel
    foreach net $order {
        set half [expr {$net in {vdd vss} ? 1.5 : 0.3}]
        set track($net) [expr {$y + $half}]
        set y [expr {$y + 2.0 * $half + $pitch - 0.6}]
    }
    set top [expr {$y + 4.0}]

    cellname create qprocessor
    load qprocessor
    set right 0.0
    foreach {instance cell x y turned} $placed {
        lassign $box($cell) x0 y0 x1 y1
        set y [expr {$turned ? $top : 0.0}]
        place_section $cell $instance $x $y
        if {$turned} {
            upsidedown
        }
        set right [expr {max($right, $x + $x1 - $x0)}]
    }
    foreach net $order {
        set from($net) [expr {$net in $ports ? -5.0 : $right}]
        set to($net) 0.0
    }

    # run every pad to its track on metal3
    foreach {net px py turned} $stubs {
        set half [expr {$net in {vdd vss} ? 0.6 : 0.3}]
        set py [expr {$turned ? $top + $py : $py}]
        paint_um m3 [expr {$px - $half}] [expr {min($py, $track($net)) - $half}] \
            [expr {$px + $half}] [expr {max($py, $track($net)) + $half}]
        paint_um via2 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
        paint_um via3 [expr {$px - 0.2}] [expr {$track($net) - 0.2}] [expr {$px + 0.2}] [expr {$track($net) + 0.2}]
        set from($net) [expr {min($from($net), $px - 1.0)}]
        set to($net) [expr {max($to($net), $px + 1.0)}]
    }

    # draw the tracks and label the ports at the left edge
    foreach net $order {
        set half [expr {$net in {vdd vss} ? 1.5 : 0.3}]
        paint_um m4 $from($net) [expr {$track($net) - $half}] $to($net) [expr {$track($net) + $half}]
    }
    set index 1
    foreach net $ports {
        set half [expr {$net in {vdd vss} ? 1.5 : 0.3}]
        box -5.0um [expr {$track($net) - $half}]um -4.0um [expr {$track($net) + $half}]um
        label $net FreeSans 0.5 0 0 0 c metal4
        port make $index
        incr index
    }
    save qprocessor
}

# draw and write
if {[catch {draw_qprocessor} message]} {
    puts stderr "layout: $message"
    exit 1
}
load qprocessor
cellname delete (UNNAMED)
writeall force
gds write qprocessor.gds
puts "layout: wrote qprocessor.gds"
quit -noprompt

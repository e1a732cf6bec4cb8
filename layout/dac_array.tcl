namespace eval dac {
    variable frame {0 0 1}
    variable devices [dict create]
    variable ports {vgp vgn u0 u1 u2 u3 u4 u5 u6 ck vbn vbnc avss dvdd dvss}

    # GRID
    variable pitch 11.1                 ;# sink row and retime height
    variable row_base 1.3               ;# bottom of the dummy row
    variable ring {18.0 70.1 0.3 102.1} ;# avss tap ring: left right bottom top
    variable size {70.4 102.4}

    # RETIME
    # Retime coordinates are local, x from the first gate line, y from the dvss rail.
    variable retime_x 4.0                      ;# first gate line
    variable tracks {5.57 5.07 4.57 4.07 3.57} ;# channel tracks, PMOS side first
    variable n_top 3.02                        ;# top of the NMOS row
    variable p_bottom 6.12                     ;# bottom of the PMOS row
    variable outer 7.41                        ;# track over the small PMOS
    variable rail_end 16.6
    variable bus {ck 0.25 dvdd 1.4 dvss 2.5}   ;# metal3 buses at the left edge
    variable jog {16.9 17.6}                   ;# metal1 jogs of d and db

    # DAC UNIT
    variable switch_x 20.0
    variable cascode_x 23.0
    variable columns {29.8 40.8 52.8 63.8} ;# dummy, first half, second half, dummy
    variable riser_x 26.0                  ;# metal3 risers over the left dummies

    # UNIT ORDER
    # The two halves of a unit's sink sit point-symmetrically about the array centre.
    # A unit's retime, cascode and switches share the row of its first half.
    #   row:             0 1 2 3 4 5 6
    variable first  {0 1 2 3 4 5 6} ;# unit in the first sink column
    variable second {6 5 4 3 2 1 0} ;# unit in the second sink column
}

# HELPERS
proc dac::grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc dac::snap {value} {
    return [grid $value]um
}

proc dac::at {x y} {
    variable frame
    lassign $frame ox oy sy
    list [expr {$ox + $x}] [expr {$oy + $sy * $y}]
}

proc dac::rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax1 ay1
    lassign [at $x2 $y2] ax2 ay2
    box values [snap [expr {min($ax1, $ax2)}]] [snap [expr {min($ay1, $ay2)}]] \
        [snap [expr {max($ax1, $ax2)}]] [snap [expr {max($ay1, $ay2)}]]
    paint $layer
}

proc dac::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Kit generator cells are made once for each parameter set and placed by their centre.
proc dac::device {name type x y args} {
    variable devices
    set key [list $type {*}$args]
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            {*}$args guard 0]
        load dac_array
    }
    lassign [at $x $y] ax ay
    box values 0 0 0 0
    getcell [dict get $devices $key] child 0 0 parent [snap $ax] [snap $ay]
    identify $name
}

proc dac::via1 {x y} {
    centred metal1 $x $y 0.26 0.32
    centred metal2 $x $y 0.32 0.26
    centred via1 $x $y 0.26 0.26
}

proc dac::via2 {x y} {
    centred metal2 $x $y 0.37 0.28
    centred metal3 $x $y 0.4 0.4
    centred via2 $x $y 0.28 0.28
}

proc dac::gate_contact {x y gate} {
    rect poly [expr {min($x - 0.135, $gate - 0.075)}] [expr {$y - 0.165}] \
        [expr {max($x + 0.135, $gate + 0.075)}] [expr {$y + 0.165}]
    centred polycont $x $y 0.17 0.17
    centred locali $x $y 0.17 0.34
    centred viali $x $y 0.17 0.17
    centred metal1 $x $y 0.26 0.34
    via1 $x $y
}

# A tap strip 0.5 wide, contacted along its length and kept clear of its ends so
# that strips can overlap at corners. Without metal1 it is joined by its li alone.
proc dac::tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$metal} {rect metal1 $x1 $y1 $x2 $y2}
    set horizontal [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
    if {!$horizontal} {
        lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
    }
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set count [expr {int(($xb - $xa - 1.5) / 0.36) + 1}]
    set start [expr {($xa + $xb) / 2.0 - ($count - 1) * 0.18}]
    set boxes [list [list ${kind}subdiff $xa [expr {$ym - 0.205}] $xb [expr {$ym + 0.205}]] \
        [list locali [expr {$start - 0.165}] [expr {$ym - 0.085}] \
            [expr {$start + ($count - 1) * 0.36 + 0.165}] [expr {$ym + 0.085}]]]
    set contacts [list ${kind}subdiffcont]
    if {$metal} {lappend contacts viali}
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$start + $i * 0.36}]
        foreach layer $contacts {
            lappend boxes [list $layer [expr {$xc - 0.085}] [expr {$ym - 0.085}] \
                [expr {$xc + 0.085}] [expr {$ym + 0.085}]]
        }
    }
    foreach item $boxes {
        lassign $item layer a b c d
        if {$horizontal} {rect $layer $a $b $c $d} else {rect $layer $b $a $d $c}
    }
}

proc dac::labelled {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc dac::pin {name layer x1 y1 x2 y2} {
    global dac_array_pins
    variable ports
    labelled $name $layer $x1 $y1 $x2 $y2
    port make [expr {[lsearch $ports $name] + 1}]
    lappend dac_array_pins [list $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {grid $value}]]
}

# RETIME COLUMNS
# Thirteen columns, each a PMOS over an NMOS with one gate line through the
# channel: width of the PMOS, type and width of the NMOS, schematic names.
set dac::retime_columns {
    {1.26 nfet_01v8 0.64      MP1 MN1}
    {0.42 nfet_01v8 0.42      MP2 MN5}
    {0.42 nfet_01v8 0.42      MP5 MN2}
    {0.84 nfet_01v8 0.42      MP3 MN3}
    {0.84 nfet_01v8 0.42      MP4 MN4}
    {0.84 nfet_01v8_lvt 1.68  MP8 MN8}
    {0.84 nfet_01v8_lvt 1.68  MP9 MN9}
    {0.84 nfet_01v8_lvt 1.68  MP6 MN6}
    {0.84 nfet_01v8_lvt 1.68  MP7 MN7}
    {4.2 nfet_01v8_lvt 2.52   MP10 MN10}
    {4.2 nfet_01v8_lvt 2.52   MP11 MN11}
    {4.2 nfet_01v8_lvt 2.52   MP12 MN12}
    {4.2 nfet_01v8_lvt 2.52   MP13 MN13}
}

# RETIME WIRING
# Each entry: net, step, column, side (l or r) and channel track (0 is next to the
# PMOS). Steps: prail and nrail take a source to its rail, pdown and nup take a
# drain into the channel, full joins the PMOS and NMOS strips across it, pup takes
# a PMOS strip up to the outer track, pbridge and nbridge join a strip to the next
# column's, pad is a gate contact beside the gate line.
set dac::retime_wiring {
    {dvdd prail 0 l} {dvdd prail 3 l} {dvdd prail 4 r} {dvdd prail 5 r}
    {dvdd prail 6 l} {dvdd prail 7 r} {dvdd prail 8 l} {dvdd prail 9 r}
    {dvdd prail 10 l} {dvdd prail 11 r} {dvdd prail 12 l}
    {dvss nrail 0 l} {dvss nrail 3 l} {dvss nrail 4 r} {dvss nrail 6 r}
    {dvss nrail 8 r} {dvss nrail 10 r} {dvss nrail 12 r}
    {m pbridge 1} {m nbridge 1} {xr nbridge 5} {xs nbridge 7}
    {xq nbridge 9} {xqb nbridge 11}
    {ck pad 0 l 1} {ck pad 2 l 1}
    {d pdown 1 l 0} {d nup 2 r 0}
    {ckn full 0 r 2} {ckn pad 1 l 2} {ckn pad 6 l 2} {ckn pad 8 l 2}
    {m full 1 r 3} {m pad 3 l 3}
    {mbb nup 1 l 4} {mbb full 4 l 4} {mbb pad 7 r 4} {mbb pup 2 r} {mbb pup 4 l}
    {mb full 3 r 0} {mb pad 4 r 0} {mb pad 5 r 0}
    {rn full 5 l 3} {rn pdown 6 r 3} {rn pad 11 r 3}
    {sn full 7 l 0} {sn pdown 8 r 0} {sn pad 9 r 0}
    {q full 9 l 2} {q pdown 10 r 2} {q pad 12 l 2}
    {qb full 11 l 1} {qb pdown 12 r 1} {qb pad 10 l 1}
}

# RETIME TRACKS
# Metal2 tracks as {net track first last} in column units. The outputs run on to
# their jogs, and mbb also takes an outer track over the small PMOS.
set dac::retime_tracks {
    {d 0 left 2.22} {mb 0 3.22 5.27} {sn 0 6.78 9.27}
    {ck 1 bus 1.73} {qb 1 9.73 jog}
    {ckn 2 0.22 7.73} {q 2 8.78 jog}
    {m 3 1.22 2.73} {rn 3 4.78 11.27}
    {mbb 4 0.78 7.27} {mbb outer 2.22 3.78}
}

proc dac::retime {row unit} {
    variable frame
    variable pitch
    variable row_base
    variable retime_x
    variable tracks
    variable n_top
    variable p_bottom
    variable outer
    variable bus
    variable jog
    variable retime_columns
    variable retime_wiring
    variable retime_tracks

    # Retimes in odd rows are mirrored so that neighbours share their rails.
    set base [expr {$row_base + ($row + 1) * $pitch}]
    if {$row % 2} {
        set frame [list $retime_x [expr {$base + $pitch}] -1]
    } else {
        set frame [list $retime_x $base 1]
    }
    set top $pitch
    set widths {}

    # DEVICES
    set column 0
    foreach entry $retime_columns {
        lassign $entry pw ntype nw pname nname
        device retime${unit}_$pname pfet_01v8 $column [expr {$p_bottom + $pw / 2.0}] \
            w $pw l 0.15 nf 1 topc 0 botc 0
        device retime${unit}_$nname $ntype $column [expr {$n_top - $nw / 2.0}] \
            w $nw l 0.15 nf 1 topc 0 botc 0
        rect poly [expr {$column - 0.075}] [expr {$n_top - 0.01}] \
            [expr {$column + 0.075}] [expr {$p_bottom + 0.01}]
        lappend widths [list $pw $nw]
        incr column
    }

    # RAILS AND WELL
    set left [expr {-$retime_x}]
    set right [expr {$dac::rail_end - $retime_x}]
    rect metal1 $left -0.25 $right 0.25
    rect metal1 $left [expr {$top - 0.25}] $right [expr {$top + 0.25}]
    tap p -0.6 -0.25 $right 0.25
    tap n -0.6 [expr {$top - 0.25}] $right [expr {$top + 0.25}]
    rect nwell -0.85 [expr {$p_bottom - 0.3}] [expr {$right + 0.2}] [expr {$top + 0.5}]

    # WIRING
    foreach entry $retime_wiring {
        lassign $entry net step column side track
        lassign [lindex $widths $column] pw nw
        set x [expr {$column + ($side eq "l" ? -0.22 : 0.22)}]
        if {$track ne ""} {set y [lindex $tracks $track]}
        if {$step eq "pup"} {set y $outer}
        switch $step {
            prail {rect metal1 [expr {$x - 0.115}] [expr {$p_bottom + $pw - 0.05}] \
                       [expr {$x + 0.115}] $top}
            nrail {rect metal1 [expr {$x - 0.115}] 0 \
                       [expr {$x + 0.115}] [expr {$n_top - $nw + 0.05}]}
            pdown {rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$p_bottom + 0.05}]
                   via1 $x $y}
            nup   {rect metal1 [expr {$x - 0.115}] [expr {$n_top - 0.05}] [expr {$x + 0.115}] $y
                   via1 $x $y}
            full  {rect metal1 [expr {$x - 0.115}] [expr {$n_top - 0.05}] \
                       [expr {$x + 0.115}] [expr {$p_bottom + 0.05}]
                   via1 $x $y}
            pup   {rect metal1 [expr {$x - 0.115}] [expr {$p_bottom + $pw - 0.05}] \
                       [expr {$x + 0.115}] $y
                   via1 $x $y}
            pbridge {
                set next [lindex $widths [expr {$column + 1}] 0]
                rect metal1 [expr {$column + 0.105}] $p_bottom [expr {$column + 0.895}] \
                    [expr {$p_bottom + min($pw, $next)}]
            }
            nbridge {
                set next [lindex $widths [expr {$column + 1}] 1]
                rect metal1 [expr {$column + 0.105}] [expr {$n_top - min($nw, $next)}] \
                    [expr {$column + 0.895}] $n_top
            }
            pad {gate_contact [expr {$column + ($side eq "l" ? -0.27 : 0.27)}] $y $column}
        }
    }

    # CHANNEL TRACKS
    foreach entry $retime_tracks {
        lassign $entry net track first last
        set y [expr {$track eq "outer" ? $outer : [lindex $tracks $track]}]
        switch $first {
            left {set first $left}
            bus {set first [expr {[dict get $bus ck] - $retime_x}]}
            default {set first [expr {$first - 0.16}]}
        }
        switch $last {
            jog {set last [expr {[lindex $jog [expr {$net eq "q" ? 0 : 1}]] - $retime_x + 0.16}]}
            default {set last [expr {$last + 0.16}]}
        }
        rect metal2 $first [expr {$y - 0.13}] $last [expr {$y + 0.13}]
    }

    # INPUT, CLOCK AND RAILS
    set frame {0 0 1}
    set y [frame_y $row [lindex $tracks 0]]
    pin u$unit metal2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
    via2 [dict get $bus ck] [frame_y $row [lindex $tracks 1]]
    foreach net {dvss dvdd} y [list [frame_y $row 0] [frame_y $row $top]] {
        via1 [dict get $bus $net] $y
        via2 [dict get $bus $net] $y
    }
    list [frame_y $row [lindex $tracks 2]] [frame_y $row [lindex $tracks 1]]
}

proc dac::frame_y {row y} {
    variable pitch
    variable row_base
    set base [expr {$row_base + ($row + 1) * $pitch}]
    if {$row % 2} {
        return [expr {$base + $pitch - $y}]
    }
    expr {$base + $y}
}

proc dac::row_y {row} {
    variable pitch
    variable row_base
    expr {$row_base + ($row + 1.5) * $pitch}
}

# SINK ARRAY
# Every sink half is W=10 L=10 with its source on the left and drain on the right.
# Ring dummies have gate, source and drain tied to avss by a metal1 frame.
proc dac::sinks {} {
    variable pitch
    variable columns
    variable first
    variable second
    variable cascode_x
    variable riser_x
    variable ring
    lassign $ring ring_left ring_right ring_bottom ring_top

    for {set row -1} {$row <= 7} {incr row} {
        set y [row_y $row]
        foreach x $columns column {0 1 2 3} {
            set dummy [expr {$row < 0 || $row > 6 || $column == 0 || $column == 3}]
            if {$dummy} {
                set name dummy_${row}_$column
            } elseif {$column == 1} {
                set name sink[lindex $first $row]a
            } else {
                set name sink[lindex $second $row]b
            }
            device $name nfet_01v8 $x $y w 10 l 10 nf 1
            if {$dummy} {
                foreach sx {-1 1} {
                    foreach sy {-1 1} {
                        rect metal1 [expr {$x + $sx * 4.9}] [expr {$y + $sy * 4.9}] \
                            [expr {$x + $sx * 5.26}] [expr {$y + $sy * 5.39}]
                    }
                }
            }
        }
    }

    # DUMMY TIES
    lassign $columns x0 x1 x2 x3
    for {set row -1} {$row <= 7} {incr row} {
        set y [row_y $row]
        foreach x [list $x0 $x3] {
            if {$row < 7} {
                rect metal1 [expr {$x - 1}] [expr {$y + 5.16}] [expr {$x + 1}] [expr {$y + $pitch - 5.16}]
            }
        }
        rect metal1 [expr {$x3 + 5.03}] [expr {$y - 1}] [expr {$ring_right - 0.25}] [expr {$y + 1}]
    }
    foreach row {-1 7} {
        set y [row_y $row]
        foreach left [list $x0 $x1 $x2] right [list $x1 $x2 $x3] {
            rect metal1 [expr {$left + 5.03}] [expr {$y - 1}] [expr {$right - 5.03}] [expr {$y + 1}]
        }
        foreach x $columns {
            if {$row < 0} {
                rect metal1 [expr {$x - 1}] [expr {$ring_bottom + 0.25}] [expr {$x + 1}] [expr {$y - 5.16}]
            } else {
                rect metal1 [expr {$x - 1}] [expr {$y + 5.16}] [expr {$x + 1}] [expr {$ring_top - 0.25}]
            }
        }
    }

    # GATE MESH
    for {set row 0} {$row <= 6} {incr row} {
        set y [row_y $row]
        foreach side {-1 1} {
            rect metal1 [expr {$x1 + 4.9}] [expr {$y + $side * 5.16}] \
                [expr {$x2 - 4.9}] [expr {$y + $side * 5.39}]
        }
        if {$row < 6} {
            foreach x [list $x1 $x2] {
                rect metal1 [expr {$x - 1}] [expr {$y + 5.16}] [expr {$x + 1}] [expr {$y + $pitch - 5.16}]
            }
        }
    }

    # SOURCES AND DRAINS
    for {set row 0} {$row <= 6} {incr row} {
        set y [row_y $row]
        set source [expr {$y - 3.0}]
        foreach x [list [expr {$x0 + 5.145}] [expr {$x1 - 5.145}] [expr {$x2 - 5.145}] [expr {$x3 - 5.145}]] {
            via1 $x $source
        }
        rect metal2 [expr {$x0 + 4.985}] [expr {$source - 0.13}] [expr {$x3 - 4.985}] [expr {$source + 0.13}]

        set drain [expr {$x1 + 5.145}]
        via1 $drain [expr {$y + 1.0}]
        rect metal2 [expr {$cascode_x - 0.95}] [expr {$y + 0.87}] [expr {$drain + 0.16}] [expr {$y + 1.13}]

        set unit [lindex $second $row]
        set riser [expr {$riser_x + 1.2 * $unit}]
        set drain [expr {$x2 + 5.145}]
        via1 $drain [expr {$y + 2.0}]
        rect metal2 [expr {$riser - 0.2}] [expr {$y + 1.87}] [expr {$drain + 0.16}] [expr {$y + 2.13}]
        set target [expr {[row_y [lsearch $first $unit]] + 1.0}]
        rect metal3 [expr {$riser - 0.2}] [expr {min($y + 2.0, $target) - 0.2}] \
            [expr {$riser + 0.2}] [expr {max($y + 2.0, $target) + 0.2}]
        via2 $riser [expr {$y + 2.0}]
        via2 $riser $target
    }
}

# CASCODE AND SWITCHES
# One unit's cascode and switch pair sit in the row of its first sink half, drawn
# alike in every row. The retime outputs jog in metal1 to the switch gates.
proc dac::unit {row outputs} {
    variable pitch
    variable switch_x
    variable cascode_x
    variable jog
    variable first
    set y [row_y $row]
    set unit [lindex $first $row]
    set xp $switch_x
    set xn [expr {$switch_x + 1.0}]

    device switch${unit}p nfet_01v8_lvt $xp $y w 2 l 0.15 nf 1 topc 0 botc 0
    device switch${unit}n nfet_01v8_lvt $xn $y w 2 l 0.15 nf 1 topc 0 botc 0
    device cascode$unit nfet_01v8 $cascode_x $y w 10 l 0.5 nf 2

    # TAIL
    rect metal1 [expr {$xp + 0.105}] [expr {$y - 1.0}] [expr {$xp + 0.895}] [expr {$y + 1.0}]
    via1 [expr {$xp + 0.5}] [expr {$y - 0.4}]
    via1 $cascode_x [expr {$y - 0.4}]
    rect metal2 [expr {$xp + 0.34}] [expr {$y - 0.53}] [expr {$cascode_x + 0.16}] [expr {$y - 0.27}]

    # CASCODE SOURCES
    foreach side {-0.79 0.79} {
        via1 [expr {$cascode_x + $side}] [expr {$y + 1.0}]
    }

    # CASCODE GATES
    foreach side {-1 1} {
        rect metal1 [expr {$cascode_x - 0.625}] [expr {$y + $side * 5.16}] \
            [expr {$cascode_x + 0.625}] [expr {$y + $side * 5.39}]
    }
    if {$row < 6} {
        rect metal1 [expr {$cascode_x - 0.625}] [expr {$y + 5.16}] \
            [expr {$cascode_x + 0.625}] [expr {$y + $pitch - 5.16}]
    }

    # SWITCH OUTPUTS
    foreach x [list [expr {$xp - 0.22}] [expr {$xn + 0.22}]] {
        via1 $x [expr {$y + 0.6}]
        via2 $x [expr {$y + 0.6}]
    }

    # SWITCH GATES
    rect poly [expr {$xp - 0.075}] [expr {$y + 0.9}] [expr {$xp + 0.075}] [expr {$y + 1.55}]
    gate_contact $xp [expr {$y + 1.55}] $xp
    rect poly [expr {$xn - 0.075}] [expr {$y - 1.55}] [expr {$xn + 0.075}] [expr {$y - 0.9}]
    gate_contact $xn [expr {$y - 1.55}] $xn
    foreach net {d db} from $outputs to [list [expr {$y + 1.55}] [expr {$y - 1.55}]] \
        x [list $xp $xn] bend $jog {
        via1 $bend $from
        rect metal1 [expr {$bend - 0.13}] [expr {min($from, $to) - 0.16}] \
            [expr {$bend + 0.13}] [expr {max($from, $to) + 0.16}]
        via1 $bend $to
        # Both routes run on past the n switch, so that d and db pass the tail and the vgn riser alike.
        labelled $net$unit metal2 [expr {$bend - 0.16}] [expr {$to - 0.13}] [expr {$xn + 0.16}] [expr {$to + 0.13}]
    }
}

# DAC ARRAY
proc draw_dac_array {} {
    global dac_array_size dac_array_pins
    set dac_array_pins {}
    set dac::frame {0 0 1}
    load dac_array
    box values 0 0 0 0
    lassign $dac::size width height
    lassign $dac::ring ring_left ring_right ring_bottom ring_top

    # RETIMES
    set outputs {}
    foreach unit $dac::first row {0 1 2 3 4 5 6} {
        lappend outputs [dac::retime $row $unit]
    }

    # CLOCK AND SUPPLY BUSES
    set low [dac::frame_y 0 0]
    set high [dac::frame_y 6 $dac::pitch]
    foreach {net x} $dac::bus {
        dac::rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    }
    dac::pin ck metal3 0 [expr {$low - 0.25}] 0.5 [expr {$high + 0.25}]
    for {set rail 0} {$rail <= 7} {incr rail} {
        set y [expr {$dac::row_base + ($rail + 1) * $dac::pitch}]
        dac::pin [expr {$rail % 2 ? "dvdd" : "dvss"}] metal1 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    }

    # The retimes sit on their own substrate net, which their dvss taps tie down.
    dac::rect isosub 0 [expr {$low - 0.8}] [expr {$ring_left - 0.3}] [expr {$high + 0.8}]

    # SINKS AND UNITS
    dac::sinks
    for {set row 0} {$row <= 6} {incr row} {
        dac::unit $row [lindex $outputs $row]
    }

    # TAP RING
    dac::tap p $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top
    dac::tap p [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top
    dac::tap p $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}]
    dac::tap p $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top

    # The middle of the array is over 15 um from the ring, so a tap line runs
    # between the two sink columns. It has no metal1, which carries the gate mesh
    # across it, and reaches avss through the dummy rows.
    lassign $dac::columns x0 x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    dac::tap p [expr {$x - 0.25}] $ring_bottom [expr {$x + 0.25}] $ring_top 0
    foreach row {-1 7} {
        dac::centred viali $x [dac::row_y $row] 0.17 0.17
    }

    # BIAS AND OUTPUT EXITS
    set bottom [dac::row_y -1]
    set top [dac::row_y 7]
    set upper [expr {[dac::row_y 6] + 0.6}]
    foreach net {vgp vgn} x [list [expr {$dac::switch_x - 0.22}] [expr {$dac::switch_x + 1.22}]] \
        y [list $bottom [expr {$bottom + 1.0}]] {
        dac::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$upper + 0.2}]
        dac::via2 $x $y
        dac::rect metal2 $x [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        dac::pin $net metal2 [expr {$width - 0.5}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    set x $dac::cascode_x
    set y [expr {$top - 2.0}]
    dac::rect metal1 [expr {$x - 0.13}] [expr {[dac::row_y 6] + 5.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    dac::via1 $x $y
    dac::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]
    dac::pin vbnc metal2 [expr {$width - 0.5}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]

    set x [lindex $dac::columns 2]
    set bar [expr {[dac::row_y 6] + 5.275}]
    set y [expr {$top - 3.0}]
    dac::via1 $x $bar
    dac::rect metal2 [expr {$x - 0.13}] $bar [expr {$x + 0.13}] [expr {$y + 0.13}]
    dac::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]
    dac::pin vbn metal2 [expr {$width - 0.5}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]

    set y [dac::row_y 3]
    dac::pin avss metal1 [expr {$ring_right - 0.5}] [expr {$y - 1.0}] $width [expr {$y + 1.0}]

    box values 0 0 [dac::snap $width] [dac::snap $height]
    property FIXED_BBOX [box values]
    set dac_array_size [list $width $height]
}

# SETUP
set here [file dirname [file normalize [info script]]]
drc off
snap internal
load integrator1_dac
box values 0 0 0 0
set ox 0
set oy 0

# DAC ARRAY
# The array sits at the core's left edge and the analog part starts 2.5 um to its right. Its script
# is sourced before the helpers below, so that none of its procedures can replace them.
set dac [file exists $here/dac_array.tcl]
if {$dac} {
    source $here/dac_array.tcl
    draw_dac_array
    load integrator1_dac
    snap internal
    box values 0 0 0 0
    getcell dac_array child 0 0
    identify xdac
    select clear
    set ox [expr {[lindex $dac_array_size 0] + 2.5}]
}

# DRAWING HELPERS
# Coordinates are in um from the analog part's origin. Helpers take expressions such as
# {$axis - 4.5}, which are evaluated in the caller's scope.
proc calc {args} {
    lmap value $args {uplevel 2 [list expr $value]}
}

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    global ox oy
    lassign [calc $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um [expr {min($x1, $x2) + $ox}]] [um [expr {min($y1, $y2) + $oy}]] \
        [um [expr {max($x1, $x2) + $ox}]] [um [expr {max($y1, $y2) + $oy}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    lassign [calc $x1 $x2 $y $width] x1 x2 y width
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    lassign [calc $x $y1 $y2 $width] x y1 y2 width
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stacked vias from metal FROM up to metal TO, with pads large enough for the minimum areas
proc via {x y from to} {
    lassign [calc $x $y] x y
    set cut {1 via1 2 via2 3 via3 4 via4}
    set size {1 0.26 2 0.28 3 0.32 4 1.18}
    set pad {1 0.36 2 0.38 3 0.5 4 0.5 5 1.6}
    for {set k $from} {$k < $to} {incr k} {
        square [dict get $cut $k] $x $y [dict get $size $k]
        square m$k $x $y [dict get $pad $k]
        square m[expr {$k + 1}] $x $y [dict get $pad [expr {$k + 1}]]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    lassign [calc $x1 $y1 $x2 $y2] x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Horizontal tap strip with its metal1 on top
proc tap {contact diffusion x1 x2 y} {
    lassign [calc $x1 $x2 $y] x1 x2 y
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

proc ptap {x1 x2 y} {
    lassign [calc $x1 $x2 $y] x1 x2 y
    tap psc psd $x1 $x2 $y
}

proc ntap {x1 x2 y} {
    lassign [calc $x1 $x2 $y] x1 x2 y
    tap nsc nsd $x1 $x2 $y
}

# DEVICE HELPERS
# Every kit cell is placed with its own origin at (x, y). MOS cells are centred there, and their
# source and drain columns sit at a pitch of l + 0.29 um.
proc place {name device x y args} {
    global ox oy made
    lassign [calc $x $y] x y
    set orient 0
    if {[lindex $args 0] eq "rot180"} {
        set orient 180
        set args [lrange $args 1 end]
    }
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
        load integrator1_dac
    }
    box values [um [expr {$x + $ox}]] [um [expr {$y + $oy}]] [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]
    getcell $made($key) $orient child 0 0
    identify $name
    select clear
}

proc mos {name device x y w l nf} {
    global mosdata
    lassign [calc $x $y] x y
    place $name $device $x $y w $w l $l nf $nf guard 0
    set gate [expr {[string match n* $device] ? 0.275 : 0.32}]
    set mosdata($name) [list $x $y $w $l $nf $gate]
}

# x of source/drain column j, 0 to nf
proc column {name j} {
    global mosdata
    lassign $mosdata($name) x y w l nf
    expr {$x + ($j - $nf / 2.0) * ($l + 0.29)}
}

# Column j counted from the outer end, so that a device and its mirror image share one numbering
proc outer {name j side} {
    global mosdata
    set nf [lindex $mosdata($name) 4]
    column $name [expr {$side < 0 ? $j : $nf - $j}]
}

# y of the top (side 1) or bottom (side -1) gate contacts
proc gate_y {name side} {
    global mosdata
    lassign $mosdata($name) x y w l nf gate
    expr {$y + $side * ($w / 2.0 + $gate)}
}

# Every finger's gate contact on one side joined by metal1
proc gatebar {name side} {
    global mosdata
    lassign $mosdata($name) x y w l nf
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set span [expr {($nf - 1) * ($l + 0.29) / 2.0 + $half}]
    set x1 [expr {min([column $name 0] + 0.165, $x - $span)}]
    set x2 [expr {max([column $name $nf] - 0.165, $x + $span)}]
    hwire m1 $x1 $x2 [gate_y $name $side] 0.23
}

proc gatevia {name side x y} {
    lassign [calc $x $y] x y
    rect m1 [expr {$x - 0.145}] [gate_y $name $side] [expr {$x + 0.145}] $y
    via $x $y 1 2
}

# Metal1 from a column's end to its own gate bar, for diodes and dummies
proc tiegate {name j side} {
    global mosdata
    lassign $mosdata($name) x y w
    set xj [column $name $j]
    set toward [expr {$xj < $x ? 1 : -1}]
    rect m1 [expr {$xj - 0.115 * $toward}] [expr {$y + $side * ($w / 2.0 - 0.2)}] \
        [expr {$xj + 0.3 * $toward}] [expr {[gate_y $name $side] + $side * 0.115}]
}

# Via1 on each listed column at height y, with a metal2 bus across them
proc column_bus {name columns y} {
    lassign [calc $y] y
    set xs [lmap j $columns {column $name $j}]
    foreach x $xs {
        via $x $y 1 2
    }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.38
}

# C1 ARRAY
# Eight columns of seven units with the sides interleaved as P N P N N P N P. A column is one half
# of a bank: seven fixed units, or the switched ones (s2 in rows 0-3, s1 in 4-5, s0 in 6).
set c1_pitch 9.3
set c1_row 6.86
set c1_x 14.0
set c1_y 84.0
set c1_top [expr {$c1_y + 6 * $c1_row}]
set c1_right [expr {$c1_x + 7 * $c1_pitch + 3.94}]
set c1_columns {
    {p fixed a} {n fixed a} {p switched a} {n switched a}
    {n switched b} {p switched b} {n fixed b} {p fixed b}
}

for {set c 0} {$c < 8} {incr c} {
    lassign [lindex $c1_columns $c] side kind bank
    set ux [expr {$c1_x + $c * $c1_pitch}]
    set cx [expr {$ux - 0.73}]
    for {set r 0} {$r < 7} {incr r} {
        place c1_${c}_$r cap_mim_m3_1 $ux {$c1_y + $r * $c1_row} w 5.83 l 5.83
    }
    rect m3 {$ux - 3.94} {$c1_y - 3.21} {$ux + 3.94} {$c1_top + 3.21}

    # bottom plates to their side's bus, p below the array and n above it
    if {$side eq "p"} {
        rect m3 {$ux - 3.94} {$c1_y - 5.4} {$ux + 3.94} {$c1_y - 3.0}
    } else {
        rect m3 {$ux - 3.94} {$c1_top + 3.0} {$ux + 3.94} {$c1_top + 5.4}
    }

    # top plates of one net joined up the column
    set groups [expr {$kind eq "fixed" ? {0 0 0 0 0 0 0} : {2 2 2 2 1 1 0}}]
    for {set r 0} {$r < 6} {incr r} {
        if {[lindex $groups $r] == [lindex $groups [expr {$r + 1}]]} {
            set y [expr {$c1_y + $r * $c1_row}]
            rect m4 {$cx - 1.3} {$y + 2.6} {$cx + 1.3} {$y + $c1_row - 2.6}
        }
    }
}
hwire m3 {$c1_x - 3.94} $c1_right {$c1_y - 4.9} 1.0
hwire m3 {$c1_x - 3.94} $c1_right {$c1_top + 4.9} 1.0

# C1 SWITCHES
# The switches sit above the array, s0 straight over its unit, s1 and s2 fed up the gap on the
# column's left. s2 takes two W=4 devices in parallel, which LVS merges into the W=8 of the bank.
set switch_y [expr {$c1_top + 6.0}]
set switch_gate [expr {$switch_y + 6.3}]
set trim_bus [dict create t0 [expr {$switch_gate + 0.8}] t1 [expr {$switch_gate + 1.6}] \
    t2 [expr {$switch_gate + 2.4}]]
set vg_bus [dict create p [expr {$switch_gate + 3.2}] n [expr {$switch_gate + 4.0}]]

proc c1_switch {name x w feed gate side} {
    global switch_y switch_gate trim_bus vg_bus
    lassign [calc $x] x
    mos $name nfet_01v8 $x {$switch_y + 1.5 + $w / 2.0} $w 0.15 1
    set source [column $name 0]
    set drain [column $name 1]

    # source down to its metal4 feed
    set y [expr {$switch_y + 1.7}]
    via $source $y 1 4
    vwire m4 $source $feed $y 0.5

    # gate over metal3 to its trim bus; the unused bottom contact gets the minimum metal1 area
    set low [gate_y $name -1]
    rect m1 {$x - 0.145} {$low - 0.2} {$x + 0.145} {$low + 0.115}
    set xg [expr {$x - 0.6}]
    rect m1 {$x - 0.145} [gate_y $name 1] {$x + 0.145} $switch_gate
    hwire m1 $xg {$x + 0.145} $switch_gate 0.23
    via $xg $switch_gate 1 3
    set y [dict get $trim_bus $gate]
    vwire m3 $xg $switch_gate $y 0.3
    via $xg $y 2 3

    # drain over metal3 to its virtual ground
    set y [dict get $vg_bus $side]
    via $drain {$switch_y + 2.5} 1 3
    vwire m3 $drain {$switch_y + 2.5} $y 0.3
    via $drain $y 2 3
}

for {set c 0} {$c < 8} {incr c} {
    lassign [lindex $c1_columns $c] side kind bank
    set ux [expr {$c1_x + $c * $c1_pitch}]
    set cx [expr {$ux - 0.73}]
    if {$kind eq "fixed"} {
        set y [dict get $vg_bus $side]
        vwire m4 $cx {$c1_top + 2.5} $y 1.0
        via $cx $y 2 4
        continue
    }
    set feed [expr {$switch_y + 0.25}]

    # s0
    vwire m4 {$cx - 0.39} {$c1_top + 2.5} $feed 0.5
    c1_switch sw0$side$bank {$cx - 0.17} 2 $feed t0 $side

    # s1 from rows 4-5
    set x [expr {$ux - 4.18}]
    set y [expr {$c1_y + 5 * $c1_row}]
    rect m4 {$x - 0.15} {$y - 0.4} {$ux - 3.0} {$y + 0.4}
    vwire m4 $x {$y - 0.4} $feed 0.3
    hwire m4 {$x - 0.15} {$ux - 3.15} {$feed - 0.25} 0.5
    c1_switch sw1$side$bank {$ux - 3.18} 4 $feed t1 $side

    # s2 from rows 0-3
    set x [expr {$ux - 4.83}]
    set y [expr {$c1_y + 3 * $c1_row}]
    rect m4 {$x - 0.15} {$y - 0.4} {$ux - 3.0} {$y + 0.4}
    vwire m4 $x {$y - 0.4} {$feed - 0.75} 0.3
    hwire m4 {$ux - 8.55} {$x + 0.15} {$feed - 1.0} 0.5
    foreach xs [list [expr {$ux - 6.6}] [expr {$ux - 8.3}]] half {a b} {
        vwire m4 $xs {$feed - 1.25} $feed 0.5
        c1_switch sw2$side$bank$half {$xs + 0.22} 4 $feed t2 $side
    }
}

foreach name {t0 t1 t2} {
    hwire m2 8.0 $c1_right [dict get $trim_bus $name] 0.4
}
ptap {$c1_x - 3.9} $c1_right {$switch_y + 0.5}

# OP-AMP FLOOR PLAN
# The op-amp is mirrored about x = axis, the p half (side -1) on the left and the n half on the
# right. Rows from the bottom: second stage, resistor bank, input pair, first-stage sources.
set axis 46.5
set nmos_y 5.0
set bank_y 19.0
set input_y 56.0
set mirror_y 71.6

# SECOND STAGE AND LOADS
ptap {$axis - 20.0} {$axis + 20.0} 0.6
foreach side {-1 1} p {p n} {
    set x5 [expr {$axis + $side * 14.0}]
    set x3 [expr {$axis + $side * 5.5}]
    mos m5$p nfet_01v8 $x5 $nmos_y 5 0.3 16
    mos m3$p nfet_01v8 $x3 $nmos_y 5 1.5 2
    foreach name [list m5$p m3$p] {
        gatebar $name 1
        gatebar $name -1
    }
    column_bus m5$p {0 2 4 6 8 10 12 14 16} 3.0
    column_bus m5$p {1 3 5 7 9 11 13 15} 6.0
    column_bus m3$p {0 2} 3.0

    # sources to the rail, drains to the output riser
    set drop [expr {$axis + $side * 19.2}]
    set riser [expr {$axis + $side * 19.6}]
    hwire m2 $drop [outer m5$p 0 $side] 3.0 0.38
    vwire m2 $drop 0.6 3.0 0.38
    via $drop 0.6 1 2
    hwire m2 $riser [outer m5$p 1 $side] 6.0 0.38
    via $riser 6.0 2 3

    # x1 on the second-stage gate, cmc on the load gates
    gatevia m5$p 1 $x5 8.3
    via $x3 6.0 1 2
    vwire m2 $x3 6.0 8.3 0.38
    hwire m2 $x5 $x3 8.3 0.38
    gatevia m3$p 1 {$axis + $side * 4.5} 8.3
    via [outer m3$p 0 $side] 3.0 2 3
}
hwire m2 {$axis - 4.5} {$axis + 4.5} 8.3 0.38

# M14 and M15 are the CMFB diodes, raised by 0.5 um so that their gates line up with M3 and M4.
mos m14 nfet_01v8 {$axis - 1.6} {$nmos_y + 0.5} 4 1.5 1
mos m15 nfet_01v8 {$axis + 1.6} {$nmos_y + 0.5} 4 1.5 1
foreach name {m14 m15} side {-1 1} {
    gatebar $name 1
    gatebar $name -1
    tiegate $name [expr {$side < 0 ? 1 : 0}] 1
    via [outer $name 0 $side] 4.0 1 3
}
hwire m1 {$axis - 3.9} {$axis - 2.3} [gate_y m14 1] 0.23
gatevia m15 -1 {$axis + 1.6} 2.4
via {$axis + 1.6} 2.4 2 3

# RESISTOR BANK
# 34 strips of res_high_po_1p41 at the generator's pitch, bottoms aligned. Left to right:
# R7, R5, R1 and R3 of the op-amp, then a dummy, R1p and R1n as P N N P P N N P, a dummy,
# and the mirror image R4, R2, R6, R8.
set strip_pitch 1.89
set strip_x0 [expr {$axis - 16.5 * $strip_pitch}]
set strip_lengths {
    19.081 19.081 14.97 3.26 20.473 20.473 20.473 20.473 20.473 20.473 20.473 20.473
    20.503 20.503 20.503 20.503 20.503 20.503 20.503 20.503 20.503 20.503
    20.473 20.473 20.473 20.473 20.473 20.473 20.473 20.473 3.26 14.97 19.081 19.081
}

proc strip_x {k} {
    global strip_x0 strip_pitch
    expr {$strip_x0 + $k * $strip_pitch}
}

# centre of a strip's bottom (b) or top (t) contact
proc pad_y {k end} {
    global bank_y strip_lengths
    expr {$end eq "b" ? $bank_y + 1.08 : $bank_y + [lindex $strip_lengths $k] + 3.08}
}

for {set k 0} {$k < 34} {incr k} {
    set length [lindex $strip_lengths $k]
    place r$k res_high_po_1p41 [strip_x $k] {$bank_y + 2.16 + ($length - 0.16) / 2.0} l $length guard 0
}

proc bridge {k end} {
    set y [pad_y $k $end]
    rect m1 [strip_x $k] {$y - 0.3} [strip_x [expr {$k + 1}]] {$y + 0.3}
}

proc jump {k1 k2 end} {
    set y [expr {[pad_y $k1 $end] + 0.4}]
    via [strip_x $k1] $y 1 2
    via [strip_x $k2] $y 1 2
    hwire m2 [strip_x $k1] [strip_x $k2] $y 0.38
}

# both ends of a dummy on one metal2 line
proc shorted {k} {
    via [strip_x $k] [pad_y $k b] 1 2
    via [strip_x $k] [pad_y $k t] 1 2
    vwire m2 [strip_x $k] [pad_y $k b] [pad_y $k t] 0.38
}

# R3, R4, R7, R8
foreach first {4 22} {
    for {set k $first} {$k < $first + 7} {incr k} {
        bridge $k [expr {($k - $first) % 2 ? "b" : "t"}]
    }
}
bridge 0 t
bridge 32 t

# R1p on 13 16 17 20, R1n on 14 15 18 19
bridge 14 t
bridge 18 t
bridge 16 b
jump 13 16 t
jump 17 20 t
jump 15 18 b
shorted 12
shorted 21

# avss ends
set bank_tap [expr {$bank_y - 0.8}]
ptap {[strip_x 0] - 0.7} {[strip_x 33] + 0.7} $bank_tap
foreach k {0 2 12 21 31 33} {
    rect m1 {[strip_x $k] - 0.3} $bank_tap {[strip_x $k] + 0.3} [pad_y $k b]
}

# MILLER CAPACITORS
# Each Miller cap sits below its half of the bank. The output reaches it through its bottom plate
# and the zero resistor over metal4. s14, s3 and x1 run on metal2 tracks between the two.
foreach side {-1 1} p {p n} {
    set k [expr {$side < 0 ? 0 : 33}]
    set r7 [expr {$k - $side}]
    set r5 [expr {$k - 2 * $side}]
    set rz [expr {$k - 3 * $side}]
    set r3 [expr {$k - 4 * $side}]
    set xm [expr {$axis + $side * 29.9}]
    if {$side < 0} {
        place cm$p cap_mim_m3_1 {$xm + 0.73} 8.0 w 14.5 l 14.5
    } else {
        place cm$p cap_mim_m3_1 {$xm - 0.73} 8.0 rot180 w 14.5 l 14.5
    }

    # s14 and s15
    set x [outer [expr {$side < 0 ? "m14" : "m15"}] 0 $side]
    vwire m3 $x 4.0 16.0 0.3
    via $x 16.0 2 3
    hwire m2 [strip_x $r7] $x 16.0 0.4
    via [strip_x $r7] [pad_y $r7 b] 1 2
    vwire m2 [strip_x $r7] 16.0 [pad_y $r7 b] 0.38

    # s3 and s4
    set x [outer m3$p 0 $side]
    vwire m3 $x 3.0 16.8 0.3
    via $x 16.8 2 3
    hwire m2 [strip_x $r5] $x 16.8 0.4
    via [strip_x $r5] [pad_y $r5 t] 1 2
    vwire m2 [strip_x $r5] 16.8 [pad_y $r5 t] 0.38

    # x1 from the zero resistor to the riser of both stages
    set x1 [expr {$axis + $side * 8.3}]
    set x [expr {[strip_x $rz] + $side * 0.35}]
    via $x [pad_y $rz b] 1 2
    vwire m2 $x 17.6 [pad_y $rz b] 0.38
    hwire m2 $x $x1 17.6 0.4
    via $x1 17.6 2 3
    via $x1 8.3 2 3

    # zero resistor to the top plate
    via [strip_x $rz] [pad_y $rz t] 1 4
    vwire m4 [strip_x $rz] 12.0 [pad_y $rz t] 0.5

    # output: R3 end, bottom plate and riser
    via [strip_x $r3] [pad_y $r3 b] 1 3
    vwire m3 [strip_x $r3] 15.0 [pad_y $r3 b] 0.3
    hwire m3 {$xm + $side * 8.0} {$axis + $side * 19.6} 6.5 1.0
}

# INPUT PAIR AND CM SOURCE
# Common centroid A B B A: the A halves are M1 (gate vgp), the B halves M2 (gate vgn), with an
# avdd dummy at each end. Sources on even columns counted from the outer end, drains on odd ones.
foreach side {-1 1} p {p n} {
    set xa [expr {$axis + $side * 14.61}]
    set xb [expr {$axis + $side * 4.87}]
    set xm2 [expr {$axis + $side * 24.0}]
    mos ma$p pfet_01v8_lvt $xa $input_y 15 1.5 5
    mos mb$p pfet_01v8_lvt $xb $input_y 15 1.5 5
    mos md$p pfet_01v8_lvt {$axis + $side * 20.77} $input_y 15 1.5 1
    mos mc1$p pfet_01v8 {$axis + $side * 30.0} $input_y 8.8 4 2
    mos mc2$p pfet_01v8 $xm2 $input_y 8.8 0.5 2
    foreach name [list ma$p mb$p md$p mc1$p mc2$p] {
        gatebar $name 1
        gatebar $name -1
    }

    foreach j {0 2 4} {
        via [outer ma$p $j $side] {$input_y - 5.0} 1 2
        via [outer mb$p $j $side] {$input_y - 5.0} 1 2
    }
    foreach j {1 3 5} {
        via [outer ma$p $j $side] {$input_y + 5.0} 1 2
        via [outer mb$p $j $side] {$input_y + 3.0} 1 2
    }
    gatevia ma$p 1 $xa {$input_y + 8.4}
    gatevia mb$p -1 $xb {$input_y - 8.4}

    tiegate md$p 0 1
    via [column md$p 0] {$input_y - 3.0} 1 2
    via [column md$p 1] {$input_y - 3.0} 1 2

    # CM source: avdd, mc1, cm node, mc2, virtual ground
    column_bus mc1$p {0 2} {$input_y - 3.0}
    column_bus mc2$p {0 2} {$input_y + 3.0}
    via [column mc1$p 1] {$input_y + 1.0} 1 2
    via [column mc2$p 1] {$input_y + 1.0} 1 2
    hwire m2 [column mc1$p 1] [column mc2$p 1] {$input_y + 1.0} 0.38
    set y [expr {$input_y - $side * 8.4}]
    via $xm2 {$input_y + 3.0} 2 3
    vwire m3 $xm2 {$input_y + 3.0} $y 0.3
    via $xm2 $y 2 3
    gatevia mc1$p -1 {$axis + $side * 30.0} {$input_y - 9.2}
    gatevia mc2$p -1 $xm2 {$input_y - 10.0}
}
hwire m2 {$axis - 24.0} {$axis + 14.61} {$input_y + 8.4} 0.38
hwire m2 {$axis - 4.87} {$axis + 24.0} {$input_y - 8.4} 0.38
hwire m2 [outer map 0 -1] [outer man 0 1] {$input_y - 5.0} 0.38
hwire m2 [outer map 1 -1] [outer man 1 1] {$input_y + 5.0} 0.38
hwire m2 [outer mbp 1 -1] {$axis + 8.3} {$input_y + 3.0} 0.38
hwire m2 [column mc1p 0] [column mc1n 2] {$input_y - 3.0} 0.38
hwire m2 {$axis - 30.0} {$axis + 30.0} {$input_y - 9.2} 0.38
hwire m2 {$axis - 24.0} {$axis + 24.0} {$input_y - 10.0} 0.38

# FIRST-STAGE SOURCES AND CMFB PAIR
# Every ib-gated device shares one row: M10, the ib diode, at the left end, then M7, M11 and M9
# halves mirrored about the CMFB pair M12 M13.
mos m10 pfet_01v8_lvt {$axis - 25.835} $mirror_y 8 0.5 2
mos m12 pfet_01v8_lvt {$axis - 1.09} $mirror_y 8 1 1
mos m13 pfet_01v8_lvt {$axis + 1.09} $mirror_y 8 1 1
foreach side {-1 1} p {p n} {
    mos m7$p pfet_01v8_lvt {$axis + $side * 17.045} $mirror_y 8 0.5 18
    mos m11$p pfet_01v8_lvt {$axis + $side * 7.07} $mirror_y 8 0.5 5
    mos m9$p pfet_01v8_lvt {$axis + $side * 3.415} $mirror_y 8 0.5 2
}
foreach name {m10 m12 m13 m7p m7n m11p m11n m9p m9n} {
    gatebar $name 1
    gatebar $name -1
    if {$name ni {m12 m13}} {
        gatevia $name 1 [lindex $mosdata($name) 0] {$mirror_y + 4.9}
    }
}
hwire m2 {$axis - 25.835} {$axis + 17.045} {$mirror_y + 4.9} 0.38
tiegate m10 1 1
column_bus m10 {0 2} {$mirror_y - 2.5}
foreach side {-1 1} p {p n} {
    foreach j {0 2 4 6 8 10 12 14 16 18} {
        via [outer m7$p $j $side] {$mirror_y - 2.5} 1 2
    }
    foreach j {1 3 5 7 9 11 13 15 17} {
        via [outer m7$p $j $side] {$mirror_y + 1.0} 1 2
    }
    hwire m2 [outer m7$p 1 $side] [outer m7$p 17 $side] {$mirror_y + 1.0} 0.38
    foreach j {0 2 4} {
        via [outer m11$p $j $side] {$mirror_y - 2.5} 1 2
    }
    foreach j {1 3 5} {
        via [outer m11$p $j $side] {$mirror_y + 2.5} 1 2
    }
    via [column m9$p 0] {$mirror_y - 2.5} 1 2
    via [column m9$p 2] {$mirror_y - 2.5} 1 2
    via [column m9$p 1] {$mirror_y + 1.0} 1 2
}
hwire m2 [column m10 0] [outer m7n 0 1] {$mirror_y - 2.5} 0.38
hwire m2 [outer m11p 1 -1] [outer m11n 1 1] {$mirror_y + 2.5} 0.38
hwire m2 [column m9p 1] [column m9n 1] {$mirror_y + 1.0} 0.38
via [column m12 0] {$mirror_y + 1.0} 1 2
via [column m13 1] {$mirror_y + 1.0} 1 2

# cmc and cmd down to the diodes, the CMFB gates on cms and vcmo
foreach name {m12 m13} j {1 0} riser [list [expr {$axis - 0.6}] [expr {$axis + 1.6}]] {
    set x [column $name $j]
    via $x {$mirror_y - 1.0} 1 2
    hwire m2 $x $riser {$mirror_y - 1.0} 0.38
    via $riser {$mirror_y - 1.0} 2 3
}
vwire m3 {$axis - 0.6} 8.3 {$mirror_y - 1.0} 0.3
vwire m3 {$axis + 1.6} 2.4 {$mirror_y - 1.0} 0.3
via {$axis - 0.6} 8.3 2 3
gatevia m12 -1 {$axis - 1.5} {$mirror_y - 4.9}
via {$axis - 1.5} {$mirror_y - 4.9} 2 4
gatevia m13 -1 {$axis + 1.09} {$mirror_y - 5.7}
hwire m2 {$axis + 1.09} {$axis + 3.0} {$mirror_y - 5.7} 0.38

# CMFB CAPACITORS
# Top plates on the outputs, bottom plates on cms. cms crosses the row on metal4, away from the
# supplies, because the CM loop's phase margin falls with every fF on that node. Each cap fills
# the gap between the two upper tap rows with its bottom-plate contact toward the axis, so the
# outputs leave over its top edge.
set cmfb_offset 34.5                     ;# cap centre from the axis
set cmfb_contact 6.9                     ;# bottom-plate contact, inward from the cap centre
set cmfb_exit [expr {$mirror_y + 6.35}]
foreach side {-1 1} p {p n} {
    set x [expr {$axis + $side * $cmfb_offset}]
    if {$side < 0} {
        place cc$p cap_mim_m3_1 {$x + 0.73} $mirror_y w 11 l 11
    } else {
        place cc$p cap_mim_m3_1 {$x - 0.73} $mirror_y rot180 w 11 l 11
    }
    set xo [expr {$axis + $side * 19.6}]
    vwire m4 $x {$mirror_y + 1.0} $cmfb_exit 0.5
    hwire m4 $x $xo $cmfb_exit 0.5
    via $xo $cmfb_exit 3 4
    vwire m3 $xo 6.0 $cmfb_exit 0.3
    via $xo {$mirror_y + 1.0} 2 3

    set x [strip_x [expr {$side < 0 ? 11 : 22}]]
    via $x [pad_y 11 b] 1 3
    vwire m3 $x [pad_y 11 b] {$mirror_y - 4.9} 0.3
    via $x {$mirror_y - 4.9} 3 4
}
hwire m4 {$axis - $cmfb_offset + $cmfb_contact} {$axis + $cmfb_offset - $cmfb_contact} {$mirror_y - 4.9} 0.3

# RISERS
# x1 to the input pair drains, tail between the rows, virtual grounds from R1 to the gates
vwire m3 {$axis - 8.3} 8.3 {$input_y + 5.0} 0.3
via {$axis - 8.3} {$input_y + 5.0} 2 3
vwire m3 {$axis + 8.3} 8.3 {$input_y + 3.0} 0.3
via {$axis + 8.3} {$input_y + 3.0} 2 3
via {$axis - 7.0} {$mirror_y + 2.5} 2 3
vwire m3 {$axis - 7.0} {$input_y - 5.0} {$mirror_y + 2.5} 0.3
via {$axis - 7.0} {$input_y - 5.0} 2 3
foreach k {20 19} y [list [expr {$input_y + 8.4}] [expr {$input_y - 8.4}]] {
    via [strip_x $k] [pad_y $k b] 1 3
    vwire m3 [strip_x $k] [pad_y $k b] $y 0.3
    via [strip_x $k] $y 2 3
}

# NWELL AND TAPS
# Above the middle tap row the well stops at the first-stage sources, so that the CMFB
# capacitors at the row ends sit over bare substrate.
set ntap_mid [expr {$input_y + 9.3}]
set ntap_top [expr {$mirror_y + 5.9}]
rect nwell 11.0 {$input_y - 9.4} 82.0 {$ntap_mid + 0.4}
rect nwell 19.3 $ntap_mid 72.0 {$mirror_y + 6.5}
ntap 11.2 81.8 $ntap_mid
ntap 19.5 71.8 $ntap_top
ntap {$axis - 21.8} {$axis + 21.8} {$input_y - 9.0}

# avdd rails to the tap rows, clear of the CMFB caps
foreach x {21.6 71.4} {
    via $x {$input_y - 3.0} 2 3
    vwire m3 $x {$input_y - 3.0} $ntap_mid 0.3
    via $x $ntap_mid 1 3
}
set x [column m10 0]
vwire m2 $x $ntap_mid $ntap_top 0.38
via $x $ntap_mid 1 2
via $x $ntap_top 1 2
set x 71.4
hwire m2 $x [outer m7n 0 1] {$mirror_y - 2.5} 0.38
vwire m2 $x {$mirror_y - 2.5} $ntap_top 0.38
via $x $ntap_top 1 2
via $x {$mirror_y - 2.5} 2 3
vwire m3 $x $ntap_mid {$mirror_y - 2.5} 0.3

# INTERFACE CHANNEL
# Metal4 straps along the left edge carry the nets shared with the DAC array.
set straps [dict create avss -0.5 vgp 0.9 vgn 2.3 vbn 3.7 vbnc 5.1]
set top [expr {[dict get $vg_bus n] + 1.0}]
if {$dac} {
    set top [expr {max($top, [lindex $dac_array_size 1])}]
}
dict for {name x} $straps {
    vwire m4 $x 0 $top 0.8
}
foreach side {p n} name {vgp vgn} end {-24.0 -4.87} y [list [expr {$input_y + 8.4}] [expr {$input_y - 8.4}]] {
    set x [dict get $straps $name]
    hwire m2 $x $c1_right [dict get $vg_bus $side] 0.4
    via $x [dict get $vg_bus $side] 2 4
    hwire m2 $x {$axis + $end} $y 0.38
    via $x $y 2 4
}

# avss from the op-amp rail, the bank's tap row and the switches' tap row
foreach y [list 0.6 $bank_tap [expr {$switch_y + 0.5}]] x [list [expr {$axis - 19.2}] 15.0 10.5] {
    via $x $y 1 2
    hwire m2 [dict get $straps avss] $x $y 0.38
    via [dict get $straps avss] $y 2 4
}

# DAC PORTS AND LINKS
# The array's left pins are ports of the core. Its right pins run on their own layer to the straps.
if {$dac} {
    foreach entry $dac_array_pins {
        lassign $entry name layer x1 y1 x2 y2
        set x1 [expr {$x1 - $ox}]
        set x2 [expr {$x2 - $ox}]
        if {[dict exists $straps $name]} {
            set x [dict get $straps $name]
            rect $layer $x1 $y1 $x $y2
            via $x {($y1 + $y2) / 2.0} [string index $layer end] 4
        } else {
            pin $name $layer $x1 $y1 $x2 $y2
        }
    }
}

# PORTS
pin outn m3 20.0 {$c1_y - 5.4} 21.0 {$c1_y - 4.4}
pin outp m3 20.0 {$c1_top + 4.4} 21.0 {$c1_top + 5.4}
dict for {name y} $trim_bus {
    pin $name m2 8.0 {$y - 0.2} 8.6 {$y + 0.2}
}
dict for {name x} $straps {
    pin $name m4 {$x - 0.4} 20.0 {$x + 0.4} 21.0
}
foreach name {inp inn} k {13 14} {
    pin $name m1 {[strip_x $k] - 0.5} {$bank_y + 0.2} {[strip_x $k] + 0.5} {$bank_y + 0.8}
}
pin aop m3 {$axis - 21.5} 6.0 {$axis - 20.5} 7.0
pin aon m3 {$axis + 20.5} 6.0 {$axis + 21.5} 7.0
pin vcmo m2 {$axis + 2.4} {$mirror_y - 5.89} {$axis + 3.0} {$mirror_y - 5.51}
pin ib m2 {$axis - 12.0} {$mirror_y + 4.71} {$axis - 11.4} {$mirror_y + 5.09}
pin vbp m2 {$axis - 12.0} {$input_y - 9.39} {$axis - 11.4} {$input_y - 9.01}
pin vbpc m2 {$axis - 12.0} {$input_y - 10.19} {$axis - 11.4} {$input_y - 9.81}
pin avdd m1 20.0 {$ntap_top - 0.145} 21.0 {$ntap_top + 0.145}

# OUTPUT
gds write integrator1_dac.gds
quit -noprompt

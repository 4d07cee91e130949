# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cdac.tcl

# must equal BALANCE_P in circuits/gen_cdac.py
set balance_p 2

set output build/layout/cdac.gds
set pitch 4.6
set ring 33
set axis [expr {16.5 * $pitch}]
set track_pitch 0.42
set bus_pitch 0.8
set switch_pitch 6.0
# row of the TopMetal2 that joins the P columns, one row off the axis to keep it away from the N one
set strap 18

drc off
snap internal
load cdac

proc rect {side layer x1 y1 x2 y2} {
    global pitch ring
    if {$side eq "n"} {
        set flip [expr {$ring * $pitch}]
        lassign [list [expr {$flip - $y2}] [expr {$flip - $y1}]] y1 y2
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {side layer x y half} {
    rect $side $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {side layer x y half name} {
    global pitch ring
    if {$side eq "n"} {set y [expr {$ring * $pitch - $y}]}
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    paint $layer
    label $name c $layer
    port make
}

# via stack from Metal(first) to Metal(last), with landing pads on the metals between
proc stack {side x y first last} {
    for {set k $first} {$k <= $last} {incr k} {square $side m$k $x $y 0.2}
    for {set k $first} {$k < $last} {incr k} {square $side via$k $x $y 0.1}
}

proc place {side cell x y} {
    global pitch ring
    if {$side eq "n"} {set y [expr {$ring * $pitch - $y}]}
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# one kit cell of each kind, placed again by reference
proc generate {device args} {
    box values 0 0 0 0
    set before [cellname list children cdac]
    magic::gencell sg13g2::$device template {*}$args
    foreach cell [cellname list children cdac] {
        if {[lsearch $before $cell] < 0} {
            delete
            return $cell
        }
    }
    error "no cell from $device"
}

set unit [generate cap_cmim w 2.8 l 2.8]
# The poly contacts of the narrow switches move out, since at the kit's default their
# metal and vias come closer to the source and drain contacts than the rules allow.
foreach width {0.15 0.25 0.5} {
    set nmos($width) [generate sg13_lv_nmos w $width l 0.13 guard 1 gate_to_polycont 0.4]
}
set nmos(1.0) [generate sg13_lv_nmos w 1.0 l 0.13 guard 1]
# gate pad centre and guard ring half height of each, as the generator draws them
array set gate_y {0.15 0.55 0.25 0.55 0.5 0.65 1.0 0.72}
array set ring_half {0.15 1.1 0.25 1.1 0.5 1.2 1.0 1.27}

# Unit map of one half, column c and row r counted from the comparator axis. Columns go in
# mirrored pairs from the ring inwards, and the MSB halves share the two split pairs row by
# row, so that each half has as many units beside the ring as the other.
proc line_at {c r} {
    set pairs {split 1 0 0 2 3 4 5 3 2 1 1 0 split}
    if {$c < 14 || $c > 17} {
        set mirrored [expr {$c > 17}]
        set line [lindex $pairs [expr {$mirrored ? 31 - $c : $c}]]
        if {$line eq "split"} {return [expr {($r + $mirrored) % 2}]}
        return $line
    }
    if {$c == 14} {return [lindex {8 6 6 10 6 8 6 12 14 6 8 6 10 6 8 6} $r]}
    if {$c == 15} {return [lindex {9 7 7 11 7 9 7 13 16 7 9 7 11 7 9 7} $r]}
    if {$c == 16} {return [lindex {7 9 7 11 7 9 7 lift 13 7 9 7 11 7 7 9} $r]}
    return [lindex {6 8 6 10 6 8 6 15 12 6 8 6 10 6 6 8} $r]
}

array set halves {0 128 1 128 2 64 3 64 4 32 5 32 6 16 7 16 8 8 9 8 10 4 11 4 12 2 13 2 14 1 15 1 16 1 lift 1 balance 0}

# Tracks of a column, larger lines nearest its centre. A track near the edge of the plates
# couples more to the top plate, so the few units of a small line take that place.
proc track_offsets {nets} {
    global halves track_pitch
    set count [llength $nets]
    set places {}
    for {set k 0} {$k < $count} {incr k} {lappend places [expr {($k - ($count - 1) / 2.0) * $track_pitch}]}
    set places [lsort -real -command {apply {{a b} {
        set order [expr {abs($a) - abs($b)}]
        expr {$order < -1e-9 ? -1 : $order > 1e-9 ? 1 : $a < $b ? -1 : 1}
    }}} $places]
    set nets [lsort -command {apply {{a b} {
        global halves
        expr {$halves($b) - $halves($a) ? $halves($b) - $halves($a) : [string compare $a $b]}
    }}} $nets]
    set offsets {}
    foreach net $nets place $places {lappend offsets $net $place}
    return $offsets
}

set buses {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 lift balance}
# P balance units sit in the ring columns from the axis outwards, left and right in turn, and
# the N balance unit in the right one beside the axis. The top plate's TopMetal2 row reaches
# them there, and no core plate sees their links.
set balance_units {}
for {set k 0} {$k < $balance_p} {incr k} {
    lappend balance_units [list [expr {$k % 2 ? $ring : 0}] [expr {$strap + $k / 2}]]
}

# cell position of a unit: P core rows 17 to 32, N core rows 16 to 1, ring all round
proc kind_at {i j} {
    global ring balance_units strap
    if {[lsearch $balance_units [list $i $j]] >= 0} {return balance_p}
    if {$i == $ring && $j == $ring - $strap} {return balance_n}
    if {$i == 0 || $j == 0 || $i == $ring || $j == $ring} {return dummy}
    return core
}

# units
for {set i 0} {$i <= $ring} {incr i} {
    for {set j 0} {$j <= $ring} {incr j} {
        place p $unit [expr {$i * $pitch}] [expr {$j * $pitch}]
    }
}

# bottom tracks: Metal4 in each column from the Via4 in each plate's margin out to its bus
set bus_edge [expr {$ring * $pitch + 2.0}]
proc bus_y {net} {
    global buses bus_edge bus_pitch
    return [expr {$bus_edge + 1.25 + [lsearch $buses $net] * $bus_pitch}]
}

foreach side {p n} {
    for {set i 1} {$i < $ring} {incr i} {
        set c [expr {$i - 1}]
        array unset lowest
        for {set r 15} {$r >= 0} {incr r -1} {
            set lowest([line_at $c $r]) [expr {17 + $r}]
        }
        array set offset [track_offsets [array names lowest]]
        set x [expr {$i * $pitch}]
        foreach net [array names lowest] {
            set xt [expr {$x + $offset($net)}]
            set y0 [expr {$lowest($net) * $pitch - 1.85}]
            set y1 [expr {[bus_y $net] + 0.15}]
            rect $side m4 [expr {$xt - 0.1}] $y0 [expr {$xt + 0.1}] $y1
            square $side via3 $xt [bus_y $net] 0.1
        }
        for {set r 0} {$r < 16} {incr r} {
            set xt [expr {$x + $offset([line_at $c $r])}]
            square $side via4 $xt [expr {(17 + $r) * $pitch - 1.7}] 0.1
        }
    }
}

# buses, Metal3, labelled at the driver end
set bus_left -0.5
set bus_right [expr {$ring * $pitch + 4.0}]
foreach side {p n} {
    foreach net $buses {
        if {$side eq "n" && $net eq "balance"} continue
        set y [bus_y $net]
        rect $side m3 $bus_left [expr {$y - 0.25}] $bus_right [expr {$y + 0.25}]
        pin $side m3 [expr {$bus_right - 0.25}] $y 0.25 b$side$net
    }
}

# Top plates: TopMetal1 down each column of a half, joined by TopMetal2 along the row at the
# axis. TopMetal1 links across a row would couple the plate margins under them to the top
# plate, and the units beside the ring, with one link fewer, would weigh less than the rest.
# The outer columns are widened toward the ring for the same reason, since their plates see
# no neighbouring column there.
foreach side {p n} {
    for {set i 1} {$i <= 32} {incr i} {
        set left [expr {$i == 1 ? 1.2 + 0.55 : 1.2}]
        set right [expr {$i == 32 ? 1.2 + 0.55 : 1.2}]
        rect $side m6 [expr {$i * $pitch - $left}] [expr {17 * $pitch - 1.2}] [expr {$i * $pitch + $right}] [expr {32 * $pitch + 1.2}]
    }
}
# balance units: tops to the TopMetal2 row, bottoms down a track in their ring column
foreach i [list 0 $ring] {
    set rows {}
    foreach unit $balance_units {
        if {[lindex $unit 0] == $i} {lappend rows [lindex $unit 1]}
    }
    if {![llength $rows]} continue
    set x [expr {$i * $pitch}]
    set top [tcl::mathfunc::max {*}$rows]
    rect p m7 [expr {$x - 1.0}] [expr {$strap * $pitch - 1.0}] [expr {$x + 1.0}] [expr {$top * $pitch + 1.0}]
    rect p m4 [expr {$x - 0.1}] [expr {$strap * $pitch - 1.85}] [expr {$x + 0.1}] [expr {[bus_y balance] + 0.15}]
    square p via3 $x [bus_y balance] 0.1
    foreach j $rows {
        square p via6 $x [expr {$j * $pitch}] 0.95
        square p via4 $x [expr {$j * $pitch - 1.7}] 0.1
    }
}
square n via6 [expr {$ring * $pitch}] [expr {$strap * $pitch}] 0.95

# dummy ring: Metal5 plates and TopMetal1 pads joined all round, TopVia1 in every gap
set around {}
for {set i 0} {$i < $ring} {incr i} {lappend around [list $i 0]}
for {set j 0} {$j < $ring} {incr j} {lappend around [list $ring $j]}
for {set i $ring} {$i > 0} {incr i -1} {lappend around [list $i $ring]}
for {set j $ring} {$j > 0} {incr j -1} {lappend around [list 0 $j]}
set count [llength $around]
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $around $k] i j
    lassign [lindex $around [expr {($k + 1) % $count}]] i2 j2
    set kind [kind_at $i $j]
    set kind2 [kind_at $i2 $j2]
    set x [expr {0.5 * ($i + $i2) * $pitch}]
    set y [expr {0.5 * ($j + $j2) * $pitch}]
    set dx [expr {abs($i2 - $i) * $pitch / 2.0}]
    set dy [expr {abs($j2 - $j) * $pitch / 2.0}]
    set plates {dummy balance_n}
    if {[lsearch $plates $kind] >= 0 && [lsearch $plates $kind2] >= 0} {
        rect p m5 [expr {$x - max($dx, 0.5)}] [expr {$y - max($dy, 0.5)}] [expr {$x + max($dx, 0.5)}] [expr {$y + max($dy, 0.5)}]
    }
    if {$kind eq "dummy" && $kind2 eq "dummy"} {
        rect p m6 [expr {$x - max($dx, 0.82)}] [expr {$y - max($dy, 0.82)}] [expr {$x + max($dx, 0.82)}] [expr {$y + max($dy, 0.82)}]
        square p via5 $x $y 0.31
    }
}

# switch rows beyond the buses: bottom switch drains to their buses, gates and sources to rails
set row_edge [expr {[bus_y balance] + 2.0}]
set gate_rail [expr {$row_edge + 3.0}]
set vin_rail [expr {$gate_rail + 1.2}]
set rail_gate_x -20.0
set rail_vin_x -22.0

# the unused gate pad, lengthened to the minimum Metal2 area
proc pad_out {side x y} {
    rect $side m2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc bottom_switch {side xs net width} {
    global nmos gate_y ring_half row_edge gate_rail vin_rail
    set ys [expr {$row_edge + $ring_half($width)}]
    place $side $nmos($width) $xs $ys
    set gy [expr {$ys + $gate_y($width)}]
    rect $side m2 [expr {$xs - 0.1}] $gy [expr {$xs + 0.1}] [expr {$gate_rail + 0.15}]
    pad_out $side $xs [expr {$ys - $gate_y($width)}]
    if {$width < 0.3} {
        rect $side m1 [expr {$xs - 0.435}] [expr {$ys - 0.165}] [expr {$xs - 0.135}] [expr {$ys + 0.165}]
        rect $side m1 [expr {$xs + 0.135}] [expr {$ys - 0.165}] [expr {$xs + 0.435}] [expr {$ys + 0.165}]
    }
    square $side via2 $xs $gate_rail 0.1
    rect $side m2 [expr {$xs + 0.2}] [expr {$ys - 0.1}] [expr {$xs + 1.6}] [expr {$ys + 0.1}]
    rect $side m2 [expr {$xs + 1.4}] [expr {$ys - 0.1}] [expr {$xs + 1.6}] [expr {$vin_rail + 0.15}]
    square $side via2 [expr {$xs + 1.5}] $vin_rail 0.1
    set yb [bus_y $net]
    rect $side m2 [expr {$xs - 1.6}] [expr {$ys - 0.1}] [expr {$xs - 0.2}] [expr {$ys + 0.1}]
    rect $side m2 [expr {$xs - 1.6}] [expr {$yb - 0.15}] [expr {$xs - 1.4}] [expr {$ys + 0.1}]
    square $side via2 [expr {$xs - 1.5}] $yb 0.1
}

proc switch_width {count} {
    return [expr {max(0.15, floor($count * 0.5 / 128 * 20 + 0.5) / 20)}]
}

set switched(p) [list 12 13 14 15 16 balance]
set switched(n) [list 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16]
foreach side {p n} {
    set xs [expr {2 * $pitch}]
    foreach net $switched($side) {
        set width [switch_width $halves($net)]
        bottom_switch $side $xs $net $width
        set xs [expr {$xs + $switch_pitch}]
    }
    set xe [expr {$xs - $switch_pitch + 2.0}]

    # guard rings joined along the bus side, down to the dummy ring at the corner
    rect $side m1 -1.15 [expr {$row_edge + 0.1}] $xe [expr {$row_edge + 0.26}]
    set ytie [expr {$row_edge + 0.18}]
    stack $side -1.0 $ytie 1 4
    rect $side m4 -1.15 [expr {$ring * $pitch + 1.55}] -0.85 [expr {$ytie + 0.15}]
    square $side via4 -1.0 [expr {$ring * $pitch + 1.7}] 0.1

    rect $side m3 $rail_gate_x [expr {$gate_rail - 0.25}] $xe [expr {$gate_rail + 0.25}]
    rect $side m3 $rail_vin_x [expr {$vin_rail - 0.25}] $xe [expr {$vin_rail + 0.25}]
    square $side via3 $rail_gate_x $gate_rail 0.15
    square $side via3 $rail_vin_x $vin_rail 0.15
}
pin p m1 2.0 [expr {$row_edge + 0.18}] 0.08 vss

# rails down the left side, Metal4
rect p m4 [expr {$rail_gate_x - 0.3}] [expr {$ring * $pitch - $gate_rail}] [expr {$rail_gate_x + 0.3}] $gate_rail
rect p m4 [expr {$rail_vin_x - 0.3}] [expr {$ring * $pitch - $vin_rail}] [expr {$rail_vin_x + 0.3}] $vin_rail
pin p m4 $rail_gate_x $axis 0.3 gate_bottom
pin p m4 $rail_vin_x [expr {$axis + 6.0}] 0.3 vin

# top plates out to the comparator side over the ring, then down to the top switches
set stack_x -6.0
set top_x -12.0
foreach side {p n} {
    set y [expr {$strap * $pitch}]
    rect $side m7 [expr {$stack_x - 1.0}] [expr {$y - 1.0}] [expr {$ring * $pitch + 1.0}] [expr {$y + 1.0}]
    square $side m6 $stack_x $y 1.0
    square $side m5 $stack_x $y 0.5
    stack $side $stack_x $y 2 5
    square $side via5 $stack_x $y 0.31
    square $side via6 $stack_x $y 0.95
    for {set i 1} {$i <= 32} {incr i} {square $side via6 [expr {$i * $pitch}] $y 0.95}
    pin $side m7 -2.0 $y 1.0 top_$side

    place $side $nmos(1.0) $top_x $y
    rect $side m2 [expr {$top_x + 0.2}] [expr {$y - 0.1}] [expr {$stack_x + 0.1}] [expr {$y + 0.1}]
    rect $side m2 [expr {$top_x - 0.1}] [expr {$y + 0.72}] [expr {$top_x + 0.1}] [expr {$y + 2.5}]
    pad_out $side $top_x [expr {$y - 0.72}]
    pin $side m2 $top_x [expr {$y + 2.4}] 0.1 gate_$side
}
# P switch source to vin, N switch source is vcm
set y [expr {$strap * $pitch}]
rect p m2 [expr {$rail_vin_x - 0.15}] [expr {$y - 0.1}] [expr {$top_x - 0.2}] [expr {$y + 0.1}]
stack p $rail_vin_x $y 2 4
rect n m2 [expr {$top_x - 4.0}] [expr {$y - 0.1}] [expr {$top_x - 0.2}] [expr {$y + 0.1}]
pin n m2 [expr {$top_x - 3.9}] $y 0.1 vcm

# guard rings of the top switches joined, and to the ring plates on either side of the P balance unit
set xg [expr {$top_x - 0.765}]
rect p m1 [expr {$xg - 0.08}] [expr {($ring - $strap) * $pitch}] [expr {$xg + 0.08}] [expr {$strap * $pitch}]
stack p $xg $axis 1 4
rect p m4 [expr {$xg - 0.15}] [expr {$axis - 0.15}] -0.85 [expr {$axis + 0.15}]
set above [expr {$strap + ($balance_p + 1) / 2}]
rect p m4 -1.15 [expr {16 * $pitch + 1.55}] -0.85 [expr {$above * $pitch - 1.55}]
square p via4 -1.0 [expr {16 * $pitch + 1.7}] 0.1
square p via4 -1.0 [expr {$above * $pitch - 1.7}] 0.1

select top cell
gds write $output
quit -noprompt

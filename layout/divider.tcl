snap internal
file delete -force divider.mag
load divider

source [file join [file dirname [info script]] drawing.tcl]

# DEVICES
# One array of 62 unit strips, the 60 of the string with a dummy at each end. Its ring is tied at the sides.
set strips 62
set pitch 0.83
set array [generate sky130_fd_pr__res_high_po_0p35 [list l 70 nx $strips]]
# Switches with the gate contact below only, so that both strips are reached from above.
foreach name {M1 M2 M3 M4} width {1 2 3 6} {
    set switch($name) [generate sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf 1 topc 0 viagb 100]]
    set switch_width($name) $width
}
load divider

# ARRAY
# The array is centred on the origin. Strip k (0 to 61) lies at strip_x k.
set array_half_width [expr {($strips - 1) * $pitch / 2 + 0.74}]
set array_half_height 37.645
place_cell $array array [expr {-$array_half_width}] [expr {-$array_half_height}] 0
proc strip_x {k} {return [expr {($k - ($::strips - 1) / 2.0) * $::pitch}]}

# The strips' pads end 37.05 um from the centre, and the ring lies between 37.56 and 37.73 um.
# Jumpers run outside the ring on three rows at each end, top (side 1) or bottom (side -1).
set pad_end 37.05
set row_y(1) 38.4
set row_y(2) 39.2
set row_y(3) 40.0

# Metal1 from the pad of strip k out to y.
proc extend {k side y} {
    set x [strip_x $k]
    set inner [expr {$side * ($::pad_end - 0.1)}]
    paint_box metal1 [expr {$x - 0.125}] [expr {min($inner, $y)}] [expr {$x + 0.125}] [expr {max($inner, $y)}]
}

proc row_via {k side row} {
    set x [strip_x $k]
    set y [expr {$side * $::row_y($row)}]
    extend $k $side [expr {$y + $side * 0.13}]
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Jumper on metal2 along a row between strips j and k.
proc row_jumper {j k side row} {
    row_via $j $side $row
    row_via $k $side $row
    set y [expr {$side * $::row_y($row)}]
    paint_box metal2 [expr {[strip_x [expr {min($j, $k)}]] - 0.13}] [expr {$y - 0.18}] \
        [expr {[strip_x [expr {max($j, $k)}]] + 0.13}] [expr {$y + 0.18}]
}

# Jumper on metal1 at the pads of two neighbouring strips.
proc pad_bridge {j side} {
    set y [expr {$side * $::pad_end}]
    set inner [expr {$side * ($::pad_end - 0.4)}]
    paint_box metal1 [expr {[strip_x $j] - 0.125}] [expr {min($inner, $y)}] \
        [expr {[strip_x [expr {$j + 1}]] + 0.125}] [expr {max($inner, $y)}]
}

# STRIP ORDER
# Strips 23 to 37 are the trim segments, at the centre. Around them the upper leg and the fixed
# lower leg alternate, mirrored about the array's centre, with the upper leg's 23rd strip at 38.
set upper {}
set lower {}
for {set k 1} {$k <= 22} {incr k} {
    if {$k % 2} {lappend lower $k} else {lappend upper $k}
}
lappend upper 38
for {set k 39} {$k <= 60} {incr k} {
    if {$k % 2} {lappend upper $k} else {lappend lower $k}
}
# The lower leg runs from FB at strip 60 leftwards to strip 1.
set lower [lreverse $lower]

# UPPER LEG ON ROW 1
# VOUT enters strip 2 at the top, and jumpers alternate between bottom and top. FB leaves strip 59
# at the bottom.
for {set i 0} {$i < [llength $upper] - 1} {incr i} {
    set side [expr {$i % 2 ? 1 : -1}]
    row_jumper [lindex $upper $i] [lindex $upper [expr {$i + 1}]] $side 1
}

# LOWER LEG ON ROW 2
# FB enters strip 60 at the bottom, and tap15 leaves strip 1 at the bottom.
for {set i 0} {$i < [llength $lower] - 1} {incr i} {
    set side [expr {$i % 2 ? -1 : 1}]
    row_jumper [lindex $lower $i] [lindex $lower [expr {$i + 1}]] $side 2
}

# TRIM SEGMENTS
# tap15 enters strip 23 at the bottom. The segments of 8, 4, 2 and 1 strips end at the bottom
# of strips 30, 34 and 36, and the last strip, 37, reaches VSS at the top.
for {set k 23} {$k < 37} {incr k} {
    pad_bridge $k [expr {($k - 23) % 2 ? -1 : 1}]
}

# FB
pad_bridge 59 -1
set fb_x [expr {([strip_x 59] + [strip_x 60]) / 2}]
paint_box metal1 [expr {$fb_x - 0.15}] -42.0 [expr {$fb_x + 0.15}] [expr {-$pad_end + 0.3}]
paint_box metal1 [expr {$fb_x - 0.3}] -43.0 [expr {$fb_x + 0.3}] -42.0

# VOUT
set vout_x [strip_x 2]
extend 2 1 40.4
paint_box metal1 [expr {$vout_x - 0.3}] 40.4 [expr {$vout_x + 0.3}] 41.4

# tap15 on row 3, from the lower leg's last strip to the first trim strip
row_jumper 1 23 -1 3

# SWITCH ROW
# The switches sit below the trim strips with their bottoms aligned, each between the two taps
# that it joins.
set switch_bottom -50.0
set switch_x(M1) -3.10
set switch_x(M2) 1.66
set switch_x(M3) 4.15
set switch_x(M4) 6.50
foreach name {M1 M2 M3 M4} {
    place_cell $switch($name) $name [expr {$switch_x($name) - 0.79}] $switch_bottom 0
}
proc strip_top {name} {return [expr {$::switch_bottom + 0.785 + $::switch_width($name)}]}

# TAPS
# Each tap drops on metal1 from the trim strips to a bar at one height, then down to its switches.
set bar_y -41.2
proc bar {x0 x1} {paint_box metal1 [expr {$x0 - 0.115}] [expr {$::bar_y - 0.115}] [expr {$x1 + 0.115}] [expr {$::bar_y + 0.115}]}
proc drop {x y0 y1} {paint_box metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1}
proc to_strip {name offset} {
    set x [expr {$::switch_x($name) + $offset}]
    drop $x [expr {[strip_top $name] - 0.1}] $::bar_y
    return $x
}
set tap_x(tap15) [strip_x 23]
set tap_x(tap7) [expr {([strip_x 30] + [strip_x 31]) / 2}]
set tap_x(tap3) [expr {([strip_x 34] + [strip_x 35]) / 2}]
set tap_x(tap1) [expr {([strip_x 36] + [strip_x 37]) / 2}]
foreach tap {tap15 tap7 tap3 tap1} {
    drop $tap_x($tap) $bar_y [expr {-$pad_end + 0.3}]
}
bar $tap_x(tap15) [to_strip M1 -0.22]
bar [to_strip M1 0.22] [to_strip M2 -0.22]
bar [to_strip M2 0.22] [to_strip M3 -0.22]
bar [to_strip M3 0.22] [to_strip M4 -0.22]

# VSS
# The switches' rings reach a metal3 rail under the switch row at two points each.
set rail_right 27.4
paint_box metal3 [expr {$switch_x(M1) - 0.9}] [expr {$switch_bottom - 0.4}] $rail_right [expr {$switch_bottom + 0.4}]
proc via_stack {x y} {
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
foreach name {M1 M2 M3 M4} {
    via_stack [expr {$switch_x($name) - 0.48}] $switch_bottom
    via_stack [expr {$switch_x($name) + 0.48}] $switch_bottom
}
# M4's source leaves over its ring and drops beside it.
set source_x [expr {$switch_x(M4) + 0.22}]
set source_drop [expr {$switch_x(M4) + 1.1}]
set over_ring [expr {[strip_top M4] + 1.1}]
drop $source_x [expr {[strip_top M4] - 0.1}] [expr {$over_ring + 0.115}]
paint_box metal1 [expr {$source_x - 0.115}] [expr {$over_ring - 0.115}] [expr {$source_drop + 0.115}] [expr {$over_ring + 0.115}]
drop $source_drop [expr {$switch_bottom - 0.18}] [expr {$over_ring + 0.115}]
via_stack $source_drop $switch_bottom

# A metal3 column right of the array, from the rail up to the top row
set column_x 27.1
paint_box metal3 [expr {$column_x - 0.3}] [expr {$switch_bottom - 0.4}] [expr {$column_x + 0.3}] [expr {$row_y(3) + 0.2}]
# The last trim strip, 37, joins the column along row 3 at the top.
row_via 37 1 3
contact via2 [expr {[strip_x 37] - 0.14}] [expr {$row_y(3) - 0.14}] [expr {[strip_x 37] + 0.14}] [expr {$row_y(3) + 0.14}]
paint_box metal3 [expr {[strip_x 37] - 0.19}] [expr {$row_y(3) - 0.2}] $column_x [expr {$row_y(3) + 0.2}]

# Ring sides on metal1, with the dummies tied to them at both ends.
set ring_inner [expr {$array_half_width - 0.085}]
foreach side {-1 1} {
    set x0 [expr {$side * $ring_inner}]
    set x1 [expr {$side * ($array_half_width + 0.085)}]
    contact mcon [expr {min($x0, $x1)}] -37.0 [expr {max($x0, $x1)}] 37.0
    set dummy [expr {$side > 0 ? $strips - 1 : 0}]
    set x [strip_x $dummy]
    foreach end {-1 1} {
        paint_box metal1 [expr {min($x, $x0)}] [expr {min($end * 35.5, $end * 36.5)}] \
            [expr {max($x, $x0)}] [expr {max($end * 35.5, $end * 36.5)}]
    }
}
# Right ring side to the column
paint_box metal1 [expr {$array_half_width}] -0.2 [expr {$column_x + 0.23}] 0.2
via_stack $column_x 0.0

# GATES
# Each gate contact takes a via1 to a metal2 column that ends in its TRIM pad below the rail.
set pad_y [expr {$switch_bottom - 2.0}]
foreach name {M1 M2 M3 M4} {
    set x $switch_x($name)
    set y [expr {$switch_bottom + 0.51}]
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$pad_y + 0.3}] [expr {$x + 0.13}] [expr {$y + 0.1}]
}

# PORTS
port_label VOUT metal1 [expr {$vout_x - 0.3}] 40.4 [expr {$vout_x + 0.3}] 41.4 1
port_label FB metal1 [expr {$fb_x - 0.3}] -43.0 [expr {$fb_x + 0.3}] -42.0 2
foreach name {M4 M3 M2 M1} pin {TRIM0 TRIM1 TRIM2 TRIM3} index {3 4 5 6} {
    set x $switch_x($name)
    paint_box metal2 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] [expr {$pad_y + 0.3}]
    port_label $pin metal2 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] [expr {$pad_y + 0.3}] $index
}
port_label VSS metal3 20.0 [expr {$switch_bottom - 0.4}] 22.0 [expr {$switch_bottom + 0.4}] 7

# SAVE
# The empty start-up cell would be written too.
cellname delete (UNNAMED)
select top cell
writeall force
gds write divider.gds
quit -noprompt

snap internal
file delete -force divider.mag
load divider

source [file join [file dirname [info script]] drawing.tcl]

# DEVICES
# One array of 61 unit strips, the 59 of the string with a dummy at each end. Its ring is tied at the sides.
set strips 61
set pitch 0.83
set array [generate sky130_fd_pr__res_high_po_0p35 [list l 70 nx $strips]]
# Switches with the gate contact below only, so that both strips are reached from above.
foreach name {M1 M2 M3 M4} width {1 2 3 6} {
    set switch($name) [generate sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf 1 topc 0 viagb 100]]
    set switch_width($name) $width
}
# Power-good strips, one cell each, in string order from PGTAP to FB. The lengths are those of
# xschem/divider.sch.
set power_good_lengths {44.60 17.27 8.49 4.10 1.90}
foreach length $power_good_lengths {
    lappend power_good_cells [generate sky130_fd_pr__res_high_po_0p35 [list l $length nx 1]]
}
# Native power-good switches, gate contact below as on the trim switches
set native [generate sky130_fd_pr__nfet_03v3_nvt [list w 4 l 0.5 nf 1 topc 0 viagb 100]]
load divider

# ARRAY
# The array is centred on the origin. Strip k (0 to 60) lies at strip_x k.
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
# lower leg alternate, mirrored about the array's centre.
set upper {}
set lower {}
for {set k 1} {$k <= 22} {incr k} {
    if {$k % 2} {lappend lower $k} else {lappend upper $k}
}
for {set k 38} {$k <= 59} {incr k} {
    if {$k % 2} {lappend lower $k} else {lappend upper $k}
}
# The lower leg runs from FB at strip 59 leftwards to strip 1.
set lower [lreverse $lower]

# UPPER LEG ON ROW 1
# VOUT enters strip 2 at the top, and jumpers alternate between bottom and top. PGTAP leaves
# strip 58 at the top.
for {set i 0} {$i < [llength $upper] - 1} {incr i} {
    set side [expr {$i % 2 ? 1 : -1}]
    row_jumper [lindex $upper $i] [lindex $upper [expr {$i + 1}]] $side 1
}

# LOWER LEG ON ROW 2
# FB enters strip 59 at the bottom, and tap15 leaves strip 1 at the bottom.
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
set rail_right 27.0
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
set column_x 26.7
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

# POWER-GOOD STRIPS
# Five upright strips right of the VSS column, bottoms aligned with the array's. Strip i lies at
# power_good_x i. Abutted rings would overlap with their contacts out of step, so the cells stand
# apart and local interconnect joins the rings near the bottom.
set power_good_pitch 2.0
proc power_good_x {i} {return [expr {28.3 + $i * $::power_good_pitch}]}
# With its bottom at the array's, a strip of length L has its top pad's end at L - 32.95.
proc power_good_top {i} {return [expr {[lindex $::power_good_lengths $i] - 32.95}]}
set i 0
foreach cell $power_good_cells {
    place_cell $cell PG$i [expr {[power_good_x $i] - 0.74}] [expr {-$array_half_height}] 0
    if {$i > 0} {
        paint_box locali [expr {[power_good_x $i] - $power_good_pitch + 0.655}] -36.0 [expr {[power_good_x $i] - 0.655}] -35.6
    }
    incr i
}
# Metal1 from the top pad of power-good strip i up to y
proc power_good_lead {i y} {
    set x [power_good_x $i]
    paint_box metal1 [expr {$x - 0.125}] [expr {[power_good_top $i] - 0.1}] [expr {$x + 0.125}] $y
}
# Metal1 at the bottom pads of power-good strips i and i + 1
proc power_good_bridge {i} {
    paint_box metal1 [expr {[power_good_x $i] - 0.125}] [expr {-$::pad_end}] \
        [expr {[power_good_x [expr {$i + 1}]] + 0.125}] [expr {-$::pad_end + 0.4}]
}
# Metal1 across the top pads of strips i and i + 1, 1 um above the higher pad
proc power_good_top_join {i} {
    set y [expr {[power_good_top $i] + 1.0}]
    power_good_lead $i [expr {$y + 0.115}]
    power_good_lead [expr {$i + 1}] [expr {$y + 0.115}]
    paint_box metal1 [expr {[power_good_x $i] - 0.125}] [expr {$y - 0.115}] \
        [expr {[power_good_x [expr {$i + 1}]] + 0.125}] [expr {$y + 0.115}]
    return $y
}
# The rings tie to the VSS column at the left ring side of the first strip.
set ring_x [expr {[power_good_x 0] - 0.74}]
contact mcon [expr {$ring_x - 0.085}] -5.0 [expr {$ring_x + 0.085}] 5.0
paint_box metal1 [expr {$column_x + 0.2}] -0.2 [expr {$ring_x + 0.085}] 0.2

# PGTAP
# From the top of strip 58 along row 1 to a metal2 column over the first power-good strip
row_via 58 1 1
set pgtap_x [power_good_x 0]
set pgtap_via [expr {[power_good_top 0] + 1.35}]
paint_box metal2 [expr {[strip_x 58] - 0.13}] [expr {$row_y(1) - 0.18}] [expr {$pgtap_x + 0.13}] [expr {$row_y(1) + 0.18}]
paint_box metal2 [expr {$pgtap_x - 0.13}] [expr {$pgtap_via - 0.18}] [expr {$pgtap_x + 0.13}] 41.4
power_good_lead 0 [expr {$pgtap_via + 0.13}]
contact via1 [expr {$pgtap_x - 0.13}] [expr {$pgtap_via - 0.13}] [expr {$pgtap_x + 0.13}] [expr {$pgtap_via + 0.13}]
paint_box metal2 [expr {$pgtap_x - 0.3}] 40.4 [expr {$pgtap_x + 0.3}] 41.4

# POWER-GOOD SWITCHES
# M5 to M8 continue the switch row right of M4, in string order.
set native_x(M5) 11.0
set native_x(M6) 13.8
set native_x(M7) 16.6
set native_x(M8) 19.4
set native_top [expr {$switch_bottom + 4.965}]
foreach name {M5 M6 M7 M8} {
    place_cell $native $name [expr {$native_x($name) - 1.065}] $switch_bottom 0
    via_stack [expr {$native_x($name) - 0.6}] $switch_bottom
    via_stack [expr {$native_x($name) + 0.6}] $switch_bottom
}

# POWER-GOOD NODES
# Each node drops from the strips to a metal2 row of its own between the array and the switch
# row, and from the row on metal1 to its switches. Nodes further right take lower rows, so that
# no row crosses another node's drop.
proc channel_via {x y} {contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc channel_row {y x0 x1} {paint_box metal2 [expr {$x0 - 0.13}] [expr {$y - 0.18}] [expr {$x1 + 0.13}] [expr {$y + 0.18}]}
proc to_native {x y} {
    drop $x [expr {$::native_top - 0.1}] [expr {$y + 0.13}]
    channel_via $x $y
}
set channel(pg15) -41.6
set channel(pg7) -42.4
set channel(pg3) -43.2
set channel(pg1) -44.0
set channel(FB) -44.8

# pg15, bottoms of strips 0 and 1
power_good_bridge 0
set x [expr {[power_good_x 0] + $power_good_pitch / 2}]
drop $x [expr {$channel(pg15) - 0.13}] [expr {-$pad_end + 0.3}]
channel_via $x $channel(pg15)
channel_row $channel(pg15) [expr {$native_x(M5) - 0.395}] $x
to_native [expr {$native_x(M5) - 0.395}] $channel(pg15)

# pg7, tops of strips 1 and 2, down on metal2 beside strip 1
set y [power_good_top_join 1]
set x [expr {[power_good_x 1] + $power_good_pitch / 2}]
channel_via $x $y
paint_box metal2 [expr {$x - 0.13}] [expr {$channel(pg7) - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
channel_row $channel(pg7) [expr {$native_x(M5) + 0.395}] $x
to_native [expr {$native_x(M5) + 0.395}] $channel(pg7)
to_native [expr {$native_x(M6) - 0.395}] $channel(pg7)

# pg3, bottoms of strips 2 and 3
power_good_bridge 2
set x [expr {[power_good_x 2] + $power_good_pitch / 2}]
drop $x [expr {$channel(pg3) - 0.13}] [expr {-$pad_end + 0.3}]
channel_via $x $channel(pg3)
channel_row $channel(pg3) [expr {$native_x(M6) + 0.395}] $x
to_native [expr {$native_x(M6) + 0.395}] $channel(pg3)
to_native [expr {$native_x(M7) - 0.395}] $channel(pg3)

# pg1, tops of strips 3 and 4, down on metal2 beside strip 3
set y [power_good_top_join 3]
set x [expr {[power_good_x 3] + $power_good_pitch / 2}]
channel_via $x $y
paint_box metal2 [expr {$x - 0.13}] [expr {$channel(pg1) - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
channel_row $channel(pg1) [expr {$native_x(M7) + 0.395}] $x
to_native [expr {$native_x(M7) + 0.395}] $channel(pg1)
to_native [expr {$native_x(M8) - 0.395}] $channel(pg1)

# FB, bottom of strip 59, of the last power-good strip and M8's source
set fb_x [strip_x 59]
drop $fb_x -46.0 [expr {-$pad_end + 0.3}]
channel_via $fb_x $channel(FB)
set x [power_good_x 4]
drop $x [expr {$channel(FB) - 0.13}] [expr {-$pad_end + 0.3}]
channel_via $x $channel(FB)
channel_row $channel(FB) [expr {$native_x(M8) + 0.395}] $x
to_native [expr {$native_x(M8) + 0.395}] $channel(FB)
paint_box metal1 [expr {$fb_x - 0.3}] -47.0 [expr {$fb_x + 0.3}] -46.0

# GATES
# Each gate contact takes a via1 to a metal2 column that ends in its TRIM pad below the rail.
set pad_y [expr {$switch_bottom - 2.0}]
foreach name {M1 M2 M3 M4} {
    set x $switch_x($name)
    set y [expr {$switch_bottom + 0.51}]
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$pad_y + 0.3}] [expr {$x + 0.13}] [expr {$y + 0.1}]
}
# A native gate's column runs below the pads to a metal1 row of its own, which meets the column
# of its TRIM pad extended down.
set gate_row_y -53.2
foreach native_name {M5 M6 M7 M8} name {M1 M2 M3 M4} {
    set x $native_x($native_name)
    set y [expr {$switch_bottom + 0.69}]
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$gate_row_y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.1}]
    channel_via $x $gate_row_y
    set trim_x $switch_x($name)
    paint_box metal2 [expr {$trim_x - 0.13}] [expr {$gate_row_y - 0.18}] [expr {$trim_x + 0.13}] $pad_y
    channel_via $trim_x $gate_row_y
    paint_box metal1 [expr {$trim_x - 0.18}] [expr {$gate_row_y - 0.13}] [expr {$x + 0.18}] [expr {$gate_row_y + 0.13}]
    set gate_row_y [expr {$gate_row_y - 0.7}]
}

# PORTS
port_label VOUT metal1 [expr {$vout_x - 0.3}] 40.4 [expr {$vout_x + 0.3}] 41.4 1
port_label FB metal1 [expr {$fb_x - 0.3}] -47.0 [expr {$fb_x + 0.3}] -46.0 2
port_label PGTAP metal2 [expr {$pgtap_x - 0.3}] 40.4 [expr {$pgtap_x + 0.3}] 41.4 3
foreach name {M4 M3 M2 M1} pin {TRIM0 TRIM1 TRIM2 TRIM3} index {4 5 6 7} {
    set x $switch_x($name)
    paint_box metal2 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] [expr {$pad_y + 0.3}]
    port_label $pin metal2 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] [expr {$pad_y + 0.3}] $index
}
port_label VSS metal3 20.0 [expr {$switch_bottom - 0.4}] 22.0 [expr {$switch_bottom + 0.4}] 8

# SAVE
# The empty start-up cell would be written too.
cellname delete (UNNAMED)
select top cell
writeall force
gds write divider.gds
quit -noprompt

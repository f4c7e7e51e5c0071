# A cell left from an earlier run would be loaded and drawn over.
file delete -force multiplier.mag
load multiplier
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] drawing.tcl]

# DEVICES
# Magic's w is per finger: four fingers of 5 um give W = 20 um.
set diode [generate sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 4 guard 1 viagb 100}]
set capacitor [generate sky130_fd_pr__cap_mim_m3_1 {w 27 l 27}]

# Device outline about its origin, and the capacitor's metal3 half width
set diode_half_width 1.53
set diode_half_height 3.285
set plate_half 14.43
set plate_half_height 13.7

# FLOORPLAN
set diode_y 6.285
set well_margin 2.0
set well_bottom [expr {$diode_y - $diode_half_height - $well_margin}]
set well_top [expr {$diode_y + $diode_half_height + $well_margin}]
set divider_width 1.43

# D1 alone in the well on VSS, D2 alone in the well on N2, D3 and D4 in the well on VRAIL.
# Deep n-wells keep 6.3 um apart.
set well_left(1) 0.5
set diode_x(1) [expr {$well_left(1) + $well_margin + $diode_half_width}]
set well_right(1) [expr {$diode_x(1) + $diode_half_width + $well_margin}]
set well_left(2) [expr {$well_right(1) + 6.5}]
set diode_x(2) [expr {$well_left(2) + $well_margin + $diode_half_width}]
set well_right(2) [expr {$diode_x(2) + $diode_half_width + $well_margin}]
set well_left(4) [expr {$well_right(2) + 6.5}]
set diode_x(3) [expr {$well_left(4) + $well_margin + $diode_half_width}]
set divider_left [expr {$diode_x(3) + $diode_half_width + $well_margin - 1.03}]
set divider_right [expr {$divider_left + $divider_width}]
set diode_x(4) [expr {$divider_right + $well_margin - 1.03 + $diode_half_width}]
set well_right(4) [expr {$diode_x(4) + $diode_half_width + $well_margin}]

# Node tracks in metal3, bottom to top
set tracks {N1 N2 N3 VRAIL VSS}
set track_bottom 13.0
set track_pitch 1.6
set track_height 1.0
set index 0
foreach node $tracks {
    set track_low($node) [expr {$track_bottom + $index * $track_pitch}]
    set track_middle($node) [expr {$track_low($node) + $track_height / 2}]
    incr index
}

# Capacitor order C2 C1 C3 C4 C5, so that C1 and C3 flank the RF feed
set capacitor_pitch 30.5
set capacitor_y [expr {$track_low(VSS) + $track_height + 1.5 + $plate_half_height}]
set order {C2 C1 C3 C4 C5}
set index 0
foreach name $order {
    set capacitor_x($name) [expr {$plate_half + $index * $capacitor_pitch}]
    incr index
}
set right_edge [expr {$capacitor_x(C5) + $plate_half}]

# DEEP N-WELLS
foreach well {1 2 4} {
    place_box $well_left($well) $well_bottom $well_right($well) $well_top
    sky130::deep_nwell_draw
}

# The divider splits the shared deep n-well into the p-wells of D3 and D4.
paint_box nwell $divider_left [expr {$well_bottom - 0.4}] $divider_right [expr {$well_top + 0.4}]

# DIODES
# Every diode is placed in the same orientation. Stripes 1, 3 and 5 are the source (cathode),
# stripes 2 and 4 the drain, joined to both rows of gate contacts and to the guard ring (anode).
# D1's ring taps PW1, a port of its own, so its drains stop short of the ring.
foreach k {1 2 3 4} {
    set x $diode_x($k)
    place_cell $diode D$k [expr {$x - $diode_half_width}] [expr {$diode_y - $diode_half_height}] 0
    set drain_bottom [expr {$k == 1 ? $diode_y - 2.89 : $diode_y - 3.17}]
    foreach drain {-0.48 0.48} {
        paint_box metal1 [expr {$x + $drain - 0.115}] $drain_bottom [expr {$x + $drain + 0.115}] [expr {$diode_y + 2.89}]
    }
    paint_box metal1 [expr {$x - 0.595}] [expr {$diode_y + 2.66}] [expr {$x + 0.865}] [expr {$diode_y + 3.1}]
    foreach source {-0.96 0 0.96} {
        contact via1 [expr {$x + $source - 0.13}] [expr {$diode_y - 0.13}] [expr {$x + $source + 0.13}] [expr {$diode_y + 0.13}]
    }
    paint_box metal2 [expr {$x - 1.09}] [expr {$diode_y - 0.18}] [expr {$x + 2.6}] [expr {$diode_y + 0.18}]
    contact via1 [expr {$x + 0.05}] [expr {$diode_y + 2.75}] [expr {$x + 0.31}] [expr {$diode_y + 3.01}]
}

# TRACKS
foreach node $tracks {
    paint_box metal3 0.5 $track_low($node) $right_edge [expr {$track_low($node) + $track_height}]
}

# Diode terminals up to their tracks in metal2
set anode {1 VSS 2 N1 3 N2 4 N3}
set cathode {1 N1 2 N2 3 N3 4 VRAIL}
proc riser {x0 x1 y0 node} {
    global track_middle
    set top [expr {$track_middle($node) + 0.25}]
    paint_box metal2 $x0 $y0 $x1 $top
    contact via2 $x0 [expr {$track_middle($node) - 0.2}] $x1 [expr {$track_middle($node) + 0.2}]
}
foreach k {1 2 3 4} {
    set x $diode_x($k)
    riser [expr {$x - 0.02}] [expr {$x + 0.38}] [expr {$diode_y + 2.7}] [dict get $anode $k]
    riser [expr {$x + 2.2}] [expr {$x + 2.6}] [expr {$diode_y - 0.18}] [dict get $cathode $k]
}

# CAPACITORS
# C1 is mirrored so that C1 and C3 are mirror images about the RF feed between them.
# Metal3 (c1) is the bottom plate and metal4 (c0) the top plate.
set top_plate {C1 N1 C2 N2 C3 N3 C4 VRAIL C5 VRAIL}
foreach name $order {
    set x $capacitor_x($name)
    if {$name eq "C1"} {
        place_cell $capacitor $name [expr {$x - 12.97}] [expr {$capacitor_y - $plate_half_height}] h
    } else {
        place_cell $capacitor $name [expr {$x - $plate_half}] [expr {$capacitor_y - $plate_half_height}] 0
    }

    # Top plate down to its track in metal4
    set node [dict get $top_plate $name]
    paint_box metal4 [expr {$x - 1.0}] [expr {$track_middle($node) - 0.4}] $x [expr {$capacitor_y - 13.2}]
    contact via3 [expr {$x - 0.9}] [expr {$track_middle($node) - 0.3}] [expr {$x - 0.1}] [expr {$track_middle($node) + 0.3}]
}

# Bottom plates of the hold and reservoir capacitors onto the VSS track
foreach name {C2 C4 C5} {
    set x $capacitor_x($name)
    paint_box metal3 [expr {$x - $plate_half}] $track_low(VSS) [expr {$x + $plate_half}] [expr {$capacitor_y - $plate_half_height}]
}

# RF feed between the coupling capacitors' bottom plates
set feed_left [expr {$capacitor_x(C1) + $plate_half}]
set feed_right [expr {$capacitor_x(C3) - $plate_half}]
set feed_middle [expr {($feed_left + $feed_right) / 2}]
paint_box metal3 $feed_left [expr {$capacitor_y - $plate_half_height}] $feed_right [expr {$capacitor_y + $plate_half_height}]

# DEEP N-WELL TAPS
# Each ring is a port of its own and is tied to its node outside the layout.
foreach well {1 2 4} {
    set middle [expr {($well_left($well) + $well_right($well)) / 2}]
    contact mcon [expr {$middle - 0.5}] [expr {$well_bottom - 0.115}] [expr {$middle + 0.5}] [expr {$well_bottom + 0.055}]
}

# PORTS
set label_x 0.6
port_label RF_IN metal3 [expr {$feed_middle - 0.2}] [expr {$capacitor_y + 13.0}] [expr {$feed_middle + 0.2}] [expr {$capacitor_y + 13.4}] 1
set index 2
foreach node {VRAIL VSS N1 N2 N3} {
    port_label $node metal3 $label_x [expr {$track_low($node) + 0.3}] [expr {$label_x + 0.4}] [expr {$track_low($node) + 0.7}] $index
    incr index
}
port_label PW1 metal1 [expr {$diode_x(1) - 0.2}] [expr {$diode_y - 3.38}] [expr {$diode_x(1) + 0.2}] [expr {$diode_y - 3.19}] $index
incr index
foreach well {1 2 4} {
    set middle [expr {($well_left($well) + $well_right($well)) / 2}]
    port_label DNW$well metal1 [expr {$middle - 0.2}] [expr {$well_bottom - 0.1}] [expr {$middle + 0.2}] [expr {$well_bottom + 0.04}] $index
    incr index
}

# WELL REPORT
# The p-wells end at the inner edge of the n-well ring or divider, 1.03 um inside the deep n-well.
proc report {name width height} {
    puts [format "well %s area_um2 %.1f perimeter_um %.1f" $name [expr {$width * $height}] [expr {2 * ($width + $height)}]]
}
set pwell_height [expr {$well_top - $well_bottom - 2.06}]
report D1_pwell [expr {$well_right(1) - $well_left(1) - 2.06}] $pwell_height
report D2_pwell [expr {$well_right(2) - $well_left(2) - 2.06}] $pwell_height
report D3_pwell [expr {$divider_left - $well_left(4) - 1.03}] $pwell_height
report D4_pwell [expr {$well_right(4) - $divider_right - 1.03}] $pwell_height
report DNW1 [expr {$well_right(1) - $well_left(1)}] [expr {$well_top - $well_bottom}]
report DNW2 [expr {$well_right(2) - $well_left(2)}] [expr {$well_top - $well_bottom}]
report DNW4 [expr {$well_right(4) - $well_left(4)}] [expr {$well_top - $well_bottom}]

# SAVE
select top cell
writeall force
gds write multiplier.gds
quit -noprompt

snap internal
file delete -force ota.mag
load ota

source [file join [file dirname [info script]] drawing.tcl]

# Node tracks in metal3 between the rows, by lower edge.
array set track {sink 5.0 VBN 5.8 tail 6.6 INP 7.4 INN 20.2 mirror 21.0 OUT 21.8}
set track_height 0.4
proc track_middle {node} {return [expr {$::track($node) + $::track_height / 2}]}

# Metal2 stub from y to a track, with its via2 at the track.
proc stub {x y node} {
    set middle [track_middle $node]
    m2_column $x [expr {min($y, $middle)}] [expr {max($y, $middle)}]
    contact via2 [expr {$x - 0.14}] [expr {$middle - 0.14}] [expr {$x + 0.14}] [expr {$middle + 0.14}]
}

# DEVICES
# Each guard ring carries metal1 on one side (viagt or viagb) for its tie.
set input_unit [generate sky130_fd_pr__nfet_01v8_lvt {w 10 l 2 nf 1 viagb 100}]
set mirror_unit [generate sky130_fd_pr__pfet_01v8_lvt {w 10 l 4 nf 1 viagt 100}]
set tail_unit [generate sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 viagb 100}]
set switch [generate sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 viagb 100}]
load ota

# ROWS
# Tail row of M6 to M13 at the bottom, the input pair above it, the mirror at the top.
# The rows are centred on one line, where the gate bars are tapped. The input row starts one
# unit left of the tail row, so its strips line up with the tail's.
# Roles in the two matched rows: D dummy, A (M1 or M3), B (M2 or M4).
set roles {D A B B A A B B A D}
set centre_x 28.22
# Half the strip width of an input unit and of a mirror unit, and the offset of the mirror's strips
set input_half 5.0
set mirror_half 5.0
set mirror_strip 2.145
set tail_y 3.0
set input_y 14.0
set mirror_y 28.5
set tail_x {}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$centre_x - 4 * 3.43 + 3.43 * $k}]
    place_cell $tail_unit tail$k $x [expr {$tail_y - 1.785}] 0
    lappend tail_x [expr {$x + 1.715}]
}
set input_x {}
set mirror_x {}
foreach k {0 1 2 3 4 5 6 7 8 9} role $roles {
    set x [expr {$centre_x - 5 * 3.43 + 3.43 * $k}]
    place_cell $input_unit input$k$role $x [expr {$input_y - $input_half - 0.785}] 0
    lappend input_x [expr {$x + 1.715}]
    set x [expr {$centre_x - 5 * 5.43 + 5.43 * $k}]
    place_cell $mirror_unit mirror$k$role $x [expr {$mirror_y - $mirror_half - 0.83}] 0
    lappend mirror_x [expr {$x + 2.715}]
}
# M5 stands right of the tail row with its ring bottom level with the tail row's.
set switch_x [expr {[lindex $tail_x 7] + 3.505}]
set switch_y 2.5
place_cell $switch switch [expr {$switch_x - 0.79}] [expr {$switch_y - 1.285}] 0
set right_edge [expr {$switch_x + 1.77}]

# VSS
# Rings of the tail row and M5 sit on the metal1 rail. Tail sources drop to it on metal2.
# The input row's ring reaches the rail through a column under its left dummy, left of the tail row.
set vss_x [expr {[lindex $input_x 0] - 1.145}]
paint_box metal1 [expr {$vss_x - 0.5}] 0.3 [expr {$switch_x + 1.07}] [expr {$tail_y - 1.67}]
paint_box metal1 [expr {[lindex $tail_x 0] - 1.69}] [expr {$tail_y - 1.90}] [expr {[lindex $tail_x 7] + 1.69}] [expr {$tail_y - 1.67}]
foreach x $tail_x {
    set source [expr {$x - 1.145}]
    strip_via $source [expr {$tail_y - 0.8}] [expr {$tail_y + 0.8}]
    m2_column $source [expr {$tail_y - 1.915}] [expr {$tail_y + 0.8}]
    strip_via $source [expr {$tail_y - 1.915}] [expr {$tail_y - 1.655}]
}
set input_ring [expr {$input_y - $input_half}]
m2_column $vss_x [expr {$tail_y - 1.915}] [expr {$input_ring - 0.655}]
strip_via $vss_x [expr {$tail_y - 1.915}] [expr {$tail_y - 1.655}]
strip_via $vss_x [expr {$input_ring - 0.915}] [expr {$input_ring - 0.655}]
paint_box metal1 [expr {[lindex $input_x 0] - 1.69}] [expr {$input_ring - 0.90}] [expr {[lindex $input_x 9] + 1.69}] [expr {$input_ring - 0.67}]

# TAIL ROW
# Drains rise to the sink track. The gate bar over the top contacts is VBN.
foreach x $tail_x {
    set drain [expr {$x + 1.145}]
    strip_via $drain [expr {$tail_y - 0.8}] [expr {$tail_y + 0.8}]
    stub $drain [expr {$tail_y - 0.8}] sink
}
paint_box metal1 [expr {[lindex $tail_x 0] - 0.98}] [expr {$tail_y + 1.16}] [expr {[lindex $tail_x 7] + 0.98}] [expr {$tail_y + 1.39}]
strip_via $centre_x [expr {$tail_y + 1.145}] [expr {$tail_y + 1.405}]
stub $centre_x [expr {$tail_y + 1.145}] VBN

# ENABLE SWITCH
# The source and drain vias are staggered, because their metal1 would be too close side by side.
set switch_source [expr {$switch_x - 0.22}]
set switch_drain [expr {$switch_x + 0.22}]
strip_via $switch_source [expr {$switch_y - 0.4}] [expr {$switch_y - 0.14}]
stub $switch_source [expr {$switch_y - 0.4}] sink
strip_via $switch_drain [expr {$switch_y + 0.14}] [expr {$switch_y + 0.4}]
stub $switch_drain [expr {$switch_y + 0.14}] tail
# The unused upper gate contact is too small alone for metal1's least area, so it is grown.
paint_box metal1 [expr {$switch_x - 0.145}] [expr {$switch_y + 0.66}] [expr {$switch_x + 0.145}] [expr {$switch_y + 1.0}]
# EN leaves the lower gate contact on metal1 across the ring to the right edge.
paint_box metal1 [expr {$switch_x - 0.145}] [expr {$switch_y - 0.89}] $right_edge [expr {$switch_y - 0.66}]
paint_box metal1 [expr {$right_edge - 0.5}] 1.5 $right_edge 1.95

# INPUT PAIR
# Sources drop to the tail track. A drains rise to mirror, B drains to OUT.
# Here and in the mirror each strip takes via1 only at the end facing its track. The generator's
# metal1 already joins the strip's contacts, and metal2 along it would only add wire capacitance.
# INP is taken from the lower gate contacts of the A units, INN from two bars over the upper ones
# of the B units, one bar for each B pair.
set input_low [expr {$input_y - $input_half}]
set input_high [expr {$input_y + $input_half}]
foreach x $input_x role $roles {
    if {$role eq "D"} {
        # Dummy tied whole to the ring
        paint_box metal1 [expr {$x - 1.26}] [expr {$input_low - 0.39}] [expr {$x + 1.26}] [expr {$input_low - 0.16}]
        paint_box metal1 [expr {$x - 0.3}] [expr {$input_low - 0.70}] [expr {$x + 0.3}] [expr {$input_low - 0.16}]
        paint_box metal1 [expr {$x - 1.26}] [expr {$input_low - 0.39}] [expr {$x - 1.03}] $input_low
        paint_box metal1 [expr {$x + 1.03}] [expr {$input_low - 0.39}] [expr {$x + 1.26}] $input_low
        continue
    }
    set source [expr {$x - 1.145}]
    set drain [expr {$x + 1.145}]
    strip_via $source [expr {$input_low + 0.2}] [expr {$input_low + 0.46}]
    stub $source [expr {$input_low + 0.2}] tail
    strip_via $drain [expr {$input_high - 0.46}] [expr {$input_high - 0.2}]
    if {$role eq "A"} {
        stub $drain [expr {$input_high - 0.46}] mirror
        strip_via $x [expr {$input_low - 0.405}] [expr {$input_low - 0.145}]
        stub $x [expr {$input_low - 0.145}] INP
    } else {
        stub $drain [expr {$input_high - 0.46}] OUT
    }
}
set inn_x {}
foreach k {2 6} {
    set left [lindex $input_x $k]
    set right [lindex $input_x [expr {$k + 1}]]
    set middle [expr {($left + $right) / 2}]
    paint_box metal1 [expr {$left - 0.98}] [expr {$input_high + 0.16}] [expr {$right + 0.98}] [expr {$input_high + 0.39}]
    strip_via $middle [expr {$input_high + 0.145}] [expr {$input_high + 0.405}]
    stub $middle [expr {$input_high + 0.145}] INN
    lappend inn_x $middle
}

# MIRROR
# One gate bar under the A and B units. The A drains join it, the B drains drop to OUT,
# and the sources rise on metal2 to the ring, which is VRAIL.
set mirror_low [expr {$mirror_y - $mirror_half}]
set mirror_high [expr {$mirror_y + $mirror_half}]
set strip_inner [expr {$mirror_strip - 0.115}]
set strip_outer [expr {$mirror_strip + 0.115}]
paint_box metal1 [expr {[lindex $mirror_x 1] - $mirror_strip + 0.165}] [expr {$mirror_low - 0.435}] [expr {[lindex $mirror_x 8] + $strip_outer}] [expr {$mirror_low - 0.205}]
foreach x $mirror_x role $roles {
    if {$role eq "D"} {
        # Dummy tied whole to the ring
        paint_box metal1 [expr {$x - $strip_outer}] [expr {$mirror_high + 0.205}] [expr {$x + $strip_outer}] [expr {$mirror_high + 0.435}]
        paint_box metal1 [expr {$x - 0.3}] [expr {$mirror_high + 0.4}] [expr {$x + 0.3}] [expr {$mirror_high + 0.75}]
        paint_box metal1 [expr {$x - $strip_outer}] [expr {$mirror_high - 0.1}] [expr {$x - $strip_inner}] [expr {$mirror_high + 0.435}]
        paint_box metal1 [expr {$x + $strip_inner}] [expr {$mirror_high - 0.1}] [expr {$x + $strip_outer}] [expr {$mirror_high + 0.435}]
        continue
    }
    set source [expr {$x - $mirror_strip}]
    set drain [expr {$x + $mirror_strip}]
    strip_via $source [expr {$mirror_high - 0.66}] [expr {$mirror_high - 0.4}]
    m2_column $source [expr {$mirror_high - 0.66}] [expr {$mirror_high + 0.96}]
    strip_via $source [expr {$mirror_high + 0.70}] [expr {$mirror_high + 0.96}]
    if {$role eq "A"} {
        paint_box metal1 [expr {$x + $strip_inner}] [expr {$mirror_low - 0.435}] [expr {$x + $strip_outer}] [expr {$mirror_low + 0.1}]
    } else {
        strip_via $drain [expr {$mirror_low + 0.4}] [expr {$mirror_low + 0.66}]
        stub $drain [expr {$mirror_low + 0.4}] OUT
    }
}
strip_via $centre_x [expr {$mirror_low - 0.45}] [expr {$mirror_low - 0.19}]
stub $centre_x [expr {$mirror_low - 0.45}] mirror

# VRAIL
paint_box metal1 [expr {[lindex $mirror_x 0] - $mirror_strip - 0.545}] [expr {$mirror_high + 0.715}] [expr {[lindex $mirror_x 9] + $mirror_strip + 0.545}] [expr {$mirror_high + 1.7}]

# TRACKS
# Each runs from its first stub to its last. VBN has one stub and ends in a pad.
# The ports stay on the tracks, since every wire beyond them would only add load.
proc track_box {node x0 x1} {
    paint_box metal3 $x0 $::track($node) $x1 [expr {$::track($node) + $::track_height}]
}
track_box sink [expr {[lindex $tail_x 0] + 1.145 - 0.25}] [expr {$switch_source + 0.25}]
track_box VBN [expr {$centre_x - 0.4}] [expr {$centre_x + 0.4}]
track_box tail [expr {[lindex $input_x 1] - 1.145 - 0.25}] [expr {$switch_drain + 0.25}]
track_box INP [expr {[lindex $input_x 1] - 0.25}] [expr {[lindex $input_x 8] + 0.25}]
track_box INN [expr {[lindex $inn_x 0] - 0.25}] [expr {[lindex $inn_x 1] + 0.25}]
track_box mirror [expr {[lindex $input_x 1] + 1.145 - 0.25}] [expr {[lindex $input_x 8] + 1.145 + 0.25}]
track_box OUT [expr {[lindex $mirror_x 2] + $mirror_strip - 0.25}] [expr {[lindex $mirror_x 7] + $mirror_strip + 0.25}]

# PORTS
proc track_port {node x0 x1 index} {
    port_label $node metal3 $x0 $::track($node) $x1 [expr {$::track($node) + $::track_height}] $index
}
track_port INP [expr {[lindex $input_x 1] - 0.25}] [expr {[lindex $input_x 1] + 0.25}] 1
track_port INN [expr {$centre_x - 0.4}] [expr {$centre_x + 0.4}] 2
track_port OUT [expr {$centre_x + 0.8}] [expr {$centre_x + 1.6}] 3
track_port VBN [expr {$centre_x - 0.4}] [expr {$centre_x + 0.4}] 4
port_label EN metal1 [expr {$right_edge - 0.5}] 1.5 $right_edge 1.95 5
port_label VRAIL metal1 [expr {$centre_x - 1.0}] [expr {$mirror_high + 1.0}] [expr {$centre_x + 1.0}] [expr {$mirror_high + 1.7}] 6
port_label VSS metal1 [expr {$centre_x - 1.0}] 0.3 [expr {$centre_x + 1.0}] 1.0 7

# SAVE
# The empty start-up cell would be written too.
cellname delete (UNNAMED)
select top cell
writeall force
gds write ota.gds
quit -noprompt

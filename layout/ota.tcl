snap internal
file delete -force ota.mag
load ota

source [file join [file dirname [info script]] drawing.tcl]

# Node tracks in metal3 between the rows, by lower edge.
array set track {sink 5.0 VBN 5.8 tail 6.6 INP 7.4 INN 12.2 mirror 13.0 OUT 13.8}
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
set input_unit [generate sky130_fd_pr__nfet_01v8_lvt {w 2 l 2 nf 1 viagb 100}]
set mirror_unit [generate sky130_fd_pr__pfet_01v8_lvt {w 4 l 2.5 nf 1 viagt 100}]
set tail_unit [generate sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 viagb 100}]
set switch [generate sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 viagb 100}]
load ota

# ROWS
# Tail row of M6 to M13 at the bottom, the input pair above it, the mirror at the top.
# The input row is one unit to the right of the tail row, so its strips line up with the tail's.
# Roles in the two matched rows: D dummy, A (M1 or M3), B (M2 or M4).
set roles {D A B B A D}
set tail_y 3.0
set input_y 10.0
set mirror_y 17.5
set tail_x {}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {1.5 + 3.43 * $k}]
    place_cell $tail_unit tail$k $x [expr {$tail_y - 1.785}] 0
    lappend tail_x [expr {$x + 1.715}]
}
set input_x {}
set mirror_x {}
foreach k {0 1 2 3 4 5} role $roles {
    set x [expr {4.93 + 3.43 * $k}]
    place_cell $input_unit input$k$role $x [expr {$input_y - 1.785}] 0
    lappend input_x [expr {$x + 1.715}]
    set x [expr {3.43 + 3.93 * $k}]
    place_cell $mirror_unit mirror$k$role $x [expr {$mirror_y - 2.83}] 0
    lappend mirror_x [expr {$x + 1.965}]
}
# M5 stands right of the tail row with its ring bottom level with the tail row's.
set switch_x 30.73
set switch_y 2.5
place_cell $switch switch [expr {$switch_x - 0.79}] [expr {$switch_y - 1.285}] 0

# The centre of all three rows, where the gate bars are tapped.
set centre_x 15.22
set right_edge 32.5

# VSS
# Rings of the tail row and M5 sit on the metal1 rail. Tail sources drop to it on metal2.
paint_box metal1 1.0 0.3 31.8 [expr {$tail_y - 1.67}]
paint_box metal1 [expr {[lindex $tail_x 0] - 1.69}] [expr {$tail_y - 1.90}] [expr {[lindex $tail_x 7] + 1.69}] [expr {$tail_y - 1.67}]
foreach x $tail_x {
    set source [expr {$x - 1.145}]
    strip_via $source [expr {$tail_y - 0.8}] [expr {$tail_y + 0.8}]
    m2_column $source [expr {$tail_y - 1.915}] [expr {$tail_y + 0.8}]
    strip_via $source [expr {$tail_y - 1.915}] [expr {$tail_y - 1.655}]
}
# The input row's ring reaches VSS through the second tail source, extended up to it.
set vss_x [expr {[lindex $tail_x 1] - 1.145}]
m2_column $vss_x [expr {$tail_y + 0.8}] [expr {$input_y - 1.655}]
strip_via $vss_x [expr {$input_y - 1.915}] [expr {$input_y - 1.655}]
paint_box metal1 [expr {[lindex $input_x 0] - 1.69}] [expr {$input_y - 1.90}] [expr {[lindex $input_x 5] + 1.69}] [expr {$input_y - 1.67}]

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
# INP is taken from the lower gate contacts of the A units, INN from a bar over the upper ones of the B units.
foreach x $input_x role $roles {
    if {$role eq "D"} {
        # Dummy tied whole to the ring
        paint_box metal1 [expr {$x - 1.26}] [expr {$input_y - 1.39}] [expr {$x + 1.26}] [expr {$input_y - 1.16}]
        paint_box metal1 [expr {$x - 0.3}] [expr {$input_y - 1.70}] [expr {$x + 0.3}] [expr {$input_y - 1.16}]
        paint_box metal1 [expr {$x - 1.26}] [expr {$input_y - 1.39}] [expr {$x - 1.03}] [expr {$input_y - 1.0}]
        paint_box metal1 [expr {$x + 1.03}] [expr {$input_y - 1.39}] [expr {$x + 1.26}] [expr {$input_y - 1.0}]
        continue
    }
    set source [expr {$x - 1.145}]
    set drain [expr {$x + 1.145}]
    strip_via $source [expr {$input_y - 0.8}] [expr {$input_y + 0.8}]
    stub $source [expr {$input_y + 0.8}] tail
    strip_via $drain [expr {$input_y - 0.8}] [expr {$input_y + 0.8}]
    if {$role eq "A"} {
        stub $drain [expr {$input_y - 0.8}] mirror
        strip_via $x [expr {$input_y - 1.405}] [expr {$input_y - 1.145}]
        stub $x [expr {$input_y - 1.145}] INP
    } else {
        stub $drain [expr {$input_y - 0.8}] OUT
    }
}
paint_box metal1 [expr {[lindex $input_x 2] - 0.98}] [expr {$input_y + 1.16}] [expr {[lindex $input_x 3] + 0.98}] [expr {$input_y + 1.39}]
strip_via $centre_x [expr {$input_y + 1.145}] [expr {$input_y + 1.405}]
stub $centre_x [expr {$input_y + 1.145}] INN

# MIRROR
# One gate bar under the A and B units. The A drains join it, the B drains drop to OUT,
# and the sources rise on metal2 to the ring, which is VRAIL.
paint_box metal1 [expr {[lindex $mirror_x 1] - 1.23}] [expr {$mirror_y - 2.435}] [expr {[lindex $mirror_x 4] + 1.51}] [expr {$mirror_y - 2.205}]
foreach x $mirror_x role $roles {
    if {$role eq "D"} {
        # Dummy tied whole to the ring
        paint_box metal1 [expr {$x - 1.51}] [expr {$mirror_y + 2.205}] [expr {$x + 1.51}] [expr {$mirror_y + 2.435}]
        paint_box metal1 [expr {$x - 0.3}] [expr {$mirror_y + 2.4}] [expr {$x + 0.3}] [expr {$mirror_y + 2.75}]
        paint_box metal1 [expr {$x - 1.51}] [expr {$mirror_y + 1.9}] [expr {$x - 1.28}] [expr {$mirror_y + 2.435}]
        paint_box metal1 [expr {$x + 1.28}] [expr {$mirror_y + 1.9}] [expr {$x + 1.51}] [expr {$mirror_y + 2.435}]
        continue
    }
    set source [expr {$x - 1.395}]
    set drain [expr {$x + 1.395}]
    strip_via $source [expr {$mirror_y - 1.6}] [expr {$mirror_y + 1.6}]
    m2_column $source [expr {$mirror_y - 1.6}] [expr {$mirror_y + 2.96}]
    strip_via $source [expr {$mirror_y + 2.70}] [expr {$mirror_y + 2.96}]
    if {$role eq "A"} {
        paint_box metal1 [expr {$x + 1.28}] [expr {$mirror_y - 2.435}] [expr {$x + 1.51}] [expr {$mirror_y - 1.9}]
    } else {
        strip_via $drain [expr {$mirror_y - 1.6}] [expr {$mirror_y + 1.6}]
        stub $drain [expr {$mirror_y - 1.6}] OUT
    }
}
strip_via $centre_x [expr {$mirror_y - 2.45}] [expr {$mirror_y - 2.19}]
stub $centre_x [expr {$mirror_y - 2.45}] mirror

# VRAIL
paint_box metal1 [expr {[lindex $mirror_x 0] - 1.94}] [expr {$mirror_y + 2.715}] [expr {[lindex $mirror_x 5] + 1.94}] [expr {$mirror_y + 3.7}]

# TRACKS
# Each runs from its first stub to its last. INN and VBN have one stub each and end in a pad.
# The ports stay on the tracks, since every wire beyond them would only add load.
proc track_box {node x0 x1} {
    paint_box metal3 $x0 $::track($node) $x1 [expr {$::track($node) + $::track_height}]
}
track_box sink [expr {[lindex $tail_x 0] + 1.145 - 0.25}] [expr {$switch_source + 0.25}]
track_box VBN [expr {$centre_x - 0.4}] [expr {$centre_x + 0.4}]
track_box tail [expr {[lindex $input_x 1] - 1.145 - 0.25}] [expr {$switch_drain + 0.25}]
track_box INP [expr {[lindex $input_x 1] - 0.25}] [expr {[lindex $input_x 4] + 0.25}]
track_box INN [expr {$centre_x - 0.4}] [expr {$centre_x + 0.4}]
track_box mirror [expr {[lindex $input_x 1] + 1.145 - 0.25}] [expr {[lindex $input_x 4] + 1.145 + 0.25}]
track_box OUT [expr {[lindex $input_x 2] + 1.145 - 0.25}] [expr {[lindex $mirror_x 3] + 1.395 + 0.25}]

# PORTS
proc track_port {node x0 x1 index} {
    port_label $node metal3 $x0 $::track($node) $x1 [expr {$::track($node) + $::track_height}] $index
}
track_port INP [expr {[lindex $input_x 1] - 0.25}] [expr {[lindex $input_x 1] + 0.25}] 1
track_port INN [expr {$centre_x - 0.4}] [expr {$centre_x + 0.4}] 2
track_port OUT [expr {$centre_x + 0.8}] [expr {$centre_x + 1.6}] 3
track_port VBN [expr {$centre_x - 0.4}] [expr {$centre_x + 0.4}] 4
port_label EN metal1 [expr {$right_edge - 0.5}] 1.5 $right_edge 1.95 5
port_label VRAIL metal1 14.0 [expr {$mirror_y + 3.0}] 16.0 [expr {$mirror_y + 3.7}] 6
port_label VSS metal1 14.0 0.3 16.0 1.0 7

# SAVE
# The empty start-up cell would be written too.
cellname delete (UNNAMED)
select top cell
writeall force
gds write ota.gds
quit -noprompt

snap internal
file delete -force clamp.mag
load clamp

source [file join [file dirname [info script]] drawing.tcl]

# DEVICES
# Each guard ring carries metal1 on one side (viagt or viagb) for its tie.
set pmos [generate sky130_fd_pr__pfet_01v8 {w 1 l 4 nf 1 viagt 100}]
set ndiode [generate sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 1 viagb 100}]
set sink [generate sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 viagb 100}]
set shunt [generate sky130_fd_pr__nfet_01v8 {w 10 l 0.15 nf 30 viagb 100}]
set bank [generate sky130_fd_pr__res_high_po_0p35 {l 100 nx 16 viagb 100}]
set unit [generate sky130_fd_pr__cap_mim_m3_1 {w 22.6 l 22.6}]
load clamp

# ROWS
# Mirror row: dummy, stack device M1, mirror units M3 to M6, dummy. The rings abut and merge.
set row_y 7.0
set pmos_x {}
for {set k 0} {$k < 7} {incr k} {
    set x [expr {49.0 + 5.43 * $k}]
    place_cell $pmos pmos$k $x [expr {$row_y - 1.33}] 0
    lappend pmos_x [expr {$x + 2.715}]
}
set sink_x {}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {24.5 + 3.43 * $k}]
    place_cell $sink sink$k $x [expr {$row_y - 1.785}] 0
    lappend sink_x [expr {$x + 1.715}]
}
set diode_x 43.0
place_cell $ndiode diode [expr {$diode_x - 2.715}] [expr {$row_y - 1.285}] 0

# Shunt, 30 fingers. Strip k (k = 0 to 30) is a source for even k and a drain for odd k.
set shunt_x 14.0
set shunt_y 8.2
place_cell $shunt shunt [expr {$shunt_x - 7.77}] [expr {$shunt_y - 5.785}] 0

# Resistor bank turned clockwise, so each strip's first terminal lies at the left.
# Strip 0 and 1 are the lead resistor, strips 2 to 15 the pull-down string.
set bank_x 2.0
set bank_y 18.5
place_cell $bank bank $bank_x $bank_y 90

# MIM units: C5 and C6 (LEAD over VRAIL), the bypass C9 (VRAIL over VSS), then C1 to C3 (STACK over VSS).
set cap_y 46.0
set cap_x {14.5 40.5 66.5 92.5 118.5 144.5}
set stack_x 159.0
foreach x $cap_x name {c5 c6 c9 c1 c2 c3} {
    place_cell $unit $name [expr {$x - 12.23}] [expr {$cap_y - 11.5}] 0
}

# POWER RAILS
paint_box metal3 1.5 -2.0 [expr {$stack_x - 1.5}] 2.0
paint_box metal3 4.0 13.0 88.0 17.0

# SHUNT
# Drains up to the VRAIL rail, sources down to the VSS rail, each strapped on metal2 over half the finger.
for {set k 0} {$k <= 30} {incr k} {
    set x [expr {$shunt_x - 7.20 + 0.48 * $k}]
    if {$k % 2} {
        strip_via $x [expr {$shunt_y + 0.5}] [expr {$shunt_y + 4.6}]
    } else {
        strip_via $x [expr {$shunt_y - 4.6}] [expr {$shunt_y - 0.5}]
    }
}
paint_box metal2 [expr {$shunt_x - 6.85}] [expr {$shunt_y + 0.45}] [expr {$shunt_x + 6.85}] 16.5
contact via2 [expr {$shunt_x - 6.8}] 14.7 [expr {$shunt_x + 6.8}] 16.3
paint_box metal2 [expr {$shunt_x - 7.33}] 0.2 [expr {$shunt_x + 7.33}] [expr {$shunt_y - 0.45}]
contact via2 [expr {$shunt_x - 6.8}] 0.3 [expr {$shunt_x + 6.8}] 1.8
contact via1 [expr {$shunt_x - 6.0}] [expr {$shunt_y - 5.915}] [expr {$shunt_x + 6.0}] [expr {$shunt_y - 5.655}]

# Gate pads alternate between the ends of the fingers. Both rows are joined at the left.
set gate_top [expr {$shunt_y + 5.19}]
set gate_bottom [expr {$shunt_y - 5.39}]
paint_box metal1 3.2 $gate_top [expr {$shunt_x + 7.11}] [expr {$gate_top + 0.2}]
paint_box metal1 3.2 $gate_bottom 22.86 [expr {$gate_bottom + 0.2}]
paint_box metal1 3.2 $gate_bottom 3.8 [expr {$gate_top + 0.2}]

# SENSE
paint_box metal2 22.4 2.7 81.5 3.2
contact via1 22.5 [expr {$gate_bottom - 0.03}] 22.76 [expr {$gate_bottom + 0.23}]
foreach x [lrange $pmos_x 2 5] {
    strip_via [expr {$x + 2.145}] 6.6 7.4
    m2_column [expr {$x + 2.145}] 2.7 7.45
}
foreach x $sink_x {
    strip_via [expr {$x + 1.145}] 6.6 7.4
    m2_column [expr {$x + 1.145}] 2.7 7.45
}

# VSS OF THE NMOS DEVICES
# Source strip and ring join on one metal2 column, which drops to the rail on metal3.
proc vss_drop {x ring_y} {
    strip_via $x 6.6 7.4
    m2_column $x 3.65 7.45
    strip_via $x [expr {$ring_y - 0.13}] [expr {$ring_y + 0.13}]
    contact via2 [expr {$x - 0.14}] 3.7 [expr {$x + 0.14}] 3.98
    paint_box metal3 [expr {$x - 0.15}] 1.5 [expr {$x + 0.15}] 4.05
}
foreach x $sink_x {
    vss_drop [expr {$x - 1.145}] [expr {$row_y - 1.785}]
}
vss_drop [expr {$diode_x - 2.145}] [expr {$row_y - 1.285}]
paint_box metal1 [expr {[lindex $sink_x 0] - 1.69}] [expr {$row_y - 1.90}] [expr {[lindex $sink_x 3] + 1.69}] [expr {$row_y - 1.67}]

# VBN
set vbn_x [expr {[lindex $sink_x 1] + 1.715}]
paint_box metal1 [expr {[lindex $sink_x 0] - 0.98}] [expr {$row_y + 1.16}] [expr {[lindex $sink_x 3] + 0.98}] [expr {$row_y + 1.39}]
contact via1 [expr {$vbn_x - 0.13}] [expr {$row_y + 1.145}] [expr {$vbn_x + 0.13}] [expr {$row_y + 1.405}]
m2_column $vbn_x [expr {$row_y + 1.1}] 11.0
paint_box metal2 [expr {$vbn_x - 0.75}] 10.6 [expr {$vbn_x + 0.75}] 12.0

# STACK
# M1 and the diode have their drains joined to their gate bars. The mirror gates share one bar.
set x1 [lindex $pmos_x 1]
set x5 [lindex $pmos_x 5]
paint_box metal1 [expr {$x1 - 1.98}] [expr {$row_y + 0.705}] [expr {$x5 + 1.98}] [expr {$row_y + 0.935}]
paint_box metal1 [expr {$x1 + 1.90}] [expr {$row_y + 0.40}] [expr {$x1 + 2.26}] [expr {$row_y + 0.935}]
contact via1 [expr {$x1 - 0.13}] [expr {$row_y + 0.69}] [expr {$x1 + 0.13}] [expr {$row_y + 0.95}]
m2_column $x1 [expr {$row_y + 0.64}] 10.5
paint_box metal1 [expr {$diode_x + 1.90}] [expr {$row_y + 0.40}] [expr {$diode_x + 2.26}] [expr {$row_y + 0.89}]
contact via1 [expr {$diode_x - 0.13}] [expr {$row_y + 0.645}] [expr {$diode_x + 0.13}] [expr {$row_y + 0.905}]
m2_column $diode_x [expr {$row_y + 0.6}] 10.5
paint_box metal2 [expr {$diode_x - 0.2}] 10.0 [expr {$stack_x + 0.2}] 10.5
contact via2 [expr {$stack_x - 0.16}] 10.09 [expr {$stack_x + 0.16}] 10.41
contact via3 [expr {$stack_x - 0.16}] 10.09 [expr {$stack_x + 0.16}] 10.41
paint_box metal3 [expr {$stack_x - 0.25}] 10.0 [expr {$stack_x + 0.25}] 10.5
paint_box metal4 [expr {$stack_x - 0.5}] 9.9 [expr {$stack_x + 0.5}] 59.5
paint_box metal4 [expr {[lindex $cap_x 3] - 1.0}] 58.5 [expr {$stack_x + 0.5}] 59.5

# VRAIL OF THE MIRROR ROW
# Sources up to the ring, dummies tied whole to the ring, ring up to the rail at the right end.
foreach x [lrange $pmos_x 1 5] {
    strip_via [expr {$x - 2.145}] 6.6 7.4
    m2_column [expr {$x - 2.145}] 6.55 [expr {$row_y + 1.51}]
    strip_via [expr {$x - 2.145}] [expr {$row_y + 1.2}] [expr {$row_y + 1.46}]
}
foreach x [list [lindex $pmos_x 0] [lindex $pmos_x 6]] {
    paint_box metal1 [expr {$x - 1.98}] [expr {$row_y + 0.705}] [expr {$x + 1.98}] [expr {$row_y + 0.935}]
    paint_box metal1 [expr {$x - 0.3}] [expr {$row_y + 0.9}] [expr {$x + 0.3}] [expr {$row_y + 1.25}]
    paint_box metal1 [expr {$x - 2.26}] [expr {$row_y + 0.40}] [expr {$x - 1.90}] [expr {$row_y + 0.935}]
    paint_box metal1 [expr {$x + 1.90}] [expr {$row_y + 0.40}] [expr {$x + 2.26}] [expr {$row_y + 0.935}]
}
paint_box metal1 [expr {[lindex $pmos_x 0] - 2.69}] [expr {$row_y + 1.215}] [expr {[lindex $pmos_x 6] + 2.69}] [expr {$row_y + 1.445}]
set tap_x [expr {[lindex $pmos_x 6] + 1.705}]
contact via1 [expr {$tap_x - 0.14}] [expr {$row_y + 1.2}] [expr {$tap_x + 0.14}] [expr {$row_y + 1.46}]
contact via2 [expr {$tap_x - 0.14}] [expr {$row_y + 1.19}] [expr {$tap_x + 0.14}] [expr {$row_y + 1.47}]
paint_box metal3 [expr {$tap_x - 0.2}] [expr {$row_y + 1.15}] [expr {$tap_x + 0.2}] 16.5

# RESISTOR BANK
# Strip k lies at y_k. Jumpers alternate between the right and left ends to make the chain.
proc strip_y {k} {return [expr {$::bank_y + 6.965 + 6.225 - 0.83 * $k}]}
for {set k 0} {$k < 15} {incr k} {
    set top [expr {[strip_y $k] + 0.125}]
    set bottom [expr {[strip_y [expr {$k + 1}]] - 0.125}]
    if {$k % 2} {
        paint_box metal1 3.1 $bottom 4.1 $top
    } else {
        paint_box metal1 105.2 $bottom 106.2 $top
    }
}
# SENSE from the junction of strips 1 and 2 down to the shunt's gate join.
set junction [expr {([strip_y 1] + [strip_y 2]) / 2.0}]
contact via1 3.47 [expr {$junction - 0.13}] 3.73 [expr {$junction + 0.13}]
paint_box metal2 3.47 12.85 3.73 [expr {$junction + 0.13}]
contact via1 3.47 12.9 3.73 13.16

# LEAD from strip 0 to the lead capacitors' plates.
set lead_y [strip_y 0]
contact via1 3.47 [expr {$lead_y - 0.13}] 3.73 [expr {$lead_y + 0.13}]
paint_box metal2 0.84 [expr {$lead_y - 0.18}] 3.73 [expr {$lead_y + 0.18}]
contact via2 0.84 [expr {$lead_y - 0.16}] 1.16 [expr {$lead_y + 0.16}]
contact via3 0.84 [expr {$lead_y - 0.16}] 1.16 [expr {$lead_y + 0.16}]
paint_box metal3 0.75 [expr {$lead_y - 0.25}] 1.25 [expr {$lead_y + 0.25}]
paint_box metal4 0.6 [expr {$lead_y - 0.3}] 1.4 59.5
paint_box metal4 0.6 58.5 41.5 59.5

# VSS at the end of strip 15 and on the ring.
set end_y [strip_y 15]
paint_box metal1 1.885 [expr {$end_y - 0.125}] 2.8 [expr {$end_y + 0.125}]
contact via1 1.87 18.6 2.13 18.86
paint_box metal2 1.87 0.3 2.13 18.91
contact via2 1.86 0.5 2.14 0.78

# CAPACITORS
# Top plates join on metal4 above the row. Bottom plates join on metal4 below it, through the
# strip that each unit carries at its right edge, since metal3 must keep 1.34 um from another plate.
foreach x $cap_x {
    paint_box metal4 [expr {$x + 11.73}] 33.4 [expr {$x + 12.21}] 35.0
}
foreach x [concat [lrange $cap_x 0 1] [lrange $cap_x 3 5]] {
    paint_box metal4 [expr {$x - 1.0}] 56.5 [expr {$x + 1.0}] 59.5
}
paint_box metal4 [expr {[lindex $cap_x 0] + 11.73}] 33.4 [expr {[lindex $cap_x 1] + 12.21}] 34.0
paint_box metal4 [expr {[lindex $cap_x 2] + 11.73}] 33.4 [expr {[lindex $cap_x 5] + 12.21}] 34.0
# The bypass's top plate joins C6's bottom plate strip beside it.
paint_box metal4 [expr {[lindex $cap_x 1] + 11.73}] [expr {$cap_y - 5.0}] [expr {[lindex $cap_x 2] - 11.3}] [expr {$cap_y + 5.0}]
paint_box metal4 [expr {[lindex $cap_x 0] + 11.73}] 15.0 [expr {[lindex $cap_x 0] + 12.53}] 34.0
contact via3 [expr {[lindex $cap_x 0] + 11.8}] 15.2 [expr {[lindex $cap_x 0] + 12.46}] 16.3
set vss_x [expr {[lindex $cap_x 5] + 11.73}]
paint_box metal4 $vss_x 1.0 [expr {$vss_x + 0.8}] 34.0
contact via3 [expr {$vss_x + 0.07}] 1.0 [expr {$vss_x + 0.73}] 1.8

# PORTS
port_label VRAIL metal3 5.0 13.0 7.0 17.0 1
port_label VBN metal2 [expr {$vbn_x - 0.75}] 10.6 [expr {$vbn_x + 0.75}] 12.0 2
port_label VSS metal3 40.0 -2.0 42.0 2.0 3

# SAVE
# The empty start-up cell would be written too.
cellname delete (UNNAMED)
select top cell
writeall force
gds write clamp.gds
quit -noprompt

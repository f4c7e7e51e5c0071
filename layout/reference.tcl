# A cell left from an earlier run would be loaded and drawn over.
file delete -force reference.mag
load reference
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] drawing.tcl]

# DEVICES
# Magic's w is per finger: four fingers of 4 um give the cascode's W = 16 um.
# The capacitor generator stops at 30 um a side, so C1 is two units in one column.
set unit [generate sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 viagb 100}]
set cascode [generate sky130_fd_pr__nfet_01v8_lvt {w 4 l 1 nf 4 viagb 100}]
set segment [generate sky130_fd_pr__nfet_01v8_lvt {w 0.5 l 8 nf 1 viagb 100}]
set kick [generate sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 1 nf 1 viagb 100}]
set switch [generate sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 1 viagb 100}]
set kicker [generate sky130_fd_pr__cap_mim_m3_1 {w 20 l 5 nx 1 ny 1}]
set mirror [generate sky130_fd_pr__pfet_01v8 {w 5 l 20 nf 1 viagt 100}]
set pullup [generate sky130_fd_pr__pfet_01v8_hvt {w 0.6 l 20 nf 1 viagt 100}]
set discharge [generate sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 nf 1 viagt 100}]
set switch_n [generate sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.25 nf 1 viagb 100}]
set switch_p [generate sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1 viagt 100}]
set inverter_p [generate sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 1 viagt 100}]
set ptat [generate sky130_fd_pr__res_high_po_0p35 {l 162.5 nx 8 viagb 100}]
set filter [generate sky130_fd_pr__res_high_po_0p35 {l 168.335 nx 48 viagb 100}]
set capacitor [generate sky130_fd_pr__cap_mim_m3_1 {w 30 l 17.065 nx 1 ny 2}]
load reference

# HELPERS
proc place_at {cell name x y half_width half_height} {
    place_cell $cell $name [expr {$x - $half_width}] [expr {$y - $half_height}] 0
}
proc via_at {x y} {contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc column {x y1 y2} {paint_box metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]}
# A via2 and via3 stack alone leaves too little metal3, so it gets a pad.
proc up_to_metal4 {x y} {
    contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    contact via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal3 tracks below the devices, bottom to top. Every terminal that leaves its device
# drops from via1 at (x, y) to its track on a metal2 column and meets it through via2.
# ENABLE and DISABLE share the heights of START and VBN left of the diode stack.
set tracks {VSS {0 2} START {2.85 3.35} ENABLE {2.85 3.35} VBN {4.45 4.95} DISABLE {4.45 4.95} NET {6.05 6.55} RAW {7.65 8.15}}
proc reach {x y net} {
    set middle [expr {([lindex [dict get $::tracks $net] 0] + [lindex [dict get $::tracks $net] 1]) / 2.0}]
    column $x [expr {$middle - 0.2}] $y
    contact via2 [expr {$x - 0.14}] [expr {$middle - 0.14}] [expr {$x + 0.14}] [expr {$middle + 0.14}]
}
proc drop {x y net} {
    via_at $x $y
    reach $x $y $net
}
proc via2_at {x y} {contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}

# FLOORPLAN
set diode_x 33.88
set unit_left 39.6
set unit_y 17.785
set cascode_x [expr {$unit_left + 1.715 + 5 * 3.43}]
set cascode_y 12.285
set kick_x 87.0
set kick_y 11.0
set pmos_left 90.0
set mirror_y 12.83
set pullup_y [expr {$mirror_y + 4.46}]
set bank_left 33.0
set ptat_bottom 23.0
set filter_bottom 30.79
set capacitor_x 16.0
set capacitor_y 49.0
set switch_y 11.0
set switch_p_y 14.6
set inverter_x 11.0
set shunt_x 17.0
set pair_x 24.0
set rail_y 19.75

# TRACKS
dict for {net span} $tracks {
    set extent [dict get {VSS {0.07 197.5} START {68.5 112.0} ENABLE {10.6 24.4} VBN {43.7 132.6} DISABLE {11.4 17.3}
        NET {56.9 143.9} RAW {22.3 175.5}} $net]
    paint_box metal3 [lindex $extent 0] [lindex $span 0] [lindex $extent 1] [lindex $span 1]
}

# DIODE SEGMENTS
# M14 at the top to M19 at the bottom, all in one orientation. Drains and sources alternate
# between the strips, so metal2 jumpers join neighbours at alternate ends. RAW runs down the middle.
for {set j 0} {$j < 6} {incr j} {
    set y($j) [expr {9.5 + 1.035 + 2.07 * (5 - $j)}]
    place_at $segment M[expr {14 + $j}] $diode_x $y($j) 4.715 1.035
    via_at $diode_x [expr {$y($j) + 0.525}]
}
for {set j 0} {$j < 5} {incr j} {
    set x [expr {$diode_x + ($j % 2 ? -4.145 : 4.145)}]
    via_at $x $y($j)
    via_at $x $y([expr {$j + 1}])
    column $x $y($j) $y([expr {$j + 1}])
}
set left [expr {$diode_x - 4.145}]
via_at $left $y(0)
paint_box metal2 [expr {$left - 0.13}] [expr {$y(0) - 0.13}] [expr {$diode_x + 0.13}] [expr {$y(0) + 0.13}]
via_at $left [expr {$y(5) - 1.035}]
drop $left $y(5) VSS
reach $diode_x [expr {$y(0) + 0.525}] RAW

# UNIT ROW
# Dummy, M2 to M5, M1, M6 to M9, dummy, then the start-up sink M24. Left strips are
# sources and right strips drains. The bottom gate bar carries VBN.
set roles {dummy unit unit unit unit diode unit unit unit unit dummy sink}
for {set i 0} {$i < 12} {incr i} {
    set ux($i) [expr {$unit_left + 1.715 + 3.43 * $i}]
    place_at $unit unit$i $ux($i) $unit_y 1.715 1.785
}
set bar_low [expr {$unit_y - 1.39}]
set bar_high [expr {$unit_y - 1.16}]
paint_box metal1 [expr {$ux(1) - 0.98}] $bar_low [expr {$ux(9) + 0.98}] $bar_high
paint_box metal1 [expr {$ux(11) - 0.98}] $bar_low [expr {$ux(11) + 0.98}] $bar_high
foreach i {0 1 2 3 4 5 6 7 8 9 10 11} role $roles {
    set x $ux($i)
    set source [expr {$x - 1.145}]
    set drain [expr {$x + 1.145}]
    switch $role {
        dummy {
            paint_box metal1 [expr {$x - 1.26}] $bar_low [expr {$x + 1.26}] $bar_high
            paint_box metal1 [expr {$x - 1.26}] $bar_high [expr {$x - 1.03}] [expr {$unit_y - 1.0}]
            paint_box metal1 [expr {$x + 1.03}] $bar_high [expr {$x + 1.26}] [expr {$unit_y - 1.0}]
            paint_box metal1 [expr {$x - 0.3}] [expr {$unit_y - 1.67}] [expr {$x + 0.3}] $bar_high
        }
        unit {
            strip_via $source [expr {$unit_y + 0.2}] [expr {$unit_y + 0.9}]
            column $source [expr {$unit_y + 0.2}] 22.6
            strip_via $drain [expr {$unit_y - 0.9}] [expr {$unit_y - 0.2}]
            column $drain 15.2 [expr {$unit_y - 0.2}]
        }
        diode {
            paint_box metal1 [expr {$x + 1.03}] $bar_low [expr {$x + 1.26}] [expr {$unit_y - 1.0}]
            strip_via $source [expr {$unit_y - 0.9}] [expr {$unit_y - 0.2}]
            column $source [expr {$unit_y - 1.915}] [expr {$unit_y - 0.2}]
            via_at $source [expr {$unit_y - 1.785}]
        }
        sink {
            via_at $source [expr {$unit_y - 1.785}]
            drop $source [expr {$unit_y - 0.5}] VSS
            drop $drain [expr {$unit_y - 0.5}] START
        }
    }
}
# The rings' metal1 pieces stop 0.05 um apart at each abutment, so one bar joins them.
paint_box metal1 [expr {$ux(0) - 1.69}] [expr {$unit_y - 1.90}] [expr {$ux(11) + 1.69}] [expr {$unit_y - 1.67}]
# SOURCE along the top to R1, DRAIN along the bottom to the cascode.
paint_box metal2 35.2 22.2 [expr {$ux(9) - 1.015}] 22.6
paint_box metal2 [expr {$ux(1) + 1.015}] 15.2 [expr {$ux(9) + 1.275}] 15.6
drop [expr {$ux(1) - 0.7}] [expr {$unit_y - 1.275}] VBN
drop $ux(11) [expr {$unit_y - 1.275}] VBN
drop $ux(0) [expr {$unit_y - 1.785}] VSS

# CASCODE
# Sources up to DRAIN, drains down to NET. The bottom gate contacts are joined into one bar.
place_at $cascode M13 $cascode_x $cascode_y 3.15 2.785
foreach offset {-2.58 0 2.58} {
    strip_via [expr {$cascode_x + $offset}] [expr {$cascode_y + 0.3}] [expr {$cascode_y + 1.9}]
    column [expr {$cascode_x + $offset}] [expr {$cascode_y + 0.3}] 15.6
}
foreach offset {-1.29 1.29} {
    drop [expr {$cascode_x + $offset}] [expr {$cascode_y - 1.0}] NET
}
paint_box metal1 [expr {$cascode_x - 2.415}] [expr {$cascode_y - 2.39}] [expr {$cascode_x + 2.415}] [expr {$cascode_y - 2.16}]
drop [expr {$cascode_x - 1.935}] [expr {$cascode_y - 2.275}] VBN
drop [expr {$cascode_x + 1.935}] [expr {$cascode_y - 2.785}] VSS

# START-UP PULL-DOWN M26
place_at $kick M26 $kick_x $kick_y 1.215 0.995
drop [expr {$kick_x + 0.645}] $kick_y NET
drop $kick_x [expr {$kick_y - 0.485}] START
via_at [expr {$kick_x - 0.645}] [expr {$kick_y - 0.995}]
drop [expr {$kick_x - 0.645}] $kick_y VSS

# KICK CAPACITOR C8
# Below the unit row's right half, partly over the cascode. The bottom plate rises on
# metal3 to the VRAIL strip. The top plate drops on metal4 to the START track.
set kicker_x 66.5
set kicker_y 12.0
place_cell $kicker C8 [expr {$kicker_x - 10.93}] [expr {$kicker_y - 2.7}] 0
paint_box metal3 [expr {$kicker_x - 10.5}] [expr {$kicker_y + 2.6}] [expr {$kicker_x - 9.5}] 20.0
set kick_drop_x [expr {$kicker_x + 3.5}]
lassign [dict get $tracks START] start_low start_high
set start_middle [expr {($start_low + $start_high) / 2.0}]
paint_box metal4 [expr {$kick_drop_x - 0.3}] [expr {$start_middle - 0.3}] [expr {$kick_drop_x + 0.3}] [expr {$kicker_y - 2.0}]
paint_box metal3 [expr {$kick_drop_x - 0.3}] [expr {$start_middle - 0.3}] [expr {$kick_drop_x + 0.3}] [expr {$start_middle + 0.3}]
contact via3 [expr {$kick_drop_x - 0.16}] [expr {$start_middle - 0.16}] [expr {$kick_drop_x + 0.16}] [expr {$start_middle + 0.16}]

# PMOS MIRROR AND PULL-UPS
# Mirror row: dummy, M11, M10, M12, dummy. The pull-up M20 stands above the first column,
# its ring merged with the mirror's. Every signal leaves downwards to the tracks.
for {set c 0} {$c < 5} {incr c} {
    set px($c) [expr {$pmos_left + 10.715 + 21.43 * $c}]
    place_at $mirror mirror$c $px($c) $mirror_y 10.715 3.33
}
place_at $pullup M20 $px(0) $pullup_y 10.715 1.13
# Sources of M10 to M12 up to the shared ring, dummies tied whole to it.
foreach c {1 2 3} {
    set x [expr {$px($c) - 10.145}]
    strip_via $x [expr {$mirror_y + 0.5}] [expr {$mirror_y + 2.3}]
    column $x [expr {$mirror_y + 0.5}] [expr {$mirror_y + 3.46}]
    via_at $x [expr {$mirror_y + 3.33}]
}
foreach c {0 4} {
    set x $px($c)
    paint_box metal1 [expr {$x - 10.26}] [expr {$mirror_y + 2.705}] [expr {$x + 10.26}] [expr {$mirror_y + 2.935}]
    paint_box metal1 [expr {$x - 10.26}] [expr {$mirror_y + 2.5}] [expr {$x - 10.03}] [expr {$mirror_y + 2.935}]
    paint_box metal1 [expr {$x + 10.03}] [expr {$mirror_y + 2.5}] [expr {$x + 10.26}] [expr {$mirror_y + 2.935}]
    paint_box metal1 [expr {$x - 0.3}] [expr {$mirror_y + 2.935}] [expr {$x + 0.3}] [expr {$mirror_y + 3.215}]
}
paint_box metal1 [expr {$px(0) - 10.69}] [expr {$mirror_y + 3.215}] [expr {$px(4) + 10.69}] [expr {$mirror_y + 3.445}]
paint_box metal1 [expr {$px(0) - 10.69}] [expr {$pullup_y + 1.015}] [expr {$px(0) + 10.69}] [expr {$pullup_y + 1.245}]
# NET on the bottom gate bar, joined to M10's drain.
paint_box metal1 [expr {$px(1) - 9.98}] [expr {$mirror_y - 2.935}] [expr {$px(3) + 9.98}] [expr {$mirror_y - 2.705}]
paint_box metal1 [expr {$px(2) + 10.03}] [expr {$mirror_y - 2.935}] [expr {$px(2) + 10.26}] [expr {$mirror_y - 2.5}]
drop $px(2) [expr {$mirror_y - 2.82}] NET
# VBN from M11's drain, RAW from M12's drain.
drop [expr {$px(1) + 10.145}] [expr {$mirror_y - 1.0}] VBN
drop [expr {$px(3) + 10.145}] [expr {$mirror_y - 1.0}] RAW
# M20's gate bar down to VSS through the left dummy's middle, its source to NET, its drain to START.
paint_box metal1 [expr {$px(0) - 9.98}] [expr {$pullup_y - 0.735}] [expr {$px(0) + 9.98}] [expr {$pullup_y - 0.505}]
drop $px(0) [expr {$pullup_y - 0.62}] VSS
drop [expr {$px(0) - 10.145}] $pullup_y NET
set start_x [expr {$px(0) + 10.68}]
paint_box metal1 [expr {$px(0) + 10.03}] [expr {$pullup_y - 0.13}] [expr {$start_x + 0.13}] [expr {$pullup_y + 0.13}]
drop $start_x $pullup_y START

# DISCHARGE DEVICE M27
# Above the right dummy. Magic refuses rings that overlap between cells, so M27 keeps its own
# and the two n-wells are bridged. Drain and gate are tied to the ring.
set discharge_y [expr {$mirror_y + 3.33 + 0.55 + 1.04}]
place_at $discharge M27 $px(4) $discharge_y 0.965 1.04
paint_box nwell [expr {$px(4) - 1.23}] [expr {$mirror_y + 3.4}] [expr {$px(4) + 1.23}] [expr {$discharge_y - 0.9}]
paint_box metal1 [expr {$px(4) - 0.23}] [expr {$discharge_y + 0.415}] [expr {$px(4) + 0.51}] [expr {$discharge_y + 0.645}]
paint_box metal1 [expr {$px(4) + 0.28}] [expr {$discharge_y + 0.21}] [expr {$px(4) + 0.51}] [expr {$discharge_y + 0.415}]
paint_box metal1 [expr {$px(4) - 0.2}] [expr {$discharge_y + 0.645}] [expr {$px(4) + 0.2}] [expr {$discharge_y + 0.925}]

# VRAIL RAIL
# Over the rings of M20 and M27, which carry the n-well of the whole PMOS group.
paint_box metal3 $pmos_left 18.0 [expr {$pmos_left + 107.15}] 20.0
via_at $px(0) [expr {$pullup_y + 1.13}]
contact via2 [expr {$px(0) - 0.14}] [expr {$pullup_y + 0.99}] [expr {$px(0) + 0.14}] [expr {$pullup_y + 1.27}]
via_at $px(4) [expr {$discharge_y + 1.04}]
contact via2 [expr {$px(4) - 0.14}] [expr {$discharge_y + 0.9}] [expr {$px(4) + 0.14}] [expr {$discharge_y + 1.18}]

# RESISTOR BANKS
# Both banks are turned clockwise, so every strip runs left to right and strip 0 lies at the top.
# Strips are chained by metal1 jumpers at alternate ends. Both chains start and end at the left.
place_cell $ptat R1 $bank_left $ptat_bottom 90
place_cell $filter R5 $bank_left $filter_bottom 90
proc strip_y {bottom count k} {return [expr {$bottom + ($count * 0.415 + 0.325) + ($count - 1) * 0.415 - 0.83 * $k}]}
proc chain {bottom count right_jumper} {
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [expr {$k % 2 ? $::bank_left + 1.1 : $right_jumper}]
        paint_box metal1 $x [expr {[strip_y $bottom $count [expr {$k + 1}]] - 0.125}] [expr {$x + 1.0}] [expr {[strip_y $bottom $count $k] + 0.125}]
    }
}
chain $ptat_bottom 8 [expr {$bank_left + 165.6}]
chain $filter_bottom 48 [expr {$bank_left + 171.4}]
# VSS at R1's strip 0 to the ring, SOURCE at strip 7, FILTER0 at the filter's strip 47.
set end_y [strip_y $ptat_bottom 8 0]
paint_box metal1 [expr {$bank_left + 0.1}] [expr {$end_y - 0.125}] [expr {$bank_left + 0.6}] [expr {$end_y + 0.125}]
set source_y [strip_y $ptat_bottom 8 7]
via_at [expr {$bank_left + 2.33}] $source_y
column [expr {$bank_left + 2.33}] 22.2 [expr {$source_y + 0.13}]
via_at $diode_x [strip_y $filter_bottom 48 47]
# The banks' rings stand 0.5 um apart, since Magic refuses rings that overlap between cells.
# Both reach VSS on metal3 through C1's bottom plate.
paint_box metal1 [expr {$bank_left - 0.115}] 30.2 [expr {$bank_left + 0.115}] 30.9
via_at $bank_left 26.6
contact via2 [expr {$bank_left - 0.14}] 26.46 [expr {$bank_left + 0.14}] 26.74
paint_box metal3 0.07 26.4 [expr {$bank_left + 0.2}] 26.9

# CAPACITOR
# Metal3 is the bottom plate (VSS) and metal4 the top plate (VREF).
place_cell $capacitor C1 [expr {$capacitor_x - 15.93}] [expr {$capacitor_y + 0.6}] 0
paint_box metal3 0.07 0 8.0 [expr {$capacitor_y - 18.0}]

# VREF
# From the filter's strip 0 over the capacitor, and from M27 along the band below the banks.
# The top plate takes other metal4 only at its stubs over x = 15.3 um.
set vref_y [strip_y $filter_bottom 48 0]
set stub_x 15.3
via_at [expr {$bank_left + 0.88}] $vref_y
paint_box metal2 [expr {$stub_x - 0.3}] [expr {$vref_y - 0.13}] [expr {$bank_left + 1.01}] [expr {$vref_y + 0.13}]
up_to_metal4 $stub_x $vref_y
paint_box metal4 [expr {$stub_x - 0.4}] [expr {$capacitor_y + 17.3}] [expr {$stub_x + 0.4}] [expr {$vref_y + 0.4}]
set vref_x [expr {$px(4) - 0.395}]
set vref_low [expr {$mirror_y + 4.07}]
via_at $vref_x $discharge_y
column $vref_x $vref_low $discharge_y
up_to_metal4 $vref_x $vref_low
paint_box metal4 [expr {$stub_x - 0.4}] [expr {$vref_low - 0.25}] [expr {$vref_x + 0.25}] [expr {$vref_low + 0.25}]
paint_box metal4 [expr {$stub_x - 0.4}] [expr {$vref_low - 0.25}] [expr {$stub_x + 0.4}] [expr {$capacitor_y - 17.3}]

# ENABLE SWITCHES
# Left of the diode stack, under the VREF band. Three columns, NMOS below and PMOS above:
# the inverter M32 and M31, the shunt M30, and the switch pair M28 and M29.
# M30 and M32 share one generated cell.
place_at $switch M32 $inverter_x $switch_y 1.215 0.995
place_at $inverter_p M31 $inverter_x $switch_p_y 1.215 1.04
place_at $switch M30 $shunt_x $switch_y 1.215 0.995
place_at $switch_n M28 $pair_x $switch_y 0.84 0.995
place_at $switch_p M29 $pair_x $switch_p_y 0.89 1.04

# A metal3 strip continues the VRAIL rail over the unit row to the two PMOS rings.
paint_box metal3 [expr {$inverter_x - 1.0}] 19.5 $pmos_left 20.0

# Inverter: sources and rings on the left strips, DISABLE on the right strips, ENABLE through
# both gate contacts on the middle column.
set x [expr {$inverter_x - 0.645}]
via_at $x [expr {$switch_y - 0.995}]
drop $x $switch_y VSS
via_at $x $switch_p_y
via_at $x [expr {$switch_p_y + 1.04}]
column $x $switch_p_y $rail_y
via2_at $x $rail_y
via_at $inverter_x [expr {$switch_y - 0.485}]
drop $inverter_x [expr {$switch_p_y + 0.53}] ENABLE
set disable_x [expr {$inverter_x + 0.645}]
via_at $disable_x $switch_y
drop $disable_x $switch_p_y DISABLE

# Shunt: source and ring to VSS, gate to DISABLE, drain up to the VREF band.
set x [expr {$shunt_x - 0.645}]
via_at $x [expr {$switch_y - 0.995}]
drop $x $switch_y VSS
drop $shunt_x [expr {$switch_y - 0.485}] DISABLE
set x [expr {$shunt_x + 0.645}]
via_at $x $switch_y
column $x $switch_y $vref_low
up_to_metal4 $x $vref_low

# Switch pair: RAW on the left strips and FILTER0 on the right strips, each led out on metal2
# to a column beside the pair. The short channel of M28 leaves too little room for a gate via
# in line with the strip vias, so its gate via sits lower on the contact.
set raw_column [expr {$pair_x - 1.4}]
set filter_column [expr {$pair_x + 1.4}]
foreach {row_y offset} [list $switch_y 0.27 $switch_p_y 0.32] {
    via_at [expr {$pair_x - $offset}] $row_y
    via_at [expr {$pair_x + $offset}] $row_y
    paint_box metal2 [expr {$raw_column - 0.13}] [expr {$row_y - 0.13}] [expr {$pair_x - $offset}] [expr {$row_y + 0.13}]
    paint_box metal2 [expr {$pair_x + $offset}] [expr {$row_y - 0.13}] [expr {$filter_column + 0.13}] [expr {$row_y + 0.13}]
}
reach $raw_column [expr {$switch_p_y + 0.13}] RAW
# The unused gate contacts of the short pair are below metal1's least area, so they grow
# away from the strips.
paint_box metal1 [expr {$pair_x - 0.145}] [expr {$switch_y + 0.37}] [expr {$pair_x + 0.145}] [expr {$switch_y + 0.75}]
paint_box metal1 [expr {$pair_x - 0.155}] [expr {$switch_p_y - 0.8}] [expr {$pair_x + 0.155}] [expr {$switch_p_y - 0.415}]
drop $pair_x [expr {$switch_y - 0.55}] ENABLE
drop [expr {$pair_x + 0.55}] [expr {$switch_y - 0.995}] VSS
set x [expr {$pair_x + 0.6}]
via_at $x [expr {$switch_p_y + 1.04}]
column $x [expr {$switch_p_y + 1.04}] $rail_y
via2_at $x $rail_y

# DISABLE to M29's gate over the top of the group.
set disable_y 17.5
via_at $pair_x [expr {$switch_p_y + 0.53}]
column $pair_x [expr {$switch_p_y + 0.53}] $disable_y
column $disable_x $switch_p_y $disable_y
paint_box metal2 [expr {$disable_x - 0.13}] [expr {$disable_y - 0.13}] [expr {$pair_x + 0.13}] [expr {$disable_y + 0.13}]

# FILTER0 up beside the diode stack to the filter's strip 47.
set strap_y 22.4
column $filter_column [expr {$switch_y - 0.13}] $strap_y
paint_box metal2 [expr {$filter_column - 0.13}] [expr {$strap_y - 0.13}] [expr {$diode_x + 0.13}] [expr {$strap_y + 0.13}]
column $diode_x [expr {$strap_y - 0.13}] [strip_y $filter_bottom 48 47]

# PORTS
port_label VRAIL metal3 [expr {$pmos_left + 1.0}] 18.0 [expr {$pmos_left + 3.0}] 20.0 1
port_label VREF metal4 5.0 [expr {$capacitor_y - 5.0}] 7.0 [expr {$capacitor_y - 3.0}] 2
port_label RAW metal3 100.0 7.65 102.0 8.15 3
port_label VBN metal3 100.0 4.45 102.0 4.95 4
port_label ENABLE metal3 13.0 2.85 15.0 3.35 5
port_label VSS metal3 100.0 0.0 102.0 2.0 6

# SAVE
# The empty start-up cell would be written too.
cellname delete (UNNAMED)
select top cell
writeall force
gds write reference.gds
quit -noprompt

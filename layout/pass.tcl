snap internal
file delete -force pass.mag
load pass

source [file join [file dirname [info script]] drawing.tcl]

# DEVICES
# Magic's w is per finger: four fingers of 2.5 um give W = 10 um.
# M1's ring carries metal1 on its top side for the VRAIL tie. M2's ring merges with it and
# needs no metal of its own, which lets M1's gate join run close beside it.
set device [generate sky130_fd_pr__pfet_01v8_lvt {w 2.5 l 1 nf 4 viagt 100}]
set pullup [generate sky130_fd_pr__pfet_01v8 {w 0.5 l 0.5 nf 1}]
load pass

# M1 is centred at pass_x, pass_y. Its strip k (k = 0 to 4) is VRAIL for even k and VOUT for odd k.
set pass_x 5.5
set pass_y 3.5
place_cell $device M1 [expr {$pass_x - 3.15}] [expr {$pass_y - 2.08}] 0
proc strip_x {k} {return [expr {$::pass_x - 2.58 + 1.29 * $k}]}

# The pull-up's ring abuts M1's ring on the left, so the two n-wells and rings merge.
set pullup_x [expr {$pass_x - 3.15 - 0.965}]
place_cell $pullup M2 [expr {$pullup_x - 0.965}] [expr {$pass_y - 1.08}] 0

# GATE
# Every finger has a gate contact at both ends. A bar joins each row of contacts, and the bars
# are joined on the left over the ring, clear of the strip vias. The pull-up's drain meets the join.
set join_left [expr {$pass_x - 3.12}]
set join_right [expr {$pass_x - 2.92}]
paint_box metal1 $join_left [expr {$pass_y + 1.455}] [expr {$pass_x + 2.415}] [expr {$pass_y + 1.685}]
paint_box metal1 $join_left [expr {$pass_y - 1.685}] [expr {$pass_x + 2.415}] [expr {$pass_y - 1.455}]
paint_box metal1 $join_left [expr {$pass_y - 1.685}] $join_right [expr {$pass_y + 1.685}]
paint_box metal1 [expr {$pullup_x + 0.28}] [expr {$pass_y - 0.115}] $join_left [expr {$pass_y + 0.115}]

# VRAIL
# Source strips rise on metal2 over the upper gate bar to the ring. The pull-up's source leaves
# across its ring on the left and rises to a metal1 rail over M1's ring.
foreach k {0 2 4} {
    set x [strip_x $k]
    strip_via $x [expr {$pass_y - 1.0}] [expr {$pass_y + 1.0}]
    m2_column $x [expr {$pass_y - 1.0}] [expr {$pass_y + 2.21}]
    strip_via $x [expr {$pass_y + 1.95}] [expr {$pass_y + 2.21}]
}
set rail_left [expr {$pullup_x - 1.3}]
paint_box metal1 $rail_left [expr {$pass_y + 1.965}] [expr {$pass_x + 3.125}] [expr {$pass_y + 2.6}]
paint_box metal1 $rail_left [expr {$pass_y - 0.115}] [expr {$pullup_x - 0.28}] [expr {$pass_y + 0.115}]
paint_box metal1 $rail_left [expr {$pass_y - 0.115}] [expr {$rail_left + 0.2}] [expr {$pass_y + 2.6}]

# VOUT
# Drain strips drop on metal2 over the lower gate bar to a strap below the device.
set strap_bottom [expr {$pass_y - 2.9}]
set strap_top [expr {$pass_y - 2.5}]
foreach k {1 3} {
    set x [strip_x $k]
    strip_via $x [expr {$pass_y - 1.0}] [expr {$pass_y + 1.0}]
    m2_column $x $strap_bottom [expr {$pass_y + 1.0}]
}
paint_box metal2 [expr {[strip_x 1] - 0.13}] $strap_bottom [expr {[strip_x 3] + 0.13}] $strap_top

# EN
# The pull-up's lower gate contact runs down across its ring to the port.
paint_box metal1 [expr {$pullup_x - 0.115}] [expr {$pass_y - 1.6}] [expr {$pullup_x + 0.115}] [expr {$pass_y - 0.455}]
paint_box metal1 [expr {$pullup_x - 0.25}] [expr {$pass_y - 1.9}] [expr {$pullup_x + 0.25}] [expr {$pass_y - 1.5}]

# PORTS
# GATE is labelled on the jumper from the pull-up's drain.
port_label VRAIL metal1 [expr {$pass_x - 1.0}] [expr {$pass_y + 2.2}] [expr {$pass_x + 1.0}] [expr {$pass_y + 2.6}] 1
port_label GATE metal1 [expr {$pullup_x + 0.51}] [expr {$pass_y - 0.115}] $join_left [expr {$pass_y + 0.115}] 2
port_label VOUT metal2 [expr {[strip_x 1] - 0.13}] $strap_bottom [expr {[strip_x 3] + 0.13}] $strap_top 3
port_label EN metal1 [expr {$pullup_x - 0.25}] [expr {$pass_y - 1.9}] [expr {$pullup_x + 0.25}] [expr {$pass_y - 1.5}] 4

# SAVE
# The empty start-up cell would be written too.
cellname delete (UNNAMED)
select top cell
writeall force
gds write pass.gds
quit -noprompt

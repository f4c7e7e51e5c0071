# Clamp layout

layout/clamp.tcl draws the clamp in Magic from the kit's device generators and wires it with plain boxes and the kit's via procedures. `make layout` runs it in build/layout, where it writes clamp.mag and clamp.gds. The ports VRAIL, VBN and VSS are labelled on metal in the top cell, in that order.

## Floorplan

| Region | Contents |
|---|---|
| bottom band, left | shunt M11, one nfet_01v8 of 30 fingers of 10 um at L 0.15 |
| bottom band, middle | the four VBN sink units side by side, then the stack NMOS M2 |
| bottom band, right | dummy, stack PMOS M1, mirror units M3 to M6, dummy, in one row and one orientation |
| middle | one res_high_po_0p35 bank of sixteen 100 um strips, turned on its side: the two lead strips, then the fourteen of the pull-down string |
| top | six 1 pF MIM units in a row: C5 and C6 (lead), C9 (rail bypass), C1 to C3 (STACK) |

The device rows abut at their fixed boxes, so neighbouring guard rings merge into one wall. Each ring carries metal1 on one side for its tie (VRAIL for the mirror row's n-well, VSS for every p-tap).

## Wiring

- Metal1 joins devices within a row: the mirror gate bar (STACK), the sink gate bar (VBN), the diode connections of M1 and M2, and the dummies, tied whole to the n-well ring. The strips of the resistor bank are chained by metal1 jumpers at alternate ends.
- Metal2 carries the device taps and the SENSE and STACK buses along the band.
- Metal3 carries the two rails, each 4 um wide, VSS below the band and VRAIL above it.
- Metal4 joins the capacitor plates and carries STACK, LEAD and the capacitors' VSS to the rest.
- The shunt's drains have via1 over the upper half of each finger into a metal2 strap of 13.7 by 7.9 um, the sources over the lower half into a strap of 14.7 by 7.6 um. Each strap reaches its metal3 rail through a via2 array of 13.6 by 1.5 um or more. At 3 mA that is 0.75 mA per um of rail width.
- The generator alternates the shunt's gate contacts between the two ends of the fingers, so a metal1 bar runs along each end and a third joins them at the left. SENSE enters there from the bank and leaves along the bottom bar to the sink and mirror drains.
- MIM plates must keep 1.34 um from unrelated metal3 (capm.11), so the units sit 26 um apart and their bottom plates are joined on metal4, through the strip that the generator draws at each unit's right edge, below the row. Top plates are joined on metal4 above the row. The bypass's top plate joins C6's bottom plate strip beside it.

## Checks

`signoff run -j 2 signoff/clamp.toml` ends SIGNOFF PASS in about 10 s: zero DRC errors in the KLayout and Magic decks, an LVS match, and the row clamp_step_alone met on the extraction.

| Figure | Value |
|---|---|
| clamp.area_um2 | 9772 |
| clamp.wiring_fF | 497 |
| wire capacitance on SENSE | 39 fF (the doubled estimate was 20 fF) |
| wire capacitance on STACK | 181 fF, beside 3 pF of MIM |
| clamp_step_alone, tt / ss_cold / ff_hot | 1.787 / 1.877 / 1.662 V |

The row clamp_step_alone runs benches/clamp_step_alone.sp, the step bench with VBN set by an ideal 50 nA into a unit nfet_01v8 diode, because the reference is not part of this configuration. The wire capacitances come from `signoff extract signoff/clamp.toml clamp`.

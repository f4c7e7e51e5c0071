# OTA layout

layout/ota.tcl draws the OTA in Magic from the kit's device generators and wires it with plain boxes and the kit's via procedures. `make build/layout/ota.gds` runs it in build/layout, where it writes ota.mag and ota.gds. The ports INP, INN, OUT, VBN, EN, VRAIL and VSS are labelled on metal in the top cell, in that order.

## Floorplan

| Region | Contents |
|---|---|
| bottom row | the eight tail units M6 to M13, nfet_01v8 of W 2 and L 2, side by side in one orientation |
| bottom row, right end | the EN switch M5, nfet_01v8 of W 1 and L 0.15, in a ring of its own |
| middle row | dummy, M1A, M2A, M2B, M1B, dummy, nfet_01v8_lvt of W 2 and L 2 |
| top row | dummy, M3A, M4A, M4B, M3B, dummy, pfet_01v8_lvt of W 4 and L 2.5 |
| between the rows | metal3 tracks: sink, VBN, tail and INP below the input row, INN, mirror and OUT above it |

The units of each row abut at their fixed boxes, so neighbouring guard rings merge into one wall. Each ring carries metal1 on one side for its tie, VSS at the bottom of the NMOS rows and VRAIL at the top of the mirror row. The input row stands one unit pitch to the right of the tail row, so that the strips of the two rows line up.

## Matching

- The schematic's M1 to M4 are each split into two equal units (M1A and M1B of W 2 for M1, and so on), so the layout and the schematic hold the same units.
- The input pair and the mirror pair are each interdigitated ABBA in one orientation. Both pairs have their common centre above the tail row's centre, and a linear gradient along the row cancels in each pair.
- Each matched row ends in a dummy at both sides, tied whole to its ring (VSS in the input row, VRAIL in the mirror row), so every active unit has the same neighbours. LVS drops the four dummies as shorted devices.
- The eight tail units stand together in one row in one orientation.

## Wiring

- Metal1 joins devices within a row. The VBN bar runs over the upper gate contacts of the tail units. The INN bar joins the upper gate contacts of M2A and M2B. The mirror's gate bar runs under the lower gate contacts of M3A to M3B, and the drains of M3A and M3B join it.
- INP is taken from the lower gate contact of M1A and of M1B, one via each.
- Every vertical wire is a metal2 stub from a strip or a gate bar to its metal3 track, and every track is horizontal, so wires of different nets cross without care. Each track ends at its last stub. INN and VBN have a single stub each, which ends in a metal3 pad.
- VSS is a metal1 rail under the tail row, which holds the rings of the tail row and of M5. The tail sources drop to it on metal2. The second tail unit's source column continues up to the input row's ring, which reaches VSS that way.
- VRAIL is a metal1 rail on the mirror row's ring. The mirror sources rise to the ring on metal2.
- The source and drain strips of M5 lie 0.44 um apart, and via1's metal1 is 0.36 um wide, so their vias are staggered along the strips.
- EN leaves M5's lower gate contact on metal1 across its ring to a pad at the right edge.

## Ports

| Port | Layer | Place |
|---|---|---|
| INP | metal3 | INP track, at M1A's stub |
| INN | metal3 | pad above the input row's centre |
| OUT | metal3 | OUT track |
| VBN | metal3 | pad above the tail row's centre |
| EN | metal1 | pad at the right edge |
| VRAIL | metal1 | rail along the top |
| VSS | metal1 | rail along the bottom |

Each port sits on its own track or pad, with no wire on to the block's edge, because such a wire would only add load.

## Checks

`signoff run -j 2 signoff/ota.toml` ends SIGNOFF PASS in about 4 s of wall time: zero DRC errors in the KLayout and Magic decks, an LVS match of 17 devices and 7 ports, and the row ota_gain_alone met on the extraction at all three corners. Every figure below is from that run, on the extracted layout. The wire capacitances are read from `signoff extract signoff/ota.toml ota`, which gives the same netlist.

| Figure | Value |
|---|---|
| ota.area_um2 | 658.35 |
| ota.wiring_fF | 70.3 |
| wire capacitance on OUT | 6.2 fF (the removed estimate C1 was 3 fF) |
| wire capacitance on mirror | 14.1 fF (C2 was 2 fF), 8.8 fF of it to VRAIL |
| wire capacitance on tail | 7.9 fF (C3 was 2 fF) |
| ota_gain_alone, tt / ss_cold / ff_hot | 36.48 / 36.03 / 36.85 dB (at least 33) |
| OTA current, tt / ss_cold / ff_hot | 378 / 370 / 388 nA |

The row runs benches/ota_gain_alone.sp. VBN comes from a bench bias of 50 nA into a unit nfet_01v8 diode and INN from a bench source of 0.67 V, because the reference is not part of this configuration. OUT drives the pass device's schematic as a subcircuit (build/blocks/pass.spice). A bench divider of ideal resistors closes the loop at DC through a 1 GH inductor, so VOUT sits near 1.20 V with 5 uA of load, and the 1 V test signal enters INP through a 1 F capacitor. The gain at 10 Hz does not see the wire capacitance, and the schematic gives the same figures to 0.01 dB.

The mirror's wire capacitance lies mostly between its gate bar and poly and the n-well on VRAIL. It loads a node that already carries the gates of the four mirror units. OUT's 6.2 fF adds to the pass device's gate capacitance, which the regulator's phase margin row in the whole front end sees.

## Design failures

- The first cut failed metal1's least area (m1.6 in KLayout, met1.6 in Magic) on M5's upper gate contact. That contact is unused, and the generator's pad of 0.29 by 0.23 um is below 0.083 um2 on its own. The script grows it to 0.29 by 0.34 um.

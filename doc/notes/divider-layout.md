# Divider layout

layout/divider.tcl draws the divider in Magic from the kit's device generators and wires it with plain boxes and the kit's via procedures. `make build/layout/divider.gds` runs it in build/layout, where it writes divider.mag and divider.gds. The ports VOUT, FB, TRIM0, TRIM1, TRIM2, TRIM3 and VSS are labelled on metal in the top cell, in that order.

## Schematic in units

The string is redrawn in one unit, the trim segments' 70 um strip, so that every strip of the array is a true unit.

- The top leg R1 to R23 is 23 units (1610 um), in place of four strips of 400 um.
- The fixed bottom leg R24 to R45 is 22 units (1540 um), in place of four strips of 385 um.
- The trim segments keep their 15 units, now R46 to R60, and the switches M1 to M4 are unchanged.
- C1, the estimated 5 fF wire load on FB, is removed.

We compared the two schematics with the signoff deck at tt, `signoff sim signoff/divider.toml divider_step --corner tt --schematic`, the earlier one through the same deck on its own netlist.

| Figure at tt, schematic | Earlier schematic | Unit schematic |
|---|---|---|
| feedback factor at code 8 | 0.56012 | 0.55789 |
| step from code 8 to 9 | 1.581% | 1.575% |
| step into code 1, the smallest | 1.062% | 1.062% |
| step into code 15, the largest | 2.282% | 2.264% |
| current at code 8 | 330.8 nA | 326.7 nA |

The factor at code 8 moves by 0.40%. The steps into codes 14 and 15 exceed 2.0% in both schematics, and the step into code 13 did in the earlier one (2.002%). A binary trim on a fixed unit gives steps that grow as the bottom leg shortens, by a ratio of about 2.1 over this range. We calculated from the unit counts alone that no whole number of units meets 1.0 to 2.0% at every code with the factor within 0.5% of the earlier one. The nearest, 25 and 25 units, gives 0.99 to 1.96%. We kept 23 and 22, which keep the earlier steps.

## Floorplan

| Region | Contents |
|---|---|
| centre | one res_high_po_0p35 array of 62 strips of 70 um (`nx 62`), upright, at a pitch of 0.83 um, with a dummy at each end |
| above and below the array | three rows of jumpers at each end, outside the array's ring |
| below the trim strips | the switch row M1 to M4, one orientation, bottoms aligned |
| bottom | the VSS rail on metal3, and the TRIM pads below it |
| right | a metal3 VSS column from the rail up to the top row |

## Matching

Strips are numbered 0 to 61 from the left. Strips 0 and 61 are dummies, tied to VSS at both ends.

| Strips | Contents |
|---|---|
| 1 to 22 | the bottom leg on odd strips, the top leg on even strips |
| 23 to 37 | the trim segments: 8 units on 23 to 30, 4 on 31 to 34, 2 on 35 and 36, 1 on 37 |
| 38 | the top leg's 23rd unit |
| 39 to 60 | the top leg on odd strips, the bottom leg on even strips |

- The pattern is mirrored about the array's centre, so strip k and strip 61 - k hold the same leg. Only strip 38 has no partner, because its mirror is a trim strip. The trim segments sit at the centre.
- The top leg's centroid lies at strip 30.83, the fixed bottom leg's at 30.50. At code 8 the bottom leg's 29 strips in the string have their centroid at 31.34.
- We calculated the effect of a linear gradient of 1% from one end of the array to the other. It moves the feedback factor at code 8 by 38 ppm and the step from code 8 to 9 by 0.0015 points. With the two legs side by side it would move the factor by 0.21%.

## Wiring

- Each strip ends in the generator's metal1 pads. A strip that joins a strip of its own leg away from it takes a metal1 lead out past the ring to its leg's row.
- The top leg's jumpers run on metal2 along row 1, 1.35 um outside the pads. The bottom leg's jumpers run on metal2 along row 2, 0.8 um further out, and their leads pass under row 1 on metal1. Because each leg's jumpers alternate between the two ends in strip order, no two jumpers on one row overlap.
- The trim strips are neighbours, so their jumpers are metal1 bridges across the pads. FB joins strips 59 and 60 the same way, at the bottom.
- Row 3 carries tap15 at the bottom, on metal2 from strip 1, the bottom leg's last strip, to strip 23. At the top it carries VSS from strip 37, the last trim strip, on metal3 to the column.
- The taps drop on metal1 from the trim strips' bottom bridges to one bar height and fan out to the switch strips below. The switches are generated without a top gate contact (`topc 0`), so both of their strips are reached from above. Each gate takes a via1 at its bottom contact to a metal2 column, which passes under the rail to its TRIM pad.
- Each switch's ring reaches the rail through a via1 and via2 stack at two points. M4's source leaves over its ring on metal1 and drops beside it to the rail.
- The array's ring is local interconnect. Its two sides carry mcon and metal1, the dummies are tied to them at both ends, and the right side joins the column.

## Ports

| Port | Layer | Place |
|---|---|---|
| VOUT | metal1 | pad above strip 2, top left |
| FB | metal1 | pad below strips 59 and 60, bottom right |
| TRIM0 | metal2 | pad below M4 |
| TRIM1 | metal2 | pad below M3 |
| TRIM2 | metal2 | pad below M2 |
| TRIM3 | metal2 | pad below M1 |
| VSS | metal3 | the rail under the switch row |

## Checks

`signoff run -j 2 signoff/divider.toml` ends SIGNOFF PASS in about 5 s: zero DRC errors in the KLayout and Magic decks, an LVS match of 64 devices (the 60 strips and 4 switches, with the two dummies dropped), and the row divider_step met on the extraction at every corner. All figures below are from that run, on the extracted layout. The wire capacitances come from `signoff extract signoff/divider.toml divider`.

| Figure | Value |
|---|---|
| divider.area_um2 | 5028 |
| divider.wiring_fF | 93 |
| wire capacitance on FB | 1.6 fF |
| divider_step, tt / ss_cold / ff_hot | 1.576 / 1.576 / 1.575% |
| feedback factor at code 8, tt | 0.5579 |
| step into code 1 and into code 15, tt | 1.062 and 2.265% |
| current at code 8, tt / ss_cold / ff_hot | 327 / 300 / 362 nA |
| switch on-resistance against its segment at ss_cold, M4 / M3 / M2 / M1 | 0.24 / 0.25 / 0.21 / 0.30% |

The bench benches/divider_step.sp holds VOUT at 1.20 V with a bench source, because the pass device and the OTA are not part of this configuration, and ties each TRIM pin to vdd or VSS. It runs one divider for each of the 16 codes and prints the other steps, the current and the switch ratios as extra figures. At ss_cold, vdd is 1.35 V, so the switch ratios are those of the budget.

The current at code 8 meets the 350 nA budget at tt and ss_cold but not at ff_hot. The earlier schematic draws 366 nA there (`signoff sim` at ff_hot, schematic).

## Cost of the fold

- Area: the 60 strips' resistive bodies cover 1470 um2. The array covers 3923 um2, because of the 0.48 um gaps between strips, the two contact heads of each strip, the dummies and the ring. The jumper rows, the switch row and the rail bring the block to 5028 um2.
- Wire capacitance: the 120 strip ends and their jumpers hold 45 fF between nodes of the string and 46 fF to VSS, and the TRIM lines 3 fF. Most of the first figure is the 1.27 fF between neighbouring pads. FB carries 1.6 fF where C1 estimated 5 fF. The schematic estimated no load on the string's 58 inner nodes, and the extraction now holds 1.0 to 5.9 fF on each, 2.3 fF on average, counting the coupling to neighbouring nodes. The largest are the four taps, whose drops run to the switches.

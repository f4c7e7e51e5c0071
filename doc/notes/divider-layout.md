# Divider layout

layout/divider.tcl draws the divider in Magic from the kit's device generators and wires it with plain boxes and the kit's via procedures. `make build/layout/divider.gds` runs it in build/layout, where it writes divider.mag and divider.gds. The ports VOUT, FB, PGTAP, TRIM0, TRIM1, TRIM2, TRIM3 and VSS are labelled on metal in the top cell, in that order.

## Schematic in units

The string was redrawn in one unit, the trim segments' 70 um strip, so that every strip of the array is a true unit.

- The top leg became 23 units (1610 um), in place of four strips of 400 um.
- The fixed bottom leg became 22 units (1540 um), in place of four strips of 385 um.
- The trim segments kept their 15 units, and the switches M1 to M4 were unchanged.
- C1, the estimated 5 fF wire load on FB, was removed.

We compared the two schematics with the signoff deck at tt, `signoff sim signoff/divider.toml divider_step --corner tt --schematic`, the earlier one through the same deck on its own netlist.

| Figure at tt, schematic | Earlier schematic | Unit schematic |
|---|---|---|
| feedback factor at code 8 | 0.56012 | 0.55789 |
| step from code 8 to 9 | 1.581% | 1.575% |
| step into code 1, the smallest | 1.062% | 1.062% |
| step into code 15, the largest | 2.282% | 2.264% |
| current at code 8 | 330.8 nA | 326.7 nA |

The factor at code 8 moves by 0.40%. The steps into codes 14 and 15 exceed 2.0% in both schematics, and the step into code 13 did in the earlier one (2.002%). A binary trim on a fixed unit gives steps that grow as the bottom leg shortens, by a ratio of about 2.1 over this range. We calculated from the unit counts alone that no whole number of units meets 1.0 to 2.0% at every code with the factor within 0.5% of the earlier one. The nearest, 25 and 25 units, gives 0.99 to 1.96%. We kept 23 and 22, which kept the earlier steps.

## Power-good leg

PGTAP sits above FB, and the power-good leg joins them. The power-good comparator trips where PGTAP reaches VREF, and the loop holds FB at VREF, so PG trips at a share R_lower / (R_lower + R_pg) of the trimmed VOUT. The leg is a copy of the bottom leg at 0.0309 of its resistance, so that the share is 97.0% at every code.

| Part | Devices | Size |
|---|---|---|
| top leg | R1 to R22 | 22 units, VOUT to PGTAP |
| power-good leg, fixed part | R60 | L = 44.60 um, PGTAP to pg15 |
| power-good copies of 8, 4, 2 and 1 units | R61 to R64 | L = 17.27, 8.49, 4.10 and 1.90 um, pg15 to FB |
| power-good switches | M5 to M8, nfet_03v3_nvt, gated by TRIM3 to TRIM0 | W = 4 um, L = 0.5 um, one finger |
| fixed bottom leg | R23 to R44 | 22 units, FB to tap15 |
| trim segments and switches | R45 to R59, M1 to M4 | unchanged |

- The top leg lost its 23rd unit. The power-good leg is 0.90 units at code 8 and takes its place, so the feedback factor at code 8 moves by +0.20% on the schematic. We calculated that keeping 23 units would have moved it by -1.7%.
- A strip's resistance follows its length plus about 0.97 um, the end resistance of its two heads, at all three corners. We found this from single strips of 2, 17, 47 and 70 um simulated at the three corners of benches/blocks/corners.lib. The lengths include it.
- The power-good leg sits at FB's 0.67 V. There an nfet_01v8 with a 1.35 V gate is near threshold, and the native device is not (doc/notes/divider-design-failures.md). Its on-resistance, 0.55 to 0.77 kOhm over the corners (one device of W = 1 um at 0.67 V in the same deck, scaled to 4 um), is 32% of the one-unit copy. Each copy is therefore 0.68 um longer, the on-resistance in strip length, and the fixed part is 4 x 0.68 um shorter, so the copy less its switch matches the scaled segment.
- The top leg carries one unit less, so the step between codes 8 and 9 falls from 1.576% to 1.506% (both extracted, tt).

`make blocks` runs benches/blocks/divider_powergood.sp at tt. It holds VOUT at 1.20 V with a source and prints the share V(FB)/V(PGTAP) at every code. For ss_cold and ff_hot we ran copies of it with the corner's three lines changed. The figures are from the schematic.

| Corner | Least share | Largest share | Feedback factor at code 8 |
|---|---|---|---|
| tt | 97.000% (code 0) | 97.026% (code 15) | 0.55900 |
| ss_cold | 96.999% (code 0) | 97.034% (code 15) | 0.55902 |
| ff_hot | 97.001% (code 0) | 97.032% (code 15) | 0.55894 |

The share rises by at most 0.04% from code 0 to code 15, because the four switches' on-resistance lies a little under the compensation.

## Floorplan

| Region | Contents |
|---|---|
| centre | one res_high_po_0p35 array of 61 strips of 70 um (`nx 61`), upright, at a pitch of 0.83 um, with a dummy at each end |
| above and below the array | three rows of jumpers at each end, outside the array's ring |
| below the trim strips | the switch row, M1 to M4 and then the native switches M5 to M8, one orientation, bottoms aligned |
| bottom | the VSS rail on metal3, the TRIM pads below it and the native gates' rows below the pads |
| right of the array | a metal3 VSS column from the rail up to the top row |
| right of the column | the five power-good strips, upright, bottoms aligned with the array's, at a pitch of 2.0 um |
| between the array and the switch row | five metal2 rows, one for each power-good node |

## Matching

Strips are numbered 0 to 60 from the left. Strips 0 and 60 are dummies, tied to VSS at both ends.

| Strips | Contents |
|---|---|
| 1 to 22 | the bottom leg on odd strips, the top leg on even strips |
| 23 to 37 | the trim segments: 8 units on 23 to 30, 4 on 31 to 34, 2 on 35 and 36, 1 on 37 |
| 38 to 59 | the top leg on even strips, the bottom leg on odd strips |

- The pattern is mirrored about the array's centre, strip 30, so strip k and strip 60 - k hold the same leg. The trim segments sit at the centre. The top leg's 23rd strip, which had no partner, is gone.
- Both legs now have their centroid at strip 30.
- The power-good strips stand outside the array. A gradient between them and the array moves R_pg against R_lower, and a 10% error in R_pg moves the share by only 0.3%.

## Wiring

- Each strip ends in the generator's metal1 pads. A strip that joins a strip of its own leg away from it takes a metal1 lead out past the ring to its leg's row.
- The top leg's jumpers run on metal2 along row 1, 1.35 um outside the pads. The bottom leg's jumpers run on metal2 along row 2, 0.8 um further out, and their leads pass under row 1 on metal1. Because each leg's jumpers alternate between the two ends in strip order, no two jumpers on one row overlap.
- The trim strips are neighbours, so their jumpers are metal1 bridges across the pads.
- Row 3 carries tap15 at the bottom, on metal2 from strip 1, the bottom leg's last strip, to strip 23. At the top it carries VSS from strip 37, the last trim strip, on metal3 to the column.
- PGTAP leaves strip 58 at the top along row 1, crosses the column and runs down on metal2 to the top of the first power-good strip.
- The power-good strips join at the bottom by metal1 bridges (pg15, pg3) and at the top by metal1 bends over the taller strip's ring (pg7, pg1). Each node drops between the strips to its own metal2 row, the node furthest right on the lowest row, so that no row crosses another node's drop. From the rows, metal1 drops reach the native switches from above. FB joins strip 59, the last power-good strip and M8 on the lowest row.
- The taps drop on metal1 from the trim strips' bottom bridges to one bar height and fan out to the switch strips below. All eight switches are generated without a top gate contact (`topc 0`), so both of their strips are reached from above. Each gate takes a via1 at its bottom contact to a metal2 column. M1 to M4's columns pass under the rail to their TRIM pads. M5 to M8's columns pass under the rail to metal1 rows below the pads, which meet the TRIM pads' columns extended down.
- Each switch's ring reaches the rail through a via1 and via2 stack at two points. M4's source leaves over its ring on metal1 and drops beside it to the rail.
- The array's ring is local interconnect. Its two sides carry mcon and metal1, the dummies are tied to them at both ends, and the right side joins the column. The power-good strips' rings are joined by local interconnect near the bottom and tied by mcon and metal1 to the column.

## Ports

| Port | Layer | Place |
|---|---|---|
| VOUT | metal1 | pad above strip 2, top left |
| FB | metal1 | pad below strip 59, under the metal2 rows |
| PGTAP | metal2 | pad above the first power-good strip, top right |
| TRIM0 | metal2 | pad below M4 |
| TRIM1 | metal2 | pad below M3 |
| TRIM2 | metal2 | pad below M2 |
| TRIM3 | metal2 | pad below M1 |
| VSS | metal3 | the rail under the switch row |

## Checks

`signoff run -j 2 signoff/divider.toml --out build/divider/run3` ends SIGNOFF PASS in about 6 s: zero DRC errors in the KLayout and Magic decks, an LVS match of 72 devices and 8 ports (the 64 strips and 8 switches, with the two dummies dropped), and the row divider_step met on the extraction at every corner. All figures below are from that run, on the extracted layout. The wire capacitances are read from the run's extracted netlist.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| divider_step, step from code 8 to 9 | 1.506% | 1.505% | 1.505% |
| feedback factor at code 8 | 0.5590 | 0.5590 | 0.5589 |
| step into code 1 and into code 15 | 1.011 and 2.174% | 1.010 and 2.173% | 1.010 and 2.174% |
| power-good share, least and largest over the codes | 97.000 and 97.032% | 96.999 and 97.040% | 97.001 and 97.039% |
| current at code 8 | 327 nA | 301 nA | 362 nA |
| trim switch on-resistance against its segment, M4 / M3 / M2 / M1 | 0.23 / 0.25 / 0.20 / 0.26% | 0.24 / 0.25 / 0.21 / 0.30% | 0.22 / 0.19 / 0.15 / 0.16% |

| Figure | Value |
|---|---|
| divider.area_um2 | 6113 |
| divider.wiring_fF | 133 |
| wire capacitance on FB | 6.4 fF |
| wire capacitance on PGTAP | 5.0 fF |

The bench benches/divider_step.sp holds VOUT at 1.20 V with a bench source, because the pass device and the OTA are not part of this configuration, and ties each TRIM pin to vdd or VSS. It runs one divider for each of the 16 codes and prints the other steps, the power-good share, the current and the switch ratios as extra figures. At ss_cold, vdd is 1.35 V, so the switch ratios are those of the budget.

The current at code 8 meets the 350 nA budget at tt and ss_cold but not at ff_hot, as before the power-good leg.

## Cost of the fold

- Area: the 59 strips' resistive bodies cover 1446 um2. The array covers 3861 um2, because of the 0.48 um gaps between strips, the two contact heads of each strip, the dummies and the ring. The jumper rows, the switch row, the power-good strips, their rows and the rail bring the block to 6113 um2. The block grew by 1085 um2 with the power-good leg, most of it the band about 11 um wide that the strips and PGTAP's column take beside the array's full height.
- Wire capacitance: the strip ends and their jumpers hold 52 fF between nodes of the string and 68 fF to VSS, and the TRIM lines 13 fF. FB carries 6.4 fF, where it carried 1.6 fF before it gained the lowest metal2 row. The extraction holds 1.0 to 9.9 fF on each of the string's 61 inner nodes, 2.6 fF on average, counting the coupling to neighbouring nodes. The largest are the four power-good nodes, whose rows run to the switch row.

# Reference layout

layout/reference.tcl draws the reference in Magic from the kit's device generators and wires it with plain boxes and the kit's via procedures. `make build/layout/reference.gds` runs it in build/layout, where it writes reference.mag and reference.gds. The ports VRAIL, VREF, VBN and VSS are labelled on metal in the top cell, in that order.

## Floorplan

| Region | Contents |
|---|---|
| bottom | the VSS rail and the four signal tracks START, VBN, NET and RAW, all on metal3 |
| middle band, left | the six diode segments M14 to M19 stacked, the unit row, the cascode M13 under the middle of the row, the start-up pull-down M26 |
| middle band, right | the mirror row (dummy, M11, M10, M12, dummy), the pull-ups M20 to M23 above its first four columns, the discharge device M27 above the right dummy, and the VRAIL rail over their rings |
| top left | C1 as two 30 x 17.065 um MIM units in one column |
| top | the R1 bank of eight 162.5 um strips, and above it the filter bank of 48 strips of 168.335 um, both turned on their sides |

All PMOS devices sit in one n-well on VRAIL. The mirror and pull-up rings abut and merge, and M27's well is joined to the right dummy's by a painted n-well bridge. Every NMOS ring and both bank rings reach VSS through metal, so no terminal relies on the substrate.

## Matching

- The unit row holds a dummy, M2 to M5, M1, M6 to M9 and a dummy, all in one orientation with the rings abutting. M1 sits at the centre with four units on each side. The nine gates share one bottom gate bar on VBN. The start-up sinks M24 and M25 follow beyond the right dummy with a bar of their own.
- The mirror units M11, M10 and M12 stand in one row in one orientation, with a dummy tied whole to VRAIL at each end. One bottom gate bar carries NET across the three.
- The six diode segments lie side by side in one orientation. Metal2 jumpers join neighbouring segments at alternate ends, and the RAW gate line runs down their middle.
- R1's eight strips lie side by side in one bank. Each of R1 to R4 is two strips, R1 the two next to SOURCE.
- The filter R5 to R12 is 48 strips of one width and length, chained by metal1 jumpers at alternate ends, six strips to each resistor. The chain starts at RAW on the lowest strip and ends at VREF on the top strip, both at the left end next to C1.

LVS merges the series strips before it compares sizes. The extracted netlist of the last run below holds the filter as 48 strips of 168.34 um, 8080.3 um against the schematic's 8080 um. A check run of `signoff run --only lvs` with R5 set to 900 um in a copy of the netlist failed with "XR5 is res_high_po W=0.35 L=7970 in the schematic and W=0.35 L=8080.3 in the layout", so the totals are really compared.

## Wiring

- Metal1 stays inside the rows. It carries the gate bars, the ties of the dummies, the joins of the rings, the pull-up chain and the resistor jumpers.
- Every terminal that leaves its device drops to its track on a metal2 column and meets it through via2. SOURCE runs on a metal2 strap above the unit row to R1, and DRAIN on a strap below it to the cascode's sources.
- RAW rises on one metal2 line from its track through the diode stack to the filter's lowest strip. The pull-ups' gate bar joins it through M12's drain column.
- Metal3 carries the 2 um VSS rail, the 0.5 um tracks at 1.6 um pitch and the 2 um VRAIL rail. C1's bottom plate reaches the VSS rail on metal3 at the left edge, and the bank rings join it there.
- Metal4 carries VREF from the filter's top strip down to C1's top plate, and from M27's source along the band to the same plate.

| Port | Layer | Where |
|---|---|---|
| VRAIL | metal3 | rail over the PMOS rings |
| VREF | metal4 | C1's top plate |
| VBN | metal3 | VBN track |
| VSS | metal3 | bottom rail |

## Schematic changes

- The estimated wire loads C2 to C7 are removed, because the extraction holds the real ones.
- C1 is two units of 30 x 17.065 um (MF=2) instead of one 32 x 32 um plate. The kit's generator stops at 30 um a side. The plate area stays 1024 um2, and the perimeter grows by 60 um.
- M13 keeps W = 16 um but has four fingers (nf=4), as drawn, so that it is as short as the unit row and its junction areas follow the layout.
- A text beside the filter names the strips that make each resistor.

## Checks

`signoff run -j 2 signoff/reference.toml` ends SIGNOFF PASS in 7 s of wall time, with zero DRC errors in the KLayout and Magic decks and an LVS match of 40 devices and 4 ports. Every figure in the table comes from that run, on the extracted layout.

| Figure | Value |
|---|---|
| reference.area_um2 | 14782 |
| reference.wiring_fF | 489 |
| reference_temp, tt / ss_cold / ff_hot | 0.911 / 0.909 / 1.016 % (at most 1.2) |
| VREF at 27 C, tt / ss_cold / ff_hot | 0.659 / 0.684 / 0.640 V |

The row reference_temp runs benches/reference_temp.sp, a DC sweep of the temperature from 0 to 70 C with the rail at the corner's vdd and the reference alone. The sweep starts from an operating point at 0 C, so the deck prints VREF at 27 C and prints the drift only while VREF there lies between 0.6 and 0.75 V. A reference that has not started leaves the row with no figure, which fails it.

## Wire capacitance and the fold

The per-net figures come from the netlist of the same run, which `signoff extract signoff/reference.toml reference` also writes to build/extracted/reference.spice.

| Net | Extracted wiring | Removed estimate |
|---|---|---|
| NET | 58.3 fF | 2 fF |
| VBN | 40.5 fF | 2 fF |
| RAW | 96.4 fF | 2 fF |
| START | 20.2 fF | 2 fF |
| SOURCE | 10.3 fF | 2 fF |
| DRAIN | 12.5 fF | 2 fF |
| the filter's 47 joints together | 47.5 fF | none |
| R1's 7 joints together | 7.3 fF | none |

Most of NET and RAW lies inside the generated devices, in the gate contact bars that run along their long gates. Extracted alone by Magic, each mirror unit's gate has 9.6 fF to its n-well, each pull-up's 8.9 fF to its n-well and each diode segment's 3.9 fF to the substrate. That is 29 fF of NET and 59 fF of RAW. Of VREF's 116.2 fF, 90.8 fF is C1's own fringe between its plates, as Magic extracts the generated pair alone. Of VRAIL's 214.3 fF, 128 fF is to VSS, mostly the n-well over the substrate, and most of the rest is the gate bars named above.

The fold costs the filter bank 7030 um2 (173.6 by 40.5 um, its ring included), 2.5 times the 2828 um2 of its poly, for the 0.83 um strip pitch and the heads at both ends of each strip. R1's bank takes 1223 um2. The two banks are 56% of the block. The fold's wire capacitance is the 54.8 fF on the joints, about 1 fF per joint, where the schematic had none. That is small beside C1 and does not move the DC row.

## Traps met while drawing

Magic's DRC on the unflattened cell found these before the first `signoff run`, which then passed.

- Magic refuses rings that overlap partially between subcells. M27 first sat on the right dummy's ring and the filter bank on R1's ring. M27 now stands 0.55 um above the dummy with an n-well bridge, and the filter bank 0.5 um above R1 with a metal1 join of the two ring sides.
- The metal1 on abutting rings stops 0.05 um short of its neighbour's. A bar along each row and the bank join close the gaps.
- C1's top plate takes metal4 only at the generator's stubs near x = 15.3 um. A route that ended 0.3 um short of the plate's edge broke met4.5b.
- A via2 and via3 stack leaves too little metal3 (met3.6), so each stack gets a 0.6 um metal3 pad.
- The unflattened check still reports mcon.2 where abutting rings meet, as it does for the clamp. The check of the flattened GDS in `signoff run` reports none.

# Reference layout

layout/reference.tcl draws the reference in Magic from the kit's device generators and wires it with plain boxes and the kit's via procedures. `make build/layout/reference.gds` runs it in build/layout, where it writes reference.mag and reference.gds. The ports VRAIL, VREF, RAW, VBN, ENABLE and VSS are labelled on metal in the top cell, in that order.

## Floorplan

| Region | Contents |
|---|---|
| bottom | the VSS rail and the four signal tracks START, VBN, NET and RAW, all on metal3, and left of the diode stack the short tracks ENABLE and DISABLE at the heights of START and VBN |
| middle band, far left | the enable switches M28 to M32 under the VREF band, in three columns with NMOS below and PMOS above |
| middle band, left | the six diode segments M14 to M19 stacked, the unit row, the cascode M13 under the middle of the row, the kick capacitor C8 below the row's right half, partly over the cascode, the start-up pull-down M26 |
| middle band, right | the mirror row (dummy, M11, M10, M12, dummy), the start-up pull-up M20 above its first column, the discharge device M27 above the right dummy, and the VRAIL rail over their rings |
| top left | C1 as two 30 x 17.065 um MIM units in one column |
| top | the R1 bank of eight 162.5 um strips, and above it the filter bank of 48 strips of 168.335 um, both turned on their sides |

All PMOS devices of the core sit in one n-well on VRAIL. M29 and M31 each have an n-well of their own, tied to VRAIL through their rings. The mirror and pull-up rings abut and merge, and M27's well is joined to the right dummy's by a painted n-well bridge. Every NMOS ring and both bank rings reach VSS through metal, so no terminal relies on the substrate.

## Matching

- The unit row holds a dummy, M2 to M5, M1, M6 to M9 and a dummy, all in one orientation with the rings abutting. M1 sits at the centre with four units on each side. The nine gates share one bottom gate bar on VBN. The start-up sink M24 follows beyond the right dummy with a bar of its own.
- The mirror units M11, M10 and M12 stand in one row in one orientation, with a dummy tied whole to VRAIL at each end. One bottom gate bar carries NET across the three.
- The six diode segments lie side by side in one orientation. Metal2 jumpers join neighbouring segments at alternate ends, and the RAW gate line runs down their middle.
- R1's eight strips lie side by side in one bank. Each of R1 to R4 is two strips, R1 the two next to SOURCE.
- The filter R5 to R12 is 48 strips of one width and length, chained by metal1 jumpers at alternate ends, six strips to each resistor. The chain starts at FILTER0 on the lowest strip and ends at VREF on the top strip, both at the left end next to C1.

LVS merges the series strips before it compares sizes. The extracted netlist of the last run below holds the filter as 48 strips of 168.34 um, 8080.3 um against the schematic's 8080 um. A check run of `signoff run --only lvs` with R5 set to 900 um in a copy of the netlist failed with "XR5 is res_high_po W=0.35 L=7970 in the schematic and W=0.35 L=8080.3 in the layout", so the totals are really compared.

## Wiring

- Metal1 stays inside the rows. It carries the gate bars, the ties of the dummies, the joins of the rings and the resistor jumpers.
- Every terminal that leaves its device drops to its track on a metal2 column and meets it through via2. SOURCE runs on a metal2 strap above the unit row to R1, and DRAIN on a strap below it to the cascode's sources.
- RAW rises on one metal2 line from its track through the diode stack to M14's gate. M12's drain drops to it on its own column. The RAW track continues left to the switch pair.
- M20's gate bar drops to VSS through the left mirror dummy's middle.
- FILTER0 leaves the switch pair on a metal2 column, crosses above the diode stack on a strap at y = 22.4 um and rises on the old RAW line to the filter's lowest strip.
- DISABLE runs from the inverter to M30's gate on its track and to M29's gate on a metal2 strap over the group.
- Metal3 carries the 2 um VSS rail, the 0.5 um tracks at 1.6 um pitch and the 2 um VRAIL rail. A 0.5 um metal3 strip continues the VRAIL rail over the unit row to the rings of M29 and M31. C1's bottom plate reaches the VSS rail on metal3 at the left edge, and the bank rings join it there.
- C8's bottom plate rises on metal3 to the VRAIL strip, and its top plate drops on metal4 to the START track through a via3.
- Metal4 carries VREF from the filter's top strip down to C1's top plate, and from M27's source along the band to the same plate. M30's drain reaches the band through a via stack.

| Port | Layer | Where |
|---|---|---|
| VRAIL | metal3 | rail over the PMOS rings |
| VREF | metal4 | C1's top plate |
| RAW | metal3 | RAW track |
| VBN | metal3 | VBN track |
| ENABLE | metal3 | ENABLE track, left of the diode stack |
| VSS | metal3 | bottom rail |

## Schematic changes

- The estimated wire loads C2 to C7 are removed, because the extraction holds the real ones.
- C1 is two units of 30 x 17.065 um (MF=2) instead of one 32 x 32 um plate. The kit's generator stops at 30 um a side. The plate area stays 1024 um2, and the perimeter grows by 60 um.
- M13 keeps W = 16 um but has four fingers (nf=4), as drawn, so that it is as short as the unit row and its junction areas follow the layout.
- A text beside the filter names the strips that make each resistor.
- RAW and ENABLE became ports, and the enable switches below were added.

## Enable switches

While ENABLE is low the soft-start capacitor C1 is emptied, so that each turn-on of the regulator starts VREF from zero as at power-up. A shunt on VREF alone would draw RAW/8 MOhm out of the diode node, so a series switch also opens the filter from RAW.

| Device | Type | W / L (um) | Between | Gate | Reason |
|---|---|---|---|---|---|
| M28 | nfet_01v8_lvt | 0.42 / 0.25 | RAW, FILTER0 | ENABLE | series switch. The least length that leaves room for a via on each strip |
| M29 | pfet_01v8_lvt | 0.42 / 0.35 | RAW, FILTER0 | DISABLE | series switch, the kit's least length. It carries the conduction at ss_cold and a 1.27 V rail, where M28 is almost off |
| M30 | nfet_01v8 | 0.42 / 1 | VREF, VSS | DISABLE | shunt. Standard threshold and 1 um length keep its leakage near 1 pA at ff_hot |
| M31, M32 | pfet_01v8, nfet_01v8 | 0.42 / 1 | VRAIL, DISABLE, VSS | ENABLE | inverter for DISABLE. ENABLE moves fast, so the long-channel pair draws no standing current |

The switch pair carries no DC current once VREF has settled, so its resistance only adds to the filter's 8 MOhm. Alone at ss_cold, 0 C, a 1.27 V rail and RAW at 0.685 V, M29 conducts as 0.21 MOhm and M28 as 3.0 MOhm (an operating point of the pair with 1 mV across it, schematic models).

benches/blocks/reference_enable.sp checks the switches. It starts from the operating point with ENABLE high, takes ENABLE low at 20 us and high again at 120 us with 100 ns edges, and loads VREF with 20 fF and RAW with 10 fF. The deck names tt. The other corners were run from copies with the corner, temperature and rail changed, in a scratch folder. The table gives the extracted layout at commit 1d9d5a7 (netlist from `signoff extract signoff/reference.toml reference`), with the schematic in brackets.

| Figure | tt, 1.40 V | ss_cold, 1.35 V | ss_cold, 1.27 V | ff_hot, 1.95 V |
|---|---|---|---|---|
| RAW minus VREF, ENABLE high, DC | -0.03 uV (-0.03) | 0.17 uV (0.18) | 0.89 uV (0.90) | 5.8 uV (5.8) |
| RAW at the end of the low phase, from its ENABLE-high value | -0.0001% (-0.00009) | 0.000005% (0.00001) | 0.00007% (0.00007) | -0.003% (-0.003) |
| largest RAW excursion while ENABLE falls | 0.58% (0.28) | 0.56% (0.20) | 0.51% (0.22) | 1.00% (0.75) |
| time until RAW is back within 0.1% | 2.12 us (0.21) | 0.47 us (0.21) | 0.51 us (0.16) | 2.20 us (0.32) |
| VREF below 10 mV after ENABLE falls | 0.25 us (0.23) | 0.30 us (0.29) | 0.33 us (0.32) | 0.17 us (0.17) |
| soft start, VREF to 63.2% of RAW | 28.5 us (26.9) | 36.7 us (34.9) | 37.0 us (35.1) | 21.8 us (20.4) |
| soft start, VREF to 99% of RAW | 117.8 us (110.9) | 147.0 us (139.3) | 148.4 us (140.5) | 93.1 us (86.9) |
| RAW's dip after ENABLE rises | 44.1% (50.8) | 49.9% (57.3) | 50.1% (57.3) | 37.8% (43.0) |
| time until RAW is back within 0.1% after ENABLE rises | 138.2 us (130.0) | 172.1 us (162.9) | 173.5 us (164.2) | 109.6 us (102.2) |

The old schematic, without switches, started its soft start with the core running and C1 empty (an operating point with VREF held at zero, then a transient) and reached 63.2% of RAW in 26.3, 34.1 and 20.0 us and 99% in 110.2, 137.4 and 86.5 us at tt, ss_cold and ff_hot. Its RAW fell to 0.393 V at tt in the same start. The switched soft start on the schematic is within 2% of these times.

- RAW dips at every turn-on, as it did at power-up before. The empty filter draws about 80 nA from RAW, more than the diode's 50 nA, until VREF has risen. Before the start-up change the dip was 35.2% at tt (40.1% on the schematic), because the old pull-up, gated by RAW, drew extra mirror current from NET while RAW was low. The rail comparator therefore sees a low reference for the first 100 to 170 us of each burst, which only delays a turn-off.
- The excursion while ENABLE falls is charge from the switch pair's gates and from FILTER0 falling behind the opened pair. In the layout about 0.24 fF of wiring from ENABLE and 0.46 fF from FILTER0 reach RAW, where the extraction puts 47.5 fF. It lasts about 1 us.
- At power-up with ENABLE tied to the rail, benches/blocks/reference_startup.sp settles in 114.5, 882.9, 716.9 and 113.9 us in its fast, slow, sag and zero cases on the schematic at tt (`make blocks` deck at commit 1d9d5a7).

## Checks

`signoff run -j 2 signoff/reference.toml` at commit 1d9d5a7 ends SIGNOFF PASS in about 6 s of wall time, with zero DRC errors in the KLayout and Magic decks and an LVS match of 42 devices and 6 ports. Every figure in the table comes from that run, on the extracted layout.

| Figure | Value |
|---|---|
| reference.area_um2 | 14782 |
| reference.wiring_fF | 477 |
| reference_temp, tt / ss_cold / ff_hot | 0.910 / 0.908 / 1.069 % (at most 1.2) |
| VREF at 27 C, tt / ss_cold / ff_hot | 0.659 / 0.684 / 0.640 V |

The switches fit in the space left of the diode stack, so the area did not change.

The row reference_temp runs benches/reference_temp.sp, a DC sweep of the temperature from 0 to 70 C with the rail at the corner's vdd and the reference alone. The sweep starts from an operating point at 0 C, so the deck prints VREF at 27 C and prints the drift only while VREF there lies between 0.6 and 0.75 V. A reference that has not started leaves the row with no figure, which fails it.

## Wire capacitance and the fold

The per-net figures come from the netlist of the same run, which `signoff extract signoff/reference.toml reference` also writes to build/extracted/reference.spice.

| Net | Extracted wiring | Removed estimate |
|---|---|---|
| NET | 59.2 fF | 2 fF |
| VBN | 40.6 fF | 2 fF |
| RAW | 47.5 fF | 2 fF |
| START | 24.2 fF | 2 fF |
| SOURCE | 11.1 fF | 2 fF |
| DRAIN | 14.7 fF | 2 fF |
| FILTER0 | 4.5 fF | none |
| DISABLE | 6.1 fF | none |
| ENABLE | 6.7 fF | none |
| the filter's 47 joints together | 47.5 fF | none |
| R1's 7 joints together | 7.3 fF | none |

Most of NET and RAW lies inside the generated devices, in the gate contact bars that run along their long gates. Extracted alone by Magic, each mirror unit's gate has 9.6 fF to its n-well and each diode segment's 3.9 fF to the substrate. That is 29 fF of NET and 23 fF of RAW. Of VREF's 117.3 fF, 90.8 fF is C1's own fringe between its plates, as Magic extracts the generated pair alone. Of VRAIL's 198.7 fF, 138 fF is to VSS, mostly the n-well over the substrate, 34 fF is the mirror's gate bar on NET and 10 fF is C8's edge to START.

The fold costs the filter bank 7030 um2 (173.6 by 40.5 um, its ring included), 2.5 times the 2828 um2 of its poly, for the 0.83 um strip pitch and the heads at both ends of each strip. R1's bank takes 1223 um2. The two banks are 56% of the block. The fold's wire capacitance is the 54.8 fF on the joints, about 1 fF per joint, where the schematic had none. That is small beside C1 and does not move the DC row.

## Traps met while drawing

Magic's DRC on the unflattened cell found these before the first `signoff run`, which then passed.

- Magic refuses rings that overlap partially between subcells. M27 first sat on the right dummy's ring and the filter bank on R1's ring. M27 now stands 0.55 um above the dummy with an n-well bridge, and the filter bank 0.5 um above R1 with a metal1 join of the two ring sides.
- The metal1 on abutting rings stops 0.05 um short of its neighbour's. A bar along each row and the bank join close the gaps.
- C1's top plate takes metal4 only at the generator's stubs near x = 15.3 um. A route that ended 0.3 um short of the plate's edge broke met4.5b.
- A via2 and via3 stack leaves too little metal3 (met3.6), so each stack gets a 0.6 um metal3 pad.
- The unflattened check still reports mcon.2 where abutting rings meet, as it does for the clamp. The check of the flattened GDS in `signoff run` reports none.
- A generated device shorter than about 0.35 um leaves its unused gate contact with less metal1 than met1.6 allows (0.083 um2). The first run failed both decks on M28's top and M29's bottom contact, and each contact now grows away from the strips.
- At L = 0.15 um the strip vias of a nfet_01v8_lvt come 0.08 um apart on metal1, so M28 is 0.25 um long. Its gate via sits 0.55 um below the device's centre instead of 0.485 um, clear of the strip vias on metal2.

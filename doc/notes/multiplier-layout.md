# Multiplier layout

layout/multiplier.tcl draws the two-stage multiplier with the kit's generators in Magic, and `make layout` writes build/layout/multiplier.mag and multiplier.gds. The drawn block measures 7346.9 um2 (the lvs figure multiplier.area_um2 of `signoff run -j 2 signoff/multiplier.toml`), and the five 27 x 27 um capacitors take most of it.

## Floorplan

- The four diodes stand in one row at the bottom, all in the same orientation. D1 sits in the substrate inside its own guard ring, which ties it to VSS. D2 has its own deep n-well. D3 and D4 share one deep n-well, split into two p-wells by an n-well divider as wide as the ring. Every diode has the same spacing of 0.97 um from its guard ring to the n-well around it.
- Each diode's guard ring ties its p-well to its anode. The two drain stripes join both rows of gate contacts and the guard ring in metal1. The three source stripes meet in a metal2 strap.
- Five node tracks in metal3 run above the diodes (N1, N2, N3, VRAIL and VSS from the bottom). The diodes rise to them in metal2 and the capacitors' top plates drop to them in metal4.
- The capacitors stand in one row in the order C2, C1, C3, C4, C5. C1 is mirrored, so C1 and C3 are mirror images about the metal3 feed between their bottom plates, and RF_IN, labelled at the middle of that feed, reaches both by equal paths. The bottom plates of C2, C4 and C5 meet the VSS track directly.
- The ring of each deep n-well has a metal1 pad of its own, labelled as a port, and is tied to nothing inside the layout.

## Ports

| Port | Layer | Tied to, outside the layout |
|---|---|---|
| RF_IN | metal3 | the L-match |
| VRAIL | metal3 | the rail |
| VSS | metal3 | ground |
| N1, N2, N3 | metal3 | the wells leaf |
| DNW2 | metal1 | N2 |
| DNW4 | metal1 | VRAIL |

spice/hagrect.spice and the pump deck make the two well ties. A ring tied to the wrong node inside the layout is then a short between two ports, which LVS reports.

## Well junctions

The script prints the drawn wells. Each p-well ends at the inner edge of the n-well ring or divider, 1.03 um inside the deep n-well.

| Junction | Area (um2) | Perimeter (um) |
|---|---|---|
| D2's p-well to DNW2 | 42.5 | 27.0 |
| D3's p-well to DNW4 | 42.6 | 27.0 |
| D4's p-well to DNW4 | 42.5 | 27.0 |
| DNW2 to substrate | 74.6 | 35.3 |
| DNW4 to substrate | 142.6 | 48.1 |

The wells leaf (xschem/wells.sch) carries these as the kit's pw2dn and ps2dn junctions, with the junction capacitance set to zero, because the extraction already holds it. Magic extracts 6.2 fF from N1 to DNW2 and 11.8 fF from DNW2 to VSS, for example.

The block deck benches/blocks/multiplier_wells.sp (tt, -8 dBm, extracted multiplier) puts each junction's conduction at 0.11 fC a cycle forward in D2's and D4's p-wells and below 2e-6 fC in reverse, against 34.6 fC a cycle of pump charge at 1.40 V.

## Sign-off

signoff/multiplier.toml holds the drawn multiplier, the wells leaf as an included subcircuit, the three corners and the efficiency row. A whole run (`signoff run -j 2 signoff/multiplier.toml`) ends SIGNOFF PASS in 12 s of wall time, with zero DRC errors in both decks and an LVS match.

The planted layout fault (tests/faults/multiplier_well_ring_on_n3.patch) ties the ring of DNW4 to N3 inside the layout. The same run reports it caught by lvs:multiplier, as the ports N3 and DNW4 shorted.

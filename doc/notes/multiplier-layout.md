# Multiplier layout

layout/multiplier.tcl draws the two-stage multiplier with the kit's generators in Magic, and `make layout` writes build/layout/multiplier.mag and multiplier.gds. The drawn block measures 7346.9 um2 (the lvs figure multiplier.area_um2 of `signoff run -j 2 signoff/multiplier.toml`), and the five 27 x 27 um capacitors take most of it.

## Floorplan

- The four diodes stand in one row at the bottom, all in the same orientation. D1 and D2 each have a deep n-well of their own. D3 and D4 share one deep n-well, split into two p-wells by an n-well divider as wide as the ring. Every diode has the same spacing of 0.97 um from its guard ring to the n-well around it, and the deep n-wells keep 6.5 um apart.
- The guard rings of D2 to D4 tie each p-well to its diode's anode. D1's guard ring taps its p-well as the port PW1, and D1's drain stripes stop 0.28 um short of the ring. The two drain stripes join both rows of gate contacts and the guard ring in metal1. The three source stripes meet in a metal2 strap.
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
| PW1 | metal1 | VSS |
| DNW1 | metal1 | VSS |
| DNW2 | metal1 | N2 |
| DNW4 | metal1 | VRAIL |

spice/hagrect.spice and the pump deck make the well ties. A ring tied to the wrong node inside the layout is then a short between two ports, which LVS reports.

## Well junctions

The script prints the drawn wells. Each p-well ends at the inner edge of the n-well ring or divider, 1.03 um inside the deep n-well.

| Junction | Area (um2) | Perimeter (um) |
|---|---|---|
| D1's p-well to DNW1 | 42.5 | 27.0 |
| D2's p-well to DNW2 | 42.6 | 27.0 |
| D3's p-well to DNW4 | 42.6 | 27.0 |
| D4's p-well to DNW4 | 42.6 | 27.0 |
| DNW1 to substrate | 74.6 | 35.3 |
| DNW2 to substrate | 74.6 | 35.3 |
| DNW4 to substrate | 142.6 | 48.1 |

The wells leaf (xschem/wells.sch) carries these as the kit's pw2dn and ps2dn junctions, with the junction capacitance set to zero, because the extraction already holds it. Magic extracts 6.2 fF from N1 to DNW2 and 11.8 fF from DNW2 to VSS, for example.

The block deck benches/blocks/multiplier_wells.sp (tt, -8 dBm, extracted multiplier with D1 in its own well) puts the forward conduction of D2's and D4's p-well junctions at 0.115 fC a cycle each and every reverse conduction below 2e-6 fC, against 34.9 fC a cycle of pump charge at 1.35 V. D1's two junctions have no bias, since both sides are on VSS.

## Substrate injection of D1

D1's cathode N1 falls below VSS on every cycle. While D1 sat in the substrate, its n+ diffusions on N1 injected electrons into the substrate, where SPICE has no collector for them and the nearest well (DNW2) lay about 5 um away. D1 now sits in a p-well of its own (PW1) inside a deep n-well of its own (DNW1), and both are tied to VSS at the top level. The well collects what the n+ injects, and the charge returns to VSS as D1's own current. Tied to VRAIL instead, the well would have drawn that current from the rail.

The stress bench prints substrate_forward_v, the largest forward bias of any diffusion whose body is the substrate over the last 100 cycles at +10 dBm. A body counts as the substrate where the device's own subcircuit names it VSS, so D1, whose body is the port PW1, is left out. We ran it on both designs with `signoff sim signoff/hagrect.toml stress --corner CORNER` (multiplier and clamp extracted, the other blocks as schematics).

| Design | tt | ss_cold | ff_hot |
|---|---|---|---|
| D1 in the substrate | 0.813 V (N1) | 0.842 V (N1) | 0.770 V (N1) |
| D1 in DNW1 | 0.0005 V (the reference's start-up node) | not run | not run |

The project row substrate_forward holds the figure to 0.3 V at every corner, and the full run gives the other two corners with all blocks extracted. The largest terminal-pair voltage stayed 1.727 V at tt. The well adds no area, because the capacitor row sets the block's outline.

## Vertical PNPs of the isolated p-wells

D2's p-well (on N1) and D4's (on N3) forward-bias into their deep n-wells while their diodes conduct. Each p-well is then the emitter of a vertical PNP whose base is the deep n-well and whose collector is the substrate. The wells leaf returns the whole junction current to the deep n-well's node, while the PNP sends a share alpha of it to VSS, where it is lost from the pump.

The kit has no model of that device, so we bound alpha with the kit's vertical PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40) at the same emitter current density, in the block deck benches/blocks/well_pnp_gain.sp (tt, base 0.70 V above the collector). The forward charge of 0.115 fC a cycle over D2's 42.6 um2 is 2.43 pA/um2 on average. There the kit's PNP has a gain of 2.6 (alpha 0.72), and at ten times that density, for the pulse's peak, 5.1 (alpha 0.84).

| Run (multiplier_wells deck, tt, rail held at 1.35 V) | -8 dBm | -12.5 dBm |
|---|---|---|
| forward charge of D2's and D4's p-wells, together | 0.230 fC | 0.035 fC |
| pump charge | 34.9 fC | 12.0 fC |
| lost at alpha 0.84 | 0.55% | 0.24% |

The -12.5 dBm column is the sensitivity point at tt, from a copy of the deck with pav_dbm changed. The pump's efficiency rises with input power there (21.2% at -14 dBm and 27.2% at -12 dBm in the sweeps), so its current grows at least in proportion to the power, and a loss of 0.24% of the current costs at most 10 log10(1.0024), or 0.01 dB. That is far below the 0.25 dB at which the design would change, so it stays as drawn.

## Sign-off

signoff/multiplier.toml holds the drawn multiplier, the wells leaf as an included subcircuit, the three corners and the efficiency row. A whole run (`signoff run -j 2 signoff/multiplier.toml`) ends SIGNOFF PASS in 12 s of wall time, with zero DRC errors in both decks and an LVS match.

The planted layout fault (tests/faults/multiplier_well_ring_on_n3.patch) ties the ring of DNW4 to N3 inside the layout. The same run reports it caught by lvs:multiplier, as the ports N3 and DNW4 shorted.

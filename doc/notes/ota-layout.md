# OTA layout

layout/ota.tcl draws the OTA in Magic from the kit's device generators and wires it with plain boxes and the kit's via procedures. `make build/layout/ota.gds` runs it in build/layout, where it writes ota.mag and ota.gds. The ports INP, INN, OUT, VBN, EN, VRAIL and VSS are labelled on metal in the top cell, in that order.

## Floorplan

| Region | Contents |
|---|---|
| bottom row | the eight tail units M6 to M13, nfet_01v8 of W 2 and L 2, side by side in one orientation |
| bottom row, right end | the EN switch M5, nfet_01v8 of W 1 and L 0.15, in a ring of its own |
| middle row | dummy, M1A, M2A, M2B, M1B, M1C, M2C, M2D, M1D, dummy, nfet_01v8_lvt of W 10 and L 2 |
| top row | dummy, M3A, M4A, M4B, M3B, M3C, M4C, M4D, M3D, dummy, pfet_01v8_lvt of W 10 and L 4 |
| between the rows | metal3 tracks: sink, VBN, tail and INP below the input row, INN, mirror and OUT above it |

The units of each row abut at their fixed boxes, so neighbouring guard rings merge into one wall. Each ring carries metal1 on one side for its tie, VSS at the bottom of the NMOS rows and VRAIL at the top of the mirror row. The three rows are centred on one vertical line. The input row starts one unit pitch left of the tail row, so that the strips of the two rows line up. The mirror row is the widest, 54.3 um at a pitch of 5.43 um, and sets the block's outline of about 54 by 35 um.

## Matching

- The schematic's M1 to M4 are each split into four equal units (M1A to M1D of W 10 for M1, and so on), so the layout and the schematic hold the same units.
- The input pair and the mirror pair are each interdigitated ABBAABBA in one orientation. Both pairs have their common centre above the tail row's centre, and a linear gradient along the row cancels in each pair.
- Each matched row ends in a dummy at both sides, tied whole to its ring (VSS in the input row, VRAIL in the mirror row), so every active unit has the same neighbours. LVS drops the four dummies as shorted devices.
- The eight tail units stand together in one row in one orientation.

## Wiring

- Metal1 joins devices within a row. The VBN bar runs over the upper gate contacts of the tail units. Two INN bars join the upper gate contacts of M2A with M2B and of M2C with M2D. The mirror's gate bar runs under the lower gate contacts of all eight mirror units, and the drains of M3A to M3D join it.
- INP is taken from the lower gate contact of each M1 unit, one via each.
- Every vertical wire is a metal2 stub from a strip or a gate bar to its metal3 track, and every track is horizontal, so wires of different nets cross without care. Each track ends at its last stub. VBN has a single stub, which ends in a metal3 pad. INN has one stub from each of its bars.
- The input and mirror strips take their via1 only at the end facing their track, not along the whole strip. The generator's metal1 strip already joins every contact of the strip, and a metal2 column along the strip only added wire capacitance (33.9 fF on OUT against 25.4 fF, in an earlier run of the same configuration).
- VSS is a metal1 rail under the tail row, which holds the rings of the tail row and of M5. The tail sources drop to it on metal2. The input row's ring reaches the rail on a metal2 column under its left dummy, left of the tail row.
- VRAIL is a metal1 rail on the mirror row's ring. The mirror sources rise to the ring on metal2.
- The source and drain strips of M5 lie 0.44 um apart, and via1's metal1 is 0.36 um wide, so their vias are staggered along the strips.
- EN leaves M5's lower gate contact on metal1 across its ring to a pad at the right edge.

## Ports

| Port | Layer | Place |
|---|---|---|
| INP | metal3 | INP track, at M1A's stub |
| INN | metal3 | INN track, above the input row's centre |
| OUT | metal3 | OUT track |
| VBN | metal3 | pad above the tail row's centre |
| EN | metal1 | pad at the right edge |
| VRAIL | metal1 | rail along the top |
| VSS | metal1 | rail along the bottom |

Each port sits on its own track or pad, with no wire on to the block's edge, because such a wire would only add load.

## Checks

`signoff run -j 3 signoff/ota.toml --out build/ota/run` ends SIGNOFF PASS in about 7 s of wall time: zero DRC errors in the KLayout and Magic decks, an LVS match of 25 devices and 7 ports, and the row ota_gain_alone met on the extraction at all three corners. Every figure in this table is from that run, on the extracted layout. The wire capacitances are read from its extracted netlist, build/ota/run/netlists/ota.spice.

| Figure | Value |
|---|---|
| ota.area_um2 | 1913.6 |
| ota.wiring_fF | 201.6 |
| wire capacitance on OUT | 25.4 fF |
| wire capacitance on mirror | 52.8 fF, 30.1 fF of it to VRAIL |
| wire capacitance on tail | 25.3 fF |
| ota_gain_alone, tt / ss_cold / ff_hot | 37.22 / 36.79 / 38.07 dB (at least 33) |
| OTA current, tt / ss_cold / ff_hot | 385 / 377 / 394 nA |

The row runs benches/ota_gain_alone.sp. VBN comes from a bench bias of 50 nA into a unit nfet_01v8 diode and INN from a bench source of 0.67 V, because the reference is not part of this configuration. OUT drives the pass device's schematic as a subcircuit (build/blocks/pass.spice). A bench divider of ideal resistors closes the loop at DC through a 1 GH inductor, so VOUT sits near 1.20 V with 5 uA of load, and the 1 V test signal enters INP through a 1 F capacitor. The gain at 10 Hz does not see the wire capacitance.

The mirror's wire capacitance lies mostly between its gate bar and poly and the n-well on VRAIL. It loads a node that already carries the gates of the eight mirror units. OUT's 25.4 fF adds to the pass device's gate capacitance, which the regulator's phase margin row in the whole front end sees.

## Offset

benches/blocks/ota_offset.sp, run by `make blocks`, closes the OTA around the pass device's schematic and a bench divider, as in the regulator, with VBN and VREF from bench sources. It runs 64 mismatch samples at tt (seeds 1 to 64) on the schematic and splits each sample's input offset into the input pair's threshold difference and the mirror's, the latter referred to the input by the units' gm ratio. The kit's mismatch models vary only the threshold, so the two terms leave a residual of about 0.08 mV. The figures before the change come from the same deck with its unit loop cut to two units, on the schematic as it stood at commit dfd822e.

| Figure, tt, schematic | Before | After |
|---|---|---|
| input pair (M1, M2) | 2 x W 2, L 2 a side | 4 x W 10, L 2 a side |
| mirror (M3, M4) | 2 x W 4, L 2.5 a side | 4 x W 10, L 4 a side |
| offset sigma | 2.97 mV | 1.02 mV |
| input pair's share | 2.48 mV | 0.90 mV |
| mirror's share | 2.23 mV | 0.62 mV |
| mirror to pair gm ratio | 0.690 | 0.651 |
| systematic offset | -2.78 mV | -3.14 mV |

The input pair dominated and still does. Both pairs run in weak inversion, so width at the same length leaves the gain. The mirror's length grew too, because its diode's source-gate voltage sets the systematic offset (see the design failures).

In the whole front end the offset appears in the share of pg_threshold, with the drawn blocks extracted, the OTA among them, and the wells and monitor leaves from their schematics. `signoff sim signoff/hagrect.toml pg_threshold --corner tt --at code=-1 --samples 8 -j 2 --out build/ota/pg_before`, on the OTA layout of commit dfd822e, gave shares from 95.81% to 99.09% at tt. The same command with the new OTA, at three corners and `-j 3 --out build/ota/pg`, gave these.

| Corner | Least share | Largest share |
|---|---|---|
| tt | 97.24% | 97.68% |
| ss_cold | 97.27% | 97.69% |
| ff_hot | 97.26% | 97.73% |

The row also holds codes 0 and 15. `signoff sim signoff/hagrect.toml pg_threshold --corner tt,ss_cold,ff_hot --at code=0,15 --samples 8 -j 3 --out build/ota/pg_codes` met it everywhere but at ss_cold with code 15, where the shares run from 97.71% to 98.41% and five of the eight samples lie above 98%. There VOUT is set near 1.38 V from a rail held at 1.40 V, the pass gate sits near 0.48 V, and the OTA's systematic offset grows with the distance between its mirror and its output. A throwaway ngspice deck of the regulator at that point (ss_cold, 1.40 V, code 15, 5 uA, every block from its schematic, not kept) gave the same systematic offset, -5.8 mV, for the OTA before and after the change, so the new sizes do not cause this miss.

`signoff sim signoff/hagrect.toml loop --corner tt,ss_cold,ff_hot -j 3 --out build/ota/loop`, with the reference, OTA, pass device and divider extracted, puts the regulator's least phase margin at 62.4 degrees, at ss_cold with 10 uA and a 1.95 V rail, against 68.2 degrees in the CI run that the README quotes. The least at tt is 66.5 degrees and at ff_hot 70.3 degrees.

## Design failures

- The first cut failed metal1's least area (m1.6 in KLayout, met1.6 in Magic) on M5's upper gate contact. That contact is unused, and the generator's pad of 0.29 by 0.23 um is below 0.083 um2 on its own. The script grows it to 0.29 by 0.34 um.
- The first cut of the larger units kept the mirror's length at 2.5 um with four units of W 16 a side. In earlier runs of the commands above it met the gain row (35.38 dB least, at ss_cold) and the phase margin (64.3 degrees least), but its mirror diode, at W/L 6.4, needed less source-gate voltage and sat further above the pass gate's voltage, which took the systematic offset to -4.49 mV at tt on the offset deck. The shares of pg_threshold rose by about 0.3% with it, and one sample reached 98.007% at ff_hot. Units of W 10 and L 4 (W/L 2.5, against 1.6 before the change) bring the systematic offset back near its old value. The gain rises with the longer mirror and stays under 37 dB at ss_cold.

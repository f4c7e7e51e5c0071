# Pass device layout

layout/pass.tcl draws the pass device in Magic from the kit's device generators and wires it with plain boxes and the kit's via procedures. `make build/layout/pass.gds` runs it in build/layout, where it writes pass.mag and pass.gds. The ports VRAIL, GATE, VOUT and EN are labelled on metal in the top cell, in that order.

## Floorplan

| Region | Contents |
|---|---|
| right | M1, one pfet_01v8_lvt of four fingers of 2.5 um at L 1 (W 10 um), strips VRAIL, VOUT, VRAIL, VOUT, VRAIL from the left |
| left | the EN pull-up M2, pfet_01v8 of W 0.5 and L 0.5, beside M1's left side |
| top | the VRAIL rail in metal1 over M1's ring |
| bottom | the VOUT strap in metal2 |

M2's ring abuts M1's ring, so the two n-wells and rings merge into one well on VRAIL. M1's ring carries metal1 on its top side for the tie. M2's ring has no metal of its own and is tied through M1's ring. The schematic's M1 has nf 4 to match the drawn fingers, with W 10 and L 1 as before.

## Gate

- With L 1 the generator puts a gate contact at both ends of every finger. A metal1 bar joins the four upper contacts and another the four lower ones.
- A metal1 join ties the two bars at the left, so both ends of every finger are wired to GATE in metal. It runs over the shared ring, 0.16 um from the metal1 of the outer strip's vias.
- M2's drain meets the join by a short metal1 jumper, which carries the GATE label.

## Wiring

- The VRAIL strips rise on metal2 over the upper gate bar to the ring's metal1. The rail over the ring also takes M2's source, which leaves across M2's ring on the left and rises beside it.
- The VOUT strips drop on metal2 over the lower gate bar to the strap below the device.
- EN runs from M2's lower gate contact down across its ring to a pad.
- The block has no VSS port and no substrate tap. The extraction names the substrate untied_substrate, and signoff ties it to ground through 1 mOhm.

## Ports

| Port | Layer | Place |
|---|---|---|
| VRAIL | metal1 | rail along the top |
| GATE | metal1 | jumper between M2's drain and the gate join |
| VOUT | metal2 | strap along the bottom |
| EN | metal1 | pad below M2 |

## Checks

`signoff run -j 2 signoff/pass.toml` ends SIGNOFF PASS in about 4 s of wall time: zero DRC errors in the KLayout and Magic decks, an LVS match of 2 devices and 4 ports, and the row pass_dropout_alone met on the extraction at all three corners. Every figure below is from that run, on the extracted layout. The wire capacitances are read from `signoff extract signoff/pass.toml pass`, which gives the same netlist.

| Figure | Value |
|---|---|
| pass.area_um2 | 48.565 |
| pass.wiring_fF | 12.9 |
| wire capacitance on GATE | 5.2 fF (the removed estimate C1 was 3 fF) |
| pass_dropout_alone, tt / ss_cold / ff_hot | 25.2 / 34.2 / 11.9 mV (at most 150) |
| gate capacitance at 10 uA, tt / ss_cold / ff_hot | 51.3 / 51.5 / 50.2 fF (budget 50) |

The row runs benches/pass_dropout_alone.sp. A bench source holds GATE at 0.3 V, the OTA's lowest output at ss_cold, EN is at the rail and a bench sink draws 10 uA from VOUT. The same deck prints the gate capacitance as benches/blocks/pass_gate.sp measures it, on a second copy of the block with VOUT held at 1.20 V, its gate set for 10 uA and a 100 kHz signal on the gate.

## Design failures

- The first cut joined the gate bars on both sides of M1, with M2 on the right. The right-hand join ran 0.055 um from M2's ring metal1, which failed metal1 spacing (m1.2 in KLayout, met1.2 in Magic). M2 now stands on the left with no ring metal, and the single join runs over the shared ring.
- The gate capacitance misses its budget of 50 fF by 1.5 fF at ss_cold, and this is not mended. The schematic without wire loads gives 46.3 fF there (`signoff sim signoff/pass.toml pass_dropout_alone --schematic --corner ss_cold`). A throwaway extraction of the generated M1 cell alone puts 3.5 fF on its gates, from the poly heads over the n-well and the poly beside the strips, so W 10 and L 1 with both ends contacted leave no room for wiring. Our bars, join and jumper and M2's drain add the other 1.7 fF. Two fingers of 5 um did no better (51.6 fF at tt in an earlier run of the same deck). Their cell carries less, but the model gives fingers of 5 um 1.3 fF more gate capacitance at tt than fingers of 2.5 um. The regulator's phase margin row in the whole front end is where the extra capacitance counts.

# Reference restart after a rail collapse

## Fault

The start-up row ramps the rail from zero with every node of the circuit at zero, and the reference always started there. A tag's rail also falls to 0 V each time its field fades and comes back while charge is still left in the circuit. The restart row covers that case. The rail comes into regulation from zero, falls to 0 V in 10 us, stays there for 20, 100, 500 or 2000 us, and ramps back to 1.5 V in 10 us. The figure is the time from the ramp's end until VOUT stays within 1.14 to 1.26 V, at most 200 us. The fade case (`make fades`) takes RF at +10 dBm away for 5 ms and gives it back, with the pump standing as its measured current against the rail and a 10 uA load.

On the old reference the restart row failed at every corner. The figures below are from `signoff sim signoff/hagrect.toml restart` and `fade` on the extracted reference at commit 2138306 with the new benches added.

| Hold at 0 V, 10 uA | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 us | 153 us | 202 us | 109 us |
| 100 us | 306 us | 408 us | 227 us |
| 500 us | 992 us | not in band 1.2 ms after the ramp | 58 us |
| 2000 us | 88 us | not in band 1.2 ms after the ramp | 49 us |
| RF fade, largest VOUT after RF returns | 1.355 V | 1.648 V | |
| RF fade, VOUT 1.2 ms after RF returns | 0.615 V | 0.762 V | |

## Cause

The start-up leg pulled START up from NET through four long pfet_01v8 with their gates on RAW, against two VBN units (M24 and M25). When the rail collapses, VBN and RAW keep part of their charge, because their only discharge is the core's own diodes in weak inversion. After a short hold VBN sat at 0.27 to 0.45 V and RAW at 0.38 to 0.56 V. RAW then held the pull-up nearly off and the VBN units held START low, so the leg never fired. NET rode up with the rail, the mirror stayed cut off, and the core regrew from its residual current. That current has to pull NET's 2.5 pF of mirror gates down by about 0.8 V, which takes 0.1 to 1 ms. Meanwhile the OTA's tail, biased from VBN, is starved, the pass device's gate stays low, and after an RF fade VOUT follows the rail up.

## Attempts

Each attempt ran the whole front end in ad-hoc decks made from the restart and fade benches' decks, with the reference's schematic in place of its extraction and, for the last four, the extracted wire loads of NET, VBN, RAW and START added as lumped capacitors. These decks were not kept.

1. A single pull-up with its gate on RAW fixed the long holds, but holds of 20 to 100 us still took 150 to 440 us, because RAW kept 0.5 V.
2. Weaker VBN sinks alone gave 72 to 81 us at tt. The nfet_01v8 of W 0.42 and L 20 that this needs fails the models' parameter check at ss.
3. A pfet_01v8 pull-up with its gate on VSS started every restart case within 60 us. Its leakage from NET at ff_hot and a 1.95 V rail (0.34 to 0.57 nA) adds to M10's current and raised the reference_temp drift at ff_hot from 1.01 to 1.17% (schematic).
4. The gate on VBN removed the leakage, but restarts took 100 to 360 us.
5. A pfet_01v8_hvt pull-up with its gate on VSS kept the drift at 1.07% and restarted within 60 us without wire loads. With the extracted loads the fade at ss_cold peaked at 1.44 V and settled after 284 us. At 0 C, with NET only 1.0 V above VSS, both the pull-up and M26 are weak.
6. A pfet_01v8 kick capacitor from the rail to START inverts only once the rail passes about 1 V at ss_cold, too late in the ramp. A 20 us hold at ss_cold still took 162 to 174 us. An nfet_01v8_lvt kick capacitor with two VBN units took 167 to 174 us there.
7. A pfet that empties VBN into the collapsed rail did nothing as a standard device at 0.45 V. As a low-threshold device it leaked 0.32 uA into VBN at ff_hot.

## Fix

- M20 is one pfet_01v8_hvt of W 0.6 and L 20 from NET to START with its gate on VSS. In operation NET sits a PMOS gate drop below the rail and the body effect holds M20 off. While the mirror is cut off, NET rides near the rail and M20 pulls START up, whatever VBN and RAW keep.
- One VBN unit (M24) holds START low in operation. M25 is removed.
- M26 is an nfet_01v8_lvt, so a START of 0.4 V already pulls NET down.
- C8 is a cap_mim_m3_1 of 20 x 5 um, about 0.2 pF from the rail to START. A rail rising at 0.15 V/us kicks START past M26's threshold while a VBN left at 0.45 V still holds M24 partly on. A 0.3 V/us rail step in operation lifts START by 0.17 V at most (ss_cold, the extracted reference in an ad-hoc deck of the whole front end), which leaves M26 off.
- In the lumped-load decks the kick needed at least 36 um2 of MIM (6 x 6 um) at ss_cold and tt with a 20 us hold. At 25 um2 the tt case took 51 us. An nfet_01v8_lvt of W 12 and L 2 with its gate on the rail also worked, but with two VBN units it did not fire in that case.

The layout puts C8 below the unit row's right half, partly over the cascode and clear of the VREF band on metal4. Its bottom plate rises on metal3 to the VRAIL strip and its top plate drops on metal4 to the START track.

The fix leaves VREF at 1.35 and 1.5 V within 0.02 mV of its old value at every corner (schematic operating points in the same ad-hoc decks). M20 leaks 0.11 nA from NET at ff_hot and a 1.95 V rail, and the reference_temp drift at ff_hot rose from 1.02 to 1.07% (signoff/reference.toml in the CI run at 1d9d5a7, extracted). RAW now dips deeper while the soft-start filter fills after ENABLE rises, 44.1% instead of 35.2% at tt, because the old pull-up, gated by RAW, drew extra mirror current from NET while RAW was low (note on the reference's layout).

| After the fix, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| restart row, worst over holds and loads (CI run at 1d9d5a7) | 51.0 us | 54.6 us | 42.0 us |
| RF fade, time until VOUT stays in band after RF returns (`make fades` at 8f66ac8) | 74.5 us | 81.1 us | 51.6 us |
| RF fade, largest VOUT after RF returns (same run) | 1.193 V | 1.197 V | 1.206 V |


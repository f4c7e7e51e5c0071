# Clamp knee

The clamp runs a diode-connected pfet_01v8 and a diode-connected nfet_01v8 (W 1 um, L 4 um each) from VRAIL to VSS. Four unit PMOS mirror the stack current into SENSE, where four VBN units (about 200 nA) and 1.33 MOhm of res_high_po (fourteen strips of 100 um) pull it down. SENSE drives a 300 um nfet_01v8 shunt at minimum length.

The earlier plan ran the stack into SENSE against the sink. The stack then carried the sink's fixed current, so its drop was constant and SENSE followed VRAIL one for one. With the stack on its own branch, its current grows about a decade per 0.25 V of rail, and SENSE swings once four times that current passes the pull-down.

## Budget

The knee lies where four times the stack current equals the sink plus the resistor's current at SENSE. We read the stack alone in a DC sweep and the shunt in a gate sweep at the corners.

- The shunt takes 0.37 uA with SENSE at 0.25 V at ff_hot and 1.45 V. The pull-down then takes 390 nA.
- The shunt takes 3 mA with SENSE at 0.75 V at ss_cold. The pull-down then takes 760 nA.
- The stack passes 69 nA at 1.45 V at ff_hot and 187 nA at 1.80 V at ss_cold, so four times these currents bracket the two pull-down currents.

From the off case to the full shunt current the mirror current only doubles, which costs about 0.08 V of rail. The stack current between the two window ends (1.45 V at ff_hot, 1.90 V at ss_cold) grows by a factor of 5.2, so a factor of 2.6 is left for spread.

The reference's bias current rises when hot and with low resistors, which moves the knee up at ff_hot where the margin is thinnest. The block benches take VBN from the reference.

## Results

The pull-down grew from 1.17 to 1.33 MOhm with the redesign of the lead (clamp stability note). The larger resistor raises the gain at SENSE, which lowers the rail at 3 mA, while the current at 1.45 V at ff_hot stays below the knee and does not move.

Schematic, block benches clamp_tt, clamp_ss_cold, clamp_ff_hot and clamp_unbiased run by hand in build/blocks (`ngspice -b ../../benches/blocks/DECK.sp`), VBN from the reference:

| Corner | Case | Limit | Result |
|---|---|---|---|
| ff_hot | clamp current at 1.45 V | 0.5 uA | 0.35 uA |
| ss_cold | rail while sinking 3 mA | 1.90 V | 1.785 V |
| tt | clamp current at 1.40 V | 150 nA | 63 nA |
| tt, VBN at zero | clamp current at 1.40 V | none | 63 nA, SENSE at 71 mV |

| Rail (V) | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| 1.20 | 0.009 | 0.002 | 0.042 |
| 1.40 | 0.063 | 0.020 | 0.23 |
| 1.50 | 0.16 | 0.059 | 0.61 |
| 1.55 | 0.26 | 0.100 | 37 |
| 1.60 | 0.40 | 0.17 | 4900 |
| 1.70 | 1990 | 0.44 | 99000 |
| 1.80 | 100000 | 10400 | 136000 |
| 2.00 | 164000 | 153000 | 171000 |

The ff_hot curve reaches 0.5 uA near 1.48 V, so the fast and hot end of the window holds by about 30 mV. With VBN at zero the clamp takes the same 63 nA at tt, because the mirror sets the current and only SENSE moves, to 71 mV across the string.

The same decks on the extracted clamp (build/extracted/clamp.spice from `signoff extract signoff/clamp.toml clamp`, copied in as clamp.spice) gave 0.35 uA at 1.45 V (ff_hot), 1.785 V at 3 mA (ss_cold), 64 nA at 1.40 V (tt), and 64 nA with SENSE at 71 mV with VBN at zero.

The quiescent row (`signoff sim signoff/hagrect.toml quiescent --corner tt`) gave 0.926 uA for clamp, reference and regulator, on the schematic and with the extracted clamp alike.

Before the redesign, with VBN from an ideal 50 nA unit diode, the same benches gave 0.35 uA at 1.45 V (ff_hot), 1.80 V at 3 mA (ss_cold) and 63 nA at 1.40 V (tt).

## Mirror units

A first cut used one PMOS of W 4 um as the mirror output and one sink of W 8 um. The mirror gave 2.2 times the stack current instead of 4, because the models are binned by width and the 1 um and 4 um devices differ in threshold. The knee moved up by 0.1 V and the rail at 3 mA reached 1.91 V at ss_cold in the clamp loop bench. Repeated unit devices, as drawn now, give the designed ratio.

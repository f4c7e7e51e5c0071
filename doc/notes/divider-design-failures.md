# Design failures met on the divider

## Power-good switches near threshold

The power-good leg lies between PGTAP and FB, at about 0.67 V, and its switches take the TRIM pins, whose high level is the rail, 1.35 V at ss_cold. An nfet_01v8 switch of the trim segments' kind then has a gate-source voltage of 0.68 V with 0.67 V of body bias. In a deck of single devices at the corners of benches/blocks/corners.lib, with the source at 0.67 V and 1 mV across, one such device of W = 1 um, L = 0.15 um measured 166 kOhm at tt and 3.0 MOhm at ss_cold, against 1.1 kOhm at tt with its source at VSS. An nfet_01v8_lvt measured 20 kOhm at tt and 328 kOhm at ss_cold. The one-unit copy that a switch must short is about 2.2 kOhm.

The fix is the native nfet_03v3_nvt, whose threshold is near zero and whose body effect is small. The same deck gave 2.2 to 3.1 kOhm for W = 1 um, L = 0.5 um over the three corners with the gate at vdd, and at least 5 GOhm with the gate at VSS (ff_hot). The switches are 4 um wide, and the copies carry their on-resistance as extra length.

## Abutted power-good rings

The five power-good strips were first placed at the pitch of their cells, 1.48 um, so that neighbouring guard rings would overlap and merge. Both DRC decks reported 144 errors of licon.2, contact spacing, along the shared ring sides in the first `signoff run -j 2 signoff/divider.toml` of the new layout. The strips have different lengths, so the generator places each ring's contacts on a different step and the two rows of contacts overlap out of step. The strips now stand 2.0 um apart, and local interconnect joins the rings near the bottom.

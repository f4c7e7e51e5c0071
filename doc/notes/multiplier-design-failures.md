# Design failures met on the multiplier

## RF runs stopped at the match's coil

Sensitivity runs on the schematic stopped with "timestep too small" and "trouble with node xsource.coil", at 1 to 40 ns into the run. It happened with three and four stages at tt, and with two stages for D at tt and A at ss_cold, at powers from -16 to -4 dBm. Gear and trapezoidal integration failed in different runs, and trtol=1 only moved the failure.

The cause is the wells leaf's junction capacitance. In one failing deck, giving D2's or D4's p-well junction no capacitance, or giving every junction none, let the run finish, while the ps2dn junctions made no difference. Both of those junctions are forward biased whenever their diodes conduct. We did not trace the failure further inside the junction model.

The fix is the one the drawn multiplier needs anyway. The extraction holds the well capacitance as fixed capacitors, and the wells leaf carries conduction only, so no run on the extracted multiplier has stopped this way. For the sizing on the schematic we ran the stopped candidates again with gear integration, and the sizing note says which.

## Schematic far off the match once drawn

With its estimated wire loads removed and the wells leaf carrying conduction only, the multiplier's schematic has about 100 fF less at RF_IN than the extracted block. The match's loaded Q is near 15, so at -8 dBm the schematic's input swing fell to 0.61 V and the pump delivered 0.2 nA (`signoff sim signoff/hagrect.toml pump --corner tt --schematic`), against 27.5% efficiency on the extracted multiplier. The schematic now serves LVS only. The block deck of the well junctions includes the extracted multiplier instead.

## Layout drawn over an earlier run

Magic's `load multiplier` reads build/layout/multiplier.mag where an earlier run left one, and the script then drew over the old cell. DRC reported the old and new capacitors overlapping. The script now deletes multiplier.mag before it loads the cell.

## D1 injected into the substrate

D1 sat in the substrate, and its cathode N1 swings below VSS on every cycle. At +10 dBm its n+ diffusions on N1 were forward biased by 0.77 to 0.84 V against the substrate at the three corners, and SPICE has no collector for the electrons that this injects. The cause is the first diode's place in the ladder: it is the only one whose cathode is a pumping node that falls below ground. The fix puts D1 in a deep n-well and a p-well of its own, both tied to VSS at the top level, and a project row now holds the largest forward bias of any substrate diffusion to 0.3 V. The section on substrate injection in the note on the multiplier's layout gives the runs.

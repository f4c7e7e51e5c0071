* hagrect top level
.include ../build/models/junctions.spice

.subckt hagrect RF_IN VRAIL VOUT EN TRIM3 TRIM2 TRIM1 TRIM0 VSS

* RECTIFIER AND PROTECTION
* Each deep n-well of the multiplier is a port of its own, tied here. D1's p-well and deep n-well
* go to VSS, the others to their hold nodes.
xmultiplier RF_IN VRAIL VSS N1 N2 N3 VSS VSS N2 VRAIL multiplier
xwells N1 N2 N3 VSS VSS N2 VRAIL VSS wells
xclamp VRAIL VBN VSS clamp

* BIAS AND REFERENCE
xreference VRAIL VREF VBN VSS reference

* REGULATOR
* The pass device is a PMOS, so feedback enters the non-inverting input.
xota FB VREF GATE VBN EN VRAIL VSS ota
xpass VRAIL GATE VOUT EN pass
xdivider VOUT FB TRIM0 TRIM1 TRIM2 TRIM3 VSS divider

.ends hagrect

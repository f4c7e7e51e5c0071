* hagrect top level
.include ../build/models/junctions.spice

.subckt hagrect RF_IN VRAIL VOUT EN BURST PG TRIM3 TRIM2 TRIM1 TRIM0 VSS

* RECTIFIER AND PROTECTION
* Each deep n-well of the multiplier is a port of its own, tied here. D1's p-well and deep n-well
* go to VSS, the others to their hold nodes.
xmultiplier RF_IN VRAIL VSS N1 N2 N3 VSS VSS N2 VRAIL multiplier
xwells N1 N2 N3 VSS VSS N2 VRAIL VSS wells
xclamp VRAIL VBN VSS clamp

* BIAS AND REFERENCE
* ENABLE low empties the soft-start filter, so every burst starts VREF from zero.
xreference VRAIL VREF RAW VBN ENABLE VSS reference

* RAIL MONITOR AND POWER-GOOD
* ENABLE is EN with BURST low, and EN gated by the rail's hysteresis with BURST high.
xmonitor VRAIL VOUT RAW VBN PGTAP EN BURST ENABLE PG VSS monitor

* REGULATOR
* The pass device is a PMOS, so feedback enters the non-inverting input.
xota FB VREF GATE VBN ENABLE VRAIL VSS ota
xpass VRAIL GATE VOUT ENABLE pass
xdivider VOUT FB PGTAP TRIM0 TRIM1 TRIM2 TRIM3 VSS divider

.ends hagrect

* hagrect regulator with EN low
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40
.include ota.spice
.include pass.spice
.include divider.spice
.include reference.spice

* RAIL AND BIAS
vrail VRAIL 0 {vdd}
xreference VRAIL VREF RAW VBN VRAIL 0 reference

* REGULATOR, TRIM CODE 8
venable EN 0 0
vprobe_ota VRAIL rail_ota 0
vprobe_pass VRAIL rail_pass 0
xota FB VREF GATE VBN EN rail_ota 0 ota
xpass rail_pass GATE VOUT EN pass
xdivider VOUT FB PGTAP 0 0 0 VRAIL 0 divider
rload VOUT 0 120k

.control
set num_threads=1
op
let disabled_ota_current_na = i(vprobe_ota)*1e9
let disabled_pass_current_na = i(vprobe_pass)*1e9
let disabled_gate_v = v(GATE)
let disabled_vout_v = v(VOUT)
print disabled_ota_current_na disabled_pass_current_na disabled_gate_v disabled_vout_v
.endc
.end

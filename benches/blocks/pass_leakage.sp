* hagrect pass device leakage
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ff_hot
.temp 70
.param vdd=1.95
.include pass.spice

* PASS DEVICE OFF
vrail VRAIL 0 {vdd}
vout VOUT 0 1.20
vgate GATE 0 {vdd}
venable EN 0 {vdd}
xpass VRAIL GATE VOUT EN pass

.control
set num_threads=1
op
let leakage_na = i(vout)*1e9
print leakage_na
.endc
.end

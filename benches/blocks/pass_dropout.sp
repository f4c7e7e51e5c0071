* hagrect pass device dropout at 10 uA
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ss_cold
.temp 0
.param vdd=1.35
.include pass.spice
.include divider.spice

* PASS DEVICE AT FULL DRIVE
* The OTA output cannot fall below its tail node (0.18 V at ss_cold) plus the input device's saturation, so the gate is held at 0.3 V.
vrail VRAIL 0 {vdd}
vgate GATE 0 0.3
xpass VRAIL GATE VOUT VRAIL pass
xdivider VOUT FB PGTAP 0 0 0 VRAIL 0 divider
iload VOUT 0 10u

* AVAILABLE CURRENT AT 1.20 V
vforce VRAIL forced 0
xforced forced GATE held VRAIL pass
vheld held 0 1.20

.control
set num_threads=1
op
let dropout_v = v(VRAIL) - v(VOUT)
let available_current_ua = i(vheld)*1e6
print dropout_v available_current_ua
.endc
.end

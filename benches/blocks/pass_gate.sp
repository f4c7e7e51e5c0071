* hagrect pass gate capacitance at 10 uA
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ss_cold
.temp 0
.param vdd=1.35
.include pass.spice

* PASS DEVICE
vrail VRAIL 0 {vdd}
vout VOUT 0 1.20
vgate GATE 0 0.6 ac 1
venable EN 0 {vdd}
xpass VRAIL GATE VOUT EN pass

* Find the gate voltage for 10 uA, then read the gate current at 100 kHz with VOUT held as on the 10 nF capacitor.
.control
set num_threads=1
dc vgate 0 1.95 1m
let pass_current = i(vout)
meas dc gate_10u_v when pass_current=10e-6
alter vgate dc=$&gate_10u_v
ac lin 1 100k 100k
let gate_cap_ff = imag(-i(vgate))/(2*pi*100e3)*1e15
print gate_cap_ff
.endc
.end

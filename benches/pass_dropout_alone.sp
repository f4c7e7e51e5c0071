* hagrect pass device dropout at 10 uA

* PASS DEVICE AT FULL DRIVE
* A bench source holds GATE at 0.3 V, the OTA's lowest output at ss_cold. EN is at the rail.
vrail VRAIL 0 {vdd}
vgate GATE 0 0.3
xpass VRAIL GATE VOUT VRAIL pass
iload VOUT 0 10u

* GATE CAPACITANCE AT 10 UA
* A second copy has VOUT held at 1.20 V, as on the 10 nF capacitor, and its gate set for 10 uA.
vheld held 0 1.20
vdrive drive 0 0.6 ac 1
xloaded VRAIL drive held VRAIL pass

.control
op
let dropout_v = v(VRAIL) - v(VOUT)
print dropout_v
dc vdrive 0 1.95 1m
let loaded_current = i(vheld)
meas dc gate_10u_v when loaded_current=10e-6
alter vdrive dc=$&gate_10u_v
ac lin 1 100k 100k
let gate_cap_ff = imag(-i(vdrive))/(2*pi*100e3)*1e15
print gate_cap_ff
.endc
.end

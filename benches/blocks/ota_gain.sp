* hagrect OTA gain into the pass gate
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40 iload=5e-6
.include ota.spice
.include pass.spice
.include divider.spice
.include reference.spice

* RAIL AND BIAS
vrail VRAIL 0 {vdd}
xreference VRAIL VREF RAW VBN VRAIL 0 reference

* REGULATOR, TRIM CODE 8
vprobe VRAIL rail_ota 0
xota INP VREF GATE VBN VRAIL rail_ota 0 ota
xpass VRAIL GATE VOUT VRAIL pass
xdivider VOUT FB PGTAP 0 0 0 VRAIL 0 divider

* LOOP BREAK
lbreak FB INP 1e9
cinject INP inject 1
vinject inject 0 dc 0 ac 1

* OUTPUT LOAD
resr VOUT esl 0.1
lesl esl plate 0.5n
cout plate 0 10n
iload VOUT 0 {iload}

.control
set num_threads=1
op
let ota_current_na = i(vprobe)*1e9
let vout_v = v(VOUT)
let gate_v = v(GATE)
print ota_current_na vout_v gate_v
ac lin 1 10 10
let ota_gain_db = vdb(GATE)
print ota_gain_db
.endc
.end

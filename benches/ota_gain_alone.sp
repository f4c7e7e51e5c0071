* hagrect OTA gain into the pass gate with a bench bias

* BIAS
* The reference is not part of this configuration, so 50 nA into a unit diode sets VBN,
* and a bench source at 0.67 V stands for VREF on INN.
ibias 0 VBN 50n
xdiode VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vreference INN 0 0.67

* OTA INTO THE PASS DEVICE
vrail VRAIL 0 {vdd}
vprobe VRAIL rail_ota 0
xota INP INN GATE VBN VRAIL rail_ota 0 ota
xpass VRAIL GATE VOUT VRAIL pass

* LOOP BREAK
* A bench divider of ideal resistors stands for the divider block and sets VOUT to 1.20 V.
* The inductor closes the loop at DC and opens it for AC, so INP carries the 1 V test signal alone.
rtop VOUT FB 530k
rbottom FB 0 670k
lbreak FB INP 1e9
cinject INP inject 1
vinject inject 0 dc 0 ac 1

* OUTPUT LOAD
iload VOUT 0 5u

.control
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

* hagrect clamp current below the knee, fast and hot
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ff_hot
.temp 70
.param vdd=1.45
.include clamp.spice

* RAIL AND BIAS
* The bias source stands in for the reference and draws nothing from the rail.
vrail SUPPLY 0 {vdd}
vprobe SUPPLY VRAIL 0
ibias 0 VBN 50n
xunit VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xclamp VRAIL VBN 0 clamp

.control
set num_threads=1

* IDLE CURRENT AT VDD
* STACK carries 10 pF, so the current is read after 200 us of transient.
tran 0.5u 200u
meas tran current_a avg i(vprobe) from=150u to=200u
let current_na = 1e9*current_a
print current_na

* CURRENT AGAINST RAIL
foreach rail 120 125 130 135 140 145 150 155 160 165 170 175 180 185 190 195 200
  let volts = $rail/100
  alter vrail dc=$&volts
  op
  let iv_ua = 1e6*i(vprobe)
  echo "iv_ua_$rail = $&iv_ua"
end
.endc
.end

* hagrect clamp current below the knee, fast and hot
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ff_hot
.temp 70
.param vdd=1.45
.include clamp.spice
.include reference.spice

* RAIL AND BIAS
* The reference sits before the probe, so the probe reads the clamp alone.
vrail SUPPLY 0 {vdd}
vprobe SUPPLY VRAIL 0
xreference SUPPLY VREF RAW VBN SUPPLY 0 reference
xclamp VRAIL VBN 0 clamp

.control
set num_threads=1

* IDLE CURRENT AT VDD
* STACK carries 2 pF, so the current is read after 200 us of transient.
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

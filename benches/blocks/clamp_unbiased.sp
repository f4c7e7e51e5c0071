* hagrect clamp before the reference runs
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40
.include clamp.spice

* RAIL, VBN LOW
vrail SUPPLY 0 {vdd}
vprobe SUPPLY VRAIL 0
vbias VBN 0 0
xclamp VRAIL VBN 0 clamp

.control
set num_threads=1

* IDLE CURRENT AT VDD
* STACK carries 2 pF, so the current is read after 200 us of transient.
tran 0.5u 200u
meas tran current_a avg i(vprobe) from=150u to=200u
meas tran sense_v avg v(xclamp.SENSE) from=150u to=200u
let current_na = 1e9*current_a
print current_na

* CURRENT AGAINST RAIL
foreach rail 120 130 140 150 160 170 180 190 200
  let volts = $rail/100
  alter vrail dc=$&volts
  op
  let iv_ua = 1e6*i(vprobe)
  echo "iv_ua_$rail = $&iv_ua"
end
.endc
.end

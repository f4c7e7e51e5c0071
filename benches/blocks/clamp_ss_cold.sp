* hagrect clamp rail at 3 mA, slow and cold
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ss_cold
.temp 0
.param vdd=1.35
.include clamp.spice
.include reference.spice

* RAIL AND BIAS
* The reference sits before the probe, so the probe reads the clamp alone.
vrail SUPPLY 0 {vdd}
vprobe SUPPLY VRAIL 0
xreference SUPPLY VREF RAW VBN SUPPLY 0 reference
xclamp VRAIL VBN 0 clamp

* CLAMP FED BY 3 MA
ipump 0 HOLD 3m
xhold HOLD VBN 0 clamp

.control
set num_threads=1
op
let rail_v = v(HOLD)
print rail_v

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

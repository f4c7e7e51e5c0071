* hagrect reference soft start switched by ENABLE
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40

.include reference.spice

* REFERENCE
* ENABLE starts high, falls at 20 us, rises again at 120 us, with 100 ns edges.
vrail VRAIL 0 {vdd}
venable ENABLE 0 pwl(0 {vdd} 20u {vdd} 20.1u 0 120u 0 120.1u {vdd})
xreference VRAIL VREF RAW VBN ENABLE 0 reference

* LOADS
* VREF carries the OTA's input gate, RAW the rail comparator's input gate.
cin VREF 0 20f
craw RAW 0 10f

.tran 0.1u 400u 0 0.2u

.control
set num_threads=1
save v(VREF) v(RAW) v(ENABLE)
run

* ENABLE HIGH
* The transient starts from the operating point, with ENABLE high.
let raw = v(RAW)
let vref = v(VREF)
let raw_on = raw[0]
let vref_on = vref[0]
let offset_uv = 1e6*(raw_on - vref_on)
echo "enable_raw_on_v = $&raw_on"
echo "enable_vref_on_v = $&vref_on"
echo "enable_offset_uv = $&offset_uv"
let running = (raw_on gt 0.45) and (raw_on lt 0.9)
echo "enable_running = $&running"

* ENABLE LOW
* RAW is compared with its ENABLE-high value at the end of the low phase and at its
* largest excursion, which includes the switch's charge when it opens. The excursion
* ends when RAW last crosses 99.9% of its ENABLE-high value.
meas tran raw_off find v(RAW) at=119.9u
meas tran raw_off_max max v(RAW) from=20u to=119.9u
meas tran raw_off_min min v(RAW) from=20u to=119.9u
meas tran vref_off find v(VREF) at=119.9u
meas tran empty_at when v(VREF)=0.01 fall=1 td=20u
let outside = (abs(raw/raw_on - 1) gt 0.001) and (time gt 20u) and (time lt 119.9u)
let raw_off_back = vecmax(outside*time)
let raw_off_shift_pct = 100*(raw_off/raw_on - 1)
let raw_off_swing_pct = 100*max(raw_off_max/raw_on - 1, 1 - raw_off_min/raw_on)
let empty_us = (empty_at - 20u)*1e6
let raw_off_back_us = (raw_off_back - 20u)*1e6
let vref_off_mv = 1e3*vref_off
echo "enable_raw_off_shift_pct = $&raw_off_shift_pct"
echo "enable_raw_off_swing_pct = $&raw_off_swing_pct"
echo "enable_raw_off_back_us = $&raw_off_back_us"
echo "enable_vref_off_mv = $&vref_off_mv"
echo "enable_empty_us = $&empty_us"

* TURN-ON
* Soft start counted from the rising edge to 63.2% and to 99% of RAW's ENABLE-high value.
let level_63 = 0.632*raw_on
let level_99 = 0.99*raw_on
meas tran rise_63 when v(VREF)=level_63 rise=1 td=120u
meas tran rise_99 when v(VREF)=level_99 rise=1 td=120u
meas tran raw_dip min v(RAW) from=120u to=400u
let level_raw = 0.999*raw_on
meas tran raw_back when v(RAW)=level_raw cross=last td=120u
meas tran raw_end find v(RAW) at=400u
meas tran vref_end find v(VREF) at=400u
let tau_us = (rise_63 - 120u)*1e6
let settle_us = (rise_99 - 120u)*1e6
let raw_dip_pct = 100*(1 - raw_dip/raw_on)
let raw_back_us = (raw_back - 120u)*1e6
let end_offset_uv = 1e6*(raw_end - vref_end)
echo "enable_soft_start_tau_us = $&tau_us"
echo "enable_soft_start_99_us = $&settle_us"
echo "enable_raw_turn_on_dip_pct = $&raw_dip_pct"
echo "enable_raw_turn_on_back_us = $&raw_back_us"
echo "enable_end_offset_uv = $&end_offset_uv"
.endc
.end

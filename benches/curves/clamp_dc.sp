* hagrect clamp current against the rail

* RAIL AND BIAS
* The clamp's sink takes VBN from the reference, as in the front end. The probe reads the
* clamp's current alone.
vrail VRAIL 0 2.0
vprobe VRAIL clamp_rail 0
xreference VRAIL VREF RAW VBN VRAIL 0 reference
xclamp clamp_rail VBN 0 clamp

* The sweep runs downward so that each point starts from a running reference.
.control
set wr_singlescale
set wr_vecnames
dc vrail 2.0 1.0 -0.01
wrdata clamp_dc.txt i(vprobe)
meas dc knee_1ua_v when i(vprobe)=1u
meas dc knee_1ma_v when i(vprobe)=1m
meas dc clamp_1v45 find i(vprobe) at=1.45
let clamp_1v45_ua = clamp_1v45 * 1e6
print clamp_1v45_ua
.endc
.end

* hagrect standby current in burst mode, typical corner
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.35
.include clamp.spice
.include reference.spice
.include monitor.spice
.include ota.spice
.include pass.spice
.include divider.spice

* RAIL
* The rail ramps to 1.35 V, below V_on, so the regulator stays off. Ammeters on the clamp and
* the monitor; the multiplier has no RF and is left out.
vrail SUPPLY 0 pwl(0 0 100u {vdd})
vprobe SUPPLY VRAIL 0
vclamp VRAIL VRAIL_CLAMP 0
vmonitor VRAIL VRAIL_MONITOR 0
cout VOUT 0 10n
rload VOUT 0 120k
cpg PG 0 100f

* FRONT END
* EN and BURST tied to the rail, trim code 8.
xclamp VRAIL_CLAMP VBN 0 clamp
xreference VRAIL VREF RAW VBN ENABLE 0 reference
xmonitor VRAIL_MONITOR VOUT RAW VBN PGTAP VRAIL VRAIL ENABLE PG 0 monitor
xota FB VREF GATE VBN ENABLE VRAIL 0 ota
xpass VRAIL GATE VOUT ENABLE pass
xdivider VOUT FB PGTAP 0 0 0 VRAIL 0 divider

.control
set num_threads=1
tran 1u 2m 0 2u
meas tran standby_ua avg i(vprobe) from=1.5m to=2m
meas tran clamp_ua avg i(vclamp) from=1.5m to=2m
meas tran monitor_ua avg i(vmonitor) from=1.5m to=2m
meas tran enable_v find v(ENABLE) at=2m
let standby_na = 1e9*standby_ua
let clamp_na = 1e9*clamp_ua
let monitor_na = 1e9*monitor_ua
echo "standby_na = $&standby_na"
echo "clamp_na = $&clamp_na"
echo "monitor_na = $&monitor_na"
.endc
.end

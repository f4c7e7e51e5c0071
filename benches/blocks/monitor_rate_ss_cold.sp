* hagrect rail comparator on a fast rail, slow and cold
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ss_cold
.temp 0
.include reference.spice
.include monitor.spice

* RAIL
* Held at 1.2 V for 1.5 s, then up at 3 V/s (the pump's excess near V_on at -15 dBm into 1 uF)
* and down at 10 V/s (10 uA from 1 uF). monitor_ready_ss_cold.sp gives the slow thresholds.
vrail VRAIL 0 pwl(0 0 0.5 1.2 2 1.2 2.1667 1.7 2.3667 1.7 2.4167 1.2)
xreference VRAIL VREF RAW VBN ENABLE 0 reference

* OUTPUT AND POWER-GOOD TAP
vout VOUT 0 1.2
vpgtap PGTAP 0 0.7
cpg PG 0 100f
xmonitor VRAIL VOUT RAW VBN PGTAP VRAIL VRAIL ENABLE PG 0 monitor

.control
set num_threads=1
save v(VRAIL) v(ENABLE)
tran 0.1m 2.4167 0 0.2m
let enable_high = (v(ENABLE) gt 0.5*v(VRAIL)) and (v(ENABLE) gt 0.3)
meas tran v_on_fast_v find v(VRAIL) when enable_high=0.5 rise=1
meas tran v_off_fast_v find v(VRAIL) when enable_high=0.5 fall=1
.endc
.end

* hagrect rail-ready trip and RAW against the rail, fast and hot
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ff_hot
.temp 70
.include reference.spice
.include monitor.spice

* RAIL
* 0.2 V/s from zero to 1.7 V and back, EN and BURST tied to the rail.
vrail VRAIL 0 pwl(0 0 8.5 1.7 17 0)
xreference VRAIL VREF RAW VBN ENABLE 0 reference

* OUTPUT AND POWER-GOOD TAP
* Bench stand-ins: VOUT at 1.20 V and PGTAP above RAW, so PG follows ENABLE and READY.
vout VOUT 0 1.2
vpgtap PGTAP 0 0.7
cpg PG 0 100f
xmonitor VRAIL VOUT RAW VBN PGTAP VRAIL VRAIL ENABLE PG 0 monitor

.control
set num_threads=1
save v(VRAIL) v(RAW) v(ENABLE) v(xmonitor.ready) @m.xmonitor.xm24.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xmonitor.xm68.msky130_fd_pr__nfet_01v8[id]
tran 1m 17 0 2m

* RAW AGAINST THE RAIL
* The deficit from RAW at 1.6 V, in %, on the way up.
let raw_settled = -1
meas tran raw_settled find v(RAW) when v(VRAIL)=1.6 rise=1
foreach rail 900 1000 1100 1200 1300
  let volts = $rail/1000
  meas tran raw_at_$rail find v(RAW) when v(VRAIL)=$&volts rise=1
  let deficit_pct = 100*(1 - raw_at_$rail/raw_settled)
  echo "raw_deficit_pct_at_$rail = $&deficit_pct"
end

* STACK CURRENT
let stack_a = abs(@m.xmonitor.xm24.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran stack_a_at_1460 find stack_a when v(VRAIL)=1.46 rise=1
meas tran stack_a_at_1700 find stack_a when v(VRAIL)=1.7 rise=1

* VBN UNIT
let unit_a = abs(@m.xmonitor.xm68.msky130_fd_pr__nfet_01v8[id])
meas tran unit_a_at_1460 find unit_a when v(VRAIL)=1.46 rise=1

* TRIPS
let ready_high = (v(xmonitor.ready) gt 0.5*v(VRAIL)) and (v(xmonitor.ready) gt 0.3)
let enable_high = (v(ENABLE) gt 0.5*v(VRAIL)) and (v(ENABLE) gt 0.3)
meas tran ready_rise_v find v(VRAIL) when ready_high=0.5 rise=1
meas tran ready_fall_v find v(VRAIL) when ready_high=0.5 fall=1 td=8.5
meas tran v_on_v find v(VRAIL) when enable_high=0.5 rise=1
meas tran v_off_v find v(VRAIL) when enable_high=0.5 fall=1 td=8.5

* ENABLE EDGE
* From 20% to 80% of the rail as ENABLE rises at V_on, with its 10 fF route and no other load.
let enable_share = v(ENABLE)/(v(VRAIL) + 1e-3)
meas tran enable_20 when enable_share=0.2 rise=1 td=1
meas tran enable_80 when enable_share=0.8 rise=1 td=1
let enable_rise_us = 1e6*(enable_80 - enable_20)
echo "enable_rise_us = $&enable_rise_us"
.endc
.end

* hagrect rail monitor sweep
.include ../build/models/junctions.spice
.include application.spice

* RAIL SWEEP
* 0.05 V/s between 0.9 and 1.7 V, where every threshold lies, and 0.45 V/s below. The rail stack
* is slowest at ss_cold, where V_on and V_off at this rate lie within 1.2 mV of their values at
* 0.01 V/s.
vrail SUPPLY 0 pwl(0 0 2 0.9 18 1.7 34 0.9 36 0)
rfeed SUPPLY VRAIL 10
xrail VRAIL 0 storage_cap

* PINS
* No RF. EN is tied to the rail. burst=1 ties BURST to the rail, burst=0 to VSS.
.param burst=1
rsource RF_IN 0 50
ven EN VRAIL 0
eburst BURST 0 VRAIL 0 {burst}

* TRIM PINS
* Trim code 8 unless --at code= names another. A set bit follows the rail.
.param code=8
.param bit3='floor(code/8)' bit2='floor(code/4)-2*floor(code/8)'
.param bit1='floor(code/2)-2*floor(code/4)' bit0='code-2*floor(code/2)'
etrim3 TRIM3 0 VRAIL 0 {bit3}
etrim2 TRIM2 0 VRAIL 0 {bit2}
etrim1 TRIM1 0 VRAIL 0 {bit1}
etrim0 TRIM0 0 VRAIL 0 {bit0}

* FRONT END
* The instance lines of spice/hagrect.spice, with VSS on ground and zero-volt ammeters on the
* clamp's VRAIL pin and on the monitor's VRAIL and VOUT pins.
xmultiplier RF_IN VRAIL 0 N1 N2 N3 0 0 N2 VRAIL multiplier
xwells N1 N2 N3 0 0 N2 VRAIL 0 wells
vclamp VRAIL VRAIL_CLAMP 0
xclamp VRAIL_CLAMP VBN 0 clamp
xreference VRAIL VREF RAW VBN ENABLE 0 reference
vmonitor VRAIL VRAIL_MONITOR 0
vmonitor_out VOUT VOUT_MONITOR 0
xmonitor VRAIL_MONITOR VOUT_MONITOR RAW VBN PGTAP EN BURST ENABLE PG 0 monitor
xota FB VREF GATE VBN ENABLE VRAIL 0 ota
xpass VRAIL GATE VOUT ENABLE pass
xdivider VOUT FB PGTAP TRIM0 TRIM1 TRIM2 TRIM3 0 divider

* OUTPUT
xout VOUT 0 storage_cap
rload VOUT 0 120k
cpg PG 0 100f

* CHATTER WATCH
* Bench latches, no part of the front end. RISEN charges once ENABLE is high, and CHATTER once
* ENABLE falls again while the rail still rises. A comparator with negative feedback around its
* tap oscillates for the rest of the sweep, so the run stops there and reads its first fall.
brisen 0 RISEN i = (v(ENABLE) > 0.5*v(VRAIL) && v(ENABLE) > 0.3 && v(RISEN) < 1) ? 1u : 0
crisen RISEN 0 1p
bchatter 0 CHATTER i = (v(RISEN) > 0.5 && v(ENABLE) < 0.5*v(VRAIL) && time < 18 && v(CHATTER) < 1) ? 1u : 0
cchatter CHATTER 0 1p

.control
save v(VRAIL) v(VOUT) v(ENABLE) v(PG) v(BURST) v(xmonitor.ready) v(CHATTER) i(vclamp) i(vmonitor) i(vmonitor_out)
* The sweep takes about 9200 time points. Twice that ends any other run that grinds.
stop when v(CHATTER) > 0.5
stop after 20000
tran 2m 36 0 4m uic
let sweep_points = length(time)
let sweep_end_s = time[length(time)-1]
echo "sweep_points = $&sweep_points"
echo "sweep_end_s = $&sweep_end_s"

* LEVELS
* A node is high above half of its own supply and above 0.3 V.
let rail = v(VRAIL)
let enable_high = (v(ENABLE) gt 0.5*rail) and (v(ENABLE) gt 0.3)
let ready_high = (v(xmonitor.ready) gt 0.5*rail) and (v(xmonitor.ready) gt 0.3)
let pg_high = (v(PG) gt 0.5*v(VOUT)) and (v(PG) gt 0.3)
let burst_mode = vecmax(v(BURST)) gt 0.5
let rising = time le 18

* MONITOR CURRENT
let monitor_na = 1e9*(i(vmonitor) + i(vmonitor_out))
let monitor_max_na = vecmax(monitor_na)
echo "monitor_max_na = $&monitor_max_na"

* READY TRIPS
* A failed meas keeps the value its vector held and prints no figure, so each starts from a flag.
let ready_rise_v = -1
let ready_fall_v = -1
meas tran ready_rise_v find v(VRAIL) when ready_high=0.5 rise=1
meas tran ready_fall_v find v(VRAIL) when ready_high=0.5 fall=1 td=18

* HIGH BELOW THE READY TRIP
* In continuous mode ENABLE equals EN by design, so only PG counts there. A trip that was not
* found leaves the whole sweep below it.
let trip_up = ready_rise_v
let trip_down = ready_fall_v
if ready_rise_v lt 0
  let trip_up = 10
end
if ready_fall_v lt 0
  let trip_down = 10
end
let below = (rising and (rail lt trip_up)) or ((not rising) and (rail lt trip_down))
let high = pg_high or (burst_mode and enable_high)
let counted = below and high
let enable_below_ready = mean(counted)*length(counted)
echo "enable_below_ready = $&enable_below_ready"

* THRESHOLDS
if burst_mode
  let v_on_v = -1
  let v_off_v = -1
  let clamp_at_v_on_a = -1
  meas tran v_on_v find v(VRAIL) when enable_high=0.5 rise=1
  meas tran v_off_v find v(VRAIL) when enable_high=0.5 fall=1
  meas tran clamp_at_v_on_a find i(vclamp) when enable_high=0.5 rise=1
  if clamp_at_v_on_a gt 0
    let clamp_at_v_on_ua = 1e6*clamp_at_v_on_a
    echo "clamp_at_v_on_ua = $&clamp_at_v_on_ua"
  end
  if (v_on_v gt 0) and (v_off_v gt 0)
    let hysteresis_v = v_on_v - v_off_v
    echo "hysteresis_v = $&hysteresis_v"
  end
end
.endc
.end

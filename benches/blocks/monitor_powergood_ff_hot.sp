* hagrect power-good threshold, fast and hot
* Run by make blocks in build/blocks.

* CORNER
* Mismatch on, eight fixed seeds below.
.lib corners.lib ff_hot
.param MC_MM_SWITCH=1
.temp 70
.param vdd=1.40
.include monitor.spice

* RAIL, BIAS AND REFERENCE
* RAW is a source at 0.67 V and VBN comes from 50 nA into a VBN unit, as the reference gives it.
vrail VRAIL 0 {vdd}
vraw RAW 0 0.67
ibias VRAIL VBN 50n
xunit VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* OUTPUT AND POWER-GOOD TAP
* Ideal resistors put PGTAP at RAW when VOUT is 97% of 1.20 V (1.164 V). VOUT rises 1 mV a
* millisecond, where GOOD's delay moves the trip by about 0.05% (against 0.1 mV a millisecond).
vout VOUT 0 pwl(0 1.15 30m 1.18)
rupper VOUT PGTAP 4.244meg
rlower PGTAP 0 5.756meg
cpg PG 0 100f

* MONITOR
* Continuous mode with EN high, so PG follows GOOD once the rail is ready.
xmonitor VRAIL VOUT RAW VBN PGTAP VRAIL 0 ENABLE PG 0 monitor

.control
set num_threads=1
let errors = vector(8)
let index = 0
foreach seed 1 2 3 4 5 6 7 8
  setseed $seed
  reset
  tran 5u 30m
  let pg_rel = v(PG) - 0.5*v(VOUT)
  let vout_pg_seed$seed = -1
  meas tran vout_pg_seed$seed find v(VOUT) when pg_rel=0 rise=1
  if vout_pg_seed$seed gt 0
    let error_pct = 100*(vout_pg_seed$seed/1.164 - 1)
    echo "pg_error_pct_seed$seed = $&error_pct"
    let errors[index] = error_pct
  else
    let errors[index] = 100
  end
  let index = index + 1
end
let worst = vecmax(abs(errors))
echo "pg_error_worst_pct = $&worst"
.endc
.end

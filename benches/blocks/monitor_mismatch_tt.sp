* hagrect monitor thresholds under mismatch, typical corner
* Run by make blocks in build/blocks.

* CORNER
* Mismatch on, sixteen fixed seeds below.
.lib corners.lib tt
.param MC_MM_SWITCH=1
.temp 27
.param vdd=1.40
.include monitor.spice

* RAIL, BIAS AND REFERENCE
* RAW is a source, so the spread is the monitor's own: tap ratio and comparator offsets.
vrail VRAIL 0 {vdd}
vraw RAW 0 0.66
ibias VRAIL VBN 50n
xunit VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vout VOUT 0 1.2
vpgtap PGTAP 0 0.66
xmonitor VRAIL VOUT RAW VBN PGTAP VRAIL VRAIL ENABLE PG 0 monitor

.control
set num_threads=1
let v_on = vector(16)
let v_off = vector(16)
let offset = vector(16)
let index = 0
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  setseed $seed
  reset
* RAIL THRESHOLDS
* A DC sweep keeps the comparator's state from point to point, so up and down give V_on and V_off.
  dc vrail 1.30 1.60 0.0005
  meas dc found_on when v(xmonitor.comp)=0.7 rise=1
  set kept_on = "$&found_on"
  dc vrail 1.60 1.25 -0.0005
  meas dc found_off when v(xmonitor.comp)=0.7 fall=1
  set kept_off = "$&found_off"
* POWER-GOOD OFFSET
  alter vrail dc=1.40
  dc vpgtap 0.64 0.68 0.0001
  meas dc found_trip when v(xmonitor.good)=0.7 rise=1
  let v_on[index] = $kept_on
  let v_off[index] = $kept_off
  let offset[index] = 1e3*(found_trip - 0.66)
  let index = index + 1
end
let on_mean = mean(v_on)
let off_mean = mean(v_off)
let on_sigma_pct = 100*sqrt(mean((v_on - on_mean)^2))/on_mean
let off_sigma_pct = 100*sqrt(mean((v_off - off_mean)^2))/off_mean
let on_shift_pct = 100*(on_mean/(24/11*0.66) - 1)
let off_shift_pct = 100*(off_mean/(2*0.66) - 1)
let pg_offset_mean_mv = mean(offset)
let pg_offset_sigma_mv = sqrt(mean((offset - pg_offset_mean_mv)^2))
echo "v_on_sigma_pct = $&on_sigma_pct"
echo "v_off_sigma_pct = $&off_sigma_pct"
echo "v_on_shift_pct = $&on_shift_pct"
echo "v_off_shift_pct = $&off_shift_pct"
echo "pg_offset_mean_mv = $&pg_offset_mean_mv"
echo "pg_offset_sigma_mv = $&pg_offset_sigma_mv"
.endc
.end

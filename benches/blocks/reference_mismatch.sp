* hagrect reference mismatch spread
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt_mm
.temp 27
.param vdd=1.40
.include reference.spice

* REFERENCE
vrail VRAIL 0 {vdd}
xreference VRAIL VREF RAW VBN VRAIL 0 reference

.control
set num_threads=1
* EIGHT FIXED SEEDS
let samples = vector(8)
let currents = vector(8)
let index = 0
foreach seed 1 2 3 4 5 6 7 8
  setseed $seed
  reset
  op
  let samples[index] = v(VREF)
  let currents[index] = 1e9*@m.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
  echo "mismatch_vref_v_seed$seed = $&v(VREF)"
  let index = index + 1
end
let vref_mean = mean(samples)
let spread_pct = 100*(vecmax(samples) - vecmin(samples))/vref_mean
let worst_pct = 100*vecmax(abs(samples/vref_mean - 1))
let iref_min = vecmin(currents)
let iref_max = vecmax(currents)
echo "mismatch_vref_mean_v = $&vref_mean"
echo "mismatch_vref_spread_pct = $&spread_pct"
echo "mismatch_vref_worst_from_mean_pct = $&worst_pct"
echo "mismatch_iref_min_na = $&iref_min"
echo "mismatch_iref_max_na = $&iref_max"
.endc
.end

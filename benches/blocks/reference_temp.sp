* hagrect reference drift over temperature
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40
.include reference.spice

* REFERENCE
vrail VRAIL 0 {vdd}
xreference VRAIL VREF RAW VBN VRAIL 0 reference

.control
set num_threads=1
dc temp 0 70 1
* DRIFT FROM THE 27 C VALUE
let vref_0c = v(VREF)[0]
let vref_27c = v(VREF)[27]
let vref_70c = v(VREF)[70]
let drift_0c_pct = 100*(vref_0c/vref_27c - 1)
let drift_70c_pct = 100*(vref_70c/vref_27c - 1)
let drift_all = abs(100*(v(VREF)/vref_27c - 1))
let drift_max_pct = vecmax(drift_all)
echo "vref_0c_v = $&vref_0c"
echo "vref_27c_v = $&vref_27c"
echo "vref_70c_v = $&vref_70c"
echo "drift_0c_pct = $&drift_0c_pct"
echo "drift_70c_pct = $&drift_70c_pct"
echo "drift_max_pct = $&drift_max_pct"
.endc
.end

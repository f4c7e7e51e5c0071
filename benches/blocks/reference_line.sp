* hagrect reference line sensitivity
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
* RAIL POINTS
* Names carry the rail as 1v35, so that make blocks reads them.
alter vrail dc=1.35
op
let vref_low = v(VREF)
let iref_na = 1e9*@m.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
let supply_na = -1e9*i(vrail)
echo "line_vref_v_1v35 = $&vref_low"
set vref_low = "$&vref_low"
echo "line_iref_na_1v35 = $&iref_na"
echo "line_supply_na_1v35 = $&supply_na"

alter vrail dc=1.40
op
let vref = v(VREF)
let iref_na = 1e9*@m.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
let supply_na = -1e9*i(vrail)
echo "line_vref_v_1v40 = $&vref"
echo "line_iref_na_1v40 = $&iref_na"
echo "line_supply_na_1v40 = $&supply_na"

alter vrail dc=1.95
op
let vref_high = v(VREF)
let iref_na = 1e9*@m.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
let supply_na = -1e9*i(vrail)
echo "line_vref_v_1v95 = $&vref_high"
echo "line_iref_na_1v95 = $&iref_na"
echo "line_supply_na_1v95 = $&supply_na"

* SENSITIVITY
* Each op opens a new plot, so the 1.35 V value is carried in a variable.
let sensitivity_pct = 100*(vref_high/$vref_low - 1)
echo "line_vref_change_pct = $&sensitivity_pct"
.endc
.end

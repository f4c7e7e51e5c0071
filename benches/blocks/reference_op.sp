* hagrect reference operating point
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
op

* OPERATING POINT
let vref = v(VREF)
let unit_na = 1e9*@m.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
let supply_na = -1e9*i(vrail)
let startup_pa = 1e12*@m.xreference.xm20.msky130_fd_pr__pfet_01v8_hvt[id]
echo "op_vref_v = $&vref"
echo "op_vbn_unit_na = $&unit_na"
echo "op_supply_na = $&supply_na"
echo "op_startup_leg_pa = $&startup_pa"

* RUNNING CHECK
* A failed operating point falls back to a transient one, so the state is checked here as well.
let running = (vref gt 0.45) and (vref lt 0.9) and (unit_na gt 20)
echo "op_running = $&running"
.endc
.end

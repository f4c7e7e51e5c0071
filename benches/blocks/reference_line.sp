* hagrect reference line sensitivity
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40
.include reference.spice

* REFERENCE
vrail VRAIL 0 {vdd}
xreference VRAIL VREF VBN 0 reference

.control
set num_threads=1
* RAIL POINTS
foreach rail 1.35 1.40 1.95
  alter vrail dc=$rail
  op
  let vref = v(VREF)
  let iref_na = 1e9*@m.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
  let supply_na = -1e9*i(vrail)
  echo "line_vref_v_$rail = $&vref"
  echo "line_iref_na_$rail = $&iref_na"
  echo "line_supply_na_$rail = $&supply_na"
end
.endc
.end

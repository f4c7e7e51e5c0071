* hagrect multiplier well junctions, reverse charge per cycle
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
* The drawn multiplier, written by signoff extract signoff/multiplier.toml multiplier. Its schematic
* holds no well or wire capacitance and is far off the match.
.include ../extracted/multiplier.spice
.include wells.spice
.include ../../benches/rf_match.spice
.include ../models/junctions.spice
.param pav_dbm=-8 vhold=1.40
.param period={1/900meg} cycles=300 average=100

* SOURCE, MATCH AND HELD RAIL
xmatch RF_IN 0 rf_match pav_dbm={pav_dbm}
xdut RF_IN VRAIL 0 N1 N2 N3 0 0 N2 VRAIL multiplier
xwells N1 N2 N3 0 0 N2 VRAIL 0 wells
vhold hold 0 {vhold}
rhold hold VRAIL 0.1
.ic v(N1)={vhold/4} v(N2)={vhold/2} v(N3)={3*vhold/4}

.save i(vhold)
+ @d.xwells.xd2w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[id] @d.xwells.xd2w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[capcur]
+ @d.xwells.xd3w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[id] @d.xwells.xd3w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[capcur]
+ @d.xwells.xd4w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[id] @d.xwells.xd4w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[capcur]
+ @d.xwells.xd2n.dsky130_fd_pr__model__parasitic__diode_ps2dn_conduction[id] @d.xwells.xd2n.dsky130_fd_pr__model__parasitic__diode_ps2dn_conduction[capcur]
+ @d.xwells.xd34n.dsky130_fd_pr__model__parasitic__diode_ps2dn_conduction[id] @d.xwells.xd34n.dsky130_fd_pr__model__parasitic__diode_ps2dn_conduction[capcur]

.control
set num_threads=1
let start = (300 - 100)/900e6
let stop = 300/900e6
let cycles = 100

foreach rail 1.35 1.40
  alterparam vhold=$rail
  reset
  tran 22.2222p 333.333n 0 22.2222p
  meas tran pump_a avg i(vhold) from=$&start to=$&stop
  let pump_fc = 1e15*pump_a/900e6
  let name = $rail*100
  echo "wells_pump_fc_$&name = $&pump_fc"

  * CONDUCTION CHARGE PER CYCLE
  * ngspice's diode current holds the junction's displacement current, so capcur is taken off.
  * The wells leaf's junctions have no capacitance, so capcur reads zero here.
  * Reverse means from cathode to anode, against the junction's diode.
  let conduction = @d.xwells.xd2w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[id] - @d.xwells.xd2w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[capcur]
  let reverse = conduction * (conduction lt 0)
  let forward = conduction * (conduction gt 0)
  meas tran reverse_c integ reverse from=$&start to=$&stop
  meas tran forward_c integ forward from=$&start to=$&stop
  let reverse_fc = -1e15*reverse_c/cycles
  let forward_fc = 1e15*forward_c/cycles
  echo "wells_d2w_reverse_fc_$&name = $&reverse_fc"
  echo "wells_d2w_forward_fc_$&name = $&forward_fc"
  let conduction = @d.xwells.xd3w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[id] - @d.xwells.xd3w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[capcur]
  let reverse = conduction * (conduction lt 0)
  let forward = conduction * (conduction gt 0)
  meas tran reverse_c integ reverse from=$&start to=$&stop
  meas tran forward_c integ forward from=$&start to=$&stop
  let reverse_fc = -1e15*reverse_c/cycles
  let forward_fc = 1e15*forward_c/cycles
  echo "wells_d3w_reverse_fc_$&name = $&reverse_fc"
  echo "wells_d3w_forward_fc_$&name = $&forward_fc"
  let conduction = @d.xwells.xd4w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[id] - @d.xwells.xd4w.dsky130_fd_pr__model__parasitic__diode_pw2dn_conduction[capcur]
  let reverse = conduction * (conduction lt 0)
  let forward = conduction * (conduction gt 0)
  meas tran reverse_c integ reverse from=$&start to=$&stop
  meas tran forward_c integ forward from=$&start to=$&stop
  let reverse_fc = -1e15*reverse_c/cycles
  let forward_fc = 1e15*forward_c/cycles
  echo "wells_d4w_reverse_fc_$&name = $&reverse_fc"
  echo "wells_d4w_forward_fc_$&name = $&forward_fc"
  let conduction = @d.xwells.xd2n.dsky130_fd_pr__model__parasitic__diode_ps2dn_conduction[id] - @d.xwells.xd2n.dsky130_fd_pr__model__parasitic__diode_ps2dn_conduction[capcur]
  let reverse = conduction * (conduction lt 0)
  let forward = conduction * (conduction gt 0)
  meas tran reverse_c integ reverse from=$&start to=$&stop
  meas tran forward_c integ forward from=$&start to=$&stop
  let reverse_fc = -1e15*reverse_c/cycles
  let forward_fc = 1e15*forward_c/cycles
  echo "wells_d2n_reverse_fc_$&name = $&reverse_fc"
  echo "wells_d2n_forward_fc_$&name = $&forward_fc"
  let conduction = @d.xwells.xd34n.dsky130_fd_pr__model__parasitic__diode_ps2dn_conduction[id] - @d.xwells.xd34n.dsky130_fd_pr__model__parasitic__diode_ps2dn_conduction[capcur]
  let reverse = conduction * (conduction lt 0)
  let forward = conduction * (conduction gt 0)
  meas tran reverse_c integ reverse from=$&start to=$&stop
  meas tran forward_c integ forward from=$&start to=$&stop
  let reverse_fc = -1e15*reverse_c/cycles
  let forward_fc = 1e15*forward_c/cycles
  echo "wells_d34n_reverse_fc_$&name = $&reverse_fc"
  echo "wells_d34n_forward_fc_$&name = $&forward_fc"
end
.endc
.end

* hagrect pump efficiency into a held rail
.include rf_match.spice
.include ../build/models/junctions.spice
.param pav_dbm=-8 vhold=1.40
.param period={1/900meg} cycles=300 average=100

* SOURCE AND MATCH
xmatch RF_IN 0 rf_match pav_dbm={pav_dbm}

* MULTIPLIER INTO A HELD RAIL
* Each deep n-well port is tied to its hold node, as in the front end's top level.
xdut RF_IN VRAIL 0 N1 N2 N3 0 0 N2 VRAIL multiplier
xwells N1 N2 N3 0 0 N2 VRAIL 0 wells
vhold hold 0 {vhold}
rhold hold VRAIL 0.1

* IDEAL STAGE VOLTAGES
.ic v(N1)={vhold/4} v(N2)={vhold/2} v(N3)={3*vhold/4}

.save i(vhold)
.tran {period/50} {cycles*period} 0 {period/50}
.meas tran irail avg i(vhold) from={(cycles-average)*period} to={cycles*period}
.meas tran efficiency_pct param='100*vhold*irail/(1e-3*pwr(10, pav_dbm/10))'
.end

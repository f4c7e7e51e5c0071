* hagrect quiescent current
.include ../spice/hagrect.spice
.include application.spice

* RAIL AND PINS
* With burst=1 and the rail below V_on the regulator stays off, and the figure is the standby current.
.param rail={vdd} burst=0
vrail supply 0 pwl(0 0 10u {rail})
vprobe supply feed 0
rfeed feed VRAIL 10
xrail VRAIL 0 storage_cap
xout VOUT 0 storage_cap
rsource RF_IN 0 50
xdut RF_IN VRAIL VOUT VRAIL BURST PG TRIM3 TRIM2 TRIM1 TRIM0 0 hagrect
vburst BURST 0 pwl(0 0 10u {rail*burst})
cpg PG 0 100f

* TRIM PINS
* The figure is taken at trim code 8, the middle of the range, unless --at code= names another.
* Each pin follows the rail's ramp when its bit is set.
.param code=8
.param bit3='floor(code/8)' bit2='floor(code/4)-2*floor(code/8)'
.param bit1='floor(code/2)-2*floor(code/4)' bit0='code-2*floor(code/2)'
vtrim3 TRIM3 0 pwl(0 0 10u {rail*bit3})
vtrim2 TRIM2 0 pwl(0 0 10u {rail*bit2})
vtrim1 TRIM1 0 pwl(0 0 10u {rail*bit1})
vtrim0 TRIM0 0 pwl(0 0 10u {rail*bit0})

* The rail ramps up so that the reference starts itself, and the average is taken once VOUT has settled.
.tran 50n 400u 0 100n uic
.meas tran iq_avg avg i(vprobe) from=300u to=400u
.meas tran iq_ua param='iq_avg*1e6'
.meas tran vout_v find v(VOUT) at=400u
.meas tran enable_v find v(xdut.enable) at=400u
.end

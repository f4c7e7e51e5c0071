* hagrect quiescent current
.include ../spice/hagrect.spice
.include application.spice

* RAIL AND PINS
vrail supply 0 pwl(0 0 10u {vdd})
vprobe supply feed 0
rfeed feed VRAIL 10
xrail VRAIL 0 storage_cap
xout VOUT 0 storage_cap
rsource RF_IN 0 50
xdut RF_IN VRAIL VOUT VRAIL VRAIL 0 0 0 0 hagrect

* The rail ramps up so that the reference starts itself, and the average is taken once VOUT has settled.
.tran 50n 400u 0 100n uic
.meas tran iq_avg avg i(vprobe) from=300u to=400u
.meas tran iq_ua param='iq_avg*1e6'
.meas tran vout_v find v(VOUT) at=400u
.end

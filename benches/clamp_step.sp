* hagrect clamp step
.include application.spice

* PUMP AND BIAS
* The rail starts at the clamp's own point with 1 uA of feed. The pump then steps by 3 mA in 1 ns.
ipump 0 VRAIL pwl(0 1u 1u 1u 1.001u 3.001m)
xreference VRAIL VREF RAW VBN VRAIL 0 reference
xrail VRAIL 0 storage_cap
xclamp VRAIL VBN 0 clamp

* PEAK RAIL
.save v(VRAIL)
.tran 2n 50u 0 10n
.meas tran vstart_v find v(VRAIL) at=0.9u
.meas tran vpeak_v max v(VRAIL)
.meas tran vfinal_v find v(VRAIL) at=50u
.end

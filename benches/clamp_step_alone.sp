* hagrect clamp step with a bench bias
.include application.spice

* PUMP AND BIAS
* The reference is not part of this configuration, so 50 nA into a unit diode sets VBN.
* The rail starts at the clamp's own point with 1 uA of feed. The pump then steps by 3 mA in 1 ns.
ibias 0 VBN 50n
xdiode VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
ipump 0 VRAIL pwl(0 1u 1u 1u 1.001u 3.001m)
xrail VRAIL 0 storage_cap
xclamp VRAIL VBN 0 clamp

* PEAK RAIL
.save v(VRAIL)
.tran 2n 50u 0 10n
.meas tran vstart_v find v(VRAIL) at=0.9u
.meas tran vpeak_v max v(VRAIL)
.meas tran vfinal_v find v(VRAIL) at=50u
.end

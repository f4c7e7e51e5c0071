* hagrect reference start-up from an empty rail
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40
.include reference.spice

* RAIL PROFILES
* fast: 10 us ramp. slow: 1 ms ramp. held: 10 us to 0.7 V, held 200 us, then 1 ms to the corner rail.
vfast FAST 0 pwl(0 0 10u {vdd})
vslow SLOW 0 pwl(0 0 1m {vdd})
vheld HELD 0 pwl(0 0 10u 0.7 210u 0.7 1.21m {vdd})

* REFERENCES UNDER TEST
xfast FAST VREF_FAST VBN_FAST 0 reference
xslow SLOW VREF_SLOW VBN_SLOW 0 reference
xheld HELD VREF_HELD VBN_HELD 0 reference

* LOADS
* Each VBN carries the gates of nine bias units (OTA tail and clamp sink), with drains on a separate supply.
* Each VREF carries the OTA's input gate.
vsink SINK 0 1.0
.subckt bias_load vbn sink
xunit1 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit2 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit3 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit4 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit5 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit6 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit7 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit8 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit9 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xload_fast VBN_FAST SINK bias_load
xload_slow VBN_SLOW SINK bias_load
xload_held VBN_HELD SINK bias_load
cin_fast VREF_FAST 0 20f
cin_slow VREF_SLOW 0 20f
cin_held VREF_HELD 0 20f

* Every node starts at zero, so no operating point can place the reference in its running state.
.tran 0.2u 2m 0 1u uic

.control
set num_threads=1
save v(VREF_FAST) v(VREF_SLOW) v(VREF_HELD) i(vfast) i(vslow) i(vheld)
run
* SETTLING AND CURRENT
foreach case fast slow held
  let vref = v(VREF_$case)
  let final = vref[length(vref)-1]
  let error = abs(vref/final - 1)
  meas tran settle_$case when error=0.01 cross=last
  meas tran current_$case avg i(v$case) from=1.9m to=2m
  let settle_us = settle_$case*1e6
  let supply_na = -current_$case*1e9
  echo "startup_settle_us_$case = $&settle_us"
  echo "startup_vref_v_$case = $&final"
  echo "startup_supply_na_$case = $&supply_na"
end
.endc
.end

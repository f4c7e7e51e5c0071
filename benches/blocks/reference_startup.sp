* hagrect reference start-up from an empty or sagging rail
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40

.include reference.spice

* RAIL PROFILES
* fast: 10 us ramp from zero. slow: 1 ms ramp from zero.
* sag: running at the corner rail, down to 0.7 V at 200 us, held, then back over 1 ms from 400 us.
* zero: rail held at the corner value, every node of the reference started in the zero-current state.
vfast FAST 0 pwl(0 0 10u {vdd})
vslow SLOW 0 pwl(0 0 1m {vdd})
vsag SAG 0 pwl(0 0 10u {vdd} 200u {vdd} 210u 0.7 400u 0.7 1.4m {vdd})
vzero ZERO 0 {vdd}

* REFERENCES UNDER TEST
xfast FAST VREF_FAST RAW_FAST VBN_FAST FAST 0 reference
xslow SLOW VREF_SLOW RAW_SLOW VBN_SLOW SLOW 0 reference
xsag SAG VREF_SAG RAW_SAG VBN_SAG SAG 0 reference
xzero ZERO VREF_ZERO RAW_ZERO VBN_ZERO ZERO 0 reference

* LOADS
* Each VBN carries the gates of twelve bias units (eight in the OTA tail, four in the clamp sink),
* with drains on a separate supply. Each VREF carries the OTA's input gate.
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
xunit10 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit11 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit12 sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xload_fast VBN_FAST SINK bias_load
xload_slow VBN_SLOW SINK bias_load
xload_sag VBN_SAG SINK bias_load
xload_zero VBN_ZERO SINK bias_load
cin_fast VREF_FAST 0 20f
cin_slow VREF_SLOW 0 20f
cin_sag VREF_SAG 0 20f
cin_zero VREF_ZERO 0 20f

* ZERO-CURRENT STATE
* Node voltages of the core held at tt with its start-up leg removed, where it stays for good.
* Every other node of the reference starts at zero.
.ic v(ZERO)={vdd} v(VBN_ZERO)=0.074 v(VREF_ZERO)=0.049 v(xzero.RAW)=0.049 v(xzero.NET)={vdd-0.1}
+ v(xzero.DRAIN)=0.069 v(xzero.DIODE1)=0.022 v(xzero.DIODE3)=0.013 v(xzero.DIODE5)=0.006
+ v(xzero.FILTER0)=0.049 v(xzero.FILTER1)=0.049 v(xzero.FILTER2)=0.049 v(xzero.FILTER3)=0.049 v(xzero.FILTER4)=0.049
+ v(xzero.FILTER5)=0.049 v(xzero.FILTER6)=0.049 v(xzero.FILTER7)=0.049

* uic skips the operating point, so no case can begin in the running state.
.tran 0.2u 2m 0 1u uic

.control
set num_threads=1
save v(VREF_FAST) v(VREF_SLOW) v(VREF_SAG) v(VREF_ZERO) v(VBN_FAST) v(VBN_SLOW) v(VBN_SAG) v(VBN_ZERO)
+ i(vfast) i(vslow) i(vsag) i(vzero)
run

* SETTLING AND CURRENT
* Settling is counted from the start of the last rise until VREF stays within 1% of its final value.
let rise_fast = 0
let rise_slow = 0
let rise_sag = 400u
let rise_zero = 0
foreach case fast slow sag zero
  let vref = v(VREF_$case)
  let vbn = v(VBN_$case)
  let final = vref[length(vref)-1]
  let bias = vbn[length(vbn)-1]
  let error = abs(vref/final - 1)
  meas tran settle_$case when error=0.01 cross=last
  meas tran current_$case avg i(v$case) from=1.9m to=2m
  let settle_us = (settle_$case - rise_$case)*1e6
  let supply_na = -current_$case*1e9
  echo "startup_settle_us_$case = $&settle_us"
  echo "startup_vref_v_$case = $&final"
  echo "startup_vbn_v_$case = $&bias"
  echo "startup_supply_na_$case = $&supply_na"
  let running = (final gt 0.45) and (final lt 0.9)
  echo "startup_running_$case = $&running"
end
.endc
.end

* hagrect regulator loop gain
.include application.spice

* RAIL AND BIAS
vrail VRAIL 0 {vdd}
xreference VRAIL VREF RAW VBN VRAIL 0 reference

* REGULATOR
* EN is tied high.
xota INP VREF GATE VBN VRAIL VRAIL 0 ota
xpass VRAIL GATE VOUT VRAIL pass
xdivider VOUT FB PGTAP TRIM0 TRIM1 TRIM2 TRIM3 0 divider

* TRIM PINS
* The figure is taken at trim code 8, the middle of the range, unless --at code= names another.
.param code=8
.param bit3='floor(code/8)' bit2='floor(code/4)-2*floor(code/8)'
.param bit1='floor(code/2)-2*floor(code/4)' bit0='code-2*floor(code/2)'
vtrim3 TRIM3 0 {vdd*bit3}
vtrim2 TRIM2 0 {vdd*bit2}
vtrim1 TRIM1 0 {vdd*bit1}
vtrim0 TRIM0 0 {vdd*bit0}

* LOOP BREAK
* The inductor closes the loop at DC and opens it for AC, so INP carries the 1 V test signal alone.
lbreak FB INP 1e9
cinject INP inject 1
vinject inject 0 dc 0 ac 1

* OUTPUT LOAD
xout VOUT 0 storage_cap
iload VOUT 0 {iload}

* LOOP GAIN
* The loop inverts, so the phase of FB at the crossover is the phase margin.
.save v(FB)
.ac dec 40 1 100meg
.meas ac ugf_hz when vdb(FB)=0
.meas ac phase_rad find vp(FB) when vdb(FB)=0
.meas ac pm_deg param='phase_rad*180/3.14159265'
.end

* hagrect clamp loop gain
.include application.spice

* PUMP AND BIAS
* The pump is a current source of {ipump}. Any output resistance of the pump adds a real pole
* far below the crossover and only raises the margin.
.param ipump=3e-3
ipump 0 VRAIL {ipump}
xreference VRAIL VREF RAW VBN VRAIL 0 reference
xrail VRAIL 0 storage_cap

* LOOP BREAK
* The rail is both the clamp's input and its output, so the loop opens at the clamp's pin.
* The inductor sets the DC point and opens for AC, so the pin carries the 1 V test signal alone.
xclamp PIN VBN 0 clamp
lbreak VRAIL PIN 1e9
cinject PIN inject 1
vinject inject 0 dc 0 ac 1

* RAIL IMPEDANCE
* A copy of the rail network takes the clamp's AC current, so v(RETURN) is the loop gain.
xcopy RETURN 0 storage_cap
rcopy RETURN 0 1e12
fcopy 0 RETURN vinject -1

* LOOP GAIN
.save v(RETURN) v(VRAIL)
.ac dec 40 100 100meg
.meas ac ugf_hz when vdb(RETURN)=0
.meas ac phase_rad find vp(RETURN) when vdb(RETURN)=0
.meas ac pm_deg param='180+phase_rad*180/3.14159265'
.end

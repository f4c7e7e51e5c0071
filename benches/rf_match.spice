* APPLICATION NETWORK, RF SIDE
* 50 Ohm source at 900 MHz and a lowpass L-match into the multiplier.
.subckt rf_match RF_OUT VSS pav_dbm=-8
.param frequency=900meg
.param amplitude={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.param lmatch=111.3n cmatch=115.9f
.param rloss={2*3.14159265*frequency*lmatch/40}

vsource source VSS dc 0 sin(0 {amplitude} {frequency})
rsource source feed 50
lseries feed coil {lmatch}
rseries coil RF_OUT {rloss}
cshunt RF_OUT VSS {cmatch}
.ends rf_match

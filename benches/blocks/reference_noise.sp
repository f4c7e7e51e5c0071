* hagrect reference output noise
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40
.include reference.spice

* REFERENCE
vrail VRAIL 0 {vdd} ac 1
xreference VRAIL VREF RAW VBN VRAIL 0 reference
cinput VREF 0 20f

.control
set num_threads=1
* NOISE AT THE FILTER OUTPUT
noise v(VREF) vrail dec 20 1 1meg

* SPOT DENSITIES
* The spectrum is in the first noise plot. Points 40 and 60 of the sweep are 100 Hz and 1 kHz.
setplot noise1
let density_100_nv = 1e9*onoise_spectrum[40]
let density_1k_nv = 1e9*onoise_spectrum[60]
echo "noise_density_100hz_nv = $&density_100_nv"
echo "noise_density_1khz_nv = $&density_1k_nv"

* TOTAL FROM 1 HZ TO 1 MHZ
setplot noise2
let noise_uv = 1e6*onoise_total
echo "noise_vref_uv_rms = $&noise_uv"
.endc
.end

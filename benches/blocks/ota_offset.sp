* hagrect OTA input offset under mismatch, typical corner
* Run by make blocks in build/blocks.

* CORNER
* Mismatch on, seeds 1 to 64 below.
.lib corners.lib tt_mm
.temp 27
.param vdd=1.40
.include ota.spice
.include pass.spice

* BIAS
* 50 nA into a unit diode sets VBN and a source stands for VREF, so the spread is the OTA's own.
ibias 0 VBN 50n
xdiode VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vreference VREF 0 0.67

* REGULATOR
* INP is the feedback input, as in the front end. A bench divider sets VOUT near 1.20 V.
vrail VRAIL 0 {vdd}
xota FB VREF GATE VBN VRAIL VRAIL 0 ota
xpass VRAIL GATE VOUT VRAIL pass
rtop VOUT FB 530k
rbottom FB 0 670k
iload VOUT 0 5u

.control
set num_threads=1
* Vectors are made before the first analysis, so that every later plot sees them.
let nominal = vector(5)
let offset = vector(64)
let pair_term = vector(64)
let mirror_term = vector(64)
let index = 0

* NOMINAL
* Threshold sums of the four units a side without mismatch, and the gm of a mirror unit over a pair unit.
alterparam MC_MM_SWITCH=0
reset
op
let pair_sum = 0
let mirror_sum = 0
foreach unit a b c d
  let pair_sum = pair_sum + @m.xota.xm1{$unit}.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xota.xm2{$unit}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let mirror_sum = mirror_sum + @m.xota.xm4{$unit}.msky130_fd_pr__pfet_01v8_lvt[vth] - @m.xota.xm3{$unit}.msky130_fd_pr__pfet_01v8_lvt[vth]
end
let nominal[0] = pair_sum
let nominal[1] = mirror_sum
let nominal[2] = @m.xota.xm4a.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xota.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm]
let nominal[3] = v(FB) - v(VREF)
let nominal[4] = v(GATE)
let tail_na = 1e9*(@m.xota.xm5.msky130_fd_pr__nfet_01v8[id])
echo "ota_tail_na = $&tail_na"

* SIXTY-FOUR FIXED SEEDS
* Each sample's offset is split into the input pair's threshold difference and the mirror's,
* the latter referred to the input by the gm ratio. The pfet's threshold reads as a magnitude.
alterparam MC_MM_SWITCH=1
repeat 64
  let seed = index + 1
  setseed $&seed
  reset
  op
  let pair_sum = 0
  let mirror_sum = 0
  foreach unit a b c d
    let pair_sum = pair_sum + @m.xota.xm1{$unit}.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xota.xm2{$unit}.msky130_fd_pr__nfet_01v8_lvt[vth]
    let mirror_sum = mirror_sum + @m.xota.xm4{$unit}.msky130_fd_pr__pfet_01v8_lvt[vth] - @m.xota.xm3{$unit}.msky130_fd_pr__pfet_01v8_lvt[vth]
  end
  let offset[index] = 1e3*(v(FB) - v(VREF) - nominal[3])
  let pair_term[index] = 250*(pair_sum - nominal[0])
  let mirror_term[index] = 250*nominal[2]*(mirror_sum - nominal[1])
  let index = index + 1
end

* SPREAD
* The residual is what the two threshold terms leave unexplained.
let offset_mean = mean(offset)
let offset_sigma_mv = sqrt(mean((offset - offset_mean)^2))
let pair_sigma_mv = sqrt(mean((pair_term - mean(pair_term))^2))
let mirror_sigma_mv = sqrt(mean((mirror_term - mean(mirror_term))^2))
let residual = offset - pair_term - mirror_term
let residual_sigma_mv = sqrt(mean((residual - mean(residual))^2))
let systematic_offset_mv = 1e3*nominal[3]
let gate_v = nominal[4]
let gm_ratio = nominal[2]
echo "gate_v = $&gate_v"
echo "systematic_offset_mv = $&systematic_offset_mv"
echo "mirror_to_pair_gm_ratio = $&gm_ratio"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "pair_sigma_mv = $&pair_sigma_mv"
echo "mirror_sigma_mv = $&mirror_sigma_mv"
echo "residual_sigma_mv = $&residual_sigma_mv"
.endc
.end

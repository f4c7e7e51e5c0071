* hagrect vertical PNP gain at the p-well emitters' current density
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27

* KIT VERTICAL PNP
* The kit's vertical PNP (p+ emitter, n-well base, substrate collector) stands in for the
* multiplier's p-well, deep n-well and substrate, which the kit does not model. Its emitter is
* 3.4 x 3.4 um. The base sits at 0.70 V above the collector, as DNW2 on N2 does at a 1.40 V rail.
vcollector collector 0 0
vbase base 0 0.70
ie 0 emitter 1n
xpnp collector base emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* CURRENT DENSITIES
* 0.115 fC a cycle at 900 MHz over D2's 42.6 um2 p-well is 2.43 pA/um2 on average. The pulse
* peaks at about ten times that, so both densities are taken, scaled to the kit's 11.56 um2.
.control
set num_threads=1
foreach density 2.43e-12 2.43e-11
  let current = $density*11.56
  alter ie dc=$&current
  op
  let beta = i(vcollector)/i(vbase)
  let alpha = i(vcollector)/$&current
  let name = floor(log10($density)) + 13
  echo "pnp_beta_density$&name = $&beta"
  echo "pnp_alpha_density$&name = $&alpha"
end
.endc
.end

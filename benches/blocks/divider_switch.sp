* hagrect trim switch on-resistance against its segment
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib ss_cold
.temp 0
.param vdd=1.35
.include divider.spice

* DIVIDER AT 1.20 V
* Each switch is closed alone, so every segment below it is in the string and its source sits highest.
vout VOUT 0 1.20
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 0
xdivider VOUT FB PGTAP TRIM0 TRIM1 TRIM2 TRIM3 0 divider

.control
set num_threads=1
op
let segment0 = v(xdivider.tap1)/(-i(vout))
let segment1 = (v(xdivider.tap3) - v(xdivider.tap1))/(-i(vout))
let segment2 = (v(xdivider.tap7) - v(xdivider.tap3))/(-i(vout))
let segment3 = (v(xdivider.tap15) - v(xdivider.tap7))/(-i(vout))
alter vtrim0 dc=1.35
op
let ratio_pct = 100*v(xdivider.tap1)/(-i(vout))/op1.segment0
echo "switch_ratio_pct_bit0 = $&ratio_pct"
alter vtrim0 dc=0
alter vtrim1 dc=1.35
op
let ratio_pct = 100*(v(xdivider.tap3) - v(xdivider.tap1))/(-i(vout))/op1.segment1
echo "switch_ratio_pct_bit1 = $&ratio_pct"
alter vtrim1 dc=0
alter vtrim2 dc=1.35
op
let ratio_pct = 100*(v(xdivider.tap7) - v(xdivider.tap3))/(-i(vout))/op1.segment2
echo "switch_ratio_pct_bit2 = $&ratio_pct"
alter vtrim2 dc=0
alter vtrim3 dc=1.35
op
let ratio_pct = 100*(v(xdivider.tap15) - v(xdivider.tap7))/(-i(vout))/op1.segment3
echo "switch_ratio_pct_bit3 = $&ratio_pct"
.endc
.end

* hagrect power-good share against trim code
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40
.include divider.spice

* VOUT AND TRIM LEVELS
* A bench source holds VOUT at 1.20 V. A set TRIM bit is tied to vdd, a clear one to VSS.
vhigh HIGH 0 {vdd}
vout VOUT 0 1.20

* ONE DIVIDER FOR EACH CODE
xcode0 VOUT FB0 PGTAP0 0 0 0 0 0 divider
xcode1 VOUT FB1 PGTAP1 HIGH 0 0 0 0 divider
xcode2 VOUT FB2 PGTAP2 0 HIGH 0 0 0 divider
xcode3 VOUT FB3 PGTAP3 HIGH HIGH 0 0 0 divider
xcode4 VOUT FB4 PGTAP4 0 0 HIGH 0 0 divider
xcode5 VOUT FB5 PGTAP5 HIGH 0 HIGH 0 0 divider
xcode6 VOUT FB6 PGTAP6 0 HIGH HIGH 0 0 divider
xcode7 VOUT FB7 PGTAP7 HIGH HIGH HIGH 0 0 divider
xcode8 VOUT FB8 PGTAP8 0 0 0 HIGH 0 divider
xcode9 VOUT FB9 PGTAP9 HIGH 0 0 HIGH 0 divider
xcode10 VOUT FB10 PGTAP10 0 HIGH 0 HIGH 0 divider
xcode11 VOUT FB11 PGTAP11 HIGH HIGH 0 HIGH 0 divider
xcode12 VOUT FB12 PGTAP12 0 0 HIGH HIGH 0 divider
xcode13 VOUT FB13 PGTAP13 HIGH 0 HIGH HIGH 0 divider
xcode14 VOUT FB14 PGTAP14 0 HIGH HIGH HIGH 0 divider
xcode15 VOUT FB15 PGTAP15 HIGH HIGH HIGH HIGH 0 divider

* SHARE AT EVERY CODE
* PG trips where PGTAP reaches VREF and the loop holds FB at VREF, so the trip lies at
* V(FB)/V(PGTAP) of the regulated VOUT.
.control
set num_threads=1
op
let least = 100
let largest = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let share = 100*v(FB$code)/v(PGTAP$code)
  echo "share_pct_code$code = $&share"
  if share < least
    let least = share
  end
  if share > largest
    let largest = share
  end
end
echo "share_pct_least = $&least"
echo "share_pct_largest = $&largest"
let factor8 = v(FB8)/1.20
echo "feedback_factor_code8 = $&factor8"
.endc
.end

* hagrect divider trim step between codes 8 and 9, divider alone

* VOUT AND TRIM LEVELS
* The pass device and the OTA are not part of this configuration, so a bench source holds VOUT at 1.20 V.
* A set TRIM bit is tied to the corner's vdd, a clear one to VSS.
vhigh HIGH 0 {vdd}

* ONE DIVIDER FOR EACH CODE
* Pins are VOUT FB PGTAP TRIM0 TRIM1 TRIM2 TRIM3 VSS. Each copy has its own VOUT source for its current.
vout0 VOUT0 0 1.20
xcode0 VOUT0 FB0 PGTAP0 0 0 0 0 0 divider
vout1 VOUT1 0 1.20
xcode1 VOUT1 FB1 PGTAP1 HIGH 0 0 0 0 divider
vout2 VOUT2 0 1.20
xcode2 VOUT2 FB2 PGTAP2 0 HIGH 0 0 0 divider
vout3 VOUT3 0 1.20
xcode3 VOUT3 FB3 PGTAP3 HIGH HIGH 0 0 0 divider
vout4 VOUT4 0 1.20
xcode4 VOUT4 FB4 PGTAP4 0 0 HIGH 0 0 divider
vout5 VOUT5 0 1.20
xcode5 VOUT5 FB5 PGTAP5 HIGH 0 HIGH 0 0 divider
vout6 VOUT6 0 1.20
xcode6 VOUT6 FB6 PGTAP6 0 HIGH HIGH 0 0 divider
vout7 VOUT7 0 1.20
xcode7 VOUT7 FB7 PGTAP7 HIGH HIGH HIGH 0 0 divider
vout8 VOUT8 0 1.20
xcode8 VOUT8 FB8 PGTAP8 0 0 0 HIGH 0 divider
vout9 VOUT9 0 1.20
xcode9 VOUT9 FB9 PGTAP9 HIGH 0 0 HIGH 0 divider
vout10 VOUT10 0 1.20
xcode10 VOUT10 FB10 PGTAP10 0 HIGH 0 HIGH 0 divider
vout11 VOUT11 0 1.20
xcode11 VOUT11 FB11 PGTAP11 HIGH HIGH 0 HIGH 0 divider
vout12 VOUT12 0 1.20
xcode12 VOUT12 FB12 PGTAP12 0 0 HIGH HIGH 0 divider
vout13 VOUT13 0 1.20
xcode13 VOUT13 FB13 PGTAP13 HIGH 0 HIGH HIGH 0 divider
vout14 VOUT14 0 1.20
xcode14 VOUT14 FB14 PGTAP14 0 HIGH HIGH HIGH 0 divider
vout15 VOUT15 0 1.20
xcode15 VOUT15 FB15 PGTAP15 HIGH HIGH HIGH HIGH 0 divider

.control
op

* FEEDBACK FACTOR AND STEPS
* A step is the rise of VOUT from the code below it, for a fixed reference.
let factor8 = v(FB8)/1.20
echo "factor_code8 = $&factor8"
let previous = v(FB0)/1.20
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let factor = v(FB$code)/1.20
  let step = 100*(previous/factor - 1)
  echo "step_pct_code$code = $&step"
  let previous = factor
end

* POWER-GOOD SHARE
* PG trips where PGTAP reaches VREF and the loop holds FB at VREF, so the trip lies at
* V(FB)/V(PGTAP) of the regulated VOUT.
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

* CURRENT AT CODE 8
let current8 = -i(vout8)*1e9
echo "current_code8_na = $&current8"

* SWITCH ON-RESISTANCE
* Each switch is closed alone and compared with its open segment at code 0.
let segment0 = v(xcode0.tap1)/(-i(vout0))
let segment1 = (v(xcode0.tap3) - v(xcode0.tap1))/(-i(vout0))
let segment2 = (v(xcode0.tap7) - v(xcode0.tap3))/(-i(vout0))
let segment3 = (v(xcode0.tap15) - v(xcode0.tap7))/(-i(vout0))
let ratio0 = 100*v(xcode1.tap1)/(-i(vout1))/segment0
let ratio1 = 100*(v(xcode2.tap3) - v(xcode2.tap1))/(-i(vout2))/segment1
let ratio2 = 100*(v(xcode4.tap7) - v(xcode4.tap3))/(-i(vout4))/segment2
let ratio3 = 100*(v(xcode8.tap15) - v(xcode8.tap7))/(-i(vout8))/segment3
echo "switch_pct_bit0 = $&ratio0"
echo "switch_pct_bit1 = $&ratio1"
echo "switch_pct_bit2 = $&ratio2"
echo "switch_pct_bit3 = $&ratio3"
.endc
.end

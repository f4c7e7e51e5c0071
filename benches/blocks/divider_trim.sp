* hagrect output voltage against trim code
* Run by make blocks in build/blocks.

* CORNER
.lib corners.lib tt
.temp 27
.param vdd=1.40
.include divider.spice

* DIVIDER AT 1.20 V
vout VOUT 0 1.20
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 0
xdivider VOUT FB PGTAP TRIM0 TRIM1 TRIM2 TRIM3 0 divider

* TRIM CODES 0 TO 15
* A step is the rise of VOUT from the code below it, for a fixed reference.
.control
set num_threads=1
let high = 1.40
let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*bit3
  let bit1 = floor(code/2) - 4*bit3 - 2*bit2
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  let level0 = bit0*high
  let level1 = bit1*high
  let level2 = bit2*high
  let level3 = bit3*high
  alter vtrim0 dc=$&level0
  alter vtrim1 dc=$&level1
  alter vtrim2 dc=$&level2
  alter vtrim3 dc=$&level3
  op
  let factor = v(FB)/1.20
  let current_na = -i(vout)*1e9
  echo "feedback_factor_code$&code = $&factor"
  if code > 0
    let step_pct = 100*($previous/factor - 1)
    echo "step_pct_code$&code = $&step_pct"
  end
  if code = 8
    echo "divider_current_na = $&current_na"
  end
  set previous = "$&factor"
  let code = code + 1
end
.endc
.end

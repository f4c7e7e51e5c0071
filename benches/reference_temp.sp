* hagrect reference drift over temperature, reference alone

* REFERENCE
vrail VRAIL 0 {vdd}
xreference VRAIL VREF RAW VBN VRAIL 0 reference

.control
dc temp 0 70 1

* RUNNING CHECK
* The sweep starts from an operating point at 0 C. A reference left in its zero-current state
* must not pass, so the drift is printed only while VREF at 27 C lies in its running range,
* and the row has no figure otherwise.
let vref_27c = v(VREF)[27]
let running = (vref_27c gt 0.6) and (vref_27c lt 0.75)
echo "vref_27c_v = $&vref_27c"
echo "running = $&running"

* DRIFT FROM THE 27 C VALUE
let vref_0c = v(VREF)[0]
let vref_70c = v(VREF)[70]
let drift_all = abs(100*(v(VREF)/vref_27c - 1))
let drift_max_pct = vecmax(drift_all)
echo "vref_0c_v = $&vref_0c"
echo "vref_70c_v = $&vref_70c"
if running eq 1
  echo "drift_max_pct = $&drift_max_pct"
end
.endc
.end

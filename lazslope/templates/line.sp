XDUT VDD 0 VOUT @CELL@
VDD VDD 0 dc {vdd}
CLOAD VOUT 0 1p

.control
set numdgt=7

* Steps of 50 mV from 2.7 to 3.6 V
dc VDD 2.7 3.6 0.05
let supply = "v-sweep"
let vout = v(VOUT)
let points = length(vout)
if points <> 19
  echo "line: the sweep has $&points points where 19 were asked for"
else
  if abs(supply[0] - 2.7) > 1e-6 or abs(supply[12] - 3.3) > 1e-6 or abs(supply[18] - 3.6) > 1e-6
    echo "line: the sweep runs from $&supply[0] to $&supply[18] V, not from 2.7 to 3.6 V"
  else

    * Steepest step, in % of VOUT at 3.3 V
    let steps = abs((vout[1,18] - vout[0,17])/(supply[1,18] - supply[0,17]))
    let line_pct_v = 100*vecmax(steps)/vout[12]
    print line_pct_v
  end
end
.endc
.end

XDUT VDD 0 VOUT @CELL@
VDD VDD 0 dc {vdd}
CLOAD VOUT 0 1p

.control
set numdgt=7

* VOUT at 27 C
option temp=27
op
set opplot = $curplot

* Sweep of 67 points
dc temp -40 125 2.5
let temperature = "temp-sweep"
let vout = v(VOUT)
let points = length(vout)
if points <> 67
  echo "tempsweep: the sweep has $&points points where 67 were asked for"
else
  if abs(temperature[0] + 40) > 1e-6 or abs(temperature[66] - 125) > 1e-6
    echo "tempsweep: the sweep runs from $&temperature[0] to $&temperature[66] C, not from -40 to 125 C"
  else

    * Least-squares line and the largest distance from it
    let centre = mean(temperature)
    let slope = mean((temperature - centre)*(vout - mean(vout)))/mean((temperature - centre)^2)
    let line = mean(vout) + slope*(temperature - centre)
    let slope_mv_c = 1e3*abs(slope)
    let vout27_v = {$opplot}.v(VOUT)
    print slope_mv_c vout27_v
    if slope = 0
      echo "tempsweep: VOUT has no slope, so its nonlinearity is undefined"
    else
      let nonlin_pct = 100*vecmax(abs(vout - line))/(abs(slope)*165)
      print nonlin_pct
    end
  end
end
.endc
.end

XDUT VDD 0 VOUT @CELL@
VDD VDD 0 dc {vdd} pwl(0 {held*vdd} {ramp} {vdd})
CLOAD VOUT 0 1p

* Ramp time of VDD, and held=1 where VDD is up from the start
.param ramp=1u held=0

* Node A sits at 0 V in the initial solution of every transient and is free from t = 0
.ic v(xdut.a)=0

* Backward Euler with a tight truncation error. The trapezoidal rule and second-order Gear stop some runs at
* ss_res_wcs, -40 C and 2.7 V with "timestep too small" at node A or INJECT, which the pull-up's strings of
* nearly-off units cause. The two strings alone fail so with backward Euler at the default trtol of 7, too.
* With the sensor written as regions, which changes ngspice's order of equations, ff_res_bcs at -40 C and 2.7 V
* also stops so at the default chgtol of 1e-14 C. At 1e-15 C every run ends.
.option method=gear maxord=1 trtol=1 chgtol=1e-15

.control
set numdgt=7

* Every run steps at most a 500th of its length, so that its last 0.3 ms hold 65 points or more
let points = 500

* DC value of VOUT
op
set opplot = $curplot

* VDD ramped in 1 us. Each run begins a new plot, so that a run which makes none leaves its plot without a time.
setplot new
let limit = 1.301m/points
tran $&limit 1.301m 0 $&limit
set fastplot = $curplot
let event = 1u
let stop = 1.301m

* VDD ramped in 1 ms
alterparam ramp=1m
reset
setplot new
let limit = 2.3m/points
tran $&limit 2.3m 0 $&limit
set slowplot = $curplot
let event = 1m
let stop = 2.3m

* VDD up from the start and node A released at t = 0. Its print step of 1 ns sets the first time step. With the
* step limit there instead, ngspice finds no first time point at ff, 125 C and 3.6 V, where MS1 drives A hard.
alterparam held=1
reset
setplot new
let limit = 1.3m/points
tran 1n 1.3m 0 $&limit
set releaseplot = $curplot
let event = 0
let stop = 1.3m

* Band of 1 % about the DC value, over the last 0.3 ms of each run
foreach analysis $fastplot $slowplot $releaseplot
  setplot $analysis
  let dc = {$opplot}.v(VOUT)
  let ended = time[length(time) - 1]
  let reached = ended ge 0.999999*stop
  let deviation = abs(v(VOUT) - dc)
  let settled = vecmax(deviation*(time ge (event + 1m))) le 0.01*dc
  let outside = vecmax(time*(deviation gt 0.01*dc))
end

* Figures only where the operating point is the on state, every run reached its end and the release began with
* node A held. In the state without current VOUT is leakage times R1, some microvolts, and runs that stayed in that
* state would count as settled about it.
let fast_ended = {$fastplot}.ended
let slow_ended = {$slowplot}.ended
let every_run = {$fastplot}.reached*{$slowplot}.reached*reached
let held_v = v(xdut.a)[0]
if dc > 0.01
  if every_run > 0
    if abs(held_v) < 1e-3
      let started = {$fastplot}.settled*{$slowplot}.settled
      let released = settled
      let startup_us = 1e6*{$fastplot}.outside
      print started released startup_us
    else
      echo "startup: node A is not held at 0 V when the release begins"
    end
  else
    echo "startup: the transients end at $&fast_ended, $&slow_ended and $&ended s, not at 1.301e-3, 2.3e-3 and 1.3e-3 s"
  end
else
  echo "startup: the operating point gives no VOUT above 10 mV, so it is not the state with current"
end
.endc
.end

Benches
=======

Every row of the Widlar-peaking sensor's specification is measured by one bench, and ``signoff run
signoff/widlar_peaking.toml`` runs each bench at every corner and condition that its row names. This note gives
the benches, how each one measures its figures, what the sized schematic gives, and how the measurements and the
faults are checked.

The benches
-----------

The decks in benches/widlar_peaking/ are plain ngspice with a title line that names their generator. They are
written by lazslope.netlist from the templates in lazslope/templates/, with ``lazslope benches widlar_peaking``
(or ``make cells``), and committed. ``make`` writes them again into build/benches/, and sign-off's [[rebuilt]]
check compares the two. Each deck instantiates the cell as XDUT between VDD, ground and VOUT, feeds it from
{vdd}, loads VOUT with 1 pF and prints its figures as "name = number". Sign-off supplies the models, the corner,
the temperature and the supply.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - op
     - operating point
     - idd_ua, the current drawn from VDD, and vout_mv
   * - tempsweep
     - operating point at 27 °C, then a DC sweep of temperature from -40 to 125 °C in 2.5 °C steps
     - slope_mv_c, nonlin_pct and vout27_v
   * - line
     - DC sweep of VDD from 2.7 to 3.6 V in 50 mV steps
     - line_pct_v
   * - vddmin
     - DC sweeps of VDD from 3.3 down to 1.2 V in 10 mV steps at -40 and at 125 °C
     - vddmin_v
   * - startup
     - operating point, then three transients: VDD ramped from 0 V in 1 µs, the same in 1 ms, and VDD up from the
       start with node A held at 0 V by an .ic and released at t = 0
     - started, released and startup_us
   * - predict
     - the command ``lazslope predict``, which sweeps sign-off's netlist from -40 to 125 °C and runs the three
       predictors at the same corner
     - slope_error_pct, published_error_pct and exact_error_pct

The figures are computed in ngspice's control language, with the definitions of the architecture's bench table,
which lazslope.method.loop's measurement functions also use.

- slope_mv_c is the magnitude of the least-squares slope of VOUT over the 67 temperatures, and nonlin_pct is the
  largest distance of VOUT from that line in % of the line's span over 165 °C.
- line_pct_v is the largest \|ΔVOUT/ΔVDD\| between neighbouring supplies, in % of VOUT at 3.3 V per volt.
- vddmin_v is the lowest supply from which every higher supply keeps the slope (VOUT at 125 °C less VOUT at
  -40 °C, over 165 °C) within 2 % of its value at 3.3 V. The search stops at the first supply outside the band,
  from 3.3 V down.

- started is 1 when VOUT stays within 1 % of its DC value over the last 0.3 ms of both ramp runs, and released is
  1 when it does so after the release. Each run ends 1.3 ms after its ramp or its release, so VOUT must have
  entered the band within 1 ms and stayed there. startup_us is the last time that VOUT lies outside the band
  after the 1 µs ramp, from the start of the ramp.
- slope_error_pct is the distance of the loop predictor's least-squares slope from the one of the ngspice sweep,
  in % of the latter, and the other two are the same for the published and the exact predictor. The design method
  note describes the command in its section The predict bench.

Before it computes anything, each deck checks that its sweep has the points and the end values that it asked
for. A sweep that ngspice cut short, or one that runs over other values, makes the deck print one line saying so
and no figure, and sign-off then counts the row as not measured. The tempsweep deck prints no nonlinearity for a
VOUT without slope, and the vddmin deck prints nothing when VOUT at 3.3 V is the same at both temperatures. The
startup deck prints nothing when its DC value is not above 10 mV, when a transient stops before its end, and when
node A was not at 0 V at the start of the release. In the state without current VOUT is only leakage times R1, so
an operating point there would let runs that never turn on count as settled. Each transient starts in a new plot, so that one which ngspice
refuses cannot lend the figures of the run before it.

The transients of the startup bench use backward Euler with a truncation tolerance of 1 and a step limit of a
500th of each run. At ss_res_wcs and -40 °C the trapezoidal rule and second-order Gear stopped some runs with
"timestep too small" at node A or at the injector's gate, which the two strings of nearly-off pull-up units cause.
The release starts with a time step of 1 ns, because at ff, 125 °C and 3.6 V, where the injector drives A hard,
ngspice found no first time point with the step limit alone.

Since the sensor is written as five regions, which changes the order of ngspice's equations, the run at
ff_res_bcs, -40 °C and 2.7 V also stops with "timestep too small" at node A, 0.2 µs into the 1 µs ramp, at
ngspice's default charge tolerance of 1e-14 C. ``signoff sim signoff/widlar_peaking.toml startup --schematic``
showed that on the template of commit 59d4694 with its chgtol removed. The bench therefore sets chgtol to
1e-15 C, and with it all 60 runs gave their figures in the spec check of commit 0892eb3.

The schematic against the specification
---------------------------------------

The sensor's top cell is not laid out yet, so every row fails for the missing layout and stands in
signoff/pending. Until then sign-off holds the schematic cells/widlar_peaking.spice to each row in an item of its
own. The mismatch rows run their ten fixed-seed samples on the schematic too.

The figures below are the worst of each row from ``signoff run signoff/widlar_peaking.toml`` at commit 21322bc,
as its spec/table.md gives them. The startup rows run at -40 and 125 °C and at 2.7 and 3.6 V at every corner, and
the line row at -40, 27 and 125 °C.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - where
   * - supply_current
     - at most 8 µA
     - 1.902 µA
     - ss_res_bcs
   * - slope
     - at least 1 mV/°C
     - 1.303 mV/°C
     - ff_res_bcs
   * - nonlinearity
     - at most 1 %
     - 0.529 %
     - ss_res_bcs
   * - min_supply
     - at most 2.5 V
     - 1.84 V
     - ss_res_wcs
   * - line_sensitivity
     - at most 1 %/V
     - 0.566 %/V
     - ff_res_bcs, 125 °C
   * - slope_prediction
     - at most 10 %
     - 0.036 %
     - ff_res_wcs
   * - startup
     - 1
     - 1 in all 60 runs
     -
   * - startup_release
     - 1
     - 1 in all 60 runs
     -
   * - slope_mismatch
     - at least 1 mV/°C
     - 1.493 mV/°C
     - tt, sample 5 of 10
   * - nonlinearity_mismatch
     - at most 1 %
     - 0.190 %
     - tt, sample 4 of 10

Every schematic item of a binding row passes. The area row has no schematic item, since it measures the layout.
Of the stretch rows, the published and the exact predictor miss their 10 % by far (178 % to 349 % and 79 % to
118 %), as the design method note explains in its section The predict bench. The standard deviation of VOUT over
40 mismatch samples is 2.20 mV at tt. The spread and PSRR benches are not built yet, but the sensor misses both
rows. Its VOUT at 27 °C spans about 37.5 % of tt's value over the fifteen corners in the sizing note's section
Figures at every corner (``lazslope sweep widlar_peaking`` at commit 5735050). The drawn sensor's PSRR at 10 kHz
falls short at -40 and 27 °C, and the project keeps no run of it.

The slowest start after the 1 µs ramp takes 373 µs, at ss_res_bcs, -40 °C and 2.7 V. The sizing note's section
Start-up gives the start-up times and why they are set by the loop and not by the injector.

How the measurements are checked
--------------------------------

Each figure that a deck computes is tested in tests/test_benches.py and tests/test_startup_bench.py. The tests
render the real templates around a synthetic cell of B sources with the sensor's ports and node A, and run ngspice
on it directly.

- A line with a known parabola gives slope_mv_c, nonlin_pct and vout27_v by hand. The tests also take the
  nonlinearity just below and just above 1 %, the slope just either side of 1 mV/°C in both senses, and a curve
  whose largest distance from the line is at the cold end and then at the hot end, against
  lazslope.method.loop.least_squares on the same points.
- line_pct_v is taken by hand on a straight line whose VOUT at 3.3 V differs from its ends, just either side of
  1 %/V in both senses, and on curves whose steepest step is at either end of the sweep.
- vddmin_v is taken by hand for a VOUT that collapses below a knee, just either side of 2.5 V, and with the band
  left first by the cold end and then by the hot end, against loop.minimum_supply.
- started and released are tested with VOUT ending 0.9 % and 1.1 % off its DC value in both directions, with a
  DC value just below and just above 10 mV, with the release entering the band 0.99 ms and 1.01 ms after it, and
  with each of the three runs failing while the others settle. startup_us is tested against the known edge of the
  synthetic waveform.
- Each deck is also run with its sweep cut short, shifted or left out, and the startup deck with a failed
  operating point, a DC value of zero or below, a transient stopped early or refused and a cell without node A.
  None of these prints a figure.

On the sized schematic at tt the figures are compared with second sources. The tempsweep deck's slope and
nonlinearity agree with loop.least_squares on the sweep that the same deck writes out, within 1e-6 and 1e-5 of
their values. op, tempsweep and vddmin agree with ``lazslope sweep``'s figures at tt. line_pct_v, the steepest
step, must lie between the mean sensitivity of two operating points at 2.7 and 3.6 V and 1.5 times that mean, and
at tt it lies 30 % above the mean (0.425 against 0.326 %/V in tests/test_benches.py at commit bb87fdb), because
the drain conductance is largest at the low end. The predict command's ngspice slope agrees with
``lazslope sweep``'s slope at tt within 0.1 %.

startup_us of the 1 µs ramp at tt, 27 °C and 3.3 V was to agree with a hand estimate from the injector's current
and the capacitance at node A within a factor of 2. It does not. The estimate gives 1.0 µs and the bench 91.6 µs,
because the start-up only lifts node A to the sense device's threshold and the loop then turns itself on. The test
stays in as a strict expected failure, and the sizing note's section Start-up gives the finding.

Faults
------

Three faults of the specification are planted in the design, each by a patch in tests/faults/ whose first lines
say that it is a deliberate test bug. signoff plants each one in a copy of the project and runs the check that
must catch it.

.. list-table::
   :header-rows: 1

   * - fault
     - planted by
     - caught by
   * - peaking_resistor_half_design
     - R4 at half its length in designs/widlar_peaking.toml, with the netlists written again and no new sizing
     - the [[rebuilt]] check of designs/widlar_peaking.toml against the sizing that ``make`` runs into
       build/designs/
   * - peaking_resistor_half_design_nonlinearity
     - the same patch
     - the nonlinearity row on the schematic, 1.12 % to 1.55 % at the fifteen corners
   * - startup_removed
     - the design without MS1, MS2 and MS3, with the design reader patched to take it
     - the startup_release row on the schematic, where the loop stays off after the release in 48 of the 60 runs,
       among them ss_res_wcs at -40 °C

The figures in this table come from the sign-off run at commit 21322bc. Without the start-up, both supply ramps
still start the loop, so only the release catches the missing start-up.
In the 12 runs that still turn on, all at 125 °C, leakage starts the loop within the 1 ms.

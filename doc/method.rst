Design method
=============

Both sensors are two current mirrors connected in a loop. The lower loop fixes VOUT as the root of a loop
equation, and its slope Q = dVOUT/dT follows from the first and second order temperature coefficients of the
devices. The design method of Design of New Integrated Analog Temperature Sensors in CMOS Technology (sections
3.2 and 5.2) solves that equation with square-law devices, differentiates the root, and places the slope's
extremum with the condition dQ/dT = 0. lazslope.method holds three predictors of VOUT, Q and dQ/dT and a solver
for that condition.

.. list-table::
   :header-rows: 1

   * - predictor
     - entry points
     - what it models
   * - published
     - ``published.wilson_widlar``, ``published.widlar``
     - the thesis' relations exactly as printed
   * - exact
     - ``exact.wilson_widlar``, ``exact.widlar``
     - the same square-law loops, with exact derivatives, the third diode, the tap and body effect
   * - loop
     - ``loop.widlar_peaking``, ``loop.wilson_widlar``
     - both loops of the drawn schematic on the device tables, start-up included

The published and exact predictors take a mapping of the thesis' symbols in SI units, all at the temperature of
evaluation: vtn, mu_n_cox (µn·Cox in A/V²), m, r1, a1, a2 and a5 (W/L of M1, M2 and M5), and the coefficient
pairs k_vtn and k_vtnvtn, k_mun and k_munmun, k_m and k_mm, k_r1 and k_r1r1 of relations (2.2) and (2.3). They
return VOUT in V, Q in V/K and dQ/dT in V/K². A missing or unknown key, a value that is not a finite number, and a
resistance, ratio, threshold or size that is zero or negative fail with the key's name. The thesis writes
ID = (µn·Cox/2)·(W/L)·(VGS - VT)², so mu_n_cox is twice the β of our device data.

Published predictor
-------------------

.. list-table::
   :header-rows: 1

   * - sensor
     - VOUT
     - Q
     - dQ/dT
   * - Wilson-Widlar (``wilson_widlar``)
     - root (3.9) of (3.6), with A = 1/(U·m·R1), U = µn·Cox·a1 and Y of (3.7)
     - (3.11)
     - left-hand side of (3.16)
   * - Widlar (``widlar``)
     - root (5.11) with X of (5.7), or of (5.23) without a5, Z of (5.10) and D = m·R1·µn·Cox
     - (5.17)
     - left-hand side of (5.22)

Both take the + root, as the thesis does. An optional a6 adds our third diode to X in the same way as M5. The
published Wilson-Widlar predictor has no tap, so for a tapped design its result is multiplied by the constant
gain 1 + R1b/R1a.

The printed relations have flaws, and this predictor keeps them so that it describes the thesis' own rows.

- Relation (3.10) drops a factor VTn from the first term of dY/dT. Relation (3.11) is therefore not the
  derivative of (3.9) and is not consistent in its units. Against the exact slope it adds
  (1/Y)·A·(kVTn - k)·(1 - VTn), with k = kµn + km + kR1, so the printed slope is too high while VTn is below 1 V
  and too low above it.
- Relation (3.16) is not the derivative of (3.11), because its two 1/Y terms have the wrong sign.
- Relation (5.9) has 2·X² in its bracket where (5.10) and (5.11) have X². We follow (5.10) and (5.11), which are
  what the thesis evaluates.
- In (5.22) the text prints the second to fourth terms without a denominator, but (5.20), from which they come,
  has m·R1·W under all three, and only that reading gives them the units of the other terms. We read them over
  D. The squared bracket of (5.22) stands over Z² where the derivative has Z³, and we keep Z² as printed.
  Relation (5.17) is the exact derivative of (5.11), but (5.22) is not the derivative of (5.17).

Exact predictor
---------------

The exact predictor solves the same loops without the printed simplifications, and takes Q and dQ/dT exactly
from the root. Each temperature-dependent input X follows X(T0 + t) = X0·exp(kX·t + kXX·t²/2), which has the
coefficients kX and kXX at T0. The loop equation f(V, T) = 0 is written once and evaluated on numbers that carry
their first and second partial derivatives in T and V, so the chain rule gives f_T, f_V and the second partials
to rounding error. Then Q = -f_T/f_V and dQ/dT = -(f_TT + 2·f_TV·Q + f_VV·Q²)/f_V. The derivatives are not
written out as formulas. They are checked against central differences of the predictor's own root in the tests.

- Wilson-Widlar: the root of (3.5), VTn + sqrt(2·V1/(U·m·R1a)) = V1, which keeps the factor VTn of (3.10).
  With the tap (r1b, k_r1b, k_r1br1b) r1 is R1a and VOUT = V1·(1 + R1b/R1a), whose two resistors carry their own
  coefficients.
- Widlar-peaking: the lower loop VGS5(I1) + VGS6(I1) + VGS1(I1) = VGS2(I2) + I2·R1 with I2 = VOUT/R1 and
  I1 = I2/m, solved by bisection. With gamma and phi, VT = VTn + γ·(sqrt(φ + VSB) - sqrt(φ)) on M6, M1 and M2,
  so that VT1 + VT5 + VT6 - VT2(VOUT) takes the place of VTn. The root kept is the one of the unsquared loop,
  which for X < 0 is the smaller root of the quadratic. Without M6 and body effect it is (5.11) with Z of (5.10).
  Without M5 the thresholds cancel and VOUT = 2·X²/D, where section 5.6 of the thesis keeps VTn.

Both square-law predictors leave out weak inversion, drain conductance and the dependence of VT and µn on the
size of each device, and they take the ratio m and its coefficients as inputs. The exact one holds γ and φ
constant in temperature.

Loop predictor
--------------

The loop predictor solves both loops of the drawn schematic together, at one corner, temperature and supply.
Each transistor carries its units' table current at its own VGS, VDS and VSB, so weak inversion, body effect and
drain conductance come from the kit's models, and no device is assumed saturated. The resistors come from the
device data at their resistor corner and temperature. The start-up is solved with the loop. The pull-up MS3
meets the sense device MS2 at the injector's gate, and the injector's current is added to the left branch. The
injector sits below VGS = 0, where the tables end, so its current there is extended from the first cell of its
table. That is the only extrapolation.

The zero-current state satisfies both loops too, and without a working start-up a second stable state sits at
leakage currents. The on state is therefore the stable crossing of the loop residual at the highest right-branch
current I2, as a scan of I2 from 1 fA to 1 mA finds it. A point without one gets its reason instead of a state,
and so does a point whose state lies beyond the tables. A corner that is not one of the fifteen and a missing or
damaged table fail.

It returns the node voltages, the current of every device, I1, I2 and the supply current, start-up included. The
sweeps compute the figures exactly as the benches define them: the least-squares slope and nonlinearity from
-40 to 125 °C in 2.5 °C steps, the line sensitivity as the steepest 50 mV step from 2.7 to 3.6 V, and the
minimum supply from sweeps of 10 mV at -40 and 125 °C. Its Q and dQ/dT are central differences over 2.5 °C, so
the flat-slope solver runs on it as well. A resistor may be given another value in ohms at 27 °C, which keeps
the temperature dependence of its strips.

Solving a set of points
~~~~~~~~~~~~~~~~~~~~~~~

The sizing predicts every candidate at fifteen corners, so a sweep must cost no more than the same sweep in a
warm ngspice. A set of points is solved in two ways.

- The point nearest 27 °C and 3.3 V (the anchor) is scanned. Each loop is solved in turn at 25 values of I2,
  half a decade apart, which brackets the on state between two values of I2. Where the residual is still
  positive at the last current that the right branch can carry, Newton's steps are taken towards that edge
  first, and only where they find no stable crossing does the scan look closer in eighths of the interval.
- All the other points start from the anchor's state, moved along its tangent in VDD, and take Newton's steps
  on all unknowns of both loops at once: ln I2, the gate and drain voltages of the diodes, VOUT and the start-up
  node. Each step reads every device of every point once. A step that leaves the devices' ranges or the tables
  is halved back, ln I2 moves by at most a factor of e per step while its bracket is open, and the sign of the
  loop residual (once the other equations hold) narrows that bracket. A solution counts only where it is a
  stable crossing. A point that does not converge is scanned like the anchor.

Unknowns that can sit within millivolts of a rail are solved in the logarithm of their distance from it: the
start-up node INJECT through a logistic function of its unknown, and the drop on R2 of the Wilson-Widlar sensor
through its logarithm. Within parts in 1e9 of the edge of the right branch, rounding in the tables holds the loop
residual at about 1e-6, and there a scanned point also counts as solved once Newton's steps or its bracket are
below that rounding.

The minimum-supply sweep runs from 3.3 V downwards in blocks of 20 supplies, each block from the lowest supply
solved before it, and stops at the first supply outside the 2 % band, since no lower supply can change the
figure. ``Sensor.solve`` also takes a solved state, or one for each point, to start from, which a search can use
to carry one candidate's state to the next.

A read takes the monotone cubic of Table.current along VGS, VDS, VSB and temperature. The VGS slopes are fixed
by the table's nodes, so they are computed once when a table is loaded, and each table is kept as records of a
VGS cell's two values and two slopes. The rest, with the derivatives on VGS, VDS and VSB that Newton's steps use,
is done for each row in a small C library (lazslope/method/interpolate.c, built by ``make library``), because
numpy spent several microseconds a row on the 64 windows of each read. The library also runs the scan's root
searches whole: a device along a line of biases for the diodes and mirrors, the balance of MS2 and MS3 at INJECT,
and the drop on R2 of the Wilson-Widlar sensor. It agrees with Table.current to rounding,
and its gradients agree with central differences to 1e-4 (tests/test_method_reader.py). A table of 145 VGS
points is held in about 72 MB at each corner in this form.

The tables hold each device's drain current and bulk current. Where a device's source feeds a node or a
resistor of the loop, the predictor takes its source current, the drain current less the bulk current. This
matters for M2, which at a high VDS loses impact ionization current into the substrate, so that R1 carries a
little less than M3 delivers. The predictor leaves out the wiring, mismatch and the resistors' dependence on
their voltage to the substrate.

We compared it with ngspice on the schematic of the committed design, in the runs of tests/test_method_loop.py at
commit 19ad2f2, and again for the temperature sweeps at all five corners with the decks of those tests at commit
fe9d886, after the solver changed. The bounds are 2 mV on VOUT, 5 % on the slope, 2 % on the currents and 10 % on
the line sensitivity.

.. list-table::
   :header-rows: 1

   * - check
     - loop predictor
     - ngspice
     - difference
   * - VOUT from -40 to 125 °C, tt
     - slope 0.4849 mV/°C
     - slope 0.4844 mV/°C
     - at most 0.166 mV, slope +0.12 %
   * - VOUT from -40 to 125 °C, ss_res_bcs
     - slope 0.8715 mV/°C
     - slope 0.8692 mV/°C
     - at most 0.480 mV, slope +0.26 %
   * - VOUT from -40 to 125 °C, ff_res_wcs
     - slope 0.2386 mV/°C
     - slope 0.2389 mV/°C
     - at most 0.052 mV, slope -0.13 %
   * - VOUT from -40 to 125 °C, sf_res_bcs (commit fe9d886)
     - slope 0.8055 mV/°C
     - slope 0.8028 mV/°C
     - at most 0.543 mV, slope +0.34 %
   * - VOUT from -40 to 125 °C, fs_res_wcs (commit fe9d886)
     - slope 0.2908 mV/°C
     - slope 0.2908 mV/°C
     - at most 0.016 mV, slope -0.01 %
   * - supply current, tt, 27 °C
     - 5.1105 µA
     - 5.1107 µA
     - -0.004 %
   * - I1 and I2, tt, 27 °C
     - 1.3718 nA and 2.0976 µA
     - 1.3722 nA and 2.0976 µA
     - -0.03 % and -0.002 %
   * - line sensitivity, tt, 125 °C
     - 0.1305 %/V
     - 0.1316 %/V
     - -0.9 %
   * - line sensitivity, ff_res_wcs, -40 °C
     - 0.0989 %/V
     - 0.0984 %/V
     - +0.5 %
   * - Wilson-Widlar test case, tt, 27 °C
     - 0.91470 V, 6.382 µA
     - 0.91442 V, 6.378 µA
     - 0.28 mV, +0.07 %

Before the tables held the bulk current, the line sensitivity at ff_res_wcs and -40 °C was 0.1687 %/V against
ngspice's 0.0984 %/V (commit 751d7d7). There, with VDD at 3.6 V, M2 carries 1.21 µA at VDS = 2.1 V, and the
impact ionization current that leaves it through the substrate was sent on through R1. With the bulk current
the figure came to 0.1087 %/V (commit 4cffec4). Most of what remained came from M4's drain current between the
VDS points of 2.0 and 2.5 V, where the interpolation read up to 0.06 % high, so the tables gained VDS points at
2.25 and 2.75 V.

The provisional design in designs/widlar_peaking.toml only makes the loop settle. Its slope of about 0.5 mV/°C
and its nonlinearity of about 5 % at tt are far from the specification, and the sizing will replace it.

The thesis' two-diode form
~~~~~~~~~~~~~~~~~~~~~~~~~~

The study keeps the thesis' own form of the Widlar-peaking sensor, with M1 on M5 alone, as the cell
widlar_peaking_two_diode. It is sized by the same search and simulated, but never laid out, so its arrays
two_diode_nmos_mirror (M1, M5 and M2) and two_diode_pmos_mirror (M3 and M4) are written as netlists and not drawn.
The loop predictor solves both forms with one scan and one system, which differ only in the diodes under M1. Their
unknowns are the VGS of each diode from VSS upwards, so the two-diode system has one unknown and one device read
fewer, and M1 is read at VSB = V(N5). The sweeps of the provisional three-diode case, of a three-diode design with
the two-diode case's units and of the Wilson-Widlar case did not change by a bit at the five corners that the
tests use.

We compared it with ngspice on tests/cases/method/two_diode.toml at commit b69d8b4, through
``lazslope.schematic.sweep`` at 3.3 V. The line sensitivity is the one at 125 °C.

.. list-table::
   :header-rows: 1

   * - corner
     - slope, loop predictor
     - slope, ngspice
     - VOUT, largest difference
     - supply current at 27 °C
     - line sensitivity
   * - tt
     - 1.5717 mV/°C
     - 1.5724 mV/°C
     - 0.305 mV
     - 7.808 µA, -0.01 %
     - 1.560 %/V, -0.1 %
   * - ss_res_bcs
     - 1.5449 mV/°C
     - 1.5453 mV/°C
     - 0.280 mV
     - 8.162 µA, 0.00 %
     - 1.391 %/V, -1.4 %
   * - ff_res_wcs
     - 1.6196 mV/°C
     - 1.6216 mV/°C
     - 0.339 mV
     - 7.736 µA, -0.01 %
     - 2.941 %/V, +0.1 %

The minimum supply was the same on both sides at all three corners. The case's pull-up is a single unit, which
alone carries about 6 µA of the supply current. With a pull-up of two strings of twelve units, ngspice's
operating point did not converge in most of the sweeps that we ran at tt and ss_res_bcs.

Two limits of the solver show up in this form. Near the collapse of its loop, at ff above about 115 °C with R1 at
600 kΩ and R4 of 60 kΩ or more, the on state lies where the loop residual falls steeply, just above the currents
at which M5 and M1 cannot carry I1 under node A. Newton's steps there leave the devices' ranges and do not come
back, so those points are lost. And a point is lost where Newton's step on ln I2 falls below its rounding just
after that point has become a side of its bracket, because the step then counts as leaving the bracket. The
tests list one such point as a miss.

Flat slope
----------

``solve.flat_slope(predictor, inputs, name, low, high)`` finds the value of one named continuous input, R1 for
example, between low and high at which dQ/dT = 0, with the other inputs held. It takes any predictor that
returns dQ/dT. The search is a bisection with a fixed number of halvings. A bracket in which dQ/dT keeps one
sign fails and gives the value at both ends, and so does a name that is not an input.

Worked example
--------------

The thesis' Wilson-Widlar sensor of Table 3.1 (NTC column) has µn = 388 cm²/Vs, Cox = εox/tox with
εox = 3.45e-13 F/cm and tox = 11 nm, VTn = 0.82 V with dVTn/dT = -1.5 mV/K, kR = -2.84e-3/K and
kRR = 7.36e-6/K² (the NTC resistor), km = 0.21411e-3/K, m = 2, R1 = 80 kΩ and W1/L1 = 1/5. Relation (2.9) at
300 K gives kµn = -6.052e-3/K and kµnµn = 0.0177e-3/K². The thesis gives no kmm, so we take it as zero, and a
constant dVTn/dT makes kVTnVTn = -kVTn². Then µn·Cox = 121.7 µA/V², A = 0.2568 V, Y = 0.6979 V and
VOUT = 1.7747 V in both predictors. The figures of this section are the predictors' results at commit e62e09c,
and the tests of the method pin them.

.. list-table::
   :header-rows: 1

   * - figure
     - published
     - exact
     - thesis, Table 3.1
   * - Q
     - 4.068 mV/°C
     - 3.615 mV/°C
     - 4.0793 mV/°C (analytic)
   * - dQ/dT
     - -26.4 µV/K²
     - +18.4 µV/K²
     - not printed

The published slope is 0.27 % below the thesis' analytic value, and tests/test_method_published.py holds it
within 0.5 %. The dropped factor accounts for the whole difference between the two slopes. The printed dQ/dT has
the opposite sign of the exact one, so at this point (3.16) cannot place the flat slope. In R1, the exact
condition falls through zero between 1 MΩ and 10 MΩ, while the printed one stays negative from 10 kΩ to 10 MΩ.
The Widlar sensor of Table 5.1 (NTC column, m = 2, R1 = 90 kΩ, W1 = 10 µm, W2 = 20 µm, W5 = 1.18 µm, L = 5 µm,
km = 0.0945e-3/K) gives 2.594 mV/°C from (5.17) against the printed 2.6107 mV/°C. The thesis' printed inputs
are kept in tests/fixtures/thesis/printed.toml with the place each is printed.

The predict bench
-----------------

The predict bench holds each predictor's slope of the Widlar-peaking sensor against ngspice, on the netlist that
sign-off hands over. ``lazslope predict --design designs/widlar_peaking.toml`` runs once for each corner, in
sign-off's run folder. It sweeps the netlist from -40 to 125 °C in 2.5 °C steps at the corner's supply, with 1 pF on
VOUT, and takes the least-squares slope of the 67 points, as the tempsweep bench does. Each predictor's VOUT is taken
at the same 67 temperatures, and its least-squares slope is compared with ngspice's.

.. list-table::
   :header-rows: 1

   * - figure
     - predictor
     - row
   * - slope_error_pct
     - loop
     - slope_prediction, at most 10 %
   * - published_error_pct
     - published
     - published_prediction, a stretch row
   * - exact_error_pct
     - exact
     - exact_prediction, a stretch row

Each figure is 100·\|Q - Qngspice\|/\|Qngspice\|. Both slopes keep their sign, so a predictor whose VOUT rises
where ngspice's falls is more than 100 % off. The command also prints each slope with its sign in mV/°C
(ngspice_q_mv_c, loop_q_mv_c, published_q_mv_c and exact_q_mv_c), and writes them with the closed forms' inputs
to prediction.txt in the run folder.

Inputs of the closed forms
~~~~~~~~~~~~~~~~~~~~~~~~~~

The published and exact predictors take one VTn and one µn·Cox for all four NMOS devices, and the square law holds
only in strong inversion, where the device data takes its points. At tt and 42.5 °C M2 carries 9.5 µA per square,
just above the grid's highest density of 8 µA, while the diodes M5, M6 and M1 carry 0.78 nA per square, nearly
four decades below its lowest. M2 is therefore the only device of the lower loop that the device data describes
at its own bias, and its unit gives VTn, µn·Cox and the body effect, at M2's density held within the grid. The
design file holds sizes but no currents, so the currents come from the loop predictor at the corner.

The inputs are taken at 42.5 °C, the middle of the sweep. The closed forms carry every input by the exponential law
about that point, so no temperature of the sweep lies more than 82.5 °C from the point where the coefficients hold.

.. list-table::
   :header-rows: 1

   * - inputs
     - from
   * - vtn, k_vtn, k_vtnvtn
     - the device data of M2's unit (0.3/5 µm) at the MOS corner and M2's density
   * - mu_n_cox, k_mun, k_munmun
     - the same point, with µn·Cox = 2β, kµn = BEX/T and kµnµn = -BEX/T²
   * - gamma, phi
     - a least-squares fit of VT(VSB) - VT(0) over the table's VSB nodes from 0 to 1.6 V, each VT from two
       diode-connected points of M2's unit table, 10 % either side of the same density, as the device data takes VT
   * - m, k_m, k_mm
     - a run of the upper mirror alone (M3, M4 and the strips of R4) by lazslope.fit.mirror, fed at every 5 °C with
       the loop predictor's I2 and with its output held at the loop predictor's node A at 42.5 °C
   * - r1, k_r1, k_r1r1
     - the device data of R1's strips at the resistor corner
   * - a1, a5, a6, a2
     - units times W/L of M1, M5, M6 and M2

The peaking source's ratio depends on its input current as much as on temperature, and in the sensor both move
together. Over the sweep at tt, m falls from about 330 at -40 °C to 2.5 at 125 °C, so a mirror fed with one fixed
current would give a km that the sensor never sees. We therefore feed the mirror with the loop predictor's I2 at
each temperature. A cubic in the ratio itself turns negative at the cold end, so m, km and kmm come from a cubic
in ln m, whose first and second derivatives are km and kmm. The mirror's own m at 42.5 °C (18.20) lies 0.23 %
below the loop predictor's I2/I1 there (18.24). At tt, 42.5 °C and 8 µA per square, the body effect fit follows
the table within 0.5 mV from 0 to 1.6 V, and its VT at VSB = 0 agrees with the device data's within 0.1 mV. The
highest source of the stack, that of M1, reaches 1.05 V in the loop predictor's sweeps (at ss_res_wcs).

A predictor that cannot give a slope fails its own figure. Where an input cannot be found (a unit outside the device
data's grid, a ratio that is not positive, a body effect fit that runs to the end of its range of φ) or a closed
form has no root at one of the 67 temperatures, the command prints ``published_error_pct = failed`` or
``exact_error_pct = failed``, as ngspice marks a failed measure, gives the reason in one line on its error output,
and still prints the loop figure. The command itself fails with a one-line reason, and prints no figure, where
sign-off's netlist, header or run folder is missing or unreadable, the corner is unset or not one of the fifteen,
the tables are missing, the loop predictor finds no on state, the ngspice sweep or the mirror run fails, or the
sweep is garbled or short.

Results
~~~~~~~

These slopes are from ``lazslope predict --design designs/widlar_peaking.toml`` at commit 5dee516, run with the
schematic netlists (cells/wp_nmos_mirror.spice, cells/wp_pmos_mirror.spice and cells/widlar_peaking.spice in one
file, as sign-off's netlist holds them) and a header of the kit's .lib lines for the corner, ``.temp 27`` and
``.param vdd=3.3``. ``signoff sim signoff/widlar_peaking.toml predict --schematic``, which runs the same command
through the configuration's predict bench, printed the same figures at tt and ss_res_wcs. None of these figures is
from an extracted netlist yet.

.. list-table::
   :header-rows: 1

   * - slope at tt
     - mV/°C
     - distance from ngspice
   * - ngspice
     - -1.4986
     - reference
   * - loop
     - -1.4990
     - 0.026 %
   * - published
     - +2.0834
     - 239 %
   * - exact
     - -2.9206
     - 94.9 %

Over the fifteen corners the loop predictor was at most 0.036 % off (ff_res_wcs), the published predictor 178 % to
349 % and the exact one 79 % to 118 %. The published slope rises at every corner. The exact predictor's slope is
about twice ngspice's because it takes each diode as a square-law device near VTn, whose VGS falls as VTn does, by
about 1.1 mV/K. In the loop predictor the diodes' VGS fall by only 0.68 to 0.83 mV/K at tt. We read this as the
diodes in weak inversion following the logarithm of I1, which grows by about 2.7 %/K as m falls, and neither
closed form carries that. Both stretch rows are therefore missed, and the tests of the predict bench list both as
expected failures at tt.

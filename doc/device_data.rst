Device data
===========

The design method works with square-law transistors and resistors whose first and second order temperature
coefficients are known, as in Design of New Integrated Analog Temperature Sensors in CMOS Technology, section
2.2. We do not take these coefficients from the model cards. lazslope.fit measures them with ngspice on the
kit's own models, at every corner, and writes them to data/tc/sg13g2.toml. The loop predictor needs more than a
square law, so the same package also builds tables of the drain and bulk currents of each unit transistor.

All coefficients follow the thesis' definitions, kX = (1/X)·dX/dT and kXX = dkX/dT (relations (2.2) and
(2.3)). Every quantity is simulated from -40 to 125 °C in 5 °C steps, fitted with a cubic in (T - 27 °C), and
its coefficients are taken from the fitted cubic at the temperature asked for.

Transistors
-----------

Each sg13_hv_nmos and sg13_hv_pmos geometry of the grid is simulated as a diode fed by a current source, so
every point is saturated. The grid has the lengths 0.5, 1, 2, 5 and 10 µm, the widths 0.3, 1, 3 and 10 µm, and
three current densities per device, 5, 6.5 and 8 µA per square for the NMOS and 1.2, 1.8 and 2.5 µA per square
for the PMOS. A current density is the drain current divided by W/L. At each density we take two points, 10 %
below and 10 % above it, and fit ID = β·(W/L)·(VGS - VT)² through them. β is µCox/2, as in the thesis.

Weak and moderate inversion would spoil this fit. A square law laid through such points gives a VT far too low
and a mobility exponent near -2 (finding R6 of the design review). The fit therefore reads the model's own gm
at every point and refuses a point whose gm/ID is above 10 /V with an error that names the device, corner,
current and temperature. It never fits such a point. The densities are chosen so that no point of the grid comes
near that limit. gm/ID is largest for the shortest device at ff and -40 °C, and an NMOS density of 4 µA per
square already exceeded it there (10.45 /V in a survey of the grid run beside commit bfbef62, whose script was
not kept). We also record an inversion coefficient for every point, estimated from gm/ID
and the slope factor n = 1 + gmb/gm. The table of fit points below gives both over all corners and temperatures.

VT(T) is fitted with the cubic, which gives kVT and kVTVT. The mobility follows µ(T) = µ0·(T/T0)^BEX
(relations (2.5) to (2.7)), so BEX is the slope of ln β against ln T. From it kµ = BEX/T and kµµ = -BEX/T².
β and the mobility share their temperature dependence because Cox does not depend on temperature.

Resistors
---------

Each of rhigh, rppd and rsil is simulated at the widths 0.5, 1, 2 and 5 µm as two strips of 10 and 50 squares,
fed with 1 µA per µm of width. The difference of the two strips gives the body's resistance per drawn square,
and the rest is the resistance of the two heads together. The heads matter for rppd, whose contact resistance has
a temperature coefficient of its own (-950 ppm/K against the body's 170 ppm/K). A resistor of n squares and s
strips is then s·(n·body + heads), and its kR and kRR come from that sum.

Reading the data
----------------

``lazslope.fit.data.load`` reads the TOML file and checks it whole. A missing, truncated or garbled file, a file
without the generator's first line, a grid point that is missing or doubled, and a value that is not a finite
number each fail with the path and the reason. A design's transistor is read off the grid by linear
interpolation in log L, log W and log current density, and a resistor by linear interpolation in 1/W, because
the body's squares go as 1/(W - ΔW). Nothing is extrapolated. A geometry or density outside the grid fails.

.. code-block:: python

   from lazslope.fit import data

   coefficients = data.load("data/tc/sg13g2.toml")
   nmos = coefficients.mos("sg13_hv_nmos", "tt", length_um=5.0, width_um=4.0, density_ua=6.0)
   nmos.vt(27.0), nmos.kvt(27.0), nmos.kvtvt(27.0), nmos.kmu(27.0), nmos.kmumu(27.0)
   rhigh = coefficients.resistor("rhigh", "typ", width_um=1.0)
   rhigh.resistance(40.0, 27.0, strips=2), rhigh.kr(40.0, 27.0), rhigh.krr(40.0, 27.0)

Mirror ratio
------------

The ratio m of a mirror and its km and kmm come, as in section 2.2 of the thesis, from a separate simulation of
the mirror alone. ``lazslope.fit.mirror.ratio`` takes any mirror netlist, maps its ports to an input, an output,
the supply and ground, feeds the input with a current source (a fixed current or one value per temperature) and
holds the output at a given voltage. m(T) is the output current over the input current, and km and kmm come from
its cubic. The same function serves the simple mirror and the Widlar and peaking mirrors, whose resistor is
placed in the netlist or given as an extra deck line.

``km_average`` gives the thesis' average coefficient over a temperature range. Relation (2.4) as printed divides
the step of the output current by the step of the input current, which gives about 1/(high - low) for a mirror
whose ratio does not move at all. We take the step of the ratio instead, which is what the thesis' value of
0.106e-3 /K for a 1:2 mirror implies.

Device tables
-------------

The loop predictor reads the drain and bulk currents of each unit transistor against VGS, VDS, VSB and
temperature. ``make tables`` builds one table per unit of the designs in designs/ and per MOS corner into
build/tables/. The tables are large, so they are never committed.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - VGS
     - 0 to 3.6 V in 25 mV steps
   * - VDS
     - 0.005, 0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5,
       2.75, 3.0, 3.3 and 3.6 V
   * - VSB
     - 0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0 and 2.4 V
   * - temperature
     - -40 to 125 °C in 5 °C steps

The PMOS is stored in magnitudes, so that its VGS, VDS and VSB mean VSG, VSD and VBS. Each temperature is one
ngspice run of VGS sweeps, with ABSTOL lowered to 1e-16 A so that a sweep stays accurate down to picoamperes.

The bulk current is the part of the drain current that leaves through the bulk instead of the source, mostly
junction leakage and, at a high VDS, impact ionization. The source current is the drain current less the bulk
current. We store the bulk current because it is positive at every point of the grid, so the reader works on its
logarithm as on that of the drain current, while the source current turns negative where a reverse-biased source
junction leaks more than the channel carries.

Each run holds the bulk at ground through a zero-volt source of its own, and the current of that source is the
bulk current. We read it there, rather than as the difference of the currents at the drain and at the source,
because both of those carry about the drain current ID, and their difference is resolved no finer than the
spacing of doubles at ID, up to 2^-52·ID. A PMOS of 7.56 by 0.97 µm at tt and -40 °C, VSG = 3.525 V and
VSD = 0.2 V leaks 8.7e-20 A to its bulk against 0.16 mA of drain current, and the difference printed 0 A there.
The widest and shortest PMOS that a design may hold, 1000 by 0.4 µm in 100 fingers, printed the difference as low
as -2e-12·ID at six of its 170 runs. The ammeter reads both units positive at every point. A bulk current that is
zero, negative or no number fails the build.

We ran PMOS units of 7.56 by 0.97, 10 by 2, 10 by 0.4, 20 by 0.4 in two fingers, 1000 by 0.4 in 100 fingers and
0.3 by 10 µm, a string of sixteen of the last, and NMOS units of 1000 by 0.45 in 100 fingers and 0.3 by 10 µm at
every corner and temperature of a table on the deck of commit e13a143, with a script that was not kept. Every
printed bulk current was positive. The lowest was 2.3e-22 A, and the lowest against its drain current was
7.9e-17·ID, for the widest PMOS at ff and -40 °C. The tests of the two PMOS units above are in
tests/test_tables.py.

The change moved the tables of the designs very little. We compared the twelve units that ``make tables`` and
``make fresh-design`` build at commit e13a143 with those of the previous deck. Of the bulk currents above 0.1 pA,
1.2 % changed, by at most 0.23 %. Where the drain current is at least 1 nA and the source current at least half
of it, the bulk current moved the source current by at most 4.4e-7 of its value, and the fresh sizing wrote the
committed design unchanged.

The reader works on log(ID), because the current is exponential in VGS below threshold. Along each axis it lays a
monotone cubic (Fritsch and Carlson) through the four nearest points. A linear reading was 1.2 % off for the NMOS
and 5.9 % for the PMOS halfway between two VSB points, where the body effect bends the curve, in the operating
point tests of tests/test_tables.py run on the linear reader before commit bfbef62. Below the first
VDS point the current is scaled towards zero in proportion to VDS. A bias outside the axes fails, and so does a
table that is missing, truncated, garbled or of the wrong shape.

Results
-------

The tables below and the plots come from ``make fit`` and ``make fit-report`` at commit bfbef62. The plots show
each fitted point and the fitted curve of W/L = 3/5 µm at tt, ss and ff, and of the resistors at typ, bcs and wcs
(the resistor models have no tt, ss or ff).

.. include:: device_data/coefficients.rst

.. image:: device_data/threshold.svg
   :alt: VT against temperature of both transistors at tt, ss and ff

.. image:: device_data/beta.svg
   :alt: β against temperature of both transistors at tt, ss and ff

.. image:: device_data/resistance.svg
   :alt: body resistance per square against temperature of the three resistors at typ, bcs and wcs

The power law of the mobility fits β within the largest β residue of the table above, a few percent at the ends
of the range. The square-law VT of a narrow or short NMOS lies up to 41 mV below the model's vth, and that of
the PMOS lies 32 to 64 mV below it at every point of the grid. The method's results for such devices carry that
error, which the loop predictor, working on tables, does not share.

Checks against a second source
------------------------------

Each kind of figure is compared at one point with a hand calculation or with a second simulation that the test
writes itself. The tests are in tests/test_fit.py, tests/test_mirror.py and tests/test_tables.py.

.. list-table::
   :header-rows: 1

   * - figure
     - second source
     - limit
     - result
   * - kR and kRR of rhigh, rppd and rsil bodies at 27 °C
     - the model card's tc1 and tc2, kR = tc1 and kRR = 2·tc2 - tc1²
     - 1 %
     - equal to the card's -2300, 170 and 3100 ppm/K in the printed digits
   * - kR of a whole rppd strip
     - body and heads weighted by the card's tc1 and tc1rc
     - 1 %
     - passes
   * - NMOS VT at tt and 27 °C, W/L = 3/5 µm, 5 µA per square
     - the model's vth at the fit's own bias
     - 10 mV
     - passes
   * - PMOS VT at tt and 27 °C, W/L = 3/5 µm, 2.5 µA per square
     - the model's vth at the fit's own bias
     - 10 mV
     - listed miss, see below
   * - VT, kVT, kVTVT, β and kµ of both devices at 27 °C
     - a two-point fit at 17, 27 and 37 °C and finite differences
     - 2 % on kVT, 15 % on kVTVT, 30 % on kµ
     - passes
   * - m, km and kmm of three mirrors at 27 °C
     - operating points at 17, 27 and 37 °C and finite differences
     - 5 % on km, 25 % on kmm
     - passes
   * - one table current
     - a direct operating point at the same bias
     - 1 %
     - passes at twelve biases of both devices off the grid in every axis, from 0.9 pA to 2.8 µA, the worst
       at -0.73 % (tests of commit bfbef62)
   * - a bulk current below the rounding of the drain current, or printed negative as a difference
     - an ammeter in the bulk at a lone operating point at the same bias
     - 1 %
     - passes for the PMOS of 7.56 by 0.97 µm at tt and -40 °C and of 1000 by 0.4 µm at tt and -20 °C, both
       within 1e-6 (tests of commit e13a143)

kµ is held more loosely than kVT because BEX is fitted over the whole range, while the second simulation sees only
the slope near 27 °C.

The PMOS miss
-------------

The square-law VT of sg13_hv_pmos does not reach the model's vth within 10 mV anywhere. We tried three ways
of taking it at tt and 27 °C, with probe scripts run beside commit bfbef62 and not kept in the repository. At
W/L = 3/5 µm the model's vth is 0.688 V.

.. list-table::
   :header-rows: 1

   * - attempt
     - closest VT less vth
   * - diode-connected, W/L = 3/5 µm, 0.6 to 3 µA per square (inversion coefficient 4 to 46)
     - -48 mV
   * - diode-connected, W/L = 2/5 and 10/10 µm, 0.1 to 50 µA per square (inversion coefficient 1 to 830)
     - -47 mV, at inversion coefficients of 30 to 75, and worse on both sides
   * - W/L = 3/5 µm with the drain held at VSD = 1.65 V instead of the diode, 1.2 to 5 µA per square
     - -42 mV

The model's vth of this device is close to its zero-bias vto, while the extrapolated square law of its
saturation current starts about 45 mV lower at any bias. The fit keeps its own VT, which is the one that
reproduces the current, and the test stands in tests/test_fit.py as a strict expected failure.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``make fit``
     - rewrites data/tc/sg13g2.toml
   * - ``make check-fit``
     - fits again into build/tc/ and fails when the committed file differs; ``make`` runs it
   * - ``make tables``
     - builds the device tables into build/tables/; ``make`` runs it
   * - ``make fit-report``
     - rewrites the tables and plots in doc/device_data/ from the committed coefficients

``lazslope fit --kit KIT --corner CORNER --resistor-corner CORNER`` runs the fit on part of the corners. The kit
and every corner are checked against the kit's model libraries before any run, so an unknown name fails at
once. ngspice runs in a pool with one process, one thread and one run folder per worker, one worker per core
unless ``--jobs`` says otherwise.

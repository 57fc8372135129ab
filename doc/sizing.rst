Sizing of the Widlar-peaking sensor
===================================

The Widlar-peaking sensor is sized by ``lazslope size widlar_peaking``, which writes designs/widlar_peaking.toml.
The schematic netlist cells/widlar_peaking.spice and the two mirror arrays are then built from that file. This
note gives the sized design, its schematic figures at all fifteen corners beside the loop predictor's, its start-up
and its area, and then how the search found it.

The sized design
----------------

Every transistor is an even number of equal units. The three diodes of the left branch share one unit, and each
other device has its own.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - unit W/L (µm)
     - units
   * - M5, M6, M1
     - diode stack of the left branch
     - 10/2
     - 16 each
   * - M2
     - lower mirror output, right branch
     - 0.3/5
     - 2
   * - M3
     - peaking input, right branch
     - 4/5
     - 4
   * - M4
     - peaking output, left branch
     - 10/5
     - 16
   * - MS1
     - start-up injector from VDD into node A
     - 10/2
     - 2
   * - MS2
     - start-up sense device, gate on node A
     - 10/2
     - 2
   * - MS3
     - start-up pull-up, gate on VSS
     - 0.3/10, 16 in series
     - 2 strings

.. list-table::
   :header-rows: 1

   * - resistor
     - type
     - strips
     - resistance at 27 °C, typical
   * - R1
     - rhigh
     - 3 of 0.5 by 35.24 µm
     - 343.3 kΩ
   * - R4
     - rppd
     - 11 of 0.5 by 45.62 µm
     - 256.4 kΩ

At tt, 27 °C and 3.3 V the right branch carries 1.17 µA and the left branch 40.7 nA, so the peaking mirror sets
m = I2/I1 = 28.7. VOUT falls with temperature, from 0.401 V at 27 °C at tt. Node A, the top of the diode stack,
sits at 1.51 V there.

Figures at every corner
-----------------------

Each figure below is computed as its bench computes it, by the measurement functions of lazslope.method.loop.
The schematic figures come from ngspice on cells/widlar_peaking.spice (``lazslope sweep widlar_peaking``), and
the second value of a pair is the loop predictor's on the device tables. Both were run at commit 5735050. The
slope is the magnitude of the least-squares slope from -40 to 125 °C, the line sensitivity is the worst of -40,
27 and 125 °C, and I1 is the least left-branch current from -40 to 125 °C at 3.3 V.

.. list-table::
   :header-rows: 1

   * - corner
     - supply current at 27 °C (µA)
     - slope (mV/°C), schematic / predictor
     - nonlinearity (%)
     - line sensitivity (%/V)
     - minimum supply (V)
     - least I1 (nA), schematic / predictor
     - VOUT at 27 °C (mV), schematic / predictor
   * - tt
     - 1.591
     - 1.499 / 1.499
     - 0.162
     - 0.519
     - 1.70
     - 3.77 / 3.77
     - 401.2 / 401.2
   * - tt_res_bcs
     - 1.810
     - 1.353 / 1.354
     - 0.395
     - 0.521
     - 1.68
     - 2.81 / 2.81
     - 358.7 / 358.7
   * - tt_res_wcs
     - 1.431
     - 1.603 / 1.603
     - 0.322
     - 0.518
     - 1.72
     - 4.51 / 4.51
     - 431.4 / 431.4
   * - ss
     - 1.662
     - 1.554 / 1.554
     - 0.293
     - 0.495
     - 1.83
     - 2.29 / 2.29
     - 440.0 / 440.0
   * - ss_res_bcs
     - 1.902
     - 1.406 / 1.406
     - 0.529
     - 0.497
     - 1.80
     - 1.65 / 1.65
     - 393.1 / 393.1
   * - ss_res_wcs
     - 1.486
     - 1.659 / 1.660
     - 0.222
     - 0.492
     - 1.84
     - 2.80 / 2.80
     - 473.4 / 473.4
   * - ff
     - 1.523
     - 1.446 / 1.446
     - 0.282
     - 0.565
     - 1.57
     - 6.47 / 6.47
     - 360.8 / 360.8
   * - ff_res_bcs
     - 1.719
     - 1.303 / 1.303
     - 0.218
     - 0.566
     - 1.55
     - 5.01 / 5.01
     - 322.9 / 322.9
   * - ff_res_wcs
     - 1.378
     - 1.549 / 1.549
     - 0.456
     - 0.564
     - 1.59
     - 7.55 / 7.55
     - 387.7 / 387.7
   * - sf
     - 1.640
     - 1.516 / 1.516
     - 0.277
     - 0.493
     - 1.75
     - 2.70 / 2.70
     - 416.1 / 416.1
   * - sf_res_bcs
     - 1.866
     - 1.369 / 1.369
     - 0.514
     - 0.494
     - 1.72
     - 1.98 / 1.98
     - 371.6 / 371.6
   * - sf_res_wcs
     - 1.474
     - 1.620 / 1.621
     - 0.231
     - 0.491
     - 1.77
     - 3.28 / 3.28
     - 447.9 / 447.9
   * - fs
     - 1.541
     - 1.482 / 1.483
     - 0.253
     - 0.552
     - 1.66
     - 5.35 / 5.35
     - 385.1 / 385.1
   * - fs_res_bcs
     - 1.753
     - 1.338 / 1.339
     - 0.259
     - 0.554
     - 1.64
     - 4.07 / 4.07
     - 344.7 / 344.7
   * - fs_res_wcs
     - 1.386
     - 1.586 / 1.586
     - 0.427
     - 0.550
     - 1.67
     - 6.31 / 6.31
     - 413.7 / 413.7

The sizing's budgets are met at every corner. The worst corner of each figure is ss_res_bcs for the supply
current (1.902 µA against 2 µA) and I1 (1.65 nA against 1 nA), ff_res_bcs for the slope (1.303 mV/°C against
1.3 mV/°C) and the line sensitivity (0.566 %/V against 0.7 %/V), ss_res_bcs for the nonlinearity (0.529 %
against 0.6 %) and ss_res_wcs for the minimum supply (1.84 V against 2.2 V). The slope meets its sizing target by
0.2 %, and the specification's limit of 1.0 mV/°C by 30 %.

The loop predictor agrees with the schematic within 0.1 % in slope and within 0.1 mV in VOUT at 27 °C at every
corner. tests/test_sizing_checks.py holds it to 5 % in slope and 2 mV in VOUT over the whole temperature sweep at
all fifteen corners, and it holds the supply current at tt to a hand calculation, I2 = VOUT/R1 from the drawn
strips plus I1 and the pull-up's current, within 5 %.

Start-up
--------

The start-up must turn the loop on from the state without current and then leave it alone. The pull-up is two
strings of the kit's longest and narrowest PMOS unit, because a single 0.3/10 µm unit carries about 3 µA with its
gate on VSS. lazslope.sizing takes the fewest units in series that keep the pull-up's current at 27 °C and 3.3 V
within 0.45 µA at every MOS corner, from operating points of the string alone: 16, with 352 to 411 nA. MS2 then
gets the fewest even units whose current at the lowest node A of each corner, with 0.1 V across it, is ten times
the pull-up's current at 3.6 V. Two units do it. The corner that sets MS2 is ff_res_wcs at 125 °C, where node A is
lowest, and not a cold one.

The loop predictor reads the pull-up string from a table of one device of the string's whole length (0.3 by
160 µm), which carries the string's current within 3 % at the pull-up's bias. The schematic keeps the 16 units.

With and without the start-up devices, VOUT at 3.3 V differs as follows (``lazslope.schematic.startup_study`` at
commit 5735050, operating points at a relative tolerance of 1e-6). Without the start-up, the operating point at fs
and 125 °C settles in the state without current unless it is led to the other, so each operating point without
the start-up starts from the nets of the one with it.

.. list-table::
   :header-rows: 1

   * - corner
     - VOUT shift at -40 °C (%)
     - VOUT shift at 125 °C (%)
   * - tt
     - -0.00004
     - +0.00003
   * - tt_res_bcs
     - -0.00001
     - +0.00003
   * - tt_res_wcs
     - -0.00005
     - +0.00004
   * - ss
     - -0.00001
     - +0.00004
   * - ss_res_bcs
     - -0.00001
     - +0.00004
   * - ss_res_wcs
     - -0.00000
     - +0.00004
   * - ff
     - -0.00002
     - +0.00003
   * - ff_res_bcs
     - -0.00001
     - +0.00003
   * - ff_res_wcs
     - -0.00002
     - +0.00003
   * - sf
     - -0.00007
     - +0.00004
   * - sf_res_bcs
     - +0.00000
     - +0.00004
   * - sf_res_wcs
     - -0.00009
     - +0.00004
   * - fs
     - -0.00003
     - +0.00003
   * - fs_res_bcs
     - -0.00001
     - +0.00003
   * - fs_res_wcs
     - -0.00003
     - +0.00003

The largest shift is 0.00009 %, far inside the 0.1 % that the start-up may cost. In the loop predictor's states
from -40 to 125 °C at every corner, the injector's gate stays below 0.5 mV, so MS1 carries under 2 pA while the
left branch carries at least 1.65 nA.

The startup bench ramps VDD from 0 V in 1 µs and in 1 ms, and releases node A from 0 V with VDD up. VOUT must then
stay within 1 % of its DC value over the last 0.3 ms of each run, which ends 1.3 ms after the ramp or the release.
``signoff sim signoff/widlar_peaking.toml startup --schematic``, with the bench of commit a45b472, found every ramp
and every release settled at all fifteen corners, at -40 and 125 °C and at 2.7 and 3.6 V. The time after which VOUT
stays in the band, counted from the start of the 1 µs ramp, is as follows. The figure at 27 °C comes from the
bench's run in tests/test_startup_bench.py.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (°C)
     - VDD (V)
     - startup_us (µs)
   * - ss_res_bcs, the slowest
     - -40
     - 2.7
     - 372.6
   * - tt
     - 27
     - 3.3
     - 91.6
   * - ff_res_bcs, the fastest
     - 125
     - 3.6
     - 20.1

That time is not the injector's. At tt, 27 °C and 3.3 V, MS1 drives 3.54 mA into node A held at 0 V, and the
devices on A have 0.633 pF at the operating point, where A sits at 1.51 V. By that estimate the injector charges A
in 0.27 ns, and VOUT would be in the band about 1 µs after the ramp began instead of 91.6 µs. The test keeps the
comparison as a strict expected failure.

A transient at the same corner that saved the currents and gate capacitances of M2, M3 and M4 shows where the time
goes. Once A has reached about 0.53 V, MS2 pulls INJECT down to about 1 V and MS1 is nearly off, so the start-up
lifts A to MS2's threshold and not to its operating value. The ramp has coupled D and E up to about 3.15 V, where
M4 is off. A then waits while M2, which carries 5.3 nA with its gate at 0.53 V, pulls the gates of M4 and M3
(1.47 pF) down by some 0.25 V. That takes about 70 µs, after which M4 feeds A and the loop turns itself on. The
same transient at ss_res_bcs, -40 °C and 2.7 V has A waiting at 0.64 V, M2 carrying 2.6 nA and D falling from
2.58 V to about 2.2 V before the loop turns on, more than 200 µs after the ramp. The slowest start, 373 µs, leaves
less than a factor of 3 against the row's 1 ms.

Area
----

The area is an estimate from the units, the strips with their spacing and heads, the start-up's units and the
overheads of the generators (end dummies, tracks, guard rings and wells), the same that the area budget of the
search uses. The two arrays of this design, drawn by ``lazslope layout`` at commit 5735050, have bounding boxes of
4284 µm² and 2876 µm², which the estimate exceeds by 8 % and 4 %. The sensor's top cell is not laid out yet, so
its routing is not in the figure.

The resistor and start-up regions were first estimated without their guard rings, and the start-up as each unit
on its own. Against the regions drawn at commit 5abf312, that estimate gave R1 33 % less than its drawing and
the start-up 15 % more, so both estimates were taken again from the drawn geometry. A resistor region is now its
strips at the drawn pitch with a dummy on each side, the PCell's blocking layers round them and the p+ ring. The
start-up is its NMOS row and the pull-up's folded strings side by side, each with the overheads of its block as
drawn. The new estimates equal the three drawings. The committed design stays the sizing's choice, because it is
still the only candidate inside every budget, and a fresh sizing with the new estimates writes the same file.
tests/test_sizing_checks.py holds every estimate between its drawing and 10 % above it.

.. list-table::
   :header-rows: 1

   * - part
     - estimate before (µm²)
     - drawn (µm²)
     - estimate now (µm²)
   * - NMOS array wp_nmos_mirror (M5, M6, M1, M2)
     - 4642
     - 4284
     - 4642
   * - PMOS array wp_pmos_mirror (M3, M4)
     - 2979
     - 2876
     - 2979
   * - R1, region wp_r1
     - 200
     - 299
     - 299
   * - R4, region wp_r4
     - 670
     - 698
     - 698
   * - start-up (MS1, MS2, MS3), region wp_startup
     - 859
     - 747
     - 747
   * - total
     - 9351
     - 8904
     - 9366

The search
----------

lazslope.sizing fixes the discrete choices first and then solves R1 and R4 together. A candidate is a unit and
count for the diodes, M2, M3 and M4, a resistor type for R1 and R4 and a slope target at tt. For each, the
search finds the R1 and R4 at which the slope at 42.5 °C is the target and dQ/dT = 0 there, both taken from a
cubic through the temperature sweep at tt. It starts damped Newton steps from the best points of a grid of R1 and
R4, which it screens at -40, 42.5 and 125 °C, and a candidate without a root is rejected with its reason. R1 and
R4 are then drawn as strips of 0.5 µm, each at most 50 µm long, on the drawing grid, and a candidate over the
specification's area is rejected. Every other candidate is predicted by the loop predictor at all fifteen corners.
A candidate inside every budget ranks before one that misses a budget, and within each group the one with the
largest margin against the specification's limits comes first.

The committed search space (lazslope/sizing/spaces.py) holds 72 candidates. At commit 5735050,
``lazslope size widlar_peaking`` found R1 and R4 for 42 of them. One meets every budget and is the design above,
17 meet the specification but miss a budget, and 24 miss the specification at some corner.

That space is narrow, because every unit in it needs its device tables at five corners before a sizing can run,
and CI builds them. It was chosen from wider draws of the same search while the search was written, which showed
that the budget of 1 nA for I1 at ss_res_bcs and -40 °C is what limits the design. Sizings with a small peaking
input M3 meet slope, nonlinearity and line sensitivity with a left branch of a few tens of picoamperes, because the
peaking mirror then needs a large drop on R4 and M4 sits deep in weak inversion, where its current falls steeply
when cold. A large M3 and a large M4 bring I1 into the nanoamperes, and the slope then comes from diodes of many
units (16 of 10/2 µm each).

One such wider draw is kept as the search space widlar_peaking_wide: 600 candidates drawn with seed 1 from every
unit that those draws used, both resistor types at both positions, and slope targets of 1.4 to 1.7 mV/°C.
``lazslope size widlar_peaking_wide --folder build/sizing-wide`` at commit 5735050 found R1 and R4 for 56 of them.
None meets every budget, 15 meet the specification and 41 miss it. The best candidate has 16 diodes of 10/1 µm
each, M2 of two 0.5/2 µm units, M3 of two 4/5 µm units and M4 of eight, at 1.5 mV/°C. It meets the specification
with 0.74 %/V of line sensitivity at ff_res_wcs, over the 0.7 %/V budget, and a least I1 of 0.034 nA at
ss_res_bcs, thirty times below the 1 nA budget. Random draws from a large space rarely land where I1 and the
supply current are both met, which is why the committed space is built around that corner.

The thesis' two-diode form
--------------------------

The thesis' own form has two diodes, M5 under M1, and the study cell widlar_peaking_two_diode draws it with the
same start-up. It is searched with the same choices and the same budgets, and is never laid out.

With the committed choices (``lazslope size widlar_peaking_two_diode``), none of the 72 candidates has R1 and R4:
44 have no root of the slope target and dQ/dT = 0, and 28 have no state with current over the grid. The wider
draw (``lazslope size widlar_peaking_two_diode_wide``) found R1 and R4 for 34 of its 600 candidates, and none of
them meets the specification at every corner. Both were run at commit 5735050. The nearest one has diodes of 16 units
of 10/1 µm, M2 of two 0.5/2 µm units, M3 of two 4/5 µm units, M4 of eight and a target of 1.5 mV/°C.

.. list-table::
   :header-rows: 1

   * - worst of the fifteen corners
     - sized design (three diodes)
     - nearest two-diode sizing
     - specification
   * - supply current at 27 °C
     - 1.902 µA (ss_res_bcs)
     - 14.68 µA (ss_res_bcs)
     - at most 8 µA
   * - slope
     - 1.303 mV/°C (ff_res_bcs)
     - 1.432 mV/°C (ff_res_bcs)
     - at least 1.0 mV/°C
   * - nonlinearity
     - 0.529 % (ss_res_bcs)
     - 0.740 % (ss_res_bcs)
     - at most 1.0 %
   * - minimum supply
     - 1.84 V (ss_res_wcs)
     - 2.07 V (ss_res_bcs)
     - at most 2.5 V
   * - line sensitivity
     - 0.566 %/V (ff_res_bcs)
     - 2.668 %/V (ff_res_bcs)
     - at most 1.0 %/V
   * - least I1
     - 1.65 nA (ss_res_bcs)
     - 4328 nA (ff_res_wcs)
     - at least 1 nA (a budget)

The sized design's figures are the schematic's, and the two-diode row is the loop predictor's, from the failure
message of the search. The two-diode form reaches the slope only by running its right branch at several
microamperes, where VOUT = VGS5 + VGS1 - VGS2 is small and the drain conductance of M2 and M4 gives it several
percent per volt, as the design review's finding R14 describes.

Checks against a second source
------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - second source
     - held in
   * - slope and VOUT of the loop predictor
     - ngspice sweeps of the schematic at all fifteen corners, within 5 % and 2 mV
     - tests/test_sizing_checks.py
   * - supply current at tt
     - VOUT/R1 from the drawn strips, I1 and the pull-up's own current, within 5 %
     - tests/test_sizing_checks.py
   * - ratio m of the peaking mirror
     - the PMOS array and R4 alone in ngspice, fed the predictor's I2, within 5 %
     - tests/test_sizing_checks.py
   * - area of each array
     - the bounding box of the drawn array, at most 10 % below the estimate
     - tests/test_sizing_checks.py
   * - slope and dQ/dT of the resistor search
     - a cubic with known coefficients
     - tests/test_sizing.py
   * - strips of R1 and R4
     - a hand calculation from the fitted sheet and head resistances
     - tests/test_sizing.py
   * - the committed design
     - its own candidate solved again, which must give the same strips
     - tests/test_sizing_checks.py

Limits and open points
----------------------

- The slope at ff_res_bcs meets its sizing target of 1.3 mV/°C by 0.2 %, and the supply current at ss_res_bcs
  meets its 2 µA by 5 %. Both keep 30 % and 76 % from the specification's limits, which is the room that the
  budgets leave for extraction and mismatch. Neither has been measured after extraction or under mismatch yet.
- The search ties the three diodes to one unit and one count, and MS1 and MS2 to the diodes' unit. The design
  format gives each device a unit of its own, and the layout draws them so.
- The committed search space is narrow, and the wider draw kept beside it finds no candidate that meets every
  budget. A sizing outside the committed space has not been searched for in any other way.
- ``make`` does not size the sensor again. The check of the committed design against a fresh sizing comes with the
  sensor's benches, and signoff/pending lists its fault.
- The area is an estimate without the top cell's routing, which is not drawn yet.

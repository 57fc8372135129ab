Performance
===========

The sizing predicts every candidate at fifteen corners with the loop predictor, so a sweep of the predictor
must cost no more than the same sweep in ngspice, which it replaces. ``make bench`` (``lazslope bench``) measures
both sides on the same designs, corners and sweeps and prints the difference of their figures beside the times,
so that speed is never shown apart from accuracy.

The benchmark
-------------

The benchmark runs in one process pinned to one core. ngspice runs in that process from libngspice and holds
one circuit for each design and corner, loaded once. Each timed ngspice sample is a further sweep in that
session, after ``alter vdd dc = 3.3``, which sets the supply to the value it already holds. The predictor is
timed with its tables loaded, each sweep from nothing but those tables. The one-off loads of both sides are
reported apart. Each sample of the predictor is followed by the same sweep in ngspice, the samples are repeated
a fixed number of times, and the tables give the medians of wall time and CPU time.

.. list-table::
   :header-rows: 1

   * - sweep
     - predictor
     - ngspice
   * - temperature
     - ``Sensor.temperature_sweep``, 67 points and 27 °C
     - ``op`` at 27 °C and ``dc temp -40 125 2.5``
   * - line, at -40, 27 and 125 °C
     - ``Sensor.line_sweep``, 19 supplies and 3.3 V
     - ``dc vdd 2.7 3.6 0.05``
   * - minimum supply
     - ``Sensor.supply_sweep``, from 3.3 V down to the first supply outside the 2 % band
     - ``dc vdd 3.3 1.2 -0.01`` at -40 and at 125 °C

It covers tt, ss_res_bcs, ff_res_wcs, sf_res_bcs and fs_res_wcs for designs/widlar_peaking.toml and the
Wilson-Widlar test case tests/cases/method/wilson_widlar.toml. Both sides give their figures through the
predictor's measurement functions. A read is one call into the table reader for one table, so reads per point
are those calls over the points of the bench's sweep (68, 19 and 422). Peak memory is what a sweep allocates,
taken by tracemalloc in an untimed pass. The benchmark also times a build of the tables of a new unit at the
five MOS corners with one ngspice worker.

Before and after
----------------

Both runs were made on this 8-core machine with the process pinned to core 5. Before: the benchmark of commit
e53b031 on the predictor of commit 404071e, ``lazslope bench --repeats 3``. After: commit e8ba711,
``lazslope bench --repeats 5``. Each cell gives the range of the medians over the five corners, in ms, and the
largest ratio of the predictor's time to ngspice's with its corner. For the line sweeps the range covers the
three temperatures too.

.. list-table::
   :header-rows: 1

   * - design and sweep
     - predictor before
     - predictor after
     - ngspice (after run)
     - largest ratio before
     - largest ratio after
   * - Widlar-peaking, temperature
     - 1480 to 1683
     - 11.9 to 13.5
     - 40.6 to 62.2
     - 45.0 (ss_res_bcs)
     - 0.33 (ss_res_bcs)
   * - Widlar-peaking, line
     - 829 to 1021
     - 7.1 to 9.1
     - 10.2 to 120.2
     - 96.1 (sf_res_bcs, 125 °C)
     - 0.87 (sf_res_bcs, 125 °C)
   * - Widlar-peaking, minimum supply
     - 7132 to 10143
     - 25.9 to 49.9
     - 156.4 to 180.9
     - 63.9 (sf_res_bcs)
     - 0.30 (ff_res_wcs)
   * - Wilson-Widlar, temperature
     - 1782 to 1999
     - 12.8 to 13.7
     - 40.7 to 438.6
     - 50.2 (ss_res_bcs)
     - 0.32 (ss_res_bcs)
   * - Wilson-Widlar, line
     - 877 to 1163
     - 8.1 to 9.3
     - 10.7 to 404.4
     - 99.1 (sf_res_bcs, 27 °C)
     - 0.81 (sf_res_bcs, 27 °C)
   * - Wilson-Widlar, minimum supply
     - 10091 to 11780
     - 26.3 to 44.6
     - 150.8 to 205.2
     - 83.7 (ss_res_bcs)
     - 0.27 (ff_res_wcs)

Every sweep kind at every corner now costs less than the same sweep in ngspice. The line sweeps have the least
margin, because their 20 points leave little to share the cost of finding the first point, which is scanned. CPU
time stayed within 2 % of wall time on both sides. The spread of ngspice's times comes from its convergence: where
its operating point needs gmin stepping, as for the Wilson-Widlar case at ff_res_wcs and 27 °C, a line sweep takes
up to 400 ms, and a warm session starts each analysis from the previous one's solution.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - reads per point, temperature sweep
     - 22 to 28
     - 0.6 to 0.8
   * - reads per point, line sweep
     - 66 to 92
     - 1.9 to 3.1
   * - reads per point, minimum-supply sweep
     - 6.7 to 8.1
     - 0.3 to 0.5
   * - peak memory of a sweep
     - 3.5 to 81 MiB
     - 0.12 to 0.39 MiB
   * - one-off load of a Sensor with a cold table cache
     - 370 to 444 ms
     - 670 to 757 ms
   * - one-off load of an ngspice circuit
     - 79 to 95 ms
     - 75 to 144 ms
   * - tables of a new unit at five corners, one worker
     - 211.5 s
     - 204.2 s

The predictor's load grew because each table is now kept as records of a VGS cell with its slopes, about 72 MB
for each unit and corner. The goal beyond this work is a predictor ten times faster than ngspice. The after run
meets it only where ngspice itself was slow, such as the Wilson-Widlar temperature sweep at sf_res_bcs (439 ms).
Elsewhere it is up to 3.3 times short of the goal for the temperature sweeps, 3.0 times for the minimum-supply
sweeps and 8.7 times for the line sweeps, where ngspice takes about 10 ms.

Accuracy
--------

The figures of the predictor did not change. The largest differences from ngspice over all designs and corners are
the same in both runs: slope +0.0028 mV/°C (+0.34 %, Widlar-peaking at sf_res_bcs), nonlinearity +0.120
percentage points (Widlar-peaking at tt), VOUT at 27 °C +0.33 mV (Wilson-Widlar at fs_res_wcs), line sensitivity
-0.0337 %/V (Widlar-peaking at fs_res_wcs and -40 °C, where ngspice needed 120 ms) and minimum supply +0.01 V
(Widlar-peaking at ss_res_bcs). The tt temperature sweep of the provisional design, solved by the predictor of
commit c7cbf7b and kept in tests/cases/method/reference_sweep_tt.toml, is met by the predictor of commit e8ba711
within 3.4 pV at every point, and tests/test_method_loop.py holds it within 10 µV.

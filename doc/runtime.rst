Run times
=========

CI must finish within 60 minutes on a machine with two cores, so we time every whole sign-off run and the whole
of .ci/run as the project grows. Each time below is the wall time of one run of commit 36b637f in a fresh clone
with an empty HOME. The machine has 8 cores. The two-core column is the same run confined to two of them with
``taskset -c 0,1``, which stands in for a two-core machine but keeps this machine's memory and disk.

.. list-table::
   :header-rows: 1

   * - run
     - 8 cores
     - 2 cores
   * - ``signoff run signoff/widlar_peaking.toml``
     - 18.8 s
     - 23.0 s
   * - ``signoff run signoff/wilson_widlar.toml``
     - 1.0 s
     - 0.9 s
   * - ``lazslope check-layout`` on both arrays
     - 0.4 s
     - 0.3 s
   * - ``bash .ci/run``
     - 87 s
     - 103 s

The Widlar-peaking run spends most of its time in the kit's DRC of the two mirror arrays and in its faults
check, which redraws both arrays in a copy of the project for each of the two planted faults. The Wilson-Widlar
configuration has no layout and no bench yet, so it only compares the lock and lists its open rows. Of .ci/run,
the tests take 50 s on 8 cores and 56 s on two, most of it in drawing the six layout variants, and the Python
environment is set up anew in each run.

Device data
-----------

``make`` now also runs the fit again to compare it with the committed coefficients, and builds the device tables.
Both were timed at commit bfbef62 in the working tree, each command alone on the machine, in the same two ways.

.. list-table::
   :header-rows: 1

   * - run
     - 8 cores
     - 2 cores
   * - ``lazslope fit``, all corners (200 transistor and 9 resistor runs)
     - 13.5 s
     - 33.4 s
   * - ``lazslope tables``, two units at five corners (340 runs)
     - 39.5 s
     - 143.3 s

The fit is short because a transistor run is only 210 operating points. A table run sweeps VGS at 160 pairs of
VDS and VSB for each of 34 temperatures, so a table costs about 30 s of one core per unit and corner. The tables
grow with the number of distinct units in designs/, and each further unit adds about 75 s on two cores.

With both steps, the whole of .ci/run at commit f2bb760 took 117 s on 8 cores and 238 s on two, each in a fresh
clone with an empty HOME.

Design method
-------------

The wired design added the start-up's pull-up as a third unit, and the table axes grew to 3.6 V and a VSB of
2.4 V, so a table now holds about 1.4 times the points. ``make test`` builds the tables first, because the loop
predictor's tests read them and compare it with ngspice. The whole of .ci/run took 172 s on 8 cores at commit
3b85c44 and 356 s on two cores at commit bbb4e22, each in a fresh clone with an empty HOME. The tests took 65 s
and 67 s of that. The two-core run shared the machine with other work on the remaining six cores.

The tables then gained the bulk current and two VDS points. At commit b0f41f6 the whole of .ci/run took 214 s on
8 cores and 458 s on two, with nothing else running, and the tests took 70 s and 71 s of that.

Loop predictor
--------------

The loop predictor now reads the tables through a C library that ``make test`` builds first, and its tests gained
the solver's edges, the table reader and the benchmark's own arithmetic, which loads libngspice. At commit
e8ba711 the whole of .ci/run took 194 s on 8 cores and 456 s confined to two with ``taskset -c 0,1``, each in a
fresh clone with an empty HOME and nothing else running, and the tests took 61 s and 65 s of that. ``make bench``
is not part of .ci/run.

Sizing
------

The sized Widlar-peaking sensor has six units of its own, and the loop predictor's tests still read the three
units of the provisional design, so ``make tables`` builds nine units where it built three. It now also builds the
tables of the test cases, because the committed design no longer holds their units. The tests gained the sizing,
the schematic sweeps of the sized design at all fifteen corners and the two-diode study cell. At commit 459757d the
whole of .ci/run took 7 min 31 s on 8 cores, and at commit 8603805 17 min 43 s confined to two cores with
``taskset -c 0,1``, each in a fresh clone with an empty HOME. On two cores the tests take 2 minutes of that, and
most of the rest is the tables.

``lazslope size widlar_peaking`` was not part of .ci/run then. Once its tables exist, it took 27 s on 8 cores and 70 s
on two at commit 5735050, and ``lazslope sweep widlar_peaking`` took 8 s on 8 cores.

Benches
-------

The Widlar-peaking sensor's benches now run in sign-off at every corner and condition of their rows, on the
schematic, and ``make`` sizes the sensor again so that sign-off can compare the committed design with a fresh
sizing. ``signoff run signoff/widlar_peaking.toml`` at commit 21322bc took 4 min 24 s on 8 cores, with 91 s in its
spec check and 171 s in its faults check. Confined to two cores with ``taskset -c 2,3`` it took 8 min 17 s, with
309 s and 187 s in those checks. That run shared the machine with a two-core .ci/run on cores 0 and 1.

.. list-table::
   :header-rows: 1

   * - run
     - 8 cores
     - 2 cores
   * - ``signoff run signoff/widlar_peaking.toml``
     - 4 min 24 s
     - 8 min 17 s
   * - ``bash .ci/run``
     - 16 min 58 s
     - 36 min 9 s

Most of the spec check is the startup bench. Each of its 60 runs holds three transients, and one run took 6.3 to
6.9 s on one core in ``signoff sim signoff/widlar_peaking.toml startup --schematic -j 1`` at commit a45b472. Most
of that time is spent while the loop turns on, where backward Euler with a truncation tolerance of 1 takes small
steps. The
faults check runs the startup_release row again in a copy of the project without the start-up, and two copies
with R4 at half its length, one for the rebuilt check and one for the nonlinearity row.

The fresh sizing needs the tables of three units that only its search space holds, so ``make`` builds them after
the tests. At commit 21322bc, in the clone of the two-core .ci/run, ``make fresh-design`` took 8 min 2 s confined to
two cores after those three units' tables had been removed. The whole of .ci/run at the same commit took 36 min
9 s confined to two cores, in a fresh clone with an empty HOME, and the tests took 3 min of that. The 8-core time
is of commit 504491d, likewise in a fresh clone with an empty HOME.

Regions
-------

The sensor is now written as five regions, and sign-off checks the three new ones in DRC, LVS and extraction and
plants one more fault, R4 drawn at half its length. ``make`` also runs the resistance check, the layout check
reads all five cells, and the device tables read the bulk current from an ammeter of their own. The startup bench
runs at a lower charge tolerance. We timed .ci/run at commit 7753e88, each time in a fresh clone with an empty HOME
and nothing else running on the machine. The times of each step are read off the output of that run.

.. list-table::
   :header-rows: 1

   * - step of .ci/run
     - 8 cores
     - 2 cores
   * - ``make tables``, with the Python environment
     - 7 min 16 s
     - 18 min 1 s
   * - the tests
     - 4 min 5 s
     - 3 min 43 s
   * - layouts, layout and resistance checks, ``check-fit``
     - 34 s
     - 43 s
   * - ``make fresh-design``, with the tables of its three further units
     - 3 min 3 s
     - 7 min 10 s
   * - ``signoff run signoff/widlar_peaking.toml``
     - 5 min 13 s
     - 9 min 40 s
   * - ``bash .ci/run``
     - 20 min 14 s
     - 39 min 19 s

Of the Widlar-peaking sign-off, the spec check took 104 s on 8 cores and 359 s on two, and the faults check 210 s
and 221 s. The faults check runs six planted faults in copies of the project, and the new one adds a drawing of
the layouts and an LVS of the five cells. The two-core run keeps 5 min 41 s against the 45 minutes that we aim for.

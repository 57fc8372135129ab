Run times
=========

CI must finish within 60 minutes on a machine with two cores, so we time every whole sign-off run and the whole
of .ci/run as the project grows. Each time below is the wall time of one run of commit d755094 in a fresh clone
with an empty HOME. The machine has 8 cores. The two-core column is the same run confined to two of them with
``taskset -c 0,1``, which stands in for a two-core machine but keeps this machine's memory and disk.

.. list-table::
   :header-rows: 1

   * - run
     - 8 cores
     - 2 cores
   * - ``signoff run signoff/widlar_peaking.toml``
     - 8.6 s
     - 11.4 s
   * - ``signoff run signoff/wilson_widlar.toml``
     - 0.9 s
     - 0.7 s
   * - ``bash .ci/run``
     - 76 s
     - 73 s

The Widlar-peaking run spends most of its time in the kit's DRC of the two mirror arrays. The Wilson-Widlar
configuration has no layout and no bench yet, so it only compares the lock and lists its open rows. Of .ci/run,
the tests take about 45 s, most of it in drawing the six layout variants, and the Python environment is set up
anew in each run.

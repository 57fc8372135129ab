Design review
=============

The plan of lazslope was reviewed once before any design work (Design review of the architecture), and again
after the architecture changed and after the loop predictor landed. This table carries every finding, R1 to R30,
into the project. For each finding it gives the failing case in short,
the fix that the plan now holds, and the test or run that must cover it. A covering test or run that does not
exist yet is marked *not built*.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 28 33

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Widlar-peaking sensor drawn without M5, so the thresholds cancel and only the zero-current state exists
       at the thesis' operating point
     - blocker
     - M5 stacked under M1, lower loop as relation (5.1), published predictor with X of (5.7)
     - the sized design's schematic sweeps at all fifteen corners (built, tests/test_sizing_checks.py and
       doc/sizing.rst); the published predictor's test on relation
       (5.17), which gives 2.594 mV/°C for Table 5.1's 2.6107 mV/°C (built, tests/test_method_published.py)
   * - R2
     - a 2 kΩ peaking resistor drops 11.6 mV and gives m = 0.03 instead of about 70
     - blocker
     - the drop on R4 is VSG3(I2) - VSG4(I1), some hundreds of millivolts; no R4 value is taken from the
       thesis, and the slope's sign follows from the sizing
     - a test of the peaking mirror alone that reproduces the loop predictor's m within 5 % (built,
       tests/test_sizing_checks.py)
   * - R3
     - scaling R1 alone never brings dQ/dT at 42.5 °C to zero, and no random sizing met slope and
       nonlinearity together
     - blocker
     - sizing solves two continuous parameters together, a missing root is a sizing failure with its reason,
       and feasibility is shown by schematic sweeps at tt, ss_res_bcs and ff_res_wcs first
     - the search's outcome in doc/sizing.rst (built); sizing tests whose case has no root and no state
       (built, tests/test_sizing.py)
   * - R4
     - a 6 µA design at tt draws 8.6 to 9.7 µA at ss with bcs resistors
     - major
     - tt target of (8 µA - largest pull-up current) over the largest corner factor, about 5 µA with rhigh,
       and rejection of a candidate that misses a budget at any corner
     - spec row supply_current at all fifteen corners through the op bench, on the schematic until the sensor is
       laid out (built, 1.90 µA at most, see Benches); a sizing test
       with a candidate just over 8 µA at one corner (built, tests/test_sizing_budgets.py)
   * - R5
     - three units in two rows put the centroid 0.33 µm off centre against the check's 0.05 µm
     - major
     - every mirror device has an even unit count, half in each row, and the tolerance stays 0.05 µm
     - the design reader and the pattern function refuse an odd count (tests/test_design.py,
       tests/test_pattern.py, built); the layout check's tests with a centroid just inside and just outside
       0.05 µm (tests/test_layout_check.py, built); a sizing test that refuses an odd count (built,
       tests/test_sizing.py)
   * - R6
     - a square-law fit on weak-inversion points gives VT 0.399 V against the model's 0.564 V
     - major
     - VT and β from strong-inversion points only, points with gm/ID above 10 /V refused, VT held to the
       model's vth within 10 mV
     - fit tests with a weak-inversion point that must be refused and a strong-inversion point that must agree
       with vth (built, tests/test_fit.py). The NMOS agrees. The PMOS does not, because its square-law VT lies
       32 to 64 mV below the model's vth at every point of the grid (make fit at commit bfbef62), and its test
       stands as a listed miss
       (Device data, section Checks against a second source)
   * - R7
     - a predictor without body effect and drain conductance was 11.5 % off the slope and showed 0 %/V line
       sensitivity
     - major
     - the loop predictor runs on tables of each unit's current against VGS, VDS, VSB and temperature at every
       corner, held within 5 % of schematic sweeps
     - the loop predictor against ngspice temperature sweeps of the schematic at tt, ss_res_bcs, ff_res_wcs,
       sf_res_bcs and fs_res_wcs, within 2 mV and 5 % (built, tests/test_method_loop.py, see Design method); spec row
       slope_prediction through the predict bench, on the schematic at all fifteen corners (built, 0.036 % at
       most, see Benches); the sizing's final schematic sweeps at
       all fifteen corners (built, tests/test_sizing_checks.py)
   * - R8
     - a planted change to the generated design is undone by re-sizing, or stays inside every margin
     - major
     - designs/\*.toml is compared with a fresh sizing under [[rebuilt]], and the fault's build remakes
       netlist and layout only
     - the fault peaking_resistor_half_design, caught by the [[rebuilt]] check of designs/widlar_peaking.toml,
       and peaking_resistor_half_design_nonlinearity, the same patch caught by the nonlinearity row on the
       schematic (built, signoff/widlar_peaking.toml)
   * - R9
     - the operating point finds the ON state with no start-up at all, so DC benches cannot show a dead
       start-up
     - major
     - the startup bench is the only guard, and also requires the injector under 1 nA and the pull-up under
       0.3 µA after settling
     - spec row startup through the startup bench, on the schematic at every corner, and the fault
       startup_removed (built, benches/widlar_peaking/startup.sp and tests/test_startup_bench.py). The bench does
       not bound the injector's or the pull-up's current. R17 judges the injector by the shift of VOUT instead, and
       R18 counts the pull-up in the supply budget below MS2's current. The sized pull-up carries 352 to 411 nA,
       more than this fix's 0.3 µA.
   * - R10
     - node A of the Wilson-Widlar sensor sits at VOUT + VGS2, about 1.3 V, not at VGS1
     - minor
     - node A is given for each sensor, and MS2 is sized for the lower one at ss and -40 °C
     - spec row startup of the Widlar-peaking sensor on its schematic (built); the same row of the Wilson-Widlar
       sensor (row written, its bench *not built*)
   * - R11
     - relation (3.11) gives 4.068, 3.869 or 3.31 mV/°C depending on where kµn is taken
     - minor
     - kµn and kµnµn from relation (2.9) at 300 K, and a tolerance of 0.5 % of 4.0793 mV/°C
     - the published predictor's reproduction test, 4.068 mV/°C (built, tests/test_method_published.py)
   * - R12
     - fitting at the design's current density needs the sizing that the fit feeds
     - minor
     - the fit covers a grid of geometries and current densities, and the design's values are read off it
     - a fit test that reads a value between grid points (built, tests/test_fit.py)
   * - R13
     - a representative sizing needs 1.40 to 1.75 V, worst at ss_res_bcs and 125 °C, not when cold
     - minor
     - the minimum-supply target holds at every corner at both -40 and 125 °C
     - spec row min_supply through the vddmin bench, on the schematic until the sensor is laid out (built,
       benches/widlar_peaking/vddmin.sp and tests/test_benches.py)
   * - R14
     - the best of 738 two-diode Widlar-peaking sizings reaches 0.91 mV/°C at ff_res_bcs and 1.05 %/V at ff and
       fs, 125 °C, because VOUT = VGS5 + VGS1 - VGS2 is only about 0.2 V when hot
     - blocker
     - a third diode M6 in the left branch
     - the fifteen-corner table of the sized design in doc/sizing.rst, from lazslope size and lazslope sweep
       (built); the best two-diode sizing of the same search beside it (*not built*, see doc/sizing.rst)
   * - R15
     - one sg13_hv_nmos gate voltage is concave in temperature, and 600 untapped Wilson-Widlar candidates stayed
       at 2.4 % nonlinearity or more
     - blocker
     - R1 split into R1a (rppd) and R1b (rhigh) with M1's gate on the tap
     - the Wilson-Widlar sizing study with the untapped form's best beside it, and the tap ratio's coefficient
       against the tempsweep (*not built*)
   * - R16
     - without any start-up, both supply ramps still start the loop at ss_res_wcs, -40 °C and 2.7 V, so the
       ramp benches cannot catch a removed start-up
     - major
     - the startup bench also holds node A at 0 V and releases it, and row startup_release holds that
     - the startup_removed fault, caught by row startup_release on the schematic in 48 of its 60 runs, among
       them ss_res_wcs at -40 °C (built, signoff/widlar_peaking.toml)
   * - R17
     - the left branch carries 61 pA at ss_res_bcs and -40 °C, where 10 pA into node A moves VOUT by 0.81 %
     - major
     - I1 of at least 1 nA at every corner is a sizing budget, and VOUT with and without the start-up may differ
       by at most 0.1 % at every corner at -40 and 125 °C
     - the budget's tests (built, tests/test_sizing_budgets.py), I1 of the sized design at every corner and the
       start-up study in doc/sizing.rst (built, lazslope sweep and lazslope.schematic.startup_study)
   * - R18
     - the tapped Wilson-Widlar sizings estimate 9900 to 12900 µm² against 8000 µm², and a grounded-gate pull-up
       at a tenth of the loop current needs about 1310 µm of gate length
     - major
     - an area budget of 12000 µm² from real strips with their spacing, the start-up and the array overheads,
       and the pull-up's current counted in the supply budget and kept below MS2's
     - the area estimate against the drawn arrays within 10 % and the pull-up's current from its own operating
       points (built, tests/test_sizing_checks.py and tests/test_sizing.py); the area row on the layout
       (*not built*)
   * - R19
     - the three-diode sizing gives 0.55 %/V from the end points but 0.71 %/V as the steepest 50 mV step, and its
       worst nonlinearity and line corners were not among those screened
     - minor
     - one definition of every row, the bench's, in predictor, budget and bench, and every candidate predicted at
       all fifteen corners
     - the sizing's figures through lazslope.method.loop's measurement functions at every corner, held against
       the schematic sweeps in slope and VOUT at all fifteen corners (built, tests/test_sizing_checks.py); the
       benches' own measurements against the same functions on synthetic curves and on the schematic's sweep at
       tt (built, tests/test_benches.py)
   * - R20
     - the three-diode sizing's M2 of 0.5/2.04 µm cannot be two units of 0.25 µm, and two units of 0.5/4.08 µm
       give 0.80 % nonlinearity instead of 0.20 %
     - minor
     - the search works on legal units only, with the kit's limits in the design reader and the generator
     - the design reader's cases at each limit (built, tests/test_design.py) and the search space's check
       (built, tests/test_sizing.py)
   * - R21
     - at ss_res_bcs, 3.3 V, a Newton step in ln I2 from the 27 °C state reaches 8.58 µA at 125 °C and leaves
       the tables, and a sweep lost 44 of its 67 points
     - major
     - every point keeps a bracket of ln I2 that the residual's sign narrows, takes Newton's steps from the
       anchor's state only inside it or by at most a factor of e while a side is open, and is scanned where that
       fails
     - the on state at -40 °C from the 27 °C state at ss_res_bcs, 2.645 µA (built, tests/test_method_loop.py);
       the benchmark's accuracy columns (built, ``make bench``, see Performance)
   * - R22
     - 1936 table reads of 0.38 to 1.10 ms each for a 67-point sweep, whatever the number of points
     - major
     - VGS slopes computed once per table, every device of every point read in one call into a C library, and
       the scan's root searches run whole in that library
     - the benchmark's reads per point and time per sweep (built, ``make bench``, see Performance)
   * - R23
     - a warm predictor timed against a cold ngspice, whose single runs swing by 1.7 times
     - major
     - both sides timed warm in one process, loads reported apart, medians of interleaved repeats with CPU
       time beside wall time
     - the benchmark (built, ``make bench``, see Performance)
   * - R24
     - a 20-point line sweep cost nearly as many reads as the temperature sweep, and the minimum-supply sweep
       spent its work on points far below the row's figure
     - minor
     - the minimum-supply sweep runs from 3.3 V downwards and stops at the first supply outside the 2 % band,
       and line points start along the tangent in VDD
     - a test that the early stop gives the full sweep's figure on the Wilson-Widlar test case at ss_res_bcs,
       2.4 V (built, tests/test_method_loop.py); the benchmark's reads per point (built)
   * - R25
     - with INJECT at 12.5 mV and a start at VDD/2, the first Newton step reaches VDS = -34 V, and the reader
       raises for the whole sweep
     - minor
     - INJECT is solved through a logistic function of its unknown and the R2 drop through its logarithm, and a
       read beyond the tables marks its point
     - INJECT solved from VDD/2 at ss_res_bcs and -40 °C, and a point past the tables' VSB beside one just
       inside it (built, tests/test_method_loop.py)
   * - R26
     - an n+ guard ring has no implant layer, so a ring sought as an implant shape is never found
     - major (plan only)
     - a ring is an Activ annulus classed by pSD and NWell as the kit's deck classes it
     - the layout check's tests on both arrays and on copies of the drawn wp_startup with its n+ ring given pSD
       (built, tests/test_layout_check.py); drc and lvs of wp_startup (built, signoff); the same check on the top
       cell (not built, the top cell is not laid out)
   * - R27
     - a router held to width and spacing alone leaves Metal2 below M2.d and two nets' vias 0.12 µm apart
     - major
     - a pitch of at least 0.50 µm, the grid point beside another net's via blocked, jogs of two pitches or padded
       to the minimum area, and the endcap, area and Via2 rules in rules.py
     - a router test on both cases with the kit's deck, and DRC of the top cell (not built, covered when the top
       cell is routed)
   * - R28
     - a cell signed off twice in one CI run, and a spread command run once per corner
     - major (plan only for the first)
     - .ci/run runs ``make test`` and then ``make`` once, and the spread bench sets no_corners
     - .ci/run itself and the two-core time in doc/runtime.rst (built); the spread bench's entry (not built, the
       spread bench is not built)
   * - R29
     - a flat schematic gives the router 51 nets, 30 of them uncontacted diffusion
     - major
     - wp_r1, wp_r4 and wp_startup are subcircuits of their own with their dummies, and the sensor instantiates
       the five regions only
     - a netlist test that every net of the sensor reaches two region ports and every region is placed once, and
       that VOUT matches the flat netlist (built, tests/test_netlist.py); LVS of the three regions (built, signoff);
       LVS of the top cell (not built, the top cell is not laid out)
   * - R30
     - LVS drops shorted dummies, so nothing checks the resistor dummies
     - minor
     - the layout check counts one dummy strip on each side of each resistor, of the resistor's width and length
       with both ends on VSS
     - layout check tests on copies of the drawn wp_r1 and wp_r4 with a dummy removed, shortened or cut off VSS
       (built, tests/test_layout_check.py); ``make check-layout`` on both regions in CI (built)

The spec rows named here are written in both configurations, and each fails until its bench exists. They
stand in signoff/pending with that reason.

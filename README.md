# lazslope

lazslope sizes on-chip temperature sensor front ends built from two cross-connected current mirrors, and takes
each sensor through netlist, layout and sign-off on IHP SG13G2. It uses the kit's 3.3 V MOS devices
(sg13_hv_nmos, sg13_hv_pmos) and its rsil, rppd and rhigh resistors. Two sensors are planned, the Widlar-peaking
sensor (cell widlar_peaking) and the Wilson-Widlar sensor (cell wilson_widlar), each with a voltage output that
falls or rises linearly with temperature.

lazslope.sizing sizes the Widlar-peaking sensor. It fixes the units of every device and the resistor types from
a search space, solves R1 and R4 for the slope and for dQ/dT = 0 at 42.5 °C with the loop predictor, draws them as
strips, predicts every candidate at all fifteen corners and keeps the best one inside the sizing budgets. It
writes designs/widlar_peaking.toml, which is committed. lazslope.netlist writes the sensor and its five regions
from that file into cells/, and lazslope.schematic runs the sized schematic through ngspice at every
corner. doc/sizing.rst gives the sized design and its figures.

Each row of the sensor's specification is measured by a bench. The decks in benches/widlar_peaking/ are written
by lazslope.netlist from the templates in lazslope/templates/ and committed, and `signoff run` runs them at every
corner. The predict bench is a command, `lazslope predict`, that compares the three predictors with ngspice on
the netlist that sign-off hands it. Until the sensor's top cell is laid out, sign-off holds the schematic to
each row. doc/benches.rst describes the benches and their figures.

lazslope.fit measures the temperature coefficients of the kit's transistors and resistors with ngspice at every
corner and writes them to data/tc/sg13g2.toml, which is committed. It also builds tables of the drain and bulk
currents of each unit transistor for the loop predictor, and measures the current ratio of a mirror alone.
doc/device_data.rst describes the fit and its results.

The sensor is laid out as five regions, each a cell with its own schematic: the arrays wp_nmos_mirror (M1, M5, M6,
M2) and wp_pmos_mirror (M3, M4), the resistors in wp_r1 and wp_r4, and the start-up in wp_startup. Our own
generators draw them with the kit's PCells, and signoff checks each in DRC, LVS and extraction. The document
Regions of the Widlar-peaking sensor describes them and how the sensor's nets join them. A layout check of our own
reads the drawn arrays back from GDS and confirms that every device is common-centroid, that each row ends in
dummies and that each array is closed by its guard ring, as Mirror arrays of the Widlar-peaking sensor describes.
The same check reads the resistor regions and confirms that each resistor's strips run in series between its pins,
with one dummy strip of the same size and kind on each side and both of its ends on VSS, as Resistor check
describes. It also reads the start-up's guard rings, the distance of its NMOS gates from their substrate tie and
its series strings. The sensor's top cell, which places the regions and routes them, is not drawn yet.

lazslope.method holds the design method of the thesis: the published predictor (its relations as printed),
the exact predictor (the same loops with exact derivatives, the third diode, the tap and body effect), the loop
predictor (both loops of the drawn schematic solved on the device tables) and a solver for dQ/dT = 0.
doc/method.rst describes them and how each was checked. The thesis' own two-diode form of the Widlar-peaking
sensor is kept for the study as the cell widlar_peaking_two_diode, which the design reader, the netlist writer, the
schematic sweeps and the loop predictor take like widlar_peaking, but which is never laid out. The loop predictor reads the tables through a small C
library of our own, and `make bench` times it against ngspice. doc/performance.rst holds those figures.

## Commands

| command | does |
|---|---|
| `make` | the main job: a .venv with the Python dependencies, the netlists, benches and layouts, the layout check of the arrays and the regions, the resistance check of both resistor regions, the fit compared with the committed coefficients, the device tables, a fresh sizing, then `signoff run` for each configuration in signoff/, ending with each verdict line |
| `make test` | the tests (pytest), after building the device tables and the table reader that the loop predictor uses |

`make size` sizes the Widlar-peaking sensor again and rewrites designs/widlar_peaking.toml, which takes about half
a minute on eight cores once the tables of its search space exist (it builds those that are missing).
`make cells` rewrites the committed netlists in cells/ and the benches in benches/ after a change to a design, to
the netlist writer or to a template. `make fresh-design` sizes the sensor into build/designs/, where sign-off
compares it with the committed design, because `make` itself never rewrites designs/.
`make check-layout` draws both arrays and the regions wp_r1, wp_r4 and wp_startup and runs the layout check
on them. `make check-resistance` has signoff extract the resistor regions, simulates each alone with 1 V from
end A to end B at tt, typ and 27 °C, and fails where its resistance lies more than 1 % from the design's, which
comes from the committed coefficients. `make fit` rewrites data/tc/sg13g2.toml after a change to the fit or to the kit,
`make tables` builds the device tables into build/tables/, and `make fit-report` rewrites the tables and plots of
doc/device_data.rst. `make library` builds the loop predictor's table reader into build/lib/, and `make bench`
times the loop predictor against ngspice on one core, which takes several minutes and is no test. The package
also has a command line of its own:

    lazslope netlist wp_nmos_mirror                        # cells/wp_nmos_mirror.spice
    lazslope benches widlar_peaking                        # benches/widlar_peaking/*.sp
    lazslope layout wp_nmos_mirror                         # build/gds/wp_nmos_mirror.gds
    lazslope check-layout build/gds/wp_nmos_mirror.gds     # centroids, dummies and guard ring
    lazslope check-layout build/gds/wp_r4.gds              # dummy strips and the series chain
    lazslope check-layout build/gds/wp_startup.gds         # guard rings, LU.b and series strings
    lazslope check-resistance --cell wp_r4                 # extracted against designed resistance
    lazslope fit --corner tt --resistor-corner typ         # coefficients at one corner of each kind
    lazslope tables --design designs/widlar_peaking.toml   # build/tables/sg13g2/UNIT/CORNER.npz
    lazslope size widlar_peaking                           # designs/widlar_peaking.toml and build/sizing/
    lazslope bench --corner tt --no-table-build            # predictor against ngspice on one core
    lazslope sweep widlar_peaking --jobs 3                 # schematic figures at every corner in ngspice
    lazslope predict --design designs/widlar_peaking.toml  # the predict bench, with sign-off's SIGNOFF_ variables

The layout check exits with 1 and names each fault when it fails. A missing or unreadable GDS, or one that
holds none of the mirror arrays and regions, fails too. The sweep prints the schematic figures of each
corner and the worst corner of each figure, and exits with 1 when any corner's sweep failed in ngspice.

## Tools

| tool | used for |
|---|---|
| Python 3.11 or newer | the package and its tests, with NumPy and the klayout module from PyPI, and matplotlib for the plots of `make fit-report` |
| KLayout, with the IHP SG13G2 kit under `$PDK_ROOT` | drawing the layouts with the kit's device PCells (library SG13_dev) |
| ngspice | the fit, the device tables and the benches, with the kit's compiled PSP and R3 models; `make bench` loads its shared library, libngspice |
| a C compiler (cc) | the loop predictor's table reader, lazslope/method/interpolate.c |
| `signoff` | the project's sign-off: it runs the kit's DRC, LVS with Magic and Netgen, extraction and the benches |

The last line of a `signoff run` is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending with its reason, and `SIGNOFF FAIL` means that
something failed that is not listed there.

## Layout of the repository

| path | holds |
|---|---|
| lazslope/ | the Python package: design reader, netlist writer, layout generators, layout check, device fit, design method |
| data/tc/ | the fitted temperature coefficients, written by `make fit` |
| designs/ | sized designs, one TOML file per sensor |
| cells/ | schematic netlists, written by lazslope.netlist |
| benches/ | ngspice benches of each sensor, written by lazslope.netlist from lazslope/templates/ |
| signoff/ | sign-off configurations, the copied limits and the pending list |
| doc/ | design notes, the review table and run times |
| tests/ | tests, with the inputs they use in tests/cases, the thesis' printed values in tests/fixtures and the planted faults in tests/faults |

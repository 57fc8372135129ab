import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

from . import bench
from . import design as designs
from . import fit, netlist, prediction, resistance, schematic, sizing
from .fit import kit as kits
from .fit import report, tables
from .layout import check

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGNS = {"widlar_peaking": "designs/widlar_peaking.toml"}


def design_of(cell, built=(*designs.ARRAYS, *designs.REGIONS)):
    owner = designs.owner(cell)
    if cell not in built or owner not in DESIGNS:
        built = [name for name in built if designs.owner(name) in DESIGNS]
        raise designs.DesignError(f"{cell!r} is not built yet; the cells are {', '.join(built)}")
    return DESIGNS[owner]


def step(text):
    print(f"lazslope: {text}", flush=True)


def run_netlist(arguments):
    source = arguments.design or design_of(arguments.cell, netlist.cells())
    target = netlist.write(arguments.cell, source, arguments.out)
    step(f"wrote {target} from {source}")


def run_benches(arguments):
    for target in netlist.write_benches(arguments.cell, arguments.out or f"benches/{arguments.cell}"):
        step(f"wrote {target}")


def run_layout(arguments):
    source = arguments.design or design_of(arguments.cell)
    designs.read(source)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise designs.DesignError("PDK_ROOT is not set; the layout needs the kit's PCells")
    klayout = shutil.which("klayout")
    if not klayout:
        raise designs.DesignError("klayout is not on PATH")
    technology = pathlib.Path(pdk) / "ihp-sg13g2/libs.tech/klayout"
    if not technology.is_dir():
        raise designs.DesignError(f"{technology} does not exist; PDK_ROOT must hold the ihp-sg13g2 kit")
    target = pathlib.Path(arguments.out) / f"{arguments.cell}.gds"
    target.unlink(missing_ok=True)
    step(f"drawing {arguments.cell} from {source}")

    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
    # deletes them again, so two drawings at once (the planted faults of sign-off) race. Each gets a folder.
    with tempfile.TemporaryDirectory(prefix="lazslope-klayout-") as scratch:
        done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "lazslope/layout/generate.py"), "-rd", f"root={ROOT}",
                               "-rd", f"design={source}", "-rd", f"cell={arguments.cell}", "-rd", f"gds={target}"],
                              env=dict(os.environ, KLAYOUT_PATH=str(technology), TMPDIR=scratch),
                              capture_output=True, text=True)
    if done.returncode or not target.exists():
        sys.stderr.write(done.stdout + done.stderr)
        raise designs.DesignError(f"klayout failed to draw {arguments.cell}")
    step(f"wrote {target}")


def run_check_layout(arguments):
    failed = []
    for path in arguments.gds:
        for report in check.check(path, cells=arguments.cell):
            print("\n".join(report.lines()), flush=True)
            if not report.passed:
                failed.append(f"{report.cell} ({'; '.join(report.faults)})")
    if failed:
        raise check.CheckError(f"the layout check failed for {', '.join(failed)}")
    step("layout check passed")


def run_check_resistance(arguments):
    cells = arguments.cell or list(resistance.CELLS)
    sources = {design_of(cell) for cell in cells}
    if len(sources) != 1:
        raise designs.DesignError(f"the regions {', '.join(cells)} belong to more than one design")
    step(f"extracting {', '.join(cells)} with signoff")
    resistance.extract(cells)
    results = resistance.measure(sources.pop(), cells)
    print("\n".join(resistance.table(results)), flush=True)
    resistance.judge(results)
    step(f"resistance check passed, every region within {resistance.LIMIT_PCT:g} % of its design")


def run_tables(arguments):
    kit = kits.kit(arguments.kit)
    corners = arguments.corner or list(kits.MOS_CORNERS)
    if arguments.jobs is not None and arguments.jobs < 1:
        raise kits.FitError(f"--jobs must be 1 or more, not {arguments.jobs}")
    sources = arguments.design or sorted(str(path) for path in pathlib.Path("designs").glob("*.toml"))
    if not sources:
        raise designs.DesignError("no design files in designs/; give one with --design")
    for unit in tables.units(sources):
        step(f"simulating {tables.describe(unit)} at {', '.join(corners)}")
        for path in tables.build(unit, corners, pathlib.Path(arguments.out) / "run", arguments.out, kit,
                                 workers=arguments.jobs):
            step(f"wrote {path}")


def run_fit(arguments):
    corners = arguments.corner or list(fit.MOS_CORNERS)
    resistor_corners = arguments.resistor_corner or list(fit.RESISTOR_CORNERS)
    step(f"fitting {arguments.kit} at MOS corners {', '.join(corners)} and resistor corners "
         f"{', '.join(resistor_corners)}")
    fit.fit(arguments.out, arguments.kit, corners, resistor_corners, folder=arguments.folder, workers=arguments.jobs)
    step(f"wrote {arguments.out}")


def run_fit_report(arguments):
    for path in report.write(arguments.coefficients, arguments.out, arguments.kit, workers=arguments.jobs):
        step(f"wrote {path}")


def run_size(arguments):
    if arguments.jobs is not None and arguments.jobs < 1:
        raise sizing.SizingError(f"--jobs must be 1 or more, not {arguments.jobs}")
    result = sizing.size(arguments.space, arguments.folder, workers=arguments.jobs, progress=step)

    # A cell's own search writes its committed design, and any other search a design of its own in the folder
    cell = result.design.cell
    own = arguments.space == cell and cell in DESIGNS
    out = arguments.out or (DESIGNS[cell] if own else pathlib.Path(arguments.folder) / f"{arguments.space}.toml")
    report = sizing.report(arguments.space, result)
    target = pathlib.Path(arguments.folder) / f"{arguments.space}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(report)
    print(report, end="", flush=True)
    step(f"wrote {sizing.write(arguments.space, result, out)} and {target}")

    # The best candidate is written even where it misses a budget, and the command then fails with each of them
    if result.verdict.missed:
        raise sizing.SizingError(f"no candidate of {arguments.space} meets every sizing budget; the best one "
                                 f"misses " + "; ".join(result.verdict.missed))


def run_bench(arguments):
    print(bench.run(arguments.design or bench.DESIGNS, arguments.corner or bench.CORNERS, arguments.repeats,
                    arguments.ngspice_library, not arguments.no_table_build), end="", flush=True)


# Columns of the sweep command: heading, figure and format
COLUMNS = (("idd uA", "idd_ua", "{:.3f}"), ("slope mV/C", "slope_mv_c", "{:.4f}"), ("nonlin %", "nonlin_pct", "{:.3f}"),
           ("line %/V", "line_worst_pct_v", "{:.4f}"), ("vddmin V", "vddmin_v", "{:.2f}"),
           ("I1 nA", "i1_least_na", "{:.4g}"), ("VOUT27 V", "vout27_v", "{:.5f}"))
WIDTH = 12
CORNER_WIDTH = 12


def sweep_table(results):
    """One fixed-width row per corner, a failed corner with its reasons."""
    lines = ["corner".ljust(CORNER_WIDTH) + "".join(heading.rjust(WIDTH) for heading, _, _ in COLUMNS)]
    for corner, result in results.items():
        if isinstance(result, schematic.Failure):
            lines.append(corner.ljust(CORNER_WIDTH) + "  failed: " + "; ".join(result.reasons))
            continue
        lines.append(corner.ljust(CORNER_WIDTH) + "".join(form.format(getattr(result, key)).rjust(WIDTH)
                                                          for _, key, form in COLUMNS))
    return lines


def worst_table(results):
    """The worst corner of each figure but VOUT at 27 C. Fails where a corner failed."""
    lines = ["worst".ljust(CORNER_WIDTH) + "figure".rjust(WIDTH) + "corner".rjust(WIDTH)]
    for heading, key, form in COLUMNS:
        if key not in schematic.SENSE:
            continue
        found = schematic.worst(results, key, schematic.SENSE[key])
        lines.append(heading.ljust(CORNER_WIDTH) + form.format(found.value).rjust(WIDTH)
                     + found.corner.rjust(WIDTH))
    return lines


def run_sweep(arguments):
    source = arguments.design or design_of(arguments.cell, tuple(netlist.WIRING))
    design = designs.read(source)
    if design.cell != arguments.cell:
        raise designs.DesignError(f"{source}: holds {design.cell}, not {arguments.cell}")
    corners = arguments.corner or list(schematic.loop.CORNERS)
    state = "without" if arguments.no_startup else "with"
    step(f"sweeping {arguments.cell} from {source} {state} its start-up at {len(corners)} corners")
    results = schematic.sweep(source, corners, pathlib.Path(schematic.FOLDER) / arguments.cell,
                              arguments.jobs, not arguments.no_startup)
    print("\n".join(sweep_table(results)), flush=True)
    print()
    print("\n".join(worst_table(results)), flush=True)


def run_predict(arguments):
    source = arguments.design or DESIGNS[prediction.CELL]
    result = prediction.predict(source, tables=arguments.tables)
    prediction.write_report(result, source)

    # A closed form without a slope fails its own figure, as ngspice marks a failed measure, and no other
    for name, figure in prediction.FIGURES.items():
        slope = result.slopes[name]
        if slope.reason is None:
            print(f"{figure} = {result.error_pct(name):.6g}")
        else:
            print(f"{figure} = failed")
            print(f"lazslope: {figure} failed: {slope.reason}", file=sys.stderr)
    print(f"ngspice_q_mv_c = {1e3 * result.ngspice:.6g}")
    for name, slope in result.slopes.items():
        if slope.reason is None:
            print(f"{name}_q_mv_c = {1e3 * slope.slope:.6g}")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lazslope", description="Temperature sensor front ends on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the schematic netlist of a cell")
    command.add_argument("cell")
    command.add_argument("--design", help="the design file (default: the cell's own)")
    command.add_argument("--out", default="cells", help="folder for CELL.spice")
    command.set_defaults(run=run_netlist)

    command = commands.add_parser("benches", help="write the ngspice benches of a sensor from their templates")
    command.add_argument("cell")
    command.add_argument("--out", help="folder for the decks (default: benches/CELL)")
    command.set_defaults(run=run_benches)

    command = commands.add_parser("layout", help="draw the layout of a cell with the kit's PCells")
    command.add_argument("cell")
    command.add_argument("--design", help="the design file (default: the cell's own)")
    command.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    command.set_defaults(run=run_layout)

    command = commands.add_parser("check-layout", help="check the mirror arrays, resistor regions and start-up "
                                                      "regions of a finished GDS: centroids, dummies, guard rings, "
                                                      "dummy strips, latch-up distance and series strings")
    command.add_argument("gds", nargs="+")
    command.add_argument("--cell", action="append", help="an array or region that must be in the file "
                                                         "(default: every one found, at least one)")
    command.set_defaults(run=run_check_layout)

    command = commands.add_parser("check-resistance", help="extract each resistor region with signoff, simulate "
                                                          "1 V across it and compare its resistance with the design's")
    command.add_argument("--cell", action="append", choices=resistance.CELLS,
                         help="a resistor region (default: every one)")
    command.set_defaults(run=run_check_resistance)

    command = commands.add_parser("tables", help="simulate the drain and bulk current tables of the designs' unit "
                                                "transistors at every MOS corner")
    command.add_argument("--design", action="append", help="a design file (default: every designs/*.toml)")
    command.add_argument("--out", default="build/tables", help="folder for KIT/UNIT/CORNER.npz")
    command.add_argument("--corner", action="append", help="a MOS corner (default: tt, ss, ff, sf and fs)")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    command.add_argument("--kit", default="sg13g2", help="the kit under PDK_ROOT")
    command.set_defaults(run=run_tables)

    command = commands.add_parser("fit", help="fit the temperature coefficients of the kit's devices with ngspice")
    command.add_argument("--kit", default="sg13g2")
    command.add_argument("--out", default="data/tc/sg13g2.toml")
    command.add_argument("--corner", action="append", help="a MOS corner (default: all five)")
    command.add_argument("--resistor-corner", action="append", help="a resistor corner (default: all three)")
    command.add_argument("--folder", default="build/fit", help="run folders of the ngspice workers")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    command.set_defaults(run=run_fit)

    command = commands.add_parser("fit-report", help="write the coefficient tables and the plots of the device data")
    command.add_argument("--kit", default="sg13g2")
    command.add_argument("--coefficients", default="data/tc/sg13g2.toml")
    command.add_argument("--out", default="doc/device_data")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    command.set_defaults(run=run_fit_report)

    command = commands.add_parser("size", help="size a sensor with the loop predictor at every corner and write its "
                                               "design")
    command.add_argument("space", help=f"a search space: {', '.join(sizing.SPACES)}")
    command.add_argument("--out", help="the design file to write (default: the cell's own in designs/ for the "
                                       "cell's own space, else FOLDER/SPACE.toml)")
    command.add_argument("--folder", default="build/sizing", help="run folders, new tables' runs and the report")
    command.add_argument("--jobs", type=int, help="workers at once (default: one per core)")
    command.set_defaults(run=run_size)

    command = commands.add_parser("bench", help="time the loop predictor against ngspice on the same sweeps, on one "
                                                "core, and compare their figures")
    command.add_argument("--repeats", type=int, default=bench.REPEATS, help="timed samples of each sweep (default: "
                                                                            f"{bench.REPEATS})")
    command.add_argument("--corner", action="append", help=f"a corner (default: {', '.join(bench.CORNERS)})")
    command.add_argument("--design", action="append", help=f"a design file (default: {' and '.join(bench.DESIGNS)})")
    command.add_argument("--no-table-build", action="store_true", help="leave out the timed table build of a new "
                                                                       "unit, which takes minutes")
    command.add_argument("--ngspice-library", help="the path of libngspice (default: the one that "
                                                   "ctypes.util.find_library finds)")
    command.set_defaults(run=run_bench)

    command = commands.add_parser("sweep", help="run the schematic sweeps of a sensor in ngspice at every corner and "
                                                "print its figures")
    command.add_argument("cell")
    command.add_argument("--design", help="the design file (default: the cell's own)")
    command.add_argument("--corner", action="append", help="a corner (default: all fifteen)")
    command.add_argument("--no-startup", action="store_true", help="leave out the start-up's devices")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    command.set_defaults(run=run_sweep)

    command = commands.add_parser("predict", help="the predict bench of the Widlar-peaking sensor: the slope of each "
                                                  "predictor against an ngspice sweep of the netlist that sign-off "
                                                  "gives, at its corner")
    command.add_argument("--design", help="the design file (default: the cell's own)")
    command.add_argument("--tables", default=prediction.loop.TABLES, help="folder of the device tables")
    command.set_defaults(run=run_predict)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ValueError as error:
        print(f"lazslope: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

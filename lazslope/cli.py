import argparse
import os
import pathlib
import shutil
import subprocess
import sys

from . import design as designs
from . import netlist
from .layout import check

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGNS = {"widlar_peaking": "designs/widlar_peaking.toml"}


def design_of(cell):
    if cell not in designs.ARRAYS:
        raise designs.DesignError(f"{cell!r} is not built yet; the cells are {', '.join(designs.ARRAYS)}")
    return DESIGNS[designs.ARRAYS[cell][0]]


def step(text):
    print(f"lazslope: {text}", flush=True)


def run_netlist(arguments):
    source = arguments.design or design_of(arguments.cell)
    target = netlist.write(arguments.cell, source, arguments.out)
    step(f"wrote {target} from {source}")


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
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "lazslope/layout/generate.py"), "-rd", f"root={ROOT}",
                           "-rd", f"design={source}", "-rd", f"cell={arguments.cell}", "-rd", f"gds={target}"],
                          env=dict(os.environ, KLAYOUT_PATH=str(technology)), capture_output=True, text=True)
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
                failed.append(f"{report.array} ({'; '.join(report.faults)})")
    if failed:
        raise check.CheckError(f"the layout check failed for {', '.join(failed)}")
    step("layout check passed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lazslope", description="Temperature sensor front ends on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the schematic netlist of a cell")
    command.add_argument("cell")
    command.add_argument("--design", help="the design file (default: the cell's own)")
    command.add_argument("--out", default="cells", help="folder for CELL.spice")
    command.set_defaults(run=run_netlist)

    command = commands.add_parser("layout", help="draw the layout of a cell with the kit's PCells")
    command.add_argument("cell")
    command.add_argument("--design", help="the design file (default: the cell's own)")
    command.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    command.set_defaults(run=run_layout)

    command = commands.add_parser("check-layout", help="check the mirror arrays of a finished GDS: centroids, "
                                                      "dummies and guard rings")
    command.add_argument("gds", nargs="+")
    command.add_argument("--cell", action="append", help="an array that must be in the file (default: every "
                                                         "array found, at least one)")
    command.set_defaults(run=run_check_layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ValueError as error:
        print(f"lazslope: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Schematic sweeps of a sized sensor in ngspice at the specification's corners, measured as the benches measure
them."""
import dataclasses
import math
import numbers
import pathlib
import re
import shutil

from . import design as designs
from . import netlist
from .fit import kit as kits
from .fit import ngspice as spice
from .fit.grid import REFERENCE_C
from .method import MethodError, loop

FOLDER = "build/schematic"
KIT = "sg13g2"
LOAD_F = 1e-12
ABSTOL_A = 1e-16
LINE_C = (loop.VDDMIN_C[0], REFERENCE_C, loop.VDDMIN_C[1])

# The start-up study runs ngspice at a relative tolerance of 1e-6 instead of its default of 1e-3. At the default, a
# cold operating point without the start-up stops up to 0.4 mV short of its solution (fs, -40 C), which is 0.07 %
# of VOUT against a limit of 0.1 % on the shift.
STUDY_RELTOL = 1e-6

# The left branch's current is the drain current of M1 in both sensors
LEFT_BRANCH = "M1"

# ngspice adds up its sweep steps, so a point may sit a few 1e-16 away from the value asked for
SCALE_TOLERANCE = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(\S+) = ({NUMBER})$")
ROW = re.compile(rf"^\d+(?:\s+{NUMBER})+$")
MARKER = re.compile(r"^(begin|end) (.+)$")
DONE = "sweeps done"

# Which end of each figure is the worse one
SENSE = {"idd_ua": "largest", "slope_mv_c": "smallest", "nonlin_pct": "largest", "line_worst_pct_v": "largest",
         "vddmin_v": "largest", "i1_least_na": "smallest"}


class SchematicError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Analysis:
    """One analysis of a corner's deck. printed names the vectors that it prints. A sweep prints its scale
    first, which must run through values."""
    name: str
    commands: tuple
    printed: tuple
    scale: str | None = None
    values: tuple = ()


@dataclasses.dataclass(frozen=True)
class Figures:
    """The figures of one corner with the vectors that they come from. Voltages in V, currents in A, the line
    sensitivities and line_vout in the order of LINE_C. The swept values are the sweeps' own, which ngspice
    printed within SCALE_TOLERANCE of them."""
    cell: str
    corner: str
    startup: bool
    idd_ua: float
    vout27_v: float
    slope_mv_c: float
    nonlin_pct: float
    line_pct_v: tuple
    line_worst_pct_v: float
    vddmin_v: float
    i1_least_na: float
    temperatures_c: tuple
    vout: tuple
    i1: tuple
    line_vdd: tuple
    line_vout: tuple
    vddmin_vdd: tuple
    vddmin_cold: tuple
    vddmin_hot: tuple


@dataclasses.dataclass(frozen=True)
class Failure:
    """A corner that gave no figures, with what went wrong."""
    cell: str
    corner: str
    startup: bool
    reasons: tuple


@dataclasses.dataclass(frozen=True)
class Worst:
    key: str
    corner: str
    value: float


@dataclasses.dataclass(frozen=True)
class StartupShift:
    """VOUT without the start-up less VOUT with it, at 3.3 V, in % of VOUT with it."""
    corner: str
    cold_pct: float
    hot_pct: float

    @property
    def largest_pct(self):
        return max(abs(self.cold_pct), abs(self.hot_pct))


# Decks

def probe(design):
    """The PSP instance of each unit of the left-branch device, as ngspice names it inside X1."""
    kinds = [kind for owner, kind, names in designs.EVERY_ARRAY.values()
             if owner == design.cell and LEFT_BRANCH in names]
    if len(kinds) != 1:
        raise SchematicError(f"{design.path}: {LEFT_BRANCH} lies in no mirror array of {design.cell}")
    device = design.devices[LEFT_BRANCH]
    return [f"@n.x1.x{kinds[0]}.x{LEFT_BRANCH.lower()}_{index}.n{device.unit.model}[ids]"
            for index in range(1, device.units + 1)]


def analyses(design):
    """The analyses of a corner's deck, in the order that they run."""
    currents = probe(design)
    found = [
        Analysis("op", (f"option temp={REFERENCE_C:g}", "op", "let idd = -i(VDD)", "let vout = v(VOUT)"),
                 ("idd", "vout")),
        Analysis("tempsweep", (f"save v(VOUT) {' '.join(currents)}", spice.dc_sweep("temp", loop.SWEEP_C),
                               f"let i1 = {' + '.join(currents)}"),
                 ("v(vout)", "i1"), "temp-sweep", loop.SWEEP_C),
    ]
    for temperature in LINE_C:
        found.append(Analysis(f"line {temperature:g}",
                              (f"option temp={temperature:g}", spice.dc_sweep("VDD", loop.LINE_VDD)),
                              ("v(vout)",), "v-sweep", loop.LINE_VDD))
    for temperature in loop.VDDMIN_C:
        found.append(Analysis(f"vddmin {temperature:g}",
                              (f"option temp={temperature:g}", spice.dc_sweep("VDD", loop.VDDMIN_VDD)),
                              ("v(vout)",), "v-sweep", loop.VDDMIN_VDD))
    return tuple(found)


def deck(design, corner, kit, includes, startup=True):
    """The deck of one corner. Each analysis starts from an empty set of plots, so that one which fails leaves
    nothing to print rather than the plot before it."""
    mos, resistor = loop.CORNERS[corner]
    state = "with" if startup else "without"
    lines = [f"* lazslope schematic sweeps of {design.cell} at {corner}, {state} its start-up",
             *kit.libraries(mos=mos, resistor=resistor), *(f".include {path}" for path in includes),
             f"X1 VDD 0 VOUT {design.cell}", f"VDD VDD 0 dc {loop.NOMINAL_VDD:g}", f"C1 VOUT 0 {LOAD_F:g}",
             f".option abstol={ABSTOL_A:g}", ".control", spice.NO_TRANSIENT, "set numdgt=10"]

    # Without nobreak, ngspice repeats the column heading on every page of a long sweep
    lines.append("set nobreak")
    for analysis in analyses(design):
        lines += ["destroy all", *analysis.commands, f"echo begin {analysis.name}",
                  f"print {' '.join(analysis.printed)}", f"echo end {analysis.name}"]

    # ngspice exits with status 1 when no analysis of a deck ran, which would stop every other corner. A failed
    # analysis shows as its missing values instead, and the last echo shows that the deck ran to its end.
    lines += [f"echo {DONE}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading ngspice's output

def blocks(output):
    """The lines that each analysis printed between its begin and end, by the analysis's name."""
    found = {}
    current = None
    done = False
    for line in output.splitlines():
        text = line.strip()
        if text == DONE:
            if current is not None:
                raise SchematicError(f"the output of {current} has no end")
            done = True
            continue
        marker = MARKER.match(text)
        if marker:
            edge, name = marker.groups()
            if edge == "begin":
                if current is not None:
                    raise SchematicError(f"the output of {current} has no end before {name} begins")
                if name in found:
                    raise SchematicError(f"the output of {name} is there twice")
                current = name
                found[name] = []
            elif name != current:
                raise SchematicError(f"the output of {name} ends where it did not begin")
            else:
                current = None
        elif current is not None:
            found[current].append(text)
    if current is not None or not done:
        raise SchematicError("the deck did not run to its end")
    return found


def _values(analysis, lines):
    found = {}
    for line in lines:
        if not line:
            continue
        match = VALUE.match(line)
        if not match:
            raise SchematicError(f"{analysis.name} printed a line that is no value: {line!r}")
        name, text = match.groups()
        if name not in analysis.printed:
            raise SchematicError(f"{analysis.name} printed {name}, which it does not print")
        if name in found:
            raise SchematicError(f"{analysis.name} printed {name} twice")
        found[name] = float(text)
    for name in analysis.printed:
        if name not in found:
            raise SchematicError(f"{analysis.name} printed no value of {name}")
    return found


def _header(analysis, lines):
    """The position of the first row after the column heading, whose names must be the analysis's vectors."""
    headings = [place for place, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(headings) != 1:
        raise SchematicError(f"{analysis.name} printed {len(headings)} column headings instead of one")
    place = headings[0]
    for line in lines[:place]:
        if line and set(line) != {"-"} and not line.startswith(("*", "DC transfer characteristic")):
            raise SchematicError(f"{analysis.name} printed a line that is no heading: {line!r}")
    columns = lines[place].lower().split()[1:]
    expected = [analysis.scale, *analysis.printed]
    if columns != expected:
        raise SchematicError(f"{analysis.name} printed the columns {', '.join(columns)} instead of "
                             f"{', '.join(expected)}")
    if place + 1 == len(lines) or set(lines[place + 1]) != {"-"}:
        raise SchematicError(f"{analysis.name} printed no rule under its column heading")
    return place + 2


def _rows(analysis, lines):
    start = _header(analysis, lines)
    columns = [[] for _ in range(1 + len(analysis.printed))]
    for line in lines[start:]:
        if not line:
            continue
        fields = line.split()
        if not ROW.match(line) or len(fields) != 1 + len(columns):
            raise SchematicError(f"{analysis.name} printed a line that is no row of {len(columns)} numbers: "
                                 f"{line!r}")
        index = int(fields[0])
        if index != len(columns[0]):
            raise SchematicError(f"{analysis.name} printed row {index} where row {len(columns[0])} belongs")
        for column, text in zip(columns, fields[1:]):
            column.append(float(text))
    count = len(columns[0])
    if count != len(analysis.values):
        last = f"; its last point is at {columns[0][-1]:g}" if count else ""
        raise SchematicError(f"{analysis.name} printed {count} of its {len(analysis.values)} points{last}")
    for place, (found, expected) in enumerate(zip(columns[0], analysis.values)):
        if abs(found - expected) > SCALE_TOLERANCE:
            raise SchematicError(f"point {place} of {analysis.name} is at {found:g} instead of {expected:g}")
    return {name: tuple(column) for name, column in zip((analysis.scale, *analysis.printed), columns)}


def read(analysis, lines):
    """The values that an analysis printed, by vector name. A sweep gives its vectors, scale included, which
    must hold every point of the sweep."""
    if not any(lines):
        raise SchematicError(f"{analysis.name} printed no value; the analysis failed")
    return _rows(analysis, lines) if analysis.scale else _values(analysis, lines)


# Figures

def measure(cell, corner, startup, readings):
    """The figures of a corner from what its analyses printed, by analysis name as analyses() gives them."""
    operating = readings["op"]
    temperature = readings["tempsweep"]
    line = loop.least_squares(loop.SWEEP_C, temperature["v(vout)"])

    lines = [readings[f"line {value:g}"]["v(vout)"] for value in LINE_C]
    reference = loop.LINE_VDD.index(loop.NOMINAL_VDD)
    sensitivities = [loop.line_sensitivity(loop.LINE_VDD, vout, vout[reference]) for vout in lines]
    cold, hot = (readings[f"vddmin {value:g}"]["v(vout)"] for value in loop.VDDMIN_C)
    vddmin = loop.minimum_supply(loop.VDDMIN_VDD, cold, hot)
    if vddmin is None:
        raise SchematicError("the minimum-supply sweeps give no minimum supply")

    return Figures(cell=cell, corner=corner, startup=startup, idd_ua=1e6 * operating["idd"],
                   vout27_v=operating["vout"], slope_mv_c=line.slope_mv_c, nonlin_pct=line.nonlinearity_pct,
                   line_pct_v=tuple(sensitivities), line_worst_pct_v=max(sensitivities), vddmin_v=vddmin,
                   i1_least_na=1e9 * min(temperature["i1"]), temperatures_c=loop.SWEEP_C,
                   vout=tuple(temperature["v(vout)"]), i1=tuple(temperature["i1"]), line_vdd=loop.LINE_VDD,
                   line_vout=tuple(tuple(vout) for vout in lines), vddmin_vdd=loop.VDDMIN_VDD,
                   vddmin_cold=tuple(cold), vddmin_hot=tuple(hot))


def outcome(design, corner, startup, output):
    """The Figures of a corner from its deck's output, or its Failure with every reason found."""
    try:
        printed = blocks(output)
    except SchematicError as error:
        return Failure(design.cell, corner, startup, (str(error),))
    readings = {}
    reasons = []
    expected = analyses(design)
    for name in printed:
        if name not in [analysis.name for analysis in expected]:
            reasons.append(f"the deck printed {name}, which is none of its analyses")
    for analysis in expected:
        try:
            readings[analysis.name] = read(analysis, printed.get(analysis.name, []))
        except SchematicError as error:
            reasons.append(str(error))
    if reasons:
        return Failure(design.cell, corner, startup, tuple(reasons))
    try:
        return measure(design.cell, corner, startup, readings)
    except (MethodError, SchematicError) as error:
        return Failure(design.cell, corner, startup, (str(error),))


def _corners(corners):
    if isinstance(corners, str):
        corners = [corners]
    corners = list(corners)
    if not corners:
        raise SchematicError("no corner was given")
    for corner in corners:
        if corner not in loop.CORNERS:
            raise SchematicError(f"unknown corner {corner!r}; the corners are {', '.join(loop.CORNERS)}")
    if len(set(corners)) != len(corners):
        raise SchematicError(f"a corner was given twice: {', '.join(corners)}")
    return corners


def sweep(design, corners=loop.CORNERS, folder=FOLDER, workers=None, startup=True, *, kit=KIT, ngspice="ngspice"):
    """Run the schematic sweeps of a design file at each corner and return, by corner, its Figures or its
    Failure. startup=False leaves out the start-up's devices. The decks stay in FOLDER/with-startup/decks (or
    without-startup) to be run again by hand."""
    path = pathlib.Path(design)
    design = designs.read(path)
    corners = _corners(corners)
    if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 1):
        raise SchematicError(f"the number of ngspice workers must be a whole number from 1, not {workers!r}")
    if not shutil.which(ngspice):
        raise SchematicError(f"{ngspice} is not on PATH; the schematic sweeps need ngspice")
    kit = kits.kit(kit)

    base = pathlib.Path(folder) / ("with-startup" if startup else "without-startup")
    includes = [target.resolve() for target in netlist.write_parts(path, base / "cells", startup)]
    jobs = []
    (base / "decks").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        text = deck(design, corner, kit, includes, startup)
        (base / "decks" / f"{corner}.cir").write_text(text)
        jobs.append(spice.Job(f"{design.cell} at {corner}", text))
    try:
        outputs = spice.run(jobs, kit, base / "run", workers, ngspice)
    except kits.FitError as error:
        raise SchematicError(f"the schematic sweeps of {path} stopped: {error}") from None
    return {corner: outcome(design, corner, startup, output) for corner, output in zip(corners, outputs)}


# Worst corners and the start-up study

def _figure(result, key):
    if isinstance(result, Failure):
        raise SchematicError(f"{result.corner} failed: {'; '.join(result.reasons)}")
    if not isinstance(result, Figures):
        raise SchematicError(f"a result must be Figures or a Failure, not {type(result).__name__}")
    value = getattr(result, key, None)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SchematicError(f"{result.corner} has no figure {key}, only {value!r}")
    return float(value)


def worst(figures, key, sense):
    """The corner with the largest or the smallest figure of that key, and the figure. Of equal figures the
    first corner counts. A failed corner or a missing figure fails the whole."""
    if sense not in ("largest", "smallest"):
        raise SchematicError(f"the sense must be largest or smallest, not {sense!r}")
    if not figures:
        raise SchematicError(f"no corner to take the worst {key} of")
    found = None
    for corner, result in figures.items():
        value = _figure(result, key)
        if result.corner != corner:
            raise SchematicError(f"the figures of {result.corner} are filed under {corner}")
        if found is None or (value > found.value if sense == "largest" else value < found.value):
            found = Worst(key, corner, value)
    return found


def loop_nets(cell):
    """The nets of a sensor's loop, its arrays' terminals other than the supplies, in a fixed order."""
    nets = set()
    for name, ends in netlist.WIRING[cell].items():
        if not name.startswith("MS"):
            nets |= set(ends) - {"VDD", "VSS"}
    return sorted(nets)


def study_deck(design, corner, kit, includes, temperature_c, startup, nodeset=None):
    """An operating point at 3.3 V that prints VOUT and every net of the loop, led by nodeset where given."""
    mos, resistor = loop.CORNERS[corner]
    nets = loop_nets(design.cell)
    probes = ["v(VOUT)" if net == "VOUT" else f"v(x1.{net})" for net in nets]
    lines = [f"* lazslope start-up study of {design.cell} at {corner}, {temperature_c:g} C, "
             f"{'with' if startup else 'without'} its start-up",
             *kit.libraries(mos=mos, resistor=resistor), *(f".include {path}" for path in includes),
             f"X1 VDD 0 VOUT {design.cell}", f"VDD VDD 0 dc {loop.NOMINAL_VDD:g}", f"C1 VOUT 0 {LOAD_F:g}",
             f".option abstol={ABSTOL_A:g} reltol={STUDY_RELTOL:g}"]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"{probe}={nodeset[net]:.9g}" for probe, net in zip(probes, nets)))
    lines += [".control", spice.NO_TRANSIENT, "set numdgt=10", f"option temp={temperature_c:g}", "op",
              *(f"let {net.lower()}_v = {probe}" for probe, net in zip(probes, nets)),
              "print " + " ".join(f"{net.lower()}_v" for net in nets), f"echo {DONE}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def study_nodes(output, cell, what):
    """The loop's nets that a study deck printed, each once."""
    nets = loop_nets(cell)
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1).endswith("_v"):
            name = match.group(1)[:-2]
            if name in found:
                raise SchematicError(f"{what}: ngspice printed {name} twice")
            found[name] = float(match.group(2))
    if DONE not in output:
        raise SchematicError(f"{what}: the deck did not run to its end")
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise SchematicError(f"{what}: ngspice printed no value of {', '.join(missing)}")
    values = {net: found[net.lower()] for net in nets}
    for net, value in values.items():
        if not math.isfinite(value):
            raise SchematicError(f"{what}: {net} is {value!r}")
    return values


def startup_study(design, corners=loop.CORNERS, folder=FOLDER, workers=None, *, kit=KIT, ngspice="ngspice"):
    """By corner, how far VOUT at 3.3 V and -40 and 125 C moves when the start-up is left out, in % of VOUT with
    it, from operating points at a relative tolerance of STUDY_RELTOL.

    Without its start-up the loop also holds the state without current, and an operating point from ngspice's own
    start settles there at fs and 125 C. Each operating point without the start-up is therefore led by a
    .nodeset of every net of the loop from the one with it, so that both describe the state with current."""
    path = pathlib.Path(design)
    design = designs.read(path)
    corners = _corners(corners)
    if not shutil.which(ngspice):
        raise SchematicError(f"{ngspice} is not on PATH; the start-up study needs ngspice")
    kit = kits.kit(kit)
    base = pathlib.Path(folder) / "startup-study"
    places = [(corner, temperature) for corner in corners for temperature in loop.VDDMIN_C]
    nodes = {}
    for startup in (True, False):
        state = "with-startup" if startup else "without-startup"
        includes = [target.resolve() for target in netlist.write_parts(path, base / state / "cells", startup)]
        jobs = [spice.Job(f"{design.cell} at {corner}, {temperature:g} C, {state}",
                          study_deck(design, corner, kit, includes, temperature, startup,
                                     None if startup else nodes[True, corner, temperature]))
                for corner, temperature in places]
        (base / state / "decks").mkdir(parents=True, exist_ok=True)
        for job, (corner, temperature) in zip(jobs, places):
            (base / state / "decks" / f"{corner}_{temperature:g}.cir").write_text(job.deck)
        try:
            outputs = spice.run(jobs, kit, base / state / "run", workers, ngspice)
        except kits.FitError as error:
            raise SchematicError(f"the start-up study of {path} stopped: {error}") from None
        for job, output, (corner, temperature) in zip(jobs, outputs, places):
            nodes[startup, corner, temperature] = study_nodes(output, design.cell, job.name)

    shifts = {}
    for corner in corners:
        cold, hot = (100 * (nodes[False, corner, temperature]["VOUT"] - nodes[True, corner, temperature]["VOUT"])
                     / nodes[True, corner, temperature]["VOUT"] for temperature in loop.VDDMIN_C)
        shifts[corner] = StartupShift(corner, cold, hot)
    return shifts

"""The loop predictor timed against ngspice on the same designs, corners and sweeps, in one process on one core.

ngspice runs in this process from libngspice, which holds the circuit of every design and corner at once. Before
each timed ngspice sweep, `alter vdd dc = 3.3` sets the supply source VDD to the 3.3 V that it already holds, so
ngspice runs on an altered circuit whose results do not change. Both sides give their figures through the
measurement functions of lazslope.method.loop, the predictor from its own sweeps and ngspice from the VOUT
vectors that libngspice holds after each analysis.
"""
import ctypes
import ctypes.util
import dataclasses
import math
import os
import pathlib
import re
import shutil
import statistics
import sys
import tempfile
import time
import tracemalloc

import numpy

from . import design as designs
from . import netlist
from .fit import kit as kits
from .fit import ngspice as simulator
from .fit import tables as device_tables
from .fit.grid import REFERENCE_C
from .fit.kit import MOS_CORNERS
from .method import MethodError, loop

DESIGNS = ("designs/widlar_peaking.toml", "tests/cases/method/wilson_widlar.toml")
CORNERS = ("tt", "ss_res_bcs", "ff_res_wcs", "sf_res_bcs", "fs_res_wcs")
REPEATS = 5
SCRATCH = "build/bench-scratch"

# The predictor is meant to take a tenth of ngspice's time
GOAL = 0.1

# A unit that no design uses, so that its tables are built from nothing
NEW_UNIT = ("sg13_hv_nmos", 1.0, 2.0, 1, 1)

LINE_C = (loop.VDDMIN_C[0], REFERENCE_C, loop.VDDMIN_C[1])
ALTER = f"alter vdd dc = {loop.NOMINAL_VDD:g}"

# The deck of the loop predictor's check against ngspice: an absolute tolerance low enough for currents of a few
# pA, and 1 pF on VOUT
ABSTOL_A = 1e-16
LOAD_F = 1e-12

# ngspice steps its sweeps by adding the step, so its sweep values differ from the predictor's by rounding
SCALE_TOLERANCE = 1e-9

# ngspice reports a failed command or analysis on its stderr and still returns 0
FAILURE = re.compile(r"\berror\b|\baborted\b|\bno such\b", re.IGNORECASE)
LISTED = re.compile(r"(?:Current)?\s*(\d+)\t(.+)")
VERSION = re.compile(r"\*\* (ngspice-\S+) shared library")


class BenchError(ValueError):
    pass


# Arithmetic of the tables

def _seconds(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BenchError(f"{what} must be a finite number of seconds, zero or more, not {value!r}")
    return float(value)


def median(times):
    """The median of one or more times in s."""
    times = [_seconds(value, "a time") for value in times]
    if not times:
        raise BenchError("no time was taken, so there is no median")
    return statistics.median(times)


def ratio(predictor_s, ngspice_s):
    """The predictor's time over ngspice's."""
    for side, value in (("predictor", predictor_s), ("ngspice", ngspice_s)):
        if value is None:
            raise BenchError(f"the {side} time is missing, so there is no ratio")
        if _seconds(value, f"the {side} time") == 0:
            raise BenchError(f"the {side} time is zero, so there is no ratio")
    return predictor_s / ngspice_s


def to_goal(value):
    """How many times a ratio is above the goal: 1 meets the goal and below 1 beats it."""
    return value / GOAL


def reads_of(sensor):
    """The count of table gathers of a Sensor so far."""
    try:
        count = sensor.reads
    except AttributeError:
        raise BenchError("the predictor's Sensor has no reads property, so its table reads cannot be counted") \
            from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"the predictor's Sensor.reads must be a count, not {count!r}")
    return count


def reads_per_point(before, after, points):
    """Table gathers per point of a sweep, from the counts before and after it."""
    if after < before:
        raise BenchError(f"the table reads fell from {before} to {after} during a sweep")
    if points < 1:
        raise BenchError(f"a sweep must have one point or more, not {points}")
    return (after - before) / points


def largest(entries):
    """The (value, place) pair of the largest magnitude; of equal magnitudes the first is kept."""
    entries = list(entries)
    if not entries:
        raise BenchError("there is no value to take the largest of")
    best = entries[0]
    for entry in entries[1:]:
        if abs(entry[0]) > abs(best[0]):
            best = entry
    return best


def peak_memory(call):
    """The peak of memory allocated during one call, in bytes, as tracemalloc sees it. numpy reports its arrays
    to tracemalloc. Memory held before the call, such as the tables, is not counted."""
    tracing = tracemalloc.is_tracing()
    if not tracing:
        tracemalloc.start()
    try:
        tracemalloc.reset_peak()
        held = tracemalloc.get_traced_memory()[0]
        call()
        return tracemalloc.get_traced_memory()[1] - held
    finally:
        if not tracing:
            tracemalloc.stop()


# Sweeps of both sides

@dataclasses.dataclass(frozen=True)
class Analysis:
    """ngspice commands that end in one analysis, with the sweep vector that it must hold, or None for an
    operating point, and the values of that vector."""
    commands: tuple
    scale: str
    values: tuple


@dataclasses.dataclass(frozen=True)
class Sweep:
    """One sweep of the bench: its name in the tables, the kind of the predictor's sweep with the temperature of
    a line sweep, the points that the table reads are counted over, and the analyses of ngspice."""
    name: str
    kind: str
    temperature_c: float
    points: int
    analyses: tuple

    def predict(self, sensor):
        if self.kind == "temperature":
            return sensor.temperature_sweep()
        if self.kind == "line":
            return sensor.line_sweep(self.temperature_c)
        return sensor.supply_sweep()


def sweeps():
    """The bench's sweeps in their order of the tables."""
    found = [Sweep("temperature", "temperature", None, len(loop.SWEEP_C) + 1, (
        Analysis((f"option temp={REFERENCE_C:g}", "op"), None, (REFERENCE_C,)),
        Analysis((simulator.dc_sweep("temp", loop.SWEEP_C),), "temp-sweep", loop.SWEEP_C)))]
    for temperature in LINE_C:
        found.append(Sweep(f"line {temperature:g} C", "line", temperature, len(loop.LINE_VDD), (
            Analysis((f"option temp={temperature:g}", simulator.dc_sweep("vdd", loop.LINE_VDD)), "v-sweep",
                     loop.LINE_VDD),)))
    found.append(Sweep("minimum supply", "supply", None, len(loop.VDDMIN_C) * len(loop.VDDMIN_VDD), tuple(
        Analysis((f"option temp={temperature:g}", simulator.dc_sweep("vdd", loop.VDDMIN_VDD)), "v-sweep",
                 loop.VDDMIN_VDD)
        for temperature in loop.VDDMIN_C)))
    return tuple(found)


# Figures of both sides

@dataclasses.dataclass(frozen=True)
class Figure:
    key: str
    heading: str
    unit: str
    form: str


FIGURES = (
    Figure("slope", "slope", "mV/C", "{:.4f}"),
    Figure("nonlinearity", "nonlin", "%", "{:.3f}"),
    Figure("vout27", "VOUT 27 C", "mV", "{:.2f}"),
    *(Figure(f"line {value:g}", f"line {value:g} C", "%/V", "{:.4f}") for value in LINE_C),
    Figure("vddmin", "VDD min", "V", "{:.2f}"),
)

# Differences: the slope also in % of ngspice's, the nonlinearity in percentage points
DIFFERENCES = (
    Figure("slope", "slope", "mV/C", "{:+.4f}"),
    Figure("slope %", "slope", "%", "{:+.2f}"),
    Figure("nonlinearity", "nonlin", "pp", "{:+.3f}"),
    Figure("vout27", "VOUT 27 C", "mV", "{:+.2f}"),
    *(Figure(f"line {value:g}", f"line {value:g} C", "%/V", "{:+.4f}") for value in LINE_C),
    Figure("vddmin", "VDD min", "V", "{:+.2f}"),
)


def ngspice_figures(sweep, vectors):
    """The figures of one sweep from ngspice's VOUT vectors, one for each analysis of the sweep."""
    if sweep.kind == "temperature":
        vout27, vout = vectors
        line = loop.least_squares(loop.SWEEP_C, vout)
        return {"slope": line.slope_mv_c, "nonlinearity": line.nonlinearity_pct, "vout27": 1e3 * vout27[0]}
    if sweep.kind == "line":
        (vout,) = vectors
        reference = vout[loop.LINE_VDD.index(loop.NOMINAL_VDD)]
        return {f"line {sweep.temperature_c:g}": loop.line_sensitivity(loop.LINE_VDD, vout, reference)}
    cold, hot = vectors
    return {"vddmin": loop.minimum_supply(loop.VDDMIN_VDD, cold, hot)}


def predictor_figures(sweep, result):
    if sweep.kind == "temperature":
        return {"slope": result.slope_mv_c, "nonlinearity": result.nonlin_pct, "vout27": 1e3 * result.vout27_v}
    if sweep.kind == "line":
        return {f"line {sweep.temperature_c:g}": result.line_pct_v}
    return {"vddmin": result.vddmin_v}


def differences(predictor, ngspice):
    """Predictor minus ngspice for each figure that both sides give."""
    found = {}
    for key in (figure.key for figure in FIGURES):
        if key in predictor and key in ngspice:
            found[key] = predictor[key] - ngspice[key]
    if "slope" in found:
        found["slope %"] = 100 * found["slope"] / ngspice["slope"]
    return found


# ngspice in this process

class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_printed = []
_exits = []


# libngspice keeps the addresses of these callbacks, so they live as long as the module
@PRINT
def _print(text, library, caller):
    if text:
        _printed.append(text.decode(errors="replace"))
    return 0


@STATUS
def _status(text, library, caller):
    return 0


@EXIT
def _exit(status, unload, asked, library, caller):
    _exits.append(status)
    return 0


def failures(lines):
    """The lines of ngspice's output that report a failure."""
    return [line[len("stderr "):] for line in lines if line.startswith("stderr ") and FAILURE.search(line)]


def circuits(lines):
    """The number of each loaded circuit by its title, from what setcirc prints without a number."""
    listed = [line[len("stdout "):] for line in lines if line.startswith("stdout ")]
    if not listed or listed[0].strip() != "List of circuits loaded:":
        raise BenchError(f"ngspice printed no list of circuits for setcirc: {lines[:3]}")
    numbers = {}
    for line in listed[1:]:
        if not line.strip():
            continue
        match = LISTED.fullmatch(line)
        if not match:
            raise BenchError(f"ngspice listed a circuit in a line that is not understood: {line!r}")
        title = match.group(2).strip()
        if title in numbers:
            raise BenchError(f"ngspice holds two circuits of the title {title!r}")
        numbers[title] = int(match.group(1))
    return numbers


def values(info, name, points):
    """The values of an ngspice vector, which must hold that many finite real numbers."""
    if not info:
        raise BenchError(f"ngspice has no vector {name}")
    vector = info.contents
    if not vector.v_realdata:
        raise BenchError(f"the ngspice vector {name} holds no real values")
    if vector.v_length != points:
        raise BenchError(f"the ngspice vector {name} holds {vector.v_length} points instead of {points}")
    found = [vector.v_realdata[index] for index in range(points)]
    bad = [value for value in found if not math.isfinite(value)]
    if bad:
        raise BenchError(f"the ngspice vector {name} holds {bad[0]!r}, which is not a finite number")
    return found


def check_scale(found, expected, name):
    """The sweep values that ngspice took must be the bench's."""
    if len(found) != len(expected):
        raise BenchError(f"the ngspice vector {name} holds {len(found)} points instead of {len(expected)}")
    worst = numpy.abs(numpy.array(found) - numpy.array(expected)).max()
    if not worst <= SCALE_TOLERANCE:
        raise BenchError(f"the ngspice vector {name} runs from {found[0]:g} to {found[-1]:g} and is {worst:g} off "
                         f"the bench's sweep from {expected[0]:g} to {expected[-1]:g}")


def library_path(option=None):
    """The libngspice to load: the path given, or the one the system's loader finds."""
    if option is not None:
        if not pathlib.Path(option).is_file():
            raise BenchError(f"{option}: no such libngspice")
        return str(option)
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise BenchError("libngspice is not found; install ngspice's shared library or give its path with "
                         "--ngspice-library")
    return found


# libngspice starts once in a process, because a second ngSpice_Init forgets the OSDI models and the osdi command
# does not load them again. Each library handle gives the version and the kit whose models it holds.
_started = {}


class Session:
    """libngspice in this process, with the kit's OSDI models and one thread, holding one circuit for each design
    and corner."""

    def __init__(self, path, kit, folder):
        self.path = path
        self.titles = []
        self.attempts = 0
        self.numbers = {}
        self.printed = []
        previous = os.environ.get("OMP_NUM_THREADS")
        os.environ["OMP_NUM_THREADS"] = "1"
        try:
            self.library = ctypes.CDLL(path)
            self._declare()
        except (OSError, AttributeError) as error:
            raise BenchError(f"{path}: not a libngspice that loads, {error}") from None
        finally:
            if previous is None:
                del os.environ["OMP_NUM_THREADS"]
            else:
                os.environ["OMP_NUM_THREADS"] = previous
        if self.library._handle in _started:
            self.version, root = _started[self.library._handle]
            if root != kit.root:
                raise BenchError(f"{path} holds the OSDI models of {root} in this process, not those of {kit.root}")
            return

        # ngspice reads a .spiceinit from the working folder or HOME, so it starts in the empty run folder
        home, working = os.environ.get("HOME"), os.getcwd()
        _printed.clear()
        _exits.clear()
        os.environ["HOME"] = str(pathlib.Path(folder).resolve())
        os.chdir(folder)
        try:
            status = self.library.ngSpice_Init(_print, _status, _exit, None, None, None, None)
        finally:
            os.chdir(working)
            if home is None:
                del os.environ["HOME"]
            else:
                os.environ["HOME"] = home
        self._check("ngSpice_Init", status)
        versions = [match.group(1) for match in map(VERSION.search, _printed) if match]
        self.version = versions[0] if versions else "a version it did not print"
        for line in kit.spiceinit().splitlines():
            self.command(line)
        _started[self.library._handle] = self.version, kit.root

    def _declare(self):
        library = self.library
        library.ngSpice_Init.argtypes = [PRINT, STATUS, EXIT, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
                                         ctypes.c_void_p]
        library.ngSpice_Init.restype = ctypes.c_int
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_Circ.restype = ctypes.c_int
        library.ngSpice_CurPlot.argtypes = []
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

    def _check(self, what, status):
        self.printed = list(_printed)
        if _exits:
            raise BenchError(f"ngspice asked to exit with status {_exits[0]} after {what}")
        bad = failures(self.printed)
        if bad:
            raise BenchError(f"ngspice failed on {what}: {' / '.join(bad[:4])}")
        if status:
            raise BenchError(f"ngspice returned {status} for {what}")

    def command(self, text):
        """Run one command and return its wall and CPU time in s."""
        _printed.clear()
        wall, cpu = time.perf_counter(), time.process_time()
        status = self.library.ngSpice_Command(text.encode())
        cpu, wall = time.process_time() - cpu, time.perf_counter() - wall
        self._check(f"`{text}`", status)
        return wall, cpu

    def load(self, lines):
        """Load a circuit, which becomes the current one, and return the wall and CPU time of the load."""
        title = lines[0]
        array = (ctypes.c_char_p * (len(lines) + 1))(*(line.encode() for line in lines), None)
        self.attempts += 1
        _printed.clear()
        wall, cpu = time.perf_counter(), time.process_time()
        status = self.library.ngSpice_Circ(array)
        cpu, wall = time.process_time() - cpu, time.perf_counter() - wall
        self._check(f"the circuit {title!r}", status)
        self.titles.append(title)
        self.command(simulator.NO_TRANSIENT)
        return wall, cpu

    def number(self):
        """Learn the number under which setcirc selects each loaded circuit."""
        self.command("setcirc")
        self.numbers = circuits(self.printed)
        for title in self.titles:
            if title not in self.numbers:
                raise BenchError(f"ngspice does not list the circuit {title!r}")

    def select(self, title):
        self.command(f"setcirc {self.numbers[title]}")
        echoed = [line[len("stdout "):].strip() for line in self.printed if line.startswith("stdout ")]
        if echoed != [title]:
            raise BenchError(f"setcirc {self.numbers[title]} selected {echoed}, not {title!r}")

    def plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else None

    def vector(self, plot, name, points):
        full = f"{plot}.{name}"
        return values(self.library.ngGet_Vec_Info(full.encode()), full, points)

    def sweep(self, title, sweep):
        """One timed sample of a sweep on a circuit: the wall and CPU time in s of its analyses, with the
        commands that set each up, and the VOUT vector of each analysis."""
        self.select(title)
        self.command("destroy all")
        self.command(ALTER)
        wall = cpu = 0.0
        vectors = []
        for analysis in sweep.analyses:
            before = self.plot()
            for text in analysis.commands:
                spent = self.command(text)
                wall += spent[0]
                cpu += spent[1]
            plot = self.plot()
            if not plot or plot == before:
                raise BenchError(f"ngspice made no new plot for `{analysis.commands[-1]}` on {title!r}")
            points = len(analysis.values)
            vectors.append(self.vector(plot, "vout", points))
            if analysis.scale:
                name = f"{plot}.{analysis.scale}"
                check_scale(self.vector(plot, analysis.scale, points), analysis.values, name)
        return wall, cpu, vectors

    def close(self):
        """Remove the circuits and plots, so that a later session in this process starts empty. A load that
        failed may have left its circuit, so there is a removal for each load. The output is not checked, because
        a session that failed is closed too."""
        for _ in range(self.attempts):
            self.library.ngSpice_Command(b"remcirc")
        self.library.ngSpice_Command(b"destroy all")
        self.titles = []
        self.attempts = 0


def deck(title, cell, includes, kit, corner):
    """The lines of a sensor's circuit at a corner, with VDD at 3.3 V and 1 pF on VOUT."""
    mos, resistor = loop.CORNERS[corner]
    return [title, *kit.libraries(mos=mos, resistor=resistor), *(f".include {path}" for path in includes),
            f"X1 VDD 0 VOUT {cell}", f"VDD VDD 0 dc {loop.NOMINAL_VDD:g}", f"C1 VOUT 0 {LOAD_F:g}",
            f".option abstol={ABSTOL_A:g}", ".end"]


def netlists(design, path, folder):
    """Write the sensor, its mirror arrays and its regions into the folder and return their paths."""
    return [target.resolve() for target in netlist.write_parts(path, folder)]


# One core

def pin():
    """Pin every thread of this process to the first CPU that it may run on, and return that CPU."""
    cpu = min(os.sched_getaffinity(0))
    _set_affinity({cpu})
    return cpu


def _set_affinity(cpus):
    for thread in os.listdir("/proc/self/task"):
        try:
            os.sched_setaffinity(int(thread), cpus)
        except ProcessLookupError:
            # A thread that ended since the listing runs nowhere
            continue


# The run

@dataclasses.dataclass
class Case:
    """One design, corner and sweep with everything that the run measured of it."""
    label: str
    corner: str
    sweep: Sweep
    predictor: list = dataclasses.field(default_factory=list)
    ngspice: list = dataclasses.field(default_factory=list)
    reads: float = None
    peak: int = None
    failure: str = None
    result: object = None
    vectors: list = None


@dataclasses.dataclass
class Load:
    label: str
    corner: str
    predictor: tuple
    ngspice: tuple


def _step(progress, text):
    if progress:
        progress(text)


def _stderr(text):
    print(f"lazslope bench: {text}", file=sys.stderr, flush=True)


def _designs(paths):
    read = []
    labels = set()
    for path in dict.fromkeys(str(path) for path in paths):
        design = designs.read(path)
        if design.cell not in netlist.WIRING:
            raise BenchError(f"{path}: the bench takes sensors, not {design.cell}")
        label = pathlib.Path(path).stem
        if label in labels:
            raise BenchError(f"two designs are named {label}; give design files of different names")
        labels.add(label)
        read.append((label, path, design))
    if not read:
        raise BenchError("no design was given")
    return read


def _corners(corners):
    corners = tuple(dict.fromkeys(corners))
    if not corners:
        raise BenchError("no corner was given")
    for corner in corners:
        if corner not in loop.CORNERS:
            raise BenchError(f"unknown corner {corner!r}; the corners are {', '.join(loop.CORNERS)}")
    return corners


def _cold(design, corner, tables, sensor):
    cache = getattr(loop, "_cache", None)
    if not isinstance(cache, dict):
        raise BenchError("lazslope.method.loop has no table cache _cache to clear, so a cold load cannot be timed")
    cache.clear()
    wall, cpu = time.perf_counter(), time.process_time()
    held = sensor(design, corner, tables=tables)
    cpu, wall = time.process_time() - cpu, time.perf_counter() - wall
    return held, (wall, cpu)


def build_tables(kit, folder, progress=None):
    """Build the tables of a new unit at the five MOS corners with one ngspice worker, delete them, and return
    the wall time and the CPU time of this process and its finished children in s."""
    target = pathlib.Path(folder) / "table-build"
    _step(progress, f"building the tables of {device_tables.describe(NEW_UNIT)} at {', '.join(MOS_CORNERS)} "
                    f"with one worker")
    before, wall = os.times(), time.perf_counter()
    try:
        device_tables.build(NEW_UNIT, MOS_CORNERS, target / "run", target / "tables", kit, workers=1)
    finally:
        wall = time.perf_counter() - wall
        after = os.times()
        shutil.rmtree(target, ignore_errors=True)
    cpu = sum(getattr(after, name) - getattr(before, name)
              for name in ("user", "system", "children_user", "children_system"))
    return wall, cpu


def run(design_paths=DESIGNS, corners=CORNERS, repeats=REPEATS, library=None, table_build=True,
        tables=loop.TABLES, scratch=SCRATCH, sensor=None, progress=_stderr):
    """Run the benchmark and return its report, fixed-width text. sensor makes the predictor's Sensor of a
    design at a corner (default: loop.sensor)."""
    sensor = sensor or loop.sensor
    if isinstance(repeats, bool) or not isinstance(repeats, int) or repeats < 1:
        raise BenchError(f"the repeats must be 1 or more, not {repeats!r}")
    read = _designs(design_paths)
    corners = _corners(corners)
    path = library_path(library)
    kit = kits.kit()
    kinds = sweeps()

    root = pathlib.Path(scratch)
    root.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="run-", dir=root))
    allowed = os.sched_getaffinity(0)
    try:
        core = pin()
        _step(progress, f"pinned to CPU {core}")
        session = Session(path, kit, folder)
        try:
            return _measure(read, corners, repeats, kinds, session, kit, folder, tables, sensor, table_build, core,
                            progress)
        finally:
            session.close()
    finally:
        shutil.rmtree(folder, ignore_errors=True)
        _set_affinity(allowed)


def _measure(read, corners, repeats, kinds, session, kit, folder, tables, sensor, table_build, core, progress):
    # Cold loads of the predictor
    sensors, loads = {}, {}
    for label, path, design in read:
        for corner in corners:
            _step(progress, f"predictor: loading {label} at {corner} with a cold table cache")
            sensors[label, corner], loads[label, corner] = _cold(path, corner, tables, sensor)
            reads_of(sensors[label, corner])

    # Circuits of ngspice
    titles, spice = {}, {}
    for index, (label, path, design) in enumerate(read):
        includes = netlists(design, path, folder / f"design-{index}")
        for corner in corners:
            _step(progress, f"ngspice: loading {label} at {corner}")
            titles[label, corner] = f"* lazslope bench {label} at {corner}"
            spice[label, corner] = session.load(deck(titles[label, corner], design.cell, includes, kit, corner))
    session.number()

    cases = {(label, corner, sweep.name): Case(label, corner, sweep)
             for label, _, _ in read for corner in corners for sweep in kinds}

    # Untimed passes: one sweep for warm tables, then the peak memory of each sweep
    for (label, corner), held in sensors.items():
        _step(progress, f"predictor: untimed {kinds[0].name} sweep of {label} at {corner}")
        try:
            kinds[0].predict(held)
        except MethodError as error:
            cases[label, corner, kinds[0].name].failure = str(error)
    for case in cases.values():
        _step(progress, f"predictor: peak memory of the {case.sweep.name} sweep of {case.label} at {case.corner}")
        try:
            case.peak = peak_memory(lambda: case.sweep.predict(sensors[case.label, case.corner]))
        except MethodError as error:
            case.failure = str(error)

    # Timed samples, each of the predictor followed by the same of ngspice
    for repeat in range(repeats):
        for case in cases.values():
            _step(progress, f"repeat {repeat + 1} of {repeats}: {case.sweep.name} sweep of {case.label} at "
                            f"{case.corner}")
            held = sensors[case.label, case.corner]
            before = reads_of(held)
            wall, cpu = time.perf_counter(), time.process_time()
            try:
                result = case.sweep.predict(held)
            except MethodError as error:
                case.failure = str(error)
            else:
                cpu, wall = time.process_time() - cpu, time.perf_counter() - wall
                case.predictor.append((wall, cpu))
                case.reads = reads_per_point(before, reads_of(held), case.sweep.points)
                case.result = result
            *spent, case.vectors = session.sweep(titles[case.label, case.corner], case.sweep)
            case.ngspice.append(tuple(spent))

    build = build_tables(kit, folder, progress) if table_build else None
    load_rows = [Load(label, corner, loads[label, corner], spice[label, corner]) for label, _, _ in read
                 for corner in corners]
    return report(load_rows, list(cases.values()), repeats, core, session, build)


# The report

class Notes:
    """Reasons of the entries that have no value, numbered in the order they are first given."""

    def __init__(self):
        self.reasons = []

    def mark(self, reason):
        if reason not in self.reasons:
            self.reasons.append(reason)
        return f"n/a [{self.reasons.index(reason) + 1}]"

    def lines(self):
        return [f"  [{index}] {reason}" for index, reason in enumerate(self.reasons, 1)]


def table(header, rows, left):
    """Fixed-width columns: those whose index is in left flush left, the others flush right."""
    widths = [max(len(str(row[column])) for row in (header, *rows)) for column in range(len(header))]
    lines = []
    for row in (header, *rows):
        cells = [str(cell).ljust(width) if column in left else str(cell).rjust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def _ms(seconds):
    return f"{1e3 * seconds:.1f}"


def report(loads, cases, repeats, core, session, build):
    notes = Notes()
    lines = [f"Loop predictor against ngspice ({session.version}, {session.path} in this process), pinned to "
             f"CPU {core}",
             f"Each time is the median of {repeats} sample{'' if repeats == 1 else 's'}, wall time from "
             f"time.perf_counter and CPU time from time.process_time, in ms.",
             f"Before each timed ngspice sweep, `{ALTER}` sets the supply source VDD to the {loop.NOMINAL_VDD:g} V "
             f"that it already holds.",
             f"The goal is a predictor ten times faster than ngspice, a ratio of {GOAL:g}; 'to goal' is the ratio "
             f"over {GOAL:g}.", ""]
    lines += _load_lines(loads) + [""]
    lines += _sweep_lines(cases, notes) + [""]
    lines += _accuracy_lines(figures_of(cases), notes) + [""]
    if build is None:
        lines.append("Table build: left out (--no-table-build)")
    else:
        lines.append(f"Table build of {device_tables.describe(NEW_UNIT)} at {', '.join(MOS_CORNERS)} with one "
                     f"ngspice worker: wall {build[0]:.1f} s, CPU {build[1]:.1f} s of this process and its "
                     f"ngspice runs")
    if notes.reasons:
        lines += ["", "Entries without a value:", *notes.lines()]
    return "\n".join(lines) + "\n"


def _load_lines(loads):
    rows = [(load.label, load.corner, _ms(load.predictor[0]), _ms(load.predictor[1]), _ms(load.ngspice[0]),
             _ms(load.ngspice[1])) for load in loads]
    header = ("design", "corner", "predictor wall", "predictor CPU", "ngspice wall", "ngspice CPU")
    return ["One-off loads: the predictor's Sensor with a cold table cache, ngspice's circuit with its model "
            "libraries", *table(header, rows, {0, 1})]


def _sweep_lines(cases, notes):
    rows = []
    for case in cases:
        ngspice_wall = median(wall for wall, _ in case.ngspice)
        ngspice_cpu = median(cpu for _, cpu in case.ngspice)
        if case.failure is not None or not case.predictor:
            mark = notes.mark(f"{case.label} at {case.corner}, {case.sweep.name} sweep: the predictor failed: "
                              f"{case.failure}")
            rows.append((case.label, case.corner, case.sweep.name, case.sweep.points, mark, mark,
                         _ms(ngspice_wall), _ms(ngspice_cpu), mark, mark, mark, mark))
            continue
        wall = median(wall for wall, _ in case.predictor)
        share = ratio(wall, ngspice_wall)
        rows.append((case.label, case.corner, case.sweep.name, case.sweep.points, _ms(wall),
                     _ms(median(cpu for _, cpu in case.predictor)), _ms(ngspice_wall), _ms(ngspice_cpu),
                     f"{share:.3g}", f"{to_goal(share):.3g}", f"{case.reads:.1f}", f"{case.peak / 2 ** 20:.2f}"))
    header = ("design", "corner", "sweep", "points", "pred wall", "pred CPU", "spice wall", "spice CPU", "ratio",
              "to goal", "reads/point", "peak MiB")
    return ["Sweeps: reads/point are the predictor's table gathers over the points of the sweep, and peak MiB is",
            "the peak of memory that the predictor allocates during the sweep (tracemalloc, untimed pass)",
            *table(header, rows, {0, 1, 2})]


def figures_of(cases):
    """For each design and corner, the predictor's figures, ngspice's figures and the reason of each figure that
    the predictor does not give."""
    figures = {}
    for case in cases:
        given, reference, missing = figures.setdefault((case.label, case.corner), ({}, {}, {}))
        where = f"{case.label} at {case.corner}, {case.sweep.name} sweep"
        try:
            found = ngspice_figures(case.sweep, case.vectors)
        except MethodError as error:
            raise BenchError(f"{where}: the figures of ngspice's vectors cannot be taken: {error}") from None
        reference.update(found)
        if case.failure is not None or case.result is None:
            missing.update(dict.fromkeys(found, f"{where}: the predictor failed: {case.failure}"))
            continue
        for key, value in predictor_figures(case.sweep, case.result).items():
            if value is None:
                missing[key] = f"{where}: the predictor gave no {key}"
            else:
                given[key] = value
    return figures


def _accuracy_lines(figures, notes):
    lines = ["Figures of ngspice"]
    rows = [(label, corner, *(figure.form.format(reference[figure.key]) for figure in FIGURES))
            for (label, corner), (_, reference, _) in figures.items()]
    lines += table(("design", "corner", *(f"{figure.heading} {figure.unit}" for figure in FIGURES)), rows, {0, 1})

    lines += ["", "Predictor minus ngspice"]
    rows = []
    spread = {figure.key: [] for figure in DIFFERENCES}
    for (label, corner), (given, reference, missing) in figures.items():
        found = differences(given, reference)
        row = [label, corner]
        for figure in DIFFERENCES:
            if figure.key in found:
                row.append(figure.form.format(found[figure.key]))
                spread[figure.key].append((found[figure.key], f"{label} at {corner}"))
            else:
                row.append(notes.mark(missing["slope" if figure.key == "slope %" else figure.key]))
        rows.append(row)
    header = ("design", "corner", *(f"{figure.heading} {figure.unit}" for figure in DIFFERENCES))
    lines += table(header, rows, {0, 1})

    lines += ["", "Largest difference in magnitude over all designs and corners"]
    rows = []
    for figure in DIFFERENCES:
        entries = spread[figure.key]
        left = len(figures) - len(entries)
        if not entries:
            rows.append((f"{figure.heading} {figure.unit}", "n/a", f"the predictor gave none of {len(figures)}"))
            continue
        value, place = largest(entries)
        where = f"{place}; {left} of {len(figures)} not given" if left else place
        rows.append((f"{figure.heading} {figure.unit}", figure.form.format(value), where))
    return lines + table(("figure", "largest", "where"), rows, {0, 2})

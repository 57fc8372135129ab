import dataclasses
import json
import math
import numbers
import os
import pathlib
import tempfile
import zipfile
import zlib

import numpy

from .. import design
from . import ngspice as simulator
from .grid import TEMPERATURES_C
from .kit import MOS_CORNERS, MOS_MODELS, FitError

# Bias axes in volts. For the PMOS they hold VSG, VSD and VBS, so that every axis and current is positive.
# VGS and VDS reach the highest supply of 3.6 V, and VSB the source of the start-up's injector at node A.
VGS = tuple(round(0.025 * step, 3) for step in range(145))
VDS = (0.005, 0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75,
       3.0, 3.3, 3.6)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.4)

# Each sweep point starts from the last, so with the default ABSTOL of 1 pA a point where the device carries a few pA
# strays by 30 %. We go no lower than 1e-16 A because at 1e-17 A an NMOS sweep at -40 C does not converge near
# VGS = 2.4 V, which only the transient fallback had hidden, and at 1e-18 A a PMOS sweep prints a negative current.
ABSTOL_A = 1e-16

FORMAT = 4
GENERATOR = "lazslope.fit.tables"
AXES = ("vgs", "vds", "vsb", "temperature_c")

# A table holds the drain current and the bulk current, the part of the drain current that leaves through the
# bulk instead of the source, and the source current is their difference. We store the bulk current because it
# is positive at every point of the grid, while the source current turns negative at a few mV of VDS and some VSB,
# where the source junction leaks more than the channel carries. An ammeter in the bulk reads it to six digits at
# any fraction of the drain current. The difference of the drain and source currents resolves it only to the
# spacing of doubles at the drain current, and a PMOS of 1000 by 0.4 um printed it negative that way.
TERMINALS = ("drain", "bulk")
ARRAYS = {"drain": "current", "bulk": "bulk_current"}
READINGS = ("drain", "source", "bulk")
METADATA = ("kit", "model", "width_um", "length_um", "fingers", "series", "corner", "format", "generator")


class TableError(FitError):
    pass


def units(design_paths):
    """The unit transistors of the designs as (model, width_um, length_um, fingers, series), sorted, each once.
    series counts the units of a string in series with one gate, and is 1 for a single unit."""
    found = set()
    for path in design_paths:
        for unit in design.read(path).units:
            found.add(unit.key)
    return tuple(sorted(found))


def describe(unit):
    model, width_um, length_um, fingers, series = unit
    text = f"{model} w={width_um:g} l={length_um:g} ng={fingers}"
    return text if series == 1 else f"{text}, {series} in series"


def path_of(out, kit_name, unit, corner):
    model, width_um, length_um, fingers, series = unit
    name = f"{model}_w{width_um:g}_l{length_um:g}_ng{fingers}" + ("" if series == 1 else f"_s{series}")
    return pathlib.Path(out) / kit_name / name / f"{corner}.npz"


def _words(values):
    return " ".join(f"{value:g}" for value in values)


def deck(unit, corner, temperature_c, kit):
    """One temperature of a table: a VGS sweep at every VSB and VDS, with a tagged line of drain currents and one
    of bulk currents per sweep."""
    model, width_um, length_um, fingers, series = unit

    # A string of units in series with one gate is simulated as one device of the string's whole length. The
    # string itself takes about ten times as long a run per unit, and its sweeps fail to converge at some
    # temperatures where every unit is off. The long device carries the string's current within 3 % at the
    # pull-up's bias (12 units of 0.3 by 10 um, VSG = 3.3 V, -40 to 125 C), and the schematic keeps the string.
    length_um = length_um * series

    # The PMOS sees every bias negated and its drain current flows into Vd, so both devices print magnitudes.
    # Vb holds the bulk at ground and reads the bulk current itself.
    if model == "sg13_hv_nmos":
        sign, current, bulk = "", "-i(Vd)", "i(Vb)"
    else:
        sign, current, bulk = "-", "i(Vd)", "-i(Vb)"
    lines = [f"* table of {describe(unit)} at {corner}, {temperature_c:g} C", *kit.libraries(mos=corner),
             f"XM1 d g s b {model} w={width_um:g}u l={length_um:g}u ng={fingers}", "Vb b 0 dc 0", "Vs s 0 dc 0",
             "Vg g s dc 0", "Vd d s dc 0", f".option abstol={ABSTOL_A:g}",
             ".control", simulator.NO_TRANSIENT, f"option temp={temperature_c:g}",
             f"foreach vsb {_words(VSB)}", f"alter Vs dc = {sign}$vsb",
             f"foreach vds {_words(VDS)}", f"alter Vd dc = {sign}$vds",
             f"dc Vg 0 {sign}{VGS[-1]:g} {sign}{VGS[1]:g}", f"let id = {current}", f"let ib = {bulk}",
             f"echo drain {temperature_c:g} $vsb $vds $&id", f"echo bulk {temperature_c:g} $vsb $vds $&ib",
             "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output, unit, corner, temperature_c):
    """The drain and bulk currents of one run as two arrays (VGS, VDS, VSB). Every sweep must be printed once and
    whole for each terminal."""
    where = f"{describe(unit)} at {corner}, {temperature_c:g} C"
    expected = {(float(temperature_c), vsb, vds): (i, j) for j, vsb in enumerate(VSB) for i, vds in enumerate(VDS)}
    currents = {terminal: numpy.zeros((len(VGS), len(VDS), len(VSB))) for terminal in TERMINALS}
    found = {terminal: set() for terminal in TERMINALS}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in TERMINALS:
            continue
        terminal = words[0]
        if len(words) != 4 + len(VGS):
            raise FitError(f"ngspice printed {len(words) - 4} {terminal} currents instead of {len(VGS)} for "
                           f"{where}: {line[:80]}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"ngspice printed a line that is no sweep of numbers for {where}: {line[:80]}") from None
        key = tuple(values[:3])
        if key not in expected:
            raise FitError(f"ngspice printed a sweep that was not asked for {where}: {line[:80]}")
        if key in found[terminal]:
            raise FitError(f"ngspice printed the {terminal} sweep at VSB = {key[1]:g} V, VDS = {key[2]:g} V twice "
                           f"for {where}")
        sweep = numpy.array(values[3:])
        valid = numpy.isfinite(sweep) & (sweep > 0)
        if not numpy.all(valid):
            raise FitError(f"ngspice printed a {terminal} current of {sweep[~valid][0]:g} A at VSB = {key[1]:g} V, "
                           f"VDS = {key[2]:g} V for {where}; a table holds positive currents only")
        found[terminal].add(key)
        currents[terminal][(slice(None), *expected[key])] = sweep

    missing = [(terminal, key) for terminal in TERMINALS for key in expected if key not in found[terminal]]
    if missing:
        terminal, (_, vsb, vds) = missing[0]
        more = {1: "", 2: " and 1 more sweep"}.get(len(missing), f" and {len(missing) - 1} more sweeps")
        raise FitError(f"ngspice printed no value for {where} at VSB = {vsb:g} V, VDS = {vds:g} V of the "
                       f"{terminal} current{more}")
    return currents["drain"], currents["bulk"]


def _write(path, arrays):
    # A killed build must leave no half table, so the file is written under a temporary name and renamed
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.stem}-", suffix=".npz", dir=path.parent)
    try:
        with os.fdopen(handle, "wb") as stream:
            numpy.savez_compressed(stream, **arrays)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        pathlib.Path(temporary).unlink(missing_ok=True)
        raise


def build(unit, corners, folder, out, kit, workers=None, ngspice="ngspice", temperatures_c=TEMPERATURES_C):
    """Simulate one unit at each corner and write out/<kit>/<unit>/<corner>.npz. Returns the files written."""
    model, width_um, length_um, fingers, series = unit
    if model not in MOS_MODELS:
        raise FitError(f"{describe(unit)}: tables are built for {', '.join(MOS_MODELS)} only")
    corners = tuple(dict.fromkeys(corners))
    if not corners:
        raise FitError(f"{describe(unit)}: no corner was given")
    kit.check_corners(mos=corners)
    for corner in corners:
        if corner not in MOS_CORNERS:
            raise FitError(f"tables are built at the MOS corners {', '.join(MOS_CORNERS)}, not at {corner!r}")
    temperatures_c = tuple(float(value) for value in temperatures_c)
    if len(temperatures_c) < 2 or not all(low < high for low, high in zip(temperatures_c, temperatures_c[1:])):
        raise FitError(f"the temperatures of a table must be two or more and rising, not {temperatures_c}")

    # One run per temperature gives a corner 34 runs, enough for eight cores, and a start costs 0.1 s of 0.9 s
    jobs = [simulator.Job(f"{describe(unit)} at {corner}, {temperature:g} C", deck(unit, corner, temperature, kit))
            for corner in corners for temperature in temperatures_c]
    outputs = iter(simulator.run(jobs, kit, folder, workers=workers, ngspice=ngspice))

    # Parse every run before writing any table
    tables = {}
    for corner in corners:
        sweeps = [parse(next(outputs), unit, corner, temperature) for temperature in temperatures_c]
        tables[corner] = [numpy.stack(currents, axis=-1) for currents in zip(*sweeps)]

    written = []
    for corner, (currents, bulk_currents) in tables.items():
        metadata = {"kit": kit.name, "model": model, "width_um": float(width_um), "length_um": float(length_um),
                    "fingers": int(fingers), "series": int(series), "corner": corner, "format": FORMAT,
                    "generator": f"{GENERATOR}, ngspice dc sweeps at abstol = {ABSTOL_A:g} A"}
        path = path_of(out, kit.name, unit, corner)
        _write(path, {"vgs": numpy.array(VGS), "vds": numpy.array(VDS), "vsb": numpy.array(VSB),
                      "temperature_c": numpy.array(temperatures_c), "current": currents,
                      "bulk_current": bulk_currents, "metadata": numpy.array(json.dumps(metadata))})
        written.append(path)
    return written


def _metadata(path, array):
    if array.shape != () or array.dtype.kind != "U":
        raise TableError(f"{path}: the metadata is not a text")
    try:
        metadata = json.loads(str(array))
    except ValueError as error:
        raise TableError(f"{path}: the metadata is not JSON: {error}") from None

    # The format is checked before the keys, because a table of format 2 has no key series
    if isinstance(metadata, dict) and "format" in metadata and metadata["format"] != FORMAT:
        raise TableError(f"{path}: format {metadata['format']!r} is not {FORMAT}; make tables builds it again")
    if not isinstance(metadata, dict) or set(metadata) != set(METADATA):
        keys = sorted(metadata) if isinstance(metadata, dict) else type(metadata).__name__
        raise TableError(f"{path}: the metadata must hold {', '.join(METADATA)}, not {keys}")
    if not str(metadata["generator"]).startswith(GENERATOR):
        raise TableError(f"{path}: the table was not written by {GENERATOR}")
    if metadata["model"] not in MOS_MODELS:
        raise TableError(f"{path}: model {metadata['model']!r} is none of {', '.join(MOS_MODELS)}")
    for key in ("kit", "corner"):
        if not isinstance(metadata[key], str) or not metadata[key]:
            raise TableError(f"{path}: the {key} {metadata[key]!r} is no name")
    for key in ("width_um", "length_um", "fingers", "series"):
        value = metadata[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise TableError(f"{path}: {key} {value!r} is not a positive number")
    for key in ("fingers", "series"):
        if not isinstance(metadata[key], int):
            raise TableError(f"{path}: {key} {metadata[key]!r} is not a whole number")
    return metadata


@dataclasses.dataclass(frozen=True, eq=False)
class Table:
    """Drain and bulk current magnitudes of one unit at one corner, on the grid (VGS, VDS, VSB, temperature)."""
    path: pathlib.Path
    metadata: dict
    vgs: numpy.ndarray
    vds: numpy.ndarray
    vsb: numpy.ndarray
    temperature_c: numpy.ndarray
    currents: numpy.ndarray
    bulk_currents: numpy.ndarray

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table")
        try:
            archive = numpy.load(path, allow_pickle=False)
            if isinstance(archive, numpy.ndarray):
                raise ValueError("it holds a single array")
            with archive:
                arrays = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{path}: not a readable table, {error}") from None

        # The metadata is read first, so that a table of an older format fails on its format
        metadata = _metadata(path, arrays["metadata"]) if "metadata" in arrays else None
        currents = tuple(ARRAYS[terminal] for terminal in TERMINALS)
        if set(arrays) != {*AXES, *currents, "metadata"}:
            raise TableError(f"{path}: the arrays are {', '.join(sorted(arrays))}, not {', '.join(AXES)}, "
                             f"{', '.join(currents)} and metadata")

        for name in (*AXES, *currents):
            if arrays[name].dtype.kind != "f":
                raise TableError(f"{path}: the array {name} holds {arrays[name].dtype}, not numbers")
        for name in AXES:
            axis = arrays[name]
            if axis.ndim != 1 or len(axis) < 2 or not numpy.all(numpy.isfinite(axis)):
                raise TableError(f"{path}: the axis {name} must be a row of two or more numbers")
            if not numpy.all(numpy.diff(axis) > 0):
                raise TableError(f"{path}: the axis {name} does not rise strictly")
        if not arrays["vds"][0] > 0:
            raise TableError(f"{path}: the first VDS must be above 0 V, not {arrays['vds'][0]:g} V")
        shape = tuple(len(arrays[name]) for name in AXES)
        for terminal in TERMINALS:
            values = arrays[ARRAYS[terminal]]
            if values.shape != shape:
                raise TableError(f"{path}: the {terminal} current has the shape {values.shape}, not {shape}")
            if not numpy.all(numpy.isfinite(values)):
                raise TableError(f"{path}: a {terminal} current is not a number")
            if not numpy.all(values > 0):
                raise TableError(f"{path}: a {terminal} current is zero or negative, {values.min():g} A")
        return cls(path, metadata, *(arrays[name] for name in AXES), *(arrays[name] for name in currents))

    def _position(self, axis, value, name, unit):
        if not axis[0] <= value <= axis[-1]:
            raise TableError(f"{self.path}: {name} = {value:g} {unit} is outside the table, {axis[0]:g} to "
                             f"{axis[-1]:g} {unit}")
        index = min(int(numpy.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    def current(self, vgs, vds, vsb, temperature_c, terminal="drain"):
        """Current magnitude in A at the drain, the source or the bulk. The drain and bulk currents are each a
        monotone cubic in log(current) along each axis, and the source current is their difference, which is
        negative where the source takes in more leakage than the channel carries. Never extrapolates."""
        if terminal not in READINGS:
            raise TableError(f"{self.path}: the terminal {terminal!r} is none of {', '.join(READINGS)}")
        for name, value in (("VGS", vgs), ("VDS", vds), ("VSB", vsb), ("temperature", temperature_c)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise TableError(f"{self.path}: {name} = {value!r} is not a number")

        # The current vanishes at VDS = 0, so below the first VDS it falls in proportion to VDS
        scale = 1.0
        if 0 <= vds < self.vds[0]:
            scale = vds / self.vds[0]
            vds = self.vds[0]
        elif vds < 0:
            raise TableError(f"{self.path}: VDS = {vds:g} V is outside the table, 0 to {self.vds[-1]:g} V")

        positions = [self._position(self.vgs, vgs, "VGS", "V"), self._position(self.vds, vds, "VDS", "V"),
                     self._position(self.vsb, vsb, "VSB", "V"),
                     self._position(self.temperature_c, temperature_c, "temperature", "C")]
        if terminal == "drain":
            return scale * self._interpolate(self.currents, positions)
        bulk = self._interpolate(self.bulk_currents, positions)
        if terminal == "bulk":
            return scale * bulk
        return scale * (self._interpolate(self.currents, positions) - bulk)

    def _interpolate(self, currents, positions):
        # Up to four nodes per axis around the cell, reduced one axis at a time
        axes = (self.vgs, self.vds, self.vsb, self.temperature_c)
        windows = [(max(index - 1, 0), min(index + 3, len(axis))) for axis, (index, _) in zip(axes, positions)]
        block = numpy.log(currents[tuple(slice(low, high) for low, high in windows)])
        for axis, (index, fraction), (low, high) in zip(axes, positions, windows):
            block = _hermite(axis[low:high], index - low, fraction, block)
        return math.exp(float(block))


def inner_slope(before, after, step_before, step_after):
    """The Fritsch and Carlson slope at an inner node from the secants before and after it."""
    left, right = 2 * step_after + step_before, step_after + 2 * step_before
    with numpy.errstate(divide="ignore", invalid="ignore"):
        slope = (left + right) / (left / before + right / after)
    return numpy.where(before * after > 0, slope, 0.0)


def end_slope(first, second, near, far):
    """A three-point slope at an end node from its secant and the next one, held to the sign of its secant."""
    slope = ((2 * near + far) * first - near * second) / (near + far)
    slope = numpy.where(numpy.sign(slope) != numpy.sign(first), 0.0, slope)
    overshoot = (numpy.sign(first) != numpy.sign(second)) & (numpy.abs(slope) > 3 * numpy.abs(first))
    return numpy.where(overshoot, 3 * first, slope)


def _slopes(nodes, values, at):
    """Slope at node `at` of the monotone piecewise cubic through the nodes (Fritsch and Carlson)."""
    steps = numpy.diff(nodes)
    secants = numpy.diff(values, axis=0) / steps.reshape((-1,) + (1,) * (values.ndim - 1))
    if 0 < at < len(nodes) - 1:
        return inner_slope(secants[at - 1], secants[at], steps[at - 1], steps[at])
    if at == 0:
        return end_slope(secants[0], secants[1], steps[0], steps[1])
    return end_slope(secants[-1], secants[-2], steps[-1], steps[-2])


def node_slopes(nodes, values):
    """The slopes of _slopes at every node along the first axis of values at once."""
    if len(nodes) == 2:
        secant = (values[1] - values[0]) / (nodes[1] - nodes[0])
        return numpy.stack([secant, secant])
    steps = numpy.diff(nodes).reshape((-1,) + (1,) * (values.ndim - 1))
    secants = numpy.diff(values, axis=0) / steps
    slopes = numpy.empty_like(values)
    slopes[1:-1] = inner_slope(secants[:-1], secants[1:], steps[:-1], steps[1:])
    slopes[0] = end_slope(secants[0], secants[1], steps[0], steps[1])
    slopes[-1] = end_slope(secants[-1], secants[-2], steps[-1], steps[-2])
    return slopes


def _hermite(nodes, index, fraction, values):
    """Values at the fraction of the cell from node index to index + 1, along the first axis of values."""
    if len(nodes) == 2:
        return values[0] + fraction * (values[1] - values[0])
    step = nodes[index + 1] - nodes[index]
    start, end = _slopes(nodes, values, index), _slopes(nodes, values, index + 1)
    t = fraction
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * values[index] + (t ** 3 - 2 * t ** 2 + t) * step * start
            + (-2 * t ** 3 + 3 * t ** 2) * values[index + 1] + (t ** 3 - t ** 2) * step * end)


def table(out, kit, unit, corner):
    """The table of one unit at one corner under out/<kit>/; kit is a Kit or its name."""
    kit_name = kit if isinstance(kit, str) else kit.name
    path = path_of(out, kit_name, unit, corner)
    if not path.is_file():
        raise TableError(f"no table for {describe(unit)} at {corner} in {pathlib.Path(out) / kit_name}; "
                         f"make tables builds the tables of every design")
    loaded = Table.load(path)
    held = loaded.metadata
    found = tuple(held[key] for key in ("model", "width_um", "length_um", "fingers", "series"))
    if (held["kit"], found, held["corner"]) != (kit_name, tuple(unit), corner):
        raise TableError(f"{path}: holds {describe(found)} at {held['corner']} of {held['kit']}, not "
                         f"{describe(unit)} at {corner} of {kit_name}")
    return loaded

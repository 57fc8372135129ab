"""The loop predictor: both loops of a sensor solved together on the device tables.

Every transistor carries its units' table current at its own VGS, VDS and VSB, so weak inversion, body effect
and drain conductance come with the tables, and no device is assumed saturated. Where a device's source feeds a
node or a resistor of the loop, we take its source current, the drain current less the bulk current, because
current lost to the bulk never reaches them. Resistors come from the device data at the resistor corner and
temperature. The figures are computed as the benches compute them.
"""
import collections.abc
import dataclasses
import math
import numbers
import os
import pathlib

import numpy

from .. import design as designs
from ..fit import data as device_data
from ..fit import tables as device_tables
from ..fit.grid import REFERENCE_C
from ..fit.kit import MOS_CORNERS, RESISTOR_CORNERS
from ..fit.tables import TableError
from . import MethodError, Prediction

TABLES = "build/tables"
COEFFICIENTS = "data/tc/sg13g2.toml"
KIT = "sg13g2"

# The specification's corners: the MOS corner, with _res_ and the resistor corner where that is not typ
CORNERS = {(mos if resistor == "typ" else f"{mos}_res_{resistor}"): (mos, resistor)
           for mos in MOS_CORNERS for resistor in RESISTOR_CORNERS}

# Bench sweeps
NOMINAL_VDD = 3.3
SWEEP_C = tuple(-40.0 + 2.5 * step for step in range(67))
LINE_VDD = tuple(round(2.7 + 0.05 * step, 2) for step in range(19))
VDDMIN_VDD = tuple(round(3.3 - 0.01 * step, 2) for step in range(211))
VDDMIN_C = (-40.0, 125.0)
SLOPE_TOLERANCE = 0.02
DIFFERENCE_C = 2.5

# Scan of the right-branch current for the on state in half decades. At a low supply the on state can sit within
# a few parts in 1e10 of the edge of the right branch, so we look closer at that edge fourteen times in eighths.
SCAN_A = (1e-15, 1e-3)
SCAN_STEPS = 24
CLOSER = 14
CLOSER_POINTS = 9

# Root searches stop on a residual in ln(A) or a bracket narrower than the width, within a count of steps
RESIDUAL = 1e-11
WIDTH = 1e-13
STEPS = 80
NANOVOLT = 1e-9

# Passes of VOUT = IS(M2)·R. Each pass shrinks the change of VOUT about 500 times, from half a millivolt in the
# first, so the fourth moves it by picovolts. The last pass must move it by less than a nanovolt.
PASSES = 4

# Scan point states
ON, BELOW, ABOVE, OUTSIDE = 0, 1, 2, 3


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    """One solved state of a sensor. Voltages in V against VSS, currents in A, resistances in ohms. currents
    holds the drain current of every device, source_currents the source current of the devices whose source
    feeds a node or a resistor of the loop."""
    cell: str
    corner: str
    temperature_c: float
    vdd: float
    vout: float
    i1: float
    i2: float
    idd: float
    nodes: dict
    currents: dict
    source_currents: dict
    resistances: dict
    stable_states: int


@dataclasses.dataclass(frozen=True)
class Line:
    """Least-squares line of VOUT over temperature: slope in V/K, VOUT at 0 C in V, nonlinearity in %."""
    slope: float
    intercept: float
    nonlinearity_pct: float

    @property
    def slope_mv_c(self):
        return abs(self.slope) * 1e3


@dataclasses.dataclass(frozen=True)
class TemperatureSweep:
    temperatures_c: tuple
    vout: tuple
    points: tuple
    slope_mv_c: float
    nonlin_pct: float
    vout27_v: float


@dataclasses.dataclass(frozen=True)
class LineSweep:
    temperature_c: float
    vdd: tuple
    vout: tuple
    line_pct_v: float


@dataclasses.dataclass(frozen=True)
class SupplySweep:
    """VOUT at -40 and 125 C for each supply, None where the loop has no on state in the tables."""
    vdd: tuple
    cold: tuple
    hot: tuple
    reasons: tuple
    vddmin_v: float


# Figures from sampled curves

def _samples(values, what, count=2):
    """A sequence of finite numbers; what names them in the plural."""
    if isinstance(values, (str, bytes)):
        raise MethodError(f"the {what} must be a sequence of numbers, not a text")
    try:
        values = list(values)
    except TypeError:
        raise MethodError(f"the {what} must be a sequence of numbers, not {type(values).__name__}") from None
    if len(values) < count:
        raise MethodError(f"{len(values)} {what} were given, but at least {count} are needed")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MethodError(f"the {what} hold {value!r}, which is not a finite number")
    return numpy.array(values, dtype=float)


def _rising(values, what):
    if not numpy.all(numpy.diff(values) > 0):
        raise MethodError(f"the {what} must rise strictly from point to point")


def _pair(first, second, names, count):
    first = _samples(first, names[0], count)
    second = _samples(second, names[1], count)
    if len(first) != len(second):
        raise MethodError(f"{len(first)} {names[0]} but {len(second)} {names[1]} were given")
    return first, second


def least_squares(temperatures_c, vout):
    """The least-squares line of VOUT over temperature, with the largest distance of VOUT from it in % of the
    line's span over the sweep, as the tempsweep bench gives slope_mv_c and nonlin_pct."""
    temperatures, values = _pair(temperatures_c, vout, ("temperatures", "VOUT values"), 3)
    _rising(temperatures, "temperatures")
    centre = temperatures.mean()
    slope = float(numpy.sum((temperatures - centre) * (values - values.mean()))
                  / numpy.sum((temperatures - centre) ** 2))
    intercept = float(values.mean() - slope * centre)
    span = abs(slope) * (temperatures[-1] - temperatures[0])
    if span == 0:
        raise MethodError("VOUT has no slope over the temperatures, so its nonlinearity is undefined")
    distance = numpy.abs(values - (intercept + slope * temperatures)).max()
    return Line(slope, intercept, float(100 * distance / span))


def line_sensitivity(vdd, vout, reference):
    """The largest |dVOUT/dVDD| between neighbouring supplies, in % of the reference VOUT per volt, as the line
    bench gives line_pct_v."""
    supplies, values = _pair(vdd, vout, ("supplies", "VOUT values"), 2)
    _rising(supplies, "supplies")
    if isinstance(reference, bool) or not isinstance(reference, numbers.Real) or not math.isfinite(reference):
        raise MethodError(f"the reference VOUT must be a finite number, not {reference!r}")
    if reference <= 0:
        raise MethodError(f"the reference VOUT must be positive, not {reference:g} V")
    steps = numpy.abs(numpy.diff(values) / numpy.diff(supplies))
    return float(100 * steps.max() / reference)


def minimum_supply(vdd, cold, hot, span_c=VDDMIN_C[1] - VDDMIN_C[0], reference_vdd=NOMINAL_VDD,
                   tolerance=SLOPE_TOLERANCE):
    """The lowest supply from which every higher supply of the sweep keeps the slope (hot - cold)/span within
    the tolerance of the slope at the reference supply, as the vddmin bench gives vddmin_v.

    cold and hot hold VOUT at the two ends of the temperature range for each supply, or None where the sensor
    has no operating state there, which counts as a supply outside the tolerance.
    """
    supplies = _samples(vdd, "supplies", 2)
    order = numpy.argsort(-supplies)
    if not numpy.all(numpy.diff(supplies[order]) < 0):
        raise MethodError("the supplies must differ from each other")
    curves = []
    for values, what in ((cold, "cold VOUT values"), (hot, "hot VOUT values")):
        wrong = MethodError(f"the {what} must hold one value or None for each of the {len(supplies)} supplies")
        if isinstance(values, (str, bytes)):
            raise wrong
        try:
            values = list(values)
        except TypeError:
            raise wrong from None
        if len(values) != len(supplies):
            raise wrong
        _samples([value for value in values if value is not None], what, 0)
        curves.append(values)
    cold, hot = curves
    if not span_c > 0:
        raise MethodError(f"the temperature span must be positive, not {span_c!r}")
    matches = numpy.flatnonzero(numpy.isclose(supplies, reference_vdd, rtol=0, atol=1e-9))
    if not len(matches):
        raise MethodError(f"the supplies do not hold the reference supply of {reference_vdd:g} V")
    if cold[matches[0]] is None or hot[matches[0]] is None:
        raise MethodError(f"the sensor has no operating state at the reference supply of {reference_vdd:g} V")
    reference = (hot[matches[0]] - cold[matches[0]]) / span_c
    if reference == 0:
        raise MethodError(f"the slope at {reference_vdd:g} V is zero, so no supply is within "
                          f"{100 * tolerance:g} % of it")

    lowest = None
    for index in order:
        if supplies[index] > reference_vdd + 1e-9:
            continue
        if cold[index] is None or hot[index] is None:
            break
        slope = (hot[index] - cold[index]) / span_c
        if abs(slope / reference - 1) > tolerance:
            break
        lowest = float(supplies[index])
    return lowest


# Device tables read many biases at a time

OFFSETS = numpy.arange(-1, 3)


def _inner_slope(before, after, step_before, step_after):
    left, right = 2 * step_after + step_before, step_after + 2 * step_before
    slope = (left + right) / (left / before + right / after)
    return numpy.where(before * after > 0, slope, 0.0)


def _end_slope(first, second, near, far):
    slope = ((2 * near + far) * first - near * second) / (near + far)
    slope = numpy.where(numpy.sign(slope) != numpy.sign(first), 0.0, slope)
    overshoot = (numpy.sign(first) != numpy.sign(second)) & (numpy.abs(slope) > 3 * numpy.abs(first))
    return numpy.where(overshoot, 3 * first, slope)


class _Axis:
    """One axis of a table, with the window of four nodes and the three steps around each of its cells."""

    def __init__(self, nodes, name, unit):
        self.nodes = nodes
        self.name = name
        self.unit = unit
        cells = numpy.arange(len(nodes) - 1)
        self.windows = numpy.clip(cells[:, None] + OFFSETS, 0, len(nodes) - 1)
        steps = numpy.diff(nodes[self.windows], axis=1)
        self.before, self.step, self.after = (steps[:, column].copy() for column in range(3))

    def place(self, values, path):
        outside = ~((values >= self.nodes[0]) & (values <= self.nodes[-1]))
        if outside.any():
            raise TableError(f"{path}: {self.name} = {values[outside][0]:g} {self.unit} is outside the table, "
                             f"{self.nodes[0]:g} to {self.nodes[-1]:g} {self.unit}")
        index = numpy.searchsorted(self.nodes, values, side="right") - 1
        index = numpy.minimum(index, len(self.nodes) - 2)
        return index, (values - self.nodes[index]) / self.step[index]

    def reduce(self, index, fraction, block):
        """The blocks (points, 4, ...) of values at the window of each point's cell, interpolated along their
        first node axis, with the monotone cubic of Table.current."""
        shape = (-1,) + (1,) * (block.ndim - 2)
        t = fraction.reshape(shape)
        values = [block[:, column] for column in range(4)]
        if len(self.nodes) == 2:
            return values[1] + t * (values[2] - values[1])
        before, step, after = (steps[index].reshape(shape) for steps in (self.before, self.step, self.after))
        with numpy.errstate(divide="ignore", invalid="ignore"):
            secant_before = (values[1] - values[0]) / before
            secant = (values[2] - values[1]) / step
            secant_after = (values[3] - values[2]) / after
            start = _inner_slope(secant_before, secant, before, step)
            first = index == 0
            if first.any():
                start = numpy.where(first.reshape(shape), _end_slope(secant, secant_after, step, after), start)
            end = _inner_slope(secant, secant_after, step, after)
            last = index == len(self.nodes) - 2
            if last.any():
                end = numpy.where(last.reshape(shape), _end_slope(secant, secant_before, step, before), end)
        square = t * t
        cube = square * t
        return ((2 * cube - 3 * square + 1) * values[1] + (cube - 2 * square + t) * step * start
                + (-2 * cube + 3 * square) * values[2] + (cube - square) * step * end)


class Characteristic:
    """The table of one unit, read at many biases at once. It gives the same currents as Table.current."""

    def __init__(self, table):
        self.path = table.path
        self.axes = (table.vgs, table.vds, table.vsb, table.temperature_c)
        self._axes = [_Axis(nodes, name, unit) for nodes, name, unit in
                      zip(self.axes, ("VGS", "VDS", "VSB", "temperature"), ("V", "V", "V", "C"))]
        self.logs = {"drain": numpy.log(table.currents).ravel(), "bulk": numpy.log(table.bulk_currents).ravel()}
        self.strides = numpy.cumprod([1, *table.currents.shape[:0:-1]])[::-1]
        self.reads = 0

    def log_current(self, vgs, vds, vsb, temperature_c, extend=False, terminal="drain"):
        """ln of the drain or bulk current magnitude in A for arrays of biases. VDS = 0 gives -inf."""
        if terminal not in self.logs:
            raise TableError(f"{self.path}: the terminal {terminal!r} has no logarithm; read drain or bulk")
        return self._logs(vgs, vds, vsb, temperature_c, extend, (terminal,))[0]

    def current(self, vgs, vds, vsb, temperature_c, extend=False, terminal="drain"):
        """Current magnitude in A at the drain, the source or the bulk for arrays of biases. The source current
        is the drain current less the bulk current, and can be negative where leakage takes over."""
        if terminal == "source":
            drain, bulk = self._logs(vgs, vds, vsb, temperature_c, extend, ("drain", "bulk"))
            return numpy.exp(drain) - numpy.exp(bulk)
        return numpy.exp(self.log_current(vgs, vds, vsb, temperature_c, extend, terminal))

    def _logs(self, vgs, vds, vsb, temperature_c, extend, terminals):
        vgs, vds, vsb, temperature_c = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float)
                                                                 for value in (vgs, vds, vsb, temperature_c)))
        if extend:
            below = vgs < self.axes[0][0]
            if below.any():
                # The start-up's injector sits below VGS = 0 once the loop runs, where the tables end. We
                # extend ln(ID) with the slope of the first VGS cell, the only extrapolation of the predictor,
                # because the injector's off current adds to the picoamperes of the cold left branch. Where the
                # first cell is flat with leakage, interpolation between nodes can tilt it a little the wrong
                # way, so the slope is held at zero or above. The bulk current is extended the same way.
                start, step = self.axes[0][0], self.axes[0][1]
                at_start = self._logs(numpy.maximum(vgs, start), vds, vsb, temperature_c, False, terminals)
                at_step = self._logs(numpy.full(vgs.shape, step), vds, vsb, temperature_c, False, terminals)
                extended = []
                for first, second in zip(at_start, at_step):
                    with numpy.errstate(invalid="ignore"):
                        slope = numpy.maximum((second - first) / (step - start), 0.0)
                        line = first + (vgs - start) * slope
                    extended.append(numpy.where(below, numpy.where(numpy.isfinite(first), line, first), first))
                return extended

        # The current vanishes at VDS = 0, so below the first VDS it falls in proportion to VDS
        first_vds = self.axes[1][0]
        negative = ~(vds >= 0)
        if negative.any():
            raise TableError(f"{self.path}: VDS = {vds[negative][0]:g} V is outside the table, 0 to "
                             f"{self.axes[1][-1]:g} V")
        with numpy.errstate(divide="ignore"):
            scale = numpy.where(vds < first_vds, numpy.log(vds / first_vds), 0.0)
        vds = numpy.maximum(vds, first_vds)

        self.reads += 1
        places = [axis.place(values.ravel(), self.path)
                  for axis, values in zip(self._axes, (vgs, vds, vsb, temperature_c))]
        flat = 0
        for axis, (index, _), stride, position in zip(self._axes, places, self.strides, range(4)):
            shape = [-1, 1, 1, 1, 1]
            shape[position + 1] = 4
            flat = flat + (axis.windows[index] * stride).reshape(shape)
        results = []
        for terminal in terminals:
            block = self.logs[terminal][flat]
            for axis, (index, fraction) in zip(self._axes, places):
                block = axis.reduce(index, fraction, block)
            results.append(block.reshape(vgs.shape) + scale)
        return results


class Device:
    """A transistor of equal units in parallel, biased in magnitudes (VSG, VSD and VBS for the PMOS)."""

    def __init__(self, name, characteristic, units):
        self.name = name
        self.characteristic = characteristic
        self.units = units
        self.log_units = math.log(units)

    def log_current(self, vgs, vds, vsb, temperature_c, extend=False, terminal="drain"):
        return self.characteristic.log_current(vgs, vds, vsb, temperature_c, extend, terminal) + self.log_units

    def current(self, vgs, vds, vsb, temperature_c, extend=False, terminal="drain"):
        return self.units * self.characteristic.current(vgs, vds, vsb, temperature_c, extend, terminal)


# Root searches over many points at once

def _root(function, low, high, active, what):
    """For each active point, the x in [low, high] where the rising function(x, which) crosses zero.

    function is called with the trial values and the indices of their points. The search is regula falsi
    with the Illinois step, and a halving wherever an end value is infinite. Returns the roots (NaN where
    inactive, not bracketed or where the function gave NaN) and the masks of points whose root lies below low
    and above high.
    """
    size = len(active)
    low = numpy.broadcast_to(numpy.asarray(low, dtype=float), (size,)).copy()
    high = numpy.broadcast_to(numpy.asarray(high, dtype=float), (size,)).copy()
    roots = numpy.full(size, numpy.nan)
    under = numpy.zeros(size, dtype=bool)
    over = numpy.zeros(size, dtype=bool)
    which = numpy.flatnonzero(active)
    if not len(which):
        return roots, under, over

    # Ends of the bracket
    low_value = numpy.full(size, numpy.nan)
    high_value = numpy.full(size, numpy.nan)
    low_value[which] = function(low[which], which)
    high_value[which] = function(high[which], which)
    under[which] = low_value[which] > 0
    over[which] = high_value[which] < 0
    exact_low = which[low_value[which] == 0]
    exact_high = which[high_value[which] == 0]
    roots[exact_low] = low[exact_low]
    roots[exact_high] = high[exact_high]
    which = which[(low_value[which] < 0) & (high_value[which] > 0)]

    side = numpy.zeros(size, dtype=int)
    for _ in range(STEPS):
        if not len(which):
            return roots, under, over
        a, b = low[which], high[which]
        value_a, value_b = low_value[which], high_value[which]
        with numpy.errstate(invalid="ignore", divide="ignore", over="ignore"):
            trial = (a * value_b - b * value_a) / (value_b - value_a)
        finite = numpy.isfinite(value_a) & numpy.isfinite(value_b) & (trial > a) & (trial < b)
        trial = numpy.where(finite, trial, 0.5 * (a + b))
        value = function(trial, which)

        # A point whose function has no value here has no root in the tables
        lost = numpy.isnan(value)
        if lost.any():
            which, trial, value = which[~lost], trial[~lost], value[~lost]
        rises = value > 0
        falls = value < 0
        moved = which[falls]
        low[moved], low_value[moved] = trial[falls], value[falls]
        stuck = moved[side[moved] == -1]
        high_value[stuck] *= 0.5
        side[moved] = -1
        moved = which[rises]
        high[moved], high_value[moved] = trial[rises], value[rises]
        stuck = moved[side[moved] == 1]
        low_value[stuck] *= 0.5
        side[moved] = 1

        done = (numpy.abs(value) <= RESIDUAL) | (high[which] - low[which] <= WIDTH * numpy.maximum(1, abs(trial)))
        roots[which[done]] = trial[done]
        which = which[~done]
    raise MethodError(f"the search for {what} did not converge in {STEPS} steps")


def _look(residual, state):
    """One row of a scan in rising I2: the number of stable crossings, the place of the highest one, and the place
    of the last rising point before the edge of the right branch or the tables where that lies higher. A place is
    the index of the point below the interval, and None where there is none."""
    known = state == ON
    rising = known & (residual > 0)
    crossings = numpy.flatnonzero(rising[:-1] & known[1:] & (residual[1:] <= 0))
    edges = numpy.flatnonzero(rising[:-1] & ~known[1:])
    crossing = int(crossings[-1]) if len(crossings) else None
    edge = int(edges[-1]) if len(edges) and (crossing is None or edges[-1] > crossing) else None
    return len(crossings), crossing, edge


# Sensors

def _positive(values):
    """Differences of node voltages that cannot be negative, cleared of rounding below zero."""
    return numpy.maximum(values, 0.0)


def _corner(corner):
    if corner not in CORNERS:
        raise MethodError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[corner]


_cache = {}


def _cached(kind, path, load):
    """A loaded table or device data file, read again only when the file changes."""
    path = pathlib.Path(path).resolve()
    stat = path.stat() if path.is_file() else None
    version = stat and (stat.st_mtime_ns, stat.st_size)
    held = _cache.get((kind, path))
    if held is None or held[0] != version:
        _cache[(kind, path)] = version, load()
    return _cache[(kind, path)][1]


def _characteristic(tables, unit, corner):
    key = (unit.model, unit.width_um, unit.length_um, unit.fingers)
    path = device_tables.path_of(tables, KIT, key, corner)
    return _cached("table", path, lambda: Characteristic(device_tables.table(tables, KIT, key, corner)))


def _coefficients(coefficients):
    if isinstance(coefficients, device_data.TcData):
        return coefficients
    return _cached("data", coefficients, lambda: device_data.load(coefficients))


def _design(design, cell=None):
    if isinstance(design, (str, os.PathLike)):
        design = designs.read(design)
    if not isinstance(design, designs.Design):
        raise MethodError(f"the design must be a Design or the path of one, not {type(design).__name__}")
    if cell is not None and design.cell != cell:
        raise MethodError(f"{design.path}: holds the {design.cell} sensor, not {cell}")
    return design


def _number(value, what, low, high, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MethodError(f"{what} must be a finite number, not {value!r}")
    if not low <= value <= high:
        raise MethodError(f"{what} = {value:g} {unit} is outside the tables, {low:g} to {high:g} {unit}")
    return float(value)


class Sensor:
    """One sensor design at one corner: its devices on their tables and its resistors from the device data.

    resistances overrides resistors by name, in ohms at 27 C. An overridden resistor keeps the temperature
    dependence of its own model and width, so it stands for the same strips with more or fewer squares.
    """

    def __init__(self, design, cell, corner, tables=TABLES, coefficients=COEFFICIENTS, resistances=None):
        self.corner = corner
        mos, resistor = _corner(corner)
        self.design = _design(design, cell)
        self.cell = cell
        overrides = resistances or {}
        if not isinstance(overrides, collections.abc.Mapping):
            raise MethodError(f"the resistances must map resistor names to ohms, not {type(overrides).__name__}")
        for name, value in overrides.items():
            if name not in self.design.resistors:
                raise MethodError(f"{name!r} is no resistor of {cell}; its resistors are "
                                  f"{', '.join(self.design.resistors)}")
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                    or value <= 0:
                raise MethodError(f"the resistance of {name} must be a positive number of ohms, not {value!r}")

        if not pathlib.Path(tables).is_dir():
            raise TableError(f"{tables}: no such tables folder; make tables builds the tables of every design")
        self.devices = {name: Device(name, _characteristic(tables, device.unit, mos), device.units)
                        for name, device in self.design.devices.items()}
        data = _coefficients(coefficients)
        self.resistors = {}
        for name, item in self.design.resistors.items():
            strip = data.resistor(item.model, resistor, item.width_um)
            scale = 1.0
            if name in overrides:
                scale = overrides[name] / strip.resistance(item.length_um, REFERENCE_C, item.strips)
            self.resistors[name] = (strip, item.length_um, item.strips, scale)
        # Axes that every table of the sensor holds
        self.limits = {}
        for position, name in enumerate(("vgs", "vds", "vsb", "temperature")):
            axes = [device.characteristic.axes[position] for device in self.devices.values()]
            self.limits[name] = (max(float(axis[0]) for axis in axes), min(float(axis[-1]) for axis in axes))

    @property
    def reads(self):
        """Table gathers made so far on the tables of this sensor's devices, by this or any other Sensor."""
        return sum(characteristic.reads for characteristic in
                   {id(device.characteristic): device.characteristic for device in self.devices.values()}.values())

    def resistance(self, name, temperatures_c):
        strip, length_um, strips, scale = self.resistors[name]
        return scale * numpy.array([strip.resistance(length_um, float(value), strips) for value in temperatures_c])

    # Start-up

    def _startup(self, va, vdd, temperature_c, which):
        """V(INJECT) where the pull-up MS3 meets the sense device MS2, the current of MS3, and the drain and
        source currents of MS1, whose source feeds node A."""
        pullup, sense, injector = self.devices["MS3"], self.devices["MS2"], self.devices["MS1"]

        def balance(v, subset):
            return (sense.log_current(va[subset], v, 0.0, temperature_c[subset])
                    - pullup.log_current(vdd[subset], vdd[subset] - v, 0.0, temperature_c[subset]))

        # Both ends of the bracket stay a nanovolt inside the supply, where both currents are finite
        everywhere = numpy.ones(len(which), dtype=bool)
        low, high = numpy.full(len(which), NANOVOLT), vdd[which] - NANOVOLT
        inject, under, over = _root(lambda v, subset: balance(v, which[subset]), low, high, everywhere,
                                    "the start-up node INJECT")
        inject[under] = low[under]
        inject[over] = high[over]
        va, vdd, temperature_c = va[which], vdd[which], temperature_c[which]
        i_ms3 = pullup.current(vdd, vdd - inject, 0.0, temperature_c)
        bias = (inject - va, _positive(vdd - va), va, temperature_c)
        i_ms1 = injector.current(*bias, extend=True)
        source_ms1 = injector.current(*bias, extend=True, terminal="source")
        return inject, i_ms3, i_ms1, source_ms1

    def _node_a(self, drain, vout, log_i2, t, vdd, state):
        """Node A, the gate of M2, where M2 carries I2 from its drain voltage to VOUT. Marks the points whose
        VGS2 lies outside the supply or whose node A lies beyond the tables."""
        m2 = self.devices["M2"]
        vds2 = _positive(drain - vout)
        vgs2, under, over = _root(lambda v, w: m2.log_current(v, vds2[w], vout[w], t[w]) - log_i2[w],
                                  0.0, vdd - vout, state == ON, "VGS2")
        state[under] = BELOW
        state[over] = ABOVE
        va = vout + vgs2
        state[(state == ON) & (va > self.limits["vsb"][1])] = OUTSIDE
        return va

    def _output(self, drain, floor, over, log_i2, resistance, t, vdd, state):
        """VOUT, node A and the source current of M2, where M2 carries I2 into its drain and the resistance
        under VOUT takes what leaves its source.

        M2's bulk current makes its source current a little less than I2 and depends on VOUT, so we start from
        VOUT = I2·R and take a fixed number of passes. Each pass marks state as the upper device leaves it:
        ABOVE where the right branch needs floor or more above VOUT, OUTSIDE where VOUT leaves the tables, and
        ABOVE where the upper device cannot carry I2 at all (over) or its drain sits at or below VOUT. Then it
        solves node A and takes the new VOUT. A source current of zero or below leaves no VOUT and marks BELOW.
        """
        m2 = self.devices["M2"]
        vsb_max = self.limits["vsb"][1]
        vout = numpy.exp(log_i2) * resistance
        source = numpy.full(len(vout), numpy.nan)
        start = state.copy()
        for _ in range(PASSES):
            previous = vout
            trial = start.copy()
            trial[(trial == ON) & (floor >= vdd - previous)] = ABOVE
            trial[(trial == ON) & (previous > vsb_max)] = OUTSIDE
            trial[(trial == ON) & (over | (drain <= previous))] = ABOVE
            va = self._node_a(drain, previous, log_i2, t, vdd, trial)
            on = numpy.flatnonzero(trial == ON)
            source[on] = m2.current(va[on] - previous[on], drain[on] - previous[on], previous[on], t[on],
                                    terminal="source")
            empty = on[~(source[on] > 0)]
            start[empty] = trial[empty] = BELOW
            on = numpy.flatnonzero(trial == ON)
            vout = previous.copy()
            vout[on] = source[on] * resistance[on]

        moved = numpy.abs(vout - previous)
        if not numpy.all(moved[on] <= NANOVOLT):
            worst = on[numpy.argmax(moved[on])]
            raise MethodError(f"VOUT still moved by {moved[worst]:g} V in the last of {PASSES} passes of M2's "
                              f"source current at {t[worst]:g} C and VDD = {vdd[worst]:g} V")
        state[:] = trial
        return vout, va, source

    # Widlar-peaking sensor

    def _widlar_peaking(self, log_i2, p, report=False):
        m1, m3, m4, m5, m6 = (self.devices[name] for name in ("M1", "M3", "M4", "M5", "M6"))
        vsb_max = self.limits["vsb"][1]
        t, vdd = p["temperature_c"], p["vdd"]
        size = len(log_i2)
        i2 = numpy.exp(log_i2)
        drop = i2 * p["R4"]
        state = numpy.full(size, ON)
        residual = numpy.full(size, numpy.nan)
        state[drop >= vdd] = ABOVE

        # Peaking input M3 at I2, with VSD3 = VSG3 - I2·R4
        vsg3, _, over = _root(lambda v, w: m3.log_current(v, v - drop[w], 0.0, t[w]) - log_i2[w],
                              drop, vdd, state == ON, "VSG3")
        vsd3 = _positive(vsg3 - drop)
        ve = vdd - vsg3

        # Lower mirror output M2 at I2 sets node A, and R1 takes its source current
        vout, va, source_m2 = self._output(ve, drop, over, log_i2, p["R1"], t, vdd, state)

        # Start-up and peaking output M4 feed the left branch
        on = numpy.flatnonzero(state == ON)
        inject, i_ms3, i_ms1, source_ms1, i_m4 = (numpy.full(size, numpy.nan) for _ in range(5))
        inject[on], i_ms3[on], i_ms1[on], source_ms1[on] = self._startup(va, vdd, t, on)
        i_m4[on] = m4.current(vsd3[on], _positive(vdd[on] - va[on]), 0.0, t[on])
        i1 = i_m4 + source_ms1
        with numpy.errstate(invalid="ignore"):
            log_i1 = numpy.log(i1)

        # Diode stack M5, M6 under M1. A stack that cannot carry I1 below node A needs more than A has.
        vn5, _, over = _root(lambda v, w: m5.log_current(v, v, 0.0, t[w]) - log_i1[w], 0.0, va, state == ON,
                             "VGS5")
        residual[over] = numpy.inf
        stack = (state == ON) & ~over
        state[stack & (vn5 > vsb_max)] = OUTSIDE
        stack &= state == ON
        vgs6, _, over = _root(lambda v, w: m6.log_current(v, v, vn5[w], t[w]) - log_i1[w], 0.0,
                              _positive(va - vn5), stack, "VGS6")
        residual[over] = numpy.inf
        stack &= ~over
        vn6 = vn5 + vgs6
        state[stack & (vn6 > vsb_max)] = OUTSIDE
        stack &= state == ON
        vgs1 = _positive(va - vn6)
        residual[stack] = log_i1[stack] - m1.log_current(vgs1[stack], vgs1[stack], vn6[stack], t[stack])
        if not report:
            return residual, state
        nodes = {"VDD": vdd, "VOUT": vout, "A": va, "E": ve, "D": ve + drop, "N5": vn5, "N6": vn6,
                 "INJECT": inject}
        currents = {"M1": i1, "M5": i1, "M6": i1, "M2": i2, "M3": i2, "M4": i_m4, "MS1": i_ms1, "MS2": i_ms3,
                    "MS3": i_ms3}
        sources = {"M2": source_m2, "MS1": source_ms1}
        return residual, state, nodes, currents, sources, i1, i2, i2 + i_m4 + i_ms3 + i_ms1

    # Wilson-Widlar sensor

    def _wilson_widlar(self, log_i2, p, report=False):
        m1, m3, m4 = (self.devices[name] for name in ("M1", "M3", "M4"))
        vsb_max = self.limits["vsb"][1]
        t, vdd = p["temperature_c"], p["vdd"]
        size = len(log_i2)
        i2 = numpy.exp(log_i2)
        state = numpy.full(size, ON)
        residual = numpy.full(size, numpy.nan)

        # Upper mirror input M4, a diode at I2
        vsg4, _, over = _root(lambda v, w: m4.log_current(v, v, 0.0, t[w]) - log_i2[w], 0.0, vdd, state == ON,
                              "VSG4")
        vb = vdd - vsg4

        # Pass device M2 at I2 sets node A, and R1b and R1a take its source current
        vout, va, source_m2 = self._output(vb, 0.0, over, log_i2, p["R1a"] + p["R1b"], t, vdd, state)
        vg1 = source_m2 * p["R1a"]

        # Upper mirror output M3 with its source degenerated by R2: x = IS(M3)·R2 is also its VBS
        r2 = p["R2"]
        top = numpy.minimum(numpy.minimum(vsg4, _positive(vdd - va)), vsb_max)

        def source_m3(x, w):
            return m3.current(_positive(vsg4[w] - x), _positive(vdd[w] - x - va[w]), x, t[w], terminal="source")

        with numpy.errstate(divide="ignore"):
            drop, _, over = _root(lambda x, w: numpy.log(x / r2[w]) - numpy.log(numpy.maximum(source_m3(x, w), 0.0)),
                                  0.0, top, state == ON, "the drop on R2")
        state[over] = OUTSIDE
        on = numpy.flatnonzero(state == ON)
        i_m3 = numpy.full(size, numpy.nan)
        i_m3[on] = m3.current(_positive(vsg4[on] - drop[on]), _positive(vdd[on] - drop[on] - va[on]), drop[on], t[on])

        # Start-up, and M1 sinking the left branch at node A
        inject, i_ms3, i_ms1, source_ms1 = (numpy.full(size, numpy.nan) for _ in range(4))
        inject[on], i_ms3[on], i_ms1[on], source_ms1[on] = self._startup(va, vdd, t, on)
        i1 = i_m3 + source_ms1
        with numpy.errstate(invalid="ignore"):
            residual[on] = numpy.log(i1[on]) - m1.log_current(vg1[on], va[on], 0.0, t[on])
        if not report:
            return residual, state
        nodes = {"VDD": vdd, "VOUT": vout, "A": va, "B": vb, "G1": vg1, "S3": vdd - drop, "INJECT": inject}
        currents = {"M1": i1, "M2": i2, "M3": i_m3, "M4": i2, "MS1": i_ms1, "MS2": i_ms3, "MS3": i_ms3}
        sources = {"M2": source_m2, "M3": drop / r2, "MS1": source_ms1}
        return residual, state, nodes, currents, sources, i1, i2, i2 + i_m3 + i_ms3 + i_ms1

    # The on state

    def solve(self, temperatures_c, supplies):
        """The on state at each pair of temperature and supply. Returns one OperatingPoint or one reason text
        for each, in order.

        The zero-current state also satisfies both loops, and without a working start-up a second stable state
        sits at leakage currents. We scan I2 from 1 fA to 1 mA in half decades and evaluate the loop residual:
        the current that the left branch drives into node A against the current that the devices under A take
        at the voltage that M2 needs for I2. Where the residual turns from positive to negative, node A would
        rise below and fall above, so the state there is stable. Where the residual is still positive at the
        last current that the right branch can carry or that the tables hold, we look again in eighths of that
        interval, down to a few parts in 1e13 of I2. The on state is the stable crossing of the highest
        current, refined by regula falsi. No stable crossing means no on state, and stable_states of the
        result counts the crossings found.
        """
        temperatures_c = numpy.asarray(temperatures_c, dtype=float)
        supplies = numpy.asarray(supplies, dtype=float)
        count = len(temperatures_c)
        evaluate = self._widlar_peaking if self.cell == "widlar_peaking" else self._wilson_widlar
        parameters = {"temperature_c": temperatures_c, "vdd": supplies}
        for name in self.resistors:
            parameters[name] = self.resistance(name, temperatures_c)

        # Scan, then look closer wherever the rising part runs into the edge of the right branch or the tables
        grid = numpy.linspace(math.log(SCAN_A[0]), math.log(SCAN_A[1]), SCAN_STEPS + 1)
        rows = numpy.tile(grid, (count, 1))
        pending = numpy.arange(count)
        brackets = numpy.full((count, 2), numpy.nan)
        stable = numpy.zeros(count, dtype=int)
        edges = numpy.full(count, ON)
        for level in range(CLOSER + 1):
            if not len(pending):
                break
            scan = {name: numpy.repeat(values[pending], rows.shape[1]) for name, values in parameters.items()}
            residual, state = evaluate(rows.ravel(), scan)
            residual = residual.reshape(rows.shape)
            state = state.reshape(rows.shape)
            if not level:
                carried = (state == ON).any(axis=1)
            following = []
            for place, index in enumerate(pending):
                found, crossing, edge = _look(residual[place], state[place])
                stable[index] += found
                if edge is not None:
                    edges[index] = state[place, edge + 1]
                    following.append(numpy.linspace(rows[place, edge], rows[place, edge + 1], CLOSER_POINTS))
                    continue
                edges[index] = ON
                if crossing is not None:
                    brackets[index] = rows[place, crossing], rows[place, crossing + 1]
            pending = numpy.array([index for index in pending if edges[index] != ON], dtype=int)
            rows = numpy.array(following).reshape(len(pending), CLOSER_POINTS)

        reasons = [None] * count
        for index in range(count):
            if numpy.isfinite(brackets[index, 0]):
                continue
            where = f"at {temperatures_c[index]:g} C and VDD = {supplies[index]:g} V"
            if not carried[index]:
                reasons[index] = (f"no on state {where}: the right branch carries no current above the leakage "
                                  f"of M2 within this supply")
            elif edges[index] == OUTSIDE:
                reasons[index] = f"the on state {where} lies where a bias of the loop leaves the tables"
            elif edges[index] == ABOVE:
                reasons[index] = (f"no on state {where}: the loop wants more current than the right branch can "
                                  f"carry at this supply")
            else:
                reasons[index] = (f"no on state {where}: the left branch never carries enough current to hold "
                                  f"node A where M2 needs it, so only the zero-current state is left")

        # Refine
        good = numpy.array([reason is None for reason in reasons])

        def falling(log_i2, which):
            subset = {name: values[which] for name, values in parameters.items()}
            value, _ = evaluate(log_i2, subset)
            return -value

        def lost(index):
            return (f"the on state at {temperatures_c[index]:g} C and VDD = {supplies[index]:g} V could not be "
                    f"evaluated in the tables")

        log_i2, _, _ = _root(falling, brackets[:, 0], brackets[:, 1], good, "the on state")
        for index in numpy.flatnonzero(good & ~numpy.isfinite(log_i2)):
            reasons[index] = lost(index)
        which = numpy.flatnonzero(good & numpy.isfinite(log_i2))
        subset = {name: values[which] for name, values in parameters.items()}
        residual, state, nodes, currents, sources, i1, i2, idd = evaluate(log_i2[which], subset, report=True)
        results = list(reasons)
        for place, index in enumerate(which):
            values = [group[name][place] for group in (nodes, currents, sources) for name in group]
            if state[place] != ON or not numpy.isfinite([residual[place], *values]).all():
                results[index] = lost(index)
                continue
            results[index] = OperatingPoint(
                self.cell, self.corner, float(temperatures_c[index]), float(supplies[index]),
                float(nodes["VOUT"][place]), float(i1[place]), float(i2[place]), float(idd[place]),
                {"VSS": 0.0, **{name: float(values[place]) for name, values in nodes.items()}},
                {name: float(values[place]) for name, values in currents.items()},
                {name: float(values[place]) for name, values in sources.items()},
                {name: float(values[index]) for name, values in parameters.items() if name in self.resistors},
                int(stable[index]))
        return results

    def check(self, temperatures_c, supplies):
        """The temperatures and supplies as floats, each inside the tables."""
        low, high = self.limits["temperature"]
        top = min(self.limits["vgs"][1], self.limits["vds"][1])
        temperatures_c = [_number(value, "the temperature", low, high, "C") for value in temperatures_c]
        supplies = [_number(value, "VDD", 0.0, top, "V") for value in supplies]
        for value in supplies:
            if value <= 0:
                raise MethodError(f"VDD must be positive, not {value:g} V")
        return temperatures_c, supplies

    def points(self, temperatures_c, supplies):
        """Operating points that must exist: the first point without an on state fails with its reason."""
        temperatures_c, supplies = self.check(temperatures_c, supplies)
        results = self.solve(temperatures_c, supplies)
        for result in results:
            if isinstance(result, str):
                raise MethodError(f"{self.design.path} at {self.corner}: {result}")
        return results

    # Figures as the benches give them

    def temperature_sweep(self, vdd=NOMINAL_VDD):
        """VOUT from -40 to 125 C in 2.5 C steps, with slope_mv_c, nonlin_pct and vout27_v of the tempsweep
        bench."""
        temperatures = (*SWEEP_C, REFERENCE_C)
        points = self.points(temperatures, [vdd] * len(temperatures))
        vout = tuple(point.vout for point in points[:-1])
        line = least_squares(SWEEP_C, vout)
        return TemperatureSweep(SWEEP_C, vout, tuple(points[:-1]), line.slope_mv_c, line.nonlinearity_pct,
                                points[-1].vout)

    def line_sweep(self, temperature_c):
        """VOUT for VDD from 2.7 to 3.6 V in 50 mV steps at one temperature, with line_pct_v of the line
        bench."""
        supplies = (*LINE_VDD, NOMINAL_VDD)
        points = self.points([temperature_c] * len(supplies), supplies)
        vout = tuple(point.vout for point in points[:-1])
        return LineSweep(float(temperature_c), LINE_VDD, vout, line_sensitivity(LINE_VDD, vout, points[-1].vout))

    def supply_sweep(self):
        """VOUT at -40 and 125 C for VDD from 3.3 V down to 1.2 V in 10 mV steps, with vddmin_v of the vddmin
        bench. A supply at which the loop has no on state in the tables, or where a bias of the on state leaves
        the tables, counts as outside the 2 %."""
        temperatures = [VDDMIN_C[0]] * len(VDDMIN_VDD) + [VDDMIN_C[1]] * len(VDDMIN_VDD)
        temperatures, supplies = self.check(temperatures, VDDMIN_VDD * 2)
        results = self.solve(temperatures, supplies)
        cold = tuple(None if isinstance(result, str) else result.vout for result in results[:len(VDDMIN_VDD)])
        hot = tuple(None if isinstance(result, str) else result.vout for result in results[len(VDDMIN_VDD):])
        reasons = tuple(result for result in results if isinstance(result, str))
        return SupplySweep(VDDMIN_VDD, cold, hot, reasons, minimum_supply(VDDMIN_VDD, cold, hot))

    def predict(self, temperature_c, vdd=NOMINAL_VDD, step_c=DIFFERENCE_C):
        """VOUT, its slope Q = dVOUT/dT in V/K and dQ/dT in V/K^2 from central differences of the solved VOUT.
        The step shrinks near the ends of the tables' temperatures, down to a tenth of a degree."""
        low, high = self.limits["temperature"]
        temperature_c = _number(temperature_c, "the temperature", low, high, "C")
        step = min(float(step_c), temperature_c - low, high - temperature_c)
        if not step >= 0.1:
            raise MethodError(f"a central difference at {temperature_c:g} C needs 0.1 C either side inside the "
                              f"tables, {low:g} to {high:g} C")
        cold, middle, hot = (point.vout for point in self.points(
            [temperature_c - step, temperature_c, temperature_c + step], [vdd] * 3))
        return Prediction(middle, (hot - cold) / (2 * step), (hot - 2 * middle + cold) / step ** 2)


def widlar_peaking(design, corner, temperature_c, vdd=NOMINAL_VDD, *, tables=TABLES, coefficients=COEFFICIENTS,
                   resistances=None):
    """The on state of a Widlar-peaking sensor at one corner, temperature and supply.

    The right branch carries I2 through M3, R4 and M2, and R1 takes what leaves the source of M2, so
    VOUT = IS(M2)·R1, a little below I2·R1. The upper loop gives VSG4 = VSG3(I2) - I2·R4. The left branch
    carries I1 = I(M4) + IS(MS1) through M1, M6 and M5, and the lower loop closes where that stack, with its
    drains and body effect as drawn, sits at the node A that M2 needs. The zero-current state solves the loops
    too. The on state is the stable solution of the highest I2, found by a scan of I2 and refined by regula
    falsi, as Sensor.solve describes. resistances overrides R1 or R4 in ohms at 27 C (see Sensor).
    """
    sensor = Sensor(design, "widlar_peaking", corner, tables, coefficients, resistances)
    return sensor.points([temperature_c], [vdd])[0]


def wilson_widlar(design, corner, temperature_c, vdd=NOMINAL_VDD, *, tables=TABLES, coefficients=COEFFICIENTS,
                  resistances=None):
    """The on state of a Wilson-Widlar sensor at one corner, temperature and supply.

    I2 runs through the diode M4 and M2, and R1b and R1a take the source current of M2, so
    VOUT = IS(M2)·(R1a + R1b) and V(G1) = IS(M2)·R1a. M3, with its source on S3 = VDD - IS(M3)·R2, drives its
    drain current into node A, and M1 at V(G1) must sink that and the source current of the injector. The on
    state is found as for widlar_peaking. resistances overrides R1a, R1b or R2 in ohms at 27 C (see Sensor).
    """
    sensor = Sensor(design, "wilson_widlar", corner, tables, coefficients, resistances)
    return sensor.points([temperature_c], [vdd])[0]


def sensor(design, corner, *, tables=TABLES, coefficients=COEFFICIENTS, resistances=None):
    """A Sensor of the design's own cell, for repeated sweeps on the same tables."""
    design = _design(design)
    return Sensor(design, design.cell, corner, tables, coefficients, resistances)


def temperature_sweep(design, corner, vdd=NOMINAL_VDD, *, tables=TABLES, coefficients=COEFFICIENTS,
                      resistances=None):
    """Sensor.temperature_sweep of the design at a corner."""
    return sensor(design, corner, tables=tables, coefficients=coefficients,
                  resistances=resistances).temperature_sweep(vdd)


def line_sweep(design, corner, temperature_c, *, tables=TABLES, coefficients=COEFFICIENTS, resistances=None):
    """Sensor.line_sweep of the design at a corner."""
    return sensor(design, corner, tables=tables, coefficients=coefficients,
                  resistances=resistances).line_sweep(temperature_c)


def supply_sweep(design, corner, *, tables=TABLES, coefficients=COEFFICIENTS, resistances=None):
    """Sensor.supply_sweep of the design at a corner."""
    return sensor(design, corner, tables=tables, coefficients=coefficients, resistances=resistances).supply_sweep()


def predict(design, corner, temperature_c, vdd=NOMINAL_VDD, *, step_c=DIFFERENCE_C, tables=TABLES,
            coefficients=COEFFICIENTS, resistances=None):
    """Sensor.predict of the design at a corner."""
    return sensor(design, corner, tables=tables, coefficients=coefficients,
                  resistances=resistances).predict(temperature_c, vdd, step_c)

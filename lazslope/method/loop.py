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
from . import MethodError, Prediction, reader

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

# Newton steps of the points solved from a start. A step that leaves the devices' ranges is halved up to
# HALVINGS times. The loop residual's sign narrows the bracket of ln(I2) once the other equations hold within
# INNER, and while the bracket is open ln(I2) moves by at most U_STEP a step.
NEWTON_STEPS = 40
HALVINGS = 30
INNER = 1e-6
U_STEP = 1.0

# The anchor of a set of points is solved alone until its equations hold within CLOSE, and then with the rest
CLOSE = 1e-3

# Near the edge of the right branch the loop residual is so steep that rounding in the tables leaves it at about
# 1e-6, so a point also counts as solved once Newton's steps are below SETTLED, in volts or in ln(A)
SETTLED = 1e-9

# Supplies of the minimum-supply sweep solved together, each block from the lowest supply solved before it
CHUNK = 20

# Passes of VOUT = IS(M2)·R. Each pass shrinks the change of VOUT about 500 times, from half a millivolt in the
# first, so the fourth moves it by picovolts. The last pass must move it by less than a nanovolt.
PASSES = 4

# Scan point states
ON, BELOW, ABOVE, OUTSIDE = 0, 1, 2, 3

# The diodes under M1 in the left branch of each form of the Widlar-peaking sensor, from VSS upwards, each with its
# drain node. The sensor has three diodes, the thesis' own form two.
STACKS = {"widlar_peaking": (("M5", "N5"), ("M6", "N6")), "widlar_peaking_two_diode": (("M5", "N5"),)}


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    """One solved state of a sensor. Voltages in V against VSS, currents in A, resistances in ohms. currents
    holds the drain current of every device, source_currents the source current of the devices whose source
    feeds a node or a resistor of the loop. stable_states counts the stable crossings that the scan of the
    point found, and is None where the point was solved from another point's state."""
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
    stable_states: int | None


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
    """VOUT at -40 and 125 C for each supply swept, from 3.3 V down to the first supply outside the 2 % band,
    None where the loop has no on state in the tables."""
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


# Devices

class Device:
    """A transistor of equal units in parallel, biased in magnitudes (VSG, VSD and VBS for the PMOS). table is
    the position of its unit's table among the tables of its sensor."""

    def __init__(self, name, characteristic, units, table):
        self.name = name
        self.characteristic = characteristic
        self.units = units
        self.log_units = math.log(units)
        self.table = table


# The scan for the on state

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


def _logistic(z, vdd):
    """A node between VSS and VDD from its unknown z, as the voltage above VSS, the voltage below VDD and the
    derivative on z. Far from the middle z is the logarithm of the distance from the nearer rail, so a Newton
    step on z neither crosses a rail nor stalls within millivolts of it."""
    with numpy.errstate(over="ignore"):
        above = vdd / (1 + numpy.exp(-z))
        below = vdd / (1 + numpy.exp(z))
    return above, below, above * below / vdd


def _logit(v, vdd):
    """The unknown z of a node at v between VSS and VDD, the inverse of _logistic."""
    return numpy.log(v) - numpy.log(vdd - v)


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
    key = unit.key
    path = device_tables.path_of(tables, KIT, key, corner)
    return _cached("table", path, lambda: reader.Characteristic(device_tables.table(tables, KIT, key, corner)))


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


class _Wiring:
    """The reads of a sensor's system: for each row its device, terminal, whether VGS is extended below the
    table, and how its VGS, VDS and VSB change with each unknown. A change is a constant factor or the name of
    a quantity that differs from point to point, with a sign."""

    def __init__(self, rows, unknowns):
        self.rows = rows
        self.unknowns = unknowns
        self.template = numpy.zeros((len(rows), 3, unknowns))
        named = []
        for row, (_, _, _, changes) in enumerate(rows):
            for axis, change in enumerate(changes):
                for column, factor in change.items():
                    if isinstance(factor, str):
                        sign, name = (-1.0, factor[1:]) if factor.startswith("-") else (1.0, factor)
                        named.append((row, axis, column, sign, name))
                    else:
                        self.template[row, axis, column] = factor
        self.names = sorted({name for *_, name in named})
        self.named = tuple(numpy.array([entry[position] for entry in named]) for position in range(4))
        self.quantity = numpy.array([self.names.index(entry[4]) for entry in named])
        self.flags = numpy.array([reader.EXTEND * extend + reader.NO_VSB_DERIVATIVE * (not any(changes[2]))
                                  for _, _, extend, changes in rows], dtype=numpy.uint8)
        self.plans = {}

    def read(self, sensor, vgs, vds, vsb, temperature_c, quantities):
        """ln(I) of every row at the biases (rows, points), with its derivatives on the unknowns (rows, points,
        unknowns), and a mask of the points with a row outside the tables."""
        rows, count = vgs.shape
        plan = self.plans.get(count)
        if plan is None:
            table = numpy.repeat(numpy.array([device.table for device, _, _, _ in self.rows], dtype=numpy.int64),
                                 count)
            terminal = numpy.repeat(numpy.array([reader.TERMINALS.index(terminal) for _, terminal, _, _ in self.rows],
                                                dtype=numpy.int64), count)
            units = numpy.array([device.log_units for device, _, _, _ in self.rows])[:, None]
            plan = self.plans[count] = table, terminal, numpy.repeat(self.flags, count), units
        table, terminal, flags, units = plan
        sensor.tables.count(table)
        values, gradients, outside = sensor.tables.gather(table, terminal, flags, vgs.ravel(), vds.ravel(),
                                                          vsb.ravel(), numpy.tile(temperature_c, rows))
        changes = numpy.empty((rows, count, 3, self.unknowns))
        changes[:] = self.template[:, None]
        row, axis, column, sign = self.named
        changes[row, :, axis, column] = sign[:, None] * numpy.array([quantities[name] for name in self.names])[
            self.quantity]
        rates = numpy.einsum("rpa,rpak->rpk", gradients.reshape(rows, count, 3), changes)
        return values.reshape(rows, count) + units, rates, outside.reshape(rows, count).any(axis=0)


def _solve(matrices, sides):
    """numpy.linalg.solve for a stack of systems, each with one right-hand side (points, n) or several
    (points, n, m), with NaN for a singular one."""
    single = sides.ndim == 2
    sides = sides[..., None] if single else sides
    try:
        results = numpy.linalg.solve(matrices, sides)
    except numpy.linalg.LinAlgError:
        results = numpy.full(sides.shape, numpy.nan)
        for place, (matrix, side) in enumerate(zip(matrices, sides)):
            try:
                results[place] = numpy.linalg.solve(matrix, side)
            except numpy.linalg.LinAlgError:
                pass
    return results[..., 0] if single else results


def _where(temperature_c, vdd):
    return f"at {temperature_c:g} C and VDD = {vdd:g} V"


class Sensor:
    """One sensor design at one corner: its devices on their tables and its resistors from the device data.

    resistances overrides resistors by name, in ohms at 27 C. An overridden resistor keeps the temperature
    dependence of its own model and width, so it stands for the same strips with more or fewer squares.

    A set of points is solved in two ways. The first point, the one nearest 27 C and 3.3 V, is found by a scan
    of the right-branch current (scan). Every other point starts from a solved state and takes guarded Newton
    steps on all unknowns of both loops at once, one table read per step (_newton). A point where that fails is
    scanned too.

    The two forms of the Widlar-peaking sensor share one scan and one system, which differ only in the diodes
    under M1 (stack, from STACKS).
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
        characteristics = {}
        self.devices = {}
        for name, device in self.design.devices.items():
            characteristic = _characteristic(tables, device.unit, mos)
            position = characteristics.setdefault(id(characteristic), (len(characteristics), characteristic))[0]
            self.devices[name] = Device(name, characteristic, device.units, position)
        self.tables = reader.Tables([characteristic for _, characteristic in characteristics.values()])
        data = _coefficients(coefficients)
        self.resistors = {}
        for name, item in self.design.resistors.items():
            strip = data.resistor(item.model, resistor, item.width_um)
            polynomial = strip.polynomial(item.length_um, item.strips)
            scale = 1.0
            if name in overrides:
                scale = overrides[name] / polynomial(REFERENCE_C)
            self.resistors[name] = (polynomial, scale)

        # Axes that every table of the sensor holds
        self.limits = {name: (float(axis[0]), float(axis[-1]))
                       for name, axis in zip(("vgs", "vds", "vsb", "temperature"), self.tables.axes)}
        self.stack = STACKS.get(cell, ())
        if self.stack:
            self.system, self.wiring = self._widlar_peaking_system, self._widlar_peaking_wiring()
        else:
            self.system, self.wiring = self._wilson_widlar_system, self._wilson_widlar_wiring()
        # The wiring's last column is VDD, which is no unknown
        self.size = self.wiring.unknowns - 1

    @property
    def reads(self):
        """Table gathers made so far on the tables of this sensor's devices, by this or any other Sensor."""
        return sum(characteristic.reads for characteristic in self.tables.characteristics)

    def resistance(self, name, temperatures_c):
        polynomial, scale = self.resistors[name]
        temperatures, places = numpy.unique(numpy.asarray(temperatures_c, dtype=float), return_inverse=True)
        return scale * numpy.array([polynomial(float(value)) for value in temperatures])[places.ravel()]

    def _read(self, requests):
        """ln(I) of each device with its gradient on (VGS, VDS, VSB), for requests (device, terminal, vgs, vds,
        vsb, temperature, extend, vsb_wanted) over any number of points each, in one call. Rows outside the tables
        read NaN."""
        counts = [len(request[5]) for request in requests]
        biases = [numpy.concatenate([request[position] if numpy.ndim(request[position])
                                     else numpy.full(count, float(request[position]))
                                     for request, count in zip(requests, counts)]) for position in range(2, 6)]
        table = numpy.repeat([request[0].table for request in requests], counts)
        terminal = numpy.repeat([reader.TERMINALS.index(request[1]) for request in requests], counts)
        flags = numpy.repeat([reader.EXTEND * request[6] + reader.NO_VSB_DERIVATIVE * (not request[7])
                              for request in requests], counts)
        values, gradients, outside = self.tables.read(table, terminal, flags, *biases)
        values += numpy.repeat([request[0].log_units for request in requests], counts)
        if outside.any():
            values[outside] = numpy.nan
            gradients[outside] = numpy.nan
        ends = numpy.cumsum(counts)
        return [(values[end - count:end], gradients[end - count:end]) for end, count in zip(ends, counts)]

    def _current(self, device, vgs, vds, vsb, temperature_c):
        """The drain current of one device over points, NaN outside the tables."""
        return numpy.exp(self._read([(device, "drain", vgs, vds, vsb, temperature_c, False, False)])[0][0])

    def _along(self, device, base, direction, temperature_c, target, low, high, active, what):
        """For each active point the v in [low, high] where ln(ID) of the device at the biases
        base + v·direction, each (points, 3) in (VGS, VDS, VSB), rises through target. Returns the roots and
        the masks of the points whose root lies below low and above high, and the source current at each root.
        The search is Tables.solve's."""
        size = len(active)
        roots, source = numpy.full(size, numpy.nan), numpy.full(size, numpy.nan)
        under, over = numpy.zeros(size, dtype=bool), numpy.zeros(size, dtype=bool)
        which = numpy.flatnonzero(active)
        if not len(which):
            return roots, under, over, source

        def each(value, shape=()):
            return numpy.broadcast_to(numpy.asarray(value, dtype=float), (size, *shape))[which]

        count = len(which)
        found, levels, states = self.tables.solve(
            numpy.full(count, device.table), numpy.zeros(count), numpy.zeros(count), each(base, (3,)),
            each(direction, (3,)), each(temperature_c), each(target) - device.log_units, each(low), each(high), STEPS,
            RESIDUAL, WIDTH)
        if (states & reader.UNSETTLED).any():
            raise MethodError(f"the search for {what} did not converge in {STEPS} steps")
        roots[which] = found
        under[which] = (states & reader.ROOT_BELOW) > 0
        over[which] = (states & reader.ROOT_ABOVE) > 0
        source[which] = device.units * (numpy.exp(levels[:, 0]) - numpy.exp(levels[:, 1]))
        return roots, under, over, source

    # The scan: each loop solved in turn for a given right-branch current

    def _startup(self, va, vdd, temperature_c, which):
        """V(INJECT) where the pull-up MS3 meets the sense device MS2, the current of MS3, and the drain and
        source currents of MS1, whose source feeds node A."""
        pullup, sense, injector = self.devices["MS3"], self.devices["MS2"], self.devices["MS1"]
        va, vdd, temperature_c = va[which], vdd[which], temperature_c[which]
        count = len(which)

        # INJECT is solved through its logistic unknown, with both ends a nanovolt inside the supply
        zero = numpy.zeros(count)
        base = [numpy.column_stack([va, zero, zero]), numpy.column_stack([vdd, zero, zero])]
        direction = numpy.tile([0.0, 1.0, 0.0], (2, count, 1))
        high = _logit(vdd - NANOVOLT, vdd)
        z, states = self.tables.balance(
            [numpy.full(count, sense.table), numpy.full(count, pullup.table)], numpy.zeros((2, count)),
            numpy.full((2, count), reader.NO_VSB_DERIVATIVE), base, direction, vdd, temperature_c,
            numpy.full(count, pullup.log_units - sense.log_units), -high, high, STEPS, RESIDUAL, WIDTH)
        if (states & reader.UNSETTLED).any():
            raise MethodError(f"the search for the start-up node INJECT did not converge in {STEPS} steps")
        z = numpy.where(states & reader.ROOT_BELOW, -high, numpy.where(states & reader.ROOT_ABOVE, high, z))
        inject, below, _ = _logistic(z, vdd)
        bias = (inject - va, _positive(vdd - va), va, temperature_c)
        (pulled, _), (drain, _), (bulk, _) = self._read([
            (pullup, "drain", vdd, below, 0.0, temperature_c, False, False),
            (injector, "drain", *bias, True, True), (injector, "bulk", *bias, True, True)])
        return inject, numpy.exp(pulled), numpy.exp(drain), numpy.exp(drain) - numpy.exp(bulk)

    def _node_a(self, drain, vout, log_i2, t, vdd, state):
        """Node A, the gate of M2, where M2 carries I2 from its drain voltage to VOUT, and M2's source current
        there. Marks the points whose VGS2 lies outside the supply or whose node A lies beyond the tables."""
        base = numpy.column_stack([numpy.zeros(len(vout)), _positive(drain - vout), vout])
        vgs2, under, over, source = self._along(self.devices["M2"], base, (1.0, 0.0, 0.0), t, log_i2, 0.0,
                                                vdd - vout, state == ON, "VGS2")
        state[under] = BELOW
        state[over] = ABOVE
        va = vout + vgs2
        state[(state == ON) & (va > self.limits["vsb"][1])] = OUTSIDE
        return va, source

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
            va, passed = self._node_a(drain, previous, log_i2, t, vdd, trial)
            on = numpy.flatnonzero(trial == ON)
            source[on] = passed[on]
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

    def _widlar_peaking_scan(self, log_i2, p):
        """The loop residual of the Widlar-peaking sensor, in either form, at each right-branch current, with the
        states and the unknowns of _widlar_peaking_system that each loop solved in turn gives."""
        m1, m3, m4 = (self.devices[name] for name in ("M1", "M3", "M4"))
        vsb_max = self.limits["vsb"][1]
        t, vdd = p["temperature_c"], p["vdd"]
        size = len(log_i2)
        i2 = numpy.exp(log_i2)
        drop = i2 * p["R4"]
        state = numpy.full(size, ON)
        residual = numpy.full(size, numpy.nan)
        unknowns = numpy.full((size, self.size), numpy.nan)
        state[drop >= vdd] = ABOVE

        # Peaking input M3 at I2, with VSD3 = VSG3 - I2·R4
        zero = numpy.zeros(size)
        vsg3, _, over, _ = self._along(m3, numpy.column_stack([zero, -drop, zero]), (1.0, 1.0, 0.0), t, log_i2,
                                       drop, vdd, state == ON, "VSG3")
        vsd3 = _positive(vsg3 - drop)
        ve = vdd - vsg3

        # Lower mirror output M2 at I2 sets node A, and R1 takes its source current
        vout, va, _ = self._output(ve, drop, over, log_i2, p["R1"], t, vdd, state)

        # Start-up and peaking output M4 feed the left branch
        on = numpy.flatnonzero(state == ON)
        inject, i1 = (numpy.full(size, numpy.nan) for _ in range(2))
        inject[on], _, _, source_ms1 = self._startup(va, vdd, t, on)
        i1[on] = self._current(m4, vsd3[on], _positive(vdd[on] - va[on]), 0.0, t[on]) + source_ms1
        with numpy.errstate(invalid="ignore", divide="ignore"):
            log_i1 = numpy.log(i1)

        # Diodes under M1, from VSS upwards. A stack that cannot carry I1 below node A needs more than A has.
        diode = (1.0, 1.0, 0.0)
        stack = state == ON
        node = zero
        gates = []
        for name, _ in self.stack:
            gate, _, over, _ = self._along(self.devices[name], numpy.column_stack([zero, zero, node]), diode, t,
                                           log_i1, 0.0, _positive(va - node), stack, f"VGS{name[1:]}")
            residual[over] = numpy.inf
            stack &= ~over
            node = node + gate
            gates.append(gate)
            state[stack & (node > vsb_max)] = OUTSIDE
            stack &= state == ON
        vgs1 = _positive(va - node)
        residual[stack] = log_i1[stack] - numpy.log(self._current(m1, vgs1[stack], vgs1[stack], node[stack],
                                                                  t[stack]))
        with numpy.errstate(invalid="ignore", divide="ignore"):
            unknowns[stack] = numpy.column_stack([log_i2, vsg3, va - vout, vout, _logit(inject, vdd),
                                                  *gates])[stack]
        return residual, state, unknowns

    def _wilson_widlar_scan(self, log_i2, p):
        """The loop residual of the Wilson-Widlar sensor at each right-branch current, with the states and the
        unknowns of _wilson_widlar_system that each loop solved in turn gives."""
        m1, m3, m4 = (self.devices[name] for name in ("M1", "M3", "M4"))
        vsb_max = self.limits["vsb"][1]
        t, vdd = p["temperature_c"], p["vdd"]
        size = len(log_i2)
        state = numpy.full(size, ON)
        residual = numpy.full(size, numpy.nan)
        unknowns = numpy.full((size, 6), numpy.nan)

        # Upper mirror input M4, a diode at I2
        vsg4, _, over, _ = self._along(m4, 0.0, (1.0, 1.0, 0.0), t, log_i2, 0.0, vdd, state == ON, "VSG4")
        vb = vdd - vsg4

        # Pass device M2 at I2 sets node A, and R1b and R1a take its source current
        vout, va, source_m2 = self._output(vb, 0.0, over, log_i2, p["R1a"] + p["R1b"], t, vdd, state)
        vg1 = source_m2 * p["R1a"]

        # Upper mirror output M3 with its source degenerated by R2: the drop x = IS(M3)·R2 is also its VBS, and
        # we solve for ln(x), because x runs over decades with the current
        r2 = p["R2"]
        top = numpy.minimum(numpy.minimum(vsg4, _positive(vdd - va)), vsb_max)

        with numpy.errstate(divide="ignore"):
            log_top = numpy.log(top)
        wide = (state == ON) & (top > 0)
        log_drop, under, over = numpy.full(size, numpy.nan), numpy.zeros(size, dtype=bool), numpy.zeros(size, dtype=bool)
        which = numpy.flatnonzero(wide)
        if len(which):
            count = len(which)
            found, states = self.tables.degenerate(
                numpy.full(count, m3.table), numpy.zeros(count),
                numpy.column_stack([vsg4[which], vdd[which] - va[which], numpy.zeros(count)]),
                numpy.tile([-1.0, -1.0, 1.0], (count, 1)), t[which], numpy.log(r2[which]) + m3.log_units,
                numpy.full(count, math.log(NANOVOLT * 1e-3)), log_top[which], STEPS, RESIDUAL, WIDTH)
            if (states & reader.UNSETTLED).any():
                raise MethodError(f"the search for the drop on R2 did not converge in {STEPS} steps")
            log_drop[which] = found
            under[which] = (states & reader.ROOT_BELOW) > 0
            over[which] = (states & reader.ROOT_ABOVE) > 0
        state[over | ((state == ON) & ~wide)] = OUTSIDE
        drop = numpy.exp(log_drop)
        on = numpy.flatnonzero(state == ON)
        i_m3 = numpy.full(size, numpy.nan)
        i_m3[on] = self._current(m3, _positive(vsg4[on] - drop[on]), _positive(vdd[on] - drop[on] - va[on]), drop[on],
                                 t[on])

        # Start-up, and M1 sinking the left branch at node A
        inject, source_ms1 = (numpy.full(size, numpy.nan) for _ in range(2))
        inject[on], _, _, source_ms1[on] = self._startup(va, vdd, t, on)
        i1 = i_m3 + source_ms1
        with numpy.errstate(invalid="ignore", divide="ignore"):
            residual[on] = numpy.log(i1[on]) - numpy.log(self._current(m1, vg1[on], va[on], 0.0, t[on]))
            unknowns[on] = numpy.column_stack([log_i2, vsg4, va - vout, vout, log_drop, _logit(inject, vdd)])[on]
        return residual, state, unknowns

    def scan(self, parameters):
        """The on state of each point by a scan of I2, as brackets of ln(I2) with the unknowns at their upper
        ends, the number of stable crossings and the reason for each point that has none.

        The zero-current state also satisfies both loops, and without a working start-up a second stable state
        sits at leakage currents. We scan I2 from 1 fA to 1 mA in half decades and evaluate the loop residual:
        the current that the left branch drives into node A against the current that the devices under A take
        at the voltage that M2 needs for I2. Where the residual turns from positive to negative, node A would
        rise below and fall above, so the state there is stable. Where the residual is still positive at the
        last current that the right branch can carry or that the tables hold, we first take Newton's steps from
        that current towards the edge, and where they find no stable crossing we look again in eighths of that
        interval, down to a few parts in 1e13 of I2. The on state is the stable crossing of the highest
        current. No stable crossing means no on state.
        """
        evaluate = self._widlar_peaking_scan if self.stack else self._wilson_widlar_scan
        temperatures_c, supplies = parameters["temperature_c"], parameters["vdd"]
        count = len(temperatures_c)
        grid = numpy.linspace(math.log(SCAN_A[0]), math.log(SCAN_A[1]), SCAN_STEPS + 1)
        rows = numpy.tile(grid, (count, 1))
        pending = numpy.arange(count)
        brackets = numpy.full((count, 2), numpy.nan)
        starts = numpy.full((count, self.size), numpy.nan)
        stable = numpy.zeros(count, dtype=int)
        edges = numpy.full(count, ON)
        carried = numpy.zeros(count, dtype=bool)
        for level in range(CLOSER + 1):
            if not len(pending):
                break
            scan = {name: numpy.repeat(values[pending], rows.shape[1]) for name, values in parameters.items()}
            residual, state, unknowns = evaluate(rows.ravel(), scan)
            residual = residual.reshape(rows.shape)
            state = state.reshape(rows.shape)
            unknowns = unknowns.reshape(rows.shape + (-1,))
            if not level:
                carried[pending] = (state == ON).any(axis=1)
            following = {}
            for place, index in enumerate(pending):
                found, crossing, edge = _look(residual[place], state[place])
                stable[index] += found
                if edge is not None:
                    edges[index] = state[place, edge + 1]
                    following[index] = place, edge
                    continue
                edges[index] = ON
                if crossing is not None:
                    brackets[index] = rows[place, crossing], rows[place, crossing + 1]
                    starts[index] = unknowns[place, crossing + 1]

                    # Where the lower side has a state too, start at the secant of the residual
                    below, above = residual[place, crossing:crossing + 2]
                    if numpy.isfinite(unknowns[place, crossing]).all() and numpy.isfinite(below):
                        share = below / (below - above)
                        starts[index] = unknowns[place, crossing] + share * (unknowns[place, crossing + 1]
                                                                             - unknowns[place, crossing])

            # Before looking closer at an edge, Newton's steps from its rising side, which most often reach the
            # crossing that the closer looks would find
            ready = [index for index, (place, edge) in following.items()
                     if numpy.isfinite(unknowns[place, edge]).all()]
            if ready:
                ends = numpy.array([rows[following[index][0], following[index][1] + numpy.arange(2)]
                                    for index in ready])
                inside = {name: values[ready] for name, values in parameters.items()}
                solved, converged, _, _ = self._newton([unknowns[following[index]] for index in ready], ends[:, 0],
                                                       ends[:, 1], inside)
                for place, index in enumerate(ready):
                    if converged[place]:
                        brackets[index] = ends[place]
                        starts[index] = solved[place]
                        stable[index] += 1
                        edges[index] = ON
                        del following[index]
            pending = numpy.array(list(following), dtype=int)
            rows = numpy.array([numpy.linspace(rows[place, edge], rows[place, edge + 1], CLOSER_POINTS)
                                for place, edge in following.values()]).reshape(len(pending), CLOSER_POINTS)

        reasons = [None] * count
        for index in range(count):
            if numpy.isfinite(brackets[index, 0]):
                continue
            where = _where(temperatures_c[index], supplies[index])
            if not carried[index]:
                reasons[index] = (f"no on state {where}: the right branch carries no current above the leakage "
                                  f"of M2 within this supply")
            elif edges[index] == OUTSIDE:
                reasons[index] = f"the on state {where} lies where a bias of the loop leaves the tables"
            elif edges[index] == ABOVE:
                reasons[index] = (f"out of regulation {where}: the loop wants more current than the right branch "
                                  f"can carry at this supply")
            else:
                reasons[index] = (f"no on state {where}: the left branch never carries enough current to hold "
                                  f"node A where M2 needs it, so only the zero-current state is left")
        return brackets, starts, stable, reasons

    # Both loops at once

    def _widlar_peaking_wiring(self):
        U, S3, G2, VO, Z = range(5)
        diodes = range(5, 5 + len(self.stack))
        VDD = diodes.stop
        m = self.devices
        stack = {VO: 1.0, G2: 1.0, **{column: -1.0 for column in diodes}}
        node_a = {G2: 1.0, VO: 1.0}
        below_a = {G2: -1.0, VO: -1.0, VDD: 1.0}
        injector = {Z: "rate", G2: -1.0, VO: -1.0, VDD: "share"}
        drain2 = {S3: -1.0, VO: -1.0, VDD: 1.0}
        rows = [
            (m["M3"], "drain", False, ({S3: 1.0}, {U: "-drop", S3: 1.0}, {})),
            (m["M2"], "drain", False, ({G2: 1.0}, drain2, {VO: 1.0})),
            (m["M2"], "bulk", False, ({G2: 1.0}, drain2, {VO: 1.0})),
            (m["MS2"], "drain", False, (node_a, {Z: "rate", VDD: "share"}, {})),
            (m["MS3"], "drain", False, ({VDD: 1.0}, {Z: "-rate", VDD: "rest"}, {})),
            (m["M4"], "drain", False, ({U: "-drop", S3: 1.0}, below_a, {})),
            (m["MS1"], "drain", True, (injector, below_a, node_a)),
            (m["MS1"], "bulk", True, (injector, below_a, node_a))]

        # The VSB of each diode is the sum of the VGS of the diodes below it, and M1's the sum of them all
        for place, ((name, _), column) in enumerate(zip(self.stack, diodes)):
            rows.append((m[name], "drain", False, ({column: 1.0}, {column: 1.0},
                                                   {lower: 1.0 for lower in diodes[:place]})))
        rows.append((m["M1"], "drain", False, (stack, stack, {column: 1.0 for column in diodes})))
        return _Wiring(rows, VDD + 1)

    def _widlar_peaking_system(self, x, p, report=False, levels=None):
        """The residuals of the Widlar-peaking sensor's equations, in either form, and their Jacobian at the
        unknowns x = (ln I2, VSG3, VGS2, VOUT, z of INJECT, then the VGS of each diode under M1 from VSS up),
        with a mask of the points where the unknowns leave the devices' ranges or the tables, and the reads. The
        diodes' unknowns are VN5 and VGS6 in the sensor and VN5 alone in the thesis' two-diode form. The first
        residual is the loop residual of the scan, and the rest hold each node where its devices carry their
        currents. The Jacobian's last column is the derivative on VDD. With report, it returns the state at x
        from the reads levels instead."""
        u, vsg3, vgs2, vout, z, *gates = x.T
        t, vdd, r1, r4 = p["temperature_c"], p["vdd"], p["R1"], p["R4"]
        i2 = numpy.exp(u)
        drop = i2 * r4
        vsd3 = vsg3 - drop
        ve = vdd - vsg3
        va = vout + vgs2
        drains = [gates[0]]
        for gate in gates[1:]:
            drains.append(drains[-1] + gate)
        vgs1 = va - drains[-1]
        inject, top, rate = _logistic(z, vdd)
        zero = numpy.zeros(len(u))
        vgs = numpy.array([vsg3, vgs2, vgs2, va, vdd, vsd3, inject - va, inject - va, *gates, vgs1])
        vds = numpy.array([vsd3, ve - vout, ve - vout, inject, top, vdd - va, vdd - va, vdd - va, *gates, vgs1])
        vsb = numpy.array([zero, vout, vout, zero, zero, zero, va, va, zero, *drains])
        if report:
            l3, l2, b2, ls2, ls3, l4, ls1, bs1 = levels[:8]
            source_m2 = numpy.exp(l2) - numpy.exp(b2)
            i_m4 = numpy.exp(l4)
            i_ms1 = numpy.exp(ls1)
            source_ms1 = i_ms1 - numpy.exp(bs1)
            i_ms3 = numpy.exp(ls3)
            i1 = i_m4 + source_ms1
            nodes = {"VDD": vdd, "VOUT": source_m2 * r1, "A": va, "E": ve, "D": ve + drop,
                     **{node: drain for (_, node), drain in zip(self.stack, drains)}, "INJECT": inject}
            currents = {"M1": i1, **{name: i1 for name, _ in self.stack}, "M2": i2, "M3": i2, "M4": i_m4,
                        "MS1": i_ms1, "MS2": i_ms3, "MS3": i_ms3}
            sources = {"M2": source_m2, "MS1": source_ms1}
            return nodes, currents, sources, i1, i2, i2 + i_m4 + i_ms3 + i_ms1
        levels, rates, outside = self.wiring.read(self, vgs, vds, vsb, t, {"drop": drop, "rate": rate,
                                                                            "share": inject / vdd, "rest": top / vdd})
        l3, l2, b2, ls2, ls3, l4, ls1, bs1, *diodes, l1 = levels
        r3, r2, q2, rs2, rs3, r4_, rs1, qs1, *diode_rates, r1_ = rates

        # Currents that add up, in logarithms with their derivatives
        currents = numpy.exp(levels)
        shares = currents[..., None] * rates
        with numpy.errstate(divide="ignore", invalid="ignore"):
            source2 = currents[1] - currents[2]
            i1 = currents[5] + currents[6] - currents[7]
            log_source2, log_i1 = numpy.log(source2), numpy.log(i1)
            source2_rate = (shares[1] - shares[2]) / source2[:, None]
            i1_rate = (shares[5] + shares[6] - shares[7]) / i1[:, None]
            ranges = numpy.array([vsd3, ve - vout, vdd - va, vgs2, vout, *gates, vgs1, source2, i1])
        invalid = outside | ~(ranges.min(axis=0) > 0) | ~numpy.isfinite(levels).all(axis=0)

        with numpy.errstate(divide="ignore", invalid="ignore"):
            residuals = numpy.column_stack([log_i1 - l1, l3 - u, l2 - u, numpy.log(vout / r1) - log_source2,
                                            ls2 - ls3, *(level - log_i1 for level in diodes)])
            jacobian = numpy.stack([i1_rate - r1_, r3, r2, -source2_rate, rs2 - rs3,
                                    *(rate - i1_rate for rate in diode_rates)], axis=1)
        jacobian[:, 1:3, 0] -= 1
        jacobian[:, 3, 3] += 1 / vout
        return residuals, jacobian, invalid, levels

    def _wilson_widlar_wiring(self):
        U, S4, G2, VO, W, Z, VDD = range(7)
        m = self.devices
        node_a = {G2: 1.0, VO: 1.0}
        below_a = {G2: -1.0, VO: -1.0, VDD: 1.0}
        injector = {Z: "rate", G2: -1.0, VO: -1.0, VDD: "share"}
        drain2 = {S4: -1.0, VO: -1.0, VDD: 1.0}
        degenerated = ({S4: 1.0, W: "-drop"}, {W: "-drop", G2: -1.0, VO: -1.0, VDD: 1.0}, {W: "drop"})
        return _Wiring([
            (m["M4"], "drain", False, ({S4: 1.0}, {S4: 1.0}, {})),
            (m["M2"], "drain", False, ({G2: 1.0}, drain2, {VO: 1.0})),
            (m["M2"], "bulk", False, ({G2: 1.0}, drain2, {VO: 1.0})),
            (m["M3"], "drain", False, degenerated),
            (m["M3"], "bulk", False, degenerated),
            (m["MS2"], "drain", False, (node_a, {Z: "rate", VDD: "share"}, {})),
            (m["MS3"], "drain", False, ({VDD: 1.0}, {Z: "-rate", VDD: "rest"}, {})),
            (m["MS1"], "drain", True, (injector, below_a, node_a)),
            (m["MS1"], "bulk", True, (injector, below_a, node_a)),
            (m["M1"], "drain", False, ({VO: "tap"}, node_a, {}))], 7)

    def _wilson_widlar_system(self, x, p, report=False, levels=None):
        """The residuals of the Wilson-Widlar sensor's equations and their Jacobian at the unknowns
        x = (ln I2, VSG4, VGS2, VOUT, ln of the drop on R2, z of INJECT), with a mask of the points where the
        unknowns leave the devices' ranges or the tables, and the reads, as _widlar_peaking_system."""
        u, vsg4, vgs2, vout, log_drop, z = x.T
        t, vdd = p["temperature_c"], p["vdd"]
        r1a, r1b, r2 = p["R1a"], p["R1b"], p["R2"]
        i2 = numpy.exp(u)
        drop = numpy.exp(log_drop)
        vb = vdd - vsg4
        va = vout + vgs2
        tap = r1a / (r1a + r1b)
        vg1 = vout * tap
        vsg3 = vsg4 - drop
        vsd3 = vdd - drop - va
        inject, top, rate = _logistic(z, vdd)
        zero = numpy.zeros(len(u))
        vgs = numpy.array([vsg4, vgs2, vgs2, vsg3, vsg3, va, vdd, inject - va, inject - va, vg1])
        vds = numpy.array([vsg4, vb - vout, vb - vout, vsd3, vsd3, inject, top, vdd - va, vdd - va, va])
        vsb = numpy.array([zero, vout, vout, drop, drop, zero, zero, va, va, zero])
        if report:
            l4, l2, b2, l3, b3, ls2, ls3, ls1, bs1, l1 = levels
            source_m2 = numpy.exp(l2) - numpy.exp(b2)
            i_m3 = numpy.exp(l3)
            i_ms1 = numpy.exp(ls1)
            source_ms1 = i_ms1 - numpy.exp(bs1)
            i_ms3 = numpy.exp(ls3)
            i1 = i_m3 + source_ms1
            nodes = {"VDD": vdd, "VOUT": source_m2 * (r1a + r1b), "A": va, "B": vb, "G1": source_m2 * r1a,
                     "S3": vdd - drop, "INJECT": inject}
            currents = {"M1": i1, "M2": i2, "M3": i_m3, "M4": i2, "MS1": i_ms1, "MS2": i_ms3, "MS3": i_ms3}
            sources = {"M2": source_m2, "M3": drop / r2, "MS1": source_ms1}
            return nodes, currents, sources, i1, i2, i2 + i_m3 + i_ms3 + i_ms1
        levels, rates, outside = self.wiring.read(self, vgs, vds, vsb, t, {"drop": drop, "rate": rate, "tap": tap,
                                                                            "share": inject / vdd, "rest": top / vdd})
        l4, l2, b2, l3, b3, ls2, ls3, ls1, bs1, l1 = levels
        r4_, r2_, q2, r3, q3, rs2, rs3, rs1, qs1, r1_ = rates

        # Currents that add up, in logarithms with their derivatives
        currents = numpy.exp(levels)
        shares = currents[..., None] * rates
        with numpy.errstate(divide="ignore", invalid="ignore"):
            source2 = currents[1] - currents[2]
            source3 = currents[3] - currents[4]
            i1 = currents[3] + currents[7] - currents[8]
            log_source2, log_source3, log_i1 = numpy.log(source2), numpy.log(source3), numpy.log(i1)
            source2_rate = (shares[1] - shares[2]) / source2[:, None]
            source3_rate = (shares[3] - shares[4]) / source3[:, None]
            i1_rate = (shares[3] + shares[7] - shares[8]) / i1[:, None]
            ranges = numpy.array([vb - vout, vsg3, vsd3, vdd - va, vgs2, vout, source2, source3, i1])
        invalid = outside | ~(ranges.min(axis=0) > 0) | ~numpy.isfinite(levels).all(axis=0)

        with numpy.errstate(divide="ignore", invalid="ignore"):
            residuals = numpy.column_stack([
                log_i1 - l1, l4 - u, l2 - u, numpy.log(vout / (r1a + r1b)) - log_source2,
                log_drop - numpy.log(r2) - log_source3, ls2 - ls3])
            jacobian = numpy.stack([i1_rate - r1_, r4_, r2_, -source2_rate, -source3_rate, rs2 - rs3], axis=1)
        jacobian[:, 1:3, 0] -= 1
        jacobian[:, 3, 3] += 1 / vout
        jacobian[:, 4, 4] += 1
        return residuals, jacobian, invalid, levels

    def _unknowns(self, point):
        """The unknowns of the system at a solved OperatingPoint."""
        nodes = point.nodes
        if self.stack:
            drains = [nodes[node] for _, node in self.stack]
            return numpy.array([math.log(point.i2), point.vdd - nodes["E"], nodes["A"] - nodes["VOUT"],
                                nodes["VOUT"], float(_logit(nodes["INJECT"], point.vdd)), drains[0],
                                *(upper - lower for lower, upper in zip(drains, drains[1:]))])
        return numpy.array([math.log(point.i2), point.vdd - nodes["B"], nodes["A"] - nodes["VOUT"], nodes["VOUT"],
                            math.log(point.vdd - nodes["S3"]), float(_logit(nodes["INJECT"], point.vdd))])

    def _newton(self, x, low, high, parameters, settle=False, tolerance=RESIDUAL):
        """The on state of each point by guarded Newton steps from the unknowns x, within the bracket (low, high)
        of ln(I2). Returns the unknowns, a mask of the points whose equations hold within tolerance, and for each
        point the reads and the Jacobian there.

        Each step reads every device of every active point once. Where the unknowns left the devices' ranges or
        the tables, the step is halved back towards the last good state. Once the equations other than the loop
        residual hold, the residual's sign says on which side of the on state ln(I2) lies, so the bracket
        narrows. A step that would leave the bracket, or with an open side would change ln(I2) by more than
        U_STEP, is replaced by a halving of the bracket or a step of U_STEP, and the other unknowns follow along
        the tangent. A solution counts only where it is a stable crossing, with the residual falling in ln(I2).
        Where rounding in the tables keeps the equations from holding to RESIDUAL, which happens within parts in
        1e9 of the edge of the right branch, a point with settle set counts as solved once the other equations
        nearly hold and its steps are below SETTLED or its bracket is narrower than WIDTH. Only a bracket from
        the scan may settle, because near that edge the loop residual's own sign is lost in the rounding.
        """
        x = numpy.array(x, dtype=float)
        count, size = x.shape
        low = numpy.broadcast_to(numpy.asarray(low, dtype=float), (count,)).copy()
        high = numpy.broadcast_to(numpy.asarray(high, dtype=float), (count,)).copy()
        settle = numpy.broadcast_to(numpy.asarray(settle, dtype=bool), (count,))
        good = numpy.full((count, size), numpy.nan)
        reads = numpy.full((count, len(self.wiring.rows)), numpy.nan)
        slopes = numpy.full((count, size, size + 1), numpy.nan)
        step = numpy.zeros((count, size))
        halvings = numpy.zeros(count, dtype=int)
        converged = numpy.zeros(count, dtype=bool)
        active = numpy.arange(count)
        for _ in range(NEWTON_STEPS):
            if not len(active):
                break
            subset = parameters if len(active) == count else {name: values[active]
                                                              for name, values in parameters.items()}
            residuals, jacobian, invalid, levels = self.system(x[active], subset)

            # Back off a step that left the devices' ranges or the tables
            if invalid.any():
                backable = invalid & numpy.isfinite(good[active, 0]) & (halvings[active] < HALVINGS)
                back = active[backable]
                step[back] *= 0.5
                halvings[back] += 1
                x[back] = good[back] + step[back]
                lost = active[invalid & ~backable]
                points = active[~invalid]
                residuals, jacobian, levels = residuals[~invalid], jacobian[~invalid], levels[:, ~invalid]
            else:
                lost = active[:0]
                points = active
            good[points] = x[points]
            reads[points] = levels.T
            slopes[points] = jacobian
            jacobian = jacobian[..., :size]
            halvings[points] = 0

            with numpy.errstate(invalid="ignore", divide="ignore", over="ignore"):
                # The loop residual and its slope once the other equations hold at this ln(I2)
                inner = _solve(jacobian[:, 1:, 1:], numpy.concatenate([residuals[:, 1:, None],
                                                                         jacobian[:, 1:, :1]], axis=2))
                reduced = residuals[:, 0] - numpy.einsum("ij,ij->i", jacobian[:, 0, 1:], inner[..., 0])
                slope = jacobian[:, 0, 0] - numpy.einsum("ij,ij->i", jacobian[:, 0, 1:], inner[..., 1])

                # Narrow the bracket where the other equations nearly hold
                now = x[points, 0]
                near = numpy.abs(residuals[:, 1:]).max(axis=1) <= INNER
                below = numpy.where(near & (reduced > 0), numpy.maximum(low[points], now), low[points])
                above = numpy.where(near & (reduced < 0), numpy.minimum(high[points], now), high[points])
                low[points], high[points] = below, above

                # Newton's step on ln(I2), inside a closed bracket, or by at most U_STEP and half way to a known
                # side, with the other unknowns following along the tangent
                target = now - reduced / slope
                guarded = numpy.clip(target, now - U_STEP, now + U_STEP)
                guarded = numpy.where(guarded <= below, 0.5 * (now + below), guarded)
                guarded = numpy.where(guarded >= above, 0.5 * (now + above), guarded)
                inside = (target > below) & (target < above)
                closed = numpy.isfinite(below) & numpy.isfinite(above)
                move = numpy.where(closed, numpy.where(inside, target, 0.5 * (below + above)), guarded) - now
                delta = numpy.column_stack([move, -inner[..., 0] - inner[..., 1] * move[:, None]])

                # Solved where the equations hold, or where they may settle, nearly hold and the step or the
                # bracket is below the rounding of the tables
                small = (numpy.abs(delta) <= SETTLED * numpy.maximum(1, numpy.abs(x[points]))).all(axis=1)
                narrow = above - below <= WIDTH * numpy.maximum(1, numpy.abs(now))
                solved = (numpy.abs(residuals).max(axis=1) <= tolerance) | (near & settle[points] & (small | narrow))
                converged[points[solved & (slope < 0)]] = True
            stuck = ~numpy.isfinite(delta).all(axis=1) | (below >= above)
            step[points] = delta
            x[points] += delta

            # Points that converged, that cannot go on or that never had a good state leave the steps
            ended = numpy.zeros(count, dtype=bool)
            ended[points[solved | stuck]] = True
            ended[lost] = True
            active = active[~ended[active]]
        return good, converged, reads, slopes

    def _states(self, x, levels, parameters, temperatures_c, supplies, stable):
        """OperatingPoints of solved unknowns, from the reads there."""
        nodes, currents, sources, i1, i2, idd = self.system(x, parameters, report=True, levels=levels.T)
        points = []
        for place in range(len(x)):
            values = [group[name][place] for group in (nodes, currents, sources) for name in group]
            if not numpy.isfinite(values).all():
                points.append(f"the on state {_where(temperatures_c[place], supplies[place])} could not be "
                              f"evaluated in the tables")
                continue
            points.append(OperatingPoint(
                self.cell, self.corner, float(temperatures_c[place]), float(supplies[place]),
                float(nodes["VOUT"][place]), float(i1[place]), float(i2[place]), float(idd[place]),
                {"VSS": 0.0, **{name: float(value[place]) for name, value in nodes.items()}},
                {name: float(value[place]) for name, value in currents.items()},
                {name: float(value[place]) for name, value in sources.items()},
                {name: float(parameters[name][place]) for name in self.resistors},
                stable[place]))
        return points

    # The on state

    def solve(self, temperatures_c, supplies, start=None):
        """The on state at each pair of temperature and supply. Returns one OperatingPoint or one reason text
        for each, in order.

        Without start, the point nearest 27 C and 3.3 V is scanned (see scan), and the others start from its
        state. start may be a solved OperatingPoint, or one for each point, to start every point from instead.
        A point that does not converge from its start is scanned. stable_states of a scanned point counts the
        stable crossings that its scan found, and is None for a point solved from a start.
        """
        temperatures_c = numpy.asarray(temperatures_c, dtype=float)
        supplies = numpy.asarray(supplies, dtype=float)
        count = len(temperatures_c)
        parameters = {"temperature_c": temperatures_c, "vdd": supplies}
        for name in self.resistors:
            parameters[name] = self.resistance(name, temperatures_c)
        results = [None] * count
        unknowns = numpy.full((count, self.size), numpy.nan)
        reads = numpy.full((count, len(self.wiring.rows)), numpy.nan)
        stable = [None] * count

        def scanned(which):
            subset = {name: values[which] for name, values in parameters.items()}
            brackets, starts, crossings, reasons = self.scan(subset)
            for place, index in enumerate(which):
                stable[index] = int(crossings[place])
                if reasons[place] is not None:
                    results[index] = reasons[place]
            return brackets, starts, numpy.array([reason is None for reason in reasons], dtype=bool)

        def refined(which, starts, low, high, settle=False):
            subset = {name: values[which] for name, values in parameters.items()}
            solved, converged, levels, _ = self._newton(starts, low, high, subset, settle)
            unknowns[which[converged]] = solved[converged]
            reads[which[converged]] = levels[converged]
            return converged

        def lost(index):
            return (f"the on state {_where(temperatures_c[index], supplies[index])} could not be evaluated in "
                    f"the tables")

        if start is None and count:
            # The anchor from its scan, first to within CLOSE, and then every point together, the others from
            # the anchor's state moved along its tangent in VDD
            distance = numpy.abs(temperatures_c - REFERENCE_C) / 165 + numpy.abs(supplies - NOMINAL_VDD) / 2.1
            anchor = int(numpy.argmin(distance))
            brackets, starts, found = scanned(numpy.array([anchor]))
            order = numpy.array([anchor] + [index for index in range(count) if index != anchor], dtype=int)
            failed = order[1:]
            if found[0]:
                subset = {name: values[order[:1]] for name, values in parameters.items()}
                close, near, _, slopes = self._newton(starts, brackets[:, 0], brackets[:, 1], subset, True, CLOSE)
                if near[0]:
                    with numpy.errstate(invalid="ignore", divide="ignore", over="ignore"):
                        tangent = _solve(slopes[:, :, :-1], -slopes[:, :, -1])[0]
                    starts = close + numpy.outer(supplies[order] - supplies[anchor], numpy.nan_to_num(tangent))
                    low = numpy.full(count, -numpy.inf)
                    high = numpy.full(count, numpy.inf)
                    low[0], high[0] = brackets[0]
                    converged = refined(order, starts, low, high, settle=numpy.arange(count) == 0)
                    failed = order[1:][~converged[1:]]
                    if not converged[0]:
                        results[anchor] = lost(anchor)
                else:
                    results[anchor] = lost(anchor)
        elif count:
            if isinstance(start, OperatingPoint):
                start = [start] * count
            if len(start) != count:
                raise MethodError(f"{len(start)} starts were given for {count} points")
            starts = numpy.array([self._unknowns(point) for point in start])
            converged = refined(numpy.arange(count), starts, -numpy.inf, numpy.inf)
            failed = numpy.flatnonzero(~converged)
        else:
            failed = numpy.array([], dtype=int)

        # A scan where Newton's steps failed
        if len(failed):
            failed = numpy.sort(failed)
            brackets, starts, found = scanned(failed)
            if found.any():
                converged = refined(failed[found], starts[found], brackets[found, 0], brackets[found, 1],
                                    settle=True)
                for index in failed[found][~converged]:
                    results[index] = lost(index)

        solved = numpy.array([results[index] is None for index in range(count)], dtype=bool)
        if solved.any():
            which = numpy.flatnonzero(solved)
            subset = {name: values[which] for name, values in parameters.items()}
            states = self._states(unknowns[which], reads[which], subset, temperatures_c[which], supplies[which],
                                  [stable[index] for index in which])
            for index, state in zip(which, states):
                results[index] = state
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
        """Operating points that must exist: the first point without an on state fails with its reason, and so
        does a set of points of which none has one."""
        temperatures_c, supplies = self.check(temperatures_c, supplies)
        results = self.solve(temperatures_c, supplies)
        missing = [result for result in results if isinstance(result, str)]
        if missing and len(missing) == len(results) > 1:
            raise MethodError(f"{self.design.path} at {self.corner}: no point of the {len(results)} has an on "
                              f"state; the first: {missing[0]}")
        if missing:
            raise MethodError(f"{self.design.path} at {self.corner}: {missing[0]}")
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
        """VOUT at -40 and 125 C for VDD from 3.3 V downwards in 10 mV steps, with vddmin_v of the vddmin bench.

        The sweep stops at the first supply where the slope leaves the 2 % band or where the loop has no on
        state at either temperature, since no lower supply can change vddmin_v. Each block of CHUNK supplies
        starts from the lowest supply solved so far. A supply that does not converge from there is scanned,
        and one without an on state, or where a bias of the on state leaves the tables, counts as outside the
        band.
        """
        self.check(VDDMIN_C, (VDDMIN_VDD[0], VDDMIN_VDD[-1]))
        supplies, cold, hot, reasons = [], [], [], []
        latest = None
        reference = None
        position = 0
        while position < len(VDDMIN_VDD):
            block = VDDMIN_VDD[position:position + CHUNK]
            temperatures = [VDDMIN_C[0]] * len(block) + [VDDMIN_C[1]] * len(block)
            if latest is None:
                results = self.solve(temperatures, list(block) * 2)
            else:
                results = self.solve(temperatures, list(block) * 2,
                                     start=[latest[0]] * len(block) + [latest[1]] * len(block))
            for place, vdd in enumerate(block):
                pair = results[place], results[len(block) + place]
                supplies.append(vdd)
                cold.append(None if isinstance(pair[0], str) else pair[0].vout)
                hot.append(None if isinstance(pair[1], str) else pair[1].vout)
                reasons.extend(result for result in pair if isinstance(result, str))
                if cold[-1] is None or hot[-1] is None:
                    if reference is None:
                        raise MethodError(f"{self.design.path} at {self.corner}: {reasons[0]}")
                    return SupplySweep(tuple(supplies), tuple(cold), tuple(hot), tuple(reasons),
                                       minimum_supply(supplies, cold, hot))
                slope = (hot[-1] - cold[-1]) / (VDDMIN_C[1] - VDDMIN_C[0])
                if reference is None:
                    reference = slope
                elif abs(slope / reference - 1) > SLOPE_TOLERANCE:
                    return SupplySweep(tuple(supplies), tuple(cold), tuple(hot), tuple(reasons),
                                       minimum_supply(supplies, cold, hot))
                latest = pair
            position += len(block)
        return SupplySweep(tuple(supplies), tuple(cold), tuple(hot), tuple(reasons),
                           minimum_supply(supplies, cold, hot))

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
    too. The on state is the stable solution of the highest I2, found by a scan of I2, as Sensor.scan
    describes. resistances overrides R1 or R4 in ohms at 27 C (see Sensor).
    """
    sensor = Sensor(design, "widlar_peaking", corner, tables, coefficients, resistances)
    return sensor.points([temperature_c], [vdd])[0]


def widlar_peaking_two_diode(design, corner, temperature_c, vdd=NOMINAL_VDD, *, tables=TABLES,
                             coefficients=COEFFICIENTS, resistances=None):
    """The on state of the thesis' two-diode form of the Widlar-peaking sensor at one corner, temperature and
    supply. It is solved as widlar_peaking, with M1 on M5 alone, so that M1's source sits at N5 with its body
    effect. resistances overrides R1 or R4 in ohms at 27 C (see Sensor)."""
    sensor = Sensor(design, "widlar_peaking_two_diode", corner, tables, coefficients, resistances)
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

import dataclasses
import math

import numpy

from ..fit.grid import REFERENCE_C
from ..method import MethodError
from ..method import loop
from .budgets import SizingError

# The slope and its derivative are taken at the middle of the range from a cubic through the whole temperature
# sweep. A central difference over 2.5 C would take the second derivative of the tables' cubic interpolation in
# temperature, which is noisy within each 5 C cell.
MIDDLE_C = 42.5
ENDS = (loop.SWEEP_C[0], MIDDLE_C, loop.SWEEP_C[-1])

# Search for R1 and R4: a grid of starts, then damped Newton steps with a forward-difference Jacobian
GRID_R1 = tuple(float(value) for value in numpy.geomspace(3e5, 3e7, 5))
GRID_R4 = tuple(float(value) for value in numpy.geomspace(1e5, 2e7, 6))
NEWTON_STEPS = 15
DIFFERENCE = 1e-3
HALVINGS = 6
LARGEST_STEP = 0.7
SOLVED = 1e-5
STARTS = 2

# dQ/dT is compared with the slope target over this span of temperature, so that both residuals are of one size
CURVATURE_SPAN_K = 100.0


@dataclasses.dataclass(frozen=True)
class Slope:
    """VOUT at the middle temperature, Q = dVOUT/dT there in V/K and dQ/dT in V/K^2."""
    vout: float
    q: float
    dq_dt: float


def slope(sensor):
    """Slope and its derivative at MIDDLE_C from the temperature sweep at 3.3 V. Fails where a point of the sweep
    has no on state."""
    sweep = sensor.temperature_sweep()
    offsets = numpy.array(sweep.temperatures_c) - MIDDLE_C
    cubic = numpy.polynomial.polynomial.polyfit(offsets, sweep.vout, 3)
    return Slope(float(cubic[0]), float(cubic[1]), float(2 * cubic[2])), sweep


@dataclasses.dataclass(frozen=True)
class Resistors:
    """R1 and R4 in ohms at 27 C, with the slope there and the residuals that the search left."""
    r1: float
    r4: float
    slope: Slope
    residual: float


def _residual(design, corner, target_v_k, logs, tables, coefficients):
    r1, r4 = (math.exp(value) for value in logs)
    sensor = loop.Sensor(design, design.cell, corner, tables, coefficients, {"R1": r1, "R4": r4})

    # Both ends and the middle first, where a sweep without a state most often fails, because each point
    # without a state costs a scan
    if any(isinstance(point, str) for point in sensor.solve(ENDS, [loop.NOMINAL_VDD] * len(ENDS))):
        raise MethodError(f"no on state at {ENDS} C")
    found, _ = slope(sensor)
    return numpy.array([found.q / target_v_k - 1, found.dq_dt * CURVATURE_SPAN_K / abs(target_v_k)]), found


def solve_resistors(design, target_mv_c, corner="tt", tables=loop.TABLES, coefficients=loop.COEFFICIENTS):
    """R1 and R4 for which the slope at MIDDLE_C is -target_mv_c and dQ/dT = 0 there, at one corner. The other
    devices come from design, whose resistors give the type and width of R1 and R4. Fails with its reason where
    no start of the grid leads to a root."""
    target = -abs(target_mv_c) * 1e-3

    def evaluate(logs):
        try:
            return _residual(design, corner, target, logs, tables, coefficients)
        except MethodError:
            return None, None

    # Starts, screened on three temperatures, since a full sweep where the loop has no state costs a scan a point
    starts = []
    half = (ENDS[2] - ENDS[0]) / 2
    for r1 in GRID_R1:
        for r4 in GRID_R4:
            sensor = loop.Sensor(design, design.cell, corner, tables, coefficients, {"R1": r1, "R4": r4})
            points = sensor.solve(ENDS, [loop.NOMINAL_VDD] * 3)
            if any(isinstance(point, str) for point in points):
                continue
            cold, middle, hot = (point.vout for point in points)
            residual = numpy.array([(hot - cold) / (2 * half) / target - 1,
                                    (hot - 2 * middle + cold) / half ** 2 * CURVATURE_SPAN_K / abs(target)])
            starts.append((float(numpy.abs(residual).max()), tuple(numpy.log([r1, r4]))))
    grid = (f"no pair of R1 from {GRID_R1[0]:.3g} to {GRID_R1[-1]:.3g} ohm and R4 from {GRID_R4[0]:.3g} to "
            f"{GRID_R4[-1]:.3g} ohm")
    if not starts:
        raise SizingError(f"{design.path}: {grid} has an on state at {', '.join(f'{value:g}' for value in ENDS)} C "
                          f"at {corner}")
    starts.sort()

    closest = math.inf
    for _, logs in starts[:STARTS]:
        found, size = _newton(evaluate, numpy.array(logs))
        closest = min(closest, size)
        if found is not None:
            return found
    if closest == math.inf:
        raise SizingError(f"{design.path}: {grid} has an on state at every temperature of the sweep at {corner}")
    raise SizingError(f"{design.path}: no root of the slope target of {abs(target_mv_c):g} mV/C and dQ/dT = 0 at "
                      f"{MIDDLE_C:g} C at {corner}; the closest pair left a residual of {closest:.3g}")


def _newton(evaluate, logs):
    """Damped Newton steps on (ln R1, ln R4) from logs. Returns the Resistors found, or None, with the smallest
    residual reached. Gives up once a step no longer halves the residual twice running."""
    residual, _ = evaluate(logs)
    if residual is None:
        return None, math.inf
    size = float(numpy.abs(residual).max())
    slow = 0
    for _ in range(NEWTON_STEPS):
        if size < SOLVED:
            _, found = evaluate(logs)
            return Resistors(float(math.exp(logs[0])), float(math.exp(logs[1])), found, size), size

        # Forward differences, or backward ones at the edge of the states
        jacobian = numpy.empty((2, 2))
        for column in range(2):
            for sign in (1.0, -1.0):
                moved = logs.copy()
                moved[column] += sign * DIFFERENCE
                shifted, _ = evaluate(moved)
                if shifted is not None:
                    jacobian[:, column] = sign * (shifted - residual) / DIFFERENCE
                    break
            else:
                return None, size
        try:
            step = -numpy.linalg.solve(jacobian, residual)
        except numpy.linalg.LinAlgError:
            return None, size
        step *= min(1.0, LARGEST_STEP / float(numpy.abs(step).max()))

        # Halve the step until the residual falls
        for _ in range(HALVINGS):
            trial, _ = evaluate(logs + step)
            if trial is not None and float(numpy.abs(trial).max()) < size:
                break
            step = step / 2
        else:
            return None, size
        logs, residual = logs + step, trial
        previous, size = size, float(numpy.abs(trial).max())
        slow = slow + 1 if size > previous / 2 else 0
        if slow == 2:
            return None, size
    return None, size


# Figures of a design at a corner, each as its bench computes it
LINE_C = (-40.0, REFERENCE_C, 125.0)


def figures(design, corner, tables=loop.TABLES, coefficients=loop.COEFFICIENTS):
    """The budgets' figures of a quantized design at one corner, each None where the loop has no working state
    there, with node A at -40 and 125 C and 3.3 V (the start-up's sense device must hold the injector off there)
    and the reasons of the points without a state."""
    sensor = loop.Sensor(design, design.cell, corner, tables, coefficients)
    found = {name: None for name in ("idd_ua", "slope_mv_c", "nonlin_pct", "vddmin_v", "line_pct_v", "i1_na")}
    reasons = []
    node_a = {}
    try:
        point = sensor.points([REFERENCE_C], [loop.NOMINAL_VDD])[0]
        found["idd_ua"] = point.idd * 1e6
        sweep = sensor.temperature_sweep()
        found["slope_mv_c"] = sweep.slope_mv_c
        found["nonlin_pct"] = sweep.nonlin_pct
        found["i1_na"] = min(item.i1 for item in sweep.points) * 1e9
        node_a = {sweep.temperatures_c[0]: sweep.points[0].nodes["A"],
                  sweep.temperatures_c[-1]: sweep.points[-1].nodes["A"]}
        lines = []
        for temperature in LINE_C:
            line = sensor.line_sweep(temperature)
            lines.append(line.line_pct_v)
        found["line_pct_v"] = max(lines)
        supply = sensor.supply_sweep()
        found["vddmin_v"] = supply.vddmin_v
    except MethodError as error:
        reasons.append(str(error))
    return found, node_a, reasons

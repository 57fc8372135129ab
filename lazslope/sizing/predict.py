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

# Search for R1 and R4: a grid of starts, then damped Newton steps with a forward-difference Jacobian
GRID_R1 = tuple(float(value) for value in numpy.geomspace(3e5, 3e7, 7))
GRID_R4 = tuple(float(value) for value in numpy.geomspace(1e5, 2e7, 8))
NEWTON_STEPS = 25
DIFFERENCE = 1e-3
HALVINGS = 12
LARGEST_STEP = 0.7
SOLVED = 1e-5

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

    # Starts
    starts = []
    for r1 in GRID_R1:
        for r4 in GRID_R4:
            logs = numpy.log([r1, r4])
            residual, _ = evaluate(logs)
            if residual is not None:
                starts.append((float(numpy.abs(residual).max()), tuple(logs), residual))
    if not starts:
        raise SizingError(f"{design.path}: no pair of R1 from {GRID_R1[0]:.3g} to {GRID_R1[-1]:.3g} ohm and R4 from "
                          f"{GRID_R4[0]:.3g} to {GRID_R4[-1]:.3g} ohm has an on state at every temperature at "
                          f"{corner}")
    starts.sort()

    closest = starts[0][0]
    for _, logs, residual in starts[:3]:
        logs = numpy.array(logs)
        for _ in range(NEWTON_STEPS):
            size = float(numpy.abs(residual).max())
            closest = min(closest, size)
            if size < SOLVED:
                _, found = evaluate(logs)
                return Resistors(float(math.exp(logs[0])), float(math.exp(logs[1])), found, size)
            jacobian = numpy.empty((2, 2))
            for column in range(2):
                moved = logs.copy()
                moved[column] += DIFFERENCE
                shifted, _ = evaluate(moved)
                if shifted is None:
                    moved[column] -= 2 * DIFFERENCE
                    shifted, _ = evaluate(moved)
                    if shifted is None:
                        break
                    jacobian[:, column] = (residual - shifted) / DIFFERENCE
                else:
                    jacobian[:, column] = (shifted - residual) / DIFFERENCE
            else:
                try:
                    step = -numpy.linalg.solve(jacobian, residual)
                except numpy.linalg.LinAlgError:
                    break
                step *= min(1.0, LARGEST_STEP / float(numpy.abs(step).max()))
                for _ in range(HALVINGS):
                    trial, _ = evaluate(logs + step)
                    if trial is not None and float(numpy.abs(trial).max()) < size:
                        logs, residual = logs + step, trial
                        break
                    step = step / 2
                else:
                    break
                continue
            break
    raise SizingError(f"{design.path}: no root of the slope target of {abs(target_mv_c):g} mV/C and dQ/dT = 0 at "
                      f"{MIDDLE_C:g} C at {corner}; the closest pair left a residual of {closest:.3g}")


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

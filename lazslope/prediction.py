"""The predict bench of the Widlar-peaking sensor: the slope of each predictor against ngspice on the netlist that
sign-off hands over, at one corner."""
import dataclasses
import math
import os
import pathlib

import numpy

from . import design as designs
from . import netlist, schematic
from .fit import data as device_data
from .fit import kit as kits
from .fit import mirror, mos
from .fit import ngspice as spice
from .fit import tables as device_tables
from .fit.coefficients import Polynomial
from .fit.grid import TEMPERATURES_C
from .method import MethodError, exact, loop, published

CELL = "widlar_peaking"
PORTS = netlist.SENSOR_PORTS

# Deck nodes of the ports, which the netlist may declare in any order
NODES = {"VDD": "VDD", "VSS": "0", "VOUT": "VOUT"}

# The square-law inputs are taken at the middle of the sweep, so that the exponential law of the closed forms
# reaches no further than 82.5 C either side of the point where its coefficients are exact
INPUT_C = 42.5

# M2 is the only device of the lower loop in strong inversion, so its unit gives VTn, µn·Cox and the body effect
SQUARE_LAW_DEVICE = "M2"
NMOS = "sg13_hv_nmos"

# The body effect is fitted over the table's VSB nodes up to 1.6 V. The highest source of the stack, that of M1,
# reaches 1.05 V in the loop predictor's sweeps (at ss_res_wcs). Each VT comes from two points about the density,
# as in the device data's own fit.
BODY_VSB = tuple(value for value in device_tables.VSB if value <= 1.6)
PHI_V = tuple(round(0.3 + 0.001 * step, 3) for step in range(1201))
BISECTIONS = 60

# Roles of the upper mirror's ports in the mirror run. I2 leaves node E, the gate of M3, and M4 gives I1 into A.
UPPER = "wp_pmos_mirror"
UPPER_ROLES = {"M3_D": "peak", "M3_G": "in", "M3_S": "supply", "M4_D": "out", "M4_G": "peak", "M4_S": "supply",
               "VDD": "supply"}
PEAKING = "R4"

TEMPSWEEP = schematic.Analysis("tempsweep", (spice.dc_sweep("temp", loop.SWEEP_C),), ("v(vout)",), "temp-sweep",
                               loop.SWEEP_C)

FIGURES = {"loop": "slope_error_pct", "published": "published_error_pct", "exact": "exact_error_pct"}


class PredictionError(ValueError):
    pass


class InputError(PredictionError):
    """An input of the closed forms that cannot be found, which fails their figures and no other."""


@dataclasses.dataclass(frozen=True)
class Setting:
    """What sign-off hands to the command for one corner."""
    corner: str
    vdd: float
    netlist: pathlib.Path
    ports: tuple
    header: pathlib.Path
    folder: pathlib.Path


@dataclasses.dataclass(frozen=True)
class Slope:
    """A predictor's least-squares slope over the sweep in V/K, with its sign, or the reason it has none."""
    slope: float | None = None
    reason: str | None = None


@dataclasses.dataclass(frozen=True)
class Result:
    """The ngspice slope in V/K, each predictor's Slope, and the closed forms' inputs where they were found."""
    setting: Setting
    ngspice: float
    slopes: dict
    inputs: dict | None

    def error_pct(self, name):
        return error_pct(self.slopes[name].slope, self.ngspice)


def error_pct(predicted, reference):
    """Distance of a predicted slope from the reference slope in % of the reference's magnitude. Both carry their
    sign, so that a slope of the wrong sign counts as far off."""
    for what, value in (("predicted", predicted), ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictionError(f"the {what} slope must be a finite number, not {value!r}")
    if reference == 0:
        raise PredictionError("the reference slope is zero, so no distance from it can be given in %")
    return 100 * abs(predicted - reference) / abs(reference)


# What sign-off hands over

def _readable(variables, name, what):
    value = variables.get(name)
    if not value:
        raise PredictionError(f"{name} is not set; sign-off gives the {what} there")
    path = pathlib.Path(value)
    try:
        path.read_bytes()
    except OSError as error:
        raise PredictionError(f"{name}: cannot read the {what} {path} ({error.strerror})") from None
    return path


def setting(variables=None):
    """The corner, supply, netlist, header and run folder from the environment, each checked."""
    variables = os.environ if variables is None else variables
    corner = variables.get("SIGNOFF_CORNER")
    if not corner:
        raise PredictionError("SIGNOFF_CORNER is not set")
    if corner not in loop.CORNERS:
        raise PredictionError(f"SIGNOFF_CORNER {corner!r} is none of the corners {', '.join(loop.CORNERS)}")
    mos, resistor = loop.CORNERS[corner]
    for name, expected in (("SIGNOFF_PROCESS", mos), ("SIGNOFF_RES", resistor)):
        if variables.get(name) and variables[name] != expected:
            raise PredictionError(f"{name} is {variables[name]!r}, but the corner {corner} has {expected!r}")

    text = variables.get("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise PredictionError(f"SIGNOFF_VDD must be a supply in volts, not {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise PredictionError(f"SIGNOFF_VDD must be a positive supply in volts, not {text!r}")

    header = _readable(variables, "SIGNOFF_HEADER", "header of model libraries")
    path = _readable(variables, "SIGNOFF_NETLIST", "netlist")
    try:
        ports = mirror.subcircuit_ports(path, CELL)
    except kits.FitError as error:
        raise PredictionError(f"SIGNOFF_NETLIST: {error}") from None
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise PredictionError(f"SIGNOFF_NETLIST: the ports of {CELL} are {' '.join(ports)}, not {' '.join(PORTS)}")

    folder = variables.get("SIGNOFF_DIR")
    if not folder:
        raise PredictionError("SIGNOFF_DIR is not set; sign-off gives the run folder there")
    folder = pathlib.Path(folder)
    if not folder.is_dir() or not os.access(folder, os.W_OK | os.X_OK):
        raise PredictionError(f"SIGNOFF_DIR {folder} is no folder that we can write in")
    return Setting(corner, vdd, path.resolve(), tuple(port.upper() for port in ports), header.resolve(),
                   folder.resolve())


# The ngspice sweep

def deck(where):
    """A temperature sweep of the cell at the corner's supply, printed between markers."""
    nodes = " ".join(NODES[port] for port in where.ports)
    lines = [f"* lazslope predict bench of {CELL} at {where.corner}", f".include {where.header}",
             f".include {where.netlist}", f"XDUT {nodes} {CELL}", f"VDD VDD 0 dc {where.vdd!r}",
             f"C1 VOUT 0 {schematic.LOAD_F:g}", f".option abstol={schematic.ABSTOL_A:g}", ".control", spice.NO_TRANSIENT,
             "set numdgt=10", "set nobreak",
             *TEMPSWEEP.commands, f"echo begin {TEMPSWEEP.name}", f"print {' '.join(TEMPSWEEP.printed)}",
             f"echo end {TEMPSWEEP.name}", f"echo {schematic.DONE}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(output):
    """VOUT at every temperature of the sweep, or a failure for anything short of all 67 points."""
    try:
        printed = schematic.blocks(output)
        unexpected = [name for name in printed if name != TEMPSWEEP.name]
        if unexpected:
            raise PredictionError(f"ngspice printed {unexpected[0]}, which the deck does not print")
        return schematic.read(TEMPSWEEP, printed.get(TEMPSWEEP.name, []))["v(vout)"]
    except schematic.SchematicError as error:
        raise PredictionError(f"the ngspice sweep cannot be read: {error}") from None


def _one_line(error):
    return "; ".join(line.strip() for line in str(error).splitlines() if line.strip())


def simulate(where, kit, ngspice="ngspice"):
    text = deck(where)
    (where.folder / "tempsweep.cir").write_text(text)
    try:
        [output] = spice.run([spice.Job(f"the predict sweep at {where.corner}", text)], kit, where.folder / "run",
                             workers=1, ngspice=ngspice)
    except kits.FitError as error:
        raise PredictionError(f"the sweep failed, see {where.folder / 'run'}: {_one_line(error)}") from None
    (where.folder / "tempsweep.out").write_text(output)
    return read_sweep(output)


# Inputs of the closed forms

def _squares(device):
    return device.units * device.unit.width_um / device.unit.length_um


def _at(sweep, temperature_c):
    index = loop.SWEEP_C.index(temperature_c)
    return sweep.points[index]


def density_ua(design, sweep, data):
    """I2 per square of M2 at INPUT_C in µA, moved into the device data's grid of densities."""
    grid = data.mos_grid[NMOS][2]
    return min(max(1e6 * _at(sweep, INPUT_C).i2 / _squares(design.devices[SQUARE_LAW_DEVICE]), grid[0]), grid[-1])


def _gate(table, current, vsb, temperature_c):
    """The VGS of a diode-connected unit at that current, by bisection on the table."""
    low, high = float(table.vgs[1]), float(table.vgs[-1])
    if not table.current(low, low, vsb, temperature_c) < current < table.current(high, high, vsb, temperature_c):
        raise InputError(f"{table.path}: {current:.4g} A at VSB = {vsb:g} V lies outside the table's VGS")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if table.current(middle, middle, vsb, temperature_c) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def body_effect(table, unit_squares, density, temperature_c):
    """gamma and phi of VT(VSB) = VT(0) + gamma·(sqrt(phi + VSB) - sqrt(phi)), least squares over BODY_VSB, with
    each VT from two diode-connected points of the table as the device data takes it. Returns gamma, phi and
    the thresholds."""
    low, high = (1e-6 * density * unit_squares * (1 + sign * mos.SPREAD) for sign in (-1, 1))
    thresholds = []
    for vsb in BODY_VSB:
        vgs_low, vgs_high = (_gate(table, current, vsb, temperature_c) for current in (low, high))
        thresholds.append(mos.two_points(low, vgs_low, high, vgs_high)[0])
    rise = numpy.array(thresholds) - thresholds[0]
    vsb = numpy.array(BODY_VSB)

    best = None
    for phi in PHI_V:
        shape = numpy.sqrt(phi + vsb) - math.sqrt(phi)
        gamma = float(shape @ rise / (shape @ shape))
        residual = float(numpy.sum((rise - gamma * shape) ** 2))
        if best is None or residual < best[0]:
            best = residual, gamma, phi
    _, gamma, phi = best
    if not gamma > 0:
        raise InputError(f"{table.path}: VT does not rise with VSB, so it has no body effect to fit")
    if phi in (PHI_V[0], PHI_V[-1]):
        raise InputError(f"{table.path}: the body effect fits best at phi = {phi:g} V, the end of the "
                              f"{PHI_V[0]:g} to {PHI_V[-1]:g} V searched")
    return gamma, phi, tuple(thresholds)


def mirror_ratio(design, corner, vdd, sweep, folder, kit, ngspice="ngspice"):
    """m = I2/I1 of the upper mirror alone, fed with the loop's I2 at each temperature of the device data and
    with its output held at the loop's node A at INPUT_C."""
    mos, resistor = loop.CORNERS[corner]
    source = pathlib.Path(design.path).as_posix()
    path = pathlib.Path(folder) / f"{UPPER}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.mirror(design, UPPER, source))

    strips = design.resistors[PEAKING]
    nodes = ["peak", *(f"{PEAKING.lower()}_{index}" for index in range(1, strips.strips)), "in"]
    extra = [f"X{PEAKING}_{index + 1} {nodes[index]} {nodes[index + 1]} 0 {strips.model} w={strips.width_um:g}u "
             f"l={strips.length_um:g}u" for index in range(strips.strips)]
    currents = [_at(sweep, float(temperature)).i2 for temperature in TEMPERATURES_C]
    try:
        return mirror.ratio(path, UPPER, UPPER_ROLES, currents, kind="pmos",
                            output_voltage=_at(sweep, INPUT_C).nodes["A"], supply=vdd, mos_corner=mos,
                            resistor_corner=resistor, temperatures_c=TEMPERATURES_C, kit=kit,
                            folder=pathlib.Path(folder) / "run", extra=extra, ngspice=ngspice)
    except kits.FitError as error:
        raise PredictionError(f"the mirror run failed, see {folder}: {_one_line(error)}") from None


def peaking(ratio):
    """m = I2/I1 with km and kmm at INPUT_C from a cubic in ln(m) over the mirror's run.

    The run gives I1/I2. A peaking source's m moves by two decades over the range, where a cubic in m itself
    turns negative at the cold end, so we fit ln(m), whose first and second derivatives are km and kmm."""
    if not all(value > 0 for value in ratio.ratios):
        raise InputError(f"{ratio.cell}: a current ratio is not positive, so m has no logarithm")
    logarithm = Polynomial.fit(ratio.temperatures_c, [-math.log(value) for value in ratio.ratios],
                               what=f"ln(m) of {ratio.cell}")
    return {"m": math.exp(logarithm(INPUT_C)), "k_m": logarithm.slope(INPUT_C), "k_mm": logarithm.curvature(INPUT_C)}


def inputs(design, corner, vdd, sweep, folder, kit, *, tables=loop.TABLES, coefficients=loop.COEFFICIENTS,
           ngspice="ngspice"):
    """The inputs of the exact predictor at INPUT_C, from the loop predictor's sweep at the corner. The published
    one takes them without gamma and phi."""
    mos, resistor = loop.CORNERS[corner]
    data = coefficients if isinstance(coefficients, device_data.TcData) else device_data.load(coefficients)
    device = design.devices[SQUARE_LAW_DEVICE]
    density = density_ua(design, sweep, data)
    square_law = data.mos(NMOS, mos, device.unit.length_um, device.unit.finger_um, density)
    values = {"vtn": square_law.vt(INPUT_C), "k_vtn": square_law.kvt(INPUT_C),
              "k_vtnvtn": square_law.kvtvt(INPUT_C), "mu_n_cox": 2 * square_law.beta(INPUT_C),
              "k_mun": square_law.kmu(INPUT_C), "k_munmun": square_law.kmumu(INPUT_C)}

    values |= peaking(mirror_ratio(design, corner, vdd, sweep, pathlib.Path(folder) / "mirror", kit, ngspice))

    r1 = design.resistors["R1"]
    polynomial = data.resistor(r1.model, resistor, r1.width_um).polynomial(r1.length_um, r1.strips)
    values |= {"r1": polynomial(INPUT_C), "k_r1": polynomial.first(INPUT_C), "k_r1r1": polynomial.second(INPUT_C)}
    values |= {key: _squares(design.devices[name]) for key, name in (("a1", "M1"), ("a2", "M2"), ("a5", "M5"),
                                                                     ("a6", "M6"))}

    table = device_tables.table(tables, loop.KIT, device.unit.key, mos)
    unit_squares = device.unit.width_um / device.unit.length_um
    values["gamma"], values["phi"], _ = body_effect(table, unit_squares, density, INPUT_C)
    return values


def closed_form(predictor, values):
    """The least-squares slope of a closed form's VOUT over the sweep, or the reason it has none."""
    try:
        vout = [exact.vout_at(predictor, values, temperature - INPUT_C) for temperature in loop.SWEEP_C]
        return Slope(loop.least_squares(loop.SWEEP_C, vout).slope)
    except MethodError as error:
        return Slope(reason=str(error))


def predict(design_path, variables=None, *, tables=loop.TABLES, coefficients=loop.COEFFICIENTS, kit=None,
            ngspice="ngspice"):
    """The slopes of ngspice and the three predictors at the corner that sign-off names."""
    where = setting(variables)
    design = designs.read(design_path)
    if design.cell != CELL:
        raise PredictionError(f"{design_path}: holds {design.cell}, not {CELL}")
    kit = kit if isinstance(kit, kits.Kit) else kits.kit(kit or loop.KIT)

    # Tables first, since they fail fastest
    sensor = loop.sensor(design, where.corner, tables=tables, coefficients=coefficients)

    measured = loop.least_squares(loop.SWEEP_C, simulate(where, kit, ngspice)).slope
    sweep = sensor.temperature_sweep(where.vdd)
    slopes = {"loop": Slope(loop.least_squares(loop.SWEEP_C, sweep.vout).slope)}

    try:
        values = inputs(design, where.corner, where.vdd, sweep, where.folder, kit, tables=tables,
                        coefficients=coefficients, ngspice=ngspice)
    except (device_data.TcError, InputError) as error:
        reason = f"no square-law inputs: {error}"
        return Result(where, measured, {**slopes, "published": Slope(reason=reason), "exact": Slope(reason=reason)},
                      None)
    plain = {key: value for key, value in values.items() if key not in exact.BODY}
    slopes["published"] = closed_form(published.widlar, plain)
    slopes["exact"] = closed_form(exact.widlar, values)
    return Result(where, measured, slopes, values)


def write_report(result, source):
    """The slopes and the closed forms' inputs, beside the run, for a reader of the run folder."""
    where = result.setting
    lines = [f"# Written by lazslope predict from {source} at {where.corner} and {where.vdd:g} V.", "",
             "Least-squares slope of VOUT from -40 to 125 C, in mV/C, and its distance from ngspice in %.",
             f"{'ngspice':<12}{1e3 * result.ngspice:>+12.5f}"]
    for name, slope in result.slopes.items():
        if slope.reason is None:
            lines.append(f"{name:<12}{1e3 * slope.slope:>+12.5f}{result.error_pct(name):>12.4g}")
        else:
            lines.append(f"{name:<12}{'failed':>12}  {slope.reason}")
    if result.inputs:
        lines += ["", f"Inputs of the closed forms at {INPUT_C:g} C, in SI units."]
        lines += [f"{key:<12}{value:>14.6g}" for key, value in result.inputs.items()]
    (where.folder / "prediction.txt").write_text("\n".join(lines) + "\n")

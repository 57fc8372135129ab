import dataclasses
import math
import re

import numpy

from .coefficients import Polynomial
from .grid import KELVIN, REFERENCE_C, TEMPERATURES_C
from .kit import FitError
from .ngspice import NO_TRANSIENT, Job

LENGTHS_UM = (0.5, 1.0, 2.0, 5.0, 10.0)
WIDTHS_UM = (0.3, 1.0, 3.0, 10.0)

# Drain current per square (ID per W/L) at the centre of each fit, in uA. The lowest keeps gm/ID below the limit
# for the shortest device at ff and -40 C, and a long device then lies at an inversion coefficient of about 10 to
# 40. The PMOS has about a third of the NMOS's mobility.
DENSITIES_UA = {"sg13_hv_nmos": (5.0, 6.5, 8.0), "sg13_hv_pmos": (1.2, 1.8, 2.5)}

# The two points of a fit lie 10 % below and above the centre current
SPREAD = 0.1

# Above this gm/ID the point is not in strong inversion, and a square law fitted there gives a VT that is 100 mV low
GM_ID_LIMIT = 10.0

BOLTZMANN_EV = 8.617333262e-5
VALUES = ("vgs", "vth", "gm", "gmb", "ids")


@dataclasses.dataclass(frozen=True)
class Point:
    """One diode-connected operating point, in magnitudes."""
    temperature_c: float
    current: float
    vgs: float
    vth: float
    gm: float
    gmb: float

    @property
    def gm_id(self):
        return self.gm / self.current

    @property
    def inversion(self):
        """Inversion coefficient from gm/ID and the slope factor n = 1 + gmb/gm (EKV interpolation)."""
        thermal = BOLTZMANN_EV * (self.temperature_c + KELVIN)
        normalised = self.gm_id * (1 + self.gmb / self.gm) * thermal
        return ((2 / normalised - 1) ** 2 - 1) / 4


def square_law(low, high, squares, what):
    """VT and beta = mu*Cox/2 from two saturated points, ID = beta*(W/L)*(VGS - VT)^2."""
    for point in (low, high):
        if not point.gm_id <= GM_ID_LIMIT:
            raise FitError(f"{what}: gm/ID = {point.gm_id:.2f} /V at {point.current * 1e6:.4g} uA and "
                           f"{point.temperature_c:g} C is above {GM_ID_LIMIT:g} /V, so the point is not in strong "
                           f"inversion and is refused")
    if not high.current > low.current or not high.vgs > low.vgs:
        raise FitError(f"{what}: the two points do not rise, {low.current:.4g} A at {low.vgs:.6g} V and "
                       f"{high.current:.4g} A at {high.vgs:.6g} V")
    threshold, slope = two_points(low.current, low.vgs, high.current, high.vgs)
    return threshold, slope ** 2 / squares


def two_points(low_current, low_vgs, high_current, high_vgs):
    """VT and the slope of sqrt(ID) against VGS on the line through two points."""
    root_low, root_high = math.sqrt(low_current), math.sqrt(high_current)
    slope = (root_high - root_low) / (high_vgs - low_vgs)
    return low_vgs - root_low / slope, slope


@dataclasses.dataclass(frozen=True)
class Geometry:
    model: str
    corner: str
    length_um: float
    width_um: float

    @property
    def squares(self):
        return self.width_um / self.length_um

    @property
    def name(self):
        return f"{self.model} W/L = {self.width_um:g}/{self.length_um:g} um at {self.corner}"

    @property
    def instance(self):
        return f"n.xm1.n{self.model}"


def temperatures():
    return tuple(sorted(set(TEMPERATURES_C) | {REFERENCE_C}))


def currents(geometry):
    values = []
    for density in DENSITIES_UA[geometry.model]:
        centre = density * 1e-6 * geometry.squares
        values += [centre * (1 - SPREAD), centre * (1 + SPREAD)]
    return values


def deck(geometry, kit):
    """A diode-connected device fed by a current source, so that every point is saturated."""
    source = "Iin 0 d" if geometry.model == "sg13_hv_nmos" else "Iin d 0"
    lines = [f"* square-law fit, {geometry.name}", *kit.libraries(mos=geometry.corner),
             f"XM1 d d 0 0 {geometry.model} w={geometry.width_um:g}u l={geometry.length_um:g}u ng=1",
             f"{source} DC 1u", ".control", NO_TRANSIENT, "set numdgt=10",
             f"foreach t {' '.join(f'{t:g}' for t in temperatures())}", "option temp=$t",
             f"foreach i {' '.join(f'{current:.10e}' for current in currents(geometry))}",
             "alter Iin dc = $i", "op", "echo point $t $i", "let vgs = v(d)"]
    lines += [f"let {name} = @{geometry.instance}[{name}]" for name in VALUES[1:]]
    lines += [f"print {' '.join(VALUES)}", "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def job(geometry, kit):
    return Job(geometry.name, deck(geometry, kit))


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(output, geometry):
    """The operating points of one run, keyed by (temperature, index of the current)."""
    expected = [(t, i) for t in temperatures() for i in range(len(currents(geometry)))]
    points = {}
    current = None
    values = {}

    def close():
        if current is None:
            return
        missing = [name for name in VALUES if name not in values]
        if missing:
            raise FitError(f"ngspice printed no {', '.join(missing)} for {geometry.name} at {current[0]:g} C")
        temperature, index = current
        magnitudes = {name: abs(values[name]) for name in VALUES}
        if not all(math.isfinite(value) and value > 0 for value in magnitudes.values()):
            raise FitError(f"ngspice printed a value that is zero or not a number for {geometry.name} at "
                           f"{temperature:g} C: {values}")
        points[current] = Point(temperature, currents(geometry)[index], magnitudes["vgs"], magnitudes["vth"],
                                magnitudes["gm"], magnitudes["gmb"])

    for line in output.splitlines():
        marker = re.fullmatch(rf"point ({NUMBER}) ({NUMBER})", line.strip())
        if marker:
            close()
            temperature = float(marker.group(1))
            index = min(range(len(currents(geometry))),
                        key=lambda k: abs(currents(geometry)[k] / float(marker.group(2)) - 1))
            current = (temperature, index)
            if current in points:
                raise FitError(f"ngspice printed the point at {temperature:g} C twice for {geometry.name}")
            values = {}
            continue
        value = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if value and current is not None and value.group(1) in VALUES:
            if value.group(1) in values:
                raise FitError(f"ngspice printed {value.group(1)} twice for {geometry.name} at {current[0]:g} C")
            values[value.group(1)] = float(value.group(2))
    close()
    missing = [key for key in expected if key not in points]
    if missing:
        raise FitError(f"ngspice printed no value for {geometry.name} at {missing[0][0]:g} C "
                       f"({len(missing)} of {len(expected)} points missing)")
    return points


@dataclasses.dataclass(frozen=True)
class Fit:
    """The square-law fit of one geometry at one current density, over temperature."""
    geometry: Geometry
    density_ua: float
    vt: Polynomial
    beta: float
    bex: float
    vt_reference: float
    vth_reference: float
    gm_id_max: float
    inversion: tuple
    vt_residual: float
    beta_residual: float
    thresholds: tuple
    betas: tuple


def fit(points, geometry):
    fits = []
    for k, density in enumerate(DENSITIES_UA[geometry.model]):
        what = f"{geometry.name}, {density:g} uA per square"
        thresholds, betas, used = [], [], []
        for temperature in temperatures():
            low, high = points[(temperature, 2 * k)], points[(temperature, 2 * k + 1)]
            threshold, beta = square_law(low, high, geometry.squares, f"{what}, {temperature:g} C")
            used += [low, high]
            if temperature == REFERENCE_C:
                reference = threshold, (low.vth + high.vth) / 2
            if temperature in TEMPERATURES_C:
                thresholds.append(threshold)
                betas.append(beta)
        vt = Polynomial.fit(TEMPERATURES_C, thresholds, what=f"VT of {what}")

        # Mobility as mu0*(T/T0)^BEX, a straight line in log-log
        kelvin = numpy.log((numpy.array(TEMPERATURES_C) + KELVIN) / (REFERENCE_C + KELVIN))
        bex, logarithm = numpy.polyfit(kelvin, numpy.log(betas), 1)
        power = numpy.exp(logarithm + bex * kelvin)
        fits.append(Fit(geometry, density, vt, float(numpy.exp(logarithm)), float(bex), reference[0], reference[1],
                        max(point.gm_id for point in used),
                        (min(point.inversion for point in used), max(point.inversion for point in used)),
                        max(abs(vt(t) - v) for t, v in zip(TEMPERATURES_C, thresholds)),
                        float(numpy.max(numpy.abs(numpy.array(betas) / power - 1))), tuple(thresholds), tuple(betas)))
    return fits

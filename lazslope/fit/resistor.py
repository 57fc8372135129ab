import dataclasses
import math
import re

from .coefficients import Polynomial
from .grid import TEMPERATURES_C
from .kit import FitError
from .ngspice import NO_TRANSIENT, Job

WIDTHS_UM = (0.5, 1.0, 2.0, 5.0)

# Two strips of each width, so that the body and the two heads separate: R = squares*sheet + heads
SQUARES = (10, 50)

# A microampere per micrometre of width keeps every strip below 70 mV, where the field and the heating are nil
CURRENT_PER_UM = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def node(width, squares):
    return f"n{WIDTHS_UM.index(width)}_{squares}"


def name(model, corner):
    return f"{model} at {corner}"


def deck(model, corner, kit):
    lines = [f"* sheet and head resistance, {name(model, corner)}", *kit.libraries(resistor=corner)]
    for width in WIDTHS_UM:
        for squares in SQUARES:
            net = node(width, squares)
            lines.append(f"XR{net} {net} 0 0 {model} w={width:g}u l={width * squares:g}u")
            lines.append(f"I{net} 0 {net} DC {CURRENT_PER_UM * width:.6e}")
    probes = " ".join(f"v({node(width, squares)})" for width in WIDTHS_UM for squares in SQUARES)
    lines += [".control", NO_TRANSIENT, "set numdgt=10", f"foreach t {' '.join(f'{t:g}' for t in TEMPERATURES_C)}",
              "option temp=$t", "op", "echo point $t", f"print {probes}", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def job(model, corner, kit):
    return Job(name(model, corner), deck(model, corner, kit))


def parse(output, model, corner):
    """Resistance of every strip at every temperature, keyed by (temperature, width, squares)."""
    nets = {node(width, squares): (width, squares) for width in WIDTHS_UM for squares in SQUARES}
    values = {}
    temperature = None
    for line in output.splitlines():
        marker = re.fullmatch(rf"point ({NUMBER})", line.strip())
        if marker:
            temperature = float(marker.group(1))
            continue
        value = re.fullmatch(rf"v\((\w+)\) = ({NUMBER})", line.strip())
        if value and temperature is not None and value.group(1) in nets:
            width, squares = nets[value.group(1)]
            key = (temperature, width, squares)
            if key in values:
                raise FitError(f"ngspice printed {value.group(1)} twice for {name(model, corner)} at {temperature:g} C")
            voltage = float(value.group(2))
            if not math.isfinite(voltage) or voltage <= 0:
                raise FitError(f"ngspice printed {voltage} V across a {width:g} um strip of {name(model, corner)} at "
                               f"{temperature:g} C")
            values[key] = voltage / (CURRENT_PER_UM * width)
    for temperature in TEMPERATURES_C:
        for width in WIDTHS_UM:
            for squares in SQUARES:
                if (temperature, width, squares) not in values:
                    raise FitError(f"ngspice printed no value for {name(model, corner)}, width {width:g} um, at "
                                   f"{temperature:g} C")
    return values


@dataclasses.dataclass(frozen=True)
class Fit:
    """Resistance per drawn square of the body and of both heads together, over temperature."""
    model: str
    corner: str
    width_um: float
    sheet: Polynomial
    heads: Polynomial
    residual: float
    sheets: tuple


def fit(values, model, corner):
    fits = []
    short, long = SQUARES
    for width in WIDTHS_UM:
        sheets, heads = [], []
        for temperature in TEMPERATURES_C:
            low, high = values[(temperature, width, short)], values[(temperature, width, long)]
            sheet = (high - low) / (long - short)
            sheets.append(sheet)
            heads.append(low - short * sheet)
        what = f"{name(model, corner)}, width {width:g} um"
        sheet = Polynomial.fit(TEMPERATURES_C, sheets, what=f"sheet resistance of {what}")
        head = Polynomial.fit(TEMPERATURES_C, heads, what=f"head resistance of {what}")
        fits.append(Fit(model, corner, width, sheet, head, sheet.residual(TEMPERATURES_C, sheets), tuple(sheets)))
    return fits

import math

from .. import design as designs
from ..fit.grid import REFERENCE_C
from .budgets import SizingError


def quantize(data, name, model, width_um, resistance_ohm, longest_um, corner="typ"):
    """Equal strips of one width in series that give resistance_ohm at 27 C at the resistor corner, each at most
    longest_um long and on the drawing grid. data is the device data (lazslope.fit.data.TcData)."""
    strip = data.resistor(model, corner, width_um)
    longest = strip.polynomial(longest_um)(REFERENCE_C)
    if not resistance_ohm > 0 or not math.isfinite(resistance_ohm):
        raise SizingError(f"{name}: a resistance of {resistance_ohm!r} ohm cannot be drawn")
    strips = max(1, math.ceil(resistance_ohm / longest))
    per_strip = resistance_ohm / strips
    one_square = strip.polynomial(width_um)(REFERENCE_C)
    if per_strip < one_square:
        raise SizingError(f"{name}: {resistance_ohm:.4g} ohm is less than one square of {model} {width_um:g} um wide")

    # The resistance of a strip is linear in its length at a fixed temperature
    heads = strip.polynomial(0.0)(REFERENCE_C)
    per_um = (one_square - heads) / width_um
    length = (per_strip - heads) / per_um
    length = max(width_um, round(length / designs.GRID_UM) * designs.GRID_UM)
    return designs.Resistor(name, model, width_um, round(length, 3), strips)


def drawn(data, resistor, corner="typ", temperature_c=REFERENCE_C):
    """The resistance of a drawn resistor in ohm."""
    return data.resistor(resistor.model, corner, resistor.width_um).polynomial(
        resistor.length_um, resistor.strips)(temperature_c)

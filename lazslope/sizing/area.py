import math

from ..layout import mirror
from ..layout.rules import RULES

# Estimates in um. A unit's Activ runs along the row over its fingers, each finger the gate length with a
# contacted source or drain column beside it.
CONTACT_COLUMN = RULES["Cnt.a"] + 2 * RULES["Cnt.c"] + 2 * RULES["Gat.d"] + 0.20
CHANNELS = 2.0             # gate and drain-source tracks of one row, at four nets an array side
RING = 2 * (mirror.RING_MARGIN + mirror.RING_WIDTH) + 2 * mirror.WELL_MARGIN

# Resistor strips side by side, each with its heads, and a dummy strip on each side of every resistor
STRIP_SPACE = 0.60
HEAD = 0.60


def unit_size(unit):
    """Length along the row and height across it of one unit's Activ."""
    along = unit.fingers * unit.length_um + (unit.fingers + 1) * CONTACT_COLUMN
    return along, unit.finger_um


def array_area(devices):
    """An array of two rows, the lower the upper reversed, with a dummy at each row end, tracks beside each row
    and a guard ring. devices: the Device objects of the array."""
    row = 0.0
    height = 0.0
    for device in devices:
        along, across = unit_size(device.unit)
        row += device.units / 2 * (along + mirror.UNIT_GAP)
        height = max(height, across)
    ends = [unit_size(devices[0].unit)[0], unit_size(devices[-1].unit)[0]]
    row += sum(ends) + 2 * mirror.UNIT_GAP
    tracks = len(devices) * 3 * mirror.TRACK_PITCH
    width = row + tracks + RING
    return width * (2 * (height + CHANNELS) + RING)


def strip_area(resistor):
    return resistor.strips * (resistor.width_um + STRIP_SPACE) * (resistor.length_um + 2 * HEAD)


def resistor_area(resistor):
    """The strips with their dummies, one on each side."""
    one = (resistor.width_um + STRIP_SPACE) * (resistor.length_um + 2 * HEAD)
    return strip_area(resistor) + 2 * one


def startup_area(devices):
    """Each unit of the start-up on its own with a gap round it."""
    total = 0.0
    for device in devices:
        along, across = unit_size(device.unit)
        total += device.units * device.unit.series * (along + mirror.UNIT_GAP) * (across + 2 * mirror.UNIT_GAP)
    return total


def parts(design, arrays, startup):
    """Area of each part of a design in um2: each array, each resistor and the start-up."""
    found = {name: array_area(design.array(name)) for name in arrays}
    found |= {name: resistor_area(resistor) for name, resistor in design.resistors.items()}
    found["start-up"] = startup_area([design.devices[name] for name in startup])
    return found


def total(design, arrays, startup):
    return math.fsum(parts(design, arrays, startup).values())

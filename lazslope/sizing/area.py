import math

from ..layout import mirror, ring

# Estimates in um, from the array generator's spacings. The kit's PCell gives each finger a contacted source or
# drain column of 0.34 um along the row on each side (a unit of 10 by 2 um is 2.68 um along its row).
CONTACT_COLUMN = 0.34
RING = 2 * (ring.RING_MARGIN + ring.RING_WIDTH)

# Resistor strips side by side, each with its heads, and a dummy strip on each side of every resistor
STRIP_SPACE = 0.60
HEAD = 0.60


def unit_size(unit):
    """Length along the row and height across it of one unit's Activ."""
    along = unit.fingers * unit.length_um + (unit.fingers + 1) * CONTACT_COLUMN
    return along, unit.finger_um


def array_area(devices, well=False):
    """The bounding box of an array of two rows, the lower the upper reversed, with a dummy of the longest unit
    at each row end, three tracks a device in the channels above, between and below the rows and beside them,
    and a guard ring, in a well where well is true. devices: the Device objects of the array."""
    count = len(devices)
    longest = max(unit_size(device.unit)[0] for device in devices)
    row = sum(device.units / 2 * (unit_size(device.unit)[0] + mirror.UNIT_GAP) for device in devices)
    row += 2 * (longest + mirror.UNIT_GAP)
    height = max(unit_size(device.unit)[1] for device in devices) + mirror.BAR_HEIGHT
    width = row + 3 * count * mirror.TRACK_PITCH + mirror.PAD + RING
    tall = 2 * height + 6 * count * mirror.TRACK_PITCH + 4 * mirror.CHANNEL_GAP + RING
    if well:
        width, tall = width + 2 * ring.WELL_MARGIN, tall + 2 * ring.WELL_MARGIN
    return width * tall


def resistor_area(resistor):
    """The strips with their dummies, one on each side."""
    return (resistor.strips + 2) * (resistor.width_um + STRIP_SPACE) * (resistor.length_um + 2 * HEAD)


def startup_area(devices):
    """Each unit of the start-up on its own with a gap round it."""
    total = 0.0
    for device in devices:
        along, across = unit_size(device.unit)
        total += device.units * device.unit.series * (along + mirror.UNIT_GAP) * (across + 2 * mirror.UNIT_GAP)
    return total


def parts(design, arrays, startup):
    """Area of each part of a design in um2: each array, each resistor and the start-up."""
    found = {name: array_area(design.array(name), "pmos" in name) for name in arrays}
    found |= {name: resistor_area(resistor) for name, resistor in design.resistors.items()}
    found["start-up"] = startup_area([design.devices[name] for name in startup])
    return found


def total(design, arrays, startup):
    return math.fsum(parts(design, arrays, startup).values())

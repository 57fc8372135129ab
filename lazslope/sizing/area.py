import math

from ..layout import mirror, ring, startup
from ..layout.resistor import STRIP_GAP

# Estimates in um, from the array generator's spacings. The kit's PCell gives each finger a contacted source or
# drain column of 0.34 um along the row on each side (a unit of 10 by 2 um is 2.68 um along its row).
CONTACT_COLUMN = 0.34
RING = 2 * (ring.RING_MARGIN + ring.RING_WIDTH)

# The resistor and start-up regions, from their generators' spacings and from what the kit's PCells draw beyond
# a strip's body (SalBlock and EXTBlock, 0.20 um beside it and 0.61 um beyond each end)
RING_OUTSIDE = ring.RING_MARGIN + ring.RING_WIDTH + ring.IMPLANT_MARGIN
STRIP_SIDE = 0.20
STRIP_END = 0.61

# Overheads of the start-up's two blocks, as the generator draws them round their devices: the NMOS row's gate
# pads, three tracks and p+ ring, and the pull-up's turns, gate spine, n+ ring and NWell. A row of the pull-up's
# strings adds the strip's width and about 0.55 um of gate bar or free space.
NMOS_SIDES = 3.34
NMOS_ENDS = 5.66
PULL_UP_SIDES = 5.44
PULL_UP_ENDS = 3.86
PULL_UP_ROW_GAP = 0.55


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
    """The strips side by side with a dummy on each side, inside their p+ ring."""
    width = (resistor.strips + 2) * (resistor.width_um + STRIP_GAP) - STRIP_GAP + 2 * (STRIP_SIDE + RING_OUTSIDE)
    height = resistor.length_um + 2 * (STRIP_END + RING_OUTSIDE)
    return width * height


def startup_area(devices):
    """The NMOS units in one row inside their ring, and beside them the pull-up's strings, each folded into rows
    of GATES_PER_ROW gates, one string above the other."""
    nmos = [device for device in devices if device.unit.model == "sg13_hv_nmos"]
    pull_up, = [device for device in devices if device.unit.model == "sg13_hv_pmos"]
    row = sum(device.units * (unit_size(device.unit)[0] + startup.UNIT_GAP) for device in nmos) - startup.UNIT_GAP
    nmos_width = row + NMOS_SIDES
    nmos_height = max(device.unit.finger_um for device in nmos) + NMOS_ENDS

    unit = pull_up.unit
    per_row = min(startup.GATES_PER_ROW, unit.series)
    rows = math.ceil(unit.series / per_row)
    pull_up_width = per_row * (unit.length_um + startup.SERIES_GAP) - startup.SERIES_GAP + PULL_UP_SIDES
    pull_up_height = pull_up.units * rows * (unit.width_um + PULL_UP_ROW_GAP) + PULL_UP_ENDS
    return (nmos_width + startup.BLOCK_GAP + pull_up_width) * max(nmos_height, pull_up_height)


def parts(design, arrays, startup):
    """Area of each part of a design in um2: each array, each resistor and the start-up."""
    found = {name: array_area(design.array(name), "pmos" in name) for name in arrays}
    found |= {name: resistor_area(resistor) for name, resistor in design.resistors.items()}
    found["start-up"] = startup_area([design.devices[name] for name in startup])
    return found


def total(design, arrays, startup):
    return math.fsum(parts(design, arrays, startup).values())

import dataclasses

import klayout.db as db

from .. import netlist
from ..design import ARRAYS
from ..pattern import DUMMY, common_centroid, neighbour
from .kit import new_layout
from .ring import RING_WIDTH, box, guard_ring, nm
from .rules import LAYERS, RULES

PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}

# Array spacings in um, each above the rule it keeps
UNIT_GAP = 0.80        # Activ to Activ along a row, room for two Via1 pads and the pSD of a PMOS unit
TRACK_WIDTH = 0.30     # Metal2 track, a Via1 with enclosure on every side
TRACK_PITCH = 0.62
PAD = RULES["V1.a"] + 2 * RULES["V1.c1"]
CHANNEL_GAP = 0.50     # from a row's last shape to the first track of its channel
THICK_OXIDE_MARGIN = 0.40
BAR_HEIGHT = 0.34      # GatPoly bar that joins the fingers above the channel
OVERLAP = 0.10         # a stub reaches this far into the terminal that it leaves


@dataclasses.dataclass
class UnitCell:
    """A unit cell and where its terminals lie, in um in its own frame. Its Activ has its lower left corner at the
    origin, and the gate bar lies above the Activ."""
    cell: object
    width: float            # of the Activ
    height: float
    columns: list           # (x centre, 'S' or 'D') of each source and drain Metal1 column
    gate_x: float
    gate_pad: tuple         # left, bottom, right, top
    bar_top: float


@dataclasses.dataclass
class Slot:
    """One unit in its row. The upper row stands upright on y = 0 and the lower row hangs from y = lower_top,
    turned by 180 degrees. Each row is laid out from the left with its own unit widths, so a lower row that is the
    upper one reversed becomes the upper row's point reflection about the array centre."""
    unit: UnitCell
    row: int
    left: float             # of the Activ, in the array
    lower_top: float

    def at(self, x, y):
        """A point of the unit cell in the array."""
        if self.row == 0:
            return self.left + x, y
        return self.left + self.unit.width - x, self.lower_top - y

    @property
    def placement(self):
        if self.row == 0:
            return db.Trans(db.Trans.R0, nm(self.left), 0)
        return db.Trans(db.Trans.R180, nm(self.left + self.unit.width), nm(self.lower_top))


@dataclasses.dataclass
class Channels:
    """Track heights of each net above and below the middle, and the upper edge of the lower row's Activ."""
    upper: dict
    lower: dict
    lower_top: float


class Array:
    def __init__(self, layout, name, devices, kind):
        self.layout = layout
        self.name = name
        self.devices = devices
        self.kind = kind
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def shape(self, layer, left, bottom, right, top, cell=None):
        (cell or self.cell).shapes(self.layers[layer]).insert(box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[f"{layer}.label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        half = TRACK_WIDTH / 2
        self.shape(f"{layer}.pin", x - half, y - half, x + half, y + half)

    def via(self, x, y):
        half = RULES["V1.a"] / 2
        self.shape("Via1", x - half, y - half, x + half, y + half)
        self.shape("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def stub(self, x, start, end, width):
        """A Metal1 line from a terminal at height start to the track at height end, with its via."""
        low, high = sorted((start, end))
        self.shape("Metal1", x - width / 2, low - (PAD / 2 if end < start else 0), x + width / 2,
                   high + (PAD / 2 if end > start else 0))
        self.via(x, end)

    def pcell(self, unit, made):
        """The kit's PCell of a unit, made once for each distinct unit of the array."""
        if unit not in made:
            made[unit] = self.layout.create_cell(PCELLS[self.kind], "SG13_dev", {
                "w": f"{unit.width_um:g}u", "l": f"{unit.length_um:g}u", "ng": str(unit.fingers)})
        return made[unit]

    def unit_cell(self, name, pcell):
        """The kit's PCell with a GatPoly bar over its fingers and a contacted gate pad on the bar."""
        cell = self.layout.create_cell(name)
        active = db.Region(pcell.begin_shapes_rec(self.layers["Activ"])).bbox()
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(-active.left, -active.bottom)))
        um = self.layout.dbu

        def boxes(layer):
            region = db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
            return sorted((b.left * um, b.bottom * um, b.right * um, b.top * um) for b in (p.bbox() for p in region.each()))

        fingers = boxes("GatPoly")
        columns = [((left + right) / 2, "SD"[index % 2]) for index, (left, _, right, _) in enumerate(boxes("Metal1"))]

        # Bar over the finger ends
        bottom = fingers[0][3] - 0.01
        self.shape("GatPoly", fingers[0][0], bottom, fingers[-1][2], bottom + BAR_HEIGHT, cell)

        # Gate contacts at the bar's centre
        size, space = RULES["Cnt.a"], RULES["Cnt.b"]
        span = fingers[-1][2] - fingers[0][0] - 2 * RULES["Cnt.d"]
        count = 2 if span >= 2 * size + space else 1
        centre = (fingers[0][0] + fingers[-1][2]) / 2
        low = bottom + (BAR_HEIGHT - size) / 2
        first = centre - (count * size + (count - 1) * space) / 2
        for index in range(count):
            left = first + index * (size + space)
            self.shape("Cont", left, low, left + size, low + size, cell)
        enclosure = RULES["M1.c1"]
        pad = (first - enclosure, low - enclosure, first + count * size + (count - 1) * space + enclosure,
               low + size + enclosure)
        self.shape("Metal1", *pad, cell)
        return UnitCell(cell, active.width() * um, active.height() * um, columns, centre, pad, bottom + BAR_HEIGHT)

    def channels(self, units):
        """Tracks of every net: gate channels outside the rows, drain-source channels between them. The gate
        channels clear the highest gate bar of any unit."""
        bar = max(unit.bar_top for unit in units)
        gates = [f"{device.name}_G" for device in self.devices]
        drain_source = [f"{device.name}_{terminal}" for device in self.devices for terminal in "DS"]
        upper = {net: bar + CHANNEL_GAP + index * TRACK_PITCH for index, net in enumerate(gates)}
        upper |= {net: -CHANNEL_GAP - index * TRACK_PITCH for index, net in enumerate(drain_source)}
        lower = {net: -CHANNEL_GAP - (len(drain_source) + index) * TRACK_PITCH for index, net in enumerate(drain_source)}
        lower_top = min(lower.values()) - CHANNEL_GAP
        lower |= {net: lower_top - bar - CHANNEL_GAP - index * TRACK_PITCH for index, net in enumerate(gates)}
        return Channels(upper, lower, lower_top)

    def place(self, rows, channels):
        """Units in their rows, with stubs to the tracks. Returns each net's stub positions, the dummy plates to
        draw and the right end of the longer row."""
        stubs = {net: [] for net in channels.upper}
        plates = []
        right = 0.0
        for row, slots in enumerate(rows):
            tracks = channels.upper if row == 0 else channels.lower
            left = 0.0
            for name, unit in slots:
                slot = Slot(unit, row, left, channels.lower_top)
                self.cell.insert(db.CellInstArray(unit.cell.cell_index(), slot.placement))
                right = max(right, left + unit.width)
                left += unit.width + UNIT_GAP
                if name == DUMMY:
                    half = RULES["M1.a"] / 2
                    ends = [slot.at(centre, 0)[0] for centre, _ in unit.columns]
                    plates.append((min(ends) - half, max(ends) + half, slot.at(0, 0)[1], row))
                    continue
                for centre, terminal in unit.columns:
                    net = f"{name}_{terminal}"
                    x, y = slot.at(centre, OVERLAP)
                    self.stub(x, y, tracks[net], RULES["M1.a"])
                    stubs[net].append(x)
                net = f"{name}_G"
                width = min(unit.gate_pad[2] - unit.gate_pad[0], PAD)
                x, y = slot.at(unit.gate_x, unit.gate_pad[3] - OVERLAP)
                self.stub(x, y, tracks[net], width)
                stubs[net].append(x)
        return stubs, plates, right

    def join(self, channels, stubs, right):
        """Metal1 lines beside the array join each net's two tracks, and the tracks run out to them."""
        nets = [f"{device.name}_{terminal}" for device in self.devices for terminal in netlist.TERMINALS]
        for index, net in enumerate(nets):
            x = right + index * TRACK_PITCH
            high, low = channels.upper[net], channels.lower[net]
            self.shape("Metal1", x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)
            start = min(stubs[net]) - PAD / 2 - RULES["M2.c1"]
            for y in (high, low):
                self.via(x, y)
                self.shape("Metal2", start, y - TRACK_WIDTH / 2, x + PAD / 2 + RULES["M2.c1"], y + TRACK_WIDTH / 2)
            self.label("Metal2", net, min(stubs[net]), high)

    def build(self):
        made = {}
        units = {device.name: self.unit_cell(f"{self.name}_{device.name}", self.pcell(device.unit, made))
                 for device in self.devices}
        pattern = common_centroid([(device.name, device.units) for device in self.devices])

        # Each row-end dummy is the unit of its neighbour in the row, as the netlist has it
        devices = {device.name: device for device in self.devices}
        dummies = {}
        rows = []
        for row in pattern:
            slots = []
            for column, name in enumerate(row):
                if name == DUMMY:
                    beside = neighbour(row, column)
                    if beside not in dummies:
                        dummies[beside] = self.unit_cell(f"{self.name}_{DUMMY}_{beside}",
                                                         self.pcell(devices[beside].unit, made))
                    slots.append((name, dummies[beside]))
                else:
                    slots.append((name, units[name]))
            rows.append(slots)

        channels = self.channels([*units.values(), *dummies.values()])
        stubs, plates, right = self.place(rows, channels)
        self.join(channels, stubs, right + UNIT_GAP + PAD / 2)

        inside = self.cell.bbox()
        ring = self.ring(inside)

        # Dummies tied to the ring through Metal1 plates
        for start, end, edge, row in plates:
            if row == 0:
                self.shape("Metal1", start, edge, end, ring[3] - RING_WIDTH / 2)
            else:
                self.shape("Metal1", start, ring[1] + RING_WIDTH / 2, end, edge)

        # One thick-oxide region over every unit
        um = self.layout.dbu
        self.shape("ThickGateOx", inside.left * um - THICK_OXIDE_MARGIN, inside.bottom * um - THICK_OXIDE_MARGIN,
                   inside.right * um + THICK_OXIDE_MARGIN, inside.top * um + THICK_OXIDE_MARGIN)
        return self.cell

    def ring(self, inside):
        """A closed guard ring round the box inside, tied to the ring's net. Returns its outer edges in um."""
        um = self.layout.dbu
        edges = (inside.left * um, inside.bottom * um, inside.right * um, inside.top * um)
        return guard_ring(self.cell, self.layers, edges, self.kind, netlist.RING_NET[self.kind])


def draw(design, name):
    """Draw one mirror array of a design in a new layout and return the layout."""
    layout = new_layout()
    _, kind, _ = ARRAYS[name]
    Array(layout, name, design.array(name), kind).build()
    return layout

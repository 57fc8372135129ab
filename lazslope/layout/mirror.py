import dataclasses

import klayout.db as db

from .. import netlist
from ..design import ARRAYS
from .pattern import DUMMY, common_centroid
from .rules import GRID, LAYERS, RULES

PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}

# Array spacings in um, each above the rule it keeps
UNIT_GAP = 0.80        # Activ to Activ along a row, room for two Via1 pads and the pSD of a PMOS unit
TRACK_WIDTH = 0.30     # Metal2 track, a Via1 with enclosure on every side
TRACK_PITCH = 0.62
PAD = RULES["V1.a"] + 2 * RULES["V1.c1"]
CHANNEL_GAP = 0.50     # from a row's last shape to the first track of its channel
RING_WIDTH = 0.60
RING_MARGIN = 1.00     # from the outermost shape inside to the ring's Activ
THICK_OXIDE_MARGIN = 0.40
WELL_MARGIN = 0.62     # NWell beyond the n+ ring
IMPLANT_MARGIN = 0.10  # pSD beyond the p+ ring on both sides
BAR_HEIGHT = 0.34      # GatPoly bar that joins the fingers above the channel
OVERLAP = 0.10         # a stub reaches this far into the terminal that it leaves


def nm(value):
    """A length in um as a whole number of database units, snapped to the kit's grid."""
    return int(round(round(value / GRID) * GRID * 1000))


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


@dataclasses.dataclass
class UnitCell:
    """A unit cell and where its terminals lie, in um in its own frame, with the gate bar above the Activ."""
    cell: object
    width: float            # of the Activ
    height: float
    columns: list           # (x centre, 'S' or 'D') of each source and drain Metal1 column
    gate_x: float
    gate_pad: tuple         # left, bottom, right, top
    bar_top: float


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

    def unit_cell(self, name, pcell):
        """The kit's PCell with a GatPoly bar over its fingers and a contacted gate pad on the bar."""
        cell = self.layout.create_cell(name)
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        um = self.layout.dbu

        def boxes(layer):
            region = db.Region(pcell.begin_shapes_rec(self.layers[layer])).merged()
            return sorted((b.left * um, b.bottom * um, b.right * um, b.top * um) for b in (p.bbox() for p in region.each()))

        fingers = boxes("GatPoly")
        active = db.Region(pcell.begin_shapes_rec(self.layers["Activ"])).bbox()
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

    def channels(self, unit):
        """Tracks of every net: gate channels outside the rows, drain-source channels between them."""
        above = unit.bar_top - unit.height
        gates = [f"{device.name}_G" for device in self.devices]
        drain_source = [f"{device.name}_{terminal}" for device in self.devices for terminal in "DS"]
        upper = {net: unit.height + above + CHANNEL_GAP + index * TRACK_PITCH for index, net in enumerate(gates)}
        upper |= {net: -CHANNEL_GAP - index * TRACK_PITCH for index, net in enumerate(drain_source)}
        lower = {net: -CHANNEL_GAP - (len(drain_source) + index) * TRACK_PITCH for index, net in enumerate(drain_source)}
        lower_top = min(lower.values()) - CHANNEL_GAP
        lower |= {net: lower_top - unit.height - above - CHANNEL_GAP - index * TRACK_PITCH
                  for index, net in enumerate(gates)}
        return Channels(upper, lower, lower_top)

    def place(self, rows, units, channels):
        """Units in their rows, with stubs to the tracks. Returns each net's stub positions and the dummies."""
        pitch = units[DUMMY].width + UNIT_GAP
        stubs = {net: [] for net in channels.upper}
        dummies = []
        for row, names in enumerate(rows):
            # The lower row is the upper one mirrored about its Activ's upper edge
            if row == 0:
                tracks, height, mirror = channels.upper, lambda y: y, db.Trans.R0
            else:
                tracks, height, mirror = channels.lower, lambda y: channels.lower_top - y, db.Trans.M0
            for column, name in enumerate(names):
                unit = units[name]
                x = column * pitch
                self.cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(mirror, nm(x), nm(height(0)))))
                if name == DUMMY:
                    half = RULES["M1.a"] / 2
                    dummies.append((x + unit.columns[0][0] - half, x + unit.columns[-1][0] + half, height(0), row))
                    continue
                for centre, terminal in unit.columns:
                    net = f"{name}_{terminal}"
                    self.stub(x + centre, height(OVERLAP), tracks[net], RULES["M1.a"])
                    stubs[net].append(x + centre)
                net = f"{name}_G"
                width = min(unit.gate_pad[2] - unit.gate_pad[0], PAD)
                self.stub(x + unit.gate_x, height(unit.gate_pad[3] - OVERLAP), tracks[net], width)
                stubs[net].append(x + unit.gate_x)
        return stubs, dummies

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
        unit = self.devices[0].unit
        pcell = self.layout.create_cell(PCELLS[self.kind], "SG13_dev", {
            "w": f"{unit.width_um:g}u", "l": f"{unit.length_um:g}u", "ng": str(unit.fingers)})
        names = [device.name for device in self.devices] + [DUMMY]
        units = {name: self.unit_cell(f"{self.name}_{name}", pcell) for name in names}
        rows = common_centroid([(device.name, device.units) for device in self.devices])

        channels = self.channels(units[DUMMY])
        stubs, dummies = self.place(rows, units, channels)
        self.join(channels, stubs, len(rows[0]) * (units[DUMMY].width + UNIT_GAP) + PAD / 2)

        inside = self.cell.bbox()
        ring = self.ring(inside)

        # Dummies tied to the ring through Metal1 plates
        for left, right, edge, row in dummies:
            if row == 0:
                self.shape("Metal1", left, edge, right, ring[3] - RING_WIDTH / 2)
            else:
                self.shape("Metal1", left, ring[1] + RING_WIDTH / 2, right, edge)

        # One thick-oxide region over every unit
        um = self.layout.dbu
        self.shape("ThickGateOx", inside.left * um - THICK_OXIDE_MARGIN, inside.bottom * um - THICK_OXIDE_MARGIN,
                   inside.right * um + THICK_OXIDE_MARGIN, inside.top * um + THICK_OXIDE_MARGIN)
        return self.cell

    def ring(self, inside):
        """A closed guard ring round the box inside, tied to the ring's net. Returns its outer edges in um."""
        um = self.layout.dbu
        left = inside.left * um - RING_MARGIN - RING_WIDTH
        bottom = inside.bottom * um - RING_MARGIN - RING_WIDTH
        right = inside.right * um + RING_MARGIN + RING_WIDTH
        top = inside.top * um + RING_MARGIN + RING_WIDTH
        outer = box(left, bottom, right, top)
        inner = box(left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH)
        band = db.Region(outer) - db.Region(inner)
        self.cell.shapes(self.layers["Activ"]).insert(band)
        self.cell.shapes(self.layers["Metal1"]).insert(band)

        if self.kind == "nmos":
            implant = db.Region(outer.enlarged(nm(IMPLANT_MARGIN))) - db.Region(inner.enlarged(-nm(IMPLANT_MARGIN)))
            self.cell.shapes(self.layers["pSD"]).insert(implant)
        else:
            self.cell.shapes(self.layers["NWell"]).insert(outer.enlarged(nm(WELL_MARGIN)))

        # Contacts along the band's centre line. The top and bottom rows run into the corners, so the side rows
        # stop a contact space short of them.
        size, pitch = RULES["Cnt.a"], RULES["Cnt.a"] + RULES["Cnt.b"]
        middle = RING_WIDTH / 2
        for low, high, fixed, horizontal in ((left, right, bottom + middle, True), (left, right, top - middle, True),
                                             (bottom + RING_WIDTH, top - RING_WIDTH, left + middle, False),
                                             (bottom + RING_WIDTH, top - RING_WIDTH, right - middle, False)):
            if horizontal:
                low, high = low + RING_WIDTH / 2 - size / 2, high - RING_WIDTH / 2 + size / 2
            else:
                low, high = low + RULES["Cnt.b"], high - RULES["Cnt.b"]
            count = int((high - low + RULES["Cnt.b"]) / pitch + 1e-9)
            start = (low + high) / 2 - (count * pitch - RULES["Cnt.b"]) / 2
            for index in range(count):
                along = start + index * pitch
                if horizontal:
                    self.shape("Cont", along, fixed - size / 2, along + size, fixed + size / 2)
                else:
                    self.shape("Cont", fixed - size / 2, along, fixed + size / 2, along + size)

        net = netlist.RING_NET[self.kind]
        y = (bottom + top) / 2
        self.cell.shapes(self.layers["Metal1.label"]).insert(db.Text(net, db.Trans(nm(left + middle), nm(y))))
        self.shape("Metal1.pin", left, y - middle, left + RING_WIDTH, y + middle)
        return left, bottom, right, top


def draw(design, name):
    """Draw one mirror array of a design in a new layout and return the layout."""
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev is not loaded; KLAYOUT_PATH must name the kit's klayout folder")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    _, kind, _ = ARRAYS[name]
    Array(layout, name, design.array(name), kind).build()
    return layout

import klayout.db as db

from .. import netlist
from ..design import REGIONS
from .kit import new_layout
from .ring import IMPLANT_MARGIN, RING_WIDTH, box, guard_ring
from .rules import LAYERS, RULES

# Bodies of neighbouring strips stand this far apart. The PCell draws pSD, EXTBlock and SalBlock 0.18 to 0.20 um
# beside the body, so at this gap they overlap and merge into one. Kept apart they would need a gap of 0.82 um
# (Sal.b), which nearly doubles the pitch of a 0.5 um strip.
STRIP_GAP = 0.30

TRACK_WIDTH = 0.30      # Metal2 from a port's via to the region's edge
RING_NET = "VSS"


class Strips:
    """One resistor of a design as a row of equal strips with a dummy at each end, in series from the first
    strip's lower end. Strip i has its body's lower left corner at (i * pitch, 0); strips 0 and count + 1 are
    the dummies."""

    def __init__(self, layout, name, resistor):
        self.layout = layout
        self.name = name
        self.resistor = resistor
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.pcell = layout.create_cell(resistor.model, "SG13_dev", {
            "w": f"{resistor.width_um:g}u", "l": f"{resistor.length_um:g}u", "b": 0})
        if self.pcell is None:
            raise RuntimeError(f"the kit's PCell library SG13_dev has no {resistor.model}")
        self.pitch = resistor.width_um + STRIP_GAP

        # Head pads of the PCell, lower one first, as left, bottom, right, top in um
        um = layout.dbu
        pads = db.Region(self.pcell.begin_shapes_rec(self.layers["Metal1"])).merged()
        self.pads = sorted(((b.left * um, b.bottom * um, b.right * um, b.top * um)
                            for b in (polygon.bbox() for polygon in pads.each())), key=lambda pad: pad[1])
        if len(self.pads) != 2:
            raise RuntimeError(f"the {resistor.model} PCell has {len(self.pads)} Metal1 pads, not one on each head")

    def shape(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layers[layer]).insert(box(left, bottom, right, top))

    def pad(self, strip, end):
        """The Metal1 pad of a strip's lower (0) or upper (1) end."""
        left, bottom, right, top = self.pads[end]
        return left + strip * self.pitch, bottom, right + strip * self.pitch, top

    def via(self, x, y):
        half = RULES["V1.a"] / 2
        self.shape("Via1", x - half, y - half, x + half, y + half)

    def port(self, net, x, y, edge):
        """A Via1 at (x, y) on Metal1 and a Metal2 line from it to the edge at height edge, with the pin and its
        label at the edge."""
        self.via(x, y)
        half = TRACK_WIDTH / 2
        reach = RULES["V1.a"] / 2 + RULES["M2.c1"]
        if edge < y:
            self.shape("Metal2", x - half, edge, x + half, y + reach)
            pin = (x - half, edge, x + half, edge + TRACK_WIDTH)
        else:
            self.shape("Metal2", x - half, y - reach, x + half, edge)
            pin = (x - half, edge - TRACK_WIDTH, x + half, edge)
        self.shape("Metal2.pin", *pin)
        self.cell.shapes(self.layers["Metal2.label"]).insert(
            db.Text(net, db.Trans(box(*pin).center().x, box(*pin).center().y)))

    def build(self):
        count = self.resistor.strips
        um = self.layout.dbu
        for strip in range(count + 2):
            self.cell.insert(db.CellInstArray(self.pcell.cell_index(), db.Trans(round(strip * self.pitch / um), 0)))

        # Series joins at alternate ends, the first at the upper end
        for strip in range(1, count):
            end = strip % 2
            left, bottom, _, top = self.pad(strip, end)
            _, _, right, _ = self.pad(strip + 1, end)
            self.shape("Metal1", left, bottom, right, top)

        inside = self.cell.bbox()
        ring = guard_ring(self.cell, self.layers, (inside.left * um, inside.bottom * um, inside.right * um,
                                                   inside.top * um), "nmos", RING_NET)

        # Dummies tied to the ring's sides at both ends
        for end in (0, 1):
            left, bottom, right, top = self.pad(0, end)
            self.shape("Metal1", ring[0] + RING_WIDTH / 2, bottom, right, top)
            left, bottom, right, top = self.pad(count + 1, end)
            self.shape("Metal1", left, bottom, ring[2] - RING_WIDTH / 2, top)

        # Ports on the lower and upper edges, which the ring's pSD sets
        low, high = ring[1] - IMPLANT_MARGIN, ring[3] + IMPLANT_MARGIN
        first, last = (f"{self.resistor.name}_{end}" for end in netlist.RESISTOR_ENDS)
        for net, strip, end in ((first, 1, 0), (last, count, count % 2)):
            left, bottom, right, top = self.pad(strip, end)
            self.port(net, (left + right) / 2, (bottom + top) / 2, high if end else low)
        left, _, right, _ = self.pad(count + 1, 0)
        self.port(RING_NET, (left + right) / 2, ring[1] + RING_WIDTH / 2, low)
        return self.cell


def draw(design, name):
    """Draw one resistor region of a design in a new layout and return the layout."""
    layout = new_layout()
    _, _, (resistor,) = REGIONS[name]
    Strips(layout, name, design.resistors[resistor]).build()
    return layout

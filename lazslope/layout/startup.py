import math

import klayout.db as db

from .. import netlist
from ..design import EVERY_REGION, DesignError
from .kit import new_layout
from .ring import RING_WIDTH, box, guard_ring, nm
from .rules import GRID, LAYERS, RULES

# The start-up as it is drawn: the two NMOS devices in a p+ ring, the pull-up strings in an n+ ring beside it
WIRING = {"MS1": ("VDD", "INJECT", "A"), "MS2": ("INJECT", "A", "VSS"), "MS3": ("INJECT", "VSS", "VDD")}
MODELS = {"MS1": "sg13_hv_nmos", "MS2": "sg13_hv_nmos", "MS3": "sg13_hv_pmos"}
STRINGS = 2

# NMOS row spacings in um, each above the rule it keeps
UNIT_GAP = 0.80        # Activ to Activ along the row
TRACK_WIDTH = 0.30     # Metal2 track, a Via1 with enclosure on every side
TRACK_PITCH = 0.62
PAD = RULES["V1.a"] + 2 * RULES["V1.c1"]
CHANNEL_GAP = 0.50     # from a gate pad to the first track's centre
GATE_PAD = 0.34        # GatPoly pad beyond a gate's end cap, which carries the gate's contacts
OVERLAP = 0.10         # a stub reaches this far into the terminal that it leaves
THICK_OXIDE_MARGIN = 0.30
NMOS_RING_MARGIN = 0.70  # from the row's outermost shape to its ring, the thick oxide's margin and TGO.b
PMOS_RING_MARGIN = 0.40  # from the strings' implant and thick oxide to their ring, above TGO.b
BLOCK_GAP = 0.60       # p+ implant of the NMOS ring to the pull-up's NWell, with the implant above NW.f1

# Series strings in um. A row of two 10 um gates keeps the pull-up about as tall as the NMOS row beside it.
GATES_PER_ROW = 2
SERIES_GAP = 0.30      # uncontacted Activ between two gates of a string, above Gat.b1
TURN_CLEAR = 0.15      # gate to the Activ that turns into the next row, above Gat.d
CONTACT_CLEAR = 0.14   # Cont to gate at a string's end, as the kit's PCell draws it (Cnt.f is 0.11)
BAR = 0.20             # GatPoly bar that joins the gates of two rows
SPINE = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]
SPINE_CLEAR = 0.20     # from the spine that joins the bars to the nearest Activ
FREE_GAP = 2 * RULES["Gat.c"] + RULES["Gat.b"]
BAR_GAP = 2 * RULES["Gat.c"] + BAR


def snap(value):
    return round(value / GRID) * GRID


class Startup:
    def __init__(self, layout, name, devices):
        self.layout = layout
        self.name = name
        self.devices = devices
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def shape(self, layer, left, bottom, right, top, cell=None):
        (cell or self.cell).shapes(self.layers[layer]).insert(box(left, bottom, right, top))

    def via(self, x, y, cell=None):
        half = RULES["V1.a"] / 2
        self.shape("Via1", x - half, y - half, x + half, y + half, cell)
        self.shape("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, cell)

    def contact(self, x, y, cell):
        half = RULES["Cnt.a"] / 2
        self.shape("Cont", x - half, y - half, x + half, y + half, cell)

    def track(self, y, left, right):
        self.shape("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    def stub(self, x, start, end, width):
        """A Metal1 line from a terminal at height start to the track at height end, with its via."""
        low, high = sorted((start, end))
        self.shape("Metal1", x - width / 2, low - (PAD / 2 if end < start else 0), x + width / 2,
                   high + (PAD / 2 if end > start else 0))
        self.via(x, end)

    def bounds(self, cell, layers=None):
        """The bounding box of a cell's shapes on some layers (all by default), in um."""
        found = db.Box()
        for layer in layers or self.layers:
            found += db.Region(cell.begin_shapes_rec(self.layers[layer])).bbox()
        um = self.layout.dbu
        return found.left * um, found.bottom * um, found.right * um, found.top * um

    # NMOS row

    def gate_pad(self, x, gate, above):
        """A GatPoly pad on one end of a unit's gate with a row of contacts and their Metal1. Returns the pad's
        Metal1 edge away from the Activ, its centre x and its Metal1 width."""
        left, bottom, right, high = gate
        size, space = RULES["Cnt.a"], RULES["Cnt.b"]
        count = 2 if right - left - 2 * RULES["Cnt.d"] >= 2 * size + space else 1
        span = count * size + (count - 1) * space
        centre = x + (left + right) / 2
        if above:
            low = high - 0.01
        else:
            low = bottom + 0.01 - GATE_PAD
        self.shape("GatPoly", x + left, low, x + right, low + GATE_PAD)
        middle = low + GATE_PAD / 2
        for index in range(count):
            self.contact(centre - span / 2 + size / 2 + index * (size + space), middle, self.cell)
        enclosure = RULES["M1.c1"]
        half = size / 2 + enclosure
        self.shape("Metal1", centre - span / 2 - enclosure, middle - half, centre + span / 2 + enclosure, middle + half)
        return (middle + half if above else middle - half), centre, span + 2 * enclosure

    def frame(self, pcell):
        """The Activ size of a PCell and the boxes of its GatPoly and Metal1, in um from the Activ's lower left
        corner."""
        activ = self.bounds(pcell, ["Activ"])

        def moved(edges):
            return edges[0] - activ[0], edges[1] - activ[1], edges[2] - activ[0], edges[3] - activ[1]

        return (activ[2] - activ[0], activ[3] - activ[1], moved(self.bounds(pcell, ["GatPoly"])),
                moved(self.bounds(pcell, ["Metal1"])), activ)

    def nmos_row(self):
        """MS1 and MS2 as the kit's nmosHV PCells in a row, with their tracks and a p+ ring. Returns the ring's
        outer edges, each net's track height and the ends of the tracks."""
        pcells = {}
        placed = []
        left = 0.0
        for name in ("MS1", "MS2"):
            unit = self.devices[name].unit
            key = (unit.width_um, unit.length_um)
            if key not in pcells:
                pcells[key] = self.layout.create_cell("nmosHV", "SG13_dev", {
                    "w": f"{unit.width_um:g}u", "l": f"{unit.length_um:g}u", "ng": "1"})
            pcell = pcells[key]
            width, height, gate, metal, activ = self.frame(pcell)
            for _ in range(self.devices[name].units):
                self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(nm(left - activ[0]), nm(-activ[1]))))
                placed.append((name, left, width, height, gate, metal))
                left += width + UNIT_GAP

        # Gate pads: MS1's above the row, MS2's below
        pads = [self.gate_pad(x, gate, above=name == "MS1") for name, x, _, _, gate, _ in placed]
        height = max(height for _, _, _, height, _, _ in placed)
        upper_pad = max(edge for (name, *_), (edge, _, _) in zip(placed, pads) if name == "MS1")
        lower_pad = min(edge for (name, *_), (edge, _, _) in zip(placed, pads) if name == "MS2")
        tracks = {"INJECT": upper_pad + CHANNEL_GAP, "VDD": upper_pad + CHANNEL_GAP + TRACK_PITCH,
                  "A": lower_pad - CHANNEL_GAP}

        # Stubs to the tracks
        stubs = {net: [] for net in tracks}
        column = RULES["M1.a"]
        sources = []
        for (name, x, _, _, _, metal), (edge, centre, span) in zip(placed, pads):
            drain, gate, source = WIRING[name]
            source_x, drain_x = x + metal[0] + column / 2, x + metal[2] - column / 2
            self.stub(drain_x, height - OVERLAP, tracks[drain], column)
            stubs[drain].append(drain_x)
            if source in tracks:
                self.stub(source_x, OVERLAP, tracks[source], column)
                stubs[source].append(source_x)
            else:
                sources.append(source_x)
            self.stub(centre, edge - (OVERLAP if name == "MS1" else -OVERLAP), tracks[gate], min(span, PAD))
            stubs[gate].append(centre)
        ends = {}
        for net, xs in stubs.items():
            ends[net] = (min(xs) - PAD / 2 - RULES["M2.c1"], max(xs) + PAD / 2 + RULES["M2.c1"])
            self.track(tracks[net], *ends[net])

        inside = self.bounds(self.cell)
        ring = guard_ring(self.cell, self.layers, inside, "nmos", "VSS", NMOS_RING_MARGIN)

        # MS2's sources to the ring
        for x in sources:
            self.shape("Metal1", x - column / 2, ring[1] + RING_WIDTH / 2, x + column / 2, OVERLAP)

        self.shape("ThickGateOx", inside[0] - THICK_OXIDE_MARGIN, inside[1] - THICK_OXIDE_MARGIN,
                   inside[2] + THICK_OXIDE_MARGIN, inside[3] + THICK_OXIDE_MARGIN)
        return ring, tracks, ends

    # Pull-up strings

    def string_rows(self, unit):
        """Each row of one string, from its start: (row, direction, gate lefts in the order of the string),
        with the string's gates folded back and forth."""
        per_row = min(GATES_PER_ROW, unit.series)
        lefts = [index * (unit.length_um + SERIES_GAP) for index in range(per_row)]
        rows = []
        for row in range(math.ceil(unit.series / per_row)):
            count = min(per_row, unit.series - row * per_row)
            if row % 2 == 0:
                rows.append((row, 1, lefts[:count]))
            else:
                rows.append((row, -1, lefts[::-1][:count]))
        return rows, lefts[-1] + unit.length_um

    def pull_up(self, unit):
        """MS3 in a cell of its own: two strings, the upper one folded upwards from the middle and the lower one
        its mirror image, both starting at INJECT in the middle and ending at VDD at the outer rows. Returns the
        cell, the ring's outer edges, the INJECT via and the VSS via on the spine, in the cell's own um."""
        cell = self.layout.create_cell(f"{self.name}_pull_up")
        width, length = unit.width_um, unit.length_um
        rows, span = self.string_rows(unit)
        size = RULES["Cnt.a"]
        pad_height = max(width, size + 2 * RULES["Cnt.c"])
        turn = {-1: (-TURN_CLEAR - width, -TURN_CLEAR), 1: (span + TURN_CLEAR, span + TURN_CLEAR + width)}

        # Row heights in the upper string
        bottoms = [FREE_GAP / 2]
        for row in range(1, len(rows)):
            bottoms.append(bottoms[-1] + width + (BAR_GAP if row % 2 else FREE_GAP))

        activ_left = min(turn[-1][0], -CONTACT_CLEAR - size - RULES["Cnt.c"])
        spine = (activ_left - SPINE_CLEAR - SPINE, activ_left - SPINE_CLEAR)
        poly = db.Region()
        ends = []
        bars = []
        for sign in (1, -1):
            strip = db.Region()

            def rect(left, bottom, right, top):
                """A box in the upper string's frame, mirrored into the lower string."""
                low, high = sorted((sign * bottom, sign * top))
                return box(left, low, right, high)

            for row, direction, lefts in rows:
                bottom, top = bottoms[row], bottoms[row] + width
                for left in lefts:
                    gate = rect(left, bottom - RULES["Gat.c"], left + length, top + RULES["Gat.c"])
                    poly.insert(gate)

                # Contacted string ends and turns
                first, last = lefts[0], lefts[-1]
                start_side, end_side = -direction, direction
                edges = []
                for side, gate_left, net in ((start_side, first, "INJECT" if row == 0 else None),
                                             (end_side, last, "VDD" if row == rows[-1][0] else None)):
                    if net:
                        if side < 0:
                            contact = gate_left - CONTACT_CLEAR - size / 2
                        else:
                            contact = gate_left + length + CONTACT_CLEAR + size / 2
                        reach = contact + side * (size / 2 + RULES["Cnt.c"])
                        middle = (bottom + top) / 2
                        strip.insert(rect(contact - size / 2 - RULES["Cnt.c"], middle - pad_height / 2,
                                          contact + size / 2 + RULES["Cnt.c"], middle + pad_height / 2))
                        ends.append((net, contact, sign * middle))
                        edges.append(reach)
                    else:
                        edges.append(turn[side][0] if side < 0 else turn[side][1])
                        if side == end_side:
                            strip.insert(rect(turn[side][0], bottom, turn[side][1], bottoms[row + 1] + width))
                strip.insert(rect(min(edges), bottom, max(edges), top))

                # Bar above each even row
                if row % 2 == 0:
                    bar = top + RULES["Gat.c"]
                    right = max(left + length for _, _, pair in rows[row:row + 2] for left in pair)
                    bars.append(sign * (bar + BAR / 2))
                    poly.insert(rect(spine[0], bar, right, bar + BAR))
            strip.merge()
            cell.shapes(self.layers["Activ"]).insert(strip)

        # Spine over every bar, with the gates' VSS contact
        reach = max(BAR / 2, RULES["Cnt.a"] / 2 + RULES["Cnt.d"])
        poly.insert(box(spine[0], min(bars) - reach, spine[1], max(bars) + reach))
        poly.merge()
        cell.shapes(self.layers["GatPoly"]).insert(poly)
        spine_x = (spine[0] + spine[1]) / 2
        vss_y = max(y for y in bars if y < 0)
        self.contact(spine_x, vss_y, cell)
        self.via(spine_x, vss_y, cell)

        # A via pad on its own is smaller than M1.d, so it grows along the spine
        half = math.ceil(RULES["M1.d"] / PAD / 2 / GRID) * GRID
        self.shape("Metal1", spine_x - PAD / 2, vss_y - half, spine_x + PAD / 2, vss_y + half, cell)

        # INJECT contacts joined in the middle
        metal = RULES["M1.c1"]
        injects = [(x, y) for net, x, y in ends if net == "INJECT"]
        for net, x, y in ends:
            self.contact(x, y, cell)
        x = injects[0][0]
        low, high = min(y for _, y in injects), max(y for _, y in injects)
        self.shape("Metal1", x - PAD / 2, low - size / 2 - metal, x + PAD / 2, high + size / 2 + metal, cell)
        inject = (x, (low + high) / 2)
        self.via(*inject, cell)

        # Implant and thick oxide
        covered = db.Region(cell.begin_shapes_rec(self.layers["Activ"])) + poly
        implant = covered.bbox().enlarged(nm(max(RULES["pSD.i1"], RULES["TGO.c"])))
        cell.shapes(self.layers["pSD"]).insert(implant)
        cell.shapes(self.layers["ThickGateOx"]).insert(implant)

        inside = self.bounds(cell)
        ring = guard_ring(cell, self.layers, inside, "pmos", "VDD", PMOS_RING_MARGIN)

        # VDD ends out to the ring
        for net, x, y in ends:
            if net == "VDD":
                edge = ring[3] - RING_WIDTH / 2 if y > 0 else ring[1] + RING_WIDTH / 2
                low, high = sorted((y - math.copysign(size / 2 + metal, y), edge))
                self.shape("Metal1", x - PAD / 2, low, x + PAD / 2, high, cell)
        return cell, ring, inject, (spine_x, vss_y)

    def place(self, cell, dx, dy):
        """Copy the shapes of a cell into the region, moved by dx and dy um, and drop the cell."""
        trans = db.Trans(nm(dx), nm(dy))
        for index in self.layout.layer_indexes():
            for shape in cell.shapes(index).each():
                self.cell.shapes(index).insert(shape, trans)
        self.layout.delete_cell(cell.cell_index())

    def pin(self, net, y, inner, outer):
        """A Metal2 line from inner to the region's edge at outer, with its pin and label at the edge."""
        left, right = sorted((inner, outer))
        self.track(y, left, right)
        length = min(right - left, 4 * TRACK_WIDTH)
        start = outer - length if outer > inner else outer
        self.shape("Metal2.pin", start, y - TRACK_WIDTH / 2, start + length, y + TRACK_WIDTH / 2)
        self.cell.shapes(self.layers["Metal2.label"]).insert(
            db.Text(net, db.Trans(nm(start + length / 2), nm(y))))

    def build(self):
        ring, tracks, ends = self.nmos_row()
        pull_up, pull_ring, inject, spine = self.pull_up(self.devices["MS3"].unit)

        # Pull-up beside the NMOS row
        outside = self.bounds(self.cell)
        well = self.bounds(pull_up, ["NWell"])
        dx = snap(outside[2] + BLOCK_GAP - well[0])
        dy = snap((ring[1] + ring[3]) / 2 - (pull_ring[1] + pull_ring[3]) / 2)
        self.place(pull_up, dx, dy)
        pull_ring = (pull_ring[0] + dx, pull_ring[1] + dy, pull_ring[2] + dx, pull_ring[3] + dy)
        inject = (inject[0] + dx, inject[1] + dy)
        spine = (spine[0] + dx, spine[1] + dy)

        # INJECT leaves the NMOS row above it and steps down to the strings' middle in the gap between the rings
        jog = snap((ring[2] + pull_ring[0]) / 2)
        if not inject[1] + TRACK_PITCH <= tracks["INJECT"] or not spine[1] < inject[1] - TRACK_PITCH:
            raise DesignError(f"{self.name}: the pull-up's middle lies above the NMOS row's INJECT track, "
                              "so the routes between them would cross")
        half = TRACK_WIDTH / 2
        self.track(tracks["INJECT"], ends["INJECT"][1] - PAD, jog + half)
        self.shape("Metal2", jog - half, inject[1] - half, jog + half, tracks["INJECT"] + half)
        self.track(inject[1], jog - half, inject[0] + PAD / 2 + RULES["M2.c1"])

        # MS1's VDD lands on the pull-up's ring, in its upper corner where the ring is lower than the track
        band = pull_ring[0] + RING_WIDTH / 2
        landing = min(tracks["VDD"], pull_ring[3] - RING_WIDTH / 2)
        if landing < inject[1] + TRACK_PITCH:
            raise DesignError(f"{self.name}: MS1's VDD track would cross INJECT on its way to the pull-up's ring")
        self.track(tracks["VDD"], ends["VDD"][1] - PAD, band + half)
        self.shape("Metal2", band - half, landing - half, band + half, tracks["VDD"] + half)
        self.via(band, landing)

        # Strings' gates to the NMOS ring
        band = ring[2] - RING_WIDTH / 2
        self.track(spine[1], band - PAD / 2 - RULES["M2.c1"], spine[0] + PAD / 2 + RULES["M2.c1"])
        self.via(band, spine[1])

        # Pins: A and VSS left, VDD right
        edge = self.bounds(self.cell)
        self.pin("A", tracks["A"], ends["A"][1], edge[0])
        middle = (ring[1] + ring[3]) / 2
        self.via(ring[0] + RING_WIDTH / 2, middle)
        self.pin("VSS", middle, ring[0] + RING_WIDTH / 2 + PAD / 2 + RULES["M2.c1"], edge[0])
        middle = (pull_ring[1] + pull_ring[3]) / 2
        self.via(pull_ring[2] - RING_WIDTH / 2, middle)
        self.pin("VDD", middle, pull_ring[2] - RING_WIDTH / 2 - PAD / 2 - RULES["M2.c1"], edge[2])
        return self.cell


def drawable(design, name):
    """Fails for a start-up that this generator cannot draw."""
    devices = EVERY_REGION[name][2]
    wiring = netlist.WIRING[design.cell]
    for device in devices:
        if wiring[device] != WIRING[device]:
            raise DesignError(f"{name}: {device} is wired {wiring[device]}, but the layout draws {WIRING[device]}")
        unit = design.devices[device].unit
        if unit.model != MODELS[device] or unit.fingers != 1:
            raise DesignError(f"{name}: {device} must be one finger of {MODELS[device]}, not {unit.fingers} of "
                              f"{unit.model}")
    for device in ("MS1", "MS2"):
        if design.devices[device].unit.series != 1:
            raise DesignError(f"{name}: {device} must be single units, not strings")
    if design.devices["MS3"].units != STRINGS:
        raise DesignError(f"{name}: the layout draws {STRINGS} strings of MS3, not {design.devices['MS3'].units}")


def draw(design, name):
    """Draw the start-up region of a design in a new layout and return the layout."""
    drawable(design, name)
    layout = new_layout()
    Startup(layout, name, design.devices).build()
    return layout

import dataclasses
import math
import pathlib

import klayout.db as db

from ..design import ARRAYS, REGIONS
from ..netlist import RING_NET
from ..pattern import DUMMY
from .rules import LAYERS, RULES

TOLERANCE_UM = 0.05

# An offset of exactly 0.05 um must not fail on the rounding of the float arithmetic
ROUNDING_UM = 1e-9


class CheckError(ValueError):
    """The check could not judge its input at all."""


@dataclasses.dataclass(frozen=True)
class Size:
    """A unit's gate as drawn, in um. The fingers cross the row, so a finger's length runs along it and the width
    is the sum over the fingers."""
    width: float
    length: float
    fingers: int

    def __str__(self):
        return f"{self.width:.3f}/{self.length:.3f} um with {self.fingers} finger{'s' if self.fingers > 1 else ''}"


@dataclasses.dataclass
class Placement:
    device: str
    units: int
    x: float
    y: float
    offset: float
    size: Size


@dataclasses.dataclass
class Report:
    cell: str
    kind: str
    centre: tuple = None
    devices: list = dataclasses.field(default_factory=list)
    rows: list = dataclasses.field(default_factory=list)
    dummies: list = dataclasses.field(default_factory=list)     # (row, end, Size) of each row-end dummy
    ring: str = "none found"
    faults: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    @property
    def worst(self):
        return max(self.devices, key=lambda placement: placement.offset, default=None)

    def lines(self):
        out = [f"{self.cell} ({self.kind})"]
        if self.centre:
            out.append(f"  array centre    ({self.centre[0]:.3f}, {self.centre[1]:.3f}) um")
        if self.devices:
            out.append(f"  {'device':<8}{'units':>6}{'W um':>9}{'L um':>9}{'fingers':>9}{'centroid x um':>16}"
                       f"{'centroid y um':>16}{'off centre um':>16}")
            for placement in self.devices:
                size = placement.size
                out.append(f"  {placement.device:<8}{placement.units:>6}{size.width:>9.3f}{size.length:>9.3f}"
                           f"{size.fingers:>9}{placement.x:>16.3f}{placement.y:>16.3f}{placement.offset:>16.3f}")
        for index, names in enumerate(self.rows, 1):
            out.append(f"  row {index}           {' '.join(names)}")
        out.append(f"  guard ring      {self.ring}")
        if self.worst:
            out.append(f"  worst           {self.worst.device}, {self.worst.offset:.3f} um off centre "
                       f"(limit {TOLERANCE_UM:.3f} um)")
        out += [f"  fault           {fault}" for fault in self.faults]
        out.append(f"{self.cell}: {'PASS' if self.passed else 'FAIL'}")
        return out


def _moments(points):
    """Area and first moments of one closed contour, by the shoelace formula, with the area made positive."""
    area = first_x = first_y = 0.0
    for here, there in zip(points, points[1:] + points[:1]):
        cross = here.x * there.y - there.x * here.y
        area += cross / 2
        first_x += (here.x + there.x) * cross / 6
        first_y += (here.y + there.y) * cross / 6
    sign = 1 if area >= 0 else -1
    return sign * area, sign * first_x, sign * first_y


def centroid(region):
    """Area-weighted centroid of a region in database units, with its area."""
    area = first_x = first_y = 0.0
    for polygon in region.merged().each():
        parts = [_moments(list(polygon.each_point_hull()))]
        parts += [tuple(-value for value in _moments(list(polygon.each_point_hole(hole))))
                  for hole in range(polygon.holes())]
        for part_area, part_x, part_y in parts:
            area += part_area
            first_x += part_x
            first_y += part_y
    if area <= 0:
        raise CheckError("a region without area has no centroid")
    return first_x / area, first_y / area, area


@dataclasses.dataclass
class UnitShape:
    name: str
    gate: object       # db.Region, in the array's frame
    active: object
    box: object        # bounding box of the gate

    @property
    def middle(self):
        return self.box.center()

    @property
    def outline(self):
        """The extent along and across the row of each finger's gate, in database units, in order. Two units of
        one size have the same outline however they are turned by 180 degrees or mirrored."""
        return tuple(sorted((box.width(), box.height()) for box in (polygon.bbox() for polygon in self.gate.each())))

    def size(self, um):
        outline = self.outline
        return Size(sum(across for _, across in outline) * um, max(along for along, _ in outline) * um, len(outline))


class ArrayCheck:
    def __init__(self, layout, cell, kind, devices):
        self.layout = layout
        self.cell = cell
        self.kind = kind
        self.devices = devices
        self.um = layout.dbu
        self.report = Report(cell.name, kind)
        self.layers = {name: layout.find_layer(*LAYERS[name]) for name in
                       ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.label", "pSD", "NWell")}

    def region(self, layer, cell=None):
        index = self.layers[layer]
        if index is None:
            return db.Region()
        return db.Region((cell or self.cell).begin_shapes_rec(index)).merged()

    def fault(self, text):
        self.report.faults.append(text)

    def run(self):
        units = self.units()
        if not units:
            self.fault("no unit transistor found in the array")
            return self.report
        self.pattern(units)
        self.ring(units)
        return self.report

    def units(self):
        """Every unit instance of the array with its gate region, in the array's frame. A dummy's cell is named
        dummy, or dummy and the device whose unit it is (dummy_M2)."""
        prefix = f"{self.cell.name}_"
        known = {*self.devices, DUMMY}
        dummies = {DUMMY, *(f"{DUMMY}_{device}" for device in self.devices)}
        shapes = {}
        units = []
        for instance in self.cell.each_inst():
            child = self.layout.cell(instance.cell_index)
            if child.cell_index() not in shapes:
                active = self.region("Activ", child)
                gate = self.region("GatPoly", child) & active
                lengths = {polygon.bbox().width() for polygon in gate.each()}
                if len(lengths) > 1:
                    self.fault(f"unit cell {child.name} has fingers of unequal length")
                shapes[child.cell_index()] = (gate, active)
            gate, active = shapes[child.cell_index()]
            name = child.name[len(prefix):] if child.name.startswith(prefix) else None
            if name in dummies:
                name = DUMMY
            if name not in known:
                if not gate.is_empty():
                    self.fault(f"cell {child.name} holds gates but is no unit of {', '.join(sorted(known))}")
                continue
            if gate.is_empty():
                self.fault(f"unit cell {child.name} holds no gate (GatPoly over Activ)")
                continue
            for transform in instance.cell_inst.each_cplx_trans():
                placed = gate.transformed(transform)
                units.append(UnitShape(name, placed, active.transformed(transform), placed.bbox()))

        # Units on top of each other, and gates drawn outside the unit cells
        inside = db.Region()
        for unit in units:
            inside += unit.gate
        if inside.merged().area() < sum(unit.gate.area() for unit in units):
            self.fault("unit gates overlap, so two units stand in one place")
        gates = self.region("GatPoly") & self.region("Activ")
        stray = gates - inside
        if not stray.is_empty():
            box = stray.bbox()
            self.fault(f"gate area outside every unit cell near ({box.center().x * self.um:.3f}, "
                       f"{box.center().y * self.um:.3f}) um")
        return units

    def pattern(self, units):
        """Rows and their end dummies, then each device's centroid against the array centre."""
        rows = []
        for unit in sorted(units, key=lambda unit: -unit.box.top):
            if rows and unit.box.top > min(other.box.bottom for other in rows[-1]):
                rows[-1].append(unit)
            else:
                rows.append([unit])
        for index, row in enumerate(rows, 1):
            row.sort(key=lambda unit: unit.middle.x)
            self.report.rows.append([unit.name for unit in row])
            for end, unit, neighbour in (("left", row[0], row[1:2]), ("right", row[-1], row[-2:-1])):
                if unit.name != DUMMY:
                    self.fault(f"row {index} has no dummy at its {end} end ({unit.name} stands there)")
                    continue
                self.report.dummies.append((index, end, unit.size(self.um)))
                if neighbour and neighbour[0].name != DUMMY and neighbour[0].outline != unit.outline:
                    self.fault(f"the dummy at the {end} end of row {index} is {unit.size(self.um)}, unlike its "
                               f"neighbour {neighbour[0].name} of {neighbour[0].size(self.um)}")

        everything = db.Region()
        for unit in units:
            everything += unit.gate
        span = everything.bbox()
        centre = ((span.left + span.right) / 2, (span.bottom + span.top) / 2)
        self.report.centre = (centre[0] * self.um, centre[1] * self.um)

        for device in self.devices:
            own = [unit for unit in units if unit.name == device]
            if not own:
                self.fault(f"{device} has no unit in the array")
                continue
            if len({unit.outline for unit in own}) > 1:
                self.fault(f"the units of {device} differ in size")
            gate = db.Region()
            for unit in own:
                gate += unit.gate
            x, y, _ = centroid(gate)
            offset = math.hypot(x - centre[0], y - centre[1])
            self.report.devices.append(Placement(device, len(own), x * self.um, y * self.um, offset * self.um,
                                                 own[0].size(self.um)))
            if offset * self.um > TOLERANCE_UM + ROUNDING_UM:
                self.fault(f"{device} is off centre by {offset * self.um:.3f} um, more than {TOLERANCE_UM} um")

    def ring(self, units):
        """The guard ring: one closed Activ ring round every unit, of the right implant, contacted and labelled."""
        inner = db.Region()
        for unit in units:
            inner += unit.active
        found = judge_ring(self, inner.merged(), self.kind, len(units), RingWords.array(self.kind))
        if found:
            self.report.ring = found.summary


@dataclasses.dataclass(frozen=True)
class RingWords:
    """How the faults name a guard ring, what needs its implant and what it closes round."""
    ring: str          # guard ring
    owner: str         # an NMOS array, in the faults on the ring's implant
    held: str          # " of an NMOS array", in the faults on the ring's well
    scope: str         # the array
    unit: str          # unit
    article: str       # a

    @classmethod
    def array(cls, kind):
        owner = "an NMOS array" if kind == "nmos" else "a PMOS array"
        return cls("guard ring", owner, f" of {owner}", "the array", "unit", "a")


@dataclasses.dataclass
class Ring:
    band: object       # db.Region of the ring's Activ
    summary: str


def judge_ring(reader, inner, kind, count, words):
    """The innermost closed Activ ring round the Activ inner, p+ outside NWell for kind "nmos" and n+ in NWell for
    "pmos", with contacts on every side under Metal1 that carries the label of the ring's net. reader gives the
    cell's merged layers (region), its Metal1 labels (cell, layers) and takes the faults (fault). Returns the
    ring, or None where no closed ring is found."""
    other = reader.region("Activ") - inner
    if other.is_empty():
        reader.fault(f"no {words.ring}: {words.scope} has no Activ outside its {words.unit}s")
        return None

    rings = []
    for polygon in other.each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (inner - opening).is_empty():
                rings.append((opening.area(), db.Region(polygon), opening))
    if not rings:
        reader.fault(f"no closed {words.ring} round every {words.unit}: the Activ outside the {words.unit}s is open "
                     f"or leaves {words.article} {words.unit} out")
        return None
    _, ring, opening = min(rings, key=lambda entry: entry[0])

    # Implant and well
    wells = reader.region("NWell")
    implant = reader.region("pSD")
    p_plus = (ring - implant).is_empty()
    in_well = (ring - wells).is_empty()
    if kind == "nmos":
        described = "p+" if p_plus else "n+" if (ring & implant).is_empty() else "part p+"
        if not p_plus:
            reader.fault(f"the {words.ring} is {described}, but {words.owner} needs p+ (pSD over the whole ring)")
        if not (ring & wells).is_empty():
            reader.fault(f"the {words.ring}{words.held} lies in NWell")
    else:
        described = "n+" if (ring & implant).is_empty() else "p+" if p_plus else "part p+"
        if described != "n+":
            reader.fault(f"the {words.ring} is {described}, but {words.owner} needs n+ (no pSD on the ring)")
        if not in_well:
            reader.fault(f"the {words.ring}{words.held} is not inside NWell")
    place = "in NWell" if in_well else "in substrate"

    # Contacts on every side, under Metal1
    contacts = reader.region("Cont").inside(ring)
    inside = opening.bbox()
    sides = {"left": 0, "right": 0, "bottom": 0, "top": 0}
    for contact in contacts.each():
        middle = contact.bbox().center()
        sides["left"] += middle.x < inside.left
        sides["right"] += middle.x > inside.right
        sides["bottom"] += middle.y < inside.bottom
        sides["top"] += middle.y > inside.top
    for side, number in sides.items():
        if not number:
            reader.fault(f"the {words.ring} has no contact on its {side} side")
    metal = reader.region("Metal1")
    bare = contacts - metal
    if not bare.is_empty():
        reader.fault(f"{bare.count()} contacts of the {words.ring} have no Metal1 over them")

    # The net, from the labels on the ring's Metal1
    net = RING_NET[kind]
    names = set()
    if reader.layers["Metal1.label"] is not None:
        labels = db.Texts(reader.cell.begin_shapes_rec(reader.layers["Metal1.label"]))
        names = {text.string for text in labels.interacting(metal.interacting(contacts)).each()}
    if net not in names:
        reader.fault(f"the {words.ring}'s Metal1 carries no {net} label" +
                     (f" but {', '.join(sorted(names))}" if names else ""))
    elif len(names) > 1:
        reader.fault(f"the {words.ring}'s Metal1 carries {', '.join(sorted(names - {net}))} beside {net}")
    summary = (f"{described} {place}, closed round {count} {words.unit}{'s' if count != 1 else ''}, "
               f"{contacts.count()} contacts, Metal1 labelled {', '.join(sorted(names)) or 'nothing'}")
    return Ring(ring, summary)


@dataclasses.dataclass(frozen=True)
class StripSize:
    """A resistor strip's PolyRes body in um, its width across the current and its length along it."""
    width: float
    length: float

    def __str__(self):
        return f"{self.width:.3f}/{self.length:.3f} um"


@dataclasses.dataclass
class Strip:
    """One resistor strip as drawn, in database units. Its ends are the nets of its two heads, lower end first
    (left end first for a strip that runs across), None where a head is missing."""
    body: object
    vertical: bool
    kind: str
    ends: tuple
    number: int = 0

    @property
    def outline(self):
        """Width and length of the body in database units."""
        if self.vertical:
            return self.body.width(), self.body.height()
        return self.body.height(), self.body.width()

    @property
    def position(self):
        """The body's centre across the strips."""
        centre = self.body.center()
        return centre.x if self.vertical else centre.y

    def size(self, um):
        width, length = self.outline
        return StripSize(width * um, length * um)


@dataclasses.dataclass
class StripRow:
    number: int
    role: str
    kind: str
    size: StripSize
    position: float
    ends: tuple


@dataclasses.dataclass
class ResistorReport:
    cell: str
    device: str
    kind: str = "resistor"
    vertical: bool = True
    strips: list = dataclasses.field(default_factory=list)      # a StripRow each, from the left or the bottom
    chain: str = "not traced"
    faults: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    @property
    def dummies(self):
        return [row for row in self.strips if row.role == "dummy"]

    def lines(self):
        out = [f"{self.cell} (resistor {self.device})"]
        if self.strips:
            axis = "x" if self.vertical else "y"
            out.append(f"  {'strip':<7}{'role':<9}{'kind':<7}{'W um':>9}{'L um':>9}{axis + ' um':>11}  ends")
            for row in self.strips:
                out.append(f"  {row.number:<7}{row.role:<9}{row.kind or '?':<7}{row.size.width:>9.3f}"
                           f"{row.size.length:>9.3f}{row.position:>11.3f}  {' / '.join(row.ends)}")
        out.append(f"  chain           {self.chain}")
        out += [f"  fault           {fault}" for fault in self.faults]
        out.append(f"{self.cell}: {'PASS' if self.passed else 'FAIL'}")
        return out


def _numbers(strips):
    numbers = [str(strip.number) for strip in strips]
    if len(numbers) == 1:
        return f"strip {numbers[0]}"
    return f"strips {', '.join(numbers[:-1])} and {numbers[-1]}"


def _inside(polygon):
    """A point inside a polygon, for probing its net."""
    if polygon.is_box():
        return polygon.bbox().center()
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


class ResistorCheck:
    """The strips of one resistor region. The resistor's own strips must form one series chain from its A pin to
    its B pin, with one dummy strip outside it on each side, of the same size and kind and with both ends on VSS.
    LVS drops a device whose terminals share one net, so it cannot tell a missing dummy."""

    IMPLANTS = ("pSD", "nSD", "SalBlock", "RES")

    def __init__(self, layout, cell, device):
        self.layout = layout
        self.cell = cell
        self.device = device
        self.um = layout.dbu
        self.report = ResistorReport(cell.name, device)
        self.names = {}

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def fault(self, text):
        self.report.faults.append(text)

    def where(self, box):
        centre = box.center()
        return f"({centre.x * self.um:.3f}, {centre.y * self.um:.3f}) um"

    def run(self):
        self.connect()
        strips = self.strips()
        if not strips:
            self.fault("no resistor strip (PolyRes) found in the region")
            return self.report
        if len({strip.vertical for strip in strips}) > 1:
            self.fault("the strips do not run parallel, some along and some across the region")
            return self.report

        ordered = sorted(strips, key=lambda strip: strip.position)
        for number, strip in enumerate(ordered, 1):
            strip.number = number
        self.report.vertical = ordered[0].vertical
        self.sides = ("left", "right") if ordered[0].vertical else ("bottom", "top")
        self.vss = self.nets_named("VSS")
        if not self.vss:
            self.fault("no net carries the VSS label")

        # The chain first, since a strip of the chain is no dummy
        chain, complete = self.chain(ordered)
        dummies = self.dummies(ordered, chain)
        own = chain or [strip for strip in ordered if strip not in dummies.values()]
        if own:
            self.compare(own, dummies)
        else:
            self.fault(f"the region holds no strip of {self.device} between its dummies")
        if complete:
            self.strays(ordered, chain, dummies)

        # Report rows
        for strip in ordered:
            role = ("dummy" if strip in dummies.values() else
                    f"{self.device} {chain.index(strip) + 1}" if strip in chain else "-")
            ends = tuple("none" if end is None else ",".join(sorted(self.names.get(end, ()))) or "-"
                         for end in strip.ends)
            self.report.strips.append(StripRow(strip.number, role, strip.kind, strip.size(self.um),
                                               strip.position * self.um, ends))
        return self.report

    def connect(self):
        """Extract the nets of the heads and the wiring from a flat copy of the region, and name them from the
        labels on Metal1 and Metal2."""
        self.poly = self.region("GatPoly") - self.region("PolyRes")
        metal1, metal2 = self.region("Metal1"), self.region("Metal2")
        self.conductors = [self.poly, self.region("Cont"), metal1, self.region("Via1"), metal2]
        self.extractor = db.LayoutToNetlist(self.cell.name, self.layout.dbu)
        for index, layer in enumerate(self.conductors):
            self.extractor.register(layer, f"conductor{index}")
            self.extractor.connect(layer)
        for lower, upper in zip(self.conductors, self.conductors[1:]):
            self.extractor.connect(lower, upper)
        self.extractor.extract_netlist()

        for metal, layer in ((metal1, "Metal1"), (metal2, "Metal2")):
            for text in self.texts(f"{layer}.label").each():
                net = self.extractor.probe_net(metal, text.position())
                if net is None:
                    self.fault(f"the label {text.string} at ({text.x * self.um:.3f}, {text.y * self.um:.3f}) um "
                               f"lies on no {layer}")
                    continue
                self.names.setdefault(net.cluster_id, set()).add(text.string)

    def nets_named(self, name):
        return {net for net, names in self.names.items() if name in names}

    def describe(self, net, strips):
        if self.names.get(net):
            return ", ".join(sorted(self.names[net]))
        return f"the net of {_numbers([strip for strip in strips if net in strip.ends])}"

    def strips(self):
        """Each PolyRes body with its kind and the nets of the GatPoly heads at its ends."""
        implants = {name: self.region(name) for name in self.IMPLANTS}
        found = []
        for polygon in self.region("PolyRes").each():
            body = polygon.bbox()
            where = self.where(body)
            if not polygon.is_box():
                self.fault(f"the PolyRes at {where} is no rectangle, so it is judged by its bounding box")

            # Heads by the side of the body that they touch
            heads = {}
            for head in self.poly.interacting(db.Region(body)).each():
                centre = head.bbox().center()
                side = ("lower" if centre.y < body.bottom else "upper" if centre.y > body.top else
                        "left" if centre.x < body.left else "right" if centre.x > body.right else None)
                heads.setdefault(side, []).append(head)
            along, across = {"lower", "upper"} & heads.keys(), {"left", "right"} & heads.keys()
            if along and across:
                self.fault(f"the strip at {where} has heads on more than two sides")
            vertical = bool(along) if along != across else body.height() >= body.width()
            ends = []
            for end in ("lower", "upper") if vertical else ("left", "right"):
                shapes = heads.get(end, [])
                if not shapes:
                    self.fault(f"the strip at {where} has no head at its {end} end")
                    ends.append(None)
                    continue
                if len(shapes) > 1:
                    self.fault(f"the strip at {where} has {len(shapes)} heads at its {end} end")
                ends.append(self.extractor.probe_net(self.poly, _inside(shapes[0])).cluster_id)
            found.append(Strip(body, vertical, self.kind(body, implants, where), tuple(ends)))
        return found

    def kind(self, body, implants, where):
        """rhigh has pSD and nSD over its body, rppd pSD and SalBlock without nSD, rsil RES without SalBlock."""
        inside = db.Region(body)
        over = set()
        for name, layer in implants.items():
            if (inside - layer).is_empty():
                over.add(name)
            elif not (inside & layer).is_empty():
                self.fault(f"{name} covers only part of the strip at {where}")
                return None
        if {"pSD", "nSD"} <= over:
            return "rhigh"
        if {"pSD", "SalBlock"} <= over:
            return "rppd"
        if "RES" in over and "SalBlock" not in over:
            return "rsil"
        named = ", ".join(name for name in self.IMPLANTS if name in over) or "none of " + ", ".join(self.IMPLANTS)
        self.fault(f"the strip at {where} is of no resistor kind, with {named} over its body")
        return None

    def chain(self, ordered):
        """Walk from the A pin through the strips to the B pin. Returns the strips in their order along the chain
        and whether the walk reached the B pin with every strip on it in series."""
        start, finish = f"{self.device}_A", f"{self.device}_B"
        starts, finishes = self.nets_named(start), self.nets_named(finish)
        for pin, nets in ((start, starts), (finish, finishes)):
            if not nets:
                self.fault(f"no net carries the {pin} label")
            elif len(nets) > 1:
                self.fault(f"the {pin} label lies on {len(nets)} separate nets")
        if len(starts) != 1 or len(finishes) != 1:
            return [], False
        [net], [end] = starts, finishes
        if net == end:
            self.fault(f"{start} and {finish} are one net")
            return [], False

        chain = []
        while True:
            following = [strip for strip in ordered if strip not in chain and net in strip.ends]
            if net in self.vss:
                self.fault(f"the chain of {self.device} runs onto VSS at {self.describe(net, ordered)}")
            elif net == end and following:
                self.fault(f"{finish} also joins {_numbers(following)} beside the end of the chain")
            elif net == end:
                self.report.chain = f"{len(chain)} strip{'s' if len(chain) > 1 else ''} in series from {start} " \
                                    f"to {finish}"
                return chain, True
            elif not following:
                self.fault(f"the chain of {self.device} stops at {self.describe(net, ordered)} and does not reach "
                           f"{finish}")
            elif len(following) > 1:
                self.fault(f"the chain of {self.device} branches at {self.describe(net, ordered)} into "
                           f"{_numbers(following)}")
            else:
                strip = following[0]
                chain.append(strip)
                if None in strip.ends:
                    self.fault(f"the chain of {self.device} stops at strip {strip.number}, which has one head only")
                elif strip.ends[0] == strip.ends[1]:
                    self.fault(f"strip {strip.number} of the chain of {self.device} has both ends on one net")
                else:
                    net = strip.ends[1] if strip.ends[0] == net else strip.ends[0]
                    continue
            self.report.chain = f"broken after {len(chain)} strip{'' if len(chain) == 1 else 's'} from {start}"
            return chain, False

    def dummies(self, ordered, chain):
        """The outermost strip on each side is the dummy there, unless it is one of the resistor's own: a strip of
        the chain, or a strip with no end on VSS that shares a net with the resistor's strips."""
        own_nets = {net for strip in (chain or ordered[1:-1]) for net in strip.ends} - {None}
        found = {}
        for side, strip in zip(self.sides, (ordered[0], ordered[-1])):
            on_vss = [end in self.vss for end in strip.ends]
            if strip in chain or (not any(on_vss) and own_nets & set(strip.ends)):
                self.fault(f"no dummy strip on the {side} of {self.device}")
                continue
            found[side] = strip
            off = on_vss.count(False)
            if off:
                self.fault(f"the dummy on the {side} has {'an end' if off == 1 else 'both ends'} off VSS")
        return found

    def compare(self, own, dummies):
        """The resistor's strips among themselves, and each dummy against its nearest strip of the resistor."""
        sizes = sorted({strip.outline for strip in own})
        if len(sizes) > 1:
            shown = [str(StripSize(width * self.um, length * self.um)) for width, length in sizes]
            self.fault(f"the strips of {self.device} differ in size: {', '.join(shown[:-1])} and {shown[-1]}")
        kinds = sorted({strip.kind for strip in own if strip.kind})
        if len(kinds) > 1:
            self.fault(f"the strips of {self.device} differ in kind: {', '.join(kinds[:-1])} and {kinds[-1]}")

        for side, dummy in dummies.items():
            neighbour = min(own, key=lambda strip: abs(strip.position - dummy.position))
            if dummy.outline != neighbour.outline:
                reference = (f"the strips of {self.device} at" if len(sizes) == 1 else
                             f"its neighbour, strip {neighbour.number} of {self.device}, at")
                self.fault(f"the dummy on the {side} is {dummy.size(self.um)}, unlike {reference} "
                           f"{neighbour.size(self.um)}")
            if dummy.kind and neighbour.kind and dummy.kind != neighbour.kind:
                reference = (f"the strips of {self.device}, which are" if len(kinds) == 1 else
                             f"its neighbour, strip {neighbour.number} of {self.device}, which is")
                self.fault(f"the dummy on the {side} is {dummy.kind}, unlike {reference} {neighbour.kind}")

    def strays(self, ordered, chain, dummies):
        """Strips that are neither in the chain nor a dummy, once the chain is complete."""
        low = min(strip.position for strip in chain)
        high = max(strip.position for strip in chain)
        for strip in ordered:
            if strip in chain or strip in dummies.values():
                continue
            if strip.position < low or strip.position > high:
                side = self.sides[0] if strip.position < low else self.sides[1]
                self.fault(f"strip {strip.number} is a second strip outside the chain on the {side} of "
                           f"{self.device}, where one dummy belongs")
            else:
                self.fault(f"strip {strip.number} stands among the strips of {self.device} but is no part of its "
                           f"chain")


@dataclasses.dataclass
class StringRow:
    """One series string of the pull-up as drawn. size is the gates' width and length in um, or None where they
    differ."""
    number: int
    gates: int
    size: Size
    x: float
    y: float
    contacts: int


@dataclasses.dataclass
class StartupReport:
    cell: str
    kind: str = "startup"
    nmos: list = dataclasses.field(default_factory=list)        # Size of each NMOS gate
    rings: dict = dataclasses.field(default_factory=dict)       # summary of each ring, by "nmos" and "pmos"
    farthest: tuple = None                                       # (um, x um, y um) of the NMOS gate furthest out
    strings: list = dataclasses.field(default_factory=list)     # a StringRow each, from the bottom
    faults: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def lines(self):
        out = [f"{self.cell} (start-up)"]
        sizes = sorted({f"{size.width:.3f}/{size.length:.3f} um" for size in self.nmos})
        out.append(f"  NMOS gates      {len(self.nmos)}" + (f" of {' and '.join(sizes)}" if sizes else ""))
        out.append(f"  NMOS ring       {self.rings.get('nmos', 'none found')}")
        if self.farthest:
            distance, x, y = self.farthest
            out.append(f"  farthest gate   {distance:.3f} um from the NMOS ring, at ({x:.3f}, {y:.3f}) um "
                       f"(limit LU.b {RULES['LU.b']:.3f} um)")
        out.append(f"  PMOS ring       {self.rings.get('pmos', 'none found')}")
        if self.strings:
            out.append(f"  {'string':<8}{'gates':>6}{'W um':>9}{'L um':>9}{'x um':>11}{'y um':>11}{'contacts':>10}")
            for row in self.strings:
                width, length = (f"{row.size.width:>9.3f}", f"{row.size.length:>9.3f}") if row.size else \
                    (f"{'mixed':>9}", f"{'mixed':>9}")
                out.append(f"  {row.number:<8}{row.gates:>6}{width}{length}{row.x:>11.3f}{row.y:>11.3f}"
                           f"{row.contacts:>10}")
        out += [f"  fault           {fault}" for fault in self.faults]
        out.append(f"{self.cell}: {'PASS' if self.passed else 'FAIL'}")
        return out


class StartupCheck:
    """The start-up region: its NMOS devices in a closed p+ ring on VSS within LU.b of every gate, and the
    pull-up's series strings in NWell in a closed n+ ring on VDD. A gate is GatPoly over Activ. As in the kit's
    LVS deck, it is NMOS without pSD outside NWell, and PMOS under pSD in NWell."""

    NMOS_RING = RingWords("NMOS guard ring", "the NMOS row", "", "the region", "NMOS device", "an")
    PMOS_RING = RingWords("PMOS guard ring", "the pull-up", "", "the region", "string", "a")

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.um = layout.dbu
        self.report = StartupReport(cell.name)
        self.layers = {name: layout.find_layer(*LAYERS[name]) for name in
                       ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.label", "pSD", "NWell")}

    def region(self, layer):
        index = self.layers[layer]
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def fault(self, text):
        self.report.faults.append(text)

    def where(self, box):
        centre = box.center()
        return f"({centre.x * self.um:.3f}, {centre.y * self.um:.3f}) um"

    def run(self):
        activ, poly = self.region("Activ"), self.region("GatPoly")
        self.diffusion = activ - poly
        nmos, pmos = self.gates(activ & poly)
        if not nmos:
            self.fault("no NMOS gate (GatPoly over Activ without pSD, outside NWell) found")
        if not pmos:
            self.fault("no PMOS gate (GatPoly over Activ under pSD, in NWell) found")

        if nmos:
            self.report.nmos = [self.size(gate) for gate in nmos]
            inner = activ.interacting(db.Region(nmos))
            ring = judge_ring(self, inner, "nmos", inner.count(), self.NMOS_RING)
            if ring:
                self.report.rings["nmos"] = ring.summary
                self.latch_up(nmos, ring.band)
        if pmos:
            strings = activ.interacting(db.Region(pmos))
            ring = judge_ring(self, strings, "pmos", strings.count(), self.PMOS_RING)
            if ring:
                self.report.rings["pmos"] = ring.summary
            self.strings(strings, db.Region(pmos))
        return self.report

    def gates(self, gates):
        """The gates split into NMOS and PMOS, each as a list of polygons."""
        implant, wells = self.region("pSD"), self.region("NWell")
        nmos, pmos = [], []
        for gate in gates.each():
            shape = db.Region(gate)
            if (shape & implant).is_empty() and (shape & wells).is_empty():
                nmos.append(gate)
            elif (shape - implant).is_empty() and (shape - wells).is_empty():
                pmos.append(gate)
            else:
                self.fault(f"the gate at {self.where(gate.bbox())} is neither NMOS (no pSD, outside NWell) nor "
                           f"PMOS (under pSD, in NWell)")
        return nmos, pmos

    def size(self, gate):
        """Width and length of a gate, its length running between the diffusion on its two sides."""
        box = gate.bbox()
        left = db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top))
        right = db.Region(db.Box(box.right, box.bottom, box.right + 1, box.top))
        across = not (left & self.diffusion).is_empty() or not (right & self.diffusion).is_empty()
        width, length = (box.height(), box.width()) if across else (box.width(), box.height())
        return Size(width * self.um, length * self.um, 1)

    def latch_up(self, gates, ring):
        """Each NMOS gate's furthest point from the ring's Activ, against LU.b. The ring is grown nm by nm in a
        bisection until it covers the gate. Growing a straight edge or an inner corner is exact, which is where a
        gate inside the ring meets it."""
        limit = int(round(RULES["LU.b"] / self.um))
        farthest = None
        for gate in gates:
            shape = db.Region(gate)
            low, high = 0, limit
            while (shape - ring.sized(high)).count():
                low, high = high, 2 * high
            while high - low > 1:
                middle = (low + high) // 2
                if (shape - ring.sized(middle)).is_empty():
                    high = middle
                else:
                    low = middle
            if farthest is None or high > farthest[0]:
                farthest = (high, gate.bbox())
            if high > limit:
                self.fault(f"the NMOS gate at {self.where(gate.bbox())} lies up to {high * self.um:.3f} um from the "
                           f"NMOS guard ring, beyond LU.b of {RULES['LU.b']:.3f} um")
        distance, box = farthest
        self.report.farthest = (distance * self.um, box.center().x * self.um, box.center().y * self.um)

    def strings(self, strings, gates):
        """Each string is one Activ whose gates of one size run in series, contacted only at its two ends."""
        contacts = self.region("Cont")
        ordered = sorted(strings.each(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))
        for number, polygon in enumerate(ordered, 1):
            string = db.Region(polygon)
            own = list((gates & string).each())
            nodes = [db.Region(node) for node in (string - gates).each()]
            sizes = sorted({(size.width, size.length) for size in map(self.size, own)})
            size = Size(*sizes[0], 1) if len(sizes) == 1 else None
            if size is None:
                shown = [f"{width:.3f}/{length:.3f} um" for width, length in sizes]
                self.fault(f"the gates of string {number} differ in size: {', '.join(shown[:-1])} and {shown[-1]}")
            on = contacts.interacting(string)
            centre = polygon.bbox().center()
            self.report.strings.append(StringRow(number, len(own), size, centre.x * self.um, centre.y * self.um,
                                                 on.count()))
            order = self.series(number, own, nodes)
            if order is None:
                continue

            # Contacts at the two ends only
            for contact in on.each():
                shape = db.Region(contact)
                if not (shape & gates).is_empty():
                    self.fault(f"string {number} has a contact on a gate at {self.where(contact.bbox())}")
                    continue
                for index, node in enumerate(order):
                    if 0 < index < len(order) - 1 and not (shape & node).is_empty():
                        self.fault(f"string {number} has a contact on the diffusion between its gates {index} and "
                                   f"{index + 1} at {self.where(contact.bbox())}")
            for index, end in ((0, "first"), (len(order) - 1, "last")):
                if on.interacting(order[index]).is_empty():
                    self.fault(f"string {number} has no contact at its end beside its {end} gate")

    def series(self, number, gates, nodes):
        """The diffusion nodes of a string from one end to the other, each gate joining the nodes on its two
        sides. Returns None, with a fault, where the gates do not form one chain."""
        touching = [[index for index, node in enumerate(nodes) if not (node.sized(1) & db.Region(gate)).is_empty()]
                    for gate in gates]
        joins = {index: [gate for gate, sides in enumerate(touching) if index in sides] for index in range(len(nodes))}
        ends = sorted((index for index, joined in joins.items() if len(joined) == 1),
                      key=lambda index: (nodes[index].bbox().bottom, nodes[index].bbox().left))
        if not gates or any(len(sides) != 2 for sides in touching) or len(ends) != 2 or \
                any(len(joined) > 2 for joined in joins.values()) or len(nodes) != len(gates) + 1:
            self.fault(f"string {number} is no single chain of gates in series: {len(gates)} gates and "
                       f"{len(nodes)} pieces of diffusion between them")
            return None
        order, used, node = [ends[0]], set(), ends[0]
        while True:
            following = [gate for gate in joins[node] if gate not in used]
            if not following:
                break
            used.add(following[0])
            node = next(index for index in touching[following[0]] if index != node)
            order.append(node)
        if len(order) != len(nodes):
            self.fault(f"string {number} is no single chain of gates in series: its ends join {len(order) - 1} of "
                       f"its {len(gates)} gates")
            return None
        return [nodes[index] for index in order]


def load(path):
    """Read a GDS file, refusing one that is missing, empty or unreadable."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise CheckError(f"{path}: the GDS file holds no cell")
    return layout


def check(path, arrays=None, resistors=None, startups=None, cells=None):
    """Check the mirror arrays and the regions in a GDS file and return one report for each.

    arrays maps an array cell's name to its kind and device names, resistors maps a resistor region's name to its
    resistor, and startups lists the start-up regions (by default the sensors' drawn arrays and regions). cells
    names those that must be there; by default every known one in the file is checked, and a file without any
    fails.
    """
    if arrays is None:
        arrays = {name: (kind, devices) for name, (_, kind, devices) in ARRAYS.items()}
    if resistors is None:
        resistors = {name: devices[0] for name, (_, kind, devices) in REGIONS.items() if kind == "resistor"}
    if startups is None:
        startups = [name for name, (_, kind, _) in REGIONS.items() if kind == "startup"]
    known = [*arrays, *resistors, *startups]
    layout = load(path)
    present = [name for name in known if layout.has_cell(name)]
    if cells:
        for name in cells:
            if name not in known:
                raise CheckError(f"{name} is no mirror array or region; they are {', '.join(known)}")
            if not layout.has_cell(name):
                raise CheckError(f"{path}: no cell {name}")
        present = list(cells)
    if not present:
        raise CheckError(f"{path}: holds none of the mirror arrays or regions {', '.join(known)}")
    reports = []
    for name in present:
        if name in arrays:
            kind, devices = arrays[name]
            reports.append(ArrayCheck(layout, layout.cell(name), kind, devices).run())
        elif name in resistors:
            reports.append(ResistorCheck(layout, layout.cell(name), resistors[name]).run())
        else:
            reports.append(StartupCheck(layout, layout.cell(name)).run())
    return reports

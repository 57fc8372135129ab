import dataclasses
import math
import pathlib

import klayout.db as db

from ..design import ARRAYS
from ..netlist import RING_NET
from ..pattern import DUMMY
from .rules import LAYERS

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
    array: str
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
        out = [f"{self.array} ({self.kind})"]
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
        out.append(f"{self.array}: {'PASS' if self.passed else 'FAIL'}")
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
        inner_active = db.Region()
        for unit in units:
            inner_active += unit.active
        inner_active.merge()
        other = self.region("Activ") - inner_active
        if other.is_empty():
            self.fault("no guard ring: the array has no Activ outside its units")
            return

        rings = []
        for polygon in other.each():
            for hole in range(polygon.holes()):
                opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (inner_active - opening).is_empty():
                    rings.append((opening.area(), db.Region(polygon), opening))
        if not rings:
            self.fault("no closed guard ring round every unit: the Activ outside the units is open "
                       "or leaves a unit out")
            return
        _, ring, opening = min(rings, key=lambda entry: entry[0])

        # Implant and well
        wells = self.region("NWell")
        implant = self.region("pSD")
        p_plus = (ring - implant).is_empty()
        in_well = (ring - wells).is_empty()
        if self.kind == "nmos":
            described = "p+" if p_plus else "n+" if (ring & implant).is_empty() else "part p+"
            if not p_plus:
                self.fault(f"the guard ring is {described}, but an NMOS array needs p+ (pSD over the whole ring)")
            if not (ring & wells).is_empty():
                self.fault("the guard ring of an NMOS array lies in NWell")
        else:
            described = "n+" if (ring & implant).is_empty() else "p+" if p_plus else "part p+"
            if described != "n+":
                self.fault(f"the guard ring is {described}, but a PMOS array needs n+ (no pSD on the ring)")
            if not in_well:
                self.fault("the guard ring of a PMOS array is not inside NWell")
        place = "in NWell" if in_well else "in substrate"

        # Contacts on every side, under Metal1
        contacts = self.region("Cont").inside(ring)
        inner = opening.bbox()
        sides = {"left": 0, "right": 0, "bottom": 0, "top": 0}
        for contact in contacts.each():
            middle = contact.bbox().center()
            sides["left"] += middle.x < inner.left
            sides["right"] += middle.x > inner.right
            sides["bottom"] += middle.y < inner.bottom
            sides["top"] += middle.y > inner.top
        for side, count in sides.items():
            if not count:
                self.fault(f"the guard ring has no contact on its {side} side")
        metal = self.region("Metal1")
        bare = contacts - metal
        if not bare.is_empty():
            self.fault(f"{bare.count()} contacts of the guard ring have no Metal1 over them")

        # The net, from the labels on the ring's Metal1
        net = RING_NET[self.kind]
        names = set()
        if self.layers["Metal1.label"] is not None:
            labels = db.Texts(self.cell.begin_shapes_rec(self.layers["Metal1.label"]))
            names = {text.string for text in labels.interacting(metal.interacting(contacts)).each()}
        if net not in names:
            self.fault(f"the guard ring's Metal1 carries no {net} label" +
                       (f" but {', '.join(sorted(names))}" if names else ""))
        elif len(names) > 1:
            self.fault(f"the guard ring's Metal1 carries {', '.join(sorted(names - {net}))} beside {net}")
        self.report.ring = (f"{described} {place}, closed round {len(units)} units, {contacts.count()} contacts, "
                            f"Metal1 labelled {', '.join(sorted(names)) or 'nothing'}")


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


def check(path, arrays=None, cells=None):
    """Check the mirror arrays in a GDS file and return one report for each.

    arrays maps an array cell's name to its kind and device names (by default the sensors' arrays). cells
    names the arrays that must be there; by default every known array in the file is checked, and a file
    without any fails.
    """
    if arrays is None:
        arrays = {name: (kind, devices) for name, (_, kind, devices) in ARRAYS.items()}
    layout = load(path)
    present = [name for name in arrays if layout.has_cell(name)]
    if cells:
        for name in cells:
            if name not in arrays:
                raise CheckError(f"{name} is no mirror array; the arrays are {', '.join(arrays)}")
            if not layout.has_cell(name):
                raise CheckError(f"{path}: no cell {name}")
        present = list(cells)
    if not present:
        raise CheckError(f"{path}: holds none of the mirror arrays {', '.join(arrays)}")
    reports = []
    for name in present:
        kind, devices = arrays[name]
        reports.append(ArrayCheck(layout, layout.cell(name), kind, devices).run())
    return reports

import klayout.db as db

# Kit layers that the cases draw
GATPOLY, CONT, METAL1, METAL1_LABEL = (5, 0), (6, 0), (8, 0), (8, 25)
VIA1, METAL2, METAL2_LABEL = (19, 0), (10, 0), (10, 25)
NSD, PSD, RES, SALBLOCK, POLYRES = (7, 0), (14, 0), (24, 0), (28, 0), (128, 0)

# Implants over a strip of each kind, as the kit's PCells draw them
IMPLANTS = {"rhigh": (PSD, NSD, SALBLOCK), "rppd": (PSD, SALBLOCK), "rsil": (RES,)}

# A strip is drawn as the kit's PCell draws it: a PolyRes body from y = 0 to its length, a 0.43 um GatPoly head
# at each end with one Cont row and a Metal1 pad. Strips stand 2 um apart, and the VSS rails of Metal2 run 1.5 um
# below and above the longest strip, joined at both sides into a frame.
PITCH = 2.0
HEAD = 0.43
RAIL_GAP, RAIL_WIDTH = 1.5, 0.5
VIA = 0.19

WIDTH, LENGTH = 0.5, 10.0


def nm(value):
    return int(round(value * 1000))


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def write(path, name="case", device="R", kind="rppd", strips=3, width=WIDTH, length=LENGTH, dummies=("left", "right"),
          dummy=None, sizes=None, off_vss=None, extra=None, broken=None, turn=False):
    """Write one resistor region to path and return the layout.

    strips is the count of the resistor's own strips, each width x length um, wired in series from the device's
    A pin (a Metal2 label) to its B pin (a Metal1 label). dummies names the sides that get a dummy strip, and
    extra a side that gets a second one. dummy gives a side's dummy its own size or kind, {side: {"width": um,
    "length": um, "kind": kind}}, and sizes gives single strips of the resistor their own (width, length),
    {index: (width, length)}. off_vss leaves one end of a dummy off the VSS frame, {side: "lower" or "upper"}.
    broken leaves out the link after the strip of that index. turn turns the region by 90 degrees, so that the
    strips run across it and the left side becomes the bottom.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layers = {layer: layout.layer(*layer) for layer in
              (GATPOLY, CONT, METAL1, METAL1_LABEL, VIA1, METAL2, METAL2_LABEL, NSD, PSD, RES, SALBLOCK, POLYRES)}
    dummy = dummy or {}
    sizes = sizes or {}
    off_vss = off_vss or {}

    # Every strip from the left: (role, kind, width, length)
    def spare(side):
        return ("dummy", dummy.get(side, {}).get("kind", kind), dummy.get(side, {}).get("width", width),
                dummy.get(side, {}).get("length", length))

    left = [spare("left")] * (("left" in dummies) + (extra == "left"))
    right = [spare("right")] * (("right" in dummies) + (extra == "right"))
    own = [("own", kind, *sizes.get(index, (width, length))) for index in range(strips)]
    row = left + own + right
    tallest = max((strip[3] for strip in row), default=length)
    lower_rail = -RAIL_GAP - RAIL_WIDTH / 2
    upper_rail = tallest + RAIL_GAP + RAIL_WIDTH / 2

    # Strips, each in its own cell as a PCell instance would be
    cells = {}
    pads = []
    for index, (role, strip_kind, strip_width, strip_length) in enumerate(row):
        key = (strip_kind, strip_width, strip_length)
        if key not in cells:
            cells[key] = draw_strip(layout, layers, *key)
        x = index * PITCH
        top.insert(db.CellInstArray(cells[key].cell_index(), db.Trans(nm(x), 0)))
        pads.append((x, strip_width, (-HEAD + 0.07, -0.07), (strip_length + 0.07, strip_length + HEAD - 0.07)))

    def metal1(left_x, bottom, right_x, top_y):
        top.shapes(layers[METAL1]).insert(box(left_x, bottom, right_x, top_y))

    def via(x, y):
        top.shapes(layers[VIA1]).insert(box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

    # VSS frame, and the dummies' ends down to it
    span = (-PITCH / 2, (len(row) - 1) * PITCH + PITCH / 2)
    metal2 = top.shapes(layers[METAL2])
    for y in (lower_rail, upper_rail):
        metal2.insert(box(span[0], y - RAIL_WIDTH / 2, span[1], y + RAIL_WIDTH / 2))
    for x in span:
        metal2.insert(box(x - RAIL_WIDTH / 2, lower_rail - RAIL_WIDTH / 2, x + RAIL_WIDTH / 2,
                          upper_rail + RAIL_WIDTH / 2))
    top.shapes(layers[METAL2_LABEL]).insert(db.Text("VSS", db.Trans(nm(span[0]), nm(lower_rail))))
    sides = ["left"] * len(left) + [None] * len(own) + ["right"] * len(right)
    for (role, *_), side, (x, strip_width, lower, upper) in zip(row, sides, pads):
        if role != "dummy":
            continue
        middle = x + strip_width / 2
        if off_vss.get(side) != "lower":
            metal1(x + 0.02, lower_rail - RAIL_WIDTH / 2, x + strip_width - 0.02, lower[1])
            via(middle, lower_rail)
        if off_vss.get(side) != "upper":
            metal1(x + 0.02, upper[0], x + strip_width - 0.02, upper_rail + RAIL_WIDTH / 2)
            via(middle, upper_rail)

    # The resistor's chain, linked at the top and the bottom by turns
    chain = pads[len(left):len(left) + strips]
    for index, (here, there) in enumerate(zip(chain, chain[1:])):
        if index == broken:
            continue
        end = 3 if index % 2 == 0 else 2
        low = min(here[end][0], there[end][0])
        high = max(here[end][1], there[end][1])
        metal1(here[0] + 0.02, low, there[0] + there[1] - 0.02, high)
    if chain:
        x, strip_width, lower, _ = chain[0]
        middle = x + strip_width / 2
        via(middle, sum(lower) / 2)
        metal2.insert(box(middle - 0.25, lower[0], middle + 0.25, lower[1]))
        top.shapes(layers[METAL2_LABEL]).insert(db.Text(f"{device}_A", db.Trans(nm(middle), nm(sum(lower) / 2))))
        x, strip_width, lower, upper = chain[-1]
        free = upper if len(chain) % 2 else lower
        top.shapes(layers[METAL1_LABEL]).insert(db.Text(f"{device}_B", db.Trans(nm(x + strip_width / 2),
                                                                                 nm(sum(free) / 2))))

    if turn:
        top.transform(db.Trans(db.Trans.R90))
    layout.write(str(path))
    return layout


def draw_strip(layout, layers, kind, width, length):
    cell = layout.create_cell(f"{kind}_{nm(width)}_{nm(length)}")
    cell.shapes(layers[POLYRES]).insert(box(0, 0, width, length))
    for bottom in (-HEAD, length):
        cell.shapes(layers[GATPOLY]).insert(box(0, bottom, width, bottom + HEAD))
        cell.shapes(layers[CONT]).insert(box(0.07, bottom + 0.135, width - 0.07, bottom + 0.295))
        cell.shapes(layers[METAL1]).insert(box(0.02, bottom + 0.07, width - 0.02, bottom + HEAD - 0.07))
    for layer in IMPLANTS[kind]:
        if layer == RES:
            cell.shapes(layers[layer]).insert(box(0, 0, width, length))
        else:
            cell.shapes(layers[layer]).insert(box(-0.18, -HEAD - 0.18, width + 0.18, length + HEAD + 0.18))
    return cell

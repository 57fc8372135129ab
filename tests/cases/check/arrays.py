import klayout.db as db

# Kit layers that the cases draw
ACTIV, GATPOLY, CONT, METAL1, METAL1_LABEL, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (14, 0), (31, 0)

# A unit is a 2 x 1 um Activ crossed by one 0.5 um GatPoly finger, so its gate is 0.5 x 1 um at x = 1 um.
# Units stand 3 um apart. The lower row is the upper one mirrored about y = -1 um, so its Activ spans
# -3 to -2 um.
PITCH = 3.0
ACTIVE_WIDTH, ACTIVE_HEIGHT = 2.0, 1.0
FINGER_LENGTH = 0.5
LOWER_ROW = -2.0
RING_MARGIN, RING_WIDTH = 1.0, 0.6

CLEAN = (("dummy", "A", "B", "dummy"), ("dummy", "B", "A", "dummy"))


def nm(value):
    return int(round(value * 1000))


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def write(path, name="case", kind="nmos", rows=CLEAN, shift=None, ring="closed", label=None, bare_side=None,
          uncovered=False, gateless=(), stray_gate=False, outer=None, sizes=None, upper_columns=False,
          magnify=None):
    """Write one array case to path and return the layout.

    shift moves single units sideways, {(row, column): um}. ring is "closed", "gap", "none", "n+", "p+" or
    "no well". bare_side leaves the ring's contacts out on one side, and uncovered leaves the ring's Metal1 out.
    gateless names unit cells drawn without their GatPoly finger. outer, a (ring, label) pair, draws a second
    ring 2 um outside the first.

    sizes gives a unit cell its own Activ width and height and the lengths of its fingers, {unit: (width,
    height, (length, ...))}, with the fingers spread evenly over the Activ. Each row then puts its units 1 um
    apart from the left, so that a lower row that is the upper one reversed is its point reflection.
    upper_columns puts the lower row's units where the upper row's stand instead, column by column. magnify
    scales single units, {(row, column): factor}.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    layers = {layer: layout.layer(*layer) for layer in (ACTIV, GATPOLY, CONT, METAL1, METAL1_LABEL, PSD, NWELL)}
    top = layout.create_cell(name)
    shift = shift or {}
    label = {"nmos": "VSS", "pmos": "VDD"}[kind] if label is None else label

    sizes = sizes or {}
    magnify = magnify or {}
    units = {}
    for unit in sorted({unit for row in rows for unit in row}):
        width, height, lengths = sizes.get(unit, (ACTIVE_WIDTH, ACTIVE_HEIGHT, (FINGER_LENGTH,)))
        cell = layout.create_cell(f"{name}_{unit}")
        cell.shapes(layers[ACTIV]).insert(box(0, 0, width, height))
        if unit not in gateless:
            for index, length in enumerate(lengths):
                left = nm(width * (index + 0.5) / len(lengths) - length / 2)
                cell.shapes(layers[GATPOLY]).insert(db.Box(left, nm(-0.2), left + nm(length), nm(height + 0.2)))
        units[unit] = (cell, width)

    # Left edge of each unit in each row
    lefts = []
    for names in rows:
        edges = [0.0]
        for unit in names:
            edges.append(edges[-1] + units[unit][1] + PITCH - ACTIVE_WIDTH)
        lefts.append(edges[:-1])
    if upper_columns:
        lefts[1:] = [lefts[0][:len(names)] for names in rows[1:]]

    for row, names in enumerate(rows):
        for column, unit in enumerate(names):
            x = lefts[row][column] + shift.get((row, column), 0.0)
            placement = db.Trans(db.Trans.R0, nm(x), 0) if row == 0 else db.Trans(db.Trans.M0, nm(x), nm(LOWER_ROW))
            factor = magnify.get((row, column), 1.0)
            top.insert(db.CellInstArray(units[unit][0].cell_index(), db.ICplxTrans(placement) * db.ICplxTrans(factor)))

    if stray_gate:
        top.shapes(layers[ACTIV]).insert(box(1.0, -1.6, 2.0, -1.4))
        top.shapes(layers[GATPOLY]).insert(box(1.4, -1.8, 1.6, -1.2))

    inside = top.bbox()
    if ring != "none":
        draw_ring(top, layers, inside, kind, ring, label, bare_side, uncovered)
    if outer:
        margin = nm(RING_MARGIN + RING_WIDTH + 2.0)
        draw_ring(top, layers, inside.enlarged(margin, margin), kind, *outer, None, False)
    layout.write(str(path))
    return layout


def draw_ring(top, layers, inside, kind, ring, label, bare_side, uncovered):
    um = 0.001
    left = inside.left * um - RING_MARGIN - RING_WIDTH
    bottom = inside.bottom * um - RING_MARGIN - RING_WIDTH
    right = inside.right * um + RING_MARGIN + RING_WIDTH
    top_edge = inside.top * um + RING_MARGIN + RING_WIDTH
    outer = box(left, bottom, right, top_edge)
    inner = box(left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top_edge - RING_WIDTH)
    band = db.Region(outer) - db.Region(inner)

    active = band
    if ring == "gap":
        middle = (left + right) / 2
        active = band - db.Region(box(middle - 0.25, top_edge - RING_WIDTH, middle + 0.25, top_edge))
    top.shapes(layers[ACTIV]).insert(active)
    if not uncovered:
        top.shapes(layers[METAL1]).insert(band)

    p_plus = {"nmos": ring != "n+", "pmos": ring == "p+"}[kind]
    if p_plus:
        top.shapes(layers[PSD]).insert(db.Region(outer.enlarged(100)) - db.Region(inner.enlarged(-100)))
    if kind == "pmos" and ring != "no well":
        top.shapes(layers[NWELL]).insert(outer.enlarged(620))

    # Contacts every 0.5 um along the band's centre line, none in the corners
    half = RING_WIDTH / 2
    sides = {
        "left": [(left + half, y) for y in _steps(bottom + RING_WIDTH, top_edge - RING_WIDTH)],
        "right": [(right - half, y) for y in _steps(bottom + RING_WIDTH, top_edge - RING_WIDTH)],
        "bottom": [(x, bottom + half) for x in _steps(left + RING_WIDTH, right - RING_WIDTH)],
        "top": [(x, top_edge - half) for x in _steps(left + RING_WIDTH, right - RING_WIDTH)],
    }
    for side, centres in sides.items():
        if side == bare_side:
            continue
        for x, y in centres:
            top.shapes(layers[CONT]).insert(box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))

    if label:
        top.shapes(layers[METAL1_LABEL]).insert(db.Text(label, db.Trans(nm(left + half), nm((bottom + top_edge) / 2))))


def _steps(low, high):
    count = int((high - low) / 0.5)
    return [low + 0.25 + index * 0.5 for index in range(count)]

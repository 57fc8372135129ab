import klayout.db as db

from .rules import GRID, RULES

RING_WIDTH = 0.60
RING_MARGIN = 1.00     # from the outermost shape inside to the ring's Activ
WELL_MARGIN = 0.62     # NWell beyond the n+ ring
IMPLANT_MARGIN = 0.10  # pSD beyond the p+ ring on both sides


def nm(value):
    """A length in um as a whole number of database units, snapped to the kit's grid."""
    return int(round(round(value / GRID) * GRID * 1000))


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def guard_ring(cell, layers, inside, kind, net, margin=RING_MARGIN):
    """A closed guard ring round the box inside (in um), p+ for kind "nmos" and n+ in NWell for "pmos", with
    contacts all round and its Metal1 labelled net. Returns the ring's outer edges in um."""
    left, bottom, right, top = (inside[0] - margin - RING_WIDTH, inside[1] - margin - RING_WIDTH,
                                inside[2] + margin + RING_WIDTH, inside[3] + margin + RING_WIDTH)

    def shape(layer, *edges):
        cell.shapes(layers[layer]).insert(box(*edges))

    outer = box(left, bottom, right, top)
    inner = box(left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH)
    band = db.Region(outer) - db.Region(inner)
    cell.shapes(layers["Activ"]).insert(band)
    cell.shapes(layers["Metal1"]).insert(band)

    if kind == "nmos":
        implant = db.Region(outer.enlarged(nm(IMPLANT_MARGIN))) - db.Region(inner.enlarged(-nm(IMPLANT_MARGIN)))
        cell.shapes(layers["pSD"]).insert(implant)
    else:
        cell.shapes(layers["NWell"]).insert(outer.enlarged(nm(WELL_MARGIN)))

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
                shape("Cont", along, fixed - size / 2, along + size, fixed + size / 2)
            else:
                shape("Cont", fixed - size / 2, along, fixed + size / 2, along + size)

    y = (bottom + top) / 2
    cell.shapes(layers["Metal1.label"]).insert(db.Text(net, db.Trans(nm(left + middle), nm(y))))
    shape("Metal1.pin", left, y - middle, left + RING_WIDTH, y + middle)
    return left, bottom, right, top

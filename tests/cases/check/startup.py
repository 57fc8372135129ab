import klayout.db as db

# Kit layers that the cases draw
ACTIV, GATPOLY, CONT, METAL1, METAL1_LABEL = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25)
PSD, NWELL = (14, 0), (31, 0)

# An NMOS device is a 1.5 x 1 um Activ with a 0.5 um long gate across its middle. A string of the pull-up is a
# 0.3 um high Activ row with gates 1 um long and 0.4 um apart, and a contact at each end.
RING_WIDTH = 0.6
CONTACT = 0.16
STRING_GAP = 0.4
STRING_PITCH = 2.0
WIDTH, LENGTH = 0.3, 1.0


def nm(value):
    return int(round(value * 1000))


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def write(path, name="case", opening=(6.0, 4.0), nmos=((1.0, 1.5), (3.5, 1.5)), strings=2, gates=3, lengths=None,
          labels=("VSS", "VDD")):
    """Write one start-up region to path and return the layout.

    The p+ ring closes round an opening of opening (width, height) um from the origin, with an NMOS device at
    each lower left corner in nmos. The pull-up stands to its right, strings rows of gates in series in an n+ ring
    in NWell. lengths gives single gates their own length, {(string, gate): um}, counted from 0 at the string's
    left end. labels are the nets on the Metal1 of the p+ and the n+ ring, None for no label.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layers = {layer: layout.layer(*layer) for layer in (ACTIV, GATPOLY, CONT, METAL1, METAL1_LABEL, PSD, NWELL)}
    lengths = lengths or {}

    def shape(layer, *edges):
        top.shapes(layers[layer]).insert(box(*edges))

    def contact(x, y):
        shape(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def ring(left, bottom, right, top_y, net):
        """A ring round the opening with these edges, with one contact in the middle of each side."""
        outer = box(left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top_y + RING_WIDTH)
        band = db.Region(outer) - db.Region(box(left, bottom, right, top_y))
        top.shapes(layers[ACTIV]).insert(band)
        top.shapes(layers[METAL1]).insert(band)
        middle = RING_WIDTH / 2
        for x, y in (((left + right) / 2, bottom - middle), ((left + right) / 2, top_y + middle),
                     (left - middle, (bottom + top_y) / 2), (right + middle, (bottom + top_y) / 2)):
            contact(x, y)
        if net:
            top.shapes(layers[METAL1_LABEL]).insert(db.Text(net, db.Trans(nm(left - middle), nm(bottom))))
        return outer

    # NMOS devices in the p+ ring
    width, height = opening
    for x, y in nmos:
        shape(ACTIV, x, y, x + 1.5, y + 1.0)
        shape(GATPOLY, x + 0.5, y - 0.2, x + 1.0, y + 1.2)
    outer = ring(0, 0, width, height, labels[0])
    implant = db.Region(outer.enlarged(100)) - db.Region(box(0.1, 0.1, width - 0.1, height - 0.1))
    top.shapes(layers[PSD]).insert(implant)

    # Strings of the pull-up, each from a contacted pad over gates to a contacted pad
    left = width + 4.0
    span = left + 1.0
    for string in range(strings):
        y = string * STRING_PITCH
        x = left + 0.4
        shape(CONT, x - 0.23, y + 0.07, x - 0.07, y + 0.23)
        for gate in range(gates):
            length = lengths.get((string, gate), LENGTH)
            shape(GATPOLY, x, y - 0.2, x + length, y + WIDTH + 0.2)
            x += length + STRING_GAP
        x -= STRING_GAP
        shape(CONT, x + 0.07, y + 0.07, x + 0.23, y + 0.23)
        shape(ACTIV, left + 0.1, y, x + 0.3, y + WIDTH)
        span = max(span, x + 0.3 + 0.1)
    bottom, high = -0.5, max(strings - 1, 0) * STRING_PITCH + WIDTH + 0.5
    shape(PSD, left - 0.1, bottom + 0.1, span + 0.1, high - 0.1)
    outer = ring(left - 0.5, bottom, span + 0.5, high, labels[1])
    top.shapes(layers[NWELL]).insert(outer.enlarged(620))

    layout.write(str(path))
    return layout

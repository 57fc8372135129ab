DUMMY = "dummy"


class PatternError(ValueError):
    pass


def common_centroid(devices):
    """Two rows of unit names for [(device, units), ...], each row with a dummy at both ends.

    Each device puts half its units in each row, spread evenly along the upper row, and the lower row is the upper
    one reversed. A unit at slot s above is then matched by one at slot n-1-s below, so every device's centroid
    lies exactly at the array centre whatever the order along the row.
    """
    if not devices:
        raise PatternError("a mirror array needs at least one device")
    names = [name for name, _ in devices]
    if len(set(names)) != len(names) or DUMMY in names:
        raise PatternError(f"device names must be distinct and not '{DUMMY}': {names}")
    for name, units in devices:
        if isinstance(units, bool) or not isinstance(units, int) or units <= 0:
            raise PatternError(f"{name} needs a positive whole number of units, not {units!r}")
        if units % 2:
            raise PatternError(f"{name} has {units} units; an odd count in two rows leaves its centroid off centre")

    # Spread each device's units evenly along the upper row
    slots = []
    for order, (name, units) in enumerate(devices):
        half = units // 2
        slots += [((index + 0.5) / half, order, name) for index in range(half)]
    upper = [name for _, _, name in sorted(slots)]
    lower = upper[::-1]
    return [[DUMMY, *upper, DUMMY], [DUMMY, *lower, DUMMY]]


def neighbour(row, column):
    """The device whose unit a row-end dummy takes: the one beside it in its row."""
    if row[column] != DUMMY or column not in (0, len(row) - 1):
        raise PatternError(f"column {column} of {row} holds no row-end dummy")
    return row[1] if column == 0 else row[-2]


def centroid(rows, name):
    """The centroid of one device in slot units, column from the left and row from the top."""
    places = [(column, row) for row, names in enumerate(rows) for column, unit in enumerate(names) if unit == name]
    if not places:
        raise PatternError(f"{name} has no unit in the pattern")
    return sum(column for column, _ in places) / len(places), sum(row for _, row in places) / len(places)

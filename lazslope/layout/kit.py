import klayout.db as db

LIBRARY = "SG13_dev"


def new_layout():
    """An empty layout on the kit's database unit. Fails unless the kit's PCell library is loaded."""
    if db.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"the kit's PCell library {LIBRARY} is not loaded; KLAYOUT_PATH must name the kit's "
                           "klayout folder")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout

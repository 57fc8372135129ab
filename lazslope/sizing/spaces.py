import dataclasses

from .search import Choice, Space

# The choices of each search. They were narrowed from wider draws of the same search, whose outcomes
# doc/sizing.rst gives, to the units around the sizings that met the budgets, because every unit here needs its
# tables at five corners before a sizing can run.
SPACES = {
    "widlar_peaking": Space(
        cell="widlar_peaking",
        diodes=(Choice(10.0, 2.0, 1, 16), Choice(10.0, 2.0, 1, 32), Choice(10.0, 1.0, 1, 32)),
        m2=(Choice(0.3, 5.0, 1, 2), Choice(0.3, 10.0, 1, 2)),
        m3=(Choice(4.0, 5.0, 1, 4), Choice(10.0, 2.0, 1, 2)),
        m4=(Choice(10.0, 5.0, 1, 8), Choice(10.0, 5.0, 1, 16), Choice(10.0, 2.0, 1, 8)),
        r1=("rhigh",),
        r4=("rppd",),
        strip_width_um={"rhigh": 0.5, "rppd": 0.5},
        targets_mv_c=(1.5, 1.6),
        startup_units=2,
        longest_strip_um=50.0,
        seed=1,
        limit=400),
}

# The wider draw that the committed choices were narrowed from. It names units whose tables only a run of it
# builds, so make leaves it out.
SPACES["widlar_peaking_wide"] = Space(
    cell="widlar_peaking",
    diodes=tuple(Choice(width, length, 1, count) for width, length in ((10.0, 10.0), (4.0, 5.0), (10.0, 2.0),
                                                                       (10.0, 1.0)) for count in (4, 8, 16, 32)),
    m2=(Choice(0.3, 2.5, 1, 2), Choice(0.3, 5.0, 1, 2), Choice(0.3, 10.0, 1, 2), Choice(0.5, 2.0, 1, 2),
        Choice(1.0, 5.0, 1, 2)),
    m3=(Choice(1.0, 5.0, 1, 2), Choice(2.0, 5.0, 1, 2), Choice(4.0, 5.0, 1, 2), Choice(4.0, 5.0, 1, 4),
        Choice(10.0, 5.0, 1, 2), Choice(10.0, 5.0, 1, 4), Choice(10.0, 2.0, 1, 2), Choice(1.0, 10.0, 1, 2)),
    m4=(*(Choice(4.0, 5.0, 1, count) for count in (4, 8, 16)), *(Choice(10.0, 5.0, 1, count) for count in (4, 8, 16)),
        Choice(10.0, 2.0, 1, 4), Choice(10.0, 2.0, 1, 8), Choice(1.0, 10.0, 1, 2), Choice(1.0, 10.0, 1, 4),
        Choice(0.3, 10.0, 1, 2), Choice(1.0, 5.0, 1, 2), Choice(2.0, 5.0, 1, 2), Choice(2.0, 5.0, 1, 4)),
    r1=("rhigh", "rppd"),
    r4=("rppd", "rhigh"),
    strip_width_um={"rhigh": 0.5, "rppd": 0.5},
    targets_mv_c=(1.4, 1.5, 1.6, 1.7),
    startup_units=2,
    longest_strip_um=50.0,
    seed=1,
    limit=600)

# The thesis' own form with two diodes, searched with the same choices as the sensor, and with the wider draw
SPACES["widlar_peaking_two_diode"] = dataclasses.replace(SPACES["widlar_peaking"], cell="widlar_peaking_two_diode")
SPACES["widlar_peaking_two_diode_wide"] = dataclasses.replace(SPACES["widlar_peaking_wide"],
                                                              cell="widlar_peaking_two_diode")

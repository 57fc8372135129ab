from .search import Choice, Space

SPACES = {
    "widlar_peaking": Space(
        diodes=tuple(Choice(width, length, 1, count) for width, length in ((10.0, 10.0), (4.0, 5.0), (10.0, 2.0))
                     for count in (4, 8, 16)),
        m2=(Choice(0.3, 2.5, 1, 2), Choice(0.3, 5.0, 1, 2), Choice(0.3, 10.0, 1, 2), Choice(0.5, 2.0, 1, 2)),
        m3=(Choice(1.0, 5.0, 1, 2), Choice(2.0, 5.0, 1, 2), Choice(4.0, 5.0, 1, 2), Choice(10.0, 5.0, 1, 2),
            Choice(1.0, 10.0, 1, 2)),
        m4=(*(Choice(4.0, 5.0, 1, count) for count in (4, 8, 16)), *(Choice(10.0, 5.0, 1, count) for count in (4, 8)),
            Choice(2.0, 5.0, 1, 4), Choice(10.0, 2.0, 1, 4), Choice(1.0, 10.0, 1, 4)),
        r1=("rhigh",),
        r4=("rppd", "rhigh"),
        strip_width_um={"rhigh": 0.5, "rppd": 0.5},
        targets_mv_c=(1.4, 1.6),
        startup_units=2,
        longest_strip_um=50.0,
        seed=1,
        limit=300),
}

import json
import math
import os
import pathlib
import re

import numpy
import pytest

from lazslope import cli, design
from lazslope.design import DesignError
from lazslope.fit import kit as kits
from lazslope.fit import ngspice, tables
from lazslope.fit.kit import FitError
from lazslope.fit.tables import VDS, VGS, VSB, Table, TableError

NMOS = ("sg13_hv_nmos", 4.0, 5.0, 1, 1)
PMOS = ("sg13_hv_pmos", 2.0, 5.0, 1, 1)
STRING = ("sg13_hv_pmos", 0.3, 10.0, 1, 12)
PULLUP = ("sg13_hv_pmos", 0.3, 10.0, 1, 1)
PROVISIONAL = "tests/cases/method/provisional_widlar_peaking.toml"
BELOW_ROUNDING = "tests/cases/tables/bulk_below_rounding.toml"
WIDEST = "tests/cases/tables/widest_shortest_pmos.toml"

# A few temperatures keep the builds to seconds. Each temperature is a run of its own, so the values are those of a
# full table.
TEMPERATURES_C = (35.0, 40.0, 45.0, 50.0)

# Largest difference between the table and a direct operating point, for the drain and source currents and for
# the bulk current. A tenth of M2's bulk current moves the loop predictor's line sensitivity at ff_res_wcs and
# -40 C by about 0.006 %/V, under a third of the floor of its check against ngspice.
TOLERANCE = 0.01
BULK_TOLERANCE = 0.1


@pytest.fixture(scope="module")
def sg13g2():
    return kits.kit("sg13g2")


@pytest.fixture(scope="module")
def out(tmp_path_factory, sg13g2):
    folder = tmp_path_factory.mktemp("tables")
    tables.build(NMOS, ["tt"], folder / "run-nmos", folder / "out", sg13g2, workers=2, temperatures_c=TEMPERATURES_C)
    tables.build(PMOS, ["tt"], folder / "run-pmos", folder / "out", sg13g2, workers=2, temperatures_c=(40, 45))
    return folder / "out"


@pytest.fixture(scope="module")
def string(tmp_path_factory, sg13g2):
    folder = tmp_path_factory.mktemp("string")
    tables.build(STRING, ["tt"], folder / "run", folder / "out", sg13g2, workers=2, temperatures_c=(40, 45))
    return tables.table(folder / "out", "sg13g2", STRING, "tt")


@pytest.fixture(scope="module")
def nmos(out):
    return tables.table(out, "sg13g2", NMOS, "tt")


@pytest.fixture(scope="module")
def pmos(out):
    return tables.table(out, "sg13g2", PMOS, "tt")


def operating_point(kit, unit, bias, folder):
    """Currents into the drain and out of the source at one bias, from a deck that ties every node to ground
    through its own source. A string of units is chained from d to s through the nodes n1, n2 and so on."""
    model, width_um, length_um, fingers, series = unit
    vgs, vds, vsb, temperature_c = bias
    chain = ["d", *(f"n{place}" for place in range(1, series)), "s"]

    # The PMOS sits in a well at 3.3 V, so its current into the drain and out of the source are negative
    if model == "sg13_hv_nmos":
        bulk, source, gate, drain = 0.0, vsb, vsb + vgs, vsb + vds
    else:
        bulk, source = 3.3, 3.3 - vsb
        gate, drain = source - vgs, source - vds
    deck = "\n".join(["* operating point", *kit.libraries(mos="tt"),
                      *(f"XM{place} {chain[place - 1]} g {chain[place]} b {model} w={width_um:g}u l={length_um:g}u "
                        f"ng={fingers}" for place in range(1, series + 1)),
                      f"Vb b 0 dc {bulk:.6f}", f"Vs s 0 dc {source:.6f}", f"Vg g 0 dc {gate:.6f}",
                      f"Vd d 0 dc {drain:.6f}", f".temp {temperature_c}", ".option abstol=1e-17",
                      ".control", "set numdgt=10", "op", "let id = -i(Vd)", "let is = i(Vs)", "print id is",
                      ".endc", ".end"]) + "\n"
    output, = ngspice.run([ngspice.Job("operating point", deck)], kit, folder, workers=1)
    currents = []
    for name in ("id", "is"):
        match = re.search(rf"^{name} = (\S+)$", output, flags=re.MULTILINE)
        assert match, output
        currents.append(float(match.group(1)))
    return tuple(currents)


def test_units_are_sorted_and_each_once():
    # The pull-up of 0.3 by 10 um is a single unit in the provisional case and a string of eight in the good one
    paths = [PROVISIONAL, "tests/cases/layout/wide_units.toml", "tests/cases/design/good.toml"]
    expected = (("sg13_hv_nmos", 0.8, 2.5, 2, 1), ("sg13_hv_nmos", 1.0, 1.0, 1, 1), ("sg13_hv_nmos", 4.0, 5.0, 1, 1),
                ("sg13_hv_nmos", 20.0, 2.0, 4, 1), ("sg13_hv_pmos", 0.3, 10.0, 1, 1), ("sg13_hv_pmos", 0.3, 10.0, 1, 8),
                ("sg13_hv_pmos", 2.0, 5.0, 1, 1), ("sg13_hv_pmos", 2.0, 10.0, 1, 1), ("sg13_hv_pmos", 8.0, 2.0, 4, 1))
    assert tables.units(paths) == expected
    assert tables.units(paths[::-1]) == expected


def test_units_of_a_garbled_design_fail():
    with pytest.raises(DesignError, match="not valid TOML"):
        tables.units([PROVISIONAL, "tests/cases/design/garbled.toml"])


def test_a_table_holds_its_axes_and_metadata(out, nmos):
    assert nmos.path == out / "sg13g2/sg13_hv_nmos_w4_l5_ng1/tt.npz"
    assert nmos.currents.shape == nmos.bulk_currents.shape == (len(VGS), len(VDS), len(VSB), 4)
    assert nmos.vgs[0] == 0 and nmos.vgs[-1] == 3.6 and nmos.vgs[1] == 0.025
    assert tuple(nmos.vds) == VDS and tuple(nmos.vsb) == VSB and tuple(nmos.temperature_c) == TEMPERATURES_C
    assert nmos.metadata["generator"].startswith("lazslope.fit.tables") and nmos.metadata["format"] == 4
    assert {key: nmos.metadata[key] for key in ("kit", "model", "width_um", "length_um", "fingers", "series",
                                                "corner")} == {
        "kit": "sg13g2", "model": "sg13_hv_nmos", "width_um": 4.0, "length_um": 5.0, "fingers": 1, "series": 1,
        "corner": "tt"}
    assert not [path.name for path in nmos.path.parent.iterdir() if path.name != "tt.npz"]


def test_grid_points_read_back_as_stored(nmos):
    for index in ((0, 0, 0, 0), (132, 17, 7, 3), (40, 11, 2, 1), (16, 5, 6, 2)):
        bias = (VGS[index[0]], VDS[index[1]], VSB[index[2]], TEMPERATURES_C[index[3]])
        assert nmos.current(*bias) == pytest.approx(nmos.currents[index], rel=1e-12, abs=0)
        assert nmos.current(*bias, terminal="bulk") == pytest.approx(nmos.bulk_currents[index], rel=1e-12, abs=0)
        assert nmos.current(*bias, terminal="source") == pytest.approx(
            nmos.currents[index] - nmos.bulk_currents[index], rel=1e-9, abs=0)


def test_the_bulk_current_rises_with_vds_and_the_source_current_can_turn_negative(nmos):
    # Impact ionization at VGS = 0.8 V, and source junction leakage above the channel at VSB = 2 V and VDS = 5 mV
    assert nmos.current(0.8, 3.6, 0.0, 40.0, terminal="bulk") > 1e3 * nmos.current(0.8, 1.0, 0.0, 40.0, terminal="bulk")
    assert 0 < nmos.current(0.8, 3.6, 0.0, 40.0, terminal="source") < nmos.current(0.8, 3.6, 0.0, 40.0)
    assert nmos.current(0.0, 0.005, 2.0, 50.0, terminal="source") < 0


@pytest.mark.parametrize("terminal", ["gate", "Drain", None])
def test_an_unknown_terminal_fails(nmos, terminal):
    with pytest.raises(TableError, match=f"the terminal {re.escape(repr(terminal))} is none of drain, source, bulk"):
        nmos.current(0.8, 1.0, 0.4, 40.0, terminal=terminal)


@pytest.mark.parametrize("axis, low, high, middle", [
    (0, 0.4, 0.425, 0.41), (0, 0.8, 0.825, 0.8123), (0, 2.0, 2.025, 2.0125),
    (1, 1.0, 1.25, 1.234), (2, 0.2, 0.4, 0.317), (3, 40.0, 45.0, 41.7), (3, 45.0, 50.0, 47.5)])
def test_a_value_between_grid_points_lies_between_its_neighbours(nmos, axis, low, high, middle):
    bias = [0.6, 1.0, 0.4, 40.0]
    values = []
    for value in (low, middle, high):
        bias[axis] = value
        values.append(nmos.current(*bias))
    assert min(values[0], values[2]) < values[1] < max(values[0], values[2])


@pytest.mark.parametrize("terminal", ["drain", "source", "bulk"])
def test_below_the_first_vds_the_current_falls_in_proportion(nmos, terminal):
    half = nmos.current(0.8, 0.0025, 0.0, 40.0, terminal=terminal)
    assert half == pytest.approx(nmos.current(0.8, 0.005, 0.0, 40.0, terminal=terminal) / 2, rel=1e-12, abs=0)
    assert nmos.current(0.8, 0.0, 0.0, 40.0, terminal=terminal) == 0.0


@pytest.mark.parametrize("unit, bias", [
    (NMOS, (0.8123, 1.234, 0.317, 41.7)),
    (NMOS, (0.41, 1.234, 0.317, 41.7)),
    (NMOS, (1.2037, 0.07, 0.517, 37.9)),
    (NMOS, (0.9, 0.011, 0.1, 37.9)),
    (PMOS, (0.8123, 1.234, 0.317, 41.7)),
    (PMOS, (0.41, 1.234, 0.317, 41.7)),
    (PMOS, (1.2037, 0.13, 0.9, 43.2)),
    (PMOS, (1.1, 0.011, 0.1, 43.2)),
    (NMOS, (0.8123, 1.234, 0.4, 41.7)),
    (NMOS, (0.41, 1.234, 0.4, 41.7)),
    (PMOS, (0.8123, 1.234, 0.4, 41.7)),
    (PMOS, (0.41, 1.234, 0.4, 41.7)),
], ids=lambda value: value[0] if isinstance(value[0], str) else "-".join(f"{number:g}" for number in value))
def test_the_table_matches_a_direct_operating_point(out, sg13g2, tmp_path, unit, bias):
    table = tables.table(out, sg13g2, unit, "tt")
    direct, _ = operating_point(sg13g2, unit, bias, tmp_path / "run")
    magnitude = direct if unit == NMOS else -direct
    assert magnitude > 0
    assert table.current(*bias) == pytest.approx(magnitude, rel=TOLERANCE, abs=0)


# Off the grid in every axis, in the last VDS cell and in the middle of the wide cell from 2 to 2.5 V, where the
# bulk current rises steeply. At 3.45 V the NMOS loses 1.8 % of its drain current to the bulk, more than the
# tolerance, so a source current read as the drain current fails.
@pytest.mark.parametrize("unit, bias", [
    (NMOS, (0.8123, 3.45, 0.317, 41.7)), (NMOS, (0.8123, 2.3, 0.317, 41.7)),
    (PMOS, (1.2037, 3.45, 0.317, 41.7)), (PMOS, (0.8123, 2.3, 0.317, 41.7))],
    ids=lambda value: value[0] if isinstance(value[0], str) else "-".join(f"{number:g}" for number in value))
def test_the_source_and_bulk_currents_match_a_direct_operating_point(out, sg13g2, tmp_path, unit, bias):
    table = tables.table(out, sg13g2, unit, "tt")
    drain, source = operating_point(sg13g2, unit, bias, tmp_path / "run")
    if unit == PMOS:
        drain, source = -drain, -source
    assert 0 < source < drain
    assert table.current(*bias, terminal="source") == pytest.approx(source, rel=TOLERANCE, abs=0)
    assert table.current(*bias, terminal="bulk") == pytest.approx(drain - source, rel=BULK_TOLERANCE, abs=0)


def test_the_pmos_table_holds_rising_magnitudes(pmos):
    assert numpy.all(pmos.currents > 0) and numpy.all(pmos.bulk_currents > 0)
    assert pmos.current(1.5, 1.0, 0.0, 40.0) > pmos.current(1.2, 1.0, 0.0, 40.0) > 1e-7
    assert pmos.current(1.5, 2.0, 0.0, 40.0) > pmos.current(1.5, 1.0, 0.0, 40.0)


@pytest.mark.parametrize("bias, name", [
    ((-0.001, 1.0, 0.4, 40.0), "VGS"), ((3.601, 1.0, 0.4, 40.0), "VGS"),
    ((0.8, -0.001, 0.4, 40.0), "VDS"), ((0.8, 3.601, 0.4, 40.0), "VDS"),
    ((0.8, 1.0, -0.001, 40.0), "VSB"), ((0.8, 1.0, 2.401, 40.0), "VSB"),
    ((0.8, 1.0, 0.4, 34.99), "temperature"), ((0.8, 1.0, 0.4, 50.01), "temperature")])
def test_a_bias_just_outside_the_axes_fails(nmos, bias, name):
    with pytest.raises(TableError, match=f"{name} = .* is outside the table"):
        nmos.current(*bias)


def test_a_bias_on_the_ends_of_the_axes_is_read(nmos):
    for bias in ((0.0, 3.6, 0.0, 35.0), (3.6, 0.005, 2.4, 50.0)):
        assert nmos.current(*bias) > 0


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.8", None, True])
def test_a_bias_that_is_no_number_fails(nmos, value):
    with pytest.raises(TableError, match="is not a number"):
        nmos.current(value, 1.0, 0.4, 40.0)


def rewrite(arrays, **changes):
    changed = dict(arrays)
    for name, value in changes.items():
        if value is None:
            del changed[name]
        else:
            changed[name] = value
    return changed


def metadata(arrays, **changes):
    held = json.loads(str(arrays["metadata"]))
    for key, value in changes.items():
        if value is None:
            del held[key]
        else:
            held[key] = value
    return numpy.array(json.dumps(held))


def negative(arrays, value, name="current"):
    current = arrays[name].copy()
    current[70, 3, 2, 1] = value
    return current


GARBLED = {
    "wrong shape": lambda arrays: rewrite(arrays, current=arrays["current"][:-1]),
    "negative current": lambda arrays: rewrite(arrays, current=negative(arrays, -1e-9)),
    "zero current": lambda arrays: rewrite(arrays, current=negative(arrays, 0.0)),
    "current not a number": lambda arrays: rewrite(arrays, current=negative(arrays, math.nan)),
    "current of integers": lambda arrays: rewrite(arrays, current=numpy.ones(arrays["current"].shape, dtype=int)),
    "bulk wrong shape": lambda arrays: rewrite(arrays, bulk_current=arrays["bulk_current"][:, :-1]),
    "bulk negative": lambda arrays: rewrite(arrays, bulk_current=negative(arrays, -1e-15, "bulk_current")),
    "bulk zero": lambda arrays: rewrite(arrays, bulk_current=negative(arrays, 0.0, "bulk_current")),
    "bulk not a number": lambda arrays: rewrite(arrays, bulk_current=negative(arrays, math.inf, "bulk_current")),
    "bulk missing": lambda arrays: rewrite(arrays, bulk_current=None),
    "axis falling": lambda arrays: rewrite(arrays, vds=arrays["vds"][::-1].copy()),
    "axis repeated": lambda arrays: rewrite(arrays, vsb=numpy.array([0.0, 0.2, 0.2, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.4])),
    "first vds at zero": lambda arrays: rewrite(arrays, vds=numpy.array([0.0, *VDS[1:]])),
    "array missing": lambda arrays: rewrite(arrays, temperature_c=None),
    "array extra": lambda arrays: rewrite(arrays, spare=numpy.zeros(3)),
    "metadata missing": lambda arrays: rewrite(arrays, metadata=None),
    "metadata key missing": lambda arrays: rewrite(arrays, metadata=metadata(arrays, corner=None)),
    "metadata format": lambda arrays: rewrite(arrays, metadata=metadata(arrays, format=5)),
    "metadata generator": lambda arrays: rewrite(arrays, metadata=metadata(arrays, generator="by hand")),
    "metadata model": lambda arrays: rewrite(arrays, metadata=metadata(arrays, model="sg13_lv_nmos")),
    "metadata fingers": lambda arrays: rewrite(arrays, metadata=metadata(arrays, fingers=1.5)),
    "metadata series missing": lambda arrays: rewrite(arrays, metadata=metadata(arrays, series=None)),
    "metadata series garbled": lambda arrays: rewrite(arrays, metadata=metadata(arrays, series="three")),
    "metadata series zero": lambda arrays: rewrite(arrays, metadata=metadata(arrays, series=0)),
    "metadata series fraction": lambda arrays: rewrite(arrays, metadata=metadata(arrays, series=1.5)),
    "metadata not json": lambda arrays: rewrite(arrays, metadata=numpy.array("{kit: sg13g2")),
}


@pytest.mark.parametrize("case", GARBLED)
def test_a_garbled_table_fails(nmos, tmp_path, case):
    with numpy.load(nmos.path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    path = tmp_path / "tt.npz"
    numpy.savez(path, **GARBLED[case](arrays))
    with pytest.raises(TableError, match=re.escape(str(path))):
        Table.load(path)


@pytest.mark.parametrize("held", [1, 2, 3, 5])
def test_a_table_of_another_format_fails_on_its_format(nmos, tmp_path, held):
    # A table of format 1 holds no bulk current, one of format 2 no key series, and one of format 3 a bulk current
    # taken as a difference. Each must fail on its format rather than on its arrays or its keys.
    with numpy.load(nmos.path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    if held == 1:
        del arrays["bulk_current"]
    series = None if held < 3 else 1
    path = tmp_path / "tt.npz"
    numpy.savez(path, **rewrite(arrays, metadata=metadata(arrays, format=held, series=series)))
    with pytest.raises(TableError, match=f"format {held} is not 4; make tables builds it again"):
        Table.load(path)


@pytest.mark.parametrize("case", ["half", "empty", "random bytes", "single array"])
def test_a_file_that_is_no_table_fails(nmos, tmp_path, case):
    path = tmp_path / "tt.npz"
    if case == "half":
        data = nmos.path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif case == "empty":
        path.write_bytes(b"")
    elif case == "random bytes":
        path.write_bytes(numpy.random.default_rng(7).bytes(4096))
    else:
        with open(path, "wb") as stream:
            numpy.save(stream, nmos.currents)
    with pytest.raises(TableError, match=f"{re.escape(str(path))}: not a readable table"):
        Table.load(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        Table.load(tmp_path / "tt.npz")


@pytest.mark.parametrize("unit, corner", [(("sg13_hv_nmos", 3.0, 5.0, 1, 1), "tt"), (NMOS, "ss")])
def test_a_unit_or_corner_without_a_table_fails(out, unit, corner):
    with pytest.raises(TableError, match=f"no table for sg13_hv_nmos w={unit[1]:g} l=5 ng=1 at {corner} in .*; "
                                         f"make tables builds"):
        tables.table(out, "sg13g2", unit, corner)


def test_a_table_under_another_name_fails(nmos, tmp_path):
    path = tables.path_of(tmp_path, "sg13g2", NMOS, "ss")
    path.parent.mkdir(parents=True)
    path.write_bytes(nmos.path.read_bytes())
    with pytest.raises(TableError, match="holds sg13_hv_nmos w=4 l=5 ng=1 at tt of sg13g2, not .* at ss"):
        tables.table(tmp_path, "sg13g2", NMOS, "ss")


@pytest.mark.parametrize("asked, held, message", [
    (NMOS[:4] + (3,), 1,
     "holds sg13_hv_nmos w=4 l=5 ng=1 at tt of sg13g2, not sg13_hv_nmos w=4 l=5 ng=1, 3 in series at tt"),
    (NMOS, 3, "holds sg13_hv_nmos w=4 l=5 ng=1, 3 in series at tt of sg13g2, not sg13_hv_nmos w=4 l=5 ng=1 at tt")],
    ids=["string asked", "single unit asked"])
def test_a_table_of_another_series_fails(nmos, tmp_path, asked, held, message):
    with numpy.load(nmos.path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    path = tables.path_of(tmp_path, "sg13g2", asked, "tt")
    path.parent.mkdir(parents=True)
    numpy.savez(path, **rewrite(arrays, metadata=metadata(arrays, series=held)))
    with pytest.raises(TableError, match=re.escape(message)):
        tables.table(tmp_path, "sg13g2", asked, "tt")


def test_a_string_has_a_folder_and_a_name_of_its_own():
    pullup = ("sg13_hv_pmos", 0.3, 10.0, 1, 8)
    assert tables.path_of("out", "sg13g2", NMOS, "tt") == pathlib.Path("out/sg13g2/sg13_hv_nmos_w4_l5_ng1/tt.npz")
    assert tables.path_of("out", "sg13g2", pullup, "ss") == pathlib.Path(
        "out/sg13g2/sg13_hv_pmos_w0.3_l10_ng1_s8/ss.npz")
    assert tables.describe(NMOS) == "sg13_hv_nmos w=4 l=5 ng=1"
    assert tables.describe(pullup) == "sg13_hv_pmos w=0.3 l=10 ng=1, 8 in series"


def test_the_deck_of_a_string_draws_one_device_of_the_string_length(sg13g2):
    lines = tables.deck(STRING, "tt", 40.0, sg13g2).splitlines()
    assert lines[0] == "* table of sg13_hv_pmos w=0.3 l=10 ng=1, 12 in series at tt, 40 C"
    assert [line.split() for line in lines if line.startswith("XM")] == [
        ["XM1", "d", "g", "s", "b", "sg13_hv_pmos", "w=0.3u", "l=120u", "ng=1"]]
    single = tables.deck(NMOS, "tt", 40.0, sg13g2).splitlines()
    assert [line.split() for line in single if line.startswith("XM")] == [
        ["XM1", "d", "g", "s", "b", "sg13_hv_nmos", "w=4u", "l=5u", "ng=1"]]


# The long device stands for the string's drain current at the pull-up's bias, with the gate on VSS and the
# drain near VSS. Its bulk current is that of one device, not of twelve, and nothing reads a pull-up's.
STRING_TOLERANCE = 0.03


@pytest.mark.parametrize("vds", [3.3, 3.2])
def test_a_string_table_matches_a_direct_operating_point_of_the_string(string, sg13g2, tmp_path, vds):
    assert string.path.parent.name == "sg13_hv_pmos_w0.3_l10_ng1_s12"
    assert string.metadata["series"] == 12
    bias = (3.3, vds, 0.0, 42.5)
    drain, _ = operating_point(sg13g2, STRING, bias, tmp_path / "run")
    single, _ = operating_point(sg13g2, PULLUP, bias, tmp_path / "run")
    drain, single = -drain, -single
    assert 0 < drain < single / 10
    assert string.current(*bias) == pytest.approx(drain, rel=STRING_TOLERANCE, abs=0)


def sweep(temperature, vsb, vds, currents=None, terminal="drain"):
    scale = 1e-12 if terminal == "drain" else 1e-16
    currents = currents or [f"{(1 + step) * scale * (1 + vds) * (1 + 10 * vsb):.6g}" for step in range(len(VGS))]
    return f"{terminal} {temperature:g} {vsb:g} {vds:g} {' '.join(currents)}"


def bulk(temperature, vsb, vds, currents=None):
    return sweep(temperature, vsb, vds, currents, terminal="bulk")


def good():
    return [line for vsb in VSB for vds in VDS for line in (sweep(40, vsb, vds), bulk(40, vsb, vds))]


def output(lines=None):
    lines = lines if lines is not None else good()
    return "\n".join(["Doing analysis at TEMP = 40.000000 and TNOM = 27.000000", "", *lines, ""])


def test_a_run_is_parsed_into_its_places():
    currents, bulk_currents = tables.parse(output(), NMOS, "tt", 40.0)
    assert currents.shape == bulk_currents.shape == (len(VGS), len(VDS), len(VSB))
    assert currents[10, VDS.index(1.25), VSB.index(0.4)] == pytest.approx(11e-12 * 2.25 * 5, abs=0)
    assert currents[0, 0, 0] == pytest.approx(1.005e-12, rel=1e-12)
    assert bulk_currents[10, VDS.index(1.25), VSB.index(0.4)] == pytest.approx(11e-16 * 2.25 * 5, abs=0)


def test_the_two_lines_of_a_sweep_may_come_in_either_order():
    lines = good()
    lines[0], lines[1] = lines[1], lines[0]
    swapped, expected = (tables.parse(output(run), NMOS, "tt", 40.0) for run in (lines, good()))
    for parsed, held in zip(swapped, expected):
        assert numpy.array_equal(parsed, held)


def replace(index, line):
    lines = good()
    lines[index] = line
    return lines


def without(index):
    lines = good()
    del lines[index]
    return lines


def numbers(values):
    return [f"{value:g}" for value in values]


# The largest spacing of doubles at a current, as a fraction of it. The difference of two currents of that size
# resolves no finer, while the ammeter in the bulk reads far below it.
SPACING = 2.0 ** -52


def test_a_bulk_current_far_below_the_drain_current_is_stored_as_printed():
    drains = [float(word) for word in sweep(40, 0, 0.15).split()[4:]]
    printed = numbers([1e-300, 1e-3 * SPACING * drains[1]] + [1e-15] * (len(VGS) - 2))
    bulk_currents = tables.parse(output(replace(11, bulk(40, 0, 0.15, printed))), NMOS, "tt", 40.0)[1]
    assert bulk_currents[:, VDS.index(0.15), 0].tolist() == [float(word) for word in printed]


def bulk_current(kit, unit, bias, folder):
    """The bulk current magnitude at one bias, read from an ammeter in the bulk at a lone operating point. The bulk
    sits at 0 V as in the table's deck, because with it at 3.3 V the reading of a PMOS at -40 C came out a hundred
    times too large."""
    model, width_um, length_um, fingers, _ = unit
    vgs, vds, vsb, temperature_c = bias
    sign = 1 if model == "sg13_hv_nmos" else -1
    source = sign * vsb
    deck = "\n".join(["* bulk current", *kit.libraries(mos="tt"),
                      f"XM1 d g s b {model} w={width_um:g}u l={length_um:g}u ng={fingers}", "Vb b 0 dc 0",
                      f"Vs s 0 dc {source:.6f}", f"Vg g 0 dc {source + sign * vgs:.6f}",
                      f"Vd d 0 dc {source + sign * vds:.6f}", f".temp {temperature_c}", ".option abstol=1e-16",
                      ".control", "set numdgt=10", "op", "let ib = i(Vb)", "print ib", ".endc", ".end"]) + "\n"
    output, = ngspice.run([ngspice.Job("bulk current", deck)], kit, folder, workers=1)
    match = re.search(r"^ib = (\S+)$", output, flags=re.MULTILINE)
    assert match, output
    return sign * float(match.group(1))


def test_a_bulk_current_below_the_drain_current_rounding_is_read(sg13g2, tmp_path):
    # The difference of the drain and source currents printed 0 A at this point of the unit at tt and -40 C
    unit, = [unit for unit in tables.units([BELOW_ROUNDING]) if unit[1:3] == (7.56, 0.97)]
    place = (VGS.index(3.525), VDS.index(0.2), VSB.index(0.0))
    printed, = ngspice.run([ngspice.Job("cold", tables.deck(unit, "tt", -40.0, sg13g2))], sg13g2, tmp_path / "run",
                           workers=1)
    currents, bulk_currents = tables.parse(printed, unit, "tt", -40.0)
    assert numpy.all(bulk_currents > 0)
    assert bulk_currents[place] < 4 * SPACING * currents[place]

    direct = bulk_current(sg13g2, unit, (3.525, 0.2, 0.0, -40.0), tmp_path / "ammeter")
    assert bulk_currents[place] == pytest.approx(direct, rel=0.01)


def test_the_widest_shortest_pmos_builds(sg13g2, tmp_path):
    # The difference of the drain and source currents printed -3.6e-13 A at this point at tt and -20 C, against
    # 0.18 A of drain current
    unit, = [unit for unit in tables.units([WIDEST]) if unit[3] == 100]
    place = (VGS.index(3.6), VDS.index(1.75), VSB.index(1.6))
    printed, = ngspice.run([ngspice.Job("wide", tables.deck(unit, "tt", -20.0, sg13g2))], sg13g2, tmp_path / "run",
                           workers=1)
    _, bulk_currents = tables.parse(printed, unit, "tt", -20.0)
    assert numpy.all(bulk_currents > 0)

    direct = bulk_current(sg13g2, unit, (3.6, 1.75, 1.6, -20.0), tmp_path / "ammeter")
    assert bulk_currents[place] == pytest.approx(direct, rel=0.01)


# Lines 10 and 11 are the drain and bulk lines of the sweep at VSB = 0 V and VDS = 0.15 V
BAD_RUNS = {
    "a sweep missing": (good()[:-2], "printed no value .* at VSB = 2.4 V, VDS = 3.6 V of the drain current and 1 "
                                     "more sweep$"),
    "a bulk sweep missing": (without(11), "printed no value .* at VSB = 0 V, VDS = 0.15 V of the bulk current$"),
    "nothing": ([], "printed no value .* of the drain current and 459 more sweeps"),
    "a sweep twice": (good() + [good()[10]], "the drain sweep at VSB = 0 V, VDS = 0.15 V twice"),
    "a bulk sweep twice": (good() + [good()[11]], "the bulk sweep at VSB = 0 V, VDS = 0.15 V twice"),
    "one current short": (replace(10, sweep(40, 0, 0.15, numbers([1e-9] * (len(VGS) - 1)))),
                          "144 drain currents instead of 145"),
    "one current over": (replace(10, sweep(40, 0, 0.15, numbers([1e-9] * (len(VGS) + 1)))),
                         "146 drain currents instead of 145"),
    "one bulk current short": (replace(11, bulk(40, 0, 0.15, numbers([1e-15] * (len(VGS) - 1)))),
                               "144 bulk currents instead of 145"),
    "a zero": (replace(10, sweep(40, 0, 0.15, numbers([1e-9] * (len(VGS) - 1) + [0]))), "a drain current of 0 A"),
    "a negative": (replace(10, sweep(40, 0, 0.15, numbers([-1e-17] + [1e-9] * (len(VGS) - 1)))),
                   "a drain current of -1e-17 A"),
    "not a number": (replace(10, sweep(40, 0, 0.15, numbers([1e-9] * (len(VGS) - 1) + [math.nan]))),
                     "a drain current of nan A"),
    "a bulk zero": (replace(11, bulk(40, 0, 0.15, numbers([1e-15] * (len(VGS) - 1) + [0]))), "a bulk current of 0 A"),
    "a bulk negative zero": (replace(11, bulk(40, 0, 0.15, numbers([-0.0] + [1e-15] * (len(VGS) - 1)))),
                             "a bulk current of -0 A"),
    "a bulk negative": (replace(11, bulk(40, 0, 0.15, numbers([-1e-300] + [1e-15] * (len(VGS) - 1)))),
                        "a bulk current of -1e-300 A at VSB = 0 V, VDS = 0.15 V"),
    "unreadable": (replace(10, sweep(40, 0, 0.15, ["1.2.3"] * len(VGS))), "no sweep of numbers"),
    "bulk unreadable": (replace(11, bulk(40, 0, 0.15, ["1e-15"] * (len(VGS) - 1) + ["-"])), "no sweep of numbers"),
    "bulk not a number": (replace(11, bulk(40, 0, 0.15, numbers([1e-15] * (len(VGS) - 1) + [math.nan]))),
                          "a bulk current of nan A"),
    "bulk infinite": (replace(11, bulk(40, 0, 0.15, numbers([-math.inf] + [1e-15] * (len(VGS) - 1)))),
                      "a bulk current of -inf A"),
    "another vds": (replace(10, sweep(40, 0, 0.16)), "not asked for"),
    "another temperature": (replace(10, sweep(45, 0, 0.15)), "not asked for"),
    "bulk at another vds": (replace(11, bulk(40, 0, 0.16)), "not asked for"),
}


@pytest.mark.parametrize("case", BAD_RUNS)
def test_a_bad_run_fails(case):
    lines, message = BAD_RUNS[case]
    with pytest.raises(FitError) as error:
        tables.parse(output(lines), NMOS, "tt", 40.0)
    assert "sg13_hv_nmos w=4 l=5 ng=1 at tt, 40 C" in str(error.value)
    assert re.search(message, str(error.value))


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(script):
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
        (folder / "ngspice").chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return install


@pytest.mark.parametrize("script, message", [
    ("exit 1", "ngspice failed with exit status 1 for sg13_hv_nmos w=4 l=5 ng=1 at tt"),
    ("exit 0", "ngspice printed no value for sg13_hv_nmos w=4 l=5 ng=1 at tt")])
def test_a_failed_or_silent_ngspice_fails_the_build(sg13g2, tmp_path, fake_ngspice, script, message):
    fake_ngspice(script)
    old = tables.path_of(tmp_path / "out", "sg13g2", NMOS, "tt")
    old.parent.mkdir(parents=True)
    old.write_bytes(b"the table of an earlier build")
    with pytest.raises(FitError, match=message):
        tables.build(NMOS, ["tt"], tmp_path / "run", tmp_path / "out", sg13g2, workers=1, temperatures_c=(40, 45))
    assert [path.name for path in old.parent.iterdir()] == ["tt.npz"]
    assert old.read_bytes() == b"the table of an earlier build"


def test_a_write_cut_short_leaves_no_file(tmp_path, monkeypatch):
    def cut(stream, **arrays):
        stream.write(b"PK\x03\x04 half a table")
        raise KeyboardInterrupt

    monkeypatch.setattr(numpy, "savez_compressed", cut)
    path = tmp_path / "sg13g2/unit/tt.npz"
    with pytest.raises(KeyboardInterrupt):
        tables._write(path, {"current": numpy.ones(3)})
    assert list(path.parent.iterdir()) == []


def test_the_kit_nokit_fails():
    with pytest.raises(FitError, match="unknown kit 'nokit'"):
        kits.kit("nokit")


@pytest.mark.parametrize("corners, message", [
    (["tt", "xx"], "MOS corner 'xx' is not in"), (["tt_mismatch"], "not at 'tt_mismatch'"), ([], "no corner")])
def test_a_corner_without_a_table_fails(sg13g2, tmp_path, corners, message):
    with pytest.raises(FitError, match=message):
        tables.build(NMOS, corners, tmp_path / "run", tmp_path / "out", sg13g2)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("unit, temperatures, message", [
    (("sg13_lv_nmos", 4.0, 5.0, 1, 1), (40, 45), "built for sg13_hv_nmos, sg13_hv_pmos only"),
    (NMOS, (40,), "two or more and rising"), (NMOS, (45, 40), "two or more and rising"),
    (NMOS, (40, 40), "two or more and rising")])
def test_a_wrong_unit_or_temperature_list_fails(sg13g2, tmp_path, unit, temperatures, message):
    with pytest.raises(FitError, match=message):
        tables.build(unit, ["tt"], tmp_path / "run", tmp_path / "out", sg13g2, temperatures_c=temperatures)


def test_the_command_builds_every_design_at_every_corner(tmp_path, monkeypatch, capsys):
    calls = []

    def build(unit, corners, folder, out, kit, workers=None):
        calls.append((unit, tuple(corners), kit.name, workers))
        return [tables.path_of(out, kit.name, unit, corner) for corner in corners]

    monkeypatch.setattr(tables, "build", build)
    assert cli.main(["tables", "--out", str(tmp_path), "--jobs", "2"]) == 0
    units = tables.units(sorted(pathlib.Path("designs").glob("*.toml")))
    committed = design.read("designs/widlar_peaking.toml")
    assert {device.unit.key for device in committed.devices.values()} <= set(units)
    assert calls == [(unit, kits.MOS_CORNERS, "sg13g2", 2) for unit in units]
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"lazslope: simulating {tables.describe(units[0])} at tt, ss, ff, sf, fs"
    assert lines[1] == f"lazslope: wrote {tables.path_of(tmp_path, 'sg13g2', units[0], 'tt')}"
    assert len(lines) == 6 * len(units)


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "unknown kit 'nokit'"), (["--corner", "xx"], "MOS corner 'xx' is not in"),
    (["--jobs", "0"], "--jobs must be 1 or more"), (["--design", "tests/cases/design/garbled.toml"], "TOML")])
def test_the_command_with_a_wrong_argument_fails(tmp_path, capsys, arguments, message):
    assert cli.main(["tables", "--out", str(tmp_path), *arguments]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not list(tmp_path.iterdir())


def test_the_command_fails_when_ngspice_prints_nothing(tmp_path, fake_ngspice, capsys):
    fake_ngspice("exit 0")
    out = tmp_path / "out"
    assert cli.main(["tables", "--out", str(out), "--corner", "ss", "--jobs", "2"]) == 1
    first = tables.units(sorted(pathlib.Path("designs").glob("*.toml")))[0]
    assert f"ngspice printed no value for {tables.describe(first)} at ss" in capsys.readouterr().err
    assert not (out / "sg13g2").exists()

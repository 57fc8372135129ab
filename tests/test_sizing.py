import dataclasses
import math
import pathlib

import pytest

from lazslope import design as designs
from lazslope import sizing
from lazslope.fit import data as device_data
from lazslope.fit import kit as kits
from lazslope.method import loop
from lazslope.sizing import predict, resistors, search, spaces, startup
from lazslope.sizing.budgets import SizingError

PROVISIONAL = pathlib.Path("tests/cases/method/provisional_widlar_peaking.toml")
SPACE = spaces.SPACES["widlar_peaking"]


@pytest.fixture(scope="module")
def data():
    return device_data.load(loop.COEFFICIENTS)


# Strips

@pytest.mark.parametrize("model, width, ohm", [("rhigh", 0.5, 2.6e6), ("rppd", 0.5, 4.1e5), ("rhigh", 1.0, 9.0e3)])
def test_strips_give_the_resistance_asked(data, model, width, ohm):
    drawn = resistors.quantize(data, "R1", model, width, ohm, 50.0)
    assert drawn.length_um <= 50.0 and drawn.width_um == width
    assert round(drawn.length_um / designs.GRID_UM) * designs.GRID_UM == pytest.approx(drawn.length_um, abs=1e-9)
    # Half a grid step of length is the largest error the drawing grid leaves
    sheet = data.resistor(model, "typ", width)
    step = drawn.strips * (sheet.polynomial(1.0)(27.0) - sheet.polynomial(0.0)(27.0)) * designs.GRID_UM / 2
    assert resistors.drawn(data, drawn) == pytest.approx(ohm, abs=step * 1.0001)


def test_strips_match_a_hand_calculation(data):
    # rhigh of 0.5 um at 27 C from the fitted sheet and heads: R = strips * (L/W * sheet + heads)
    strip = data.resistor("rhigh", "typ", 0.5)
    sheet, heads = strip.sheet(27.0), strip.heads(27.0)
    drawn = resistors.quantize(data, "R1", "rhigh", 0.5, 1.0e6, 50.0)
    assert drawn.strips == math.ceil(1.0e6 / (50.0 / 0.5 * sheet + heads))
    assert drawn.strips * (drawn.length_um / 0.5 * sheet + heads) == pytest.approx(1.0e6, rel=1e-4)


def test_a_resistance_below_one_square_fails(data):
    with pytest.raises(SizingError, match="less than one square"):
        resistors.quantize(data, "R4", "rhigh", 0.5, 500.0, 50.0)


@pytest.mark.parametrize("value", [0.0, -1.0e6, float("nan")])
def test_a_resistance_that_is_no_positive_number_fails(data, value):
    with pytest.raises(SizingError, match="cannot be drawn"):
        resistors.quantize(data, "R1", "rhigh", 0.5, value, 50.0)


# Search space

def test_the_committed_space_is_legal():
    SPACE.check()
    candidates = SPACE.candidates()
    assert len(candidates) == min(SPACE.limit, len(SPACE.diodes) * len(SPACE.m2) * len(SPACE.m3) * len(SPACE.m4)
                                  * len(SPACE.r1) * len(SPACE.r4) * len(SPACE.targets_mv_c))
    assert all(choice.units % 2 == 0 for candidate in candidates for _, choice in candidate.devices)
    assert candidates == SPACE.candidates()


@pytest.mark.parametrize("field, value, words", [
    ("m2", (search.Choice(0.3, 2.5, 1, 3),), "3 units is no positive even count"),
    ("m2", (search.Choice(0.3, 2.5, 1, 0),), "0 units is no positive even count"),
    ("m3", (search.Choice(0.29, 5.0, 1, 2),), "0.29 um must lie from 0.3"),
    ("m4", (search.Choice(2.0, 10.005, 1, 2),), "length_um must lie from 0.4 to 10.0"),
    ("diodes", (), "no choice for diodes"),
    ("startup_units", 1, "no positive even count"),
    ("r4", ("rsil",), "no strip width for rsil"),
    ("limit", 0, "limit must be a count"),
])
def test_an_illegal_space_fails(field, value, words):
    with pytest.raises(SizingError, match=words):
        dataclasses.replace(SPACE, **{field: value}).check()


# Written design

def sized(units=2):
    read = designs.read(PROVISIONAL)
    devices = dict(read.devices)
    devices["M2"] = dataclasses.replace(devices["M2"], units=units)
    candidate = search.Candidate(tuple((name, search.Choice(1.0, 1.0, 1, 2)) for name in ("M1", "M5", "M6", "M2",
                                                                                          "M3", "M4")),
                                 "rhigh", "rppd", 1.5)
    verdict = sizing.judge({"idd_ua": {"tt": 1.0}, "slope_mv_c": {"tt": 1.5}, "vddmin_v": {"tt": 1.5},
                            "i1_na": {"tt": 2.0}, "nonlin_pct": {"tt": 0.5}, "line_pct_v": {"tt": 0.5},
                            "area_um2": {"estimate": 1.0}})
    assert verdict.missed == ()
    return sizing.Result(dataclasses.replace(read, devices=devices), candidate, {}, verdict, {}, {}, (2, ("tt", 27.0)),
                         [])


def test_the_written_design_reads_back_the_same(tmp_path):
    result = sized()
    path = sizing.write("widlar_peaking", result, tmp_path / "widlar_peaking.toml")
    again = designs.read(path)
    assert (again.devices, again.resistors) == (result.design.devices, result.design.resistors)
    first = path.read_text().splitlines()[0]
    assert first == "# Written by lazslope.sizing: lazslope size widlar_peaking. Edit the search space, not this file."


def test_an_odd_count_is_never_written(tmp_path):
    target = tmp_path / "widlar_peaking.toml"
    target.write_text("kept\n")
    with pytest.raises(SizingError, match="would not read back.*units must be even"):
        sizing.write("widlar_peaking", sized(units=3), target)
    assert target.read_text() == "kept\n"
    assert not target.with_suffix(".partial").exists()


# Slope and its derivative from the sweep

class FakeSensor:
    def __init__(self, vout):
        self.vout = vout

    def temperature_sweep(self):
        return loop.TemperatureSweep(loop.SWEEP_C, tuple(self.vout(t) for t in loop.SWEEP_C), (), 0.0, 0.0, 0.0)


def test_slope_and_curvature_match_a_hand_calculation():
    # VOUT = 0.6 V - 1.5 mV/K (T - 42.5) + 2 uV/K^2 (T - 42.5)^2 + 10 nV/K^3 (T - 42.5)^3: at 42.5 C, Q is the
    # linear term and dQ/dT twice the quadratic one
    def vout(t):
        x = t - 42.5
        return 0.6 - 1.5e-3 * x + 2e-6 * x ** 2 + 1e-8 * x ** 3
    found, _ = predict.slope(FakeSensor(vout))
    assert found.vout == pytest.approx(0.6, abs=1e-12)
    assert found.q == pytest.approx(-1.5e-3, rel=1e-9)
    assert found.dq_dt == pytest.approx(4e-6, rel=1e-9)


def test_a_sign_or_factor_of_two_in_the_curvature_shows():
    found, _ = predict.slope(FakeSensor(lambda t: 0.5 + 1e-6 * (t - 42.5) ** 2))
    assert found.dq_dt == pytest.approx(2e-6, rel=1e-9)
    found, _ = predict.slope(FakeSensor(lambda t: 0.5 - 1e-6 * (t - 42.5) ** 2))
    assert found.dq_dt == pytest.approx(-2e-6, rel=1e-9)


# Pull-up

def test_the_pullup_deck_is_a_string_from_vdd_with_its_gate_on_vss():
    kit = kits.kit()
    lines = startup.pullup_deck(3, "ss", kit).splitlines()
    assert [line.split()[:5] for line in lines if line.startswith("XP")] == [
        ["XP1", "0", "0", "n1", "vdd"], ["XP2", "n1", "0", "n2", "vdd"], ["XP3", "n2", "0", "vdd", "vdd"]]
    assert "option temp=27" in lines and "VDD vdd 0 dc 3.3" in lines


@pytest.mark.parametrize("output, words", [
    ("", "printed pullup_a 0 times"),
    ("pullup_a = 2.5e-07\npullup_a = 2.5e-07\n", "printed pullup_a 2 times"),
    ("pullup_a = -2.5e-07\n", "pull-up current of -2.5e-07"),
    ("pullup_a = nan\n", "printed pullup_a 0 times"),
])
def test_a_missing_or_garbled_pullup_current_fails(output, words):
    with pytest.raises(SizingError, match=words):
        startup.parse_current(output, "a test")


def test_the_pullup_is_the_fewest_units_within_its_current(tmp_path):
    series, currents = startup.pullup_series(tmp_path, workers=3)
    assert max(currents[series].values()) <= startup.PULLUP_MAX_UA * 1e-6
    shorter = startup.PULLUP_SERIES[startup.PULLUP_SERIES.index(series) - 1]
    assert max(currents[shorter].values()) > startup.PULLUP_MAX_UA * 1e-6
    # Twice the units in series carry about half the current
    for corner in kits.MOS_CORNERS:
        assert currents[24][corner] / currents[12][corner] == pytest.approx(0.5, rel=0.05)


# Resistor search

def test_a_case_without_a_root_fails_with_its_reason(monkeypatch):
    # No pair of R1 and R4 gives the committed units a slope of 6 mV/C, three times what they reach
    monkeypatch.setattr(predict, "GRID_R1", (1e6, 1e7))
    monkeypatch.setattr(predict, "GRID_R4", (1e6, 1e7))
    read = designs.read("designs/widlar_peaking.toml")
    with pytest.raises(SizingError, match=r"no root of the slope target of 6 mV/C and dQ/dT = 0 at 42.5 C at tt; "
                                          r"the closest pair left a residual of \d"):
        predict.solve_resistors(read, 6.0)


def test_a_case_without_any_state_fails_with_its_reason(monkeypatch):
    # An R1 of 1 kOhm leaves the diode stack less than it needs, so the loop has no state with current
    monkeypatch.setattr(predict, "GRID_R1", (1e3,))
    monkeypatch.setattr(predict, "GRID_R4", (1e3,))
    read = designs.read("designs/widlar_peaking.toml")
    with pytest.raises(SizingError, match="no pair of R1 from 1e.03 to 1e.03 ohm and R4 from 1e.03 to 1e.03 ohm has "
                                          "an on state at (-40, 42.5, 125 C|every temperature of the sweep) at tt"):
        predict.solve_resistors(read, 1.5)


# Command

def test_the_command_writes_the_best_candidate_and_fails_on_a_missed_budget(tmp_path, monkeypatch, capsys):
    from lazslope import cli

    result = sized()
    missed = dataclasses.replace(result, verdict=dataclasses.replace(
        result.verdict, missed=("i1_na = 0.5 nA at ss_res_bcs, beyond the target of 1",)))
    for outcome, status in ((result, 0), (missed, 1)):
        monkeypatch.setattr(sizing, "size", lambda *arguments, **keywords: outcome)
        monkeypatch.setattr(sizing, "report", lambda *arguments: "report\n")
        out = tmp_path / f"{status}.toml"
        assert cli.main(["size", "widlar_peaking", "--out", str(out), "--folder", str(tmp_path)]) == status
        assert designs.read(out).devices == result.design.devices
    assert "the best one misses i1_na = 0.5 nA at ss_res_bcs" in capsys.readouterr().err


def failing(name, slope):
    """A result of the search that misses the specification's slope at ff_res_bcs."""
    import types

    figures = {"idd_ua": {"tt": 1.0}, "slope_mv_c": {"tt": 1.5, "ff_res_bcs": slope}, "vddmin_v": {"tt": 1.5},
               "i1_na": {"tt": 2.0}, "nonlin_pct": {"tt": 0.5}, "line_pct_v": {"tt": 0.5},
               "area_um2": {"estimate": 1.0}}
    read = designs.read(PROVISIONAL)
    item = types.SimpleNamespace(candidate=types.SimpleNamespace(name=name), design=read)
    return item, figures, sizing.judge(figures), {}, []


@pytest.mark.parametrize("reverse", [False, True])
def test_a_search_that_misses_the_specification_names_its_nearest_candidate(monkeypatch, tmp_path, reverse):
    results = [failing("far", 0.8), failing("near", 0.9)]
    monkeypatch.setattr(startup, "pullup_series", lambda *arguments: (16, {16: {"tt": 3.8e-7}}))
    monkeypatch.setattr(sizing, "missing_tables", lambda *arguments: [])
    monkeypatch.setattr(search, "search", lambda *arguments: ([], results[::-1] if reverse else results))
    with pytest.raises(SizingError, match=r"no candidate of widlar_peaking meets the specification at every corner; "
                                          r"2 had R1 and R4\. The nearest, near, .* misses slope_mv_c = 0\.9 mV/C at "
                                          r"ff_res_bcs, beyond the limit of 1\. Its worst figures: .*slope_mv_c 0\.9 "
                                          r"at ff_res_bcs"):
        sizing.size("widlar_peaking", tmp_path)


def test_a_search_without_any_root_counts_its_reasons(monkeypatch, tmp_path):
    import types

    def solved(name, reason):
        return search.Solved(types.SimpleNamespace(name=name), None, reason)

    reasons = [solved("a", "candidate a: no root of the slope target of 1.5 mV/C"),
               solved("b", "candidate b: no pair of R1 ... has an on state at -40, 42.5, 125 C at tt"),
               solved("c", "candidate c: no root of the slope target of 1.6 mV/C")]
    monkeypatch.setattr(startup, "pullup_series", lambda *arguments: (16, {16: {"tt": 3.8e-7}}))
    monkeypatch.setattr(sizing, "missing_tables", lambda *arguments: [])
    monkeypatch.setattr(search, "search", lambda *arguments: (reasons, []))
    with pytest.raises(SizingError, match=r"none of the 3 candidates of widlar_peaking is left to predict at every "
                                          r"corner: 2 without a root of the slope target and dQ/dT = 0, 1 without a "
                                          r"state with current over the grid\. The first: candidate a: no root"):
        sizing.size("widlar_peaking", tmp_path)


def test_the_committed_design_written_again_gives_the_same_netlists_and_layouts(tmp_path):
    import klayout.db as db

    from lazslope import cli, netlist

    committed = designs.read("designs/widlar_peaking.toml")
    again = tmp_path / "widlar_peaking.toml"
    again.write_text(designs.text(committed, ["Written again by a test"]))
    for cell in (*designs.parts("widlar_peaking"), "widlar_peaking"):
        written = netlist.write(cell, again, tmp_path / "cells").read_text().splitlines()
        assert written[1:] == pathlib.Path(f"cells/{cell}.spice").read_text().splitlines()[1:]
    for array in search.arrays("widlar_peaking"):
        layouts = []
        for source, folder in (("designs/widlar_peaking.toml", "committed"), (str(again), "again")):
            assert cli.main(["layout", array, "--design", source, "--out", str(tmp_path / folder)]) == 0
            layout = db.Layout()
            layout.read(str(tmp_path / folder / f"{array}.gds"))
            layouts.append(layout)
        assert db.LayoutDiff().compare(*layouts, 0)


# Sense device of the start-up

COMMITTED = "designs/widlar_peaking.toml"


def test_two_sense_units_hold_the_injector_off_in_the_sized_design():
    read = designs.read(COMMITTED)
    node_a = {("ff_res_wcs", 125.0): 1.12, ("ss", -40.0): 1.9}
    assert startup.sense_units(read, node_a) == (2, ("ff_res_wcs", 125.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_the_lowest_node_a_sets_the_sense_device_in_either_order(reverse):
    read = designs.read(COMMITTED)
    # At 125 C an MS2 of 10/2 um units holds the injector off with two units down to a node A of about 0.6 V, and
    # needs ten at tt and 0.45 V
    entries = [(("ff", 125.0), 0.50), (("tt", 125.0), 0.45)]
    count, worst = startup.sense_units(read, dict(entries[::-1] if reverse else entries))
    assert (count, worst) == (10, ("tt", 125.0))
    assert startup.sense_units(read, dict(entries[:1]))[0] < count


def test_a_node_a_too_low_for_any_sense_device_fails():
    with pytest.raises(SizingError, match="MS2 would need .* units of 10/2 um to hold the injector off at tt and "
                                          "125 C"):
        startup.sense_units(designs.read(COMMITTED), {("tt", 125.0): 0.3})

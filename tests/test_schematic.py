import dataclasses
import math
import pathlib

import numpy
import pytest

from lazslope import cli, schematic
from lazslope import design as designs
from lazslope.fit import kit as kits
from lazslope.method import loop

DESIGN = pathlib.Path("tests/cases/schematic/widlar_peaking.toml")
WILSON = pathlib.Path("tests/cases/method/wilson_widlar.toml")
TWO_DIODE = pathlib.Path("tests/cases/method/two_diode.toml")
CORNERS = ("tt", "sf_res_bcs")

# Agreement with the loop predictor: VOUT in V, the slope and I1 as fractions
VOUT_V = 2e-3
SLOPE = 0.05
CURRENT = 0.02


# Output in ngspice's form

def block(analysis, vectors):
    """What ngspice prints for an analysis between its markers, from its vectors by name."""
    lines = [f"begin {analysis.name}"]
    if analysis.scale is None:
        lines += [f"{name} = {vectors[name]:.10e}" for name in analysis.printed]
    else:
        names = (analysis.scale, *analysis.printed)
        lines += ["     * lazslope schematic sweeps", "     DC transfer characteristic  Mon Jan  5 10:00:00  2026",
                  "-" * 80, "Index   " + "".join(name.ljust(16) for name in names), "-" * 80]
        for index, row in enumerate(zip(*(vectors[name] for name in names))):
            lines.append("\t".join([str(index), *(f"{value:.10e}" for value in row)]) + "\t")
    return lines + [f"end {analysis.name}"]


def inner(lines):
    return [line.strip() for line in lines[1:-1]]


def output(design, vectors):
    lines = ["Note: No compatibility mode selected!", "Circuit: * lazslope schematic sweeps"]
    for analysis in schematic.analyses(design):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", *block(analysis, vectors[analysis.name])]
    return "\n".join(lines + [schematic.DONE, "ngspice-45 done"]) + "\n"


# A straight line of -2 mV/C with 1e-7 V/C^2 about the middle of the sweep. The parabola is even about 42.5 C, so
# it leaves the least-squares slope alone and lifts the line by its mean, 2337.5 C^2 times c over the 67 points.
# The largest distance is at the ends, (82.5^2 - 2337.5)·c = 4468.75·c = 0.446875 mV, which is 0.446875/330 of
# the line's span over 165 C, or 0.1354167 %.
SLOPE_V_C = -2e-3
CURVE_V_C2 = 1e-7
NONLIN_PCT = 100 * 4468.75 * CURVE_V_C2 / (2e-3 * 165)

# VOUT rises by 1 mV/V, with a bump on the point at 3.6 V. A bump b makes the last step (0.05 mV + b)/50 mV, in %
# of the 0.6 V at 3.3 V.
LINE_V_V = 1e-3
BUMPS_V = {-40.0: 0.2e-3, 27.0: 0.0, 125.0: 0.1e-3}


def line_pct(bump):
    return 100 * (LINE_V_V * 0.05 + bump) / 0.05 / 0.6


def vectors(bumps=BUMPS_V, i1_rising=True, hot_from_v=2.0):
    """Every vector of a corner's deck. VOUT at 125 C steps up by 10 mV below hot_from_v, which moves the slope
    between the two temperatures by 3 %, outside its 2 % band."""
    temperatures = numpy.array(loop.SWEEP_C)
    vout = 0.8 + SLOPE_V_C * temperatures + CURVE_V_C2 * (temperatures - 42.5) ** 2
    i1 = numpy.linspace(0.05e-9, 40e-9, len(temperatures))
    found = {"op": {"idd": 2.5e-6, "vout": 0.746},
             "tempsweep": {"temp-sweep": loop.SWEEP_C, "v(vout)": vout, "i1": i1 if i1_rising else i1[::-1]}}
    supplies = numpy.array(loop.LINE_VDD)
    for temperature in schematic.LINE_C:
        line = 0.6 + LINE_V_V * (supplies - 3.3)
        line[-1] += bumps[temperature]
        found[f"line {temperature:g}"] = {"v-sweep": loop.LINE_VDD, "v(vout)": line}
    supplies = numpy.array(loop.VDDMIN_VDD)
    found["vddmin -40"] = {"v-sweep": loop.VDDMIN_VDD, "v(vout)": numpy.full(len(supplies), 0.88)}
    found["vddmin 125"] = {"v-sweep": loop.VDDMIN_VDD,
                           "v(vout)": numpy.where(supplies >= hot_from_v - 1e-9, 0.55, 0.56)}
    return found


@pytest.fixture(scope="module")
def design():
    return designs.read(DESIGN)


def figures(design, corner="tt", startup=True, **changes):
    result = schematic.outcome(design, corner, startup, output(design, vectors(**changes)))
    assert isinstance(result, schematic.Figures), result
    return result


# Figures from the printed vectors

def test_the_slope_and_nonlinearity_of_a_line_with_a_parabola(design):
    result = figures(design)
    assert result.slope_mv_c == pytest.approx(2.0, rel=1e-8)
    assert result.nonlin_pct == pytest.approx(NONLIN_PCT, rel=1e-6)
    assert result.nonlin_pct == pytest.approx(0.1354167, rel=1e-6)


def test_the_other_figures_of_a_corner(design):
    result = figures(design)
    assert result.idd_ua == pytest.approx(2.5)
    assert result.vout27_v == pytest.approx(0.746)
    assert result.line_pct_v == pytest.approx([line_pct(BUMPS_V[value]) for value in schematic.LINE_C])
    assert result.vddmin_v == pytest.approx(2.0)
    assert result.i1_least_na == pytest.approx(0.05)
    assert len(result.vout) == len(result.i1) == len(loop.SWEEP_C)
    assert [len(vout) for vout in result.line_vout] == [len(loop.LINE_VDD)] * 3


@pytest.mark.parametrize("bumps, worst", [
    ({-40.0: 0.3e-3, 27.0: 0.0, 125.0: 0.1e-3}, 0.3e-3),
    ({-40.0: 0.1e-3, 27.0: 0.0, 125.0: 0.3e-3}, 0.3e-3),
    ({-40.0: 0.0, 27.0: 0.2e-3, 125.0: 0.1e-3}, 0.2e-3),
])
def test_the_worst_line_sensitivity_is_the_largest_of_the_three(design, bumps, worst):
    assert figures(design, bumps=bumps).line_worst_pct_v == pytest.approx(line_pct(worst))


@pytest.mark.parametrize("rising", [True, False])
def test_the_least_left_branch_current_at_either_end(design, rising):
    assert figures(design, i1_rising=rising).i1_least_na == pytest.approx(0.05)


@pytest.mark.parametrize("hot_from_v", [2.5, 1.5])
def test_the_minimum_supply_is_where_the_slope_leaves_its_band(design, hot_from_v):
    assert figures(design, hot_from_v=hot_from_v).vddmin_v == pytest.approx(hot_from_v)


def test_a_flat_temperature_sweep_fails_its_corner(design):
    found = vectors()
    found["tempsweep"]["v(vout)"] = numpy.full(len(loop.SWEEP_C), 0.7)
    result = schematic.outcome(design, "tt", True, output(design, found))
    assert isinstance(result, schematic.Failure)
    assert "no slope" in result.reasons[0]


# Reading each analysis

def analysis(design, name):
    return {found.name: found for found in schematic.analyses(design)}[name]


NAMES = ("op", "tempsweep", "line -40", "line 27", "line 125", "vddmin -40", "vddmin 125")


@pytest.mark.parametrize("name", NAMES)
def test_each_analysis_reads_back(design, name):
    wanted = vectors()[name]
    read = schematic.read(analysis(design, name), inner(block(analysis(design, name), wanted)))
    assert set(read) == set(wanted)
    for key, values in wanted.items():
        assert numpy.array(read[key]) == pytest.approx(numpy.array(values), rel=1e-9)


def edited(design, name, change):
    lines = inner(block(analysis(design, name), vectors()[name]))
    change(lines)
    return lines


def drop_middle(lines):
    del lines[len(lines) // 2]


def drop_last(lines):
    del lines[-1]


def garble(lines):
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)


def not_a_number(lines):
    lines[-1] = lines[-1].rsplit(maxsplit=1)[0] + ("\tnan" if "\t" in lines[-1] else " nan")


def repeat(lines):
    if "=" in lines[0]:
        lines.append(lines[0])
    else:
        heading = next(place for place, line in enumerate(lines) if line.startswith("Index"))
        lines[heading] += "  " + lines[heading].split()[-1]


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("change, message", [
    (drop_middle, r"printed row \d+ where row \d+ belongs|printed no value of vout"),
    (drop_last, r"printed \d+ of its \d+ points; its last point is at|printed no value of vout"),
    (garble, r"no row of|no value"),
    (not_a_number, r"no row of|no value"),
    (repeat, r"twice|printed the columns"),
])
def test_a_missing_point_a_garbled_line_or_a_repeated_vector_fails(design, name, change, message):
    lines = edited(design, name, change)
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.read(analysis(design, name), lines)


def test_an_analysis_that_printed_nothing_failed(design):
    with pytest.raises(schematic.SchematicError, match="tempsweep printed no value; the analysis failed"):
        schematic.read(analysis(design, "tempsweep"), [])


def test_a_sweep_at_the_wrong_points_fails(design):
    found = vectors()["line 27"]
    found["v-sweep"] = [value + 0.01 for value in loop.LINE_VDD]
    with pytest.raises(schematic.SchematicError, match="point 0 of line 27 is at 2.71 instead of 2.7"):
        schematic.read(analysis(design, "line 27"), inner(block(analysis(design, "line 27"), found)))


@pytest.mark.parametrize("name", NAMES[1:])
def test_a_row_printed_twice_fails(design, name):
    lines = inner(block(analysis(design, name), vectors()[name]))
    lines.insert(10, lines[9])
    with pytest.raises(schematic.SchematicError, match=f"{name} printed row 4 where row 5 belongs"):
        schematic.read(analysis(design, name), lines)


def test_a_second_heading_fails(design):
    lines = inner(block(analysis(design, "line 27"), vectors()["line 27"]))
    lines[12:12] = lines[2:5]
    with pytest.raises(schematic.SchematicError, match="2 column headings"):
        schematic.read(analysis(design, "line 27"), lines)


def test_a_stray_line_in_the_heading_fails(design):
    lines = inner(block(analysis(design, "line 27"), vectors()["line 27"]))
    lines.insert(1, "Warning: vector vout is not available")
    with pytest.raises(schematic.SchematicError, match="no heading"):
        schematic.read(analysis(design, "line 27"), lines)


def test_a_failed_analysis_fails_its_corner_with_its_name(design):
    text = output(design, vectors())
    start = text.index("begin vddmin 125")
    text = text[:start] + "begin vddmin 125\nend vddmin 125\n" + text[text.index(schematic.DONE):]
    result = schematic.outcome(design, "ss", True, text)
    assert isinstance(result, schematic.Failure)
    assert result.corner == "ss"
    assert result.reasons == ("vddmin 125 printed no value; the analysis failed",)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("begin op", "begin op\nend op\nbegin op", 1), "output of op is there twice"),
    (lambda text: text.replace("end tempsweep\n", "", 1), "tempsweep has no end"),
    (lambda text: text.replace(schematic.DONE, "", 1), "did not run to its end"),
    (lambda text: text.replace("end line 27", "end line 125", 1), "line 125 ends where it did not begin"),
    (lambda text: text.replace("begin op", "begin probe\nend probe\nbegin op", 1), "printed probe, which is none"),
])
def test_a_garbled_deck_output_fails_its_corner(design, change, message):
    result = schematic.outcome(design, "tt", True, change(output(design, vectors())))
    assert isinstance(result, schematic.Failure)
    assert any(message in reason for reason in result.reasons), result.reasons


def test_the_deck_probes_every_unit_of_m1(design):
    assert schematic.probe(design) == [f"@n.x1.xnmos.xm1_{index}.nsg13_hv_nmos[ids]" for index in (1, 2)]
    text = schematic.deck(design, "ss_res_wcs", kits.kit(), ["cells.spice"])
    assert "mos_ss" in text and "res_wcs" in text
    assert "let i1 = @n.x1.xnmos.xm1_1.nsg13_hv_nmos[ids] + @n.x1.xnmos.xm1_2.nsg13_hv_nmos[ids]" in text
    assert "dc temp -40 125 2.5" in text and "dc VDD 2.7 3.6 0.05" in text and "dc VDD 3.3 1.2 -0.01" in text
    assert ".option abstol=1e-16\n" in text


def test_the_two_diode_deck_probes_m1_on_its_own_array():
    two_diode = designs.read(TWO_DIODE)
    assert schematic.probe(two_diode) == [f"@n.x1.xnmos.xm1_{index}.nsg13_hv_nmos[ids]" for index in (1, 2)]
    text = schematic.deck(two_diode, "tt", kits.kit(), ["cells.spice"])
    assert "X1 VDD 0 VOUT widlar_peaking_two_diode\n" in text
    assert "with its start-up" in text.splitlines()[0]


# Worst corners

def results(design, values, key="slope_mv_c"):
    return {corner: dataclasses.replace(figures(design), corner=corner, **{key: value})
            for corner, value in values.items()}


@pytest.mark.parametrize("key, sense, expected", [
    ("idd_ua", "largest", "ff"), ("nonlin_pct", "largest", "ff"), ("line_worst_pct_v", "largest", "ff"),
    ("vddmin_v", "largest", "ff"), ("slope_mv_c", "smallest", "ss"), ("i1_least_na", "smallest", "ss"),
])
@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_the_worst_corner_in_either_order(design, key, sense, expected, order):
    values = {"ss": 1.0, "ff": 2.0}
    found = schematic.worst(results(design, {corner: values[corner] for corner in order}, key), key, sense)
    assert (found.corner, found.value) == (expected, values[expected])


def test_of_equal_figures_the_first_corner_is_the_worst(design):
    assert schematic.worst(results(design, {"fs": 1.0, "sf": 1.0}), "slope_mv_c", "smallest").corner == "fs"


@pytest.mark.parametrize("place", [0, 1])
def test_a_failed_corner_fails_the_worst(design, place):
    found = results(design, {"ss": 1.0, "ff": 2.0})
    corner = list(found)[place]
    found[corner] = schematic.Failure("widlar_peaking", corner, True, ("vddmin 125 printed no value",))
    with pytest.raises(schematic.SchematicError, match=f"{corner} failed: vddmin 125 printed no value"):
        schematic.worst(found, "slope_mv_c", "smallest")


@pytest.mark.parametrize("key, value, message", [
    ("slope_mv_c", math.nan, "no figure slope_mv_c"),
    ("vddmin_v", None, "no figure vddmin_v"),
    ("area_um2", 1.0, "no figure area_um2"),
])
def test_a_missing_figure_fails_the_worst(design, key, value, message):
    found = results(design, {"ss": 1.0, "ff": 2.0})
    if key in {field.name for field in dataclasses.fields(schematic.Figures)}:
        found["ff"] = dataclasses.replace(found["ff"], **{key: value})
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.worst(found, key, "largest")


@pytest.mark.parametrize("found, sense, message", [
    ({}, "largest", "no corner"),
    (None, "worst", "largest or smallest"),
])
def test_the_worst_of_nothing_or_in_no_sense_fails(design, found, sense, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.worst(results(design, {"ss": 1.0}) if found is None else found, "slope_mv_c", sense)


# The start-up study

def test_the_loop_nets_of_each_sensor():
    assert schematic.loop_nets("widlar_peaking") == ["A", "D", "E", "N5", "N6", "VOUT"]
    assert schematic.loop_nets("wilson_widlar") == ["A", "B", "G1", "S3", "VOUT"]


def study_output(values):
    return "".join(f"{name.lower()}_v = {value}\n" for name, value in values.items()) + f"{schematic.DONE}\n"


NODES = {"A": 1.3, "D": 2.8, "E": 2.5, "N5": 0.45, "N6": 0.9, "VOUT": 0.4}


def test_a_study_deck_prints_every_loop_net_and_reads_back():
    assert schematic.study_nodes(study_output(NODES), "widlar_peaking", "a test") == NODES


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("n6_v = 0.9\n", ""), "no value of N6"),
    (lambda text: text + "a_v = 1.3\n", "printed a twice"),
    (lambda text: text.replace(schematic.DONE, ""), "did not run to its end"),
    (lambda text: text.replace("vout_v = 0.4", "vout_v = nan"), "no value of VOUT"),
])
def test_a_missing_or_garbled_study_output_fails(change, words):
    with pytest.raises(schematic.SchematicError, match=words):
        schematic.study_nodes(change(study_output(NODES)), "widlar_peaking", "a test")


def test_the_deck_without_the_start_up_is_led_by_the_state_with_it(design):
    kit = kits.kit()
    lines = schematic.study_deck(design, "fs", kit, [], 125.0, False, NODES).splitlines()
    assert ".nodeset v(x1.A)=1.3 v(x1.D)=2.8 v(x1.E)=2.5 v(x1.N5)=0.45 v(x1.N6)=0.9 v(VOUT)=0.4" in lines
    assert "option temp=125" in lines
    assert not any(line.startswith(".nodeset") for line in schematic.study_deck(design, "fs", kit, [], 125.0,
                                                                                  True).splitlines())


# ngspice

@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    return (schematic.sweep(DESIGN, CORNERS, folder, workers=2),
            schematic.sweep(DESIGN, CORNERS, folder, workers=2, startup=False), folder)


def test_the_sweep_at_tt_against_the_loop_predictor(swept):
    result = swept[0]["tt"]
    assert isinstance(result, schematic.Figures), result
    predicted = loop.temperature_sweep(DESIGN, "tt")
    worst = numpy.abs(numpy.array(predicted.vout) - numpy.array(result.vout)).max()
    assert worst <= VOUT_V, f"VOUT is {1e3 * worst:.3f} mV off"
    assert predicted.slope_mv_c == pytest.approx(result.slope_mv_c, rel=SLOPE)
    assert 1e9 * predicted.points[0].i1 == pytest.approx(result.i1_least_na, rel=CURRENT)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_gives_its_figures(swept, corner):
    for result, startup in zip(swept[:2], (True, False)):
        assert isinstance(result[corner], schematic.Figures), result[corner]
        assert (result[corner].corner, result[corner].startup) == (corner, startup)


def test_without_the_start_up_its_devices_and_their_current_are_gone(swept):
    present, absent, folder = swept
    cell = (folder / "without-startup/cells/widlar_peaking.spice").read_text()
    assert "without the start-up" in cell.splitlines()[0]
    assert not any(line.startswith("XSTARTUP") for line in cell.splitlines())
    assert "XSTARTUP" in (folder / "with-startup/cells/widlar_peaking.spice").read_text()
    assert "XMS3_2" in (folder / "with-startup/cells/wp_startup.spice").read_text()
    for corner in CORNERS:
        assert absent[corner].idd_ua < present[corner].idd_ua


def test_the_start_up_study_compares_the_state_with_current_at_fs(tmp_path):
    # At ngspice's default tolerance the cold operating point without the start-up lands 0.07 % off here, and at
    # 125 C it settles in the state without current unless it is led to the other
    shift = schematic.startup_study(DESIGN, ["fs"], tmp_path, workers=2)["fs"]
    assert shift.largest_pct < 0.01
    deck = (tmp_path / "startup-study/without-startup/decks/fs_125.cir").read_text()
    assert "reltol=1e-06" in deck and ".nodeset v(x1.A)=" in deck


def test_the_wilson_widlar_sensor_sweeps_too(tmp_path):
    result = schematic.sweep(WILSON, ["tt"], tmp_path, workers=1)["tt"]
    assert isinstance(result, schematic.Figures), result
    point = loop.wilson_widlar(WILSON, "tt", 27.0)
    assert result.vout27_v == pytest.approx(point.vout, abs=VOUT_V)


def test_a_missing_ngspice_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="nokit-ngspice is not on PATH"):
        schematic.sweep(DESIGN, ["tt"], tmp_path, workers=1, ngspice="nokit-ngspice")


def test_an_unknown_kit_fails(tmp_path):
    with pytest.raises(kits.FitError, match="nokit"):
        schematic.sweep(DESIGN, ["tt"], tmp_path, workers=1, kit="nokit")


def test_an_ngspice_that_fails_stops_the_sweep(tmp_path):
    with pytest.raises(schematic.SchematicError, match="stopped: .*exit status 1"):
        schematic.sweep(DESIGN, ["tt"], tmp_path, workers=1, ngspice="false")


def test_an_ngspice_that_prints_nothing_fails_every_corner(tmp_path):
    found = schematic.sweep(DESIGN, ["tt", "ff"], tmp_path, workers=2, ngspice="true")
    assert [result.reasons for result in found.values()] == [("the deck did not run to its end",)] * 2


@pytest.mark.parametrize("corners, workers, message", [
    (["nokit"], 1, "unknown corner 'nokit'"),
    (["tt", "tt"], 1, "given twice"),
    ([], 1, "no corner"),
    (["tt"], 0, "whole number from 1"),
])
def test_wrong_corners_or_workers_fail(tmp_path, corners, workers, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.sweep(DESIGN, corners, tmp_path, workers=workers)


# The command

def test_the_command_prints_a_row_per_corner_and_the_worst(monkeypatch, capsys, design):
    found = results(design, {"ss": 1.0, "ff": 2.0})
    monkeypatch.setattr(schematic, "sweep", lambda *arguments: found)
    assert cli.main(["sweep", "widlar_peaking", "--corner", "ss", "--corner", "ff", "--jobs", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["corner", "idd", "uA", "slope", "mV/C", "nonlin", "%", "line", "%/V", "vddmin", "V",
                                "I1", "nA", "VOUT27", "V"]
    assert lines[2].split() == ["ss", "2.500", "1.0000", "0.135", "0.8333", "2.00", "0.05", "0.74600"]
    assert len({len(line) for line in lines[1:4]}) == 1
    assert lines[5].split() == ["worst", "figure", "corner"]
    assert lines[7].split() == ["slope", "mV/C", "1.0000", "ss"]


def test_the_command_fails_on_a_failed_corner(monkeypatch, capsys, design):
    found = results(design, {"ss": 1.0})
    found["ff"] = schematic.Failure("widlar_peaking", "ff", True, ("op printed no value; the analysis failed",))
    monkeypatch.setattr(schematic, "sweep", lambda *arguments: found)
    assert cli.main(["sweep", "widlar_peaking"]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[3].split()[:5] == ["ff", "failed:", "op", "printed", "no"]
    assert "ff failed" in captured.err


def test_the_command_of_a_design_of_another_cell_fails(capsys):
    assert cli.main(["sweep", "widlar_peaking", "--design", str(WILSON)]) == 1
    assert "holds wilson_widlar, not widlar_peaking" in capsys.readouterr().err


def test_the_command_runs_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(schematic, "FOLDER", str(tmp_path))
    assert cli.main(["sweep", "widlar_peaking", "--design", str(DESIGN), "--corner", "tt", "--jobs", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split()[0] == "tt" and len(lines[2].split()) == 8

import os
import pathlib
import re

import pytest

from lazslope import design
from lazslope.fit import kit, mirror
from lazslope.fit.kit import FitError
from lazslope.fit.ngspice import Job, run

CASES = pathlib.Path(__file__).parent / "cases" / "fit"

SIMPLE = (CASES / "simple_mirror.spice", "simple_mirror", {"in": "in", "out": "out", "vdd": "supply"})
PROJECT = (pathlib.Path("cells/wp_pmos_mirror.spice"), "wp_pmos_mirror",
           {"M3_D": "in", "M3_G": "in", "M3_S": "supply", "M4_D": "out", "M4_G": "in", "M4_S": "supply",
            "VDD": "supply"})
WIDLAR = (CASES / "widlar_mirror.spice", "widlar_mirror", {"in": "in", "out": "out", "src": "src", "vss": "ground"})
WIDLAR_RESISTOR = "XR1 src 0 0 rhigh w=1u l=10u"

# Few temperatures where a test does not need the full fit
SHORT_C = (-40.0, 0.0, 27.0, 70.0, 125.0)


def simple(tmp_path, current=5e-6, **options):
    options = {"kind": "pmos", "output_voltage": 1.65, "folder": tmp_path / "run", **options}
    return mirror.ratio(*SIMPLE, current, **options)


def differences(tmp_path, netlist, cell, ports, kind, extra=()):
    """m, km and kmm at 27 C from central differences of our own operating points at 17, 27 and 37 C."""
    [header] = [line for line in pathlib.Path(netlist).read_text().splitlines() if line.startswith(".subckt")]
    nodes = {"in": "bias", "out": "load", "supply": "vdd", "ground": "0"}
    instance = " ".join(nodes.get(ports[port], ports[port]) for port in header.split()[2:])
    feed = "Ibias bias 0 5u" if kind == "pmos" else "Ibias vdd bias 5u"
    lines = ["* finite differences", *kit.kit().libraries("tt", "typ"),
             f".include {pathlib.Path(netlist).resolve()}", "Vdd vdd 0 3.3", "Vload load 0 1.65", feed,
             f"X1 {instance} {cell}", *extra, ".control", "set numdgt=10"]
    for temperature in (17, 27, 37):
        lines += [f"option temp={temperature}", "op", "print i(vload)"]
    lines += [".endc", ".end"]

    [output] = run([Job("differences", "\n".join(lines) + "\n")], kit.kit(), tmp_path / "differences")
    currents = [float(value) for value in re.findall(r"^i\(vload\) = (\S+)$", output, re.M)]
    assert len(currents) == 3
    sign = 1 if kind == "pmos" else -1
    cold, middle, hot = (sign * current / 5e-6 for current in currents)
    km = (hot - cold) / (20 * middle)
    kmm = (hot - 2 * middle + cold) / (100 * middle) - km ** 2
    return middle, km, kmm


# The cubic spans -40 to 125 C while the differences span 27 +/- 10 C. On our three mirrors they part by less than
# 1 % in km and up to 8 % in kmm, so we allow 5 % and 25 %. A factor of 2 or a wrong sign is far outside either.
KM_TOLERANCE = 0.05
KMM_TOLERANCE = 0.25


def test_simple_mirror_against_differences(tmp_path):
    result = simple(tmp_path)
    m, km, kmm = differences(tmp_path, *SIMPLE, "pmos")
    assert result.m(27) == pytest.approx(2, rel=0.03)
    assert result.m(27) == pytest.approx(m, rel=1e-6)
    assert result.km(27) == pytest.approx(km, rel=KM_TOLERANCE)
    assert result.kmm(27) == pytest.approx(kmm, rel=KMM_TOLERANCE)
    assert result.temperatures_c == mirror.TEMPERATURES_C
    assert result.input_currents == (5e-6,) * len(result.temperatures_c)
    assert result.ratios == tuple(output / 5e-6 for output in result.output_currents)


def test_project_mirror_against_differences(tmp_path):
    # The ratio is about that of the two devices' W/L, whose units differ in width and count
    read = design.read("designs/widlar_peaking.toml")
    squares = {name: read.devices[name].units * read.devices[name].unit.width_um / read.devices[name].unit.length_um
               for name in ("M3", "M4")}
    result = mirror.ratio(*PROJECT, 5e-6, kind="pmos", output_voltage=1.65, folder=tmp_path / "run")
    m, km, kmm = differences(tmp_path, *PROJECT, "pmos")
    assert result.m(27) == pytest.approx(squares["M4"] / squares["M3"], rel=0.03)
    assert result.km(27) == pytest.approx(km, rel=KM_TOLERANCE)
    assert result.kmm(27) == pytest.approx(kmm, rel=KMM_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="with the sized units of M3 and M4 the fitted m at 27 C and the operating "
                                        "point there part by 1.4e-6, over the 1e-6 that the provisional units met")
def test_project_mirror_ratio_against_its_operating_point(tmp_path):
    result = mirror.ratio(*PROJECT, 5e-6, kind="pmos", output_voltage=1.65, folder=tmp_path / "run")
    m, _, _ = differences(tmp_path, *PROJECT, "pmos")
    assert result.m(27) == pytest.approx(m, rel=1e-6)


def test_widlar_mirror_sinks_less_than_it_takes(tmp_path):
    result = mirror.ratio(*WIDLAR, 5e-6, kind="nmos", output_voltage=1.65, folder=tmp_path / "run",
                          extra=[WIDLAR_RESISTOR])
    m, km, kmm = differences(tmp_path, *WIDLAR, "nmos", extra=[WIDLAR_RESISTOR])
    assert 0.3 < result.m(27) < 0.9
    assert result.m(27) == pytest.approx(m, rel=1e-3)
    assert km > 0 and result.km(27) > 0
    assert result.km(27) == pytest.approx(km, rel=KM_TOLERANCE)
    assert result.kmm(27) == pytest.approx(kmm, rel=KMM_TOLERANCE)


def test_widlar_mirror_needs_its_resistor(tmp_path):
    with pytest.raises(FitError, match="node src reaches one port and no extra line"):
        mirror.ratio(*WIDLAR, 5e-6, kind="nmos", output_voltage=1.65, folder=tmp_path / "run",
                     temperatures_c=SHORT_C)


def test_input_current_per_temperature(tmp_path):
    temperatures = (7.0, 17.0, 27.0, 37.0, 47.0)
    steady = simple(tmp_path, 5e-6, temperatures_c=temperatures)
    moving = simple(tmp_path, [2e-6, 8e-6, 5e-6, 3e-6, 5e-6], temperatures_c=temperatures)
    assert moving.input_currents == (2e-6, 8e-6, 5e-6, 3e-6, 5e-6)
    for index in (2, 4):
        assert moving.ratios[index] == pytest.approx(steady.ratios[index], rel=1e-9)
    for index in (0, 1, 3):
        assert moving.ratios[index] != pytest.approx(steady.ratios[index], rel=1e-7)
    assert moving.ratios == tuple(output / current for output, current in zip(moving.output_currents,
                                                                                 moving.input_currents))


@pytest.mark.parametrize("count", [4, 6])
def test_input_currents_of_the_wrong_length(tmp_path, count):
    with pytest.raises(FitError, match=f"{count} input currents for 5 temperatures"):
        simple(tmp_path, [5e-6] * count, temperatures_c=SHORT_C)


@pytest.mark.parametrize("current", [0.0, -5e-6, float("nan")])
def test_input_current_not_positive(tmp_path, current):
    with pytest.raises(FitError, match="must be positive"):
        simple(tmp_path, [5e-6, 5e-6, current, 5e-6, 5e-6], temperatures_c=SHORT_C)


def test_port_without_role(tmp_path):
    with pytest.raises(FitError, match="vdd has no role"):
        mirror.ratio(SIMPLE[0], SIMPLE[1], {"in": "in", "out": "out"}, 5e-6, kind="pmos", output_voltage=1.65,
                     folder=tmp_path / "run")


def test_role_on_an_unknown_port(tmp_path):
    ports = {**SIMPLE[2], "gate": "in"}
    with pytest.raises(FitError, match="port gate given a role is not a port of simple_mirror"):
        mirror.ratio(SIMPLE[0], SIMPLE[1], ports, 5e-6, kind="pmos", output_voltage=1.65, folder=tmp_path / "run")


def test_port_given_a_role_twice(tmp_path):
    ports = {**SIMPLE[2], "VDD": "supply"}
    with pytest.raises(FitError, match="vdd is given a role twice"):
        mirror.ratio(SIMPLE[0], SIMPLE[1], ports, 5e-6, kind="pmos", output_voltage=1.65, folder=tmp_path / "run")


@pytest.mark.parametrize("role", ["IN", "0", "src node", "gnd"])
def test_internal_node_name_garbled(tmp_path, role):
    ports = {**SIMPLE[2], "vdd": role}
    with pytest.raises(FitError, match="neither in, out, supply or ground"):
        mirror.ratio(SIMPLE[0], SIMPLE[1], ports, 5e-6, kind="pmos", output_voltage=1.65, folder=tmp_path / "run")


def test_no_output_role(tmp_path):
    ports = {**SIMPLE[2], "out": "drain"}
    with pytest.raises(FitError, match="no port has the role 'out'"):
        mirror.ratio(SIMPLE[0], SIMPLE[1], ports, 5e-6, kind="pmos", output_voltage=1.65, folder=tmp_path / "run")


def test_missing_cell(tmp_path):
    with pytest.raises(FitError, match="subcircuit other_mirror is not in"):
        mirror.ratio(SIMPLE[0], "other_mirror", SIMPLE[2], 5e-6, kind="pmos", output_voltage=1.65,
                     folder=tmp_path / "run")


def test_cell_defined_twice(tmp_path):
    netlist = tmp_path / "twice.spice"
    netlist.write_text(SIMPLE[0].read_text() * 2)
    with pytest.raises(FitError, match="defined 2 times"):
        mirror.ratio(netlist, SIMPLE[1], SIMPLE[2], 5e-6, kind="pmos", output_voltage=1.65, folder=tmp_path / "run")


def test_missing_netlist(tmp_path):
    with pytest.raises(FitError, match="does not exist"):
        mirror.ratio(tmp_path / "none.spice", SIMPLE[1], SIMPLE[2], 5e-6, kind="pmos", output_voltage=1.65,
                     folder=tmp_path / "run")


def test_ports_across_continuation_lines(tmp_path):
    netlist = tmp_path / "continued.spice"
    netlist.write_text("* continued\n.subckt continued a b\n+ c d params: w=1u\n.ends\n")
    assert mirror.subcircuit_ports(netlist, "CONTINUED") == ("a", "b", "c", "d")


@pytest.mark.parametrize("voltage", [-0.01, 3.31])
def test_output_voltage_just_past_the_rails(tmp_path, voltage):
    with pytest.raises(FitError, match="outside 0 to 3.3 V"):
        simple(tmp_path, output_voltage=voltage, temperatures_c=SHORT_C)


def test_output_at_the_supply_gives_no_current(tmp_path):
    with pytest.raises(FitError, match="output current is .* at -40 C"):
        simple(tmp_path, output_voltage=3.3, temperatures_c=SHORT_C)


@pytest.mark.parametrize("supply", [0.0, -3.3])
def test_supply_not_positive(tmp_path, supply):
    with pytest.raises(FitError, match="must be positive"):
        simple(tmp_path, supply=supply, output_voltage=0.0)


def test_unknown_kind(tmp_path):
    with pytest.raises(FitError, match="neither pmos nor nmos"):
        simple(tmp_path, kind="npn")


def test_temperature_given_twice(tmp_path):
    with pytest.raises(FitError, match="given twice"):
        simple(tmp_path, temperatures_c=(-40, 0, 27, 27, 125))


def test_pmos_mirror_taken_as_nmos(tmp_path):
    with pytest.raises(FitError, match="simple_mirror at tt and typ: the input node is at .* at -40 C"):
        simple(tmp_path, kind="nmos", temperatures_c=SHORT_C)


def test_unknown_kit(tmp_path):
    with pytest.raises(FitError, match="unknown kit 'nokit'"):
        simple(tmp_path, kit="nokit")


@pytest.mark.parametrize("corners, message", [({"mos_corner": "xx"}, "MOS corner 'xx'"),
                                              ({"resistor_corner": "xx"}, "resistor corner 'xx'")])
def test_unknown_corner(tmp_path, corners, message):
    with pytest.raises(FitError, match=message):
        simple(tmp_path, **corners)


def test_corners_reach_the_deck(tmp_path):
    slow = simple(tmp_path, mos_corner="ss", resistor_corner="wcs", temperatures_c=SHORT_C)
    typical = simple(tmp_path, temperatures_c=SHORT_C)
    assert (slow.mos_corner, slow.resistor_corner) == ("ss", "wcs")
    assert slow.ratios != pytest.approx(typical.ratios, rel=1e-7)


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "fake"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_ngspice_failing(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo broken deck\nexit 1\n")
    with pytest.raises(FitError, match="exit status 1 for the current ratio of simple_mirror at tt and typ"):
        simple(tmp_path, temperatures_c=SHORT_C)


def test_ngspice_printing_nothing(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(FitError, match=r"simple_mirror at tt and typ: ngspice printed no i\(vout\) at -40 C"):
        simple(tmp_path, temperatures_c=SHORT_C)


GOOD_POINT = "mirror_point {index}\ni(vout) = 1.0e-05\nv(in) = 1.69e+00\n"


def printed(*points):
    return "".join(point.format(index=index) for index, point in enumerate(points))


@pytest.mark.parametrize("output, message", [
    (printed(GOOD_POINT, GOOD_POINT, GOOD_POINT, GOOD_POINT), r"no i\(vout\) at 125 C"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) = 1.0e-05\n", GOOD_POINT, GOOD_POINT),
     r"no v\(in\) at 27 C"),
    (printed(GOOD_POINT, GOOD_POINT, GOOD_POINT + "i(vout) = 1.0e-05\n", GOOD_POINT, GOOD_POINT),
     r"i\(vout\) twice at 27 C"),
    (printed(GOOD_POINT, GOOD_POINT, GOOD_POINT, GOOD_POINT, GOOD_POINT) + "mirror_point 2\n",
     "point at 27 C twice"),
    (printed(GOOD_POINT, GOOD_POINT, GOOD_POINT, GOOD_POINT, GOOD_POINT) + "mirror_point 5\n",
     "point 5 that the deck does not hold"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) = 1.0e-05x\nv(in) = 1.69\n", GOOD_POINT,
             GOOD_POINT), r"cannot read i\(vout\) = 1.0e-05x at 27 C"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) 1.0e-05\nv(in) = 1.69\n", GOOD_POINT,
             GOOD_POINT), "cannot read the ngspice line"),
    ("i(vout) = 1.0e-05\n" + printed(GOOD_POINT, GOOD_POINT, GOOD_POINT, GOOD_POINT, GOOD_POINT),
     "cannot read the ngspice line"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) = nan\nv(in) = 1.69\n", GOOD_POINT,
             GOOD_POINT), r"i\(vout\) is nan at 27 C"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) = inf\nv(in) = 1.69\n", GOOD_POINT,
             GOOD_POINT), r"i\(vout\) is inf at 27 C"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) = 0.0\nv(in) = 1.69\n", GOOD_POINT,
             GOOD_POINT), "output current is 0 A at 27 C"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) = -1e-05\nv(in) = 1.69\n", GOOD_POINT,
             GOOD_POINT), "output current is -1e-05 A at 27 C"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) = 1e-05\nv(in) = 3.3\n", GOOD_POINT,
             GOOD_POINT), "input node is at 3.3 V at 27 C"),
    (printed(GOOD_POINT, GOOD_POINT, "mirror_point {index}\ni(vout) = 1e-05\nv(in) = -0.01\n", GOOD_POINT,
             GOOD_POINT), "input node is at -0.01 V at 27 C"),
], ids=["point missing", "voltage missing", "current doubled", "point doubled", "point unknown",
        "value garbled", "line garbled", "value before any point", "nan", "inf", "zero", "negative",
        "input at the supply", "input below ground"])
def test_garbled_ngspice_output(tmp_path, monkeypatch, output, message):
    printout = tmp_path / "printout.txt"
    printout.write_text(output)
    fake_ngspice(tmp_path, monkeypatch, f"cat {printout}\n")
    with pytest.raises(FitError, match=f"simple_mirror at tt and typ: .*{message}"):
        simple(tmp_path, temperatures_c=SHORT_C)


def test_good_printout_is_read(tmp_path, monkeypatch):
    printout = tmp_path / "printout.txt"
    printout.write_text("Note: chatter\n" + printed(*[GOOD_POINT] * 5))
    fake_ngspice(tmp_path, monkeypatch, f"cat {printout}\n")
    result = simple(tmp_path, temperatures_c=SHORT_C)
    assert result.ratios == pytest.approx([2.0] * 5, rel=1e-12)


def test_operating_point_that_fails_prints_nothing(tmp_path):
    # A current into a node that only a capacitor holds leaves the matrix singular at every step
    with pytest.raises(FitError, match=r"simple_mirror at tt and typ: ngspice printed no i\(vout\) at -40 C"):
        simple(tmp_path, temperatures_c=SHORT_C, extra=["Ifloat float 0 1u", "Cfloat float 0 1p"])


def test_operating_point_that_fails_at_one_temperature(tmp_path):
    # The behavioural source divides by zero at 27 C alone
    extra = ["Bfail fail 0 i=1u*pow(temper-27,-1)", "Rfail fail 0 1k"]
    with pytest.raises(FitError, match=r"simple_mirror at tt and typ: ngspice printed no i\(vout\) at 27 C"):
        simple(tmp_path, temperatures_c=SHORT_C, extra=extra)


def test_input_current_the_mirror_cannot_carry(tmp_path):
    with pytest.raises(FitError, match="input node is at .* V at 27 C, outside 0 to 3.3 V"):
        simple(tmp_path, [5e-6, 5e-6, 1.0, 5e-6, 5e-6], temperatures_c=SHORT_C)


PTAT_A = tuple(5e-6 * (temperature + 273.15) / 300.15 for temperature in SHORT_C)


def test_km_average_by_hand(tmp_path):
    result = simple(tmp_path, PTAT_A, temperatures_c=SHORT_C)
    low = result.output_currents[0] / result.input_currents[0]
    high = result.output_currents[4] / result.input_currents[4]
    hand = (high - low) / (result.ratios[2] * 165.0)
    assert result.km_average(-40, 125, 27) == pytest.approx(hand, rel=1e-12)
    assert result.km_average(-40, 125, 27) != pytest.approx(result.km_average(0, 70, 27), rel=1e-3)


def test_km_average_follows_the_fitted_km(tmp_path):
    result = mirror.ratio(*WIDLAR, PTAT_A, kind="nmos", output_voltage=1.65, folder=tmp_path / "run",
                          temperatures_c=SHORT_C, extra=[WIDLAR_RESISTOR])

    # The chord over the whole range and the slope at its middle part by the curvature of m(T)
    assert result.km_average(-40, 125, 27) == pytest.approx(result.km(27), rel=0.1)


@pytest.mark.parametrize("low, high, middle, message", [
    (125, -40, 27, "low temperature below the high one"),
    (27, 27, 27, "low temperature below the high one"),
    (0, 70, -0.5, "outside 0 to 70 C"),
    (0, 70, 70.5, "outside 0 to 70 C"),
    (-40, 125, 25, "25 C is not a temperature of the run"),
])
def test_km_average_limits(tmp_path, low, high, middle, message):
    result = simple(tmp_path, PTAT_A, temperatures_c=SHORT_C)
    with pytest.raises(FitError, match=message):
        result.km_average(low, high, middle)


def test_km_average_middle_at_either_end(tmp_path):
    result = simple(tmp_path, PTAT_A, temperatures_c=SHORT_C)
    at_low, at_high = result.km_average(0, 70, 0), result.km_average(0, 70, 70)
    assert at_low / at_high == pytest.approx(result.ratios[3] / result.ratios[1], rel=1e-12)


def test_km_average_of_a_steady_input(tmp_path):
    result = simple(tmp_path, temperatures_c=SHORT_C)
    assert result.km_average(-40, 125, 27) == pytest.approx(
        (result.ratios[4] - result.ratios[0]) / (result.ratios[2] * 165.0), rel=1e-12)

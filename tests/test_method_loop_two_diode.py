import dataclasses
import math
import pathlib

import numpy
import pytest

from lazslope import design as designs
from lazslope import netlist, schematic
from lazslope.method import MethodError, loop

CASE = pathlib.Path("tests/cases/method/two_diode.toml")
THREE_DIODES = pathlib.Path("tests/cases/method/provisional_widlar_peaking.toml")
CORNERS = ("tt", "ss_res_bcs")

# Agreement with ngspice: VOUT in V, the slope and the currents as fractions, the line sensitivity as a fraction
# with a floor, and the minimum supply in V
VOUT_V = 2e-3
SLOPE = 0.05
CURRENT = 0.02
LINE = 0.10
LINE_FLOOR_PCT_V = 0.02
LINE_CORNER, LINE_C = "ss_res_bcs", 125.0
VDDMIN_V = 0.02


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The schematic sweeps of the case at each corner, which must all have run."""
    results = schematic.sweep(CASE, CORNERS, tmp_path_factory.mktemp("two_diode"), workers=2)
    for corner, result in results.items():
        assert isinstance(result, schematic.Figures), f"{corner}: {result}"
    return results


# Check against ngspice

@pytest.mark.parametrize("corner", CORNERS)
def test_temperature_sweep_against_ngspice(simulated, corner):
    expected = simulated[corner]
    sweep = loop.temperature_sweep(CASE, corner)
    assert sweep.temperatures_c == expected.temperatures_c
    worst = numpy.abs(numpy.array(sweep.vout) - expected.vout).max()
    assert worst <= VOUT_V, f"VOUT is {1e3 * worst:.3f} mV off at {corner}"
    assert sweep.slope_mv_c == pytest.approx(expected.slope_mv_c, rel=SLOPE)
    assert sweep.vout27_v == pytest.approx(expected.vout27_v, abs=VOUT_V)


@pytest.mark.parametrize("corner", CORNERS)
def test_left_branch_and_supply_current_against_ngspice(simulated, corner):
    expected = simulated[corner]
    sweep = loop.temperature_sweep(CASE, corner)
    assert [point.i1 for point in sweep.points] == pytest.approx(expected.i1, rel=CURRENT)
    point = loop.widlar_peaking_two_diode(CASE, corner, 27.0)
    assert 1e6 * point.idd == pytest.approx(expected.idd_ua, rel=CURRENT)


def test_line_sweep_against_ngspice(simulated):
    expected = simulated[LINE_CORNER]
    place = schematic.LINE_C.index(LINE_C)
    vout, reference = expected.line_vout[place], expected.line_pct_v[place]
    sweep = loop.line_sweep(CASE, LINE_CORNER, LINE_C)
    assert numpy.abs(numpy.array(sweep.vout) - vout).max() <= VOUT_V
    assert sweep.line_pct_v == pytest.approx(reference, abs=max(LINE * reference, LINE_FLOOR_PCT_V))


def test_minimum_supply_against_ngspice(simulated):
    expected = simulated["tt"]
    assert loop.supply_sweep(CASE, "tt").vddmin_v == pytest.approx(expected.vddmin_v, abs=VDDMIN_V)


# The solved state

def test_the_state_has_one_diode_under_m1():
    point = loop.widlar_peaking_two_diode(CASE, "tt", 27.0)
    nodes, currents, sources = point.nodes, point.currents, point.source_currents
    assert point.cell == "widlar_peaking_two_diode"
    assert "N6" not in nodes and "M6" not in currents
    assert nodes["VSS"] < nodes["N5"] < nodes["A"] < nodes["VDD"]
    assert currents["M1"] == currents["M5"] == point.i1
    assert point.vout == pytest.approx(sources["M2"] * point.resistances["R1"], rel=1e-12)
    assert nodes["D"] - nodes["E"] == pytest.approx(point.i2 * point.resistances["R4"], rel=1e-12)
    assert point.i1 == pytest.approx(currents["M4"] + sources["MS1"], rel=1e-12)
    assert point.idd == pytest.approx(currents["M3"] + currents["M4"] + currents["MS1"] + currents["MS3"], rel=1e-12)
    assert point.stable_states == 1
    assert all(math.isfinite(value) for value in (*nodes.values(), *currents.values()))


def test_m1_carries_the_left_branch_at_its_own_body_effect():
    # M1's source sits on N5, so its table is read at VSB = V(N5), and it must carry I1 there
    solver = loop.sensor(CASE, "tt")
    point = solver.solve([27.0], [3.3])[0]
    n5, a = point.nodes["N5"], point.nodes["A"]
    m1 = solver.devices["M1"]
    at_n5 = solver._current(m1, numpy.array([a - n5]), numpy.array([a - n5]), numpy.array([n5]), numpy.array([27.0]))
    at_zero = solver._current(m1, numpy.array([a - n5]), numpy.array([a - n5]), numpy.array([0.0]),
                              numpy.array([27.0]))
    assert at_n5[0] == pytest.approx(point.i1, rel=1e-6)
    assert at_zero[0] > 1.5 * at_n5[0]


def test_the_system_has_one_unknown_less_than_the_sensor():
    two, three = loop.sensor(CASE, "tt"), loop.sensor(THREE_DIODES, "tt")
    assert (two.size, three.size) == (6, 7)
    assert len(two.wiring.rows) == len(three.wiring.rows) - 1


def test_a_cold_point_from_the_27_c_state_is_the_scanned_state():
    solver = loop.sensor(CASE, "ss_res_bcs")
    warm = solver.solve([27.0], [3.3])[0]
    cold = solver.solve([-40.0], [3.3], start=warm)[0]
    scanned = solver.solve([-40.0], [3.3])[0]
    assert cold.stable_states is None and scanned.stable_states == 1
    assert cold.vout == pytest.approx(scanned.vout, abs=1e-9)
    assert cold.nodes["N5"] == pytest.approx(scanned.nodes["N5"], abs=1e-9)


def test_a_start_with_the_start_up_node_at_mid_supply_reaches_the_same_state():
    solver = loop.sensor(CASE, "tt")
    scanned = solver.solve([-40.0], [3.3])[0]
    middle = dataclasses.replace(scanned, nodes={**scanned.nodes, "INJECT": 1.65})
    point = solver.solve([-40.0], [3.3], start=middle)[0]
    assert point.stable_states is None
    assert point.vout == pytest.approx(scanned.vout, abs=1e-9)


def test_each_stack_is_the_wiring_of_its_netlist():
    for cell, stack in loop.STACKS.items():
        wiring = netlist.WIRING[cell]
        below = "VSS"
        for name, node in stack:
            assert wiring[name] == (node, node, below), f"{cell}: {name}"
            below = node
        assert wiring["M1"][2] == below
    assert set(loop.STACKS) == {cell for cell in netlist.WIRING if "M5" in netlist.WIRING[cell]}


# Inputs that must fail

@pytest.mark.parametrize("predictor, source, words", [
    (loop.widlar_peaking_two_diode, THREE_DIODES, "holds the widlar_peaking sensor, not widlar_peaking_two_diode"),
    (loop.widlar_peaking, CASE, "holds the widlar_peaking_two_diode sensor, not widlar_peaking"),
])
def test_each_form_refuses_the_design_of_the_other(predictor, source, words):
    with pytest.raises(MethodError, match=words):
        predictor(source, "tt", 27.0)


def test_a_two_diode_design_with_a_third_diode_fails():
    with pytest.raises(designs.DesignError, match=r"\[device.M6\] is no device of widlar_peaking_two_diode"):
        loop.sensor("tests/cases/design/two_diode_with_m6.toml", "tt")


def test_an_unknown_corner_fails():
    with pytest.raises(MethodError, match="unknown corner 'nokit'"):
        loop.widlar_peaking_two_diode(CASE, "nokit", 27.0)


def test_a_supply_without_headroom_has_no_on_state():
    with pytest.raises(MethodError, match="no on state at -40 C and VDD = 0.3 V"):
        loop.widlar_peaking_two_diode(CASE, "tt", -40.0, 0.3)


# With R1 at 400 kOhm and R4 at 20 kOhm the point at fs_res_bcs and 27.5 C is lost. After a few Newton steps its
# equations hold to 5e-10, so the upper side of the ln(I2) bracket is set to the point itself, and the next step on
# ln(I2) is below its rounding. The target then equals that side and counts as outside the bracket, the point is
# sent to the middle of the bracket, and bisecting back does not end within the steps allowed. Points solved alone
# at 27, 40 and 45 C are lost too, and those at 25 and 30 C are not.
RESISTANCES = {"R1": 400e3, "R4": 20e3}


def test_the_neighbours_of_the_lost_point_solve():
    solver = loop.sensor(CASE, "fs_res_bcs", resistances=RESISTANCES)
    for temperature in (25.0, 30.0):
        point = solver.solve([temperature], [3.3])[0]
        assert not isinstance(point, str), point


@pytest.mark.xfail(strict=True, reason="the predictor loses a point whose Newton step rounds onto its bracket's side")
def test_a_point_whose_step_rounds_onto_the_bracket_is_solved():
    point = loop.sensor(CASE, "fs_res_bcs", resistances=RESISTANCES).solve([27.5], [3.3])[0]
    assert not isinstance(point, str), point

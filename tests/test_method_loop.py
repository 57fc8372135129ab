import dataclasses
import math
import pathlib
import re
import shutil
import tomllib

import numpy
import pytest

from lazslope import design as designs
from lazslope import netlist
from lazslope.fit import kit as kits
from lazslope.fit import ngspice
from lazslope.fit.tables import Table, TableError
from lazslope.method import MethodError, loop, solve

DESIGN = pathlib.Path("tests/cases/method/provisional_widlar_peaking.toml")
WILSON = pathlib.Path("tests/cases/method/wilson_widlar.toml")
REFERENCE = pathlib.Path("tests/cases/method/reference_sweep_tt.toml")
CORNERS = ("tt", "ss_res_bcs", "ff_res_wcs", "sf_res_bcs", "fs_res_wcs")

# Agreement with ngspice: VOUT in V, the slope, the currents and the line sensitivity as fractions
VOUT_V = 2e-3
SLOPE = 0.05
CURRENT = 0.02
LINE = 0.10
LINE_FLOOR_PCT_V = 0.02

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

LINES = (("tt", 125.0), ("ff_res_wcs", -40.0))


# ngspice runs of the same schematics

def deck(cell, design_path, corner, folder, control):
    kit = kits.kit()
    mos, resistor = loop.CORNERS[corner]
    includes = [path.resolve() for path in netlist.write_parts(design_path, folder)]
    lines = [f"* loop predictor check, {cell} at {corner}", *kit.libraries(mos=mos, resistor=resistor),
             *(f".include {path}" for path in includes), f"X1 VDD 0 VOUT {cell}", "VDD VDD 0 dc 3.3",
             "C1 VOUT 0 1p", ".option abstol=1e-16", ".control", ngspice.NO_TRANSIENT, "set numdgt=10", *control,
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(output, name):
    found = re.findall(rf"^{re.escape(name)} = ({NUMBER})$", output, flags=re.MULTILINE)
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times:\n{output[-2000:]}"
    return float(found[0])


def swept(output, points):
    rows = re.findall(rf"^\d+\s+({NUMBER})\s+({NUMBER})\s*$", output, flags=re.MULTILINE)
    assert len(rows) == points, f"ngspice printed {len(rows)} sweep points instead of {points}"
    return numpy.array([float(x) for x, _ in rows]), numpy.array([float(y) for _, y in rows])


def branch(design, device):
    """The drain current of all units of an array device, from the first unit's PSP instance."""
    kind = "nmos" if design.devices[device].unit.model == "sg13_hv_nmos" else "pmos"
    return (f"let {device.lower()} = {design.devices[device].units} * "
            f"abs(@n.x1.x{kind}.x{device.lower()}_1.nsg13_hv_{kind}[ids])")


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    design = designs.read(DESIGN)
    jobs = [ngspice.Job(f"tempsweep {corner}",
                        deck("widlar_peaking", DESIGN, corner, folder / "wp", ["dc temp -40 125 2.5", "print v(vout)"]))
            for corner in CORNERS]
    jobs.append(ngspice.Job("widlar_peaking op", deck(
        "widlar_peaking", DESIGN, "tt", folder / "wp",
        ["option temp=27", "op", "let idd = -i(VDD)", branch(design, "M1"), branch(design, "M2"), "print idd m1 m2"])))
    jobs += [ngspice.Job(f"line {corner} {temperature:g}", deck(
        "widlar_peaking", DESIGN, corner, folder / "wp",
        [f"option temp={temperature:g}", "dc VDD 2.7 3.6 0.05", "print v(vout)"])) for corner, temperature in LINES]
    jobs.append(ngspice.Job("wilson_widlar op", deck(
        "wilson_widlar", WILSON, "tt", folder / "ww",
        ["option temp=27", "op", "let idd = -i(VDD)", "let vout = v(VOUT)", "print vout idd"])))
    outputs = ngspice.run(jobs, kits.kit(), folder / "run", workers=3)
    return {job.name: output for job, output in zip(jobs, outputs)}


# Check against ngspice

@pytest.mark.parametrize("corner", CORNERS)
def test_temperature_sweep_against_ngspice(simulated, corner):
    temperatures, expected = swept(simulated[f"tempsweep {corner}"], len(loop.SWEEP_C))
    assert temperatures == pytest.approx(loop.SWEEP_C)

    sweep = loop.temperature_sweep(DESIGN, corner)
    worst = numpy.abs(numpy.array(sweep.vout) - expected).max()
    assert worst <= VOUT_V, f"VOUT is {1e3 * worst:.3f} mV off at {corner}"
    reference = loop.least_squares(temperatures, expected).slope_mv_c
    assert sweep.slope_mv_c == pytest.approx(reference, rel=SLOPE)


def test_wilson_widlar_point_against_ngspice(simulated):
    output = simulated["wilson_widlar op"]
    point = loop.wilson_widlar(WILSON, "tt", 27.0)
    assert point.vout == pytest.approx(printed(output, "vout"), abs=VOUT_V)
    assert point.idd == pytest.approx(printed(output, "idd"), rel=CURRENT)


def test_widlar_peaking_currents_against_ngspice(simulated):
    output = simulated["widlar_peaking op"]
    point = loop.widlar_peaking(DESIGN, "tt", 27.0)
    assert point.idd == pytest.approx(printed(output, "idd"), rel=CURRENT)
    assert point.i1 == pytest.approx(printed(output, "m1"), rel=CURRENT)
    assert point.i2 == pytest.approx(printed(output, "m2"), rel=CURRENT)


@pytest.mark.parametrize("corner, temperature", LINES)
def test_line_sensitivity_against_ngspice(simulated, corner, temperature):
    supplies, vout = swept(simulated[f"line {corner} {temperature:g}"], len(loop.LINE_VDD))
    assert supplies == pytest.approx(loop.LINE_VDD)
    expected = loop.line_sensitivity(supplies, vout, vout[loop.LINE_VDD.index(3.3)])

    sweep = loop.line_sweep(DESIGN, corner, temperature)
    assert sweep.line_pct_v == pytest.approx(expected, abs=max(LINE * expected, LINE_FLOOR_PCT_V))


# The solved state

def test_the_state_keeps_both_branches_and_the_supply_current():
    point = loop.widlar_peaking(DESIGN, "tt", 27.0)
    currents, sources, nodes = point.currents, point.source_currents, point.nodes
    assert point.vout == pytest.approx(sources["M2"] * point.resistances["R1"], rel=1e-12)
    assert nodes["D"] - nodes["E"] == pytest.approx(point.i2 * point.resistances["R4"], rel=1e-12)
    assert point.i1 == pytest.approx(currents["M4"] + sources["MS1"], rel=1e-12)
    assert point.idd == pytest.approx(currents["M3"] + currents["M4"] + currents["MS1"] + currents["MS3"], rel=1e-12)
    assert nodes["VSS"] < nodes["N5"] < nodes["N6"] < nodes["A"] < nodes["VDD"]
    assert point.stable_states == 1
    assert all(math.isfinite(value) for value in (*nodes.values(), *currents.values()))


def test_the_wilson_widlar_state_keeps_its_tap_and_degeneration():
    point = loop.wilson_widlar(WILSON, "tt", 27.0)
    nodes, resistances, sources = point.nodes, point.resistances, point.source_currents
    assert nodes["G1"] == pytest.approx(sources["M2"] * resistances["R1a"], rel=1e-12)
    assert point.vout == pytest.approx(sources["M2"] * (resistances["R1a"] + resistances["R1b"]), rel=1e-12)
    assert nodes["VDD"] - nodes["S3"] == pytest.approx(sources["M3"] * resistances["R2"], rel=1e-9)
    assert point.i1 == pytest.approx(point.currents["M3"] + sources["MS1"], rel=1e-12)
    assert point.idd == pytest.approx(sum(point.currents[name] for name in ("M3", "M4", "MS1", "MS3")), rel=1e-12)
    assert 0 < point.currents["M3"] - sources["M3"] < 1e-3 * sources["M3"]


# At ff_res_wcs and -40 C, M2 loses about 0.23 nA of 1.2 uA to the substrate at 3.6 V and less than a thousandth
# of that at 2.7 V, and R1 sees only what is left
@pytest.mark.parametrize("vdd, low, high", [(3.6, 1e-4, 3e-4), (2.7, 0.0, 1e-6)])
def test_r1_takes_the_source_current_of_m2(vdd, low, high):
    point = loop.widlar_peaking(DESIGN, "ff_res_wcs", -40.0, vdd)
    lost = 1 - point.vout / (point.i2 * point.resistances["R1"])
    assert low < lost < high
    assert point.source_currents["M2"] == pytest.approx(point.vout / point.resistances["R1"], rel=1e-12)


def test_a_source_current_of_m2_at_or_below_zero_leaves_no_vout():
    # At 125 C, VOUT = 1 V and VDS = 10 mV the source junction of M2 leaks 1.5 pA, so at I2 = 1 pA the source
    # current is -0.5 pA, while at 2 pA and above something is left
    sensor = loop.sensor(DESIGN, "tt")
    currents = numpy.array([1e-12, 1e-6])
    state = numpy.full(2, loop.ON)
    vout, _, source = sensor._output(numpy.full(2, 1.01), 0.0, numpy.zeros(2, dtype=bool), numpy.log(currents),
                                     1.0 / currents, numpy.full(2, 125.0), numpy.full(2, 3.6), state)
    assert list(state) == [loop.BELOW, loop.ON]
    assert source[0] < 0 < source[1] < currents[1]
    assert vout[1] == pytest.approx(source[1] * 1e6, rel=1e-12)


@pytest.mark.parametrize("predictor, design", [(loop.widlar_peaking, DESIGN), (loop.wilson_widlar, WILSON)])
def test_vout_that_has_not_settled_fails(monkeypatch, predictor, design):
    monkeypatch.setattr(loop, "PASSES", 1)
    with pytest.raises(MethodError, match="VOUT still moved by .* V in the last of 1 passes of M2's source current"):
        predictor(design, "ff_res_wcs", -40.0, 3.6)


def test_a_resistor_override_is_taken_in_ohms_at_27_c():
    own = loop.widlar_peaking(DESIGN, "tt", 27.0)
    same = loop.widlar_peaking(DESIGN, "tt", 27.0, resistances={"R1": own.resistances["R1"]})
    assert same.vout == pytest.approx(own.vout, rel=1e-9)

    larger = loop.widlar_peaking(DESIGN, "tt", 27.0, resistances={"R1": 1.1 * own.resistances["R1"]})
    assert larger.resistances["R1"] == pytest.approx(1.1 * own.resistances["R1"], rel=1e-12)
    assert larger.vout != pytest.approx(own.vout, rel=1e-3)

    # Away from 27 C the override keeps the resistor's own temperature dependence
    hot = loop.widlar_peaking(DESIGN, "tt", 125.0)
    scaled = loop.widlar_peaking(DESIGN, "tt", 125.0, resistances={"R1": 1.1 * own.resistances["R1"]})
    assert scaled.resistances["R1"] == pytest.approx(1.1 * hot.resistances["R1"], rel=1e-12)


def test_the_prediction_is_a_central_difference():
    solver = loop.sensor(DESIGN, "tt")
    prediction = solver.predict(42.5)
    cold, middle, hot = (point.vout for point in solver.points([40.0, 42.5, 45.0], [3.3] * 3))
    assert prediction.vout == middle
    assert prediction.q == pytest.approx((hot - cold) / 5.0, rel=1e-12)
    assert prediction.dq_dt == pytest.approx((hot - 2 * middle + cold) / 6.25, rel=1e-9)


def test_the_difference_step_shrinks_at_the_ends_and_fails_on_them():
    solver = loop.sensor(DESIGN, "tt")
    near = solver.predict(124.0)
    cold, hot = (point.vout for point in solver.points([123.0, 125.0], [3.3] * 2))
    assert near.q == pytest.approx((hot - cold) / 2.0, rel=1e-12)
    with pytest.raises(MethodError, match="needs 0.1 C either side"):
        solver.predict(125.0)


def test_the_flat_slope_solver_runs_on_the_loop_predictor():
    own = loop.sensor(DESIGN, "tt").resistance("R1", [27.0])[0]
    ends = [loop.predict(DESIGN, "tt", 42.5, resistances={"R1": value}).dq_dt for value in (own, 2 * own)]

    def predictor(inputs):
        return loop.predict(DESIGN, "tt", 42.5, resistances={"R1": inputs["R1"]})

    r1, prediction = solve.flat_slope(predictor, {"R1": own}, "R1", own, 2 * own, tolerance=1e-2)
    assert own < r1 < 2 * own
    assert abs(prediction.dq_dt) < 0.1 * min(abs(value) for value in ends)


# The solver against the one it replaced

def test_the_tt_sweep_keeps_the_reference_of_the_earlier_solver():
    reference = tomllib.loads(REFERENCE.read_text())
    assert reference["design"] == str(DESIGN) and reference["corner"] == "tt"
    sweep = loop.temperature_sweep(DESIGN, "tt", reference["vdd"])
    assert sweep.temperatures_c == pytest.approx(reference["temperatures_c"])
    assert numpy.abs(numpy.array(sweep.vout) - reference["vout"]).max() <= 10e-6
    assert sweep.vout27_v == pytest.approx(reference["vout27"], abs=10e-6)


# The edges of the solver

def test_the_cold_on_state_is_reached_from_the_27_c_state():
    # At ss_res_bcs the on state carries I2 = 2.645 uA at -40 C and 3.293 uA at 27 C, and a plain Newton step in
    # ln(I2) from 27 C leaves the tables
    solver = loop.sensor(DESIGN, "ss_res_bcs")
    warm = solver.solve([27.0], [3.3])[0]
    cold = solver.solve([-40.0], [3.3], start=warm)[0]
    scanned = solver.solve([-40.0], [3.3])[0]
    assert warm.i2 == pytest.approx(3.293e-6, rel=1e-3)
    assert cold.stable_states is None and scanned.stable_states == 1
    assert cold.i2 == pytest.approx(2.645e-6, rel=1e-3)
    assert cold.vout == pytest.approx(scanned.vout, abs=1e-9)


def test_the_start_up_node_near_its_rail_is_solved_from_mid_supply():
    # At ss_res_bcs, -40 C and 3.3 V the injector's gate sits 25.09 mV above VSS with MS2 deep in triode. It sat
    # at 12.55 mV while the pull-up MS3 was a single unit, and its two units now pass twice the current into MS2.
    solver = loop.sensor(DESIGN, "ss_res_bcs")
    scanned = solver.solve([-40.0], [3.3])[0]
    assert scanned.nodes["INJECT"] == pytest.approx(25.09e-3, rel=1e-3)
    middle = dataclasses.replace(scanned, nodes={**scanned.nodes, "INJECT": 1.65})
    point = solver.solve([-40.0], [3.3], start=middle)[0]
    assert point.stable_states is None
    assert point.nodes["INJECT"] == pytest.approx(scanned.nodes["INJECT"], rel=1e-6)
    assert point.vout == pytest.approx(scanned.vout, abs=1e-9)


# With R4 at 118.9 kOhm node A rises with temperature through the tables' VSB of 2.4 V between 82.5 and 85 C
EDGE_R4 = 118.9e3


def test_a_point_past_the_tables_is_marked_next_to_one_just_inside():
    solver = loop.sensor(DESIGN, "tt", resistances={"R4": EDGE_R4})
    inside, past = solver.solve([82.5, 85.0], [3.3, 3.3])
    assert 2.4 - 2e-3 < inside.nodes["A"] < 2.4
    assert past == "the on state at 85 C and VDD = 3.3 V lies where a bias of the loop leaves the tables"
    with pytest.raises(MethodError, match="at 85 C and VDD = 3.3 V lies where a bias of the loop leaves"):
        solver.points([82.5, 85.0], [3.3, 3.3])


def test_a_sweep_whose_every_point_leaves_the_tables_fails():
    solver = loop.sensor(DESIGN, "tt", resistances={"R4": 0.3 * EDGE_R4})
    with pytest.raises(MethodError, match="no point of the 68 has an on state; the first: the on state at -40 C "
                                          "and VDD = 3.3 V lies where a bias of the loop leaves the tables"):
        solver.temperature_sweep()


def test_a_supply_below_the_headroom_is_out_of_regulation_also_from_a_working_state():
    # The Wilson-Widlar case at ss_res_bcs and -40 C still regulates at 1.25 V, within parts in 1e10 of the edge
    # of the right branch, and no longer at 1.24 V
    solver = loop.sensor(WILSON, "ss_res_bcs")
    working = solver.solve([-40.0], [3.3])[0]
    for results in (solver.solve([-40.0, -40.0], [1.25, 1.24]),
                    solver.solve([-40.0, -40.0], [1.25, 1.24], start=working)):
        regulating, below = results
        assert regulating.vout == pytest.approx(0.2685119, abs=1e-6)
        assert below == ("out of regulation at -40 C and VDD = 1.24 V: the loop wants more current than the right "
                         "branch can carry at this supply")


def test_the_minimum_supply_sweep_stops_early_with_the_figure_of_the_full_sweep():
    solver = loop.sensor(WILSON, "ss_res_bcs")
    results = solver.solve([-40.0] * len(loop.VDDMIN_VDD) + [125.0] * len(loop.VDDMIN_VDD),
                           list(loop.VDDMIN_VDD) * 2)
    cold, hot = ([None if isinstance(result, str) else result.vout for result in half]
                 for half in (results[:len(loop.VDDMIN_VDD)], results[len(loop.VDDMIN_VDD):]))
    full = loop.minimum_supply(loop.VDDMIN_VDD, cold, hot)

    sweep = solver.supply_sweep()
    assert sweep.vddmin_v == full == 2.4
    assert len(sweep.vdd) < len(loop.VDDMIN_VDD) // 2
    assert sweep.vdd == loop.VDDMIN_VDD[:len(sweep.vdd)]
    assert sweep.cold == pytest.approx(cold[:len(sweep.vdd)], abs=1e-9)


def test_a_damaged_table_fails(tmp_path):
    source = pathlib.Path(loop.TABLES) / loop.KIT
    copy = tmp_path / loop.KIT
    shutil.copytree(source, copy)
    damaged = copy / "sg13_hv_nmos_w4_l5_ng1" / "tt.npz"
    damaged.write_bytes(damaged.read_bytes()[:1000])
    with pytest.raises(TableError, match="tt.npz: not a readable table"):
        loop.sensor(DESIGN, "tt", tables=tmp_path)


# The scan for the on state

P, N, NAN = 1.0, -1.0, math.nan


@pytest.mark.parametrize("residual, state, expected", [
    ((P, P, N, N, P, N, NAN), (loop.ON,) * 6 + (loop.ABOVE,), (2, 4, None)),
    ((P, N, P, P, N, N, N), (loop.ON,) * 7, (2, 3, None)),
    ((NAN, P, N, P, NAN), (loop.BELOW, loop.ON, loop.ON, loop.ON, loop.OUTSIDE), (1, 1, 3)),
    ((NAN, P, P, NAN), (loop.BELOW, loop.ON, loop.ON, loop.ABOVE), (0, None, 2)),
    ((P, P, NAN, P, N), (loop.ON, loop.ON, loop.OUTSIDE, loop.ON, loop.ON), (1, 3, None)),
    ((N, N, N), (loop.ON,) * 3, (0, None, None)),
    ((NAN, NAN, NAN), (loop.BELOW, loop.ABOVE, loop.ABOVE), (0, None, None)),
])
def test_the_scan_takes_the_highest_stable_crossing_or_the_edge_above_it(residual, state, expected):
    assert loop._look(numpy.array(residual), numpy.array(state)) == expected


# Device tables read many at a time

@pytest.mark.parametrize("terminal", ["drain", "source", "bulk"])
def test_the_characteristic_gives_the_table_current(terminal):
    solver = loop.sensor(DESIGN, "tt")
    characteristic = solver.devices["M2"].characteristic
    table = Table.load(characteristic.path)
    vgs = numpy.array([0.0, 0.3125, 0.7, 1.234, 3.6, 2.0, 0.55, 1.1, 0.01, 0.05])
    vds = numpy.array([0.005, 0.003, 1.0, 3.6, 0.2, 0.0771, 2.2, 0.9, 0.0, 0.012])
    vsb = numpy.array([0.0, 0.1, 2.4, 0.5, 1.7, 0.0, 1.15, 0.0, 0.3, 2.1])
    temperatures = numpy.array([-40.0, 125.0, 27.0, 3.3, 47.5, 111.0, -38.0, 125.0, 60.0, 118.0])
    expected = [table.current(*bias, terminal=terminal) for bias in zip(vgs, vds, vsb, temperatures)]
    currents = characteristic.current(vgs, vds, vsb, temperatures, terminal=terminal)
    assert currents == pytest.approx(expected, rel=1e-9, abs=1e-30)
    if terminal != "source":
        logs = characteristic.log_current(vgs, vds, vsb, temperatures, terminal=terminal)
        assert numpy.exp(logs) == pytest.approx(expected, rel=1e-12)
    else:
        # The last bias is leakage at a high VSB, where more leaves the source junction than the channel carries
        assert currents[-1] < 0


def test_the_characteristic_has_no_logarithm_of_the_source_current():
    characteristic = loop.sensor(DESIGN, "tt").devices["M2"].characteristic
    with pytest.raises(TableError, match="the terminal 'source' has no logarithm; read drain or bulk"):
        characteristic.log_current(1.0, 1.0, 0.0, 27.0, terminal="source")


def test_below_vgs_zero_the_current_goes_on_with_the_first_cell():
    characteristic = loop.sensor(DESIGN, "tt").devices["MS1"].characteristic

    def at(vgs):
        return float(characteristic.log_current(vgs, 1.8, 0.0, 27.0, extend=True))

    slope = (at(0.025) - at(0.0)) / 0.025
    assert slope > 10
    assert at(-0.5) == pytest.approx(at(0.0) - 0.5 * slope, rel=1e-12)
    with pytest.raises(TableError, match="VGS = -0.5 V is outside the table"):
        characteristic.log_current(-0.5, 1.8, 0.0, 27.0)


def test_below_vgs_zero_the_bulk_current_goes_on_the_same_way_and_the_source_current_follows():
    characteristic = loop.sensor(DESIGN, "tt").devices["MS1"].characteristic

    def at(vgs, terminal):
        return float(characteristic.log_current(vgs, 1.8, 0.0, 27.0, extend=True, terminal=terminal))

    slope = max((at(0.025, "bulk") - at(0.0, "bulk")) / 0.025, 0.0)
    assert at(-0.5, "bulk") == pytest.approx(at(0.0, "bulk") - 0.5 * slope, rel=1e-12)
    source = characteristic.current(-0.5, 1.8, 0.0, 27.0, extend=True, terminal="source")
    assert source == pytest.approx(math.exp(at(-0.5, "drain")) - math.exp(at(-0.5, "bulk")), rel=1e-9)


def test_below_vgs_zero_a_first_cell_tilted_by_interpolation_is_held_flat():
    # At VSB = 1.4 V the current near VGS = 0 is leakage, and between the table's nodes the first cell falls
    characteristic = loop.sensor(DESIGN, "tt").devices["MS1"].characteristic

    def at(vgs):
        return float(characteristic.log_current(vgs, 1.8, 1.4, 27.0, extend=True))

    assert at(0.025) < at(0.0)
    assert at(-0.5) == at(-0.1) == at(0.0)


@pytest.mark.parametrize("bias, name", [((3.61, 1.0, 0.0, 27.0), "VGS"), ((1.0, 3.61, 0.0, 27.0), "VDS"),
                                        ((1.0, -0.001, 0.0, 27.0), "VDS"), ((1.0, 1.0, 2.41, 27.0), "VSB"),
                                        ((1.0, 1.0, 0.0, 125.5), "temperature"),
                                        ((math.nan, 1.0, 0.0, 27.0), "VGS")])
def test_a_bias_outside_the_table_fails(bias, name):
    characteristic = loop.sensor(DESIGN, "tt").devices["M2"].characteristic
    with pytest.raises(TableError, match=f"{name} = .* is outside the table"):
        characteristic.log_current(*bias)


# Measurement functions

# A line of -1.5 mV/C with 2e-7 V/C^2 about the middle of the sweep. The parabola is even about 42.5 C, so the
# least-squares slope is the line's. Its mean over the 67 points is 2337.5 C^2 times c, so the largest distance
# is at the ends, (82.5^2 - 2337.5)·c = 4468.75·c = 0.89375 mV, or 0.89375/247.5 = 0.361111 % of the span.
SLOPE_V_C = -1.5e-3
CURVE_V_C2 = 2e-7


def parabola(slope):
    temperatures = numpy.array(loop.SWEEP_C)
    return temperatures, 0.7 + slope * temperatures + CURVE_V_C2 * (temperatures - 42.5) ** 2


@pytest.mark.parametrize("slope", [SLOPE_V_C, -SLOPE_V_C])
def test_least_squares_of_a_line_with_a_parabola(slope):
    line = loop.least_squares(*parabola(slope))
    assert line.slope == pytest.approx(slope, rel=1e-9)
    assert line.slope_mv_c == pytest.approx(1.5, rel=1e-9)
    assert line.nonlinearity_pct == pytest.approx(100 * 4468.75 * CURVE_V_C2 / (1.5e-3 * 165), rel=1e-9)
    assert line.nonlinearity_pct == pytest.approx(0.361111, rel=1e-5)


# Bumps of 2 mV and 1 mV on the end points, in both orders. About 42.5 C the 67 points hold sum(u^2) = 156612.5 C^2,
# so the bumps tilt the line by 82.5·(last - first)/156612.5 and lift it by 3 mV/67. The larger bump is left
# 2 mV - 3/67 mV - 82.5^2/156612.5 mV = 65/34 mV above the line.
@pytest.mark.parametrize("first, last", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_the_nonlinearity_is_the_largest_distance_at_either_end(first, last):
    temperatures = numpy.array(loop.SWEEP_C)
    vout = 0.7 + SLOPE_V_C * temperatures
    vout[0] += first
    vout[-1] += last
    slope = SLOPE_V_C + 82.5 * (last - first) / 156612.5

    line = loop.least_squares(temperatures, vout)
    assert line.slope == pytest.approx(slope, rel=1e-9)
    assert line.nonlinearity_pct == pytest.approx(100 * 65 / 34 * 1e-3 / (abs(slope) * 165), rel=1e-9)


@pytest.mark.parametrize("temperatures, vout, message", [
    ([-40.0, 42.5, math.nan], [0.7, 0.6, 0.5], "not a finite number"),
    ([-40.0, 42.5, 125.0], [0.7, math.nan, 0.5], "not a finite number"),
    ([-40.0, 125.0], [0.7, 0.5], "2 temperatures were given, but at least 3"),
    ([-40.0, 125.0, 42.5], [0.7, 0.5, 0.6], "rise strictly"),
    ([-40.0, 42.5, 42.5], [0.7, 0.6, 0.5], "rise strictly"),
    ([-40.0, 42.5, 125.0], [0.7, 0.6, 0.5, 0.4], "3 temperatures but 4 VOUT values were given"),
    ([-40.0, 42.5, 125.0], [0.6, 0.6, 0.6], "no slope"),
    ("-40 42.5 125", [0.7, 0.6, 0.5], "not a text"),
    ([-40.0, 42.5, 125.0], None, "not NoneType"),
])
def test_least_squares_of_garbled_input_fails(temperatures, vout, message):
    with pytest.raises(MethodError, match=message):
        loop.least_squares(temperatures, vout)


SUPPLIES = (2.7, 2.75, 2.8, 2.85)


@pytest.mark.parametrize("vout, worst", [
    ((0.6, 0.6004, 0.6006, 0.6007), 8e-3),
    ((0.6, 0.6001, 0.6003, 0.6007), 8e-3),
    ((0.6, 0.6002, 0.5996, 0.5997), 12e-3),
    ((0.6, 0.5998, 0.6004, 0.6005), 12e-3),
])
def test_line_sensitivity_takes_the_steepest_step(vout, worst):
    assert loop.line_sensitivity(SUPPLIES, vout, 0.6) == pytest.approx(100 * worst / 0.6, rel=1e-6)


@pytest.mark.parametrize("supplies, vout, reference, message", [
    (SUPPLIES, (0.6, math.nan, 0.6, 0.6), 0.6, "not a finite number"),
    ((2.7,), (0.6,), 0.6, "1 supplies were given, but at least 2"),
    ((2.7, 2.8, 2.75, 2.85), (0.6, 0.6, 0.6, 0.6), 0.6, "rise strictly"),
    (SUPPLIES, (0.6, 0.6, 0.6), 0.6, "4 supplies but 3 VOUT values were given"),
    (SUPPLIES, (0.6, 0.6, 0.6, 0.6), 0.0, "must be positive"),
    (SUPPLIES, (0.6, 0.6, 0.6, 0.6), math.inf, "reference VOUT must be a finite number"),
])
def test_line_sensitivity_of_garbled_input_fails(supplies, vout, reference, message):
    with pytest.raises(MethodError, match=message):
        loop.line_sensitivity(supplies, vout, reference)


def supply_curves(ratios):
    """VOUT at -40 and 125 C whose slope is -1 mV/C times each ratio, at 3.3 V and below in 0.1 V steps."""
    supplies = tuple(round(3.3 - 0.1 * step, 1) for step in range(len(ratios)))
    cold = tuple(None if ratio is None else 0.8 for ratio in ratios)
    hot = tuple(None if ratio is None else 0.8 - 0.165 * ratio for ratio in ratios)
    return supplies, cold, hot


@pytest.mark.parametrize("ratios, lowest", [
    ((1.0, 1.0199, 0.9801, 1.0201), 3.1),
    ((1.0, 1.0199, 0.9799, 1.0), 3.2),
    ((1.0, 1.0201, 1.0, 1.0), 3.3),
    ((1.0, 1.0, None, 1.0), 3.2),
    ((1.0, 1.0, 1.0, 1.0), 3.0),
])
def test_minimum_supply_is_the_lowest_of_an_unbroken_run(ratios, lowest):
    supplies, cold, hot = supply_curves(ratios)
    assert loop.minimum_supply(supplies, cold, hot) == lowest
    assert loop.minimum_supply(supplies[::-1], cold[::-1], hot[::-1]) == lowest


@pytest.mark.parametrize("ratios, change, message", [
    ((1.0, 1.0), lambda s, c, h: (s, (0.8, math.nan), h), "not a finite number"),
    ((1.0,), lambda s, c, h: (s, c, h), "at least 2"),
    ((1.0, 1.0, 1.0), lambda s, c, h: ((3.3, 3.2, 3.2), c, h), "differ"),
    ((1.0, 1.0), lambda s, c, h: (s, c[:1], h), "one value or None for each"),
    ((1.0, 1.0), lambda s, c, h: ((3.2, 3.1), c, h), "reference supply of 3.3 V"),
    ((None, 1.0), lambda s, c, h: (s, c, h), "no operating state at the reference"),
    ((0.0, 1.0), lambda s, c, h: (s, c, h), "slope at 3.3 V is zero"),
    ((1.0, 1.0), lambda s, c, h: (s, None, h), "one value or None for each"),
])
def test_minimum_supply_of_garbled_input_fails(ratios, change, message):
    with pytest.raises(MethodError, match=message):
        loop.minimum_supply(*change(*supply_curves(ratios)))


# Errors

def test_an_unknown_corner_fails():
    with pytest.raises(MethodError, match="unknown corner 'xx_res_bcs'"):
        loop.widlar_peaking(DESIGN, "xx_res_bcs", 27.0)


def test_a_missing_table_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no such tables folder; make tables"):
        loop.widlar_peaking(DESIGN, "tt", 27.0, tables=tmp_path / "none")


def test_a_table_folder_without_the_design_units_fails(tmp_path):
    source = pathlib.Path(loop.TABLES) / loop.KIT / "sg13_hv_nmos_w4_l5_ng1"
    shutil.copytree(source, tmp_path / loop.KIT / source.name)
    with pytest.raises(TableError, match="no table for sg13_hv_pmos .* make tables"):
        loop.widlar_peaking(DESIGN, "tt", 27.0, tables=tmp_path)


@pytest.mark.parametrize("predictor, path, message", [
    (loop.widlar_peaking, WILSON, "holds the wilson_widlar sensor, not widlar_peaking"),
    (loop.wilson_widlar, DESIGN, "holds the widlar_peaking sensor, not wilson_widlar"),
])
def test_a_design_of_the_other_cell_fails(predictor, path, message):
    with pytest.raises(MethodError, match=message):
        predictor(path, "tt", 27.0)


@pytest.mark.parametrize("resistances, message", [
    ({"R1": -3.0e5}, "resistance of R1 must be a positive number"),
    ({"R4": 0.0}, "resistance of R4 must be a positive number"),
    ({"R1": math.nan}, "resistance of R1 must be a positive number"),
    ({"R1": "300k"}, "resistance of R1 must be a positive number"),
    ({"R2": 3.0e5}, "'R2' is no resistor of widlar_peaking"),
])
def test_a_wrong_resistor_override_fails(resistances, message):
    with pytest.raises(MethodError, match=message):
        loop.widlar_peaking(DESIGN, "tt", 27.0, resistances=resistances)


@pytest.mark.parametrize("temperature, vdd, message", [
    (125.5, 3.3, "temperature = 125.5 C is outside the tables"),
    (-40.5, 3.3, "temperature = -40.5 C is outside the tables"),
    (27.0, 3.61, "VDD = 3.61 V is outside the tables"),
    (27.0, 0.0, "VDD must be positive"),
    (math.nan, 3.3, "temperature must be a finite number"),
])
def test_a_temperature_or_supply_outside_the_tables_fails(temperature, vdd, message):
    with pytest.raises(MethodError, match=message):
        loop.widlar_peaking(DESIGN, "tt", temperature, vdd)


def test_a_supply_far_too_low_has_no_on_state():
    with pytest.raises(MethodError, match="no on state at 27 C and VDD = 0.05 V"):
        loop.widlar_peaking(DESIGN, "tt", 27.0, 0.05)


def test_an_on_state_beyond_the_tables_fails():
    # Without the peaking resistor the upper mirror gains 3, and node A runs up past the tables' 2.4 V of VSB
    with pytest.raises(MethodError, match="lies where a bias of the loop leaves the tables"):
        loop.widlar_peaking(DESIGN, "tt", 27.0, resistances={"R4": 1.0})

import pathlib

import numpy
import pytest

from lazslope import design as designs
from lazslope import schematic
from lazslope.fit import data as device_data
from lazslope.method import loop
from lazslope.sizing import area, resistors, search, spaces, startup

DESIGN = pathlib.Path("designs/widlar_peaking.toml")
VOUT_V = 2e-3
SLOPE = 0.05
CURRENT = 0.05
AREA = 0.10


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return schematic.sweep(DESIGN, loop.CORNERS, tmp_path_factory.mktemp("sized"))


@pytest.mark.parametrize("corner", loop.CORNERS)
def test_the_loop_predictor_against_the_schematic_sweeps(swept, corner):
    measured = swept[corner]
    assert isinstance(measured, schematic.Figures), measured
    predicted = loop.temperature_sweep(DESIGN, corner)
    worst = numpy.abs(numpy.array(predicted.vout) - numpy.array(measured.vout)).max()
    assert worst <= VOUT_V, f"VOUT is {1e3 * worst:.3f} mV off at {corner}"
    assert predicted.slope_mv_c == pytest.approx(measured.slope_mv_c, rel=SLOPE)


def test_the_supply_current_at_tt_against_a_hand_calculation(swept, tmp_path):
    # idd = I2 + I1 + the pull-up's current, with I2 = VOUT/R1 from the drawn strips at 27 C, I1 from the sweep's
    # M1 between 25 and 27.5 C, and the pull-up's current from its own operating point
    measured = swept["tt"]
    read = designs.read(DESIGN)
    r1 = resistors.drawn(device_data.load(loop.COEFFICIENTS), read.resistors["R1"])
    i2 = measured.vout27_v / r1
    i1 = numpy.interp(27.0, measured.temperatures_c, measured.i1)
    _, currents = startup.pullup_series(tmp_path, workers=2)
    pulled = currents[read.devices["MS3"].unit.series]["tt"]
    assert 1e6 * (i2 + i1 + pulled) == pytest.approx(measured.idd_ua, rel=CURRENT)


def test_the_committed_design_is_its_candidate_solved_again():
    # The first comment line names the candidate, whose R1 and R4 solved again must give the same strips
    read = designs.read(DESIGN)
    line = DESIGN.read_text().splitlines()[1]
    space = spaces.SPACES["widlar_peaking"]
    candidate = next(item for item in space.candidates() if f"Candidate: {item.name}." == line[2:])
    solved = search.solve(candidate, space, read.devices["MS3"].unit.series, loop.TABLES, loop.COEFFICIENTS)
    assert solved.reason is None
    assert solved.design.resistors == read.resistors
    assert {name: device for name, device in solved.design.devices.items() if name != "MS2"} == {
        name: device for name, device in read.devices.items() if name != "MS2"}


def estimate_of(cell):
    """The sizing's area estimate of one drawn cell of the committed design."""
    read = designs.read(DESIGN)
    if cell in designs.ARRAYS:
        return area.array_area(read.array(cell), "pmos" in cell)
    _, kind, names = designs.REGIONS[cell]
    if kind == "resistor":
        return area.resistor_area(read.resistors[names[0]])
    return area.startup_area([read.devices[name] for name in names])


@pytest.mark.parametrize("cell", [*designs.ARRAYS, *designs.REGIONS])
def test_the_area_estimate_of_a_cell_against_its_drawing(cell, tmp_path):
    import klayout.db as db

    from lazslope import cli

    assert cli.main(["layout", cell, "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    box = layout.top_cell().dbbox()
    drawn = box.width() * box.height()

    # The regions' estimates are fitted to their drawings, so they may equal them to the rounding of the arithmetic
    assert drawn * (1 - 1e-9) <= estimate_of(cell) <= drawn * (1 + AREA)


def test_the_peaking_mirror_alone_gives_the_predictors_ratio(tmp_path):
    # M3 and M4 of their array with R4 between D and E, fed the loop predictor's I2 at tt and 27 C into E, and
    # M4's drain held at that state's node A
    from lazslope.fit import kit as kits
    from lazslope.fit import ngspice

    point = loop.widlar_peaking(DESIGN, "tt", 27.0)
    read = designs.read(DESIGN)
    r4 = read.resistors["R4"]
    nodes = ["D", *(f"R4_{index}" for index in range(1, r4.strips)), "E"]
    kit = kits.kit()
    deck = "\n".join([
        "* peaking mirror alone", *kit.libraries(mos="tt", resistor="typ"),
        f".include {pathlib.Path('cells/wp_pmos_mirror.spice').resolve()}",
        "XPMOS D E VDD A D VDD VDD wp_pmos_mirror",
        *(f"XR4_{index + 1} {nodes[index]} {nodes[index + 1]} 0 {r4.model} w={r4.width_um:g}u l={r4.length_um:g}u"
          for index in range(r4.strips)),
        f"I2 E 0 dc {point.i2:.9g}", f"VA A 0 dc {point.nodes['A']:.9g}", "VDD VDD 0 dc 3.3",
        ".option abstol=1e-16", ".control", ngspice.NO_TRANSIENT, "set numdgt=10", "option temp=27", "op",
        "let i4 = i(VA)", "print i4", ".endc", ".end"]) + "\n"
    [output] = ngspice.run([ngspice.Job("peaking mirror", deck)], kit, tmp_path / "run", workers=1)
    found = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("i4 = ")]
    assert len(found) == 1, output[-2000:]
    assert point.i2 / found[0] == pytest.approx(point.i2 / point.currents["M4"], rel=0.05)

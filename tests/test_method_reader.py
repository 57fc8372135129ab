import dataclasses
import math
import pathlib

import numpy
import pytest

from lazslope.fit.tables import Table, TableError
from lazslope.method import MethodError, loop, reader

DESIGN = pathlib.Path("tests/cases/method/provisional_widlar_peaking.toml")


@pytest.fixture(scope="module")
def tables():
    sensor = loop.sensor(DESIGN, "tt")
    return sensor.tables, sensor.devices["M2"].characteristic


def read(tables, vgs, vds, vsb, temperature, terminal=0, flags=0):
    count = len(vgs)
    return tables.read(numpy.zeros(count), numpy.full(count, terminal), numpy.full(count, flags), vgs, vds, vsb,
                       temperature)


# Gradients against central differences, away from the kinks at the first VDS node and at VGS = 0
@pytest.mark.parametrize("terminal, flags", [(0, 0), (1, 0), (0, reader.EXTEND), (1, reader.EXTEND)])
def test_the_gradient_is_the_derivative_of_the_value(tables, terminal, flags):
    tables, _ = tables
    generator = numpy.random.default_rng(7)
    count = 40
    low = -0.6 if flags else 0.1
    high = -0.05 if flags else 3.0
    vgs = generator.uniform(low, high, count)
    vds = generator.uniform(0.02, 3.0, count)
    vsb = generator.uniform(0.05, 2.0, count)
    temperature = generator.uniform(-38.0, 123.0, count)
    _, gradients, outside = read(tables, vgs, vds, vsb, temperature, terminal, flags)
    assert not outside.any()
    step = 1e-6
    for axis in range(3):
        biases = [vgs, vds, vsb]
        up = [value + step * (position == axis) for position, value in enumerate(biases)]
        down = [value - step * (position == axis) for position, value in enumerate(biases)]
        difference = (read(tables, *up, temperature, terminal, flags)[0]
                      - read(tables, *down, temperature, terminal, flags)[0]) / (2 * step)
        assert gradients[:, axis] == pytest.approx(difference, rel=1e-4, abs=1e-4)


def test_below_the_first_vds_the_current_falls_with_vds(tables):
    tables, _ = tables
    values, gradients, _ = read(tables, numpy.array([1.0, 1.0]), numpy.array([0.0025, 0.005]), numpy.zeros(2),
                                numpy.full(2, 27.0))
    assert values[0] == pytest.approx(values[1] + math.log(0.5), rel=1e-12)
    assert gradients[0, 1] == pytest.approx(1 / 0.0025, rel=1e-12)


def test_a_row_outside_its_table_is_marked(tables):
    tables, _ = tables
    vgs = numpy.array([1.0, 3.61, 1.0, 1.0, 1.0, 1.0, math.nan])
    vds = numpy.array([1.0, 1.0, -0.001, 3.61, 1.0, 1.0, 1.0])
    vsb = numpy.array([0.0, 0.0, 0.0, 0.0, 2.41, 0.0, 0.0])
    temperature = numpy.array([27.0, 27.0, 27.0, 27.0, 27.0, 125.5, 27.0])
    _, _, outside = read(tables, vgs, vds, vsb, temperature)
    assert list(outside) == [False, True, True, True, True, True, True]


def test_rows_of_unequal_lengths_or_an_unknown_table_fail(tables):
    tables, _ = tables
    with pytest.raises(TableError, match="a read of 2 rows was given arrays of other lengths"):
        tables.read(numpy.zeros(2), numpy.zeros(2), numpy.zeros(2), numpy.ones(2), numpy.ones(1), numpy.zeros(2),
                    numpy.full(2, 27.0))
    with pytest.raises(TableError, match="names a table outside the 3 it holds"):
        tables.read(numpy.array([3]), numpy.zeros(1), numpy.zeros(1), numpy.ones(1), numpy.ones(1), numpy.zeros(1),
                    numpy.full(1, 27.0))


def test_tables_with_other_axes_cannot_be_read_together(tables):
    _, characteristic = tables
    table = Table.load(characteristic.path)
    shorter = dataclasses.replace(table, vgs=table.vgs[:-1], currents=table.currents[:-1],
                                  bulk_currents=table.bulk_currents[:-1])
    with pytest.raises(TableError, match="its axes differ from those of"):
        reader.Tables([characteristic, reader.Characteristic(shorter)])


def test_a_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(reader, "LIBRARY", tmp_path / "none.so")
    monkeypatch.setattr(reader, "_library", None)
    with pytest.raises(TableError, match="none.so: the interpolation library is not built; make library builds it"):
        reader.library()


# Root searches in the library

def bisection(function, low, high, steps=200):
    """A plain bisection of a rising function, as the second source of the library's roots."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def test_the_library_finds_the_roots_of_a_bisection_along_a_line(tables):
    tables, _ = tables
    count = 6
    temperature = numpy.linspace(-40.0, 125.0, count)
    base = numpy.column_stack([numpy.zeros(count), numpy.zeros(count), numpy.linspace(0.0, 1.0, count)])
    direction = numpy.tile([1.0, 1.0, 0.0], (count, 1))
    target = numpy.log(numpy.geomspace(1e-12, 1e-5, count))
    roots, levels, states = tables.solve(numpy.zeros(count), numpy.zeros(count), numpy.zeros(count), base,
                                         direction, temperature, target, numpy.zeros(count), numpy.full(count, 3.0),
                                         loop.STEPS, loop.RESIDUAL, loop.WIDTH)
    assert list(states) == [0] * count
    for row in range(count):
        def diode(v):
            bias = [numpy.array([value]) for value in (v, v, base[row, 2], temperature[row])]
            return read(tables, *bias)[0][0] - target[row]

        assert roots[row] == pytest.approx(bisection(diode, 0.0, 3.0), abs=1e-9)
        bulk = read(tables, *(numpy.array([value]) for value in (roots[row], roots[row], base[row, 2],
                                                                 temperature[row])), terminal=1)[0][0]
        assert levels[row] == pytest.approx([target[row], bulk], abs=1e-9)


def test_the_library_marks_roots_outside_the_bracket_lost_ones_and_unsettled_ones(tables):
    tables, _ = tables
    base = numpy.zeros((4, 3))
    base[2, 2] = 5.0
    direction = numpy.tile([1.0, 1.0, 0.0], (4, 1))
    target = numpy.log([1e-30, 1.0, 1e-9, 1e-9])
    roots, _, states = tables.solve(numpy.zeros(4), numpy.zeros(4), numpy.zeros(4), base, direction,
                                    numpy.full(4, 27.0), target, numpy.full(4, 0.1), numpy.full(4, 3.0), 2,
                                    loop.RESIDUAL, loop.WIDTH)
    assert list(states) == [reader.ROOT_BELOW, reader.ROOT_ABOVE, reader.LOST, reader.UNSETTLED]
    assert numpy.isnan(roots).all()


def test_a_search_of_garbled_rows_fails(tables):
    tables, _ = tables
    with pytest.raises(TableError, match="a search of 2 rows was given base of the shape \\(3,\\)"):
        tables.solve(numpy.zeros(2), numpy.zeros(2), numpy.zeros(2), numpy.zeros(3), numpy.ones((2, 3)),
                     numpy.full(2, 27.0), numpy.zeros(2), numpy.zeros(2), numpy.ones(2), loop.STEPS, loop.RESIDUAL,
                     loop.WIDTH)
    with pytest.raises(TableError, match="a search names a table outside the 3 it holds"):
        tables.degenerate(numpy.array([5]), numpy.zeros(1), numpy.zeros((1, 3)), numpy.ones((1, 3)), [27.0], [0.0],
                          [0.0], [1.0], loop.STEPS, loop.RESIDUAL, loop.WIDTH)


def test_a_search_that_runs_out_of_steps_fails(monkeypatch):
    monkeypatch.setattr(loop, "STEPS", 2)
    with pytest.raises(MethodError, match="did not converge in 2 steps"):
        loop.widlar_peaking(DESIGN, "tt", 27.0)


def test_the_balance_of_two_devices_meets_a_bisection(tables):
    # A sense device at VGS = 0.9 V to VSS against a device with VGS = 3.3 V to VDD, both with their VDS on the
    # node between them
    tables, _ = tables
    vdd, temperature, target = 3.3, 27.0, math.log(2.0)
    base = numpy.array([[[0.9, 0.0, 0.0]], [[vdd, 0.0, 0.0]]])
    direction = numpy.tile([0.0, 1.0, 0.0], (2, 1, 1))
    high = math.log((vdd - 1e-9) / 1e-9)
    roots, states = tables.balance(numpy.zeros((2, 1)), numpy.zeros((2, 1)), numpy.zeros((2, 1)), base, direction,
                                   [vdd], [temperature], [target], [-high], [high], loop.STEPS, loop.RESIDUAL,
                                   loop.WIDTH)
    assert states[0] == 0

    def difference(node):
        pulled = read(tables, numpy.array([0.9]), numpy.array([node]), numpy.zeros(1), numpy.array([temperature]))
        pushed = read(tables, numpy.array([vdd]), numpy.array([vdd - node]), numpy.zeros(1),
                      numpy.array([temperature]))
        return pulled[0][0] - pushed[0][0] - target

    node = vdd / (1 + math.exp(-roots[0]))
    assert node == pytest.approx(bisection(difference, 1e-9, vdd - 1e-9), abs=1e-9)


def test_the_drop_of_a_degenerated_source_meets_a_bisection(tables):
    # A device with VGS = 1.2 V and VDS = 2 V before the drop x, which is also its VSB, on 1 MOhm
    tables, _ = tables
    resistance, temperature = 1e6, 27.0
    roots, states = tables.degenerate(numpy.zeros(1), numpy.zeros(1), numpy.array([[1.2, 2.0, 0.0]]),
                                      numpy.array([[-1.0, -1.0, 1.0]]), [temperature], [math.log(resistance)],
                                      [math.log(1e-12)], [math.log(1.2)], loop.STEPS, loop.RESIDUAL, loop.WIDTH)
    assert states[0] == 0

    def excess(x):
        bias = [numpy.array([value]) for value in (1.2 - x, 2.0 - x, x, temperature)]
        source = math.exp(read(tables, *bias)[0][0]) - math.exp(read(tables, *bias, terminal=1)[0][0])
        return x / resistance - source

    assert math.exp(roots[0]) == pytest.approx(bisection(excess, 1e-12, 1.2), rel=1e-9)

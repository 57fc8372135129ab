import dataclasses
import math
import pathlib

import numpy
import pytest

from lazslope.fit.tables import Table, TableError
from lazslope.method import MethodError, loop, reader

DESIGN = pathlib.Path("designs/widlar_peaking.toml")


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


# Root searches along a line of biases, in the library and in Python

def test_the_library_finds_the_roots_that_the_python_search_finds(tables):
    tables, _ = tables
    count = 6
    temperature = numpy.linspace(-40.0, 125.0, count)
    base = numpy.column_stack([numpy.zeros(count), numpy.zeros(count), numpy.linspace(0.0, 1.0, count)])
    direction = numpy.tile([1.0, 1.0, 0.0], (count, 1))
    target = numpy.log(numpy.geomspace(1e-12, 1e-5, count))
    roots, states = tables.solve(numpy.zeros(count), numpy.zeros(count), numpy.zeros(count), base, direction,
                                 temperature, target, numpy.zeros(count), numpy.full(count, 3.0), loop.STEPS,
                                 loop.RESIDUAL, loop.WIDTH)
    assert list(states) == [0] * count

    def diode(v, which):
        values, gradients, _ = read(tables, v, v, base[which, 2], temperature[which])
        return values - target[which], gradients[:, 0] + gradients[:, 1]

    expected, under, over = loop._root(diode, 0.0, 3.0, numpy.ones(count, dtype=bool), "a diode")
    assert roots == pytest.approx(expected, abs=1e-9)
    assert not under.any() and not over.any()


def test_the_library_marks_roots_outside_the_bracket_and_lost_ones(tables):
    tables, _ = tables
    base = numpy.zeros((3, 3))
    base[2, 2] = 5.0
    direction = numpy.tile([1.0, 1.0, 0.0], (3, 1))
    target = numpy.log([1e-30, 1.0, 1e-9])
    roots, states = tables.solve(numpy.zeros(3), numpy.zeros(3), numpy.zeros(3), base, direction, numpy.full(3, 27.0),
                                 target, numpy.full(3, 0.1), numpy.full(3, 3.0), loop.STEPS, loop.RESIDUAL,
                                 loop.WIDTH)
    assert list(states) == [reader.ROOT_BELOW, reader.ROOT_ABOVE, reader.LOST]
    assert numpy.isnan(roots).all()


def test_a_search_that_runs_out_of_steps_fails(monkeypatch):
    def slow(x, which):
        return numpy.tanh(x - 0.3), numpy.full(len(x), numpy.nan)

    monkeypatch.setattr(loop, "STEPS", 3)
    with pytest.raises(MethodError, match="the search for a slow root did not converge in 3 steps"):
        loop._root(slow, 0.0, 1.0, numpy.ones(1, dtype=bool), "a slow root")


def test_the_python_search_marks_roots_outside_the_bracket_and_lost_ones():
    def rising(x, which):
        shift = numpy.array([-1.0, 5.0, 0.5, math.nan])[which]
        return x - shift, numpy.ones(len(x))

    roots, under, over = loop._root(rising, 0.0, 1.0, numpy.ones(4, dtype=bool), "a line")
    assert list(under) == [True, False, False, False]
    assert list(over) == [False, True, False, False]
    assert numpy.isnan(roots[[0, 1, 3]]).all() and roots[2] == pytest.approx(0.5, abs=1e-12)


def test_the_python_search_stops_on_the_width_in_its_own_unit(monkeypatch):
    # A residual that rounding holds at 3e-9 never reaches RESIDUAL, so the search must stop on the width. For a
    # logarithm of volts that is WIDTH volts, which ten steps reach, and not WIDTH in the logarithm, which they
    # do not
    def noisy(w, which):
        return numpy.where(numpy.abs(w + 19.6) < 1e-6, 3e-9, w + 19.6), numpy.ones(len(w))

    monkeypatch.setattr(loop, "STEPS", 10)
    roots, _, _ = loop._root(noisy, -30.0, 0.0, numpy.ones(1, dtype=bool), "a drop",
                             unit=lambda w: numpy.maximum(numpy.exp(-w), 1))
    assert roots[0] == pytest.approx(-19.6, abs=1e-6)
    with pytest.raises(MethodError, match="the search for a drop did not converge in 10 steps"):
        loop._root(noisy, -30.0, 0.0, numpy.ones(1, dtype=bool), "a drop")

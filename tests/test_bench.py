import ctypes
import math
import os
import pathlib
import re
import shutil

import numpy
import pytest

from lazslope import bench, cli
from lazslope.fit import kit as kits
from lazslope.fit.tables import TableError
from lazslope.method import MethodError, loop

DESIGN = "tests/cases/method/provisional_widlar_peaking.toml"

# A divider on the supply, so that every sweep of the bench runs in a few milliseconds
DIVIDER = ["* bench test divider", "VDD vdd 0 dc 3.3", "R1 vdd vout 1k", "R2 vout 0 1k", ".end"]


# Arithmetic of the tables

@pytest.mark.parametrize("times, middle", [((0.3, 0.1, 0.2), 0.2), ((0.1, 0.2, 0.3), 0.2), ((0.4, 0.1), 0.25),
                                           ((0.1, 0.4), 0.25), ((0.0, 0.0), 0.0)])
def test_the_median_of_unequal_times_in_either_order(times, middle):
    assert bench.median(times) == pytest.approx(middle, rel=1e-12)


@pytest.mark.parametrize("times, message", [
    ((), "no time was taken"),
    ((0.1, -1e-9), "zero or more, not -1e-09"),
    ((0.1, math.nan), "finite number of seconds"),
    ((0.1, None), "finite number of seconds"),
])
def test_a_garbled_time_has_no_median(times, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.median(times)


@pytest.mark.parametrize("predictor, ngspice, expected", [(0.3, 0.1, 3.0), (0.1, 0.3, 1 / 3), (1e-9, 0.1, 1e-8)])
def test_the_ratio_is_the_predictor_over_ngspice(predictor, ngspice, expected):
    assert bench.ratio(predictor, ngspice) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("predictor, ngspice, message", [
    (0.0, 0.1, "the predictor time is zero"),
    (0.1, 0.0, "the ngspice time is zero"),
    (None, 0.1, "the predictor time is missing"),
    (0.1, None, "the ngspice time is missing"),
    (-0.1, 0.1, "the predictor time must be"),
])
def test_a_ratio_without_two_times_fails(predictor, ngspice, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.ratio(predictor, ngspice)


def test_the_distance_to_the_goal():
    # 1.5 s against 30 ms is 50 times ngspice's time, 500 times the goal of a tenth of it
    assert bench.to_goal(bench.ratio(1.5, 0.03)) == pytest.approx(500.0, rel=1e-12)
    assert bench.to_goal(0.05) == pytest.approx(0.5, rel=1e-12)
    assert bench.to_goal(bench.GOAL) == pytest.approx(1.0, rel=1e-12)


def test_table_reads_per_point():
    assert bench.reads_per_point(100, 236, 68) == 2.0
    assert bench.reads_per_point(100, 100, 1) == 0.0
    with pytest.raises(bench.BenchError, match="one point or more, not 0"):
        bench.reads_per_point(100, 236, 0)
    with pytest.raises(bench.BenchError, match="fell from 100 to 99"):
        bench.reads_per_point(100, 99, 68)


class Counted:
    def __init__(self, reads):
        self.reads = reads


@pytest.mark.parametrize("sensor, message", [
    (object(), "has no reads property"),
    (Counted(3.0), "must be a count, not 3.0"),
    (Counted(True), "must be a count, not True"),
    (Counted(-1), "must be a count, not -1"),
])
def test_a_sensor_without_a_count_of_reads_fails(sensor, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.reads_of(sensor)


@pytest.mark.parametrize("entries, expected", [
    ([(-3.0, "a"), (2.0, "b")], (-3.0, "a")),
    ([(2.0, "b"), (-3.0, "a")], (-3.0, "a")),
    ([(0.1, "a"), (0.2, "b"), (-0.15, "c")], (0.2, "b")),
    ([(2.0, "a"), (-2.0, "b")], (2.0, "a")),
])
def test_the_largest_difference_is_the_largest_magnitude(entries, expected):
    assert bench.largest(entries) == expected


def test_there_is_no_largest_of_nothing():
    with pytest.raises(bench.BenchError, match="no value"):
        bench.largest([])


def test_the_peak_memory_is_what_the_call_allocates():
    held = numpy.ones(4_000_000)
    peak = bench.peak_memory(lambda: numpy.ones(1_000_000).sum())
    assert 8e6 <= peak < 8.5e6
    assert held.sum() == 4e6


def test_the_sweeps_are_the_benches():
    sweeps = {sweep.name: sweep for sweep in bench.sweeps()}
    assert list(sweeps) == ["temperature", "line -40 C", "line 27 C", "line 125 C", "minimum supply"]
    assert [sweep.points for sweep in sweeps.values()] == [68, 19, 19, 19, 422]
    assert [analysis.commands for analysis in sweeps["temperature"].analyses] == [
        ("option temp=27", "op"), ("dc temp -40 125 2.5",)]
    assert sweeps["line 125 C"].analyses[0].commands == ("option temp=125", "dc vdd 2.7 3.6 0.05")
    assert [analysis.commands for analysis in sweeps["minimum supply"].analyses] == [
        ("option temp=-40", "dc vdd 3.3 1.2 -0.01"), ("option temp=125", "dc vdd 3.3 1.2 -0.01")]


def test_differences_are_the_predictor_minus_ngspice():
    found = bench.differences({"slope": 0.5, "vout27": 620.0, "line 27": 0.1},
                              {"slope": 0.4, "vout27": 623.0, "line 27": 0.12, "vddmin": 1.97})
    assert found["slope"] == pytest.approx(0.1, rel=1e-9)
    assert found["slope %"] == pytest.approx(25.0, rel=1e-9)
    assert found["vout27"] == pytest.approx(-3.0, rel=1e-9)
    assert found["line 27"] == pytest.approx(-0.02, rel=1e-9)
    assert "vddmin" not in found


# ngspice output

def vector(data, length=None, real=True):
    array = (ctypes.c_double * len(data))(*data)
    pointer = ctypes.cast(array, ctypes.POINTER(ctypes.c_double)) if real else None
    info = bench.VectorInfo(b"vout", 0, 0, pointer, None, len(data) if length is None else length)
    return ctypes.pointer(info), array


def test_a_vector_is_read_whole():
    info, held = vector([0.6, 0.61, 0.62])
    assert bench.values(info, "dc1.vout", 3) == [0.6, 0.61, 0.62]


@pytest.mark.parametrize("data, length, real, message", [
    ([0.6] * 18, None, True, "holds 18 points instead of 19"),
    ([0.6] * 20, None, True, "holds 20 points instead of 19"),
    ([0.6] * 19, -1, True, "holds -1 points instead of 19"),
    ([0.6] * 18 + [math.nan], None, True, "holds nan, which is not a finite number"),
    ([0.6] * 18 + [math.inf], None, True, "holds inf, which is not a finite number"),
    ([0.6] * 19, None, False, "holds no real values"),
])
def test_a_short_or_garbled_vector_fails(data, length, real, message):
    info, held = vector(data, length, real)
    with pytest.raises(bench.BenchError, match=message):
        bench.values(info, "dc1.vout", 19)


def test_a_missing_vector_fails():
    with pytest.raises(bench.BenchError, match="ngspice has no vector dc1.vout"):
        bench.values(ctypes.POINTER(bench.VectorInfo)(), "dc1.vout", 19)


@pytest.mark.parametrize("offset, passes", [(0.9e-9, True), (1.1e-9, False), (-1.1e-9, False)])
def test_the_sweep_of_ngspice_must_be_the_benches(offset, passes):
    found = list(loop.LINE_VDD)
    found[7] += offset
    if passes:
        bench.check_scale(found, loop.LINE_VDD, "dc1.v-sweep")
    else:
        with pytest.raises(bench.BenchError, match="dc1.v-sweep runs from 2.7 to 3.6 and is .* off"):
            bench.check_scale(found, loop.LINE_VDD, "dc1.v-sweep")


# The warnings that every load of the kit's libraries prints, because its RF variants use the PSP NQS model
WARNINGS = ["stderr Warning: Model issue on line 240 :",
            "stderr .model x1.xnmos.xm1_1:sg13g2_hv_nmos_psp_rf pspnqs103va type=+1 level=10 ...",
            "stderr Unknown model type pspnqs103va - ignored",
            "stdout Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]


@pytest.mark.parametrize("line", [
    "stderr Fatal error: DC Transfer Function: Voltage source, current source, or resistor named \"vxx\" is not "
    "in the circuit",
    "stderr dc simulation(s) aborted",
    "stderr Error: no such device or model name vxx",
    "stderr Error: unknown subckt: x1 a 0 nosuch",
    "stderr nosuchcommand: no such command available in ngspice",
])
def test_failures_are_told_from_warnings(line):
    assert bench.failures(WARNINGS) == []
    assert bench.failures([*WARNINGS, line]) == [line[len("stderr "):]]


LISTING = ["stdout List of circuits loaded:", "stdout ", "stdout Current\t1\t* lazslope bench b at tt",
           "stdout 2\t* lazslope bench a at tt"]


def test_the_circuits_are_numbered_from_the_listing():
    assert bench.circuits(LISTING) == {"* lazslope bench b at tt": 1, "* lazslope bench a at tt": 2}


@pytest.mark.parametrize("lines, message", [
    (LISTING[1:], "no list of circuits"),
    (["stderr Error: there aren't any circuits loaded."], "no list of circuits"),
    ([*LISTING, "stdout 3 * lazslope bench c at tt"], "a line that is not understood"),
    ([*LISTING, "stdout 3\t* lazslope bench a at tt"], "two circuits of the title"),
])
def test_a_garbled_listing_of_circuits_fails(lines, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.circuits(lines)


# libngspice in this process

@pytest.fixture
def session(tmp_path):
    held = bench.Session(bench.library_path(), kits.kit(), tmp_path)
    yield held
    held.close()


def test_a_sweep_of_the_divider_is_read_and_timed(session):
    session.load(DIVIDER)
    session.number()
    temperature = bench.sweeps()[0]
    wall, cpu, (vout27, vout) = session.sweep(DIVIDER[0], temperature)
    assert vout27 == pytest.approx([1.65], rel=1e-9)
    assert vout == pytest.approx([1.65] * 67, rel=1e-9)
    assert 0 < wall < 5 and 0 < cpu < 5


def test_a_sweep_of_other_points_than_ngspice_gives_fails(session):
    session.load(DIVIDER)
    session.number()
    shifted = tuple(value + 2.5 for value in loop.SWEEP_C)
    short = bench.Sweep("temperature", "temperature", None, 68, (
        bench.Analysis(("dc temp -40 125 2.5",), "temp-sweep", shifted),))
    with pytest.raises(bench.BenchError, match="temp-sweep runs from -40 to 125 and is 2.5 off"):
        session.sweep(DIVIDER[0], short)
    fewer = bench.Sweep("temperature", "temperature", None, 68, (
        bench.Analysis(("dc temp -40 125 2.5",), "temp-sweep", loop.SWEEP_C[:-1]),))
    with pytest.raises(bench.BenchError, match="vout holds 67 points instead of 66"):
        session.sweep(DIVIDER[0], fewer)


def test_a_circuit_without_vout_fails(session):
    session.load([line.replace("vout", "middle") for line in DIVIDER])
    session.number()
    with pytest.raises(bench.BenchError, match=r"ngspice has no vector dc\d+\.vout"):
        session.sweep(DIVIDER[0], bench.sweeps()[1])


@pytest.mark.parametrize("text, message", [
    ("dc vxx 0 1 0.1", "failed on `dc vxx 0 1 0.1`: Fatal error"),
    ("alter vxx dc = 1", "no such device or model name vxx"),
])
def test_an_ngspice_error_fails(session, text, message):
    session.load(DIVIDER)
    with pytest.raises(bench.BenchError, match=message):
        session.command(text)


def test_a_circuit_that_does_not_load_fails(session):
    with pytest.raises(bench.BenchError, match="failed on the circuit .* unknown subckt"):
        session.load([*DIVIDER[:-1], "X1 vout 0 nosuch", ".end"])


# Runs

class Quick:
    """A predictor that answers at once, with a slope of 0.5 mV/C, two table gathers per point and no minimum
    supply."""

    def __init__(self, design, corner, tables):
        self.reads = 0

    def temperature_sweep(self):
        self.reads += 2 * 68
        return loop.TemperatureSweep(loop.SWEEP_C, (), (), 0.5, 4.0, 0.6)

    def line_sweep(self, temperature_c):
        self.reads += 2 * 19
        return loop.LineSweep(temperature_c, loop.LINE_VDD, (), 0.1)

    def supply_sweep(self):
        raise MethodError("the quick predictor has no minimum supply")


def cells(report, title):
    """The rows of the table under a title of the report, each split into its cells."""
    lines = report.splitlines()
    start = lines.index(title) + 3
    end = lines.index("", start)
    return [re.split(r"\s{2,}", line.strip()) for line in lines[start:end]]


def test_a_run_on_the_quick_predictor_reports_every_sweep(tmp_path):
    allowed = os.sched_getaffinity(0)
    steps = []
    report = bench.run([DESIGN], ["tt"], 1, table_build=False, scratch=tmp_path, sensor=Quick,
                       progress=steps.append)
    assert steps[0] == f"pinned to CPU {min(allowed)}"
    assert os.sched_getaffinity(0) == allowed
    assert not list(tmp_path.iterdir())

    # Reads per point, and the sweep that the predictor cannot give
    rows = {row[2]: row for row in cells(report, "the peak of memory that the predictor allocates during the sweep "
                                                 "(tracemalloc, untimed pass)")}
    assert list(rows) == ["temperature", "line -40 C", "line 27 C", "line 125 C", "minimum supply"]
    assert [rows[name][10] for name in list(rows)[:4]] == ["2.0"] * 4
    assert rows["minimum supply"][3:] == ["422", "n/a [1]", "n/a [1]", rows["minimum supply"][6],
                                          rows["minimum supply"][7], *["n/a [1]"] * 4]
    assert float(rows["minimum supply"][6]) > 0
    assert "[1] provisional_widlar_peaking at tt, minimum supply sweep: the predictor failed: the quick predictor " \
           "has no minimum supply" in report

    # The differences are the quick predictor's figures less ngspice's
    (spice,) = cells(report, "Figures of ngspice")
    (difference,) = cells(report, "Predictor minus ngspice")
    assert 0.3 < float(spice[2]) < 0.7
    assert float(difference[2]) == pytest.approx(0.5 - float(spice[2]), abs=1e-4)
    assert float(difference[3]) == pytest.approx(100 * (0.5 - float(spice[2])) / float(spice[2]), abs=0.05)
    assert float(difference[4]) == pytest.approx(4.0 - float(spice[3]), abs=1e-3)
    assert float(difference[5]) == pytest.approx(600.0 - float(spice[4]), abs=1e-2)
    assert float(difference[7]) == pytest.approx(0.1 - float(spice[6]), abs=1e-4)
    assert difference[-1] == "n/a [1]"
    largest = {row[0]: row for row in cells(report, "Largest difference in magnitude over all designs and corners")}
    assert largest["slope mV/C"][1:] == [difference[2], "provisional_widlar_peaking at tt"]
    assert largest["VDD min V"][1:] == ["n/a", "the predictor gave none of 1"]
    assert "Table build: left out (--no-table-build)" in report.splitlines()


def test_the_command_prints_the_tables_and_its_steps_apart(monkeypatch, capsys):
    monkeypatch.setattr(loop, "sensor", Quick)
    assert cli.main(["bench", "--repeats", "2", "--corner", "tt", "--design", DESIGN, "--no-table-build"]) == 0
    captured = capsys.readouterr()
    assert captured.out.startswith("Loop predictor against ngspice (ngspice-")
    assert "Each time is the median of 2 samples" in captured.out
    assert "lazslope bench:" not in captured.out
    assert "lazslope bench: repeat 2 of 2: minimum supply sweep of provisional_widlar_peaking at tt" in captured.err


def test_a_missing_table_fails(tmp_path):
    source = pathlib.Path(loop.TABLES) / loop.KIT / "sg13_hv_nmos_w4_l5_ng1"
    shutil.copytree(source, tmp_path / "tables" / loop.KIT / source.name)
    allowed = os.sched_getaffinity(0)
    with pytest.raises(TableError, match="no table for sg13_hv_pmos .* make tables"):
        bench.run([DESIGN], ["tt"], 1, table_build=False, tables=tmp_path / "tables", scratch=tmp_path / "scratch",
                  progress=None)
    assert os.sched_getaffinity(0) == allowed
    assert not list((tmp_path / "scratch").iterdir())


@pytest.mark.parametrize("arguments, message", [
    (["--ngspice-library", "{tmp}/libngspice.so"], "libngspice.so: no such libngspice"),
    (["--ngspice-library", "{tmp}/notes.txt"], "notes.txt: not a libngspice that loads"),
    (["--repeats", "0"], "the repeats must be 1 or more, not 0"),
    (["--corner", "xx_res_bcs"], "unknown corner 'xx_res_bcs'"),
    (["--design", "cells/widlar_peaking.spice"], "widlar_peaking.spice"),
])
def test_a_bench_that_cannot_run_fails_with_its_reason(tmp_path, capsys, arguments, message):
    (tmp_path / "notes.txt").write_text("not a library\n")
    arguments = [argument.format(tmp=tmp_path) for argument in arguments]
    assert cli.main(["bench", "--no-table-build", "--corner", "tt", *arguments]) == 1
    assert message in capsys.readouterr().err


def test_no_libngspice_on_the_system_fails(monkeypatch):
    monkeypatch.setattr(bench.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(bench.BenchError, match="libngspice is not found; .* --ngspice-library"):
        bench.library_path()


def test_the_library_starts_once_under_either_name(tmp_path):
    # A second ngSpice_Init would forget the kit's OSDI models, and PSP would be an unknown model
    kit = kits.kit()
    transistor = ["* bench test transistor", *kit.libraries(mos="tt"), "XM1 d d 0 0 sg13_hv_nmos w=1u l=1u ng=1",
                  "VDD d 0 dc 1", ".end"]
    found = bench.library_path()
    names = [found]
    for name in names:
        held = bench.Session(name, kit, tmp_path)
        try:
            held.load(transistor)
            held.command("op")
        finally:
            held.close()
        if len(names) == 1:
            maps = pathlib.Path("/proc/self/maps").read_text().split()
            names.append(next(word for word in maps if "libngspice" in word))
    assert names[1].startswith("/") and names[1] != found

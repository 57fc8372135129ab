import contextlib
import io
import math
import pathlib

import pytest

from lazslope import cli, design, prediction, schematic
from lazslope.fit import data, kit, mirror, tables
from lazslope.fit.coefficients import Polynomial
from lazslope.method import MethodError, loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = "designs/widlar_peaking.toml"
CELLS = tuple(f"cells/{cell}.spice" for cell in (*design.parts("widlar_peaking"), "widlar_peaking"))


def handed(folder, corner="tt", cells=CELLS):
    """What sign-off hands a command: a header like its own, and the cell with its arrays in one netlist, as its
    cells.spice holds them."""
    folder = pathlib.Path(folder)
    mos, resistor = loop.CORNERS[corner]
    header = folder / "header.spice"
    header.write_text("\n".join([*kit.kit().libraries(mos, resistor), ".temp 27", ".param vdd=3.3"]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / path).read_text() for path in cells))
    run = folder / "run"
    run.mkdir()
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": mos, "SIGNOFF_RES": resistor, "SIGNOFF_VDD": "3.3",
            "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_DIR": str(run)}


def command(variables, patch, arguments=()):
    """The predict command with those variables, as its exit status, output and error output."""
    for name, value in variables.items():
        if value is None:
            patch.delenv(name, raising=False)
        else:
            patch.setenv(name, value)
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main(["predict", "--design", DESIGN, *arguments])
    return status, out.getvalue(), err.getvalue()


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines())


# The error figure

@pytest.mark.parametrize("predicted, distance", [(-1.11, 11.0), (-0.91, 9.0), (-1.09, 9.0), (-0.89, 11.0)])
def test_the_error_figure_just_past_ten_percent_on_each_side(predicted, distance):
    assert prediction.error_pct(predicted, -1.0) == pytest.approx(distance, rel=1e-12)


def test_the_error_figure_in_both_orders():
    assert prediction.error_pct(-2.0, -1.0) == pytest.approx(100.0)
    assert prediction.error_pct(-1.0, -2.0) == pytest.approx(50.0)


def test_a_slope_of_the_wrong_sign_is_far_off():
    assert prediction.error_pct(1.5, -1.5) == pytest.approx(200.0)


@pytest.mark.parametrize("predicted, reference, message", [(-1.0, 0.0, "reference slope is zero"),
                                                           (math.nan, -1.0, "predicted slope"),
                                                           (-1.0, math.inf, "reference slope")])
def test_the_error_figure_refuses_what_it_cannot_measure(predicted, reference, message):
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.error_pct(predicted, reference)


# The command at tt, run once for the tests below

@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        variables = handed(tmp_path_factory.mktemp("predict"))
        status, out, err = command(variables, patch)
    return status, figures(out) if status == 0 else out, err, pathlib.Path(variables["SIGNOFF_DIR"])


def test_the_loop_predictor_at_tt(at_tt):
    status, found, err, folder = at_tt
    assert status == 0, err
    assert list(found)[:3] == list(prediction.FIGURES.values())
    assert float(found["slope_error_pct"]) < 5.0
    assert float(found["loop_q_mv_c"]) < 0

    # The deck includes both files that sign-off hands over
    text = (folder / "tempsweep.cir").read_text()
    assert f".include {folder.parent / 'header.spice'}" in text and f".include {folder.parent / 'cells.spice'}" in text
    assert "XDUT VDD 0 VOUT widlar_peaking" in text
    assert (folder / "prediction.txt").read_text().startswith("# Written by lazslope predict")


def test_the_ngspice_slope_against_the_schematic_sweep(at_tt, tmp_path):
    status, found, err, _ = at_tt
    assert status == 0, err
    sweep = schematic.sweep(DESIGN, ["tt"], tmp_path, 1)["tt"]
    assert -float(found["ngspice_q_mv_c"]) == pytest.approx(sweep.slope_mv_c, rel=1e-3)


def test_the_closed_forms_print_their_figures_at_tt(at_tt):
    status, found, err, _ = at_tt
    assert status == 0, err
    for name in ("published", "exact"):
        assert math.isfinite(float(found[prediction.FIGURES[name]]))
        assert math.isfinite(float(found[f"{name}_q_mv_c"]))


@pytest.mark.xfail(strict=True, reason="the published form as printed gives a VOUT that rises with temperature, "
                                       "while ngspice's falls")
def test_the_published_form_within_ten_percent_at_tt(at_tt):
    status, found, err, _ = at_tt
    assert status == 0, err
    assert float(found["published_error_pct"]) <= 10.0


@pytest.mark.xfail(strict=True, reason="the exact form keeps the square law, while the diodes run about four "
                                       "decades below the densities of the device data, and its slope is about "
                                       "twice ngspice's")
def test_the_exact_form_within_ten_percent_at_tt(at_tt):
    status, found, err, _ = at_tt
    assert status == 0, err
    assert float(found["exact_error_pct"]) <= 10.0


# What sign-off hands over, missing or wrong

@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_NETLIST", "nowhere/cells.spice", "cannot read the netlist"),
    ("SIGNOFF_NETLIST", ".", "cannot read the netlist"),
    ("SIGNOFF_NETLIST", "cells/wp_pmos_mirror.spice", "subcircuit widlar_peaking is not in"),
    ("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_HEADER", "nowhere/header.spice", "cannot read the header"),
    ("SIGNOFF_CORNER", None, "SIGNOFF_CORNER is not set"),
    ("SIGNOFF_CORNER", "xx", "SIGNOFF_CORNER 'xx' is none of the corners"),
    ("SIGNOFF_PROCESS", "ss", "SIGNOFF_PROCESS is 'ss', but the corner tt has 'tt'"),
    ("SIGNOFF_VDD", "3,3", "SIGNOFF_VDD must be a supply"),
    ("SIGNOFF_VDD", "-3.3", "SIGNOFF_VDD must be a positive supply"),
    ("SIGNOFF_DIR", None, "SIGNOFF_DIR is not set"),
    ("SIGNOFF_DIR", "nowhere", "SIGNOFF_DIR nowhere is no folder"),
])
def test_a_missing_or_wrong_input_fails(tmp_path, monkeypatch, name, value, message):
    variables = handed(tmp_path)
    status, out, err = command({**variables, name: value}, monkeypatch)
    assert status == 1
    assert out == ""
    assert message in err and len(err.splitlines()) == 1
    assert not list(pathlib.Path(variables["SIGNOFF_DIR"]).iterdir())


def test_missing_tables_fail_before_ngspice_runs(tmp_path, monkeypatch):
    variables = handed(tmp_path)
    empty = tmp_path / "tables"
    empty.mkdir()
    status, out, err = command(variables, monkeypatch, ["--tables", str(empty)])
    assert status == 1
    assert out == ""
    assert "no table for" in err
    assert not list(pathlib.Path(variables["SIGNOFF_DIR"]).iterdir())


def test_a_failed_simulation_fails_the_command(tmp_path, monkeypatch):
    # The cell without its arrays, so that ngspice finds no wp_nmos_mirror
    status, out, err = command(handed(tmp_path, cells=CELLS[2:]), monkeypatch)
    assert status == 1
    assert out == ""
    assert "the sweep failed" in err and len(err.splitlines()) == 1


def test_the_instance_follows_the_port_order_of_the_netlist(tmp_path):
    variables = handed(tmp_path)
    netlist = pathlib.Path(variables["SIGNOFF_NETLIST"])
    netlist.write_text(netlist.read_text().replace(".subckt widlar_peaking VDD VSS VOUT",
                                                   ".subckt widlar_peaking VOUT VDD VSS"))
    assert "XDUT VOUT VDD 0 widlar_peaking" in prediction.deck(prediction.setting(variables))


# Reading the sweep

def output(rows=loop.SWEEP_C, vout=lambda temperature: 0.44 - 1.5e-3 * (temperature - 27), done=True,
           heading="Index   temp-sweep      v(vout)"):
    """ngspice's print of the sweep as the deck asks for it."""
    lines = ["Circuit: * lazslope predict bench of widlar_peaking at tt", "begin tempsweep",
             "                * lazslope predict bench of widlar_peaking at tt",
             "                DC transfer characteristic  Tue Dec 22 03:00:39  2026", "-" * 80, heading, "-" * 80]
    lines += [f"{index}\t{temperature:.9e}\t{vout(temperature):.10e}\t" for index, temperature in enumerate(rows)]
    lines += ["end tempsweep", *(["sweeps done"] if done else [])]
    return "\n".join(lines) + "\n"


def test_a_whole_sweep_is_read_with_its_slope():
    vout = prediction.read_sweep(output())
    assert len(vout) == 67
    assert loop.least_squares(loop.SWEEP_C, vout).slope == pytest.approx(-1.5e-3, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (output(rows=loop.SWEEP_C[:-1]), "printed 66 of its 67 points"),
    (output(rows=tuple(value + 2.5 for value in loop.SWEEP_C)), "point 0 of tempsweep is at -37.5 instead of -40"),
    (output(vout=lambda temperature: math.nan), "no row of 2 numbers"),
    (output().replace("\n33\t", "\n33\t4.25e+01x"), "no row of 2 numbers"),
    (output(heading="Index   temp-sweep      v(out)"), "printed the columns"),
    (output(done=False), "did not run to its end"),
    (output().replace("begin tempsweep", "begin tempsweep\nError: no such vector vout"), "no heading"),
    (output().replace("end tempsweep\n", ""), "no end"),
    ("sweeps done\n", "printed no value"),
])
def test_a_short_or_garbled_sweep_fails(text, message):
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.read_sweep(text)


# The closed forms' inputs and figures

def test_the_body_effect_starts_at_the_device_datas_threshold():
    unit = design.read(DESIGN).devices["M2"].unit
    table = tables.table(loop.TABLES, loop.KIT, unit.key, "tt")
    gamma, phi, thresholds = prediction.body_effect(table, unit.width_um / unit.length_um, 8.0, prediction.INPUT_C)

    # A second source: the device data's square-law fit of the same unit, by its own ngspice runs
    fitted = data.load(loop.COEFFICIENTS).mos("sg13_hv_nmos", "tt", unit.length_um, unit.width_um, 8.0)
    assert thresholds[0] == pytest.approx(fitted.vt(prediction.INPUT_C), abs=1e-3)
    for vsb, threshold in zip(prediction.BODY_VSB, thresholds):
        rise = gamma * (math.sqrt(phi + vsb) - math.sqrt(phi))
        assert threshold - thresholds[0] == pytest.approx(rise, abs=2e-3)


def ratio_run(ratios):
    temperatures = tuple(float(value) for value in range(-40, 126, 5))
    return mirror.MirrorRatio("wp_pmos_mirror", "tt", "typ", temperatures, (1e-6,) * len(temperatures),
                              tuple(1e-6 * value for value in ratios), tuple(ratios),
                              Polynomial.fit(temperatures, ratios))


def test_the_peaking_ratio_takes_km_and_kmm_from_its_logarithm():
    m, km, kmm = 18.0, -0.028, 1.3e-4
    temperatures = range(-40, 126, 5)
    run = ratio_run([1 / (m * math.exp(km * (value - prediction.INPUT_C) + kmm * (value - prediction.INPUT_C) ** 2 / 2))
                     for value in temperatures])
    found = prediction.peaking(run)
    assert found["m"] == pytest.approx(m, rel=1e-9)
    assert found["k_m"] == pytest.approx(km, rel=1e-9)
    assert found["k_mm"] == pytest.approx(kmm, rel=1e-6)


def test_a_ratio_that_is_not_positive_fails():
    with pytest.raises(prediction.InputError, match="not positive"):
        prediction.peaking(ratio_run([0.05] * 33 + [-0.01]))


def test_a_closed_form_without_a_root_fails_its_figure_alone(tmp_path, monkeypatch):
    def rootless(values):
        raise MethodError("Z^2 of relation (5.10) is negative")

    slope = prediction.closed_form(rootless, {})
    assert slope.slope is None and "Z^2" in slope.reason

    where = prediction.Setting("tt", 3.3, tmp_path / "cells.spice", prediction.PORTS, tmp_path / "header.spice",
                               tmp_path)
    result = prediction.Result(where, -1.5e-3, {"loop": prediction.Slope(-1.52e-3), "published": slope,
                                                "exact": prediction.Slope(-1.2e-3)}, None)
    monkeypatch.setattr(prediction, "predict", lambda *arguments, **options: result)
    status, out, err = command({}, monkeypatch)
    assert status == 0
    found = figures(out)
    assert float(found["slope_error_pct"]) == pytest.approx(1 + 1 / 3, rel=1e-5)
    assert found["published_error_pct"] == "failed"
    assert float(found["exact_error_pct"]) == pytest.approx(20.0, rel=1e-5)
    assert "published_q_mv_c" not in found
    assert err.splitlines() == ["lazslope: published_error_pct failed: Z^2 of relation (5.10) is negative"]

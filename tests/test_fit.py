import math
import os
import pathlib
import re
import subprocess

import pytest

from lazslope import cli
from lazslope.fit import FitError, data, fit, kit as kits, mos, ngspice, resistor
from lazslope.fit.coefficients import Polynomial

COEFFICIENTS = pathlib.Path("data/tc/sg13g2.toml")


@pytest.fixture(scope="module")
def tc():
    return data.load(COEFFICIENTS)


def operating_points(folder, model, corner, length, width, currents, temperatures):
    """A second simulation of a diode-connected device, written apart from the fit: (T, I) -> (VGS, vth, gm, gmb)."""
    kit = kits.kit()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    source = "I1 0 g" if model == "sg13_hv_nmos" else "I1 g 0"
    lines = ["* diode", *kit.libraries(mos=corner), f"X1 g g 0 0 {model} w={width}u l={length}u ng=1",
             f"{source} DC 1u", ".control", "set numdgt=12"]
    for temperature in temperatures:
        for current in currents:
            lines += [f"option temp={temperature}", f"alter I1 dc = {current!r}", "op",
                      f"let threshold = @n.x1.n{model}[vth]", f"let gm = @n.x1.n{model}[gm]",
                      f"let gmb = @n.x1.n{model}[gmb]", f"echo at {temperature} {current!r}",
                      "print v(g) threshold gm gmb"]
    (folder / "diode.cir").write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    output = subprocess.run(["ngspice", "-b", "diode.cir"], cwd=folder, capture_output=True, text=True,
                            check=True).stdout
    points, key = {}, None
    for line in output.splitlines():
        if line.startswith("at "):
            key = tuple(float(value) for value in line.split()[1:])
            points[key] = {}
        match = re.fullmatch(r"(v\(g\)|threshold|gm|gmb) = (\S+)", line.strip())
        if match and key:
            points[key][match.group(1)] = abs(float(match.group(2)))
    assert len(points) == len(currents) * len(temperatures)
    return {key: tuple(value[name] for name in ("v(g)", "threshold", "gm", "gmb")) for key, value in points.items()}


def two_point(points, temperature, low, high, squares):
    vgs_low, vgs_high = points[(temperature, low)][0], points[(temperature, high)][0]
    slope = (math.sqrt(high) - math.sqrt(low)) / (vgs_high - vgs_low)
    return vgs_low - math.sqrt(low) / slope, slope ** 2 / squares


# Coefficients by hand

def test_polynomial_coefficients_match_a_hand_calculation():
    quantity = Polynomial((2.0, 0.01, 0.001, 0.0))
    assert quantity.first(27.0) == pytest.approx(0.005)
    assert quantity.second(27.0) == pytest.approx(0.001 - 0.005 ** 2)
    assert quantity.first(37.0) == pytest.approx((0.01 + 0.02) / (2.0 + 0.1 + 0.1))


def test_mobility_coefficients_follow_the_power_law():
    coefficients = data.MosCoefficients("sg13_hv_nmos", "tt", Polynomial((0.6, 0.0, 0.0, 0.0)), 4e-5, -1.5)
    assert coefficients.kmu(26.85) == pytest.approx(-1.5 / 300.0)
    assert coefficients.kmumu(26.85) == pytest.approx(1.5 / 300.0 ** 2)
    assert coefficients.beta(127.0) == pytest.approx(4e-5 * (400.15 / 300.15) ** -1.5)
    step = 0.01
    numeric = (coefficients.kmu(27 + step) - coefficients.kmu(27 - step)) / (2 * step)
    assert coefficients.kmumu(27) == pytest.approx(numeric, rel=1e-6)


# Strong inversion only

def point(gm_id, current=1e-6, vgs=0.9):
    return mos.Point(27.0, current, vgs, 0.6, gm_id * current, 0.3 * gm_id * current)


@pytest.mark.parametrize("low_gm_id, high_gm_id", [(10.01, 9.0), (9.0, 10.01)])
def test_a_point_just_above_the_gm_id_limit_is_refused(low_gm_id, high_gm_id):
    with pytest.raises(FitError, match="not in strong inversion"):
        mos.square_law(point(low_gm_id, 0.9e-6, 0.90), point(high_gm_id, 1.1e-6, 0.92), 1.0, "test")


def test_points_at_the_gm_id_limit_are_fitted():
    threshold, beta = mos.square_law(point(10.0, 0.9e-6, 0.90), point(10.0, 1.1e-6, 0.92), 1.0, "test")
    assert 0 < threshold < 0.9 and beta > 0


def test_points_that_do_not_rise_are_refused():
    with pytest.raises(FitError, match="do not rise"):
        mos.square_law(point(5.0, 1.1e-6, 0.92), point(5.0, 0.9e-6, 0.90), 1.0, "test")


def test_a_weak_inversion_point_from_ngspice_is_refused(tmp_path):
    currents = (0.072e-6, 0.088e-6)
    points = operating_points(tmp_path, "sg13_hv_nmos", "tt", 5, 30, currents, (27,))
    low, high = (mos.Point(27.0, current, *points[(27.0, current)]) for current in currents)
    assert low.gm_id > 10 and high.gm_id > 10
    with pytest.raises(FitError, match="refused"):
        mos.square_law(low, high, 6.0, "weak inversion")


# Second sources

PMOS_VT_MISS = pytest.mark.xfail(strict=True, reason="the square-law VT of sg13_hv_pmos lies 32 to 64 mV below the "
                                                     "model's vth at every point of the grid, so the 10 mV check is "
                                                     "a listed miss")


@pytest.mark.parametrize("model, density", [("sg13_hv_nmos", 5.0),
                                            pytest.param("sg13_hv_pmos", 2.5, marks=PMOS_VT_MISS)])
def test_vt_agrees_with_the_model_vth_at_the_fit_bias(tc, tmp_path, model, density):
    length, width = 5.0, 3.0
    low, high = (density * 1e-6 * width / length * (1 + sign * mos.SPREAD) for sign in (-1, 1))
    points = operating_points(tmp_path, model, "tt", length, width, (low, high), (27,))
    threshold = (points[(27.0, low)][1] + points[(27.0, high)][1]) / 2
    vt = tc.mos(model, "tt", length, width, density).vt(27.0)
    assert abs(vt - threshold) < 0.010


@pytest.mark.parametrize("model, density", [("sg13_hv_nmos", 6.5), ("sg13_hv_pmos", 1.8)])
def test_temperature_coefficients_agree_with_a_second_simulation(tc, tmp_path, model, density):
    length, width = 5.0, 3.0
    low, high = (density * 1e-6 * width / length * (1 + sign * mos.SPREAD) for sign in (-1, 1))
    temperatures = (17.0, 27.0, 37.0)
    points = operating_points(tmp_path, model, "tt", length, width, (low, high), temperatures)
    vt, beta = zip(*(two_point(points, t, low, high, width / length) for t in temperatures))
    kvt = (vt[2] - vt[0]) / 20 / vt[1]
    kvtvt = ((vt[2] / vt[1] - 1) / 10 - (1 - vt[0] / vt[1]) / 10) / 10 - kvt ** 2
    kbeta = (math.log(beta[2]) - math.log(beta[0])) / 20

    coefficients = tc.mos(model, "tt", length, width, density)
    assert coefficients.vt(27.0) == pytest.approx(vt[1], abs=2e-4)
    assert coefficients.kvt(27.0) == pytest.approx(kvt, rel=0.02)
    assert coefficients.kvtvt(27.0) == pytest.approx(kvtvt, rel=0.15)

    # BEX is fitted over -40 to 125 C, so the local slope of beta differs a little from BEX/T
    assert coefficients.beta(27.0) == pytest.approx(beta[1], rel=0.05)
    assert coefficients.kmu(27.0) == pytest.approx(kbeta, rel=0.3)


def card(model, name):
    text = (kits.kit().models / "resistors_mod.lib").read_text()
    body = text[text.index(f".subckt {model} "):]
    body = body[:body.index(".ends")]
    return float(re.search(rf"^\+{name}=(\S+)", body, flags=re.MULTILINE).group(1))


@pytest.mark.parametrize("model, tc1_ppm", [("rhigh", -2300.0), ("rppd", 170.0), ("rsil", 3100.0)])
def test_sheet_coefficients_match_the_model_card(tc, model, tc1_ppm):
    tc1, tc2 = card(model, "tc1"), card(model, "tc2")
    assert tc1 * 1e6 == pytest.approx(tc1_ppm)
    for corner in kits.RESISTOR_CORNERS:
        for width in (0.5, 1.3, 5.0):
            strip = tc.resistor(model, corner, width)

            # R = R0*(1 + tc1*dT + tc2*dT^2) about 27 C gives kR = tc1 and kRR = 2*tc2 - tc1^2 there
            assert strip.sheet.first(27.0) == pytest.approx(tc1, rel=0.01)
            assert strip.sheet.second(27.0) == pytest.approx(2 * tc2 - tc1 ** 2, rel=0.01)


def test_a_whole_rppd_strip_mixes_body_and_heads(tc):
    strip = tc.resistor("rppd", "typ", 1.0)
    body, heads = strip.sheet(27.0) * 10, strip.heads(27.0)
    expected = (body * card("rppd", "tc1") + heads * card("rppd", "tc1rc")) / (body + heads)
    assert strip.kr(10.0, 27.0) == pytest.approx(expected, rel=0.01)
    assert strip.resistance(10.0, 27.0, strips=2) == pytest.approx(2 * (body + heads))


# Reading between grid points

@pytest.mark.parametrize("axis, below, value, above", [
    ("length", 2.0, 3.0, 5.0), ("width", 1.0, 2.0, 3.0), ("density", 5.0, 5.7, 6.5)])
def test_a_value_between_grid_points_lies_between_its_neighbours(tc, axis, below, value, above):
    place = {"length": 5.0, "width": 3.0, "density": 6.5}

    def read(position):
        where = dict(place, **{axis: position})
        return tc.mos("sg13_hv_nmos", "tt", where["length"], where["width"], where["density"])

    for quantity in (lambda c: c.vt(27.0), lambda c: c.vt(-40.0), lambda c: c.beta(27.0), lambda c: c.kmu(27.0)):
        ends = sorted((quantity(read(below)), quantity(read(above))))
        assert ends[0] <= quantity(read(value)) <= ends[1]
        assert quantity(read(below)) != quantity(read(above))


def test_a_resistor_width_between_grid_points_lies_between_its_neighbours(tc):
    sheets = [tc.resistor("rhigh", "typ", width).sheet(27.0) for width in (1.0, 1.5, 2.0)]
    assert sheets[0] > sheets[1] > sheets[2]


def test_a_grid_point_reads_back_as_written(tc):
    written = tc.point("sg13_hv_nmos", "ss", 2.0, 1.0, 8.0)
    assert tc.mos("sg13_hv_nmos", "ss", 2.0, 1.0, 8.0).vt(27.0) == pytest.approx(written["vt_v"][0])


@pytest.mark.parametrize("length, width, density", [(0.49, 3.0, 5.0), (10.1, 3.0, 5.0), (5.0, 0.29, 5.0),
                                                    (5.0, 3.0, 4.99), (5.0, 3.0, 8.01)])
def test_a_device_outside_the_grid_fails(tc, length, width, density):
    with pytest.raises(data.TcError, match="outside the fit's grid"):
        tc.mos("sg13_hv_nmos", "tt", length, width, density)


def test_an_unknown_device_or_corner_fails_on_reading(tc):
    with pytest.raises(data.TcError, match="no device"):
        tc.mos("sg13_lv_nmos", "tt", 5.0, 3.0, 5.0)
    with pytest.raises(data.TcError, match="no corner"):
        tc.mos("sg13_hv_nmos", "typ", 5.0, 3.0, 5.0)
    with pytest.raises(data.TcError, match="no corner"):
        tc.resistor("rhigh", "tt", 1.0)


# Damaged coefficients

def damage(text, how):
    if how == "truncated":
        return text[:len(text) // 2]
    if how == "header":
        return text.split("\n", 1)[1]
    if how == "point":
        lines = text.splitlines(keepends=True)
        index = next(k for k, line in enumerate(lines) if "density_ua = 6.5" in line)
        return "".join(lines[:index] + lines[index + 1:])
    if how == "nan":
        return re.sub(r"bex = [^,]+", "bex = nan", text, count=1)
    if how == "text":
        return re.sub(r"beta_a_v2 = [^,]+", 'beta_a_v2 = "big"', text, count=1)
    if how == "coefficients":
        return re.sub(r"vt_v = \[([^,]+), ", r"vt_v = [", text, count=1)
    if how == "temperatures":
        return text.replace("temperatures_c = [-40.0, ", "temperatures_c = [", 1)
    raise ValueError(how)


@pytest.mark.parametrize("how, message", [("truncated", "not valid TOML"), ("header", "generator"),
                                          ("point", "does not hold the grid"), ("nan", "bex holds nan"),
                                          ("text", "beta_a_v2 holds 'big'"), ("coefficients", "vt_v must hold 4"),
                                          ("temperatures", "temperatures are not the fit's")])
def test_damaged_coefficients_fail(tmp_path, how, message):
    path = tmp_path / "sg13g2.toml"
    path.write_text(damage(COEFFICIENTS.read_text(), how))
    with pytest.raises(data.TcError, match=message):
        data.load(path)


def test_garbled_and_missing_coefficients_fail(tmp_path):
    path = tmp_path / "sg13g2.toml"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(data.TcError, match="not valid TOML|cannot read"):
        data.load(path)
    with pytest.raises(data.TcError, match="cannot read"):
        data.load(tmp_path / "absent.toml")


def test_the_committed_coefficients_cover_every_corner(tc):
    for model in kits.MOS_MODELS:
        for corner in kits.MOS_CORNERS:
            tc.mos(model, corner, 5.0, 3.0, mos.DENSITIES_UA[model][0])
    for model in kits.RESISTOR_MODELS:
        for corner in kits.RESISTOR_CORNERS:
            tc.resistor(model, corner, 1.0)


# Failed runs

def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("script, message", [("exit 1\n", "failed with exit status 1"),
                                             ("exit 0\n", "printed no value")])
def test_a_failed_ngspice_run_names_the_corner_and_device(tmp_path, script, message):
    command = fake_ngspice(tmp_path / "bin", script)
    with pytest.raises(FitError, match=message) as failure:
        fit(tmp_path / "tc.toml", mos_corners=("ss",), resistor_corners=(), mos_models=("sg13_hv_nmos",),
            resistor_models=(), folder=tmp_path / "run", workers=1, ngspice_command=command)
    assert "sg13_hv_nmos" in str(failure.value) and "at ss" in str(failure.value)
    assert not (tmp_path / "tc.toml").exists()


def test_a_failed_resistor_run_names_the_corner_and_device(tmp_path):
    command = fake_ngspice(tmp_path / "bin", "echo point -40\necho 'v(n0_10) = 0.0'\n")
    with pytest.raises(FitError, match="rppd at wcs"):
        fit(tmp_path / "tc.toml", mos_corners=(), resistor_corners=("wcs",), mos_models=(),
            resistor_models=("rppd",), folder=tmp_path / "run", workers=1, ngspice_command=command)


def test_output_with_a_value_missing_fails():
    geometry = mos.Geometry("sg13_hv_nmos", "ff", 5.0, 3.0)
    lines = []
    for temperature in mos.temperatures():
        for current in mos.currents(geometry):
            lines += [f"point {temperature:g} {current:.10e}", "vgs = 9.0e-01", "vth = 5.6e-01", "gm = 3.0e-05",
                      "gmb = 9.0e-06", "ids = 5.0e-06"]
    complete = "\n".join(lines)
    assert len(mos.parse(complete, geometry)) == len(mos.temperatures()) * len(mos.currents(geometry))
    with pytest.raises(FitError, match="no gm for sg13_hv_nmos W/L = 3/5 um at ff"):
        mos.parse(complete.replace("gm = 3.0e-05\n", "", 1), geometry)
    with pytest.raises(FitError, match="twice"):
        mos.parse(complete.replace("vth = 5.6e-01", "vth = 5.6e-01\nvth = 5.6e-01", 1), geometry)
    with pytest.raises(FitError, match="zero or not a number"):
        mos.parse(complete.replace("gmb = 9.0e-06", "gmb = 0.0e+00", 1), geometry)


# Kit and corners

def test_the_made_up_kit_nokit_fails():
    with pytest.raises(FitError, match="unknown kit 'nokit'"):
        fit("unused.toml", kit="nokit")
    assert cli.main(["fit", "--kit", "nokit", "--out", "unused.toml"]) == 1
    assert not pathlib.Path("unused.toml").exists()


@pytest.mark.parametrize("corners, message", [({"mos_corners": ("tt", "xx")}, "MOS corner 'xx'"),
                                              ({"resistor_corners": ("typical",)}, "resistor corner 'typical'")])
def test_an_unknown_corner_fails_before_any_run(tmp_path, corners, message):
    command = fake_ngspice(tmp_path / "bin", "touch ran\nexit 1\n")
    with pytest.raises(FitError, match=message):
        fit(tmp_path / "tc.toml", folder=tmp_path / "run", ngspice_command=command, **corners)
    assert not list((tmp_path).rglob("ran"))


def test_a_kit_without_models_fails(tmp_path):
    with pytest.raises(FitError, match="does not exist"):
        kits.kit("sg13g2", pdk_root=str(tmp_path))


def test_a_run_clears_only_its_own_worker_folders(tmp_path):
    keep = tmp_path / "notes.txt"
    keep.write_text("kept")
    (tmp_path / "worker-0").mkdir()
    (tmp_path / "worker-0" / "stale.cir").write_text("old deck")
    command = fake_ngspice(tmp_path / "bin", "echo done\n")
    outputs = ngspice.run([ngspice.Job("probe", "* probe\n.end\n")], kits.kit(), tmp_path, workers=1,
                          ngspice=command)
    assert outputs == ["done\n"]
    assert keep.read_text() == "kept"
    assert not (tmp_path / "worker-0" / "stale.cir").exists()

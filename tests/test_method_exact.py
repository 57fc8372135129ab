import math
import pathlib
import tomllib

import pytest

from lazslope.method import MethodError, exact, published

PRINTED = pathlib.Path("tests/fixtures/thesis/printed.toml")

# Step of the central differences in K: coarse enough for rounding, fine enough for the truncation
STEP = 0.1


def thesis_point(**changes):
    """The Wilson-simple sensor of Table 3.1, NTC column, in SI units at 300 K."""
    tables = {name: {key: entry["value"] for key, entry in table.items()}
              for name, table in tomllib.loads(PRINTED.read_text()).items()}
    process, resistor, sensor = tables["process"], tables["resistor"], tables["wilson_simple"]
    k_vtn = process["dvtn_dt"] / process["vtn"]
    inputs = {"vtn": process["vtn"], "k_vtn": k_vtn, "k_vtnvtn": -k_vtn ** 2,
              "k_mun": process["k_mun_at_273"] + process["k_munmun"] * (process["temperature"] - 273.0),
              "k_munmun": process["k_munmun"], "k_m": sensor["k_m"], "k_mm": sensor["k_mm"],
              "k_r1": resistor["k_r"], "k_r1r1": resistor["k_rr"], "m": sensor["m"], "r1": sensor["r1"],
              "a1": sensor["w1"] / sensor["l1"],
              "mu_n_cox": process["mu_n"] * 1e-4 * process["epsilon_ox"] / process["t_ox"] * 1e4}
    inputs.update(changes)
    return inputs


def tapped(**changes):
    """An rhigh-over-rppd tap: R1b of 2.5·R1a with its own, falling coefficients."""
    return thesis_point(r1=40e3, k_r1=-0.2e-3, k_r1r1=1e-6, r1b=100e3, k_r1b=-2.7e-3, k_r1br1b=8e-6, **changes)


def sensor(**changes):
    """A Widlar-peaking point with every coefficient distinct and non-zero."""
    inputs = {"vtn": 0.75, "k_vtn": -1.6e-3, "k_vtnvtn": -3e-6, "k_mun": -5e-3, "k_munmun": 1.6e-5, "k_m": 1.2e-3,
              "k_mm": -4e-6, "k_r1": -2.2e-3, "k_r1r1": 6e-6, "m": 30.0, "r1": 300e3, "a1": 0.5, "a2": 10.0,
              "a5": 2.0, "mu_n_cox": 3e-4}
    inputs.update(changes)
    return {key: value for key, value in inputs.items() if value is not None}


BODY = {"gamma": 0.45, "phi": 0.85}

CASES = {
    "wilson untapped": (exact.wilson_widlar, thesis_point()),
    "wilson tapped": (exact.wilson_widlar, tapped()),
    "widlar two diodes": (exact.widlar, sensor()),
    "widlar two diodes, x negative": (exact.widlar, sensor(a2=0.5)),
    "widlar without m5": (exact.widlar, sensor(a5=None, a2=40.0)),
    "widlar three diodes": (exact.widlar, sensor(a6=1.0)),
    "widlar two diodes, body effect": (exact.widlar, sensor(**BODY)),
    "widlar three diodes, body effect": (exact.widlar, sensor(a6=1.0, **BODY)),
    "widlar without m5, body effect": (exact.widlar, sensor(a5=None, a2=40.0, **BODY)),
}


def quadratic_roots(threshold, x, d):
    """Both roots of (V - c)² = 2·X²·V/D, the squared loop with a constant threshold sum c."""
    z = math.sqrt(x ** 4 / d ** 2 + 2 * x * x * threshold / d)
    return threshold + x * x / d + z, threshold + x * x / d - z


# Derivatives against the root itself

@pytest.mark.parametrize("case", CASES)
def test_slope_is_the_derivative_of_the_root(case):
    predictor, inputs = CASES[case]
    before, at, after = (exact.vout_at(predictor, inputs, t) for t in (-STEP, 0.0, STEP))
    prediction = predictor(inputs)
    assert prediction.vout == at
    assert prediction.q == pytest.approx((after - before) / (2 * STEP), rel=1e-3)
    assert prediction.dq_dt == pytest.approx((after - 2 * at + before) / STEP ** 2, rel=1e-3)


def test_the_law_has_the_coefficients_at_its_origin():
    inputs = sensor()
    before, after = exact.shifted(inputs, -STEP), exact.shifted(inputs, STEP)
    for key, (first, second) in {"vtn": ("k_vtn", "k_vtnvtn"), "r1": ("k_r1", "k_r1r1")}.items():
        slope = (after[key] - before[key]) / (2 * STEP)
        curvature = (after[key] - 2 * inputs[key] + before[key]) / STEP ** 2
        assert slope / inputs[key] == pytest.approx(inputs[first], rel=1e-6)
        assert curvature / inputs[key] == pytest.approx(inputs[second] + inputs[first] ** 2, rel=1e-4)
        assert after[first] == pytest.approx(inputs[first] + STEP * inputs[second])
    assert after["a1"] == inputs["a1"]


# Against the printed forms

def test_wilson_widlar_differs_from_3_11_by_the_dropped_factor():
    inputs = thesis_point()
    printed, corrected = published.wilson_widlar(inputs), exact.wilson_widlar(inputs)
    vtn = inputs["vtn"]
    k = inputs["k_mun"] + inputs["k_m"] + inputs["k_r1"]
    a = 1 / (inputs["mu_n_cox"] * inputs["a1"] * inputs["m"] * inputs["r1"])
    y = math.sqrt(a * a + 2 * vtn * a)

    assert corrected.vout == pytest.approx(printed.vout, rel=1e-14)
    assert printed.q - corrected.q == pytest.approx(a * (inputs["k_vtn"] - k) * (1 - vtn) / y, rel=1e-9)
    assert corrected.q == pytest.approx(3.6148e-3, rel=1e-4)


@pytest.mark.parametrize("vtn, printed_higher", [(0.82, True), (1.3, False)])
def test_the_dropped_factor_raises_the_printed_slope_below_one_volt(vtn, printed_higher):
    # kVTn - k stays positive because dVTn/dT is held, so the sign of 1 - VTn decides
    inputs = thesis_point(vtn=vtn, k_vtn=-1.5e-3 / vtn)
    assert inputs["k_vtn"] - (inputs["k_mun"] + inputs["k_m"] + inputs["k_r1"]) > 0
    printed, corrected = published.wilson_widlar(inputs).q, exact.wilson_widlar(inputs).q
    assert (printed > corrected) is printed_higher
    assert printed != pytest.approx(corrected, rel=1e-3)


def test_3_16_is_not_the_derivative_at_the_thesis_point():
    # The printed condition has the opposite sign of the exact one here, so it cannot place the flat slope
    assert published.wilson_widlar(thesis_point()).dq_dt == pytest.approx(-2.636e-5, rel=1e-3)
    assert exact.wilson_widlar(thesis_point()).dq_dt == pytest.approx(1.841e-5, rel=1e-3)


def test_5_17_is_the_derivative_of_5_11_but_5_22_is_not_that_of_5_17():
    printed, corrected = published.widlar(sensor()), exact.widlar(sensor())
    assert printed.q == pytest.approx(corrected.q, rel=1e-12)
    assert printed.dq_dt != pytest.approx(corrected.dq_dt, rel=0.05)


def test_tap_multiplies_the_loop_voltage():
    inputs = tapped()
    loop = exact.wilson_widlar({key: value for key, value in inputs.items() if not key.startswith(("r1b", "k_r1b"))})
    assert exact.wilson_widlar(inputs).vout == pytest.approx(loop.vout * 3.5, rel=1e-14)


def test_widlar_without_body_effect_is_the_root_of_5_11():
    inputs = sensor()
    x = 1 / math.sqrt(0.5) + 1 / math.sqrt(2.0) - math.sqrt(30 / 10)
    larger, _ = quadratic_roots(0.75, x, 30 * 300e3 * 3e-4)
    assert exact.widlar(inputs).vout == pytest.approx(larger, rel=1e-14)
    assert exact.widlar({**inputs, "gamma": 0.0, "phi": 0.85}).vout == pytest.approx(larger, rel=1e-14)
    assert published.widlar(inputs).vout == pytest.approx(larger, rel=1e-14)


def test_widlar_takes_the_smaller_root_where_x_is_negative():
    inputs = sensor(a2=0.5)
    x = 1 / math.sqrt(0.5) + 1 / math.sqrt(2.0) - math.sqrt(30 / 0.5)
    larger, smaller = quadratic_roots(0.75, x, 30 * 300e3 * 3e-4)
    assert x < 0
    assert exact.widlar(inputs).vout == pytest.approx(smaller, rel=1e-14)
    assert published.widlar(inputs).vout == pytest.approx(larger, rel=1e-14)


def test_widlar_three_diodes_have_two_thresholds():
    x = 1 / math.sqrt(0.5) + 1 / math.sqrt(2.0) + 1 / math.sqrt(1.0) - math.sqrt(30 / 10)
    larger, _ = quadratic_roots(2 * 0.75, x, 30 * 300e3 * 3e-4)
    assert exact.widlar(sensor(a6=1.0)).vout == pytest.approx(larger, rel=1e-14)


def test_widlar_without_m5_has_no_threshold():
    x = 1 / math.sqrt(0.5) - math.sqrt(30 / 40)
    assert exact.widlar(sensor(a5=None, a2=40.0)).vout == pytest.approx(2 * x * x / (30 * 300e3 * 3e-4), rel=1e-14)


@pytest.mark.parametrize("gamma", [1e-9, 1e-6])
def test_a_small_body_effect_moves_the_root_a_little(gamma):
    plain = exact.widlar(sensor(a6=1.0))
    body = exact.widlar(sensor(a6=1.0, gamma=gamma, phi=0.85))
    assert body.vout - plain.vout == pytest.approx(0, abs=gamma * 10)
    assert body.vout != plain.vout


def test_body_effect_by_hand():
    # M6 and M1 gain more threshold from their raised sources than M2 does at VOUT
    inputs = sensor(a6=1.0, **BODY)
    vout = exact.widlar(inputs).vout
    overdrive = math.sqrt(2 * vout / (30 * 300e3 * 3e-4))
    vgs5 = 0.75 + overdrive / math.sqrt(2.0)
    vgs6 = 0.75 + 0.45 * (math.sqrt(0.85 + vgs5) - math.sqrt(0.85)) + overdrive / math.sqrt(1.0)
    vgs1 = 0.75 + 0.45 * (math.sqrt(0.85 + vgs5 + vgs6) - math.sqrt(0.85)) + overdrive / math.sqrt(0.5)
    vgs2 = 0.75 + 0.45 * (math.sqrt(0.85 + vout) - math.sqrt(0.85)) + overdrive * math.sqrt(30 / 10)
    assert vgs5 + vgs6 + vgs1 == pytest.approx(vgs2 + vout, abs=1e-13)
    assert vout > exact.widlar(sensor(a6=1.0)).vout


# No operating point

@pytest.mark.parametrize("changes", [{"a5": None, "a2": 0.5}, {"a5": None, "a2": 0.5, **BODY}])
def test_widlar_without_m5_and_negative_x_has_no_root(changes):
    with pytest.raises(MethodError, match="the loop has only the zero-current state"):
        exact.widlar(sensor(**changes))


def test_widlar_without_m5_and_zero_x_has_no_root():
    # 1/sqrt(a1) = sqrt(m/a2) with a1 = 1, m = 4, a2 = 4
    with pytest.raises(MethodError, match="X is zero and there is no diode under M1"):
        exact.widlar(sensor(a5=None, a1=1.0, m=4.0, a2=4.0))


def test_widlar_without_m5_and_x_just_positive_has_a_root():
    vout = exact.widlar(sensor(a5=None, a1=1.0, m=4.0, a2=4.0 * 1.0001)).vout
    assert 0 < vout < 1e-6


# Garbled inputs

@pytest.mark.parametrize("predictor, inputs", [(exact.wilson_widlar, tapped()), (exact.widlar, sensor(a6=1.0, **BODY))])
def test_each_missing_input_is_named(predictor, inputs):
    for key in inputs:
        if key in ("a5", "a6", "gamma", "r1b"):
            continue
        damaged = dict(inputs)
        del damaged[key]
        with pytest.raises(MethodError, match=rf"input {key} is missing"):
            predictor(damaged)


@pytest.mark.parametrize("predictor, inputs, key", [(exact.wilson_widlar, thesis_point(), "gamma"),
                                                    (exact.widlar, sensor(), "r1b"),
                                                    (exact.widlar, sensor(), "a3")])
def test_an_input_of_the_other_sensor_fails(predictor, inputs, key):
    with pytest.raises(MethodError, match=f"input '{key}' is unknown"):
        predictor({**inputs, key: 1.0})


def test_tap_needs_all_three_keys():
    with pytest.raises(MethodError, match="input k_r1br1b is missing; r1b needs r1b, k_r1b, k_r1br1b together"):
        exact.wilson_widlar(thesis_point(r1b=100e3, k_r1b=-2.7e-3))


def test_phi_needs_gamma():
    with pytest.raises(MethodError, match="input gamma is missing"):
        exact.widlar(sensor(phi=0.85))


@pytest.mark.parametrize("key", ["r1", "m", "a1", "a2", "a5", "a6", "mu_n_cox", "vtn", "r1b", "phi"])
@pytest.mark.parametrize("value", [0.0, -1e-3])
def test_a_value_that_must_be_positive_fails(key, value):
    predictor, inputs = (exact.wilson_widlar, tapped()) if key == "r1b" else (exact.widlar, sensor(a6=1.0, **BODY))
    with pytest.raises(MethodError, match=rf"input {key} is {value!r} but must be positive"):
        predictor({**inputs, key: value})


def test_a_negative_body_factor_fails():
    with pytest.raises(MethodError, match="input gamma is -0.01 but must not be negative"):
        exact.widlar(sensor(gamma=-0.01, phi=0.85))


@pytest.mark.parametrize("value", ["0.45", math.nan, -math.inf, False])
def test_a_garbled_value_fails(value):
    with pytest.raises(MethodError, match="input gamma is .* not a finite real number"):
        exact.widlar(sensor(gamma=value, phi=0.85))


def test_a6_needs_a5():
    with pytest.raises(MethodError, match="input a5 is missing; a6 needs a5"):
        exact.widlar(sensor(a5=None, a6=1.0))

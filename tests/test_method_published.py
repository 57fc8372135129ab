import math
import pathlib
import tomllib

import pytest

from lazslope.method import MethodError, published

PRINTED = pathlib.Path("tests/fixtures/thesis/printed.toml")


def printed():
    tables = tomllib.loads(PRINTED.read_text())
    return {name: {key: entry["value"] for key, entry in table.items()} for name, table in tables.items()}


def process(tables):
    """Inputs common to both sensors, in SI units, at 300 K."""
    process, resistor = tables["process"], tables["resistor"]
    cox = process["epsilon_ox"] / process["t_ox"] * 1e4
    k_vtn = process["dvtn_dt"] / process["vtn"]
    return {"vtn": process["vtn"], "k_vtn": k_vtn,
            # A constant dVTn/dT, which is all the thesis gives, makes kVTnVTn = -kVTn²
            "k_vtnvtn": -k_vtn ** 2,
            "k_mun": process["k_mun_at_273"] + process["k_munmun"] * (process["temperature"] - 273.0),
            "k_munmun": process["k_munmun"], "k_r1": resistor["k_r"], "k_r1r1": resistor["k_rr"],
            "mu_n_cox": process["mu_n"] * 1e-4 * cox}


def wilson_inputs():
    tables = printed()
    sensor = tables["wilson_simple"]
    return {**process(tables), "k_m": sensor["k_m"], "k_mm": sensor["k_mm"], "m": sensor["m"], "r1": sensor["r1"],
            "a1": sensor["w1"] / sensor["l1"]}


def widlar_inputs():
    tables = printed()
    sensor = tables["widlar_simple"]
    return {**process(tables), "k_m": sensor["k_m"], "k_mm": sensor["k_mm"], "m": sensor["m"], "r1": sensor["r1"],
            "a1": sensor["w1"] / sensor["l"], "a2": sensor["w2"] / sensor["l"], "a5": sensor["w5"] / sensor["l"]}


def sensor_inputs(**changes):
    """A Widlar-simple point with every coefficient distinct and non-zero."""
    inputs = {"vtn": 0.75, "k_vtn": -1.6e-3, "k_vtnvtn": -3e-6, "k_mun": -5e-3, "k_munmun": 1.6e-5, "k_m": 1.2e-3,
              "k_mm": -4e-6, "k_r1": -2.2e-3, "k_r1r1": 6e-6, "m": 30.0, "r1": 300e3, "a1": 0.5, "a2": 10.0,
              "a5": 2.0, "mu_n_cox": 3e-4}
    inputs.update(changes)
    return {key: value for key, value in inputs.items() if value is not None}


# Thesis' own values

def test_kmun_is_relation_2_9_at_300_k():
    assert wilson_inputs()["k_mun"] == pytest.approx(-6.0521e-3, rel=1e-6)


def test_wilson_widlar_reproduces_table_3_1():
    assert published.wilson_widlar(wilson_inputs()).q == pytest.approx(printed()["wilson_simple"]["slope"], rel=0.005)


def test_wilson_widlar_matches_a_hand_calculation():
    # (3.3) as a quadratic in sqrt(I1): m·R1·s² - sqrt(2/U)·s - VTn = 0
    u = 388e-4 * 3.45e-13 / 11e-7 * 1e4 * 0.2
    s = (math.sqrt(2 / u) + math.sqrt(2 / u + 4 * 2 * 80e3 * 0.82)) / (2 * 2 * 80e3)
    vout = 2 * 80e3 * s * s

    # (3.11) term by term, with k = kµn + km + kR1
    a = 1 / (u * 2 * 80e3)
    y = vout - 0.82 - a
    kv, k = -1.5e-3 / 0.82, -6.0521e-3 + 0.21411e-3 - 2.84e-3
    q = -1.5e-3 - k * a + ((kv - k) * a - k * a * a) / y

    prediction = published.wilson_widlar(wilson_inputs())
    assert vout == pytest.approx(1.77472, abs=1e-5)
    assert q == pytest.approx(4.0684e-3, rel=1e-4)
    assert prediction.vout == pytest.approx(vout, rel=1e-9)
    assert prediction.q == pytest.approx(q, rel=1e-9)


def test_widlar_reproduces_table_5_1():
    assert published.widlar(widlar_inputs()).q == pytest.approx(printed()["widlar_simple"]["slope"], rel=0.01)


# Transcription of the conditions

def test_wilson_widlar_dq_dt_is_relation_3_16():
    inputs = wilson_inputs()
    inputs.update(k_mm=3e-7, k_vtnvtn=-5e-6)
    kv, kvv, vtn = inputs["k_vtn"], inputs["k_vtnvtn"], inputs["vtn"]
    k = inputs["k_mun"] + inputs["k_m"] + inputs["k_r1"]
    kk = inputs["k_munmun"] + inputs["k_mm"] + inputs["k_r1r1"]
    umr = inputs["mu_n_cox"] * inputs["a1"] * inputs["m"] * inputs["r1"]
    y = math.sqrt(1 / umr ** 2 + 2 * vtn / umr)

    condition = ((kvv + kv ** 2) * vtn + (k ** 2 - kk) / umr
                 - 1 / y ** 3 * ((kv - k) / umr - k / umr ** 2) ** 2
                 - 1 / y * (kvv - kk + k ** 2 - kv * k) / umr
                 - 1 / y * (2 * k ** 2 - kk) / umr ** 2)
    assert published.wilson_widlar(inputs).dq_dt == pytest.approx(condition, rel=1e-12)


def widlar_parts(inputs):
    """X, sqrt(m/a2), m·R1·W, Z of (5.10) and the bracket of (5.16)."""
    vtn, kv, km, kmu, kr = (inputs[key] for key in ("vtn", "k_vtn", "k_m", "k_mun", "k_r1"))
    m, r1, w, a2 = inputs["m"], inputs["r1"], inputs["mu_n_cox"], inputs["a2"]
    x = 1 / math.sqrt(inputs["a1"]) + 1 / math.sqrt(inputs["a5"]) - math.sqrt(m / a2)
    root = math.sqrt(m / a2)
    z = math.sqrt(x ** 4 / (m * r1 * w) ** 2 + 2 * x ** 2 * vtn / (m * r1 * w))
    bracket = ((x ** 2 * (kv - kmu - km - kr) - x * root * km) / (m * r1 * w) * vtn
               - (x ** 3 * root * km + x ** 4 * (km + kmu + kr)) / (m * r1 * w) ** 2)
    return x, root, m * r1 * w, z, bracket


def test_widlar_dq_dt_is_relation_5_22_over_m_r1_w():
    inputs = sensor_inputs()
    vtn, kv, kvv = inputs["vtn"], inputs["k_vtn"], inputs["k_vtnvtn"]
    km, kmu, kr, kmm, kmumu, krr = (inputs[key] for key in ("k_m", "k_mun", "k_r1", "k_mm", "k_munmun", "k_r1r1"))
    m, a2 = inputs["m"], inputs["a2"]
    x, root, mrw, z, bracket = widlar_parts(inputs)

    condition = ((kvv + kv ** 2) * vtn + m / (2 * a2) * km ** 2 / mrw
                 + 0.5 * x * root * (km * (3 * km + 2 * kr + 2 * kmu) - 2 * kmm) / mrw
                 + x ** 2 * (kmm + kmumu + krr - (km + kmu + kr) ** 2) / mrw
                 - 1 / z ** 2 * bracket ** 2
                 + vtn / z * x ** 2 * (kvv - kmumu - kmm - krr + (kv - kmu - km - kr) ** 2) / mrw
                 - vtn / z * (2 * x * root * (km * (kv - kmu - km - kr) + kmm) + m / (2 * a2) * km ** 2) / mrw
                 + 1 / z * (1.5 * x ** 2 * m / a2 * km ** 2
                            + x ** 3 * root * (km * (3.5 * km + 4 * kmu + 4 * kr) - kmm)) / mrw ** 2
                 + 1 / z * x ** 4 * ((km + kr + kmu) ** 2 - kmm - krr - kmumu) / mrw ** 2)
    assert published.widlar(inputs).dq_dt == pytest.approx(condition, rel=1e-12)


def volts_scaled(inputs, scale):
    """The same circuit with voltages in a unit 1/scale as large, the currents held: VTn·c, R1·c, µn·Cox/c²."""
    return {**inputs, "vtn": inputs["vtn"] * scale, "r1": inputs["r1"] * scale,
            "mu_n_cox": inputs["mu_n_cox"] / scale ** 2}


def test_widlar_is_consistent_in_its_units_but_for_the_printed_1_over_z2():
    base, scaled = published.widlar(sensor_inputs()), published.widlar(volts_scaled(sensor_inputs(), 3.0))
    assert scaled.vout == pytest.approx(3 * base.vout, rel=1e-12)
    assert scaled.q == pytest.approx(3 * base.q, rel=1e-12)

    # The squared bracket over Z² goes as volt², so it adds (9 - 3) times itself. Without m·R1·W under the
    # second to fourth terms of (5.22) these would break the balance too.
    x, root, mrw, z, bracket = widlar_parts(sensor_inputs())
    assert scaled.dq_dt - 3 * base.dq_dt == pytest.approx(-6 * bracket ** 2 / z ** 2, rel=1e-6)


def test_wilson_widlar_keeps_the_printed_inconsistency_of_3_11():
    base, scaled = published.wilson_widlar(wilson_inputs()), published.wilson_widlar(volts_scaled(wilson_inputs(), 3.0))
    assert scaled.vout == pytest.approx(3 * base.vout, rel=1e-12)
    assert scaled.q != pytest.approx(3 * base.q, rel=1e-3)


# Widlar variants

def test_widlar_without_m5_takes_x_of_5_23():
    inputs = sensor_inputs(a5=None, a2=40.0)
    x = 1 / math.sqrt(0.5) - math.sqrt(30 / 40)
    d = 30 * 300e3 * 3e-4
    vout = 0.75 + x * x / d + math.sqrt(x ** 4 / d ** 2 + 2 * x * x * 0.75 / d)
    assert published.widlar(inputs).vout == pytest.approx(vout, rel=1e-12)


def test_widlar_counts_a6_like_m5():
    # One diode of ratio a equal in X to M5 and M6 together
    combined = 1 / (1 / math.sqrt(2.0) + 1 / math.sqrt(1.0)) ** 2
    assert published.widlar(sensor_inputs(a6=1.0)) == pytest.approx(published.widlar(sensor_inputs(a5=combined)))


def test_widlar_fails_where_x_is_zero():
    # 1/sqrt(1) + 1/sqrt(1) = sqrt(m/a2) with m = 4, a2 = 1
    with pytest.raises(MethodError, match=r"X of relation \(5.7\) is zero"):
        published.widlar(sensor_inputs(a1=1.0, a5=1.0, m=4.0, a2=1.0))


def test_widlar_a6_needs_a5():
    with pytest.raises(MethodError, match="input a5 is missing; a6 needs a5"):
        published.widlar(sensor_inputs(a5=None, a6=1.0))


# Garbled inputs

PREDICTORS = [(published.wilson_widlar, wilson_inputs), (published.widlar, widlar_inputs)]


@pytest.mark.parametrize("predictor, inputs", PREDICTORS)
def test_each_missing_input_is_named(predictor, inputs):
    for key in inputs():
        if key == "a5":
            continue
        damaged = inputs()
        del damaged[key]
        with pytest.raises(MethodError, match=rf"^input {key} is missing$"):
            predictor(damaged)


@pytest.mark.parametrize("predictor, inputs", PREDICTORS)
def test_an_unknown_input_fails(predictor, inputs):
    with pytest.raises(MethodError, match="input 'r2' is unknown"):
        predictor({**inputs(), "r2": 1e3})


@pytest.mark.parametrize("key", ["r1", "m", "a1", "a2", "a5", "a6", "mu_n_cox", "vtn"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_a_value_that_must_be_positive_fails(key, value):
    predictors = [published.widlar] + ([published.wilson_widlar] if key in published.WILSON_KEYS else [])
    for predictor in predictors:
        inputs = wilson_inputs() if predictor is published.wilson_widlar else widlar_inputs()
        with pytest.raises(MethodError, match=rf"input {key} is {value!r} but must be positive"):
            predictor({**inputs, key: value})


def test_a_tiny_positive_value_passes():
    assert published.widlar({**widlar_inputs(), "a5": 1e-12}).vout > 0


@pytest.mark.parametrize("value", ["80e3", math.nan, math.inf, True, None, [80e3]])
@pytest.mark.parametrize("predictor, inputs", PREDICTORS)
def test_a_garbled_value_fails(predictor, inputs, value):
    with pytest.raises(MethodError, match=r"input r1 is .* not a finite real number"):
        predictor({**inputs(), "r1": value})


def test_inputs_that_are_not_a_mapping_fail():
    with pytest.raises(MethodError, match="must be a mapping"):
        published.wilson_widlar(list(wilson_inputs().items()))


def test_negative_coefficients_pass():
    assert published.wilson_widlar({**wilson_inputs(), "k_mm": -1e-6}).q > 0

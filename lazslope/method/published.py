"""The predictors as printed in Design of New Integrated Analog Temperature Sensors in CMOS Technology
(V. B. Marinca, 2011). Relation numbers below are that thesis' own."""
from . import MethodError, Prediction, read, root

WILSON_KEYS = ("vtn", "k_vtn", "k_vtnvtn", "k_mun", "k_munmun", "k_m", "k_mm", "k_r1", "k_r1r1", "m", "r1", "a1",
               "mu_n_cox")
WIDLAR_KEYS = WILSON_KEYS + ("a2",)
WIDLAR_OPTIONAL = ("a5", "a6")


def _sums(values):
    first = values["k_mun"] + values["k_m"] + values["k_r1"]
    second = values["k_munmun"] + values["k_mm"] + values["k_r1r1"]
    return first, second


def wilson_widlar(inputs):
    """Wilson-simple sensor of section 3.2: VOUT of (3.9), Q of (3.11) and dQ/dT as the left-hand side of
    (3.16).

    (3.11) is kept as printed. Its first bracket term lacks the factor VTn that the derivative of (3.7) has,
    so Q is not the derivative of VOUT here, and exact.wilson_widlar gives the corrected value.
    """
    values = read(inputs, WILSON_KEYS)
    vtn, kv, kvv = values["vtn"], values["k_vtn"], values["k_vtnvtn"]
    k, kk = _sums(values)

    # A = 1/(U·m·R1) with U = µn·Cox·a1
    a = 1 / (values["mu_n_cox"] * values["a1"] * values["m"] * values["r1"])
    y = root(a * a + 2 * vtn * a, "Y^2 of relation (3.7)")
    vout = vtn + a + y

    bracket = (kv - k) * a - k * a * a
    q = kv * vtn - k * a + bracket / y

    dq_dt = ((kvv + kv * kv) * vtn + (k * k - kk) * a - bracket * bracket / y ** 3
             - a * (kvv - kk + k * k - kv * k) / y - a * a * (2 * k * k - kk) / y)
    return Prediction(vout, q, dq_dt)


def widlar(inputs):
    """Widlar-simple sensor of section 5.2: VOUT of (5.11), Q of (5.17) and dQ/dT as the left-hand side of
    (5.22), all with the + root.

    Without a5 the design has no M5 and X is that of (5.23). A zero a5 is an error, not a missing M5. An a6
    adds the third diode of our sensor to X like M5, which the thesis does not have.

    (5.9) as printed has 2·X² in its bracket where (5.10) and (5.11) have X², and we follow (5.10) and (5.11)
    because they are what the thesis evaluates. The text of (5.22) prints its second to fourth terms without
    a denominator, but (5.20), from which they come, has m·R1·W under all three, so we read all three over
    m·R1·W. The other terms are as printed, including 1/Z² in front of the squared bracket.
    """
    values = read(inputs, WIDLAR_KEYS, WIDLAR_OPTIONAL)
    if "a6" in values and "a5" not in values:
        raise MethodError("input a5 is missing; a6 needs a5, because M6 stands on M5")
    vtn, kv, kvv = values["vtn"], values["k_vtn"], values["k_vtnvtn"]
    km, kmm = values["k_m"], values["k_mm"]
    k, kk = _sums(values)

    # X of (5.7), or of (5.23) without M5
    s = root(values["m"] / values["a2"], "m/a2")
    x = 1 / root(values["a1"], "a1") - s
    for key in WIDLAR_OPTIONAL:
        if key in values:
            x += 1 / root(values[key], key)

    d = values["m"] * values["r1"] * values["mu_n_cox"]
    z = root(x ** 4 / d ** 2 + 2 * x * x * vtn / d, "Z^2 of relation (5.10)")
    if z == 0:
        raise MethodError("X of relation (5.7) is zero, so Z of (5.10) is zero and (5.17) divides by it")
    vout = vtn + x * x / d + z

    bracket = (x * x * (kv - k) - x * s * km) / d * vtn - (x ** 3 * s * km + x ** 4 * k) / d ** 2
    q = kv * vtn - (x * s * km + x * x * k) / d + bracket / z

    dq_dt = ((kvv + kv * kv) * vtn
             + (s * s / 2 * km * km + x * s / 2 * (km * (3 * km + 2 * values["k_r1"] + 2 * values["k_mun"]) - 2 * kmm)
                + x * x * (kk - k * k)) / d
             - bracket * bracket / z ** 2
             + vtn / z * x * x * (kvv - kk + (kv - k) ** 2) / d
             - vtn / z * (2 * x * s * (km * (kv - k) + kmm) + s * s / 2 * km * km) / d
             + (1.5 * x * x * s * s * km * km + x ** 3 * s * (km * (3.5 * km + 4 * values["k_mun"] + 4 * values["k_r1"])
                                                            - kmm)) / (z * d ** 2)
             + x ** 4 * (k * k - kk) / (z * d ** 2))
    return Prediction(vout, q, dq_dt)

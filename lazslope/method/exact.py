"""The loop equations of Design of New Integrated Analog Temperature Sensors in CMOS Technology (V. B. Marinca,
2011) without the printed simplifications, with Q and dQ/dT as exact derivatives of the root.

Every temperature-dependent input X follows X(T0 + t) = X0·exp(kX·t + kXX·t²/2), which has kX and kXX of
relations (2.2) and (2.3) at T0, so dX/dT = kX·X and d²X/dT² = (kXX + kX²)·X there.
"""
import dataclasses
import math

from . import COEFFICIENTS, MethodError, Prediction, read, root, together
from .published import WILSON_KEYS, WIDLAR_KEYS

TAP = ("r1b", "k_r1b", "k_r1br1b")
BODY = ("gamma", "phi")
DIODES = ("a5", "a6", "a1")

# Bisection steps and doublings of the upper bound in the widlar root search
STEPS = 200
DOUBLINGS = 60


@dataclasses.dataclass(frozen=True)
class Jet:
    """A value with its first and second partial derivatives in temperature t and output voltage v.

    Arithmetic on jets applies the chain rule, so a loop equation written once gives its value on floats and
    its exact partials on jets.
    """
    value: float
    t: float = 0.0
    v: float = 0.0
    tt: float = 0.0
    tv: float = 0.0
    vv: float = 0.0

    @staticmethod
    def of(other):
        return other if isinstance(other, Jet) else Jet(float(other))

    def apply(self, value, first, second):
        """g(self) from g, g' and g'' at self.value."""
        return Jet(value, first * self.t, first * self.v, second * self.t * self.t + first * self.tt,
                   second * self.t * self.v + first * self.tv, second * self.v * self.v + first * self.vv)

    def __add__(self, other):
        other = Jet.of(other)
        return Jet(self.value + other.value, self.t + other.t, self.v + other.v, self.tt + other.tt,
                   self.tv + other.tv, self.vv + other.vv)

    __radd__ = __add__

    def __neg__(self):
        return Jet(-self.value, -self.t, -self.v, -self.tt, -self.tv, -self.vv)

    def __sub__(self, other):
        return self + -Jet.of(other)

    def __rsub__(self, other):
        return Jet.of(other) - self

    def __mul__(self, other):
        other = Jet.of(other)
        return Jet(self.value * other.value,
                   self.t * other.value + self.value * other.t,
                   self.v * other.value + self.value * other.v,
                   self.tt * other.value + 2 * self.t * other.t + self.value * other.tt,
                   self.tv * other.value + self.t * other.v + self.v * other.t + self.value * other.tv,
                   self.vv * other.value + 2 * self.v * other.v + self.value * other.vv)

    __rmul__ = __mul__

    def __truediv__(self, other):
        return self * Jet.of(other).reciprocal()

    def __rtruediv__(self, other):
        return Jet.of(other) * self.reciprocal()

    def reciprocal(self):
        if self.value == 0:
            raise MethodError("a denominator is zero")
        return self.apply(1 / self.value, -1 / self.value ** 2, 2 / self.value ** 3)

    def sqrt(self, what):
        value = root(self.value, what)
        if value == 0:
            raise MethodError(f"{what} is zero, where its square root has no derivative")
        return self.apply(value, 0.5 / value, -0.25 / (value * self.value))


def _sqrt(value, what):
    return value.sqrt(what) if isinstance(value, Jet) else root(value, what)


def shifted(inputs, t):
    """The inputs at T0 + t under the exponential law, with their coefficients carried along."""
    moved = dict(inputs)
    for key, (first, second) in COEFFICIENTS.items():
        if all(name in inputs for name in (key, first, second)):
            k, kk = inputs[first], inputs[second]
            moved[key] = inputs[key] * math.exp(k * t + kk * t * t / 2)
            moved[first] = k + kk * t
    return moved


def vout_at(predictor, inputs, t):
    """VOUT of a predictor at T0 + t, for finite differences of the root itself."""
    return predictor(shifted(inputs, t)).vout


def _jets(values):
    """Each temperature-dependent input as a jet in t, the others as they are."""
    jets = dict(values)
    for key, (first, second) in COEFFICIENTS.items():
        if key in values:
            value, k, kk = values[key], values[first], values[second]
            jets[key] = Jet(value, t=k * value, tt=(kk + k * k) * value)
    return jets


def wilson_widlar(inputs):
    """Wilson-simple sensor: V1 = m·I1·R1a is the root of relation (3.5), VTn + sqrt(2·V1/(U·m·R1a)) = V1, that
    is V1 = VTn + A + Y with A = 1/(U·m·R1a) and Y of (3.7).

    With the tap (r1b, k_r1b and k_r1br1b), r1 is R1a and VOUT = V1·(1 + R1b/R1a). Without it VOUT = V1.
    The root VTn + A - Y lies below VTn and so does not satisfy (3.5).
    """
    values = read(inputs, WILSON_KEYS, TAP)
    tapped = together(values, TAP)
    jets = _jets(values)

    a = 1 / (jets["mu_n_cox"] * values["a1"] * jets["m"] * jets["r1"])
    y = _sqrt(a * a + 2 * jets["vtn"] * a, "Y^2 of relation (3.7)")
    vout = jets["vtn"] + a + y
    if tapped:
        vout = vout * (1 + jets["r1b"] / jets["r1"])
    return Prediction(vout.value, vout.t, vout.tt)


def _threshold(values, source):
    if not values.get("gamma"):
        return values["vtn"]
    phi = values["phi"]
    return values["vtn"] + values["gamma"] * (_sqrt(phi + source, "phi + VSB") - math.sqrt(phi))


def _loop(values, v):
    """f(V) = VGS5 + VGS6 + VGS1 - VGS2 - V of the lower loop, zero at the operating point, with I2 = V/R1 and
    I1 = I2/m. Each VGS is VT(VSB) + sqrt(2·I/(µn·Cox·a))."""
    d = values["m"] * values["r1"] * values["mu_n_cox"]
    overdrive = _sqrt(2 * v / d, "2·VOUT/(m·R1·µn·Cox)")

    stack = 0.0
    for key in DIODES:
        if key in values:
            stack = stack + _threshold(values, stack) + overdrive / math.sqrt(values[key])

    gate = _threshold(values, v) + overdrive * _sqrt(values["m"] / values["a2"], "m/a2")
    return stack - gate - v


def _operating_point(values):
    """The root of the unsquared loop equation, where f falls from positive to negative."""
    diodes = sum(key in values for key in DIODES)
    x = sum(1 / math.sqrt(values[key]) for key in DIODES if key in values) - math.sqrt(values["m"] / values["a2"])
    d = values["m"] * values["r1"] * values["mu_n_cox"]

    # Without M5 and M6 the thresholds cancel and f(0) = 0, so we start just above zero current
    low = 0.0 if diodes > 1 else 1e-6 * x * x / d
    if low == 0.0 and diodes == 1:
        raise MethodError("X is zero and there is no diode under M1, so the loop has only the zero-current state")
    if _loop(values, low) <= 0:
        raise MethodError(f"the loop equation is {_loop(values, low):.6g} V at VOUT = {low:.6g} V and falls from "
                          f"there (X = {x:.6g}), so the loop has only the zero-current state")

    high = (diodes - 1) * 2 * values["vtn"] + 3 * x * x / d + 1.0
    for _ in range(DOUBLINGS):
        if _loop(values, high) < 0:
            break
        high *= 2
    else:
        raise MethodError(f"the loop equation stays positive up to VOUT = {high:.6g} V")

    for _ in range(STEPS):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if _loop(values, middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def widlar(inputs):
    """Widlar-simple sensor with the lower loop VGS5(I1) [+ VGS6(I1)] + VGS1(I1) = VGS2(I2) + I2·R1, relation
    (5.1), solved numerically for VOUT = I2·R1.

    Without a5 there is no M5, and a6 adds M6 between M5 and M1. gamma (V^0.5) and phi (V) give the body effect
    VT = vtn + gamma·(sqrt(phi + VSB) - sqrt(phi)), with M5 at VSB = 0, M6 on M5, M1 on the stack and M2 at
    VSB = VOUT, so that VT1 + VT5 [+ VT6] - VT2 takes the place of VTn. gamma and phi are held constant in
    temperature. With gamma zero or absent and M5 and M1 alone, VOUT = VTn + X²/D + Z with X of (5.7), Z of
    (5.10) and D = m·R1·µn·Cox.

    We take the root of the unsquared loop, which for X > 0 is the larger root of the quadratic and for X < 0
    the smaller. Q = -f_T/f_V and dQ/dT = -(f_TT + 2·f_TV·Q + f_VV·Q²)/f_V follow from f(V, T) = 0.
    """
    values = read(inputs, WIDLAR_KEYS, (*DIODES[:2], *BODY))
    together(values, BODY)
    if "a6" in values and "a5" not in values:
        raise MethodError("input a5 is missing; a6 needs a5, because M6 stands on M5")

    vout = _operating_point(values)
    f = _loop(_jets(values), Jet(vout, v=1.0))
    if f.v == 0:
        raise MethodError(f"the loop equation does not change with VOUT at {vout:.6g} V, so the slope is undefined")
    q = -f.t / f.v
    dq_dt = -(f.tt + 2 * f.tv * q + f.vv * q * q) / f.v
    return Prediction(vout, q, dq_dt)

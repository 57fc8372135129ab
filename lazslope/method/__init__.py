import collections.abc
import dataclasses
import math
import numbers

# Ratios, resistances, the gain factor, the threshold and the surface potential
POSITIVE = ("vtn", "m", "r1", "r1b", "a1", "a2", "a5", "a6", "mu_n_cox", "phi")
NOT_NEGATIVE = ("gamma",)

# Each temperature-dependent input with its first and second order coefficients, relations (2.2) and (2.3)
COEFFICIENTS = {"vtn": ("k_vtn", "k_vtnvtn"), "mu_n_cox": ("k_mun", "k_munmun"), "m": ("k_m", "k_mm"),
                "r1": ("k_r1", "k_r1r1"), "r1b": ("k_r1b", "k_r1br1b")}


class MethodError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Prediction:
    """Output voltage in V, its slope Q in V/K and the slope's derivative dQ/dT in V/K^2."""
    vout: float
    q: float
    dq_dt: float


def read(inputs, required, optional=()):
    """The inputs as floats, after checking that every required key is there, no other key is, and each value
    is a finite real number, positive where it must be."""
    if not isinstance(inputs, collections.abc.Mapping):
        raise MethodError(f"the inputs must be a mapping of names to numbers, not {type(inputs).__name__}")
    for key in required:
        if key not in inputs:
            raise MethodError(f"input {key} is missing")
    unknown = [key for key in inputs if key not in required and key not in optional]
    if unknown:
        raise MethodError(f"input {unknown[0]!r} is unknown here; the inputs are "
                          f"{', '.join((*required, *optional))}")

    values = {}
    for key, value in inputs.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MethodError(f"input {key} is {value!r}, which is not a finite real number")
        if key in POSITIVE and value <= 0:
            raise MethodError(f"input {key} is {value!r} but must be positive")
        if key in NOT_NEGATIVE and value < 0:
            raise MethodError(f"input {key} is {value!r} but must not be negative")
        values[key] = float(value)
    return values


def together(values, keys):
    """Keys that are optional as a group: all of them or none."""
    given = [key for key in keys if key in values]
    if given and len(given) < len(keys):
        missing = next(key for key in keys if key not in values)
        raise MethodError(f"input {missing} is missing; {given[0]} needs {', '.join(keys)} together")
    return bool(given)


def root(value, what):
    """Real square root of a float that fails, naming the quantity, where there is none."""
    if value < 0:
        raise MethodError(f"{what} is negative ({value:.6g}), so it has no real square root")
    return math.sqrt(value)

import math
import numbers

from . import MethodError

STEPS = 200


def _evaluate(predictor, inputs, name, value):
    trial = dict(inputs)
    trial[name] = value
    try:
        prediction = predictor(trial)
    except MethodError as error:
        raise MethodError(f"at {name} = {value:.6g}: {error}") from None
    return prediction, prediction.dq_dt


def flat_slope(predictor, inputs, name, low, high, tolerance=1e-12, steps=STEPS):
    """The value of input name between low and high at which predictor(inputs).dq_dt = 0, the other inputs
    held, and the prediction there.

    predictor is any callable that takes a mapping and returns an object with dq_dt. The search is bisection
    until the bracket is narrower than tolerance times its larger end, and it fails if that takes more than
    steps halvings.
    """
    if name not in inputs:
        raise MethodError(f"{name} is not an input of the design, so it cannot be solved for")
    for end in (low, high):
        if isinstance(end, bool) or not isinstance(end, numbers.Real) or not math.isfinite(end):
            raise MethodError(f"the bracket end {end!r} for {name} is not a finite real number")
    if low >= high:
        raise MethodError(f"the bracket for {name} must rise, but it runs from {low:.6g} to {high:.6g}")

    low_prediction, low_change = _evaluate(predictor, inputs, name, low)
    high_prediction, high_change = _evaluate(predictor, inputs, name, high)
    if low_change == 0:
        return low, low_prediction
    if high_change == 0:
        return high, high_prediction
    if (low_change > 0) == (high_change > 0):
        raise MethodError(f"dQ/dT does not change sign between {name} = {low:.6g} and {high:.6g}: it is "
                          f"{low_change:+.6g} V/K^2 at the one end and {high_change:+.6g} V/K^2 at the other, "
                          f"so there is no flat slope to solve for")

    rising = high_change > 0
    for _ in range(steps):
        middle = (low + high) / 2
        prediction, change = _evaluate(predictor, inputs, name, middle)
        if change == 0:
            return middle, prediction
        if (change > 0) == rising:
            high = middle
        else:
            low = middle
        if high - low <= tolerance * max(abs(low), abs(high)):
            return middle, prediction
    raise MethodError(f"dQ/dT = 0 for {name} was not found to a relative {tolerance:g} in {steps} halvings; "
                      f"the bracket is {low:.6g} to {high:.6g}")

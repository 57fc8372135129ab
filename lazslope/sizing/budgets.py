import dataclasses
import math
import numbers


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Budget:
    """One row of the sizing's budgets: the figure, whether it is held from above (max) or below (min), the
    sizing's target and the specification's limit (None where the specification has none)."""
    figure: str
    sense: str
    target: float
    limit: float | None
    unit: str
    about: str

    def passes(self, value, bound):
        return value <= bound if self.sense == "max" else value >= bound

    def margin(self, value, bound):
        """The distance of value inside bound, in parts of bound; negative outside."""
        return (bound - value) / bound if self.sense == "max" else (value - bound) / bound


# The worst of the fifteen corners of each figure is held to its target, and the worst of the limits ranks the
# candidates
BUDGETS = (
    Budget("idd_ua", "max", 2.0, 8.0, "uA", "supply current at 27 C and 3.3 V, start-up included"),
    Budget("slope_mv_c", "min", 1.3, 1.0, "mV/C", "magnitude of the least-squares slope"),
    Budget("nonlin_pct", "max", 0.6, 1.0, "%", "nonlinearity against the best-fit line"),
    Budget("vddmin_v", "max", 2.2, 2.5, "V", "lowest supply that keeps the slope within 2 % at -40 and 125 C"),
    Budget("line_pct_v", "max", 0.7, 1.0, "%/V", "line sensitivity from 2.7 to 3.6 V at -40, 27 and 125 C"),
    Budget("area_um2", "max", 12000.0, 15000.0, "um2", "area of the units, strips, start-up and array overheads"),
    Budget("i1_na", "min", 1.0, None, "nA", "left-branch current from -40 to 125 C"),
)
BY_FIGURE = {budget.figure: budget for budget in BUDGETS}


def _value(value, what):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SizingError(f"{what} is {value!r}, which is not a finite number")
    return float(value)


def worst(values, figure):
    """The worst (value, corner) of one figure over {corner: value}. A corner without a value (None) is worst of
    all, because the sensor has no working state there. Of equal values the corner that sorts first is kept."""
    budget = BY_FIGURE[figure]
    if not values:
        raise SizingError(f"{figure} has no corner, so it has no worst")
    found = None
    for corner in sorted(values):
        value = _value(values[corner], f"{figure} at {corner}")
        if value is None:
            return None, corner
        if found is None or (value > found[0] if budget.sense == "max" else value < found[0]):
            found = value, corner
    return found


@dataclasses.dataclass(frozen=True)
class Verdict:
    """The worst corner of each figure, the budgets missed with their figures, and the smallest margin against
    the specification's limits (None where a corner has no working state)."""
    worst: dict
    missed: tuple
    failed: tuple
    margin: float | None


def judge(figures):
    """figures maps each budget's figure to {corner: value}; area_um2 may hold a single corner 'layout'."""
    worst_of = {}
    missed, failed, margins = [], [], []
    for budget in BUDGETS:
        if budget.figure not in figures:
            raise SizingError(f"the figure {budget.figure} is missing, so the candidate cannot be judged")
        value, corner = worst(figures[budget.figure], budget.figure)
        worst_of[budget.figure] = (value, corner)
        if value is None:
            missed.append(f"{budget.figure}: no working state at {corner}")
            failed.append(f"{budget.figure}: no working state at {corner}")
            continue
        if not budget.passes(value, budget.target):
            missed.append(f"{budget.figure} = {value:.4g} {budget.unit} at {corner}, beyond the target of "
                          f"{budget.target:g}")
        if budget.limit is not None:
            margins.append(budget.margin(value, budget.limit))
            if not budget.passes(value, budget.limit):
                failed.append(f"{budget.figure} = {value:.4g} {budget.unit} at {corner}, beyond the limit of "
                              f"{budget.limit:g}")
    margin = None if any(value is None for value, _ in worst_of.values()) else min(margins)
    return Verdict(worst_of, tuple(missed), tuple(failed), margin)


def rank(entries):
    """entries: (name, Verdict). Candidates that meet every budget come first, then those that meet the
    specification, each by their smallest margin against its limits, largest first, and then by name, so that
    the order does not depend on the order given. Candidates that miss the specification are left out."""
    kept = [(name, verdict) for name, verdict in entries if not verdict.failed and verdict.margin is not None]
    return sorted(kept, key=lambda entry: (bool(entry[1].missed), -entry[1].margin, entry[0]))

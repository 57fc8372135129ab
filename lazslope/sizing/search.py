import concurrent.futures
import dataclasses
import itertools
import multiprocessing
import pathlib
import random

from .. import design as designs
from ..fit import data as device_data
from ..fit.kit import MOS_CORNERS
from ..method import MethodError
from ..method import loop
from . import area, predict, startup
from .budgets import BY_FIGURE, SizingError, judge
from .resistors import quantize

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
STARTUP = ("MS1", "MS2", "MS3")

# The diodes of each cell's left branch, which share one choice
DIODES = {"widlar_peaking": ("M1", "M5", "M6"), "widlar_peaking_two_diode": ("M1", "M5")}


def arrays(cell):
    return tuple(name for name, (owner, _, _) in designs.EVERY_ARRAY.items() if owner == cell)


@dataclasses.dataclass(frozen=True)
class Choice:
    """A unit (width, length and fingers) and its count of one device."""
    width_um: float
    length_um: float
    fingers: int
    units: int


@dataclasses.dataclass(frozen=True)
class Candidate:
    """The discrete choices of one sizing: each device of the arrays, the resistor types and the slope target."""
    devices: tuple          # (name, Choice) of the diodes, M2, M3 and M4
    r1: str
    r4: str
    target_mv_c: float

    @property
    def name(self):
        parts = [f"{name}={choice.units}x{choice.width_um:g}/{choice.length_um:g}"
                 + (f"/{choice.fingers}" if choice.fingers > 1 else "") for name, choice in self.devices]
        return " ".join([*parts, f"R1={self.r1}", f"R4={self.r4}", f"Q={self.target_mv_c:g}"])


@dataclasses.dataclass(frozen=True)
class Space:
    """The choices of the search of one cell: for the diodes (which share one), M2, M3 and M4 the units with their
    counts, the resistor types of R1 and R4 with their strip widths, the slope targets, the start-up, the longest
    strip, and how many candidates are drawn with which seed."""
    cell: str
    diodes: tuple
    m2: tuple
    m3: tuple
    m4: tuple
    r1: tuple
    r4: tuple
    strip_width_um: dict
    targets_mv_c: tuple
    startup_units: int      # of MS1 and MS2, which take the diodes' unit
    longest_strip_um: float
    seed: int
    limit: int

    def check(self):
        """Fails for a cell without a search, a unit outside the kit's limits, an odd count, a resistor type without a strip width, or a
        limit below one candidate."""
        if self.cell not in DIODES:
            raise SizingError(f"lazslope.sizing does not size {self.cell!r}; it sizes {', '.join(DIODES)}")
        for role, model, choices in (("diodes", NMOS, self.diodes), ("M2", NMOS, self.m2), ("M3", PMOS, self.m3),
                                     ("M4", PMOS, self.m4)):
            if not choices:
                raise SizingError(f"the search space has no choice for {role}")
            for choice in choices:
                unit = designs.Unit(model, choice.width_um, choice.length_um, choice.fingers)
                try:
                    designs.check_unit(unit, f"the search space's {role} choice")
                except designs.DesignError as error:
                    raise SizingError(str(error)) from None
                if isinstance(choice.units, bool) or not isinstance(choice.units, int) or choice.units <= 0 \
                        or choice.units % 2:
                    raise SizingError(f"the search space's {role} choice of {choice.units!r} units is no positive "
                                      f"even count")
        if not isinstance(self.startup_units, int) or self.startup_units <= 0 or self.startup_units % 2:
            raise SizingError(f"the start-up's {self.startup_units!r} units are no positive even count")
        for model in (*self.r1, *self.r4):
            if model not in self.strip_width_um:
                raise SizingError(f"the search space gives no strip width for {model}")
        if not isinstance(self.limit, int) or self.limit < 1:
            raise SizingError(f"the search space's limit must be a count of 1 or more, not {self.limit!r}")

    def candidates(self):
        """Every combination where they are no more than limit, else limit of them drawn with the seed, in the
        order of the combinations."""
        combinations = list(itertools.product(self.diodes, self.m2, self.m3, self.m4, self.r1, self.r4,
                                              self.targets_mv_c))
        if len(combinations) > self.limit:
            picked = sorted(random.Random(self.seed).sample(range(len(combinations)), self.limit))
            combinations = [combinations[index] for index in picked]
        return [Candidate((*((name, diode) for name in DIODES[self.cell]), ("M2", m2), ("M3", m3), ("M4", m4)),
                          r1, r4, target) for diode, m2, m3, m4, r1, r4, target in combinations]


def _device(name, model, choice, series=1):
    return designs.Device(name, designs.Unit(model, choice.width_um, choice.length_um, choice.fingers, series),
                          choice.units)


def draft(candidate, space, pullup_series, resistors=None):
    """The design of a candidate. Without resistors its R1 and R4 are one strip each, which the predictor's
    resistances replace."""
    devices = {name: _device(name, PMOS if name in ("M3", "M4") else NMOS, choice)
               for name, choice in candidate.devices}
    diode = dict(candidate.devices)["M5"]
    for name in ("MS1", "MS2"):
        devices[name] = _device(name, NMOS, dataclasses.replace(diode, units=space.startup_units))
    devices["MS3"] = startup.pullup(pullup_series)
    if resistors is None:
        resistors = {name: designs.Resistor(name, model, space.strip_width_um[model], 10.0, 1)
                     for name, model in (("R1", candidate.r1), ("R4", candidate.r4))}
    return designs.Design(pathlib.Path(f"candidate {candidate.name}"), space.cell, devices, resistors)


@dataclasses.dataclass(frozen=True)
class Solved:
    candidate: Candidate
    design: object          # the quantized design, or None
    reason: str | None      # why there is none


def solve(candidate, space, pullup_series, tables, coefficients):
    """R1 and R4 of a candidate at tt, quantized to strips."""
    try:
        found = predict.solve_resistors(draft(candidate, space, pullup_series), candidate.target_mv_c,
                                        tables=tables, coefficients=coefficients)
    except (SizingError, MethodError) as error:
        return Solved(candidate, None, str(error))
    data = device_data.load(coefficients)
    resistors = {}
    for name, model, value in (("R1", candidate.r1, found.r1), ("R4", candidate.r4, found.r4)):
        resistors[name] = quantize(data, name, model, space.strip_width_um[model], value, space.longest_strip_um)
    design = draft(candidate, space, pullup_series, resistors)

    # A candidate over the specification's area cannot be chosen, so its corners are not predicted
    drawn = area.total(design, arrays(space.cell), STARTUP)
    limit = BY_FIGURE["area_um2"].limit
    if drawn > limit:
        return Solved(candidate, None, f"its area of {drawn:.0f} um2 is over the limit of {limit:g} um2, with R1 of "
                                       f"{found.r1 / 1e6:.3g} MOhm and R4 of {found.r4 / 1e6:.3g} MOhm")
    return Solved(candidate, design, None)


def corner_figures(designs_, mos, tables, coefficients):
    """Figures of each design at the three resistor corners of one MOS corner."""
    found = []
    for design in designs_:
        entry = {}
        for corner, (process, _) in loop.CORNERS.items():
            if process == mos:
                entry[corner] = predict.figures(design, corner, tables, coefficients)
        found.append(entry)
    return found


def _pool(workers):
    return concurrent.futures.ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"))


def search(space, pullup_series, tables=loop.TABLES, coefficients=loop.COEFFICIENTS, workers=None,
           progress=None):
    """Every candidate of the space solved at tt, quantized and predicted at the fifteen corners. Returns the
    solved candidates and, for those with a design, their figures and verdicts."""
    candidates = space.candidates()
    with _pool(workers) as pool:
        solved = list(pool.map(solve, candidates, itertools.repeat(space), itertools.repeat(pullup_series),
                               itertools.repeat(tables), itertools.repeat(coefficients)))
    if progress:
        progress(f"{sum(item.design is not None for item in solved)} of {len(solved)} candidates have R1 and R4")
    ready = [item for item in solved if item.design is not None]
    return solved, [(item, *judged) for item, judged in zip(ready, predict_corners(
        [item.design for item in ready], tables, coefficients, workers))]


def predict_corners(designs_, tables=loop.TABLES, coefficients=loop.COEFFICIENTS, workers=None):
    """For each design, its figures at the fifteen corners, their verdict, node A at -40 and 125 C at each corner
    and the reasons of the corners without a state. A worker takes each MOS corner, so that it loads the tables of
    that corner only."""
    with _pool(min(workers or len(MOS_CORNERS), len(MOS_CORNERS))) as pool:
        by_corner = dict(zip(MOS_CORNERS, pool.map(corner_figures, itertools.repeat(designs_), MOS_CORNERS,
                                                   itertools.repeat(tables), itertools.repeat(coefficients))))
    results = []
    for place, design in enumerate(designs_):
        figures = {name: {} for name in ("idd_ua", "slope_mv_c", "nonlin_pct", "vddmin_v", "line_pct_v", "i1_na")}
        reasons = []
        node_a = {}
        for mos in MOS_CORNERS:
            for corner, (values, nodes, why) in by_corner[mos][place].items():
                for name, value in values.items():
                    figures[name][corner] = value
                node_a |= {(corner, temperature): value for temperature, value in nodes.items()}
                reasons += [f"{corner}: {text}" for text in why]
        figures["area_um2"] = {"estimate": area.total(design, arrays(design.cell), STARTUP)}
        results.append((figures, judge(figures), node_a, reasons))
    return results

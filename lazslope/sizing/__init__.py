import collections
import dataclasses
import pathlib

from .. import design as designs
from ..fit import kit as kits
from ..fit import tables as device_tables
from ..method import loop
from . import search, startup
from .budgets import BUDGETS, SizingError, judge, rank
from .spaces import SPACES

GENERATOR = "lazslope.sizing"


@dataclasses.dataclass(frozen=True)
class Result:
    """The sized design with its candidate, its figures at the fifteen corners and their verdict, node A at -40 and
    125 C at each corner, the pull-up's current at each MOS corner, the count of MS2 with the corner that set it,
    and the outcome of every candidate."""
    design: object
    candidate: object
    figures: dict
    verdict: object
    node_a: dict
    pullup_currents: dict
    sense: tuple
    outcomes: list


def missing_tables(space, series, tables):
    """The units of the space without a table at every MOS corner."""
    units = {startup.pullup(series).unit}
    for choice in (*space.diodes, *space.m2):
        units.add(designs.Unit(search.NMOS, choice.width_um, choice.length_um, choice.fingers))
    for choice in (*space.m3, *space.m4):
        units.add(designs.Unit(search.PMOS, choice.width_um, choice.length_um, choice.fingers))
    return sorted((unit.key for unit in units
                   if not all(device_tables.path_of(tables, loop.KIT, unit.key, corner).is_file()
                              for corner in kits.MOS_CORNERS)), key=str)


def size(name, folder="build/sizing", tables=loop.TABLES, coefficients=loop.COEFFICIENTS, workers=None,
         progress=None):
    """Size a sensor by the search space of that name: the pull-up first, then every candidate of the space, and
    the start-up's sense device for the chosen one. Fails with its reason when no candidate meets the
    specification."""
    if name not in SPACES:
        raise SizingError(f"no search space {name!r}; the spaces are {', '.join(SPACES)}")
    space = SPACES[name]
    cell = space.cell
    space.check()
    say = progress or (lambda text: None)
    folder = pathlib.Path(folder)
    kit = kits.kit()

    # Pull-up
    series, currents = startup.pullup_series(folder / "pullup", kit, workers)
    say(f"the pull-up takes {startup.PULLUP_STRINGS} strings of {series} units")

    # Tables of every unit of the space
    for unit in missing_tables(space, series, tables):
        say(f"building the tables of {device_tables.describe(unit)}")
        device_tables.build(unit, kits.MOS_CORNERS, folder / "tables", tables, kit, workers=workers)

    # Candidates
    solved, results = search.search(space, series, tables, coefficients, workers, say)
    outcomes = [(item.candidate.name, item.reason) for item in solved if item.design is None]
    entries = [(item.candidate.name, verdict) for item, _, verdict, _, _ in results]
    outcomes += [(name, verdict) for name, verdict in entries]
    ranked = rank(entries)
    if not ranked:
        if not results:
            kinds = collections.Counter(_kind(reason) for _, reason in outcomes)
            counts = ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items()))
            raise SizingError(f"none of the {len(outcomes)} candidates of {cell} is left to predict at every corner: "
                              f"{counts}. The first: {outcomes[0][1]}")
        # The candidate nearest the specification, for the reason
        judged = [entry for entry in results if entry[2].margin is not None]
        if not judged:
            raise SizingError(f"no candidate of {cell} meets the specification at every corner; {len(results)} had "
                              f"R1 and R4, and none of them has a state with current at every corner")
        item, _, verdict, _, _ = max(judged, key=lambda entry: (entry[2].margin, entry[0].candidate.name))
        worst = "; ".join(f"{figure} {'none' if value is None else f'{value:.4g}'} at {corner}"
                          for figure, (value, corner) in verdict.worst.items())
        raise SizingError(f"no candidate of {cell} meets the specification at every corner; {len(results)} had R1 "
                          f"and R4. The nearest, {item.candidate.name}, with R1 of {item.design.resistors['R1'].strips} "
                          f"strips and R4 of {item.design.resistors['R4'].strips}, misses "
                          f"{'; '.join(verdict.failed)}. Its worst figures: {worst}")
    chosen = ranked[0][0]
    item, figures, verdict, node_a, _ = next(entry for entry in results if entry[0].candidate.name == chosen)

    # Sense device of the start-up
    count, worst = startup.sense_units(item.design, node_a, tables, coefficients)
    design = item.design
    if count != design.devices["MS2"].units:
        devices = dict(design.devices)
        devices["MS2"] = dataclasses.replace(devices["MS2"], units=count)
        design = dataclasses.replace(design, devices=devices)
        figures, verdict, node_a, _ = search.predict_corners([design], tables, coefficients, workers)[0]
    return Result(design, item.candidate, figures, verdict, node_a, currents[series], (count, worst), outcomes)


def _kind(reason):
    """The kind of a candidate's rejection before its corners, for a count of each."""
    if "no root" in reason:
        return "without a root of the slope target and dQ/dT = 0"
    if "has an on state" in reason:
        return "without a state with current over the grid"
    if "area of" in reason:
        return "over the specification's area"
    return "rejected otherwise"


def header(name, result):
    lines = [f"Written by {GENERATOR}: lazslope size {name}. Edit the search space, not this file.",
             f"Candidate: {result.candidate.name}."]
    if result.verdict.missed:
        lines.append("It misses these sizing budgets: " + "; ".join(result.verdict.missed) + ".")
    return lines


def write(name, result, path):
    """Write the sized design and read it back, so that nothing the reader refuses (an odd count, a unit off the
    grid) is ever left in designs/."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = designs.text(result.design, header(name, result))
    temporary = path.with_suffix(".partial")
    temporary.write_text(text)
    try:
        designs.read(temporary)
    except designs.DesignError as error:
        temporary.unlink()
        raise SizingError(f"the design sized by {name} would not read back: {error}") from None
    temporary.replace(path)
    return path


def _figure(value, budget):
    if value is None:
        return "none"
    return f"{value:.0f}" if budget.figure == "area_um2" else f"{value:.3f}"


def report(name, result):
    """The sizing as fixed-width text: the chosen candidate, its figures at every corner with the worst of each
    against its target, the start-up, and the outcome of every candidate."""
    lines = [f"Sizing of {result.design.cell} by the search space {name}", "", f"chosen: {result.candidate.name}", ""]
    for name, resistor in result.design.resistors.items():
        lines.append(f"{name}: {resistor.model}, {resistor.strips} strips of {resistor.width_um:g} x "
                     f"{resistor.length_um:g} um")
    corners = list(loop.CORNERS)
    shown = [budget for budget in BUDGETS if budget.figure != "area_um2"]
    lines += ["", f"{'corner':<12}" + "".join(f"{budget.figure:>13}" for budget in shown)]
    for corner in corners:
        lines.append(f"{corner:<12}" + "".join(f"{_figure(result.figures[budget.figure].get(corner), budget):>13}"
                                               for budget in shown))
    lines.append("")
    for budget in BUDGETS:
        value, corner = result.verdict.worst[budget.figure]
        lines.append(f"worst {budget.figure:<11} {_figure(value, budget):>10} {budget.unit:<5} at {corner:<11} "
                     f"target {budget.target:g}" + ("" if budget.limit is None else f", limit {budget.limit:g}"))
    count, (corner, temperature) = result.sense
    lines += ["", f"start-up: MS2 of {count} units, set by {corner} at {temperature:g} C; pull-up currents at 27 C "
                  "and 3.3 V in nA: " + ", ".join(f"{name} {value * 1e9:.0f}"
                                                  for name, value in result.pullup_currents.items())]
    lines += ["", "candidates:"]
    for name, outcome in sorted(result.outcomes, key=lambda entry: entry[0]):
        if isinstance(outcome, str):
            lines.append(f"  {name}: {outcome.split(': ', 1)[-1]}")
        else:
            state = "meets every budget" if not outcome.missed else (
                "misses the specification" if outcome.failed else f"misses {len(outcome.missed)} budgets")
            margin = "none" if outcome.margin is None else f"{outcome.margin:+.3f}"
            lines.append(f"  {name}: {state}, margin {margin}")
    return "\n".join(lines) + "\n"

import math
import re

import numpy

from .. import design as designs
from ..fit import ngspice
from ..fit import kit as kits
from ..fit.grid import REFERENCE_C
from ..fit.kit import MOS_CORNERS
from ..method import loop
from .budgets import SizingError

PMOS = "sg13_hv_pmos"

# The pull-up is strings of the kit's narrowest and longest PMOS unit with its gate on VSS. Two strings in
# parallel keep the count even. We take the fewest units in series that hold the pull-up's current at 27 C and
# 3.3 V within PULLUP_MAX_UA at every MOS corner, because that current counts in the supply budget.
PULLUP_UNIT = (0.3, 10.0, 1)
PULLUP_STRINGS = 2
PULLUP_SERIES = (4, 6, 8, 12, 16, 24, 32)
PULLUP_MAX_UA = 0.45

# The sense device MS2 must pull the injector's gate down against the pull-up wherever the loop is on: its
# current at the lowest node A with 0.1 V across it must be HOLD times the pull-up's largest current, at every
# corner at -40 and 125 C.
HOLD = 10.0
SENSE_VDS = 0.1
LARGEST_SENSE_UNITS = 64

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def pullup_deck(series, corner, kit, temperature_c=REFERENCE_C, vdd=loop.NOMINAL_VDD):
    """One string of the pull-up from VDD into a node held at VSS, its current printed as pullup_a."""
    width, length, fingers = PULLUP_UNIT
    chain = ["0", *(f"n{index}" for index in range(1, series)), "vdd"]
    lines = [f"* pull-up string of {series} at {corner}, {temperature_c:g} C", *kit.libraries(mos=corner),
             *(f"XP{index + 1} {chain[index]} 0 {chain[index + 1]} vdd {PMOS} w={width:g}u l={length:g}u "
               f"ng={fingers}" for index in range(series)),
             f"VDD vdd 0 dc {vdd:g}", ".control", ngspice.NO_TRANSIENT, f"option temp={temperature_c:g}", "op",
             "let pullup_a = -i(VDD)", "print pullup_a", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_current(output, what):
    found = re.findall(rf"^pullup_a = ({NUMBER})\s*$", output, flags=re.MULTILINE)
    if len(found) != 1:
        raise SizingError(f"ngspice printed pullup_a {len(found)} times for {what}")
    value = float(found[0])
    if not value > 0 or not math.isfinite(value):
        raise SizingError(f"ngspice printed a pull-up current of {value!r} A for {what}")
    return value


def pullup_series(folder, kit=None, workers=None, ngspice_command="ngspice"):
    """The fewest units in series of a pull-up string, and the pull-up's current of every count at 27 C and
    3.3 V at each MOS corner in A."""
    kit = kit or kits.kit()
    jobs = [ngspice.Job(f"pull-up of {series} at {corner}", pullup_deck(series, corner, kit))
            for series in PULLUP_SERIES for corner in MOS_CORNERS]
    outputs = ngspice.run(jobs, kit, folder, workers=workers, ngspice=ngspice_command)
    currents = {}
    for job, output in zip(jobs, outputs):
        series, corner = int(job.name.split()[2]), job.name.split()[-1]
        currents.setdefault(series, {})[corner] = PULLUP_STRINGS * parse_current(output, job.name)
    for series in PULLUP_SERIES:
        if max(currents[series].values()) <= PULLUP_MAX_UA * 1e-6:
            return series, currents
    raise SizingError(f"no pull-up of up to {PULLUP_SERIES[-1]} units in series keeps within {PULLUP_MAX_UA:g} uA "
                      f"at every corner")


def pullup(series):
    width, length, fingers = PULLUP_UNIT
    return designs.Device("MS3", designs.Unit(PMOS, width, length, fingers, series), PULLUP_STRINGS)


def sense_units(design, node_a, tables=loop.TABLES, coefficients=loop.COEFFICIENTS):
    """The fewest even units of MS2, of its own unit, that hold the injector's gate down wherever node_a maps
    (corner, temperature) to node A there. Returns the count and the (corner, temperature) that needs most."""
    sense = design.devices["MS2"].unit
    need = 0.0
    worst = None
    for (corner, temperature), gate in sorted(node_a.items()):
        sensor = loop.Sensor(design, design.cell, corner, tables, coefficients)
        top = max(loop.LINE_VDD)
        at = numpy.array([float(temperature)])
        pulled = sensor._current(sensor.devices["MS3"], top, top, 0.0, at)[0]
        one = sensor._current(sensor.devices["MS2"], gate, SENSE_VDS, 0.0, at)[0] / sensor.devices["MS2"].units
        units = HOLD * float(pulled) / float(one)
        if units > need:
            need, worst = units, (corner, temperature)
    count = max(2, 2 * math.ceil(need / 2))
    if count > LARGEST_SENSE_UNITS:
        raise SizingError(f"MS2 would need {count} units of {sense.width_um:g}/{sense.length_um:g} um to hold the "
                          f"injector off at {worst[0]} and {worst[1]:g} C")
    return count, worst

import dataclasses
import math
import pathlib
import re
import shutil
import subprocess

from . import design as designs
from . import netlist
from .fit import data as device_data
from .fit import kit as kits
from .fit import ngspice as spice
from .fit.grid import REFERENCE_C
from .sizing import resistors

CELLS = tuple(name for name, (_, kind, _) in designs.REGIONS.items() if kind == "resistor")
CONFIG = "signoff/widlar_peaking.toml"
EXTRACTED = "build/extracted"
FOLDER = "build/resistance"
COEFFICIENTS = "data/tc/sg13g2.toml"
KIT = "sg13g2"

LIMIT_PCT = 1.0

# A difference of exactly 1 % must not fail on the rounding of the float arithmetic
ROUNDING_PCT = 1e-9
VOLTAGE_V = 1.0
MOS_CORNER = "tt"
RESISTOR_CORNER = "typ"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CURRENT = re.compile(rf"^current = ({NUMBER})$")
DONE = "resistance check done"


class ResistanceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Result:
    cell: str
    resistor: str
    design_ohm: float
    extracted_ohm: float

    @property
    def difference_pct(self):
        return 100 * (self.extracted_ohm / self.design_ohm - 1)

    @property
    def passed(self):
        return abs(self.difference_pct) <= LIMIT_PCT + ROUNDING_PCT


def resistor_of(design, cell):
    """The Resistor object that a resistor region of the design holds."""
    if cell not in designs.EVERY_REGION or designs.EVERY_REGION[cell][1] != "resistor":
        raise ResistanceError(f"{cell!r} is no resistor region")
    owner, _, (name,) = designs.EVERY_REGION[cell]
    if design.cell != owner:
        raise ResistanceError(f"{design.path}: holds {design.cell}, not {owner}, which {cell} belongs to")
    return design.resistors[name]


def design_resistance(data, resistor):
    """The resistance of the drawn strips in ohm from the device data, at the check's corner and temperature."""
    return resistors.drawn(data, resistor, RESISTOR_CORNER, REFERENCE_C)


def extract(cells, config=CONFIG, signoff="signoff"):
    """Run signoff's extraction, which writes EXTRACTED/CELL.spice for each cell."""
    executable = shutil.which(signoff)
    if not executable:
        raise ResistanceError(f"{signoff} is not on PATH; the resistance check needs its extraction")
    done = subprocess.run([executable, "extract", config, *cells], capture_output=True, text=True)
    if done.returncode:
        raise ResistanceError(f"signoff extract failed with exit status {done.returncode}:\n"
                              f"{(done.stdout + done.stderr).strip()}")


def ports(path, cell, expected):
    """The port order of the extracted subcircuit, which must hold each of the expected ports once."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResistanceError(f"{path}: cannot read the extracted netlist of {cell} ({error.strerror})") from None
    found = [line.split()[2:] for line in text.splitlines()
             if line.split()[:2] == [".subckt", cell] or line.split()[:2] == [".SUBCKT", cell]]
    if len(found) != 1:
        raise ResistanceError(f"{path}: holds {len(found)} subcircuits named {cell}, not one")
    [order] = found
    if sorted(order) != sorted(expected):
        raise ResistanceError(f"{path}: {cell} has the ports {' '.join(order)}, not {' '.join(expected)}")
    return order


def deck(cell, path, order, ends, kit):
    """An operating point of the extracted region alone, VOLTAGE_V on end A and end B and VSS at 0 V. The
    current is taken in end A's source."""
    first, last = ends
    nodes = {first: "a", last: "b", "VSS": "vss"}
    lines = [f"* lazslope resistance check of {cell}, extracted", *kit.libraries(mos=MOS_CORNER, resistor=RESISTOR_CORNER),
             f".include {pathlib.Path(path).resolve()}", f"X1 {' '.join(nodes[port] for port in order)} {cell}",
             f"VA a 0 dc {VOLTAGE_V:g}", "VB b 0 dc 0", "VSS vss 0 dc 0", ".control", spice.NO_TRANSIENT,
             "set numdgt=10", f"option temp={REFERENCE_C:g}", "op", "let current = -i(VA)", "print current",
             f"echo {DONE}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output, cell):
    """The current into end A in A. Fails unless ngspice printed it exactly once, positive and finite, and ran
    to the deck's end."""
    currents = []
    done = False
    for line in output.splitlines():
        text = line.strip()
        if text == DONE:
            done = True
            continue
        if text.startswith("current"):
            match = CURRENT.match(text)
            if not match:
                raise ResistanceError(f"{cell}: ngspice printed an unreadable current line: {text!r}")
            currents.append(float(match.group(1)))
    if not done:
        raise ResistanceError(f"{cell}: the deck did not run to its end")
    if len(currents) != 1:
        raise ResistanceError(f"{cell}: ngspice printed {len(currents)} currents, not one")
    [current] = currents
    if not math.isfinite(current) or current <= 0:
        raise ResistanceError(f"{cell}: ngspice printed a current of {current!r} A into end A")
    return current


def measure(design_path, cells=CELLS, extracted=EXTRACTED, folder=FOLDER, coefficients=COEFFICIENTS, *, kit=KIT,
            ngspice="ngspice"):
    """Simulate each region's extracted netlist in EXTRACTED/CELL.spice and return a Result for each."""
    design = designs.read(design_path)
    data = device_data.load(coefficients)
    kit = kits.kit(kit)
    if not shutil.which(ngspice):
        raise ResistanceError(f"{ngspice} is not on PATH; the resistance check needs it")
    jobs, found = [], []
    for cell in cells:
        resistor = resistor_of(design, cell)
        expected = netlist.region_ports(design.cell, cell)
        path = pathlib.Path(extracted) / f"{cell}.spice"
        order = ports(path, cell, expected)
        jobs.append(spice.Job(f"{cell} extracted", deck(cell, path, order, expected[:2], kit)))
        found.append((cell, resistor, design_resistance(data, resistor)))
    try:
        outputs = spice.run(jobs, kit, folder, workers=1, ngspice=ngspice)
    except kits.FitError as error:
        raise ResistanceError(f"the resistance check stopped: {error}") from None
    return [Result(cell, resistor.name, design_ohm, VOLTAGE_V / parse(output, cell))
            for (cell, resistor, design_ohm), output in zip(found, outputs)]


def table(results):
    lines = [f"{'region':<8}{'resistor':<10}{'design ohm':>14}{'extracted ohm':>16}{'difference %':>15}  verdict"]
    for result in results:
        lines.append(f"{result.cell:<8}{result.resistor:<10}{result.design_ohm:>14.1f}{result.extracted_ohm:>16.1f}"
                     f"{result.difference_pct:>15.3f}  {'PASS' if result.passed else 'FAIL'}")
    return lines


def judge(results):
    """Fails with each region that misses the limit."""
    if not results:
        raise ResistanceError("no region was checked")
    missed = [f"{result.cell} by {result.difference_pct:+.3f} %" for result in results if not result.passed]
    if missed:
        raise ResistanceError(f"the extracted resistance misses the design's by more than {LIMIT_PCT:g} %: "
                              f"{', '.join(missed)}")

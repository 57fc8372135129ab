import dataclasses
import math
import numbers
import pathlib
import re

from .coefficients import Polynomial
from .grid import TEMPERATURES_C
from .kit import FitError, Kit, kit as named_kit
from .ngspice import NO_TRANSIENT, Job, run

KINDS = ("pmos", "nmos")

# Nodes of the deck for each role; any other role becomes a node of its own name
NODES = {"in": "in", "out": "out", "supply": "supply", "ground": "0"}
RESERVED = {"in", "out", "supply", "ground", "gnd", "0"}
INTERNAL = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

VALUE = re.compile(r"^(i\(vout\)|v\(in\))\s*=\s*(\S+)$")
POINT = re.compile(r"^mirror_point\s+(\d+)$")


@dataclasses.dataclass(frozen=True)
class MirrorRatio:
    """Current ratio m = Iout/Iin of a mirror taken alone, with the thesis' km and kmm."""
    cell: str
    mos_corner: str
    resistor_corner: str
    temperatures_c: tuple
    input_currents: tuple
    output_currents: tuple
    ratios: tuple
    polynomial: Polynomial

    def m(self, temperature_c):
        return self.polynomial(temperature_c)

    def km(self, temperature_c):
        """km = (1/m) dm/dT in 1/K."""
        return self.polynomial.first(temperature_c)

    def kmm(self, temperature_c):
        """kmm = dkm/dT in 1/K^2."""
        return self.polynomial.second(temperature_c)

    def _index(self, temperature_c):
        for index, simulated in enumerate(self.temperatures_c):
            if simulated == temperature_c:
                return index
        raise FitError(f"{self.cell}: {temperature_c} C is not a temperature of the run; "
                       f"they are {', '.join(format(t, 'g') for t in self.temperatures_c)} C")

    def km_average(self, low_c, high_c, middle_c):
        """Average km over low to high, (m[high] - m[low]) / (m[middle]*(high - low)), in 1/K.

        Relation (2.4) as printed divides the step of the output current by the step of the input current, which
        gives about 1/(high - low) for a mirror of steady ratio. We take the step of the ratio, which is what its
        value of 0.106e-3 /K for a 1:2 mirror implies."""
        if not low_c < high_c:
            raise FitError(f"{self.cell}: the average km needs a low temperature below the high one, "
                           f"not {low_c} and {high_c} C")
        if not low_c <= middle_c <= high_c:
            raise FitError(f"{self.cell}: the middle temperature {middle_c} C is outside {low_c} to {high_c} C")
        low, high, middle = self._index(low_c), self._index(high_c), self._index(middle_c)
        return (self.ratios[high] - self.ratios[low]) / (self.ratios[middle] * (high_c - low_c))


def subcircuit_ports(netlist, cell):
    """The ports of one .subckt in a SPICE file, in order."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise FitError(f"the netlist {path} does not exist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    found = []
    for line in lines:
        words = line.split(";", 1)[0].split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            found.append(tuple(ports))
    if not found:
        raise FitError(f"the subcircuit {cell} is not in {path}")
    if len(found) > 1:
        raise FitError(f"the subcircuit {cell} is defined {len(found)} times in {path}")
    if not found[0]:
        raise FitError(f"the subcircuit {cell} in {path} has no ports")
    return found[0]


def _nodes(netlist, cell, ports, extra):
    """The deck node of each port of the cell, in port order."""
    declared = subcircuit_ports(netlist, cell)
    by_name = {port.lower(): port for port in declared}
    roles = {}
    for port, role in ports.items():
        if port.lower() not in by_name:
            raise FitError(f"{cell}: the port {port} given a role is not a port of {cell}; "
                           f"its ports are {' '.join(declared)}")
        if by_name[port.lower()] in roles:
            raise FitError(f"{cell}: the port {by_name[port.lower()]} is given a role twice")
        roles[by_name[port.lower()]] = role

    missing = [port for port in declared if port not in roles]
    if missing:
        raise FitError(f"{cell}: the port{'s' if len(missing) > 1 else ''} {' '.join(missing)} "
                       f"{'have' if len(missing) > 1 else 'has'} no role")
    for role in ("in", "out"):
        if role not in roles.values():
            raise FitError(f"{cell}: no port has the role {role!r}")

    nodes = []
    for port in declared:
        role = roles[port]
        if role in NODES:
            nodes.append(NODES[role])
        elif role.lower() in RESERVED or not INTERNAL.fullmatch(role):
            raise FitError(f"{cell}: the role {role!r} of port {port} is neither in, out, supply or ground "
                           f"nor a plain node name of its own")
        else:
            nodes.append(role)

    # A node of its own that reaches one port and no extra line floats, and the mirror then gives a ratio near zero
    words = [word.lower() for line in extra for word in line.split()]
    for node in set(nodes) - set(NODES.values()):
        if nodes.count(node) + words.count(node.lower()) < 2:
            raise FitError(f"{cell}: the node {node} reaches one port and no extra line, so it floats")
    return nodes


def _currents(input_current, temperatures_c, cell):
    if isinstance(input_current, numbers.Real):
        currents = [float(input_current)] * len(temperatures_c)
    else:
        currents = [float(value) for value in input_current]
        if len(currents) != len(temperatures_c):
            raise FitError(f"{cell}: {len(currents)} input currents for {len(temperatures_c)} temperatures")
    for temperature, current in zip(temperatures_c, currents):
        if not (math.isfinite(current) and current > 0):
            raise FitError(f"{cell}: the input current at {temperature:g} C is {current!r}; it must be positive")
    return currents


def deck(netlist, cell, nodes, kind, currents, temperatures_c, output_voltage, supply, libraries, extra):
    """The ngspice deck: one operating point per temperature, printing the output current and input voltage."""
    if kind == "pmos":
        source = f"Iin in 0 dc {currents[0]!r}"
    else:
        source = f"Iin supply in dc {currents[0]!r}"
    moving = len(set(currents)) > 1

    lines = [f"* current ratio of {cell}", *libraries, f".include {pathlib.Path(netlist).resolve()}",
             f"Vsupply supply 0 dc {supply!r}", f"Vout out 0 dc {output_voltage!r}", source,
             f"Xmirror {' '.join(nodes)} {cell}", *extra, ".control", NO_TRANSIENT, "set numdgt=10"]
    for index, (temperature, current) in enumerate(zip(temperatures_c, currents)):
        lines.append(f"option temp={temperature!r}")
        if moving:
            lines.append(f"alter iin dc = {current!r}")
        lines += ["op", f"echo mirror_point {index}", "print i(vout)", "print v(in)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output, temperatures_c, what):
    """Output current as printed and input voltage at each temperature, read strictly."""
    values = [{} for _ in temperatures_c]
    point = None
    for line in output.splitlines():
        line = line.strip()
        marker = POINT.match(line)
        if marker:
            point = int(marker.group(1))
            if point >= len(values):
                raise FitError(f"{what}: ngspice printed a point {point} that the deck does not hold")
            if "marker" in values[point]:
                raise FitError(f"{what}: ngspice printed the point at {temperatures_c[point]:g} C twice")
            values[point]["marker"] = line
            continue
        if not line.startswith(("i(vout)", "v(in)")):
            continue

        matched = VALUE.match(line)
        if point is None or not matched:
            raise FitError(f"{what}: cannot read the ngspice line {line!r}")
        name, text = matched.groups()
        temperature = temperatures_c[point]
        if name in values[point]:
            raise FitError(f"{what}: ngspice printed {name} twice at {temperature:g} C")
        try:
            values[point][name] = float(text)
        except ValueError:
            raise FitError(f"{what}: cannot read {name} = {text} at {temperature:g} C") from None
        if not math.isfinite(values[point][name]):
            raise FitError(f"{what}: {name} is {text} at {temperature:g} C")

    read = []
    for temperature, value in zip(temperatures_c, values):
        for name in ("i(vout)", "v(in)"):
            if name not in value:
                raise FitError(f"{what}: ngspice printed no {name} at {temperature:g} C")
        read.append((value["i(vout)"], value["v(in)"]))
    return read


def ratio(netlist, cell, ports, input_current, *, kind, output_voltage, supply=3.3, mos_corner="tt",
          resistor_corner="typ", temperatures_c=TEMPERATURES_C, kit=None, folder, ngspice="ngspice", extra=()):
    """Current ratio of a mirror fed by a current source, with its output held at a fixed voltage.

    The kit is a Kit or the name of one, sg13g2 when none is given. Extra deck lines may use the nodes in, out and
    supply, 0 for ground, and the names of the other roles.
    """
    what = f"{cell} at {mos_corner} and {resistor_corner}"
    if kind not in KINDS:
        raise FitError(f"{cell}: the mirror kind {kind!r} is neither {' nor '.join(KINDS)}")
    if not (math.isfinite(supply) and supply > 0):
        raise FitError(f"{cell}: the supply of {supply!r} V must be positive")
    if not (math.isfinite(output_voltage) and 0 <= output_voltage <= supply):
        raise FitError(f"{cell}: the output voltage of {output_voltage!r} V is outside 0 to {supply!r} V")
    temperatures_c = tuple(float(temperature) for temperature in temperatures_c)
    if len(set(temperatures_c)) != len(temperatures_c):
        raise FitError(f"{cell}: a temperature is given twice")
    currents = _currents(input_current, temperatures_c, cell)
    extra = list(extra)
    nodes = _nodes(netlist, cell, ports, extra)

    if not isinstance(kit, Kit):
        kit = named_kit(kit or "sg13g2")
    libraries = kit.libraries(mos=mos_corner, resistor=resistor_corner)

    text = deck(netlist, cell, nodes, kind, currents, temperatures_c, float(output_voltage), float(supply),
                libraries, extra)
    [output] = run([Job(f"the current ratio of {what}", text)], kit, folder, workers=1, ngspice=ngspice)

    # Output current out of the mirror for pmos, into it for nmos
    sign = 1.0 if kind == "pmos" else -1.0
    outputs = []
    for temperature, (current, input_voltage) in zip(temperatures_c, parse(output, temperatures_c, what)):
        if not 0 < input_voltage < supply:
            raise FitError(f"{what}: the input node is at {input_voltage:g} V at {temperature:g} C, outside 0 to "
                           f"{supply:g} V, so the mirror does not carry the input current")
        if sign * current <= 0:
            raise FitError(f"{what}: the output current is {sign * current:g} A at {temperature:g} C; "
                           f"it must flow {'out of' if kind == 'pmos' else 'into'} the mirror")
        outputs.append(sign * current)

    ratios = [output / current for output, current in zip(outputs, currents)]
    polynomial = Polynomial.fit(temperatures_c, ratios, what=f"the current ratio of {what}")
    return MirrorRatio(cell, mos_corner, resistor_corner, temperatures_c, tuple(currents), tuple(outputs),
                       tuple(ratios), polynomial)

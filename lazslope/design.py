import dataclasses
import math
import pathlib
import tomllib

# Mirror arrays of each sensor and the devices that each holds, in array order
ARRAYS = {
    "wp_nmos_mirror": ("widlar_peaking", "nmos", ("M1", "M5", "M6", "M2")),
    "wp_pmos_mirror": ("widlar_peaking", "pmos", ("M3", "M4")),
}

# Arrays that are read from a design but not drawn: the Wilson-Widlar sensor's, which is not drawn yet, and those
# of the thesis' two-diode form of the Widlar-peaking sensor, a study cell that is sized but never laid out
UNDRAWN_ARRAYS = {
    "ww_nmos_mirror": ("wilson_widlar", "nmos", ("M1", "M2")),
    "ww_pmos_mirror": ("wilson_widlar", "pmos", ("M3", "M4")),
    "two_diode_nmos_mirror": ("widlar_peaking_two_diode", "nmos", ("M1", "M5", "M2")),
    "two_diode_pmos_mirror": ("widlar_peaking_two_diode", "pmos", ("M3", "M4")),
}
EVERY_ARRAY = {**ARRAYS, **UNDRAWN_ARRAYS}

# The other regions of each sensor's layout, a resistor or the start-up each, with the devices that each holds
REGIONS = {
    "wp_r1": ("widlar_peaking", "resistor", ("R1",)),
    "wp_r4": ("widlar_peaking", "resistor", ("R4",)),
    "wp_startup": ("widlar_peaking", "startup", ("MS1", "MS2", "MS3")),
}
UNDRAWN_REGIONS = {
    "two_diode_r1": ("widlar_peaking_two_diode", "resistor", ("R1",)),
    "two_diode_r4": ("widlar_peaking_two_diode", "resistor", ("R4",)),
    "two_diode_startup": ("widlar_peaking_two_diode", "startup", ("MS1", "MS2", "MS3")),
    "ww_r1a": ("wilson_widlar", "resistor", ("R1a",)),
    "ww_r1b": ("wilson_widlar", "resistor", ("R1b",)),
    "ww_r2": ("wilson_widlar", "resistor", ("R2",)),
    "ww_startup": ("wilson_widlar", "startup", ("MS1", "MS2", "MS3")),
}
EVERY_REGION = {**REGIONS, **UNDRAWN_REGIONS}

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


def owner(cell):
    """The sensor that a mirror array or a region belongs to, or the cell itself."""
    for table in (EVERY_ARRAY, EVERY_REGION):
        if cell in table:
            return table[cell][0]
    return cell


def parts(sensor):
    """The mirror arrays and then the regions of a sensor."""
    return tuple(name for table in (EVERY_ARRAY, EVERY_REGION) for name, (cell, _, _) in table.items()
                 if cell == sensor)

# Devices outside the arrays (the start-up) with their model, and the resistors of each sensor
STARTUP = {cell: {"MS1": "sg13_hv_nmos", "MS2": "sg13_hv_nmos", "MS3": "sg13_hv_pmos"}
           for cell in ("widlar_peaking", "widlar_peaking_two_diode", "wilson_widlar")}
RESISTORS = {"widlar_peaking": ("R1", "R4"), "widlar_peaking_two_diode": ("R1", "R4"),
             "wilson_widlar": ("R1a", "R1b", "R2")}
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")

# Resistor strips stay within the widths of the device data, which never extrapolates
RESISTOR_WIDTH_UM = (0.5, 5.0)

# The kit's PCell limits of its 3.3 V devices. A finger narrower than 0.30 um gets no contacts.
MIN_LENGTH_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
MAX_LENGTH_UM = 10.0
MIN_FINGER_UM = 0.30
MAX_FINGER_UM = 10.0
MAX_FINGERS = 100
FINGER_GRID_UM = 0.01
GRID_UM = 0.005

DEVICE_KEYS = ("model", "width_um", "length_um", "fingers", "units")
STARTUP_KEYS = (*DEVICE_KEYS, "series")
RESISTOR_KEYS = ("model", "width_um", "length_um", "strips")


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Unit:
    """One unit transistor, or a string of series units with one gate. The width is the total over the
    fingers."""
    model: str
    width_um: float
    length_um: float
    fingers: int
    series: int = 1

    @property
    def finger_um(self):
        return self.width_um / self.fingers

    @property
    def key(self):
        return self.model, self.width_um, self.length_um, self.fingers, self.series


@dataclasses.dataclass(frozen=True)
class Device:
    """A transistor of equal units in parallel."""
    name: str
    unit: Unit
    units: int


@dataclasses.dataclass(frozen=True)
class Resistor:
    """Equal strips of one width in series."""
    name: str
    model: str
    width_um: float
    length_um: float
    strips: int


@dataclasses.dataclass(frozen=True)
class Design:
    path: pathlib.Path
    cell: str
    devices: dict
    resistors: dict

    def array(self, name):
        """The devices of one mirror array, in array order."""
        cell, _, names = EVERY_ARRAY[name]
        if cell != self.cell:
            raise DesignError(f"{self.path}: the array {name} belongs to {cell}, not to {self.cell}")
        return [self.devices[device] for device in names]

    @property
    def units(self):
        """The distinct units of the design's transistors."""
        return tuple(dict.fromkeys(device.unit for device in self.devices.values()))


def _on_grid(value, grid):
    return math.isclose(value / grid, round(value / grid), abs_tol=1e-6)


def _table(path, data, where, keys):
    if not isinstance(data, dict):
        raise DesignError(f"{path}: [{where}] must be a table")
    for key in data:
        if key not in keys:
            raise DesignError(f"{path}: [{where}] has an unknown key '{key}'")
    for key in keys:
        if key not in data:
            raise DesignError(f"{path}: [{where}] has no key '{key}'")
    return data


def _number(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DesignError(f"{path}: [{where}] {key} must be a positive number, not {value!r}")
    return float(value)


def _count(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{path}: [{where}] {key} must be a whole number, not {value!r}")
    if value <= 0:
        raise DesignError(f"{path}: [{where}] {key} must be positive, not {value}")
    return value


def check_unit(unit, where):
    """Fails, naming where, for a unit outside the kit's limits or off its grid."""
    low = MIN_LENGTH_UM[unit.model]
    if not low - 1e-9 <= unit.length_um <= MAX_LENGTH_UM + 1e-9 or not _on_grid(unit.length_um, GRID_UM):
        raise DesignError(f"{where} length_um must lie from {low} to {MAX_LENGTH_UM} um on a {GRID_UM} um grid, "
                          f"not {unit.length_um}")
    if unit.fingers > MAX_FINGERS:
        raise DesignError(f"{where} fingers must be at most {MAX_FINGERS}, not {unit.fingers}")
    if not MIN_FINGER_UM - 1e-9 <= unit.finger_um <= MAX_FINGER_UM + 1e-9 or not _on_grid(unit.finger_um,
                                                                                          FINGER_GRID_UM):
        raise DesignError(f"{where} a finger of width_um/fingers = {unit.finger_um:g} um must lie from "
                          f"{MIN_FINGER_UM} to {MAX_FINGER_UM} um and be a multiple of {FINGER_GRID_UM} um")


def _device(path, name, data, model, startup):
    where = f"device.{name}"
    _table(path, data, where, STARTUP_KEYS if startup else DEVICE_KEYS)
    if data["model"] != model:
        raise DesignError(f"{path}: [{where}] model must be {model}, not {data['model']!r}")
    unit = Unit(model, _number(path, where, "width_um", data["width_um"]),
                _number(path, where, "length_um", data["length_um"]), _count(path, where, "fingers", data["fingers"]),
                _count(path, where, "series", data["series"]) if startup else 1)
    check_unit(unit, f"{path}: [{where}]")
    units = _count(path, where, "units", data["units"])
    if units % 2:
        raise DesignError(f"{path}: [{where}] units must be even, so that half lie in each row of an array and "
                          f"every device is drawn alike, not {units}")
    return Device(name, unit, units)


def _resistor(path, name, data):
    where = f"resistor.{name}"
    _table(path, data, where, RESISTOR_KEYS)
    if data["model"] not in RESISTOR_MODELS:
        raise DesignError(f"{path}: [{where}] model must be one of {', '.join(RESISTOR_MODELS)}, not {data['model']!r}")
    resistor = Resistor(name, data["model"], _number(path, where, "width_um", data["width_um"]),
                        _number(path, where, "length_um", data["length_um"]), _count(path, where, "strips", data["strips"]))
    low, high = RESISTOR_WIDTH_UM
    if not low - 1e-9 <= resistor.width_um <= high + 1e-9 or not _on_grid(resistor.width_um, GRID_UM):
        raise DesignError(f"{path}: [{where}] width_um must lie from {low} to {high} um on a {GRID_UM} um grid, "
                          f"not {resistor.width_um}")
    if resistor.length_um < resistor.width_um - 1e-9 or not _on_grid(resistor.length_um, GRID_UM):
        raise DesignError(f"{path}: [{where}] length_um must be at least the width, one square, on a {GRID_UM} um "
                          f"grid, not {resistor.length_um}")
    return resistor


def read(path):
    """Read a sized design. Every value must be given; nothing is guessed."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML: {error}") from None

    for key in data:
        if key not in ("cell", "device", "resistor"):
            raise DesignError(f"{path}: unknown key '{key}'")
    for key in ("cell", "device", "resistor"):
        if key not in data:
            raise DesignError(f"{path}: no key '{key}'")
    cell = data["cell"]
    in_arrays = {name: MODELS[kind] for owner, kind, names in EVERY_ARRAY.values() if owner == cell
                 for name in names}
    if not in_arrays or cell not in STARTUP:
        raise DesignError(f"{path}: cell {cell!r} is no sensor of ours")
    models = {**in_arrays, **STARTUP[cell]}

    for key in ("device", "resistor"):
        if not isinstance(data[key], dict):
            raise DesignError(f"{path}: '{key}' must hold tables")
    for name in data["device"]:
        if name not in models:
            raise DesignError(f"{path}: [device.{name}] is no device of {cell}")
    for array, (owner, _, names) in EVERY_ARRAY.items():
        for name in names if owner == cell else ():
            if name not in data["device"]:
                raise DesignError(f"{path}: no table [device.{name}], which the array {array} holds")
    for name in STARTUP[cell]:
        if name not in data["device"]:
            raise DesignError(f"{path}: no table [device.{name}], which the start-up holds")
    devices = {name: _device(path, name, table, models[name], name in STARTUP[cell])
               for name, table in data["device"].items()}

    for name in RESISTORS[cell]:
        if name not in data["resistor"]:
            raise DesignError(f"{path}: no table [resistor.{name}], which {cell} holds")
    for name in data["resistor"]:
        if name not in RESISTORS[cell]:
            raise DesignError(f"{path}: [resistor.{name}] is no resistor of {cell}")
    resistors = {name: _resistor(path, name, table) for name, table in data["resistor"].items()}
    return Design(path, cell, devices, resistors)


def _value(value):
    """A TOML number: whole numbers as they are, lengths rounded to a thousandth of a um."""
    if isinstance(value, int):
        return str(value)
    return repr(round(float(value), 3))


def text(design, header):
    """The TOML text of a design that read() gives back, with the lines of header as comments on top. The
    devices come in array order, then the start-up, then the resistors."""
    lines = [f"# {line}" if line else "#" for line in header]
    lines += [f'cell = "{design.cell}"']
    names = [name for owner, _, members in EVERY_ARRAY.values() if owner == design.cell for name in members]
    for name in (*names, *STARTUP[design.cell]):
        device = design.devices[name]
        unit = device.unit
        lines += ["", f"[device.{name}]", f'model = "{unit.model}"', f"width_um = {_value(unit.width_um)}",
                  f"length_um = {_value(unit.length_um)}", f"fingers = {unit.fingers}", f"units = {device.units}"]
        if name in STARTUP[design.cell]:
            lines.append(f"series = {unit.series}")
    for name in RESISTORS[design.cell]:
        resistor = design.resistors[name]
        lines += ["", f"[resistor.{name}]", f'model = "{resistor.model}"', f"width_um = {_value(resistor.width_um)}",
                  f"length_um = {_value(resistor.length_um)}", f"strips = {resistor.strips}"]
    return "\n".join(lines) + "\n"

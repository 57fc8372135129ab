import dataclasses
import math
import pathlib
import tomllib

# Mirror arrays of each sensor and the devices that each holds, in array order
ARRAYS = {
    "wp_nmos_mirror": ("widlar_peaking", "nmos", ("M1", "M5", "M6", "M2")),
    "wp_pmos_mirror": ("widlar_peaking", "pmos", ("M3", "M4")),
}

# The Wilson-Widlar sensor's arrays are read from its design but not drawn yet
UNDRAWN_ARRAYS = {
    "ww_nmos_mirror": ("wilson_widlar", "nmos", ("M1", "M2")),
    "ww_pmos_mirror": ("wilson_widlar", "pmos", ("M3", "M4")),
}
EVERY_ARRAY = {**ARRAYS, **UNDRAWN_ARRAYS}

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Devices outside the arrays (the start-up) with their model, and the resistors of each sensor
STARTUP = {cell: {"MS1": "sg13_hv_nmos", "MS2": "sg13_hv_nmos", "MS3": "sg13_hv_pmos"}
           for cell in ("widlar_peaking", "wilson_widlar")}
RESISTORS = {"widlar_peaking": ("R1", "R4"), "wilson_widlar": ("R1a", "R1b", "R2")}
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")

# Resistor strips stay within the widths of the device data, which never extrapolates
RESISTOR_WIDTH_UM = (0.5, 5.0)

# Smallest drawn length of the kit's 3.3 V devices, and the smallest finger width with contacts
MIN_LENGTH_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
MIN_FINGER_UM = 0.30
FINGER_GRID_UM = 0.01
GRID_UM = 0.005

UNIT_KEYS = ("model", "width_um", "length_um", "fingers")
DEVICE_KEYS = ("unit", "units")
RESISTOR_KEYS = ("model", "width_um", "length_um", "strips")


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    model: str
    width_um: float
    length_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.width_um / self.fingers


@dataclasses.dataclass(frozen=True)
class Device:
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
    units: dict
    devices: dict
    resistors: dict

    def array(self, name):
        """The devices of one mirror array, in array order."""
        cell, _, names = EVERY_ARRAY[name]
        if cell != self.cell:
            raise DesignError(f"{self.path}: the array {name} belongs to {cell}, not to {self.cell}")
        return [self.devices[device] for device in names]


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


def _unit(path, name, data):
    where = f"unit.{name}"
    _table(path, data, where, UNIT_KEYS)
    if name in MODELS and data["model"] != MODELS[name]:
        raise DesignError(f"{path}: [{where}] model must be {MODELS[name]}, not {data['model']!r}")
    if data["model"] not in MODELS.values():
        raise DesignError(f"{path}: [{where}] model must be one of {', '.join(MODELS.values())}, not {data['model']!r}")
    unit = Unit(name, data["model"], _number(path, where, "width_um", data["width_um"]),
                _number(path, where, "length_um", data["length_um"]), _count(path, where, "fingers", data["fingers"]))
    if unit.length_um < MIN_LENGTH_UM[unit.model] - 1e-9 or not _on_grid(unit.length_um, GRID_UM):
        raise DesignError(f"{path}: [{where}] length_um must be at least {MIN_LENGTH_UM[unit.model]} on a {GRID_UM} um grid, "
                          f"not {unit.length_um}")
    if unit.finger_um < MIN_FINGER_UM - 1e-9 or not _on_grid(unit.finger_um, FINGER_GRID_UM):
        raise DesignError(f"{path}: [{where}] a finger of width_um/fingers = {unit.finger_um:g} um must be at least "
                          f"{MIN_FINGER_UM} um and a multiple of {FINGER_GRID_UM} um")
    return unit


def _device(path, name, data, units):
    where = f"device.{name}"
    _table(path, data, where, DEVICE_KEYS)
    if data["unit"] not in units:
        raise DesignError(f"{path}: [{where}] unit {data['unit']!r} has no [unit.{data['unit']}] table")
    return Device(name, units[data["unit"]], _count(path, where, "units", data["units"]))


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
        if key not in ("cell", "unit", "device", "resistor"):
            raise DesignError(f"{path}: unknown key '{key}'")
    for key in ("cell", "unit", "device", "resistor"):
        if key not in data:
            raise DesignError(f"{path}: no key '{key}'")
    cell = data["cell"]
    arrays = EVERY_ARRAY
    in_arrays = [name for owner, _, names in arrays.values() if owner == cell for name in names]
    if not in_arrays or cell not in STARTUP:
        raise DesignError(f"{path}: cell {cell!r} is no sensor of ours")
    known = in_arrays + list(STARTUP[cell])

    for key in ("unit", "device", "resistor"):
        if not isinstance(data[key], dict):
            raise DesignError(f"{path}: '{key}' must hold tables")
    units = {name: _unit(path, name, table) for name, table in data["unit"].items()}
    devices = {name: _device(path, name, table, units) for name, table in data["device"].items()}
    resistors = {name: _resistor(path, name, table) for name, table in data["resistor"].items()}

    for array, (owner, kind, names) in arrays.items():
        if owner != cell:
            continue
        for name in names:
            if name not in devices:
                raise DesignError(f"{path}: no table [device.{name}], which the array {array} holds")
            if devices[name].unit.name != kind:
                raise DesignError(f"{path}: [device.{name}] must be built of {kind} units, not {devices[name].unit.name}")
            if devices[name].units % 2:
                raise DesignError(f"{path}: [device.{name}] units must be even, so that half lie in each row, "
                                  f"not {devices[name].units}")
    for name, model in STARTUP[cell].items():
        if name not in devices:
            raise DesignError(f"{path}: no table [device.{name}], which the start-up holds")
        if devices[name].unit.model != model:
            raise DesignError(f"{path}: [device.{name}] must be built of {model} units, not "
                              f"{devices[name].unit.model}")
    for name in devices:
        if name not in known:
            raise DesignError(f"{path}: [device.{name}] is no device of {cell}")
    for name in RESISTORS[cell]:
        if name not in resistors:
            raise DesignError(f"{path}: no table [resistor.{name}], which {cell} holds")
    for name in resistors:
        if name not in RESISTORS[cell]:
            raise DesignError(f"{path}: [resistor.{name}] is no resistor of {cell}")
    return Design(path, cell, units, devices, resistors)

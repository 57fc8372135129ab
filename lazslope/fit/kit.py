import dataclasses
import os
import pathlib
import re

# Kits that lazslope knows, by the name used in data/tc/, and their folder under PDK_ROOT
KITS = {"sg13g2": "ihp-sg13g2"}

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_CORNERS = ("typ", "bcs", "wcs")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")

MOS_LIBRARY = "cornerMOShv.lib"
RESISTOR_LIBRARY = "cornerRES.lib"
OSDI = ("psp103.osdi", "r3_cmc.osdi")


class FitError(ValueError):
    pass


def _sections(path, prefix):
    text = path.read_text(errors="replace")
    return tuple(re.findall(rf"^\s*\.lib\s+{prefix}_(\w+)\s*$", text, flags=re.IGNORECASE | re.MULTILINE))


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    root: pathlib.Path
    mos_corners: tuple
    resistor_corners: tuple

    @property
    def models(self):
        return self.root / "libs.tech/ngspice/models"

    def check_corners(self, mos=(), resistor=()):
        for corner in mos:
            if corner not in self.mos_corners:
                raise FitError(f"MOS corner {corner!r} is not in {self.models / MOS_LIBRARY}; "
                               f"its corners are {', '.join(self.mos_corners)}")
        for corner in resistor:
            if corner not in self.resistor_corners:
                raise FitError(f"resistor corner {corner!r} is not in {self.models / RESISTOR_LIBRARY}; "
                               f"its corners are {', '.join(self.resistor_corners)}")

    def libraries(self, mos=None, resistor=None):
        """The .lib lines of a deck at one MOS corner and one resistor corner."""
        self.check_corners([mos] if mos else [], [resistor] if resistor else [])
        lines = []
        if mos:
            lines.append(f".lib {self.models / MOS_LIBRARY} mos_{mos}")
        if resistor:
            lines.append(f".lib {self.models / RESISTOR_LIBRARY} res_{resistor}")
        return lines

    def spiceinit(self):
        """The .spiceinit of a run folder: the kit's compiled models, one thread."""
        lines = [f"osdi '{self.root / 'libs.tech/ngspice/osdi' / name}'" for name in OSDI]
        return "\n".join(["set num_threads=1", *lines]) + "\n"


def kit(name="sg13g2", pdk_root=None):
    """The kit of that name under PDK_ROOT, with the corners its model libraries hold."""
    if name not in KITS:
        raise FitError(f"unknown kit {name!r}; lazslope knows {', '.join(KITS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FitError("PDK_ROOT is not set; the fit needs the kit's ngspice models")
    root = pathlib.Path(pdk_root) / KITS[name]
    models = root / "libs.tech/ngspice/models"
    for library in (MOS_LIBRARY, RESISTOR_LIBRARY):
        if not (models / library).is_file():
            raise FitError(f"{models / library} does not exist; PDK_ROOT must hold the {KITS[name]} kit")
    for library in OSDI:
        if not (root / "libs.tech/ngspice/osdi" / library).is_file():
            raise FitError(f"{root / 'libs.tech/ngspice/osdi' / library} does not exist")
    return Kit(name, root, _sections(models / MOS_LIBRARY, "mos"), _sections(models / RESISTOR_LIBRARY, "res"))

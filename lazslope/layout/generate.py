import importlib
import pathlib
import sys

# klayout -zz passes root, design, cell and gds as globals (-rd), and its own Python does not see the package
sys.path.insert(0, root)

from lazslope import design as designs

# Each kind of cell has its generator, loaded only when drawn, so that one generator's fault stops no other
KINDS = {"nmos": "mirror", "pmos": "mirror", "resistor": "resistor", "startup": "startup"}

kind = {**designs.ARRAYS, **designs.REGIONS}[cell][1]
generator = importlib.import_module(f"lazslope.layout.{KINDS[kind]}")
target = pathlib.Path(gds)
target.parent.mkdir(parents=True, exist_ok=True)
generator.draw(designs.read(design), cell).write(str(target))

import pathlib
import sys

# klayout -zz passes root, design, cell and gds as globals (-rd), and its own Python does not see the package
sys.path.insert(0, root)

from lazslope import design as designs
from lazslope.layout import mirror

target = pathlib.Path(gds)
target.parent.mkdir(parents=True, exist_ok=True)
mirror.draw(designs.read(design), cell).write(str(target))

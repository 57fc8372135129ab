import dataclasses
import pathlib

import klayout.db as db
import pytest

from lazslope import cli, design, netlist
from lazslope.layout import resistor as generator
from lazslope.layout.rules import LAYERS

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/widlar_peaking.toml"
R4 = design.read(DESIGN).resistors["R4"]
UM = 0.001

# The PCell's resistor body, which our generator never draws itself
KIT_LAYERS = {**LAYERS, "PolyRes": (128, 0)}


@dataclasses.dataclass
class Drawn:
    layout: object
    top: object
    strips: int

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*KIT_LAYERS[layer])))

    def boxes(self, layer):
        return sorted((b.left * UM, b.bottom * UM, b.right * UM, b.top * UM)
                      for b in (polygon.bbox() for polygon in self.region(layer).merged().each()))

    def labels(self, layer):
        found = {}
        for shape in self.top.begin_shapes_rec(self.layout.layer(*LAYERS[f"{layer}.label"])):
            if shape.shape().is_text():
                point = shape.trans() * shape.shape().text.trans.disp
                found.setdefault(shape.shape().text_string, []).append((point.x * UM, point.y * UM))
        return found


def draw(folder, source, strips):
    assert cli.main(["layout", "wp_r4", "--design", str(source), "--out", str(folder)]) == 0
    layout = db.Layout()
    layout.read(str(folder / "wp_r4.gds"))
    return Drawn(layout, layout.top_cell(), strips)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("wp_r4"), DESIGN, R4.strips)


@pytest.fixture(scope="module")
def even(tmp_path_factory):
    """R4 in four strips, so that its end B lies at the lower end."""
    folder = tmp_path_factory.mktemp("wp_r4_even")
    text = DESIGN.read_text().replace(f"strips = {R4.strips}\n", "strips = 4\n")
    assert text.count("strips = 4\n") == 1
    (folder / "design.toml").write_text(text)
    return draw(folder, folder / "design.toml", 4)


def test_strips_have_the_design_size_at_one_pitch(drawn):
    # PolyRes (128/0) is the body of each strip
    bodies = drawn.boxes("PolyRes")
    assert drawn.top.name == "wp_r4"
    assert len(bodies) == R4.strips + 2
    for left, bottom, right, top in bodies:
        assert right - left == pytest.approx(R4.width_um, abs=1e-6)
        assert top - bottom == pytest.approx(R4.length_um, abs=1e-6)
        assert bottom == pytest.approx(bodies[0][1], abs=1e-6)
    pitches = {round(b[0] - a[0], 6) for a, b in zip(bodies, bodies[1:])}
    assert pitches == {round(R4.width_um + generator.STRIP_GAP, 6)}


def test_each_strip_is_an_instance_of_the_kit_pcell(drawn):
    instances = [instance for instance in drawn.top.each_inst()]
    assert len(instances) == R4.strips + 2
    assert {drawn.layout.cell(instance.cell_index).basic_name() for instance in instances} == {R4.model}


def pins(drawn):
    """Each Metal2 label with the Metal2 pin under it, as a box in um."""
    found = {}
    shapes = drawn.boxes("Metal2.pin")
    for name, points in drawn.labels("Metal2").items():
        for x, y in points:
            [pin] = [pin for pin in shapes if pin[0] <= x <= pin[2] and pin[1] <= y <= pin[3]]
            found.setdefault(name, []).append(pin)
    return found


def strip_centres(drawn):
    return [(left + right) / 2 for left, _, right, _ in drawn.boxes("PolyRes")]


def test_ports_are_metal2_pins_on_the_edge(drawn):
    edge = drawn.top.dbbox()
    found = pins(drawn)
    assert sorted(found) == sorted(netlist.region_ports("widlar_peaking", "wp_r4"))
    centres = strip_centres(drawn)
    [a], [b], [vss] = found["R4_A"], found["R4_B"], found["VSS"]

    # End A at the first strip's lower end, end B at the last strip's upper end for an odd count
    assert a[1] == pytest.approx(edge.bottom, abs=1e-6)
    assert (a[0] + a[2]) / 2 == pytest.approx(centres[1], abs=1e-6)
    assert b[3] == pytest.approx(edge.top, abs=1e-6)
    assert (b[0] + b[2]) / 2 == pytest.approx(centres[-2], abs=1e-6)
    assert vss[1] == pytest.approx(edge.bottom, abs=1e-6)


def test_an_even_count_ends_at_the_lower_edge(even):
    edge = even.top.dbbox()
    [b] = pins(even)["R4_B"]
    assert len(even.boxes("PolyRes")) == 6
    assert b[1] == pytest.approx(edge.bottom, abs=1e-6)
    assert (b[0] + b[2]) / 2 == pytest.approx(strip_centres(even)[-2], abs=1e-6)


def test_a_closed_p_plus_ring_round_the_strips(drawn):
    activ = drawn.region("Activ").merged()
    assert activ.count() == 1
    [ring] = list(activ.each())
    assert ring.holes() == 1
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    assert hole & drawn.region("PolyRes").bbox() == drawn.region("PolyRes").bbox()
    assert (drawn.region("pSD") & activ).area() == activ.area()
    assert "VSS" in drawn.labels("Metal1")


def test_only_the_dummies_are_tied_to_the_ring(drawn):
    # The ring's Metal1 holds both pads of each outer strip and no pad of another
    metal = drawn.region("Metal1").merged()
    [ring] = [polygon for polygon in metal.each() if polygon.holes() == 1]
    tied = []
    for instance in drawn.top.each_inst():
        pads = db.Region(drawn.layout.cell(instance.cell_index).begin_shapes_rec(
            drawn.layout.layer(*LAYERS["Metal1"]))).transformed(instance.cplx_trans)
        assert pads.count() == 2
        touching = pads.interacting(db.Region(ring)).count()
        assert touching in (0, 2)
        if touching:
            tied.append(round(instance.dcplx_trans.disp.x, 3))
    centres = strip_centres(drawn)
    assert sorted(tied) == [round(centres[0] - R4.width_um / 2, 3), round(centres[-1] - R4.width_um / 2, 3)]

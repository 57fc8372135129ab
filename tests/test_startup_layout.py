import pathlib
import re

import klayout.db as db
import pytest

from lazslope import cli, design
from lazslope.layout.rules import LAYERS, RULES

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "widlar_peaking.toml"
UM = 1000


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    assert cli.main(["layout", "wp_startup", "--design", str(DESIGN), "--out", str(folder)]) == 0
    layout = db.Layout()
    layout.read(str(folder / "wp_startup.gds"))
    return layout


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def strings(layout):
    """The pull-up's Activ: every Activ polygon in NWell that a gate crosses."""
    activ, well, poly = region(layout, "Activ"), region(layout, "NWell"), region(layout, "GatPoly")
    return [polygon for polygon in activ.inside(well).interacting(poly).each()]


def sizes(gates):
    return sorted(tuple(sorted((gate.bbox().width() / UM, gate.bbox().height() / UM))) for gate in gates.each())


def test_each_string_has_its_gates_in_series(drawn):
    unit = design.read(DESIGN).devices["MS3"].unit
    poly = region(drawn, "GatPoly")
    found = strings(drawn)
    assert len(found) == design.read(DESIGN).devices["MS3"].units
    for string in found:
        gates = db.Region(string) & poly
        assert sizes(gates) == [(unit.width_um, unit.length_um)] * unit.series


def test_a_string_is_contacted_only_at_its_two_ends(drawn):
    poly, contacts = region(drawn, "GatPoly"), region(drawn, "Cont")
    for string in strings(drawn):
        nodes = db.Region(string) - poly
        assert nodes.count() == design.read(DESIGN).devices["MS3"].unit.series + 1
        gates = db.Region(string) & poly
        contacted = nodes.interacting(contacts)
        assert contacted.count() == 2
        assert (db.Region(string) & contacts).count() == 2
        for node in contacted.each():
            assert gates.interacting(db.Region(node)).count() == 1
        inner = nodes.not_interacting(contacts)
        assert all(gates.interacting(db.Region(node)).count() == 2 for node in inner.each())


def rings(layout):
    """The p+ ring outside the NWell and the n+ ring in it, each an Activ polygon with a hole."""
    activ, well, implant = region(layout, "Activ"), region(layout, "NWell"), region(layout, "pSD")
    with_hole = db.Region([polygon for polygon in activ.each() if polygon.holes() == 1])
    return with_hole.outside(well).inside(implant), with_hole.inside(well).outside(implant)


def test_rings_are_closed_and_hold_their_devices(drawn):
    p_ring, n_ring = rings(drawn)
    assert p_ring.count() == 1 and n_ring.count() == 1
    metal = region(drawn, "Metal1")
    assert (p_ring - metal).is_empty() and (n_ring - metal).is_empty()
    gates = region(drawn, "Activ") & region(drawn, "GatPoly")
    for ring, count in ((p_ring, 4), (n_ring, 32)):
        [polygon] = list(ring.each())
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        assert gates.inside(hole).count() == count


def test_every_nmos_gate_lies_near_the_substrate_tie(drawn):
    p_ring, _ = rings(drawn)
    gates = (region(drawn, "Activ") & region(drawn, "GatPoly")).outside(region(drawn, "NWell"))
    assert gates.count() == 4
    assert sizes(gates) == [(2.0, 10.0)] * 4
    assert (gates - p_ring.sized(int(RULES["LU.b"] * UM))).is_empty()


def test_thick_oxide_covers_every_gate(drawn):
    gates = region(drawn, "Activ") & region(drawn, "GatPoly")
    assert gates.count() == 36
    assert (gates - region(drawn, "ThickGateOx")).is_empty()


def test_pins_lie_on_the_edge(drawn):
    top = drawn.top_cell()
    edge = top.bbox()
    pins, metal = region(drawn, "Metal2.pin"), region(drawn, "Metal2")
    labels = {}
    for shape in top.shapes(drawn.layer(*LAYERS["Metal2.label"])).each():
        labels[shape.text.string] = shape.text.trans.disp
    assert sorted(labels) == ["A", "VDD", "VSS"]
    for net, point in labels.items():
        [pin] = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(point)]
        assert (db.Region(pin) - metal).is_empty()
        assert edge.left in (pin.left, pin.right) or edge.right in (pin.left, pin.right) or \
            edge.bottom in (pin.bottom, pin.top) or edge.top in (pin.bottom, pin.top), net


def test_more_strings_than_drawn_fail(tmp_path, capsys):
    text = DESIGN.read_text()
    changed = re.sub(r"(\[device\.MS3\][^\[]*units = )2", r"\g<1>4", text)
    assert changed != text
    path = tmp_path / "four_strings.toml"
    path.write_text(changed)
    assert cli.main(["layout", "wp_startup", "--design", str(path), "--out", str(tmp_path)]) == 1
    assert "2 strings of MS3, not 4" in capsys.readouterr().err

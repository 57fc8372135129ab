import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from lazslope import cli, design, netlist
from lazslope.layout import check
from lazslope.layout.rules import LAYERS

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases" / "check"))
import arrays  # noqa: E402
import resistors  # noqa: E402
import startup  # noqa: E402

CASE = {"case": ("nmos", ("A", "B"))}
PMOS_CASE = {"case": ("pmos", ("A", "B"))}

# A is a 4 x 2 um unit with a 1 um finger, B the plain 2 x 1 um unit, and each dummy takes its neighbour's unit
WIDE, PLAIN = (4.0, 2.0, (1.0,)), (2.0, 1.0, (0.5,))
MIXED_ROWS = (("dummy_A", "A", "B", "dummy_B"), ("dummy_B", "B", "A", "dummy_A"))
MIXED_SIZES = {"A": WIDE, "dummy_A": WIDE, "B": PLAIN, "dummy_B": PLAIN}


def run(tmp_path, expected=CASE, **case):
    path = tmp_path / "case.gds"
    arrays.write(path, kind=expected["case"][0], **case)
    [report] = check.check(path, arrays=expected)
    return report


def offsets(report):
    return {placement.device: placement.offset for placement in report.devices}


@pytest.mark.parametrize("expected", [CASE, PMOS_CASE], ids=["nmos", "pmos"])
def test_clean_array_passes(tmp_path, expected):
    report = run(tmp_path, expected)
    assert report.passed, report.faults
    assert offsets(report) == {"A": pytest.approx(0, abs=1e-9), "B": pytest.approx(0, abs=1e-9)}
    assert report.rows == [["dummy", "A", "B", "dummy"], ["dummy", "B", "A", "dummy"]]
    assert report.lines()[-1] == "case: PASS"


def test_centroid_by_hand(tmp_path):
    # Gate centres: upper row at (3c + 1.0, 0.5) um and lower row at (3c + 1.0, -2.5) um, for column c.
    # A sits in column 1 above and column 2 below. Moving its upper unit 0.3 um right gives
    # x = (4.3 + 7.0) / 2 = 5.65 um, y = (0.5 - 2.5) / 2 = -1.0 um.
    # The gates span x 0.75 to 10.25 um and y -3 to 1 um, so the centre is (5.5, -1.0) um.
    report = run(tmp_path, shift={(0, 1): 0.3})
    assert report.centre == pytest.approx((5.5, -1.0), abs=1e-9)
    [a] = [placement for placement in report.devices if placement.device == "A"]
    assert (a.x, a.y, a.units) == (pytest.approx(5.65, abs=1e-9), pytest.approx(-1.0, abs=1e-9), 2)
    assert a.offset == pytest.approx(0.15, abs=1e-9)


def test_the_centre_keeps_half_a_database_unit(tmp_path):
    # The right dummy moves 1 nm out, so the gates span 0.75 to 10.251 um
    report = run(tmp_path, shift={(0, 3): 0.001, (1, 3): 0.001})
    assert report.centre[0] == pytest.approx(5.5005, abs=1e-9)
    assert offsets(report)["A"] == pytest.approx(0.0005, abs=1e-9)


@pytest.mark.parametrize("move, passes", [(0.08, True), (0.10, True), (0.102, False), (0.12, False)])
def test_centroid_limit(tmp_path, move, passes):
    # One of A's two units moves by twice the centroid's offset
    report = run(tmp_path, shift={(0, 1): move})
    assert offsets(report)["A"] == pytest.approx(move / 2, abs=1e-9)
    assert report.passed is passes
    if not passes:
        assert report.faults == [f"A is off centre by {move / 2:.3f} um, more than 0.05 um"]


@pytest.mark.parametrize("moves, worst", [((0.2, 0.3), "B"), ((0.3, 0.2), "A")])
def test_the_worst_device_is_the_one_further_off(tmp_path, moves, worst):
    # A's upper unit is column 1, B's is column 2
    report = run(tmp_path, shift={(0, 1): moves[0], (0, 2): moves[1]})
    assert report.worst.device == worst
    assert report.worst.offset == pytest.approx(max(moves) / 2, abs=1e-9)
    assert len(report.faults) == 2
    assert any(line.startswith(f"  worst           {worst}, ") for line in report.lines())


def test_a_unit_moved_to_the_end_of_its_row_fails(tmp_path):
    report = run(tmp_path, rows=(("dummy", "B", "A", "dummy"), ("dummy", "B", "A", "dummy")))
    assert not report.passed
    assert offsets(report)["A"] == pytest.approx(1.5, abs=1e-9)
    assert "A is off centre by 1.500 um, more than 0.05 um" in report.faults


@pytest.mark.parametrize("rows, end", [
    (("A", "B", "dummy"), "left"),
    (("dummy", "A", "B"), "right"),
])
def test_a_missing_end_dummy_fails(tmp_path, rows, end):
    report = run(tmp_path, rows=(rows, rows[::-1]))
    assert f"row 1 has no dummy at its {end} end" in " ".join(report.faults)
    assert not report.passed


@pytest.mark.parametrize("ring, words", [
    ("none", "no guard ring"),
    ("gap", "no closed guard ring"),
    ("n+", "the guard ring is n+, but an NMOS array needs p+"),
])
def test_a_bad_nmos_ring_fails(tmp_path, ring, words):
    report = run(tmp_path, ring=ring)
    assert not report.passed
    assert any(words in fault for fault in report.faults), report.faults


@pytest.mark.parametrize("ring, words", [
    ("none", "no guard ring"),
    ("gap", "no closed guard ring"),
    ("p+", "the guard ring is p+, but a PMOS array needs n+"),
    ("no well", "not inside NWell"),
])
def test_a_bad_pmos_ring_fails(tmp_path, ring, words):
    report = run(tmp_path, PMOS_CASE, ring=ring)
    assert not report.passed
    assert any(words in fault for fault in report.faults), report.faults


def test_an_nmos_ring_in_nwell_fails(tmp_path):
    path = tmp_path / "case.gds"
    layout = arrays.write(path)
    top = layout.cell("case")
    top.shapes(layout.layer(*arrays.NWELL)).insert(top.bbox().enlarged(1000))
    layout.write(str(path))
    [report] = check.check(path, arrays=CASE)
    assert "the guard ring of an NMOS array lies in NWell" in report.faults


@pytest.mark.parametrize("inner, outer, passes", [
    (("closed", "VSS"), ("n+", "VDD"), True),
    (("n+", "VDD"), ("closed", "VSS"), False),
])
def test_the_innermost_of_two_rings_is_judged(tmp_path, inner, outer, passes):
    report = run(tmp_path, ring=inner[0], label=inner[1], outer=outer)
    assert report.passed is passes, report.faults
    assert report.ring.startswith("p+" if passes else "n+")


@pytest.mark.parametrize("label, words", [
    ("VDD", "carries no VSS label but VDD"),
    ("", "carries no VSS label"),
])
def test_a_ring_on_the_wrong_net_fails(tmp_path, label, words):
    report = run(tmp_path, label=label)
    assert any(words in fault for fault in report.faults), report.faults


def test_a_ring_with_a_second_label_fails(tmp_path):
    path = tmp_path / "case.gds"
    layout = arrays.write(path)
    top = layout.cell("case")
    ring = top.bbox()
    text = arrays.db.Text("M1_D", arrays.db.Trans(ring.right - 300, ring.center().y))
    top.shapes(layout.layer(*arrays.METAL1_LABEL)).insert(text)
    layout.write(str(path))
    [report] = check.check(path, arrays=CASE)
    assert "the guard ring's Metal1 carries M1_D beside VSS" in report.faults


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_a_side_without_contacts_fails(tmp_path, side):
    report = run(tmp_path, bare_side=side)
    assert report.faults == [f"the guard ring has no contact on its {side} side"]


def test_contacts_without_metal_fail(tmp_path):
    report = run(tmp_path, uncovered=True)
    assert any("have no Metal1 over them" in fault for fault in report.faults)
    assert any("carries no VSS label" in fault for fault in report.faults)


def test_a_device_without_units_fails(tmp_path):
    report = run(tmp_path, {"case": ("nmos", ("A", "B", "C"))})
    assert "C has no unit in the array" in report.faults


def test_a_unit_without_a_gate_fails(tmp_path):
    report = run(tmp_path, gateless=("B",))
    assert "unit cell case_B holds no gate (GatPoly over Activ)" in report.faults


def test_a_gate_outside_the_units_fails(tmp_path):
    report = run(tmp_path, stray_gate=True)
    assert any(fault.startswith("gate area outside every unit cell") for fault in report.faults)


def test_units_on_top_of_each_other_fail(tmp_path):
    # A's upper unit moves one pitch right, onto B's
    report = run(tmp_path, shift={(0, 1): 3.0})
    assert "unit gates overlap, so two units stand in one place" in report.faults


def test_an_array_without_units_fails(tmp_path):
    report = run(tmp_path, rows=((), ()), ring="none")
    assert report.faults == ["no unit transistor found in the array"]


def test_an_unknown_unit_with_gates_fails(tmp_path):
    report = run(tmp_path, {"case": ("nmos", ("A",))})
    assert "cell case_B holds gates but is no unit of A, dummy" in report.faults


def test_units_of_different_sizes_by_hand(tmp_path):
    # Upper row lefts 0, 5, 10 and 13 um, lower row 0, 3, 6 and 11 um. A's gates lie at x = 5 + 2 and 6 + 2 um,
    # y = 1 and -3 um, B's at x = 10 + 1 and 3 + 1 um, y = 0.5 and -2.5 um, so both centroids are (7.5, -1) um.
    # The gates span x 0.75 um (the lower dummy_B) to 14.25 um (the upper dummy_B) and y -4 to 2 um.
    report = run(tmp_path, rows=MIXED_ROWS, sizes=MIXED_SIZES)
    assert report.passed, report.faults
    assert report.centre == pytest.approx((7.5, -1.0), abs=1e-9)
    for placement in report.devices:
        assert (placement.x, placement.y) == (pytest.approx(7.5, abs=1e-9), pytest.approx(-1.0, abs=1e-9))
    assert report.rows == [["dummy", "A", "B", "dummy"], ["dummy", "B", "A", "dummy"]]
    assert {placement.device: placement.size for placement in report.devices} == {
        "A": check.Size(pytest.approx(2.0), pytest.approx(1.0), 1),
        "B": check.Size(pytest.approx(1.0), pytest.approx(0.5), 1)}
    assert [(row, end, size.length) for row, end, size in report.dummies] == [
        (1, "left", pytest.approx(1.0)), (1, "right", pytest.approx(0.5)),
        (2, "left", pytest.approx(0.5)), (2, "right", pytest.approx(1.0))]


def test_a_lower_row_on_the_upper_rows_columns_fails(tmp_path):
    # The lower row's lefts become 0, 5, 10 and 13 um, so A's lower gate moves to x = 12 um and B's to 6 um.
    # The gates now span 0.75 to 15.5 um, a centre of 8.125 um, and A lies at 9.5 um and B at 8.5 um.
    report = run(tmp_path, rows=MIXED_ROWS, sizes=MIXED_SIZES, upper_columns=True)
    assert offsets(report) == {"A": pytest.approx(1.375, abs=1e-9), "B": pytest.approx(0.375, abs=1e-9)}
    assert "A is off centre by 1.375 um, more than 0.05 um" in report.faults
    assert "B is off centre by 0.375 um, more than 0.05 um" in report.faults


def test_a_two_finger_unit_is_measured_over_its_fingers(tmp_path):
    sizes = {"A": (4.0, 2.0, (0.5, 0.5)), "dummy_A": (4.0, 2.0, (0.5, 0.5)), "B": PLAIN, "dummy_B": PLAIN}
    report = run(tmp_path, rows=MIXED_ROWS, sizes=sizes)
    assert report.passed, report.faults
    [a] = [placement for placement in report.devices if placement.device == "A"]
    assert a.size == check.Size(pytest.approx(4.0), pytest.approx(0.5), 2)
    [line] = [line for line in report.lines() if line.startswith("  A ")]
    assert line.split()[:5] == ["A", "2", "4.000", "0.500", "2"]


@pytest.mark.parametrize("dummy, passes", [
    (WIDE, True),
    ((4.0, 2.0, (1.001,)), False),
    ((4.0, 2.001, (1.0,)), False),
    ((4.0, 2.0, (0.5, 0.5)), False),
])
def test_a_dummy_must_be_its_neighbours_unit(tmp_path, dummy, passes):
    # The dummy beside A at the upper row's left end and the lower row's right end
    report = run(tmp_path, rows=MIXED_ROWS, sizes={**MIXED_SIZES, "dummy_A": dummy})
    assert report.passed is passes, report.faults
    if not passes:
        assert len(report.faults) == 2
        assert report.faults[0].startswith("the dummy at the left end of row 1 is ")
        assert report.faults[0].endswith(", unlike its neighbour A of 2.000/1.000 um with 1 finger")
        assert report.faults[1].startswith("the dummy at the right end of row 2 is ")


def test_a_plain_dummy_beside_a_wide_unit_fails(tmp_path):
    rows = (("dummy", "A", "B", "dummy_B"), ("dummy_B", "B", "A", "dummy"))
    report = run(tmp_path, rows=rows, sizes=MIXED_SIZES)
    assert report.rows == [["dummy", "A", "B", "dummy"], ["dummy", "B", "A", "dummy"]]
    assert ("the dummy at the left end of row 1 is 1.000/0.500 um with 1 finger, unlike its neighbour A of "
            "2.000/1.000 um with 1 finger") in report.faults


@pytest.mark.parametrize("factor, passes", [(1.0, True), (1.001, False)])
def test_units_of_one_device_must_be_alike(tmp_path, factor, passes):
    # A's upper unit is scaled about its own corner, which also moves its gate's centre a little
    report = run(tmp_path, rows=MIXED_ROWS, sizes=MIXED_SIZES, magnify={(0, 1): factor})
    assert ("the units of A differ in size" in report.faults) is not passes
    assert report.passed is passes


def test_fingers_of_unequal_length_fail(tmp_path):
    sizes = {**MIXED_SIZES, "A": (4.0, 2.0, (0.5, 0.6))}
    report = run(tmp_path, rows=MIXED_ROWS, sizes=sizes)
    assert "unit cell case_A has fingers of unequal length" in report.faults


def test_a_dummy_named_for_a_device_of_another_array_is_no_dummy(tmp_path):
    rows = (("dummy_C", "A", "B", "dummy"), ("dummy", "B", "A", "dummy_C"))
    report = run(tmp_path, rows=rows)
    assert "cell case_dummy_C holds gates but is no unit of A, B, dummy" in report.faults
    assert "row 1 has no dummy at its left end (A stands there)" in report.faults


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no such GDS file"):
        check.check(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, bytes(range(256)) * 4])
def test_a_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(check.CheckError, match="garbled.gds"):
        check.check(path)


def test_a_cut_off_file_fails(tmp_path):
    path = tmp_path / "case.gds"
    arrays.write(path)
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(check.CheckError, match="not a readable GDS file"):
        check.check(path, arrays=CASE)


def test_a_file_without_an_array_fails(tmp_path):
    path = tmp_path / "case.gds"
    arrays.write(path, name="other")
    with pytest.raises(check.CheckError, match="holds none of the mirror arrays or regions case, wp_r1"):
        check.check(path, arrays=CASE)


def test_a_named_array_missing_from_the_file_fails(tmp_path):
    path = tmp_path / "case.gds"
    arrays.write(path, name="wp_pmos_mirror")
    with pytest.raises(check.CheckError, match="no cell wp_nmos_mirror"):
        check.check(path, cells=["wp_nmos_mirror"])


def test_a_name_that_is_no_array_fails(tmp_path):
    path = tmp_path / "case.gds"
    arrays.write(path, name="wp_pmos_mirror")
    with pytest.raises(check.CheckError, match="nokit_mirror is no mirror array or region"):
        check.check(path, cells=["nokit_mirror"])


def test_command_fails_on_an_array_off_centre(tmp_path, capsys):
    path = tmp_path / "wp_pmos_mirror.gds"
    rows = (("dummy", "M3", "M4", "M4", "dummy"), ("dummy", "M3", "M4", "M4", "dummy"))
    arrays.write(path, name="wp_pmos_mirror", kind="pmos", rows=rows)
    assert cli.main(["check-layout", str(path)]) == 1
    captured = capsys.readouterr()
    assert "fault           M3 is off centre by 3.000 um, more than 0.05 um" in captured.out
    assert captured.out.splitlines()[-1] == "wp_pmos_mirror: FAIL"
    assert "layout check failed for wp_pmos_mirror" in captured.err


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert cli.main(["check-layout", str(tmp_path / "absent.gds")]) == 1
    assert "no such GDS file" in capsys.readouterr().err


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    design = pathlib.Path(cli.ROOT) / "designs" / "widlar_peaking.toml"
    for cell in ("wp_nmos_mirror", "wp_pmos_mirror"):
        assert cli.main(["layout", cell, "--design", str(design), "--out", str(folder)]) == 0
    return folder


def test_command_passes_on_the_drawn_arrays(drawn, capsys):
    gds = [str(drawn / f"{cell}.gds") for cell in ("wp_nmos_mirror", "wp_pmos_mirror")]
    assert cli.main(["check-layout", *gds]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "wp_nmos_mirror: PASS" in out and "wp_pmos_mirror: PASS" in out
    assert out[-1] == "lazslope: layout check passed"
    rings = [line for line in out if line.startswith("  guard ring")]
    assert rings[0].startswith("  guard ring      p+ in substrate, closed round ")
    assert rings[1].startswith("  guard ring      n+ in NWell, closed round ")


def test_the_drawn_arrays_are_centred_to_the_nm(drawn):
    for cell in ("wp_nmos_mirror", "wp_pmos_mirror"):
        [report] = check.check(drawn / f"{cell}.gds")
        assert report.passed, report.faults
        assert report.worst.offset < 0.001


MIXED_DESIGN = pathlib.Path(cli.ROOT) / "tests" / "cases" / "layout" / "mixed_units.toml"


@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixed")
    for cell in ("wp_nmos_mirror", "wp_pmos_mirror"):
        assert cli.main(["layout", cell, "--design", str(MIXED_DESIGN), "--out", str(folder)]) == 0
    return folder


def test_the_mixed_arrays_pass_centred_to_the_nm(mixed):
    for cell in ("wp_nmos_mirror", "wp_pmos_mirror"):
        [report] = check.check(mixed / f"{cell}.gds")
        assert report.passed, report.faults
        assert report.worst.offset < 0.001
    # Both rows of the PMOS array end in a dummy of M3 on one side and of M4 on the other
    [report] = check.check(mixed / "wp_pmos_mirror.gds")
    assert [(row, end, size.length) for row, end, size in report.dummies] == [
        (1, "left", pytest.approx(5.0)), (1, "right", pytest.approx(2.0)),
        (2, "left", pytest.approx(2.0)), (2, "right", pytest.approx(5.0))]


def drawn_sizes(words):
    size = dict(word.split("=", 1) for word in words if "=" in word)
    return float(size["w"].rstrip("u")), float(size["l"].rstrip("u")), int(size["ng"])


@pytest.mark.parametrize("source", ["committed", "mixed"])
@pytest.mark.parametrize("cell", ["wp_nmos_mirror", "wp_pmos_mirror"])
def test_netlist_and_layout_agree_on_every_device(source, cell, drawn, mixed):
    path = pathlib.Path(cli.ROOT) / "designs" / "widlar_peaking.toml" if source == "committed" else MIXED_DESIGN
    text = netlist.mirror(design.read(path), cell, "case")
    units, dummies = {}, []
    for words in (line.split() for line in text.splitlines() if line.startswith("X")):
        if words[0].startswith("XDUMMY_"):
            dummies.append(drawn_sizes(words))
        else:
            units.setdefault(words[0][1:].rsplit("_", 1)[0], []).append(drawn_sizes(words))

    [report] = check.check((drawn if source == "committed" else mixed) / f"{cell}.gds")
    assert sorted(units) == sorted(placement.device for placement in report.devices)
    for placement in report.devices:
        [size] = set(units[placement.device])
        assert placement.units == len(units[placement.device])
        assert (placement.size.width, placement.size.length, placement.size.fingers) == (
            pytest.approx(size[0], abs=1e-6), pytest.approx(size[1], abs=1e-6), size[2])
    drawn_dummies = sorted((round(size.width, 3), round(size.length, 3), size.fingers) for _, _, size in report.dummies)
    assert drawn_dummies == sorted(dummies)


@pytest.mark.parametrize("fault, says", [("mirror_off_centroid", "M1 is off centre"),
                                         ("guard_ring_removed", "no guard ring")])
def test_a_planted_fault_applies_and_is_caught(fault, says, tmp_path):
    root = pathlib.Path(cli.ROOT)
    patch = root / "tests" / "faults" / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(root / "lazslope", copy / "lazslope", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(root / "designs", copy / "designs")

    # The patch must apply as written, without an offset or fuzz that a later change could turn into a miss
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout

    # The copy draws with its own package, as a planted copy of the project does
    drawing = subprocess.run([sys.executable, "-m", "lazslope", "layout", "wp_nmos_mirror", "--out", "gds"], cwd=copy,
                             capture_output=True, text=True)
    assert drawing.returncode == 0, drawing.stdout + drawing.stderr
    [report] = check.check(copy / "gds" / "wp_nmos_mirror.gds")
    assert not report.passed
    assert any(says in line for line in report.faults), report.faults


RESISTOR = {"case": "R"}
STRIP = "0.500/10.000 um"


def run_region(tmp_path, **case):
    path = tmp_path / "region.gds"
    resistors.write(path, **case)
    [report] = check.check(path, arrays={}, resistors=RESISTOR)
    return report


@pytest.mark.parametrize("kind", ["rhigh", "rppd", "rsil"])
def test_clean_region_passes(tmp_path, kind):
    report = run_region(tmp_path, kind=kind)
    assert report.passed, report.faults
    assert [row.role for row in report.strips] == ["dummy", "R 1", "R 2", "R 3", "dummy"]
    assert {row.kind for row in report.strips} == {kind}
    assert {str(row.size) for row in report.strips} == {STRIP}
    assert [row.position for row in report.strips] == pytest.approx([0.25, 2.25, 4.25, 6.25, 8.25], abs=1e-9)
    assert [row.ends for row in report.dummies] == [("VSS", "VSS"), ("VSS", "VSS")]
    assert report.chain == "3 strips in series from R_A to R_B"
    assert report.lines()[-1] == "case: PASS"


def test_a_region_of_strips_that_run_across_passes(tmp_path):
    report = run_region(tmp_path, turn=True, strips=4)
    assert report.passed, report.faults
    assert not report.vertical
    assert report.chain == "4 strips in series from R_A to R_B"
    assert "y um" in report.lines()[1]


@pytest.mark.parametrize("kept, turn, side", [
    (("right",), False, "left"),
    (("left",), False, "right"),
    (("right",), True, "bottom"),
    (("left",), True, "top"),
])
def test_a_missing_dummy_fails(tmp_path, kept, turn, side):
    report = run_region(tmp_path, dummies=kept, turn=turn)
    assert report.faults == [f"no dummy strip on the {side} of R"]
    assert report.lines()[-1] == "case: FAIL"


def test_a_region_without_dummies_fails(tmp_path):
    report = run_region(tmp_path, dummies=())
    assert report.faults == ["no dummy strip on the left of R", "no dummy strip on the right of R"]


@pytest.mark.parametrize("side, length", [("left", 10.001), ("left", 9.999), ("right", 5.0), ("right", 20.0)])
def test_a_dummy_of_another_length_fails(tmp_path, side, length):
    report = run_region(tmp_path, dummy={side: {"length": length}})
    assert report.faults == [f"the dummy on the {side} is 0.500/{length:.3f} um, unlike the strips of R at {STRIP}"]


@pytest.mark.parametrize("side, width", [("left", 0.501), ("left", 0.45), ("right", 1.0)])
def test_a_dummy_of_another_width_fails(tmp_path, side, width):
    report = run_region(tmp_path, dummy={side: {"width": width}})
    assert report.faults == [f"the dummy on the {side} is {width:.3f}/10.000 um, unlike the strips of R at {STRIP}"]


@pytest.mark.parametrize("kind, other", [("rppd", "rhigh"), ("rhigh", "rppd"), ("rppd", "rsil")])
def test_a_dummy_of_another_kind_fails(tmp_path, kind, other):
    report = run_region(tmp_path, kind=kind, dummy={"right": {"kind": other}})
    assert report.faults == [f"the dummy on the right is {other}, unlike the strips of R, which are {kind}"]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("end", ["lower", "upper"])
def test_a_dummy_with_an_end_off_vss_fails(tmp_path, side, end):
    report = run_region(tmp_path, off_vss={side: end})
    assert report.faults == [f"the dummy on the {side} has an end off VSS"]
    [row] = [row for row in report.dummies if row.position == pytest.approx(0.25 if side == "left" else 8.25)]
    assert row.ends == (("-", "VSS") if end == "lower" else ("VSS", "-"))


def test_a_dummy_cut_off_vss_at_both_ends_fails(tmp_path):
    path = tmp_path / "region.gds"
    resistors.write(path, off_vss={"left": "upper"})
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("case")
    metal1 = layout.find_layer(*resistors.METAL1)
    stub = db.Region(resistors.box(0.02, -2.1, 0.48, -0.45))
    kept = db.Region(top.shapes(metal1)) - stub
    top.shapes(metal1).clear()
    top.shapes(metal1).insert(kept)
    layout.write(str(path))
    [report] = check.check(path, arrays={}, resistors=RESISTOR)
    assert report.faults == ["the dummy on the left has both ends off VSS"]


@pytest.mark.parametrize("index, side, neighbour", [(0, "left", 2), (2, "right", 4)])
def test_a_strip_of_another_length_is_caught_in_both_orders(tmp_path, index, side, neighbour):
    # A dummy is compared with its nearest strip of the resistor, so the long strip's neighbour is reported
    report = run_region(tmp_path, sizes={index: (0.5, 12.0)})
    assert report.faults == [
        "the strips of R differ in size: 0.500/10.000 um and 0.500/12.000 um",
        f"the dummy on the {side} is {STRIP}, unlike its neighbour, strip {neighbour} of R, at 0.500/12.000 um"]


def test_a_broken_chain_fails(tmp_path):
    report = run_region(tmp_path, broken=0)
    assert report.faults == ["the chain of R stops at the net of strip 2 and does not reach R_B"]
    assert report.chain == "broken after 1 strip from R_A"


@pytest.mark.parametrize("side, number", [("left", 2), ("right", 5)])
def test_a_second_dummy_on_one_side_fails(tmp_path, side, number):
    report = run_region(tmp_path, extra=side)
    assert report.faults == [f"strip {number} is a second strip outside the chain on the {side} of R, where one "
                             f"dummy belongs"]


def test_a_region_without_the_resistors_pins_fails(tmp_path):
    report = run_region(tmp_path, device="S")
    assert report.faults == ["no net carries the R_A label", "no net carries the R_B label"]
    assert report.chain == "not traced"


def test_a_region_without_vss_fails(tmp_path):
    path = tmp_path / "region.gds"
    layout = resistors.write(path)
    layout.clear_layer(layout.find_layer(*resistors.METAL2_LABEL))
    top = layout.cell("case")
    top.shapes(layout.find_layer(*resistors.METAL2_LABEL)).insert(db.Text("R_A", db.Trans(2250, -215)))
    layout.write(str(path))
    [report] = check.check(path, arrays={}, resistors=RESISTOR)
    assert report.faults[0] == "no net carries the VSS label"
    assert "the dummy on the left has both ends off VSS" in report.faults


def test_a_label_on_no_metal_fails(tmp_path):
    path = tmp_path / "region.gds"
    layout = resistors.write(path)
    top = layout.cell("case")
    top.shapes(layout.find_layer(*resistors.METAL1_LABEL)).insert(db.Text("VSS", db.Trans(1250, 5000)))
    layout.write(str(path))
    [report] = check.check(path, arrays={}, resistors=RESISTOR)
    assert report.faults == ["the label VSS at (1.250, 5.000) um lies on no Metal1"]


def test_a_region_without_strips_fails(tmp_path):
    report = run_region(tmp_path, strips=0, dummies=())
    assert report.faults == ["no resistor strip (PolyRes) found in the region"]


def test_a_cut_off_region_file_fails(tmp_path):
    path = tmp_path / "wp_r4.gds"
    resistors.write(path, name="wp_r4", device="R4")
    path.write_bytes(path.read_bytes()[:400])
    with pytest.raises(check.CheckError, match="not a readable GDS file"):
        check.check(path)


def test_a_named_region_missing_from_the_file_fails(tmp_path):
    path = tmp_path / "wp_r1.gds"
    resistors.write(path, name="wp_r1", device="R1")
    with pytest.raises(check.CheckError, match="no cell wp_r4"):
        check.check(path, cells=["wp_r4"])
    assert cli.main(["check-layout", str(path), "--cell", "wp_r4"]) == 1


def test_command_checks_arrays_and_regions(tmp_path, capsys):
    mirror, region = tmp_path / "wp_pmos_mirror.gds", tmp_path / "wp_r4.gds"
    rows = (("dummy", "M3", "M4", "dummy"), ("dummy", "M4", "M3", "dummy"))
    arrays.write(mirror, name="wp_pmos_mirror", kind="pmos", rows=rows)
    resistors.write(region, name="wp_r4", device="R4", strips=11)
    assert cli.main(["check-layout", str(mirror), str(region)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "wp_pmos_mirror: PASS" in out and "wp_r4: PASS" in out
    assert "  chain           11 strips in series from R4_A to R4_B" in out


def test_command_fails_on_a_region_without_a_dummy(tmp_path, capsys):
    path = tmp_path / "wp_r4.gds"
    resistors.write(path, name="wp_r4", device="R4", dummies=("left",))
    assert cli.main(["check-layout", str(path)]) == 1
    captured = capsys.readouterr()
    assert "  fault           no dummy strip on the right of R4" in captured.out.splitlines()
    assert captured.out.splitlines()[-1] == "wp_r4: FAIL"
    assert "layout check failed for wp_r4 (no dummy strip on the right of R4)" in captured.err


REGION_CELLS = ("wp_r1", "wp_r4")


@pytest.fixture(scope="module")
def regions(tmp_path_factory):
    folder = tmp_path_factory.mktemp("regions")
    for cell in REGION_CELLS:
        drawing = subprocess.run([sys.executable, "-m", "lazslope", "layout", cell, "--out", str(folder)],
                                 cwd=cli.ROOT, capture_output=True, text=True)
        assert drawing.returncode == 0, drawing.stdout + drawing.stderr
    return folder


def committed_strips(cell):
    """Model, width and length in um of each strip of a region's committed netlist, and which are dummies."""
    strips = []
    for words in (line.split() for line in (pathlib.Path(cli.ROOT) / "cells" / f"{cell}.spice").read_text()
                  .splitlines() if line.startswith("X")):
        size = dict(word.split("=", 1) for word in words if "=" in word)
        strips.append(("_DUMMY_" in words[0], words[4], float(size["w"].rstrip("u")), float(size["l"].rstrip("u"))))
    return strips


@pytest.mark.parametrize("cell", REGION_CELLS)
def test_the_drawn_region_passes_and_agrees_with_its_netlist(regions, cell):
    [report] = check.check(regions / f"{cell}.gds")
    assert report.passed, report.faults
    strips = committed_strips(cell)
    own = [strip for strip in strips if not strip[0]]
    assert report.chain == f"{len(own)} strips in series from {report.device}_A to {report.device}_B"
    assert [row.role for row in report.strips] == ["dummy", *(f"{report.device} {index}"
                                                              for index in range(1, len(own) + 1)), "dummy"]
    drawn = sorted((row.role == "dummy", row.kind, round(row.size.width, 3), round(row.size.length, 3))
                   for row in report.strips)
    assert drawn == sorted(strips)


def test_command_passes_on_every_drawn_cell(drawn, regions, capsys):
    gds = [str(drawn / f"{cell}.gds") for cell in ("wp_nmos_mirror", "wp_pmos_mirror")]
    gds += [str(regions / f"{cell}.gds") for cell in REGION_CELLS]
    assert cli.main(["check-layout", *gds]) == 0
    out = capsys.readouterr().out.splitlines()
    for cell in ("wp_nmos_mirror", "wp_pmos_mirror", *REGION_CELLS):
        assert f"{cell}: PASS" in out


def outer_strip(top, side):
    placed = sorted(top.each_inst(), key=lambda instance: instance.bbox().center().x)
    return placed[0 if side == "left" else -1]


def pads(layout, instance):
    """The Metal1 pads of a placed strip, lower one first."""
    metal = db.Region(instance.cell.begin_shapes_rec(layout.find_layer(*resistors.METAL1)))
    return sorted((polygon.bbox() for polygon in metal.transformed(instance.trans).merged().each()),
                  key=lambda pad: pad.bottom)


def remove_dummy(side):
    def change(layout, top):
        outer_strip(top, side).delete()
    return change


def shorten_dummy(side):
    """The dummy loses half its length from the middle of its body, and its upper head is wired back to the
    VSS strap that it left."""
    def change(layout, top):
        instance = outer_strip(top, side)
        source = instance.cell
        short = layout.create_cell(f"{source.name}_short")
        body = db.Region(source.begin_shapes_rec(layout.find_layer(*resistors.POLYRES))).bbox()
        middle, cut = body.center().y, body.height() // 2
        for layer in layout.layer_indexes():
            for shape in source.shapes(layer).each():
                if shape.is_text():
                    short.shapes(layer).insert(shape.text)
                    continue
                assert shape.is_box() or shape.polygon.is_box()
                area = shape.bbox()
                if area.bottom >= middle:
                    area = area.moved(0, -cut)
                elif area.top > middle:
                    area = db.Box(area.left, area.bottom, area.right, area.top - cut)
                short.shapes(layer).insert(area)
        old = pads(layout, instance)[1]
        instance.cell_index = short.cell_index()
        new = pads(layout, instance)[1]
        top.shapes(layout.find_layer(*resistors.METAL1)).insert(db.Box(new.left, new.bottom, new.right, old.top))
    return change


def cut_dummy_off_vss(side):
    """The Metal1 strap from the ring to the dummy's upper head is cut beside the head."""
    def change(layout, top):
        pad = pads(layout, outer_strip(top, side))[1]
        gap = (db.Box(pad.left - 300, pad.bottom - 100, pad.left - 100, pad.top + 100) if side == "left" else
               db.Box(pad.right + 100, pad.bottom - 100, pad.right + 300, pad.top + 100))
        metal1 = top.shapes(layout.find_layer(*resistors.METAL1))
        kept = db.Region(metal1) - db.Region(gap)
        metal1.clear()
        metal1.insert(kept)
    return change


@pytest.mark.parametrize("cell", REGION_CELLS)
@pytest.mark.parametrize("change, expected", [
    (remove_dummy("left"), "no dummy strip on the left of {device}"),
    (remove_dummy("right"), "no dummy strip on the right of {device}"),
    (shorten_dummy("right"), "the dummy on the right is 0.500/{half:.3f} um, unlike the strips of {device} at "
                             "0.500/{length:.3f} um"),
    (cut_dummy_off_vss("left"), "the dummy on the left has an end off VSS"),
    (cut_dummy_off_vss("right"), "the dummy on the right has an end off VSS"),
], ids=["no left dummy", "no right dummy", "short right dummy", "left dummy off VSS", "right dummy off VSS"])
def test_a_changed_copy_of_the_drawn_region_fails(regions, tmp_path, cell, change, expected):
    layout = db.Layout()
    layout.read(str(regions / f"{cell}.gds"))
    change(layout, layout.cell(cell))
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    [report] = check.check(path)
    device = report.device
    [length] = {strip[3] for strip in committed_strips(cell)}
    assert report.faults == [expected.format(device=device, length=length, half=length / 2)]


def run_startup(tmp_path, **case):
    path = tmp_path / "startup.gds"
    startup.write(path, **case)
    [report] = check.check(path, arrays={}, resistors={}, startups=["case"])
    return report


def test_clean_startup_passes(tmp_path):
    # The opening is 6 x 4 um and the first gate spans x 1.5 to 2.0 um and y 1.5 to 2.5 um, so its point
    # furthest from the ring is (2.0, 2.0) um, 2 um from the left and the bottom side
    report = run_startup(tmp_path)
    assert report.passed, report.faults
    assert report.farthest == (pytest.approx(2.0, abs=1e-9), pytest.approx(1.75, abs=1e-9),
                               pytest.approx(2.0, abs=1e-9))
    assert [(row.gates, str(row.size), row.contacts) for row in report.strings] == [
        (3, "0.300/1.000 um with 1 finger", 2)] * 2
    assert report.rings["nmos"].startswith("p+ in substrate, closed round 2 NMOS devices")
    assert report.rings["pmos"].startswith("n+ in NWell, closed round 2 strings")
    assert report.lines()[-1] == "case: PASS"


# In a 60 um square opening a gate at (19 + d, 19 + d) um reaches 20 + d um from the lower left corner, and one
# at (39.5 - d, 40 - d) um as far from the upper right corner
@pytest.mark.parametrize("step, passes", [(0.0, True), (0.005, False)])
def test_latch_up_limit(tmp_path, step, passes):
    report = run_startup(tmp_path, opening=(60, 60), nmos=((19 + step, 19 + step), (39.5, 39.0)))
    assert report.farthest[0] == pytest.approx(20 + step, abs=1e-9)
    assert report.passed is passes
    if not passes:
        assert report.faults == [f"the NMOS gate at ({19.75 + step:.3f}, {19.5 + step:.3f}) um lies up to 20.005 um "
                                 f"from the NMOS guard ring, beyond LU.b of 20.000 um"]


@pytest.mark.parametrize("lower, upper, centre", [(0.005, 0.0, (19.755, 19.505)), (0.0, 0.005, (40.245, 40.495))])
def test_the_farthest_gate_is_found_in_both_orders(tmp_path, lower, upper, centre):
    report = run_startup(tmp_path, opening=(60, 60), nmos=((19 + lower, 19 + lower), (39.5 - upper, 40 - upper)))
    assert report.farthest == (pytest.approx(20.005, abs=1e-9), *(pytest.approx(value, abs=1e-9) for value in centre))
    assert len(report.faults) == 1 and "lies up to 20.005 um" in report.faults[0]


@pytest.mark.parametrize("gate", [0, 2])
def test_a_string_with_a_longer_gate_fails(tmp_path, gate):
    report = run_startup(tmp_path, lengths={(1, gate): 1.001})
    assert report.faults == ["the gates of string 2 differ in size: 0.300/1.000 um and 0.300/1.001 um"]
    assert report.strings[1].size is None


def test_a_string_end_without_a_contact_fails(tmp_path):
    path = tmp_path / "startup.gds"
    layout = startup.write(path)
    top = layout.cell("case")
    contacts = top.shapes(layout.find_layer(*startup.CONT))
    [end] = [shape for shape in contacts.each() if shape.bbox().p1 == db.Point(10170, 70)]
    contacts.erase(end)
    layout.write(str(path))
    [report] = check.check(path, arrays={}, resistors={}, startups=["case"])
    assert report.faults == ["string 1 has no contact at its end beside its first gate"]


def test_a_gate_of_no_kind_fails(tmp_path):
    path = tmp_path / "startup.gds"
    layout = startup.write(path)
    layout.cell("case").shapes(layout.find_layer(*startup.PSD)).insert(startup.box(1.5, 1.5, 1.75, 2.5))
    layout.write(str(path))
    [report] = check.check(path, arrays={}, resistors={}, startups=["case"])
    assert report.faults == ["the gate at (1.750, 2.000) um is neither NMOS (no pSD, outside NWell) nor PMOS "
                             "(under pSD, in NWell)"]


def test_a_startup_without_a_pull_up_fails(tmp_path):
    report = run_startup(tmp_path, strings=0)
    assert report.faults == ["no PMOS gate (GatPoly over Activ under pSD, in NWell) found"]


@pytest.fixture(scope="module")
def startup_region(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    drawing = subprocess.run([sys.executable, "-m", "lazslope", "layout", "wp_startup", "--out", str(folder)],
                             cwd=cli.ROOT, capture_output=True, text=True)
    assert drawing.returncode == 0, drawing.stdout + drawing.stderr
    return folder / "wp_startup.gds"


def committed_startup():
    """Width and length in um of each NMOS instance of the committed start-up netlist, and the gate count and the
    sizes of each string of MS3."""
    nmos, strings = [], {}
    for words in (line.split() for line in (pathlib.Path(cli.ROOT) / "cells" / "wp_startup.spice").read_text()
                  .splitlines() if line.startswith("X")):
        size = dict(word.split("=", 1) for word in words if "=" in word)
        width, length = float(size["w"].rstrip("u")), float(size["l"].rstrip("u"))
        if words[5] == "sg13_hv_nmos":
            nmos.append((width, length))
        else:
            strings.setdefault(words[0].rsplit("_", 1)[0], []).append((width, length))
    return nmos, strings


def test_the_drawn_startup_passes_and_agrees_with_its_netlist(startup_region):
    [report] = check.check(startup_region)
    assert report.passed, report.faults
    nmos, strings = committed_startup()
    assert sorted((round(size.width, 3), round(size.length, 3)) for size in report.nmos) == sorted(nmos)
    assert len(report.strings) == len(strings)
    for row, sizes in zip(report.strings, strings.values()):
        [size] = set(sizes)
        assert (row.gates, round(row.size.width, 3), round(row.size.length, 3), row.contacts) == (len(sizes), *size, 2)
    assert report.farthest[0] < 20
    assert report.rings["nmos"].endswith("Metal1 labelled VSS")
    assert report.rings["pmos"].endswith("Metal1 labelled VDD")


def startup_shapes(layout, layer):
    return db.Region(layout.cell("wp_startup").begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()


def startup_rings(layout):
    """The Activ of the p+ ring outside NWell and of the n+ ring in it."""
    holed = db.Region([polygon for polygon in startup_shapes(layout, "Activ").each() if polygon.holes()])
    wells = startup_shapes(layout, "NWell")
    return holed.outside(wells), holed.inside(wells)


def replace(layout, layer, region):
    top = layout.cell("wp_startup")
    shapes = top.shapes(layout.find_layer(*LAYERS[layer]))
    shapes.clear()
    shapes.insert(region)


def open_p_ring(layout):
    """A 1 um gap cut across the p+ ring's left side, with the contacts in it."""
    [ring], _ = (list(region.each()) for region in startup_rings(layout))
    outer = ring.bbox()
    gap = db.Region(db.Box(outer.left - 100, outer.center().y - 500, outer.left + 700, outer.center().y + 500))
    for layer in ("Activ", "Cont"):
        replace(layout, layer, startup_shapes(layout, layer) - gap)
    return "no closed NMOS guard ring round every NMOS device: the Activ outside the NMOS devices is open or leaves " \
           "an NMOS device out"


def implant_n_ring(layout):
    _, ring = startup_rings(layout)
    layout.cell("wp_startup").shapes(layout.find_layer(*LAYERS["pSD"])).insert(ring)
    return "the PMOS guard ring is p+, but the pull-up needs n+ (no pSD on the ring)"


def contact_between_gates(layout):
    """A contact on the diffusion between the first two gates of the lower string's lowest row."""
    gates = startup_shapes(layout, "Activ") & startup_shapes(layout, "GatPoly")
    lowest = sorted((gate.bbox() for gate in gates.inside(startup_shapes(layout, "NWell")).each()),
                    key=lambda gate: (gate.bottom, gate.left))
    first, second = lowest[:2]
    x, y = (first.right + second.left) // 2, first.center().y
    layout.cell("wp_startup").shapes(layout.find_layer(*LAYERS["Cont"])).insert(db.Box(x - 80, y - 80, x + 80, y + 80))
    return f"string 1 has a contact on the diffusion between its gates 1 and 2 at ({x / 1000:.3f}, {y / 1000:.3f}) um"


def remove_vdd_label(layout):
    top = layout.cell("wp_startup")
    labels = top.shapes(layout.find_layer(*LAYERS["Metal1.label"]))
    [vdd] = [shape for shape in labels.each() if shape.text.string == "VDD"]
    labels.erase(vdd)
    return "the PMOS guard ring's Metal1 carries no VDD label"


@pytest.mark.parametrize("change", [open_p_ring, implant_n_ring, contact_between_gates, remove_vdd_label],
                         ids=["p+ ring opened", "n+ ring with pSD", "contact between gates", "no VDD label"])
def test_a_changed_copy_of_the_drawn_startup_fails(startup_region, tmp_path, change):
    layout = db.Layout()
    layout.read(str(startup_region))
    expected = change(layout)
    path = tmp_path / "wp_startup.gds"
    layout.write(str(path))
    [report] = check.check(path)
    assert report.faults == [expected]
    assert report.lines()[-1] == "wp_startup: FAIL"


def test_a_cut_off_startup_file_fails(startup_region, tmp_path, capsys):
    path = tmp_path / "wp_startup.gds"
    path.write_bytes(startup_region.read_bytes()[:2000])
    with pytest.raises(check.CheckError, match="not a readable GDS file"):
        check.check(path)
    assert cli.main(["check-layout", str(path)]) == 1
    assert cli.main(["check-layout", str(tmp_path / "absent.gds"), "--cell", "wp_startup"]) == 1
    assert "no such GDS file" in capsys.readouterr().err


def test_command_passes_on_every_drawn_cell_with_the_startup(drawn, regions, startup_region, capsys):
    gds = [str(drawn / f"{cell}.gds") for cell in ("wp_nmos_mirror", "wp_pmos_mirror")]
    gds += [str(regions / f"{cell}.gds") for cell in REGION_CELLS] + [str(startup_region)]
    assert cli.main(["check-layout", *gds]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "wp_startup: PASS" in out
    assert out[-1] == "lazslope: layout check passed"

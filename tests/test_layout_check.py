import pathlib
import shutil
import subprocess
import sys

import pytest

from lazslope import cli, design, netlist
from lazslope.layout import check

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases" / "check"))
import arrays  # noqa: E402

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
    with pytest.raises(check.CheckError, match="holds none of the mirror arrays case"):
        check.check(path, arrays=CASE)


def test_a_named_array_missing_from_the_file_fails(tmp_path):
    path = tmp_path / "case.gds"
    arrays.write(path, name="wp_pmos_mirror")
    with pytest.raises(check.CheckError, match="no cell wp_nmos_mirror"):
        check.check(path, cells=["wp_nmos_mirror"])


def test_a_name_that_is_no_array_fails(tmp_path):
    path = tmp_path / "case.gds"
    arrays.write(path, name="wp_pmos_mirror")
    with pytest.raises(check.CheckError, match="nokit_mirror is no mirror array"):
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

import pathlib
import stat

import pytest

from lazslope import cli, design, resistance
from lazslope.fit import data as device_data
from lazslope.resistance import ResistanceError, Result

DESIGN = "designs/widlar_peaking.toml"
OUTPUT = "current = 3.9005990975e-06\nresistance check done\n"


def extracted(folder, cell, strips, ports="R4_A R4_B VSS", model="rppd", width=0.5, length=45.62):
    """A flat netlist as signoff extracts it, with its strips in series and two dummies."""
    first, last = ports.split()[:2]
    nodes = [first, *(f"n{index}" for index in range(1, strips)), last]
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} {ports}"]
    lines += [f"X{index} {nodes[index]} {nodes[index + 1]} VSS {model} l={length:g}u w={width:g}u b=0"
              for index in range(strips)]
    lines += [f"X{strips + index} VSS VSS VSS {model} l={length:g}u w={width:g}u b=0" for index in range(2)]
    lines += ["Cw0 R4_A VSS 3.4e-16", f".ends {cell}"]
    path = pathlib.Path(folder) / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# The design's resistance by hand

def test_design_resistance_by_hand():
    # At typ and 27 C a 0.5 um rppd strip has 253.9063 ohm per square and 140.0 ohm in its two heads, and a
    # 0.5 um rhigh strip 1619.048 and 319.999 ohm. R4 is 11 strips of 45.62 um, 91.24 squares each, and R1 is
    # 3 strips of 35.24 um, 70.48 squares each:
    #   R4 = 11 * (91.24 * 253.9063 + 140.0) = 11 * 23306.41 = 256370.5 ohm
    #   R1 = 3 * (70.48 * 1619.048 + 319.999) = 3 * 114430.5 = 343291.5 ohm
    read = design.read(DESIGN)
    data = device_data.load(resistance.COEFFICIENTS)
    assert resistance.design_resistance(data, read.resistors["R4"]) == pytest.approx(256370.5, rel=1e-6)
    assert resistance.design_resistance(data, read.resistors["R1"]) == pytest.approx(343291.5, rel=1e-6)


def test_the_regions_hold_their_resistors():
    read = design.read(DESIGN)
    assert resistance.CELLS == ("wp_r1", "wp_r4")
    assert resistance.resistor_of(read, "wp_r4").name == "R4"
    with pytest.raises(ResistanceError, match="no resistor region"):
        resistance.resistor_of(read, "wp_startup")


# The limit

@pytest.mark.parametrize("extracted_ohm, passes", [(100999.0, True), (101001.0, False), (99001.0, True),
                                                   (98999.0, False), (101000.0, True), (99000.0, True)],
                         ids=["high inside", "high past", "low inside", "low past", "high at", "low at"])
def test_limit_of_one_percent(extracted_ohm, passes):
    result = Result("wp_r4", "R4", 100000.0, extracted_ohm)
    assert result.difference_pct == pytest.approx(extracted_ohm / 1000 - 100, abs=1e-9)
    assert result.passed is passes
    if passes:
        resistance.judge([result])
    else:
        with pytest.raises(ResistanceError, match=r"wp_r4 by [+-]1\.001 %"):
            resistance.judge([result])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_miss_fails_in_either_order(order):
    results = [Result("wp_r1", "R1", 1000.0, 1002.0), Result("wp_r4", "R4", 1000.0, 1020.0)]
    with pytest.raises(ResistanceError) as error:
        resistance.judge([results[index] for index in order])
    assert "wp_r4 by +2.000 %" in str(error.value)
    assert "wp_r1" not in str(error.value)


def test_no_region_fails():
    with pytest.raises(ResistanceError, match="no region"):
        resistance.judge([])


def test_table():
    lines = resistance.table([Result("wp_r4", "R4", 256370.5, 256370.9), Result("wp_r1", "R1", 1000.0, 1020.0)])
    assert lines[0].split() == ["region", "resistor", "design", "ohm", "extracted", "ohm", "difference", "%", "verdict"]
    assert lines[1].split() == ["wp_r4", "R4", "256370.5", "256370.9", "0.000", "PASS"]
    assert lines[2].split() == ["wp_r1", "R1", "1000.0", "1020.0", "2.000", "FAIL"]


# ngspice's output

def test_parse_reads_the_current():
    assert resistance.parse(OUTPUT, "wp_r4") == pytest.approx(3.9005990975e-06, rel=1e-12)


@pytest.mark.parametrize("output, message", [
    ("current = 3.9e-06\n", "did not run to its end"),
    ("resistance check done\n", "printed 0 currents"),
    ("current = 3.9e-06\ncurrent = 3.9e-06\nresistance check done\n", "printed 2 currents"),
    ("current = 3.9e-0x6\nresistance check done\n", "unreadable current line"),
    ("current = nan\nresistance check done\n", "unreadable current line"),
    ("current = -3.9e-06\nresistance check done\n", "a current of -3.9e-06"),
    ("current = 0\nresistance check done\n", "a current of 0.0"),
    ("", "did not run to its end"),
], ids=["no end", "no current", "twice", "garbled", "nan", "negative", "zero", "empty"])
def test_garbled_output_fails(output, message):
    with pytest.raises(ResistanceError, match=message):
        resistance.parse(output, "wp_r4")


# The extracted netlist

def test_ports_of_the_extracted_netlist(tmp_path):
    path = extracted(tmp_path, "wp_r4", 11, ports="R4_B VSS R4_A")
    assert resistance.ports(path, "wp_r4", ["R4_A", "R4_B", "VSS"]) == ["R4_B", "VSS", "R4_A"]


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(ResistanceError, match="cannot read the extracted netlist of wp_r4"):
        resistance.ports(tmp_path / "wp_r4.spice", "wp_r4", ["R4_A", "R4_B", "VSS"])
    with pytest.raises(ResistanceError, match="cannot read"):
        resistance.measure(DESIGN, ["wp_r4"], extracted=tmp_path, folder=tmp_path / "run")


def test_wrong_ports_or_cell_fail(tmp_path):
    path = extracted(tmp_path, "wp_r4", 11, ports="R4_A R4_C VSS")
    with pytest.raises(ResistanceError, match="has the ports R4_A R4_C VSS"):
        resistance.ports(path, "wp_r4", ["R4_A", "R4_B", "VSS"])
    with pytest.raises(ResistanceError, match="0 subcircuits named wp_r1"):
        resistance.ports(path, "wp_r1", ["R1_A", "R1_B", "VSS"])


# ngspice on synthetic extractions

def test_a_true_extraction_passes(tmp_path):
    extracted(tmp_path, "wp_r4", 11)
    [result] = resistance.measure(DESIGN, ["wp_r4"], extracted=tmp_path, folder=tmp_path / "run")
    assert result.design_ohm == pytest.approx(256370.5, rel=1e-6)
    assert result.difference_pct == pytest.approx(0, abs=0.01)
    assert result.passed


@pytest.mark.parametrize("strips, length, difference", [(10, 45.62, -100 / 11), (11, 45.62 * 1.012, 1.2 * 0.994)],
                         ids=["a strip short", "strips 1.2 % long"])
def test_a_wrong_extraction_fails(tmp_path, strips, length, difference):
    # Heads of 140 ohm take 0.6 % of each strip, so a body 1.2 % longer gives 1.2 * 0.994 % more
    extracted(tmp_path, "wp_r4", strips, length=length)
    [result] = resistance.measure(DESIGN, ["wp_r4"], extracted=tmp_path, folder=tmp_path / "run")
    assert result.difference_pct == pytest.approx(difference, abs=0.01)
    assert not result.passed


def fake_ngspice(folder, script):
    """An ngspice on a path of its own that runs the shell script instead."""
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    return fake


def test_garbled_ngspice_fails(tmp_path):
    extracted(tmp_path, "wp_r4", 11)
    fake = fake_ngspice(tmp_path, "echo 'current = 3.9e-06 A'\necho 'resistance check done'")
    with pytest.raises(ResistanceError, match="unreadable current line"):
        resistance.measure(DESIGN, ["wp_r4"], extracted=tmp_path, folder=tmp_path / "run", ngspice=str(fake))


def test_a_failing_ngspice_fails(tmp_path):
    extracted(tmp_path, "wp_r4", 11)
    fake = fake_ngspice(tmp_path, "echo 'Error: no such model'\nexit 1")
    with pytest.raises(ResistanceError, match="stopped"):
        resistance.measure(DESIGN, ["wp_r4"], extracted=tmp_path, folder=tmp_path / "run", ngspice=str(fake))


# The command

def test_the_command_fails_on_a_miss(monkeypatch, capsys):
    monkeypatch.setattr(resistance, "extract", lambda cells: None)
    monkeypatch.setattr(resistance, "measure", lambda source, cells: [Result("wp_r4", "R4", 1000.0, 1011.0)])
    assert cli.main(["check-resistance", "--cell", "wp_r4"]) == 1
    captured = capsys.readouterr()
    assert "wp_r4   R4" in captured.out and "FAIL" in captured.out
    assert "wp_r4 by +1.100 %" in captured.err


def test_the_command_fails_when_the_extraction_fails(monkeypatch, capsys):
    def refuse(cells):
        raise ResistanceError("signoff extract failed with exit status 2")
    monkeypatch.setattr(resistance, "extract", refuse)
    assert cli.main(["check-resistance"]) == 1
    assert "signoff extract failed" in capsys.readouterr().err

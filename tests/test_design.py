import pathlib

import pytest

from lazslope import design

CASES = pathlib.Path(__file__).parent / "cases" / "design"


def test_committed_design_reads():
    read = design.read("designs/widlar_peaking.toml")
    assert read.cell == "widlar_peaking"
    assert [device.name for device in read.array("wp_nmos_mirror")] == ["M1", "M5", "M6", "M2"]
    assert [device.name for device in read.array("wp_pmos_mirror")] == ["M3", "M4"]
    for array in ("wp_nmos_mirror", "wp_pmos_mirror"):
        assert all(device.units % 2 == 0 for device in read.array(array))
    assert sorted(read.resistors) == ["R1", "R4"]
    assert read.devices["MS3"].unit.model == "sg13_hv_pmos"


def test_wilson_widlar_case_reads():
    read = design.read("tests/cases/method/wilson_widlar.toml")
    assert read.cell == "wilson_widlar"
    assert [device.name for device in read.array("ww_nmos_mirror")] == ["M1", "M2"]
    assert sorted(read.resistors) == ["R1a", "R1b", "R2"]


def test_good_case_values():
    read = design.read(CASES / "good.toml")
    assert read.units["nmos"] == design.Unit("nmos", "sg13_hv_nmos", 4.0, 5.0, 1)
    assert read.devices["M5"].units == 4
    assert read.devices["M4"].unit.model == "sg13_hv_pmos"
    assert read.resistors["R1"] == design.Resistor("R1", "rhigh", 1.0, 20.0, 10)


@pytest.mark.parametrize("case", ["finger_at_limit", "length_at_limit", "pmos_length_at_limit", "resistor_narrowest",
                                  "resistor_widest", "resistor_one_square", "startup_units_odd"])
def test_values_at_the_limit_pass(case):
    design.read(CASES / f"{case}.toml")


@pytest.mark.parametrize("case, words", [
    ("units_zero", ["[device.M5]", "units", "positive", "0"]),
    ("units_negative", ["[device.M5]", "units", "positive", "-2"]),
    ("units_odd", ["[device.M5]", "units", "even", "3"]),
    ("units_fraction", ["[device.M5]", "units", "whole number", "4.0"]),
    ("units_missing", ["[device.M5]", "no key 'units'"]),
    ("finger_narrow", ["[unit.nmos]", "0.29", "0.3"]),
    ("length_short", ["[unit.nmos]", "length_um", "0.45", "0.44"]),
    ("pmos_length_short", ["[unit.pmos]", "length_um", "0.4", "0.39"]),
    ("garbled", ["not valid TOML", "line 26"]),
    ("key_unknown", ["[unit.nmos]", "unknown key 'finger'"]),
    ("device_missing", ["[device.M4]", "wp_pmos_mirror"]),
    ("model_wrong", ["[unit.nmos]", "sg13_hv_nmos", "nokit_nmos"]),
    ("resistor_narrow", ["[resistor.R1]", "width_um", "0.495"]),
    ("resistor_wide", ["[resistor.R1]", "width_um", "5.005"]),
    ("resistor_short", ["[resistor.R1]", "length_um", "0.995"]),
    ("resistor_model_wrong", ["[resistor.R1]", "rhigh, rppd, rsil", "nokit_res"]),
    ("resistor_strips_zero", ["[resistor.R1]", "strips", "positive"]),
    ("resistor_missing", ["[resistor.R4]"]),
    ("resistor_unknown", ["[resistor.R2]", "no resistor of widlar_peaking"]),
    ("startup_missing", ["[device.MS2]", "start-up"]),
    ("startup_model_wrong", ["[device.MS3]", "sg13_hv_pmos"]),
    ("device_unknown", ["[device.M7]", "no device of widlar_peaking"]),
])
def test_bad_case_fails_with_its_reason(case, words):
    with pytest.raises(design.DesignError) as error:
        design.read(CASES / f"{case}.toml")
    for word in words:
        assert word in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.read(tmp_path / "absent.toml")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    with pytest.raises(design.DesignError, match="no key 'cell'"):
        design.read(empty)

import pathlib

import pytest

from lazslope import design

CASES = pathlib.Path(__file__).parent / "cases" / "design"


def test_committed_design_reads():
    read = design.read("designs/widlar_peaking.toml")
    assert read.cell == "widlar_peaking"
    assert [device.name for device in read.array("wp_nmos_mirror")] == ["M1", "M5", "M2"]
    assert [device.name for device in read.array("wp_pmos_mirror")] == ["M3", "M4"]
    assert all(device.units % 2 == 0 for device in read.devices.values())


def test_good_case_values():
    read = design.read(CASES / "good.toml")
    assert read.units["nmos"] == design.Unit("nmos", "sg13_hv_nmos", 4.0, 5.0, 1)
    assert read.devices["M5"].units == 4
    assert read.devices["M4"].unit.model == "sg13_hv_pmos"


@pytest.mark.parametrize("case", ["finger_at_limit", "length_at_limit", "pmos_length_at_limit"])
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

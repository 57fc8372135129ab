import pathlib

import pytest

from lazslope import design

CASES = pathlib.Path(__file__).parent / "cases" / "design"


def test_committed_design_reads():
    read = design.read("designs/widlar_peaking.toml")
    assert read.cell == "widlar_peaking"
    assert [device.name for device in read.array("wp_nmos_mirror")] == ["M1", "M5", "M6", "M2"]
    assert [device.name for device in read.array("wp_pmos_mirror")] == ["M3", "M4"]
    assert all(device.units % 2 == 0 for device in read.devices.values())
    assert sorted(read.resistors) == ["R1", "R4"]
    assert read.devices["MS3"].unit.model == "sg13_hv_pmos"


def test_wilson_widlar_case_reads():
    read = design.read("tests/cases/method/wilson_widlar.toml")
    assert read.cell == "wilson_widlar"
    assert [device.name for device in read.array("ww_nmos_mirror")] == ["M1", "M2"]
    assert sorted(read.resistors) == ["R1a", "R1b", "R2"]


def test_two_diode_case_reads_without_m6():
    read = design.read(CASES / "two_diode_good.toml")
    assert read.cell == "widlar_peaking_two_diode"
    assert [device.name for device in read.array("two_diode_nmos_mirror")] == ["M1", "M5", "M2"]
    assert [device.name for device in read.array("two_diode_pmos_mirror")] == ["M3", "M4"]
    assert sorted(read.devices) == ["M1", "M2", "M3", "M4", "M5", "MS1", "MS2", "MS3"]
    assert sorted(read.resistors) == ["R1", "R4"]
    assert read.devices["M5"] == design.read(CASES / "good.toml").devices["M5"]


def test_an_array_of_the_other_form_is_refused():
    read = design.read(CASES / "two_diode_good.toml")
    with pytest.raises(design.DesignError, match="wp_nmos_mirror belongs to widlar_peaking, not to "
                                                 "widlar_peaking_two_diode"):
        read.array("wp_nmos_mirror")


def test_two_diode_arrays_are_not_drawn():
    assert not {"two_diode_nmos_mirror", "two_diode_pmos_mirror"} & set(design.ARRAYS)


def test_good_case_values():
    read = design.read(CASES / "good.toml")
    assert read.devices["M5"] == design.Device("M5", design.Unit("sg13_hv_nmos", 4.0, 5.0, 1), 4)
    assert read.devices["M2"].unit == design.Unit("sg13_hv_nmos", 0.8, 2.5, 2)
    assert read.devices["M2"].unit.finger_um == pytest.approx(0.4)
    assert read.devices["MS3"].unit == design.Unit("sg13_hv_pmos", 0.3, 10.0, 1, 8)
    assert read.resistors["R1"] == design.Resistor("R1", "rhigh", 1.0, 20.0, 10)


def test_units_are_each_distinct_unit_once():
    read = design.read(CASES / "good.toml")
    assert [unit.key for unit in read.units] == [
        ("sg13_hv_nmos", 4.0, 5.0, 1, 1), ("sg13_hv_nmos", 0.8, 2.5, 2, 1), ("sg13_hv_pmos", 2.0, 5.0, 1, 1),
        ("sg13_hv_pmos", 2.0, 10.0, 1, 1), ("sg13_hv_nmos", 1.0, 1.0, 1, 1), ("sg13_hv_pmos", 0.3, 10.0, 1, 8)]


@pytest.mark.parametrize("case", ["good", "two_diode_good", "design_of_the_repository"])
def test_text_reads_back_the_same(case, tmp_path):
    path = "designs/widlar_peaking.toml" if case == "design_of_the_repository" else CASES / f"{case}.toml"
    read = design.read(path)
    written = tmp_path / "written.toml"
    written.write_text(design.text(read, ["Written by a test", ""]))
    again = design.read(written)
    assert (again.devices, again.resistors, again.cell) == (read.devices, read.resistors, read.cell)
    assert written.read_text().startswith("# Written by a test\n#\ncell = ")


@pytest.mark.parametrize("case", ["finger_at_limit", "finger_widest", "length_at_limit", "length_longest",
                                  "pmos_length_at_limit", "resistor_narrowest", "resistor_widest",
                                  "resistor_one_square", "two_diode_length_at_limit"])
def test_values_at_the_limit_pass(case):
    design.read(CASES / f"{case}.toml")


@pytest.mark.parametrize("case, words", [
    ("units_zero", ["[device.M5]", "units", "positive", "0"]),
    ("units_negative", ["[device.M5]", "units", "positive", "-2"]),
    ("units_odd", ["[device.M5]", "units", "even", "3"]),
    ("units_fraction", ["[device.M5]", "units", "whole number", "4.0"]),
    ("units_missing", ["[device.M5]", "no key 'units'"]),
    ("startup_units_odd", ["[device.MS1]", "units", "even", "1"]),
    ("width_missing", ["[device.M6]", "no key 'width_um'"]),
    ("width_garbled", ["[device.M6]", "width_um", "positive number", "'wide'"]),
    ("width_zero", ["[device.M6]", "width_um", "positive number", "0.0"]),
    ("width_negative", ["[device.M6]", "width_um", "positive number", "-4.0"]),
    ("finger_narrow", ["[device.M2]", "0.29", "0.3"]),
    ("finger_off_grid", ["[device.M2]", "0.305", "0.01"]),
    ("finger_wide", ["[device.M5]", "10.01", "10.0"]),
    ("length_missing", ["[device.M6]", "no key 'length_um'"]),
    ("length_garbled", ["[device.M6]", "length_um", "positive number", "'long'"]),
    ("length_zero", ["[device.M6]", "length_um", "positive number", "0.0"]),
    ("length_negative", ["[device.M6]", "length_um", "positive number", "-5.0"]),
    ("length_short", ["[device.M1]", "length_um", "0.45", "0.44"]),
    ("length_long", ["[device.M1]", "length_um", "10.0", "10.005"]),
    ("length_off_grid", ["[device.M1]", "length_um", "0.005 um grid", "5.002"]),
    ("pmos_length_short", ["[device.M3]", "length_um", "0.4", "0.39"]),
    ("fingers_missing", ["[device.M4]", "no key 'fingers'"]),
    ("fingers_garbled", ["[device.M4]", "fingers", "whole number", "'two'"]),
    ("fingers_zero", ["[device.M4]", "fingers", "positive", "0"]),
    ("fingers_negative", ["[device.M4]", "fingers", "positive", "-1"]),
    ("fingers_fraction", ["[device.M4]", "fingers", "whole number", "1.5"]),
    ("model_missing", ["[device.M1]", "no key 'model'"]),
    ("model_wrong", ["[device.M1]", "sg13_hv_nmos", "nokit_nmos"]),
    ("startup_model_wrong", ["[device.MS3]", "sg13_hv_pmos"]),
    ("series_missing", ["[device.MS3]", "no key 'series'"]),
    ("series_garbled", ["[device.MS3]", "series", "whole number", "'eight'"]),
    ("series_zero", ["[device.MS3]", "series", "positive", "0"]),
    ("series_negative", ["[device.MS3]", "series", "positive", "-8"]),
    ("series_in_array", ["[device.M2]", "unknown key 'series'"]),
    ("garbled", ["not valid TOML", "line 26"]),
    ("key_unknown", ["[device.M3]", "unknown key 'finger'"]),
    ("device_missing", ["[device.M4]", "wp_pmos_mirror"]),
    ("resistor_narrow", ["[resistor.R1]", "width_um", "0.495"]),
    ("resistor_wide", ["[resistor.R1]", "width_um", "5.005"]),
    ("resistor_short", ["[resistor.R1]", "length_um", "0.995"]),
    ("resistor_model_wrong", ["[resistor.R1]", "rhigh, rppd, rsil", "nokit_res"]),
    ("resistor_strips_zero", ["[resistor.R1]", "strips", "positive"]),
    ("resistor_missing", ["[resistor.R4]"]),
    ("resistor_unknown", ["[resistor.R2]", "no resistor of widlar_peaking"]),
    ("startup_missing", ["[device.MS2]", "start-up"]),
    ("device_unknown", ["[device.M7]", "no device of widlar_peaking"]),
    ("two_diode_with_m6", ["[device.M6]", "no device of widlar_peaking_two_diode"]),
    ("two_diode_m5_missing", ["[device.M5]", "two_diode_nmos_mirror"]),
    ("two_diode_units_odd", ["[device.M5]", "units", "even", "3"]),
    ("two_diode_length_short", ["[device.M5]", "length_um", "0.45", "0.44"]),
    ("two_diode_startup_missing", ["[device.MS3]", "start-up"]),
    ("two_diode_resistor_unknown", ["[resistor.R2]", "no resistor of widlar_peaking_two_diode"]),
])
def test_bad_case_fails_with_its_reason(case, words):
    with pytest.raises(design.DesignError) as error:
        design.read(CASES / f"{case}.toml")
    for word in words:
        assert word in str(error.value)


def test_every_case_is_tested():
    tested = {"good", "finger_at_limit", "finger_widest", "length_at_limit", "length_longest", "pmos_length_at_limit",
              "resistor_narrowest", "resistor_widest", "resistor_one_square", "two_diode_good",
              "two_diode_length_at_limit"}
    tested |= {case for case, _ in test_bad_case_fails_with_its_reason.pytestmark[0].args[1]}
    assert {path.stem for path in CASES.glob("*.toml")} == tested


def test_cases_are_what_their_generator_writes(tmp_path, monkeypatch):
    import importlib.util
    spec = importlib.util.spec_from_file_location("write_cases", CASES / "write_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "FOLDER", tmp_path)
    module.main()
    for path in tmp_path.glob("*.toml"):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.read(tmp_path / "absent.toml")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    with pytest.raises(design.DesignError, match="no key 'cell'"):
        design.read(empty)

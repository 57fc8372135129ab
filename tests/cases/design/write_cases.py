"""Writes the design reader's cases: good.toml, and one file for each fault or limit, each good.toml with one
edit. Run from the project's root: python tests/cases/design/write_cases.py"""
import pathlib
import re

FOLDER = pathlib.Path(__file__).parent
GENERATOR = "tests/cases/design/write_cases.py"

GOOD = '''cell = "widlar_peaking"

[device.M1]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 2

[device.M5]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 4

[device.M6]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 4

[device.M2]
model = "sg13_hv_nmos"
width_um = 0.8
length_um = 2.5
fingers = 2
units = 6

[device.M3]
model = "sg13_hv_pmos"
width_um = 2.0
length_um = 5.0
fingers = 1
units = 2

[device.M4]
model = "sg13_hv_pmos"
width_um = 2.0
length_um = 10.0
fingers = 1
units = 6

[device.MS1]
model = "sg13_hv_nmos"
width_um = 1.0
length_um = 1.0
fingers = 1
units = 2
series = 1

[device.MS2]
model = "sg13_hv_nmos"
width_um = 1.0
length_um = 1.0
fingers = 1
units = 2
series = 1

[device.MS3]
model = "sg13_hv_pmos"
width_um = 0.3
length_um = 10.0
fingers = 1
units = 2
series = 8

[resistor.R1]
model = "rhigh"
width_um = 1.0
length_um = 20.0
strips = 10

[resistor.R4]
model = "rhigh"
width_um = 1.0
length_um = 20.0
strips = 10
'''


def edit(table, key, value, base=GOOD):
    """good.toml, or base, with one key of one table set to value, or left out where value is None."""
    def change(match):
        body = match.group(0)
        line = re.compile(rf"^{key} = .*$\n", re.MULTILINE)
        if not line.search(body):
            return body + f"{key} = {value}\n"
        return line.sub("" if value is None else f"{key} = {value}\n", body)
    return re.sub(rf"^\[{re.escape(table)}\]\n(?:[^\[\n].*\n)*", change, base, count=1, flags=re.MULTILINE)


def without(table, base=GOOD):
    return re.sub(rf"^\[{re.escape(table)}\]\n(?:[^\[\n].*\n)*\n?", "", base, count=1, flags=re.MULTILINE)


# The thesis' two-diode form: the good design without M6
TWO_DIODE = without("device.M6").replace('cell = "widlar_peaking"', 'cell = "widlar_peaking_two_diode"', 1)


# Cases that must read, and cases that must fail, each with its one edit
CASES = {
    "good": ("a valid design, whose devices differ in their units", GOOD),
    "finger_at_limit": ("an M2 finger of exactly 0.30 um, which is allowed", edit("device.M2", "width_um", "0.6")),
    "finger_widest": ("an M5 finger of exactly 10 um, which is allowed", edit("device.M5", "width_um", "20.0")
                      .replace("fingers = 1\nunits = 4", "fingers = 2\nunits = 4", 1)),
    "length_at_limit": ("an NMOS length of exactly 0.45 um, which is allowed", edit("device.M1", "length_um", "0.45")),
    "length_longest": ("an NMOS length of exactly 10 um, which is allowed", edit("device.M1", "length_um", "10.0")),
    "pmos_length_at_limit": ("a PMOS length of exactly 0.40 um, which is allowed",
                             edit("device.M3", "length_um", "0.4")),
    "resistor_narrowest": ("an R1 strip of exactly 0.5 um, the narrowest of the device data",
                           edit("resistor.R1", "width_um", "0.5")),
    "resistor_widest": ("an R1 strip of exactly 5 um, the widest of the device data",
                        edit("resistor.R1", "width_um", "5.0")),
    "resistor_one_square": ("an R1 strip of exactly one square, which is allowed",
                            edit("resistor.R1", "length_um", "1.0")),

    "units_zero": ("M5 with no units", edit("device.M5", "units", "0")),
    "units_negative": ("M5 with -2 units", edit("device.M5", "units", "-2")),
    "units_odd": ("M5 with 3 units, which cannot lie half in each row", edit("device.M5", "units", "3")),
    "units_fraction": ("M5 with a unit count that is not a whole number", edit("device.M5", "units", "4.0")),
    "units_missing": ("M5 without its unit count", edit("device.M5", "units", None)),
    "startup_units_odd": ("an odd unit count in the start-up", edit("device.MS1", "units", "1")),
    "width_missing": ("M6 without its width", edit("device.M6", "width_um", None)),
    "width_garbled": ("M6 with a width that is a text", edit("device.M6", "width_um", '"wide"')),
    "width_zero": ("M6 with a width of zero", edit("device.M6", "width_um", "0.0")),
    "width_negative": ("M6 with a negative width", edit("device.M6", "width_um", "-4.0")),
    "finger_narrow": ("an M2 finger of 0.29 um, under the 0.30 um that gets contacts",
                      edit("device.M2", "width_um", "0.58")),
    "finger_off_grid": ("an M2 finger of 0.305 um, off the 0.01 um grid of finger widths",
                        edit("device.M2", "width_um", "0.61")),
    "finger_wide": ("an M5 finger of 10.01 um, wider than the kit's PCell draws",
                    edit("device.M5", "width_um", "10.01")),
    "length_missing": ("M6 without its length", edit("device.M6", "length_um", None)),
    "length_garbled": ("M6 with a length that is a text", edit("device.M6", "length_um", '"long"')),
    "length_zero": ("M6 with a length of zero", edit("device.M6", "length_um", "0.0")),
    "length_negative": ("M6 with a negative length", edit("device.M6", "length_um", "-5.0")),
    "length_short": ("an NMOS length of 0.44 um, under the kit's 0.45 um", edit("device.M1", "length_um", "0.44")),
    "length_long": ("an NMOS length of 10.005 um, over the kit's 10 um", edit("device.M1", "length_um", "10.005")),
    "length_off_grid": ("an NMOS length of 5.002 um, off the 0.005 um grid", edit("device.M1", "length_um", "5.002")),
    "pmos_length_short": ("a PMOS length of 0.39 um, under the kit's 0.40 um", edit("device.M3", "length_um", "0.39")),
    "fingers_missing": ("M4 without its finger count", edit("device.M4", "fingers", None)),
    "fingers_garbled": ("M4 with a finger count that is a text", edit("device.M4", "fingers", '"two"')),
    "fingers_zero": ("M4 with no fingers", edit("device.M4", "fingers", "0")),
    "fingers_negative": ("M4 with -1 fingers", edit("device.M4", "fingers", "-1")),
    "fingers_fraction": ("M4 with a finger count that is not a whole number", edit("device.M4", "fingers", "1.5")),
    "model_missing": ("M1 without its model", edit("device.M1", "model", None)),
    "model_wrong": ("an NMOS of a model that is not in the kit", edit("device.M1", "model", '"nokit_nmos"')),
    "startup_model_wrong": ("a pull-up MS3 of the NMOS model", edit("device.MS3", "model", '"sg13_hv_nmos"')),
    "series_missing": ("a pull-up MS3 without its series count", edit("device.MS3", "series", None)),
    "series_garbled": ("a pull-up MS3 with a series count that is a text", edit("device.MS3", "series", '"eight"')),
    "series_zero": ("a pull-up MS3 with no units in series", edit("device.MS3", "series", "0")),
    "series_negative": ("a pull-up MS3 with -8 units in series", edit("device.MS3", "series", "-8")),
    "series_in_array": ("a series count on M2, which lies in an array", edit("device.M2", "series", "2")),
    "key_unknown": ("a misspelt key in M3", edit("device.M3", "fingers", None).replace(
        "[device.M3]\n", "[device.M3]\nfinger = 1\n", 1)),
    "garbled": ("a table header left open on line 26", GOOD.replace("[device.M2]", "[device.M2", 1)),
    "device_missing": ("no M4", without("device.M4")),
    "device_unknown": ("a device M7 that the sensor does not have",
                       GOOD.replace("[device.MS1]", "[device.M7]\nmodel = \"sg13_hv_nmos\"\nwidth_um = 4.0\n"
                                    "length_um = 5.0\nfingers = 1\nunits = 2\n\n[device.MS1]", 1)),
    "startup_missing": ("no MS2", without("device.MS2")),
    "resistor_narrow": ("an R1 strip of 0.495 um, narrower than the device data",
                        edit("resistor.R1", "width_um", "0.495")),
    "resistor_wide": ("an R1 strip of 5.005 um, wider than the device data", edit("resistor.R1", "width_um", "5.005")),
    "resistor_short": ("an R1 strip shorter than it is wide", edit("resistor.R1", "length_um", "0.995")),
    "resistor_model_wrong": ("an R1 of a resistor model that is not in the kit",
                             edit("resistor.R1", "model", '"nokit_res"')),
    "resistor_strips_zero": ("an R1 of no strips", edit("resistor.R1", "strips", "0")),
    "resistor_missing": ("no R4", without("resistor.R4")),
    "resistor_unknown": ("a resistor R2, which the Widlar-peaking sensor does not have",
                         GOOD + '\n[resistor.R2]\nmodel = "rhigh"\nwidth_um = 1.0\nlength_um = 20.0\nstrips = 10\n'),

    "two_diode_good": ("a valid design of the two-diode form, the good design without M6", TWO_DIODE),
    "two_diode_length_at_limit": ("a two-diode M5 of exactly 0.45 um length, which is allowed",
                                  edit("device.M5", "length_um", "0.45", TWO_DIODE)),
    "two_diode_with_m6": ("a two-diode design that keeps the third diode M6",
                          GOOD.replace('cell = "widlar_peaking"', 'cell = "widlar_peaking_two_diode"', 1)),
    "two_diode_m5_missing": ("a two-diode design without M5", without("device.M5", TWO_DIODE)),
    "two_diode_units_odd": ("a two-diode M5 with 3 units", edit("device.M5", "units", "3", TWO_DIODE)),
    "two_diode_length_short": ("a two-diode M5 of 0.44 um length, under the kit's 0.45 um",
                               edit("device.M5", "length_um", "0.44", TWO_DIODE)),
    "two_diode_startup_missing": ("a two-diode design without MS3", without("device.MS3", TWO_DIODE)),
    "two_diode_resistor_unknown": ("a resistor R2 in a two-diode design",
                                   TWO_DIODE + '\n[resistor.R2]\nmodel = "rhigh"\nwidth_um = 1.0\nlength_um = 20.0\n'
                                               'strips = 10\n'),
}


def main():
    for name, (about, body) in CASES.items():
        if name not in ("good", "two_diode_good") and body in (GOOD, TWO_DIODE):
            raise SystemExit(f"{name}: the edit changed nothing")
        header = f"# Design reader case: {about}.\n# Written by {GENERATOR}.\n"
        (FOLDER / f"{name}.toml").write_text(header + body)


if __name__ == "__main__":
    main()

# Design reader case: a two-diode design without M5.
# Written by tests/cases/design/write_cases.py.
cell = "widlar_peaking_two_diode"

[device.M1]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 2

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

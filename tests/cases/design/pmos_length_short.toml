# Design reader case: a PMOS length of 0.39 um, under the kit's 0.40 um.
cell = "widlar_peaking"

# One unit transistor of each type. The width is the unit's total over its fingers.
[unit.nmos]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1

[unit.pmos]
model = "sg13_hv_pmos"
width_um = 2.0
length_um = 0.39
fingers = 1

# Each device is a whole, even number of units, half in each row of its mirror array.
[device.M1]
unit = "nmos"
units = 2

[device.M5]
unit = "nmos"
units = 4

[device.M6]
unit = "nmos"
units = 2

[device.M2]
unit = "nmos"
units = 6

[device.M3]
unit = "pmos"
units = 2

[device.M4]
unit = "pmos"
units = 6

[unit.pullup]
model = "sg13_hv_pmos"
width_um = 0.3
length_um = 10.0
fingers = 1

[device.MS1]
unit = "nmos"
units = 2

[device.MS2]
unit = "nmos"
units = 2

[device.MS3]
unit = "pullup"
units = 1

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

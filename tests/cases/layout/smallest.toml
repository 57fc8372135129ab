# Layout variant: the smallest unit and two units of each device.
cell = "widlar_peaking"

[unit.nmos]
model = "sg13_hv_nmos"
width_um = 0.3
length_um = 0.45
fingers = 1

[unit.pmos]
model = "sg13_hv_pmos"
width_um = 0.3
length_um = 0.4
fingers = 1

[device.M1]
unit = "nmos"
units = 2

[device.M5]
unit = "nmos"
units = 2

[device.M6]
unit = "nmos"
units = 2

[device.M2]
unit = "nmos"
units = 2

[device.M3]
unit = "pmos"
units = 2

[device.M4]
unit = "pmos"
units = 2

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

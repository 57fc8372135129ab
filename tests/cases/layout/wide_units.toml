# Layout variant: four fingers of 5 um and 2 um.
cell = "widlar_peaking"

[unit.nmos]
model = "sg13_hv_nmos"
width_um = 20.0
length_um = 2.0
fingers = 4

[unit.pmos]
model = "sg13_hv_pmos"
width_um = 8.0
length_um = 2.0
fingers = 4

[device.M1]
unit = "nmos"
units = 4

[device.M5]
unit = "nmos"
units = 4

[device.M6]
unit = "nmos"
units = 4

[device.M2]
unit = "nmos"
units = 4

[device.M3]
unit = "pmos"
units = 2

[device.M4]
unit = "pmos"
units = 4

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

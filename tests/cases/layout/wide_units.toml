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

[device.M2]
unit = "nmos"
units = 4

[device.M3]
unit = "pmos"
units = 2

[device.M4]
unit = "pmos"
units = 4

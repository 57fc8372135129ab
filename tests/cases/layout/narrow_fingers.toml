# Layout variant: fingers of 0.30 um at the shortest lengths.
cell = "widlar_peaking"

[unit.nmos]
model = "sg13_hv_nmos"
width_um = 0.9
length_um = 0.45
fingers = 3

[unit.pmos]
model = "sg13_hv_pmos"
width_um = 0.6
length_um = 0.4
fingers = 2

[device.M1]
unit = "nmos"
units = 8

[device.M5]
unit = "nmos"
units = 2

[device.M2]
unit = "nmos"
units = 2

[device.M3]
unit = "pmos"
units = 4

[device.M4]
unit = "pmos"
units = 2

# Layout variant: two NMOS fingers and three PMOS fingers.
cell = "widlar_peaking"

[unit.nmos]
model = "sg13_hv_nmos"
width_um = 10.0
length_um = 1.0
fingers = 2

[unit.pmos]
model = "sg13_hv_pmos"
width_um = 6.0
length_um = 0.8
fingers = 3

[device.M1]
unit = "nmos"
units = 2

[device.M5]
unit = "nmos"
units = 4

[device.M2]
unit = "nmos"
units = 6

[device.M3]
unit = "pmos"
units = 2

[device.M4]
unit = "pmos"
units = 6

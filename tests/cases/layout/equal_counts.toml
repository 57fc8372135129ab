# Layout variant: six units of every device.
cell = "widlar_peaking"

[unit.nmos]
model = "sg13_hv_nmos"
width_um = 12.0
length_um = 1.5
fingers = 4

[unit.pmos]
model = "sg13_hv_pmos"
width_um = 12.0
length_um = 1.5
fingers = 4

[device.M1]
unit = "nmos"
units = 6

[device.M5]
unit = "nmos"
units = 6

[device.M2]
unit = "nmos"
units = 6

[device.M3]
unit = "pmos"
units = 6

[device.M4]
unit = "pmos"
units = 6

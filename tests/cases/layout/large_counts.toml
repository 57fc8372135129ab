# Layout variant: long channels, many fingers and 32 NMOS units.
cell = "widlar_peaking"

[unit.nmos]
model = "sg13_hv_nmos"
width_um = 40.0
length_um = 8.0
fingers = 8

[unit.pmos]
model = "sg13_hv_pmos"
width_um = 24.0
length_um = 3.0
fingers = 6

[device.M1]
unit = "nmos"
units = 4

[device.M5]
unit = "nmos"
units = 20

[device.M2]
unit = "nmos"
units = 8

[device.M3]
unit = "pmos"
units = 10

[device.M4]
unit = "pmos"
units = 2

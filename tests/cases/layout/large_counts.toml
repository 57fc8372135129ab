# Layout variant: long channels, many fingers and 32 NMOS units.
cell = "widlar_peaking"

[device.M1]
model = "sg13_hv_nmos"
width_um = 40.0
length_um = 8.0
fingers = 8
units = 4

[device.M5]
model = "sg13_hv_nmos"
width_um = 40.0
length_um = 8.0
fingers = 8
units = 20

[device.M6]
model = "sg13_hv_nmos"
width_um = 40.0
length_um = 8.0
fingers = 8
units = 4

[device.M2]
model = "sg13_hv_nmos"
width_um = 40.0
length_um = 8.0
fingers = 8
units = 8

[device.M3]
model = "sg13_hv_pmos"
width_um = 24.0
length_um = 3.0
fingers = 6
units = 10

[device.M4]
model = "sg13_hv_pmos"
width_um = 24.0
length_um = 3.0
fingers = 6
units = 2

[device.MS1]
model = "sg13_hv_nmos"
width_um = 40.0
length_um = 8.0
fingers = 8
units = 2
series = 1

[device.MS2]
model = "sg13_hv_nmos"
width_um = 40.0
length_um = 8.0
fingers = 8
units = 2
series = 1

[device.MS3]
model = "sg13_hv_pmos"
width_um = 0.3
length_um = 10.0
fingers = 1
units = 2
series = 1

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

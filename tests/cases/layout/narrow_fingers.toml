# Layout variant: fingers of 0.30 um at the shortest lengths.
cell = "widlar_peaking"

[device.M1]
model = "sg13_hv_nmos"
width_um = 0.9
length_um = 0.45
fingers = 3
units = 8

[device.M5]
model = "sg13_hv_nmos"
width_um = 0.9
length_um = 0.45
fingers = 3
units = 2

[device.M6]
model = "sg13_hv_nmos"
width_um = 0.9
length_um = 0.45
fingers = 3
units = 8

[device.M2]
model = "sg13_hv_nmos"
width_um = 0.9
length_um = 0.45
fingers = 3
units = 2

[device.M3]
model = "sg13_hv_pmos"
width_um = 0.6
length_um = 0.4
fingers = 2
units = 4

[device.M4]
model = "sg13_hv_pmos"
width_um = 0.6
length_um = 0.4
fingers = 2
units = 2

[device.MS1]
model = "sg13_hv_nmos"
width_um = 0.9
length_um = 0.45
fingers = 3
units = 2
series = 1

[device.MS2]
model = "sg13_hv_nmos"
width_um = 0.9
length_um = 0.45
fingers = 3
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

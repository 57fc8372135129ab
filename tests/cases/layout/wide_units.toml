# Layout variant: four fingers of 5 um and 2 um.
cell = "widlar_peaking"

[device.M1]
model = "sg13_hv_nmos"
width_um = 20.0
length_um = 2.0
fingers = 4
units = 4

[device.M5]
model = "sg13_hv_nmos"
width_um = 20.0
length_um = 2.0
fingers = 4
units = 4

[device.M6]
model = "sg13_hv_nmos"
width_um = 20.0
length_um = 2.0
fingers = 4
units = 4

[device.M2]
model = "sg13_hv_nmos"
width_um = 20.0
length_um = 2.0
fingers = 4
units = 4

[device.M3]
model = "sg13_hv_pmos"
width_um = 8.0
length_um = 2.0
fingers = 4
units = 2

[device.M4]
model = "sg13_hv_pmos"
width_um = 8.0
length_um = 2.0
fingers = 4
units = 4

[device.MS1]
model = "sg13_hv_nmos"
width_um = 20.0
length_um = 2.0
fingers = 4
units = 2
series = 1

[device.MS2]
model = "sg13_hv_nmos"
width_um = 20.0
length_um = 2.0
fingers = 4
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

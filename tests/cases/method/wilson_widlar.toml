# Loop predictor case: a Wilson-Widlar sensor with the units of the provisional Widlar-peaking case, so that the
# same device tables serve both. Its values only make the loop settle at a few microamperes.
cell = "wilson_widlar"

[device.M1]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 2

[device.M2]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 2

[device.M3]
model = "sg13_hv_pmos"
width_um = 2.0
length_um = 5.0
fingers = 1
units = 4

[device.M4]
model = "sg13_hv_pmos"
width_um = 2.0
length_um = 5.0
fingers = 1
units = 2

[device.MS1]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 2
series = 1

[device.MS2]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 2
series = 1

[device.MS3]
model = "sg13_hv_pmos"
width_um = 0.3
length_um = 10.0
fingers = 1
units = 2
series = 1

[resistor.R1a]
model = "rppd"
width_um = 1.0
length_um = 80.0
strips = 20

[resistor.R1b]
model = "rhigh"
width_um = 1.0
length_um = 20.0
strips = 4

[resistor.R2]
model = "rppd"
width_um = 1.0
length_um = 20.0
strips = 10

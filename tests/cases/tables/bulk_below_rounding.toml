# Device table case: the design reader's good design with M3 a wide, short PMOS of 7.56 by 0.97 um. At tt and
# -40 C its bulk current lies below the rounding of its drain current, and the difference of its drain and source
# currents printed 0 A at one point.
cell = "widlar_peaking"

[device.M1]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 2

[device.M5]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 4

[device.M6]
model = "sg13_hv_nmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 4

[device.M2]
model = "sg13_hv_nmos"
width_um = 0.8
length_um = 2.5
fingers = 2
units = 6

[device.M3]
model = "sg13_hv_pmos"
width_um = 7.56
length_um = 0.97
fingers = 1
units = 2

[device.M4]
model = "sg13_hv_pmos"
width_um = 2.0
length_um = 10.0
fingers = 1
units = 6

[device.MS1]
model = "sg13_hv_nmos"
width_um = 1.0
length_um = 1.0
fingers = 1
units = 2
series = 1

[device.MS2]
model = "sg13_hv_nmos"
width_um = 1.0
length_um = 1.0
fingers = 1
units = 2
series = 1

[device.MS3]
model = "sg13_hv_pmos"
width_um = 0.3
length_um = 10.0
fingers = 1
units = 2
series = 8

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

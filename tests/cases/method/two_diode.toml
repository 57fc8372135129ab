# Loop predictor case: R1 and R4 come from a scan with the predictor of R1 from 50 to 1200 kOhm and R4 from 2 to
# 200 kOhm, in which the temperature sweep at 3.3 V had an on state at every point of all fifteen corners for R1 up
# to 300 kOhm with R4 up to 100 kOhm, and they are the strips nearest 200 and 20 kOhm.
# The thesis' two-diode form of the Widlar-peaking sensor, with units that have tables. M2 has sixteen units, so
# that VOUT stays above 0.1 V at 125 C in every corner. The pull-up MS3 is a single unit, because with two strings
# of twelve an operating point did not converge in ngspice in 29 of the 48 sweeps at tt and ss_res_bcs that we ran
# on variants of this case, and with a single unit in none of 20.
cell = "widlar_peaking_two_diode"

[device.M1]
model = "sg13_hv_nmos"
width_um = 10.0
length_um = 2.0
fingers = 1
units = 2

[device.M5]
model = "sg13_hv_nmos"
width_um = 10.0
length_um = 2.0
fingers = 1
units = 2

[device.M2]
model = "sg13_hv_nmos"
width_um = 0.3
length_um = 5.0
fingers = 1
units = 16

[device.M3]
model = "sg13_hv_pmos"
width_um = 4.0
length_um = 5.0
fingers = 1
units = 2

[device.M4]
model = "sg13_hv_pmos"
width_um = 1.0
length_um = 10.0
fingers = 1
units = 2

[device.MS1]
model = "sg13_hv_nmos"
width_um = 10.0
length_um = 2.0
fingers = 1
units = 2
series = 1

[device.MS2]
model = "sg13_hv_nmos"
width_um = 10.0
length_um = 2.0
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

[resistor.R1]
model = "rhigh"
width_um = 1.0
length_um = 13.5
strips = 10

[resistor.R4]
model = "rppd"
width_um = 1.0
length_um = 15.0
strips = 5

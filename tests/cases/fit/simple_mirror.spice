* PMOS 1:2 simple mirror of unit devices, written for the tests of lazslope.fit.mirror
.subckt simple_mirror in out vdd
XIN in in vdd vdd sg13_hv_pmos w=2u l=5u ng=1
XOUT_1 out in vdd vdd sg13_hv_pmos w=2u l=5u ng=1
XOUT_2 out in vdd vdd sg13_hv_pmos w=2u l=5u ng=1
.ends

* NMOS Widlar mirror of unit devices, written for the tests of lazslope.fit.mirror; the caller
* places the degeneration resistor between src and ground
.subckt widlar_mirror in out src vss
XIN in in vss vss sg13_hv_nmos w=4u l=5u ng=1
XOUT out in src vss sg13_hv_nmos w=4u l=5u ng=1
.ends

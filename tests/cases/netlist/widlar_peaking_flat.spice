* Written by lazslope.netlist at commit 461549f, before the sensor was split into regions, with the subcircuit
* renamed widlar_peaking_flat. tests/test_netlist.py compares it with the regions.
.subckt widlar_peaking_flat VDD VSS VOUT
XNMOS A A N6 N5 N5 VSS N6 N6 N5 E A VOUT VSS wp_nmos_mirror
XPMOS D E VDD A D VDD VDD wp_pmos_mirror
XR1_1 VOUT R1_1 VSS rhigh w=0.5u l=35.24u
XR1_2 R1_1 R1_2 VSS rhigh w=0.5u l=35.24u
XR1_3 R1_2 VSS VSS rhigh w=0.5u l=35.24u
XR4_1 D R4_1 VSS rppd w=0.5u l=45.62u
XR4_2 R4_1 R4_2 VSS rppd w=0.5u l=45.62u
XR4_3 R4_2 R4_3 VSS rppd w=0.5u l=45.62u
XR4_4 R4_3 R4_4 VSS rppd w=0.5u l=45.62u
XR4_5 R4_4 R4_5 VSS rppd w=0.5u l=45.62u
XR4_6 R4_5 R4_6 VSS rppd w=0.5u l=45.62u
XR4_7 R4_6 R4_7 VSS rppd w=0.5u l=45.62u
XR4_8 R4_7 R4_8 VSS rppd w=0.5u l=45.62u
XR4_9 R4_8 R4_9 VSS rppd w=0.5u l=45.62u
XR4_10 R4_9 R4_10 VSS rppd w=0.5u l=45.62u
XR4_11 R4_10 E VSS rppd w=0.5u l=45.62u
XMS1_1 VDD INJECT A VSS sg13_hv_nmos w=10u l=2u ng=1
XMS1_2 VDD INJECT A VSS sg13_hv_nmos w=10u l=2u ng=1
XMS2_1 INJECT A VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMS2_2 INJECT A VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMS3_1_1 INJECT VSS MS3_1_1 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_2 MS3_1_1 VSS MS3_1_2 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_3 MS3_1_2 VSS MS3_1_3 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_4 MS3_1_3 VSS MS3_1_4 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_5 MS3_1_4 VSS MS3_1_5 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_6 MS3_1_5 VSS MS3_1_6 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_7 MS3_1_6 VSS MS3_1_7 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_8 MS3_1_7 VSS MS3_1_8 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_9 MS3_1_8 VSS MS3_1_9 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_10 MS3_1_9 VSS MS3_1_10 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_11 MS3_1_10 VSS MS3_1_11 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_12 MS3_1_11 VSS MS3_1_12 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_13 MS3_1_12 VSS MS3_1_13 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_14 MS3_1_13 VSS MS3_1_14 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_15 MS3_1_14 VSS MS3_1_15 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_1_16 MS3_1_15 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_1 INJECT VSS MS3_2_1 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_2 MS3_2_1 VSS MS3_2_2 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_3 MS3_2_2 VSS MS3_2_3 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_4 MS3_2_3 VSS MS3_2_4 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_5 MS3_2_4 VSS MS3_2_5 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_6 MS3_2_5 VSS MS3_2_6 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_7 MS3_2_6 VSS MS3_2_7 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_8 MS3_2_7 VSS MS3_2_8 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_9 MS3_2_8 VSS MS3_2_9 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_10 MS3_2_9 VSS MS3_2_10 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_11 MS3_2_10 VSS MS3_2_11 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_12 MS3_2_11 VSS MS3_2_12 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_13 MS3_2_12 VSS MS3_2_13 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_14 MS3_2_13 VSS MS3_2_14 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_15 MS3_2_14 VSS MS3_2_15 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMS3_2_16 MS3_2_15 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1
.ends

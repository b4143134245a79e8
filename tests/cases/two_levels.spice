** two levels of CML with a continued port list
.subckt pair in_p in_n out_p out_n tail vdd gnd
XQ1 out_n in_p tail gnd npn13G2 Nx=2
XQ2 out_p in_n tail gnd npn13g2 Nx=2
XR1 vdd out_n gnd rppd w=1u l={2 * 1.8u} m=1 b=0
XR2 vdd out_p gnd rppd w=1u l={2 * 1.8u} m=1 b=0
.ends

.subckt chain in_p in_n out_p out_n
+ ib vdd gnd
* second stage takes the first's outputs through mid_p and mid_n
Xfirst in_p in_n mid_p mid_n tail1 vdd gnd pair
Xsecond mid_p mid_n out_p out_n tail2 vdd gnd pair
XQT1 tail1 ib gnd gnd npn13G2 Nx=1
XQT2 tail2 ib gnd gnd npn13G2 Nx=1
XM1 ib ib gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Cw1 mid_p gnd 2f m=1
.ends

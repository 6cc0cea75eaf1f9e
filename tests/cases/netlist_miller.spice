* extraction-style op-amp: renumbered devices, wiring capacitors, Cc split over two sizes
.subckt other miller out vss
X1 miller out cap_cmim l=10u w=10u
X2 miller first vss rppd l=5u w=3u b=0
.ends other

.subckt opamp inp inn out rst vref phi1 phi2 vbp vbp_load vdd vss
X5 miller out cap_cmim l=36.5u w=36.5u
X7 out miller cap_cmim l=20u
+ w=30u
X9 out vss cap_cmim l=34.1u w=34.1u
X11 first gate_load cap_cmim l=34.2u w=34.2u
X12 vss source_diode vss rppd l=1.5u w=4u b=0
X14 miller first vss rppd l=5.52u w=3u b=0
X15 spare out cap_cmim l=20u w=20u
X16 out first vss vss sg13_lv_nmos l=0.5u w=40u ng=8
Cw1 miller out 2.0e-14
Cw2 out miller 5f
Cw3 miller vss 1.9e-14
Cw4 first out 3f
Cw5 spare out 7f
.ends opamp

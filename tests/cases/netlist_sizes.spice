.subckt other a b
XR1 a b vss rppd w=1u l=2u
.ends other

.subckt block in out vss
* resistor split over a continuation line
XR1 in mid vss rppd w=0.5u
+ l=480u ; 250 kohm
XM1 out mid vss vss sg13_lv_nmos w=24u l=0.13u ng=4
XC1 mid out cap_cmim w=15.76u l=15.76u
.ends block

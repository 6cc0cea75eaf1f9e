* branch capacitors in the extraction's form: renumbered devices, nets kept, dummies on vss
.subckt branch inp inn xp xn gp gn outp outn vref phi1 phi2 phi2d vss
X1 gp xp cap_cmim l=15.76u w=15.76u
X2 xp gp cap_cmim l=15.76u w=15.76u
X3 vss vss cap_cmim l=15.76u w=15.76u
X4 gn xn cap_cmim l=15.76u w=15.76u m=2
X5 gp outp cap_cmim l=15.76u w=15.76u
X6 gn outn cap_cmim l=15.76u w=15.76u
X7 top_p bottom_p cap_cmim l=15.76u w=15.76u
X8 top_p bottom_p cap_cmim l=10u
+ w=10u
X9 top_n bottom_n cap_cmim l=15.76u w=15.76u
X10 top_n bottom_n cap_cmim l=15.76u w=15.76u
X11 xp phi2d vss vss sg13_lv_nmos l=0.13u w=24u ng=4
X12 xp inp vss rppd l=11.3u w=2u b=0
Cw0 gp xp 1.2e-14
Cw1 xp gp 3f
Cw2 gp gn 1.0e-13
Cw3 bottom_n bottom_p 4.5e-14
.ends branch

.subckt other gp xp
X1 gp xp cap_cmim l=15.76u w=15.76u
Cw0 gp xp 1p
.ends other

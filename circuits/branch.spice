.subckt branch inp inn xp xn gp gn outp outn vref phi1 phi2 phi2d vss

* INPUT RESISTORS
* 1.5 kohm, (R + 100 ohm)(C1 + Cx) near 5 ns at typical
XRP inp xp vss rppd w=2u l=11.3u
XRN inn xn vss rppd w=2u l=11.3u

* S1 PAIR
* 24 um keeps Ron under R/30 at ss_cold and ss_hot
XS1P xp phi2d vss vss sg13_lv_nmos w=24u l=0.13u ng=4
XS1N xn phi2d vss vss sg13_lv_nmos w=24u l=0.13u ng=4

* SAMPLING CAPACITORS
* 3 pF as eight 0.375 pF squares, repeated so every unit draws its own mismatch
XC1P1 gp xp cap_cmim w=15.76u l=15.76u
XC1P2 gp xp cap_cmim w=15.76u l=15.76u
XC1P3 gp xp cap_cmim w=15.76u l=15.76u
XC1P4 gp xp cap_cmim w=15.76u l=15.76u
XC1P5 gp xp cap_cmim w=15.76u l=15.76u
XC1P6 gp xp cap_cmim w=15.76u l=15.76u
XC1P7 gp xp cap_cmim w=15.76u l=15.76u
XC1P8 gp xp cap_cmim w=15.76u l=15.76u
XC1N1 gn xn cap_cmim w=15.76u l=15.76u
XC1N2 gn xn cap_cmim w=15.76u l=15.76u
XC1N3 gn xn cap_cmim w=15.76u l=15.76u
XC1N4 gn xn cap_cmim w=15.76u l=15.76u
XC1N5 gn xn cap_cmim w=15.76u l=15.76u
XC1N6 gn xn cap_cmim w=15.76u l=15.76u
XC1N7 gn xn cap_cmim w=15.76u l=15.76u
XC1N8 gn xn cap_cmim w=15.76u l=15.76u

* FEEDBACK CAPACITORS
XCFP1 gp outp cap_cmim w=15.76u l=15.76u
XCFP2 gp outp cap_cmim w=15.76u l=15.76u
XCFP3 gp outp cap_cmim w=15.76u l=15.76u
XCFP4 gp outp cap_cmim w=15.76u l=15.76u
XCFP5 gp outp cap_cmim w=15.76u l=15.76u
XCFP6 gp outp cap_cmim w=15.76u l=15.76u
XCFP7 gp outp cap_cmim w=15.76u l=15.76u
XCFP8 gp outp cap_cmim w=15.76u l=15.76u
XCFN1 gn outn cap_cmim w=15.76u l=15.76u
XCFN2 gn outn cap_cmim w=15.76u l=15.76u
XCFN3 gn outn cap_cmim w=15.76u l=15.76u
XCFN4 gn outn cap_cmim w=15.76u l=15.76u
XCFN5 gn outn cap_cmim w=15.76u l=15.76u
XCFN6 gn outn cap_cmim w=15.76u l=15.76u
XCFN7 gn outn cap_cmim w=15.76u l=15.76u
XCFN8 gn outn cap_cmim w=15.76u l=15.76u

* CROSS CAPACITORS
XC2P1 top_p bottom_p cap_cmim w=15.76u l=15.76u
XC2P2 top_p bottom_p cap_cmim w=15.76u l=15.76u
XC2P3 top_p bottom_p cap_cmim w=15.76u l=15.76u
XC2P4 top_p bottom_p cap_cmim w=15.76u l=15.76u
XC2P5 top_p bottom_p cap_cmim w=15.76u l=15.76u
XC2P6 top_p bottom_p cap_cmim w=15.76u l=15.76u
XC2P7 top_p bottom_p cap_cmim w=15.76u l=15.76u
XC2P8 top_p bottom_p cap_cmim w=15.76u l=15.76u
XC2N1 top_n bottom_n cap_cmim w=15.76u l=15.76u
XC2N2 top_n bottom_n cap_cmim w=15.76u l=15.76u
XC2N3 top_n bottom_n cap_cmim w=15.76u l=15.76u
XC2N4 top_n bottom_n cap_cmim w=15.76u l=15.76u
XC2N5 top_n bottom_n cap_cmim w=15.76u l=15.76u
XC2N6 top_n bottom_n cap_cmim w=15.76u l=15.76u
XC2N7 top_n bottom_n cap_cmim w=15.76u l=15.76u
XC2N8 top_n bottom_n cap_cmim w=15.76u l=15.76u

* CROSS CAPACITOR RESET
* under 0.6 ns with 3 pF at the slow corners
XMTOPRP top_p phi1 vref vss sg13_lv_nmos w=12u l=0.13u ng=2
XMTOPRN top_n phi1 vref vss sg13_lv_nmos w=12u l=0.13u ng=2
XMBOTRP bottom_p phi1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMBOTRN bottom_n phi1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* CROSS CAPACITOR TRANSFER
XMTOPGP top_p phi2 gp vss sg13_lv_nmos w=16u l=0.13u ng=4
XMTOPGN top_n phi2 gn vss sg13_lv_nmos w=16u l=0.13u ng=4
* the p-side C2 takes the n-side attenuated input and vice versa
* Ron under a tenth of R, since it sits in series with C2 only
XMBOTXP bottom_p phi2d xn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMBOTXN bottom_n phi2d xp vss sg13_lv_nmos w=8u l=0.13u ng=2

.ends branch

.subckt opamp inp inn out rst vref phi1 phi2 vbp vbp_load vdd vss

* TAIL
Xtail tail vbp vdd vdd sg13_lv_pmos w=72u l=1u ng=36 ; 36 units: 360 uA

* INPUT PAIR
* The bulks go to the tail node. The lower threshold leaves the tail about 0.27 V at ss_cold with vref at 0.23 V.
Xinn diode inn tail tail sg13_lv_pmos w=300u l=0.35u ng=20 ; 105 um2: 0.3 mV pair sigma, 0.5 pF at inn
Xinp first inp tail tail sg13_lv_pmos w=300u l=0.35u ng=20

* MIRROR LOAD
* Kept narrow, because its noise adds to the pair's. It cannot go to strong inversion: its gate
* would then rise into the pair's drain headroom.
Xdiode diode diode vss vss sg13_lv_nmos w=40u l=0.5u ng=8
Xmirror first diode vss vss sg13_lv_nmos w=40u l=0.5u ng=8

* OUTPUT STAGE
Xdriver out first vss vss sg13_lv_nmos w=80u l=0.5u ng=16
Xload out gate_load vdd vdd sg13_lv_pmos w=112u l=0.5u ng=28 ; 28 times vbp_load: 280 uA, in saturation up to 0.77 V at 1.0 V

* CLASS-AB COUPLING
Xcouple1 first gate_load cap_cmim w=31.6u l=31.6u ; 3 x 1.5 pF
Xcouple2 first gate_load cap_cmim w=31.6u l=31.6u
Xcouple3 first gate_load cap_cmim w=31.6u l=31.6u
Xbias1 gate_load bias1 vss rppd w=0.5u l=480u ; 4 x 250 kohm, corner near 30 kHz
Xbias2 bias1 bias2 vss rppd w=0.5u l=480u
Xbias3 bias2 bias3 vss rppd w=0.5u l=480u
Xbias4 bias3 vbp_load vss rppd w=0.5u l=480u
* The resistors alone take microseconds to restore the pull-up bias after power-up or an overload,
* so gate_load is also pulled to vbp in every reset phase. The switch is weak (about 11 kohm, 50 ns
* with the coupling capacitors) so that the first-stage swing at the start of reset does not pump
* charge out of vbp, which moved the tail currents by 30 % with a 4 um switch.
Xrefresh gate_load phi1 vbp_load vss sg13_lv_nmos w=1u l=1u ng=1

* COMPENSATION
Xnull first miller vss rppd w=2u l=3.1u ; about 430 ohm
Xcc1 miller out cap_cmim w=25.2u l=25.2u ; 3 x 0.95 pF
Xcc2 miller out cap_cmim w=25.2u l=25.2u
Xcc3 miller out cap_cmim w=25.2u l=25.2u

* RESET SWITCH
Xreset_out out phi1 middle vss sg13_lv_nmos w=55u l=0.13u ng=11 ; 72 ohm out to rst at ss_cold
Xreset_rst middle phi1 rst vss sg13_lv_nmos w=55u l=0.13u ng=11
Xreset_ref middle phi2 vref vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends opamp

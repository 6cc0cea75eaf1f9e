.subckt opamp inp inn out rst vref phi1 phi2 vbp vdd vss

* TAIL
Xtail tail vbp vdd vdd sg13_lv_pmos w=72u l=1u ng=36 ; 36 units: 360 uA

* INPUT PAIR
Xinn diode inn tail tail sg13_lv_pmos w=300u l=0.35u ng=20
Xinp first inp tail tail sg13_lv_pmos w=300u l=0.35u ng=20

* MIRROR LOAD
Xdiode diode diode vss vss sg13_lv_nmos w=120u l=0.5u ng=24
Xmirror first diode vss vss sg13_lv_nmos w=120u l=0.5u ng=24

* OUTPUT STAGE
Xdriver out first vss vss sg13_lv_nmos w=100u l=0.5u ng=20
Xload out gate_load vdd vdd sg13_lv_pmos w=56u l=1u ng=28 ; 28 units: 280 uA
Xcouple1 first gate_load cap_cmim w=31.6u l=31.6u
Xcouple2 first gate_load cap_cmim w=31.6u l=31.6u
Xbias1 gate_load bias1 vss rppd w=0.5u l=480u
Xbias2 bias1 bias2 vss rppd w=0.5u l=480u
Xbias3 bias2 bias3 vss rppd w=0.5u l=480u
Xbias4 bias3 vbp vss rppd w=0.5u l=480u

* COMPENSATION
Xnull first miller vss rppd w=2u l=3.1u
Xcc1 miller out cap_cmim w=25.8u l=25.8u
Xcc2 miller out cap_cmim w=25.8u l=25.8u
Xcc3 miller out cap_cmim w=25.8u l=25.8u

* RESET SWITCH
Xreset_out out phi1 middle vss sg13_lv_nmos w=45u l=0.13u ng=9
Xreset_rst middle phi1 rst vss sg13_lv_nmos w=45u l=0.13u ng=9
Xreset_ref middle phi2 vref vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends opamp

.subckt opamp inp inn out rst vref phi1 phi2 vbp vbp_load vdd vss

* TAIL
Xtail tail vbp vdd vdd sg13_lv_pmos w=120u l=1u ng=60 ; 60 units of vbp: 600 uA

* INPUT PAIR
* The bulks go to the tail node. The lower threshold leaves the tail about 0.27 V at ss_cold with vref at 0.23 V.
Xinn diode inn tail tail sg13_lv_pmos w=480u l=0.2u ng=40 ; short and wide for gm/Id near 17 at 125 C, 0.6 pF at inn
Xinp first inp tail tail sg13_lv_pmos w=480u l=0.2u ng=40

* MIRROR LOAD
* The source resistors lower the mirror's share of the input noise. They are kept small, because
* the diode node must stay below the tail while g dips at the start of hold. At 200 ohm the input
* device on g left saturation at ff_hot and the hold settled to only 0.28 %.
Xdiode diode diode source_diode vss sg13_lv_nmos w=80u l=0.5u ng=16 ; wide, for a low diode voltage under the tail
Xmirror first diode source_mirror vss sg13_lv_nmos w=80u l=0.5u ng=16
Xdegen_diode source_diode vss vss rppd w=4u l=1.5u ; about 110 ohm
Xdegen_mirror source_mirror vss vss rppd w=4u l=1.5u

* OUTPUT STAGE
Xdriver out first vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ; narrow, so first idles high and has room to swing down
Xload out gate_load vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ; 12 times vbp_load: 120 uA idle

* CLASS-AB COUPLING
Xcouple1 first gate_load cap_cmim w=34.2u l=34.2u ; 3 x 1.75 pF
Xcouple2 first gate_load cap_cmim w=34.2u l=34.2u
Xcouple3 first gate_load cap_cmim w=34.2u l=34.2u
Xbias1 gate_load bias1 vss rppd w=0.5u l=480u ; 4 x 250 kohm, corner near 30 kHz
Xbias2 bias1 bias2 vss rppd w=0.5u l=480u
Xbias3 bias2 bias3 vss rppd w=0.5u l=480u
Xbias4 bias3 vbp_load vss rppd w=0.5u l=480u
* The resistors alone take microseconds to restore the pull-up bias after power-up or an overload,
* so gate_load is also pulled to vbp_load in every reset phase. The switch is weak (about 11 kohm,
* 50 ns with the coupling capacitors) so that the first-stage swing at the start of reset does not
* pump charge out of the bias.
Xrefresh gate_load phi1 vbp_load vss sg13_lv_nmos w=1u l=1u ng=1

* COMPENSATION
Xnull first miller vss rppd w=2u l=3.6u ; about 500 ohm
Xcc1 miller out cap_cmim w=36.5u l=36.5u ; 4 x 2 pF
Xcc2 miller out cap_cmim w=36.5u l=36.5u
Xcc3 miller out cap_cmim w=36.5u l=36.5u
Xcc4 miller out cap_cmim w=36.5u l=36.5u

* OUTPUT CAPACITANCE
* 3.5 pF on the output limits the band of the second stage's and the nulling resistor's noise,
* which Cc does not set.
Xcout1 out vss cap_cmim w=34.1u l=34.1u
Xcout2 out vss cap_cmim w=34.1u l=34.1u

* RESET SWITCH
Xreset_out out phi1 middle vss sg13_lv_nmos w=55u l=0.13u ng=11 ; 72 ohm out to rst at ss_cold
Xreset_rst middle phi1 rst vss sg13_lv_nmos w=55u l=0.13u ng=11
Xreset_ref middle phi2 vref vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends opamp

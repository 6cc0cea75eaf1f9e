.param period=100n
.csparam vdd={vdd}

* SUPPLIES AND BIAS
* vbp and vbp_load come from 10 uA bench currents into PMOS diodes of the bias block's sizes.
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vbp 0 10u
Xreference vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Ibias_load vbp_load 0 10u
Xreference_load vbp_load vbp_load vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Cvbp vbp vdd 4p
Cvbp_load vbp_load vdd 4p
* vref through the follower's output impedance and its decoupling
Vref_source vref_source 0 0.21
Rref vref_source vref 1.3k
Cvref vref 0 30p

* PHASES
* Each phase is a DC level, which the operating points and the AC runs take, plus an edge
* source that is zero at the start. In the transient this gives reset until 40 ns, hold until
* 90 ns, then reset again.
Vphi1 phi1_level 0 dc {vdd}
Vphi2 phi2_level 0 dc 0
Vphi2d phi2d_level 0 dc 0
Vphi1_edges phi1_source phi1_level pwl(0 0 40n 0 40.1n {-vdd} 90.4n {-vdd} 90.5n 0)
Vphi2_edges phi2_source phi2_level pwl(0 0 40.4n 0 40.5n {vdd} 89.9n {vdd} 90n 0)
Vphi2d_edges phi2d_source phi2d_level pwl(0 0 41.4n 0 41.5n {vdd} 89.4n {vdd} 89.5n 0)
Rphi1 phi1_source phi1 100
Rphi2 phi2_source phi2 100
Rphi2d phi2d_source phi2d 100

.nodeset v(g)=0.21

* OP-AMP
Xdut inp forward out g vref phi1 phi2 vbp vbp_load vdd vss opamp
Vinp inp vref dc 0 ac 0

* LOOP BREAK
* between the virtual ground and the inverting input gate
Vinject forward g dc 0 ac 0

* BRANCH HALF AT THE VIRTUAL GROUND
* C1 reaches ground through R and the 100 ohm source, Cf sits across the reset switch and C2
* is reset between vref and vss. Sizes as in the branch.
Vinput input_source 0 0.5
Rsource input_source input 100
XR input x vss rppd w=2u l=11.3u
XS1 x phi2d vss vss sg13_lv_nmos w=24u l=0.13u ng=4
XC1_1 g x cap_cmim w=15.76u l=15.76u
XC1_2 g x cap_cmim w=15.76u l=15.76u
XC1_3 g x cap_cmim w=15.76u l=15.76u
XC1_4 g x cap_cmim w=15.76u l=15.76u
XC1_5 g x cap_cmim w=15.76u l=15.76u
XC1_6 g x cap_cmim w=15.76u l=15.76u
XC1_7 g x cap_cmim w=15.76u l=15.76u
XC1_8 g x cap_cmim w=15.76u l=15.76u
XCf_1 g out cap_cmim w=15.76u l=15.76u
XCf_2 g out cap_cmim w=15.76u l=15.76u
XCf_3 g out cap_cmim w=15.76u l=15.76u
XCf_4 g out cap_cmim w=15.76u l=15.76u
XCf_5 g out cap_cmim w=15.76u l=15.76u
XCf_6 g out cap_cmim w=15.76u l=15.76u
XCf_7 g out cap_cmim w=15.76u l=15.76u
XCf_8 g out cap_cmim w=15.76u l=15.76u
XC2_1 top bottom cap_cmim w=15.76u l=15.76u
XC2_2 top bottom cap_cmim w=15.76u l=15.76u
XC2_3 top bottom cap_cmim w=15.76u l=15.76u
XC2_4 top bottom cap_cmim w=15.76u l=15.76u
XC2_5 top bottom cap_cmim w=15.76u l=15.76u
XC2_6 top bottom cap_cmim w=15.76u l=15.76u
XC2_7 top bottom cap_cmim w=15.76u l=15.76u
XC2_8 top bottom cap_cmim w=15.76u l=15.76u
XTOP_RESET top phi1 vref vss sg13_lv_nmos w=12u l=0.13u ng=2
XBOTTOM_RESET bottom phi1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XTOP_TRANSFER top phi2 g vss sg13_lv_nmos w=16u l=0.13u ng=4
XBOTTOM_TRANSFER bottom phi2d x vss sg13_lv_nmos w=8u l=0.13u ng=2

* LOADS
* the ADC's 1 pF and the estimated wiring of the top level
Cload out 0 1p
Xwire_g g vss cparasitic c=40f
Xwire_out out vss cparasitic c=40f
Xwire_x x vss cparasitic c=60f

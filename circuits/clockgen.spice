.subckt clockgen clk phi1 phi2 phi2d vdd vss

* INPUT BUFFER
XMN_IN1 clk_bar clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP_IN1 clk_bar clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN_IN2 clk_buf clk_bar vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP_IN2 clk_buf clk_bar vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* PHI1 NOR
* phi1 waits for phi2d_late, so it never rises before phi2d has fallen
XMN_NOR1A phi1_early clk_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN_NOR1B phi1_early phi2d_late vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_NOR1A phi1_stack clk_bar vdd vdd sg13_lv_pmos w=3u l=0.13u
XMP_NOR1B phi1_early phi2d_late phi1_stack vdd sg13_lv_pmos w=3u l=0.13u

* PHI2 NOR
XMN_NOR2A phi2_early clk_buf vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN_NOR2B phi2_early phi1_late vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_NOR2A phi2_stack clk_buf vdd vdd sg13_lv_pmos w=3u l=0.13u
XMP_NOR2B phi2_early phi1_late phi2_stack vdd sg13_lv_pmos w=3u l=0.13u

* PHI1 DRIVER
XMN_D1A phi1_bar phi1_early vss vss sg13_lv_nmos w=1.2u l=0.13u
XMP_D1A phi1_bar phi1_early vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN_D1B phi1 phi1_bar vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMP_D1B phi1 phi1_bar vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* PHI2 DRIVER
XMN_D2A phi2_bar phi2_early vss vss sg13_lv_nmos w=1u l=0.13u
XMP_D2A phi2_bar phi2_early vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XMN_D2B phi2 phi2_bar vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMP_D2B phi2 phi2_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* PHI2D DELAY
* about 1 ns at typical, mostly RC so that it tracks the feedback delays
XR_DL2 phi2 phi2_ramp vss rppd w=0.5u l=9u
XC_DL2 phi2_ramp vss cap_cmim w=8.1u l=8.1u
* strong pull-up puts the trip point high on the rising ramp
XMN_DL2A phi2_delayed_bar phi2_ramp vss vss sg13_lv_nmos w=0.3u l=1u
XMP_DL2A phi2_delayed_bar phi2_ramp vdd vdd sg13_lv_pmos w=4u l=0.13u
XMN_DL2B phi2_delayed phi2_delayed_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_DL2B phi2_delayed phi2_delayed_bar vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* PHI2D GATE AND DRIVER
* phi2_early reaches phi2d through the NAND, so phi2d falls a little ahead of phi2
XMN_AND2A phi2d_bar phi2_early phi2d_stack vss sg13_lv_nmos w=1u l=0.13u
XMN_AND2B phi2d_stack phi2_delayed vss vss sg13_lv_nmos w=1u l=0.13u
XMP_AND2A phi2d_bar phi2_early vdd vdd sg13_lv_pmos w=4u l=0.13u
XMP_AND2B phi2d_bar phi2_delayed vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XMN_D3A phi2d phi2d_bar vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMP_D3A phi2d phi2d_bar vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

* PHI1 FEEDBACK DELAY
* 10 kohm and 0.1 pF set most of the non-overlap gap
XR_FB1 phi1 phi1_ramp vss rppd w=0.5u l=19.2u
XC_FB1 phi1_ramp vss cap_cmim w=8.1u l=8.1u
* weak pull-up trips near the NMOS threshold on the falling ramp, which
* lengthens the RC part at the fast corners and shortens it at ss_cold
XMN_FB1A phi1_late_bar phi1_ramp vss vss sg13_lv_nmos w=2u l=0.13u
XMP_FB1A phi1_late_bar phi1_ramp vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XMN_FB1B phi1_late phi1_late_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_FB1B phi1_late phi1_late_bar vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* PHI2D FEEDBACK DELAY
XR_FB2 phi2d phi2d_ramp vss rppd w=0.5u l=19.2u
XC_FB2 phi2d_ramp vss cap_cmim w=8.1u l=8.1u
XMN_FB2A phi2d_late_bar phi2d_ramp vss vss sg13_lv_nmos w=2u l=0.13u
XMP_FB2A phi2d_late_bar phi2d_ramp vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XMN_FB2B phi2d_late phi2d_late_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_FB2B phi2d_late phi2d_late_bar vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.ends clockgen

.subckt clockgen clk phi1 phi2 phi2d vdd vss

* INPUT BUFFER
XMN_IN1 clk_bar clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP_IN1 clk_bar clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN_IN2 clk_buf clk_bar vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP_IN2 clk_buf clk_bar vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* PHI1 NOR
XMN_NOR1A phi1_early clk_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN_NOR1B phi1_early phi2d_late vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_NOR1A nor1_mid clk_bar vdd vdd sg13_lv_pmos w=3u l=0.13u
XMP_NOR1B phi1_early phi2d_late nor1_mid vdd sg13_lv_pmos w=3u l=0.13u

* PHI2 NOR
XMN_NOR2A phi2_early clk_buf vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN_NOR2B phi2_early phi1_late vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_NOR2A nor2_mid clk_buf vdd vdd sg13_lv_pmos w=3u l=0.13u
XMP_NOR2B phi2_early phi1_late nor2_mid vdd sg13_lv_pmos w=3u l=0.13u

* PHI1 DRIVER
XMN_D1A phi1_bar phi1_early vss vss sg13_lv_nmos w=1u l=0.13u
XMP_D1A phi1_bar phi1_early vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XMN_D1B phi1 phi1_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP_D1B phi1 phi1_bar vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

* PHI2 DRIVER
XMN_D2A phi2_bar phi2_early vss vss sg13_lv_nmos w=1u l=0.13u
XMP_D2A phi2_bar phi2_early vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XMN_D2B phi2 phi2_bar vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMP_D2B phi2 phi2_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* PHI2D DELAY
XR_DL2 phi2 delay2_ramp vss rppd w=0.5u l=9u
XC_DL2 delay2_ramp vss cap_cmim w=8.1u l=8.1u
XMN_DL2A delay2_bar delay2_ramp vss vss sg13_lv_nmos w=0.3u l=1u
XMP_DL2A delay2_bar delay2_ramp vdd vdd sg13_lv_pmos w=4u l=0.13u
XMN_DL2B phi2_delayed delay2_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_DL2B phi2_delayed delay2_bar vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* PHI2D GATE AND DRIVER
XMN_AND2A phi2d_bar phi2_early and2_mid vss sg13_lv_nmos w=1u l=0.13u
XMN_AND2B and2_mid phi2_delayed vss vss sg13_lv_nmos w=1u l=0.13u
XMP_AND2A phi2d_bar phi2_early vdd vdd sg13_lv_pmos w=4u l=0.13u
XMP_AND2B phi2d_bar phi2_delayed vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XMN_D3A phi2d phi2d_bar vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMP_D3A phi2d phi2d_bar vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

* PHI1 FEEDBACK DELAY
XR_FB1 phi1 fb1_ramp vss rppd w=0.5u l=19.2u
XC_FB1 fb1_ramp vss cap_cmim w=8.1u l=8.1u
XMN_FB1A fb1_bar fb1_ramp vss vss sg13_lv_nmos w=2u l=0.13u
XMP_FB1A fb1_bar fb1_ramp vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XMN_FB1B phi1_late fb1_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_FB1B phi1_late fb1_bar vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* PHI2D FEEDBACK DELAY
XR_FB2 phi2d fb2_ramp vss rppd w=0.5u l=19.2u
XC_FB2 fb2_ramp vss cap_cmim w=8.1u l=8.1u
XMN_FB2A fb2_bar fb2_ramp vss vss sg13_lv_nmos w=2u l=0.13u
XMP_FB2A fb2_bar fb2_ramp vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XMN_FB2B phi2d_late fb2_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP_FB2B phi2d_late fb2_bar vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.ends clockgen

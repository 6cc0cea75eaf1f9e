* three fingers of one device, one written drain-first the other way, and two that differ
.subckt pair tail inp inn first diode vss
X0 tail inp first tail sg13_lv_pmos ad=2p pd=12u as=3p ps=14u w=12u l=0.2u pre_layout=0
X1 first inp tail tail sg13_lv_pmos ad=5p pd=20u as=7p ps=22u w=12u l=0.2u pre_layout=0
X2 tail inp first tail sg13_lv_pmos ad=2p pd=12u as=3p ps=14u
+ w=6u l=0.2u pre_layout=0
X3 tail inn diode tail sg13_lv_pmos ad=2p pd=12u as=3p ps=14u w=12u l=0.2u pre_layout=0
X4 tail inp first tail sg13_lv_pmos ad=2p pd=12u as=3p ps=14u w=12u l=0.4u pre_layout=0
C0 first vss 1.5e-15
.ends pair

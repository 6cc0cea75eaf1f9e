.subckt block in out vss
XM1 out in vss vss sg13_lv_nmos w=2x4u l=0.13u
.ends block

* lna_core, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_core gate src out vb2 bias vss
XM1_1 mid gate src vss sg13_lv_nmos w=85u l=0.13u ng=20
XM1_2 mid gate src vss sg13_lv_nmos w=221u l=0.13u ng=52
XM1_3 mid gate src vss sg13_lv_nmos w=85u l=0.13u ng=20
XM2_1 out vb2 mid vss sg13_lv_nmos w=50u l=0.13u ng=10
XM2_2 out vb2 mid vss sg13_lv_nmos w=140u l=0.13u ng=28
XM2_3 out vb2 mid vss sg13_lv_nmos w=50u l=0.13u ng=10
XMB_1 bias_mid bias vss vss sg13_lv_nmos w=4.25u l=0.13u ng=1
XMB_2 bias_mid bias vss vss sg13_lv_nmos w=4.25u l=0.13u ng=1
XMC_1 bias vb2 bias_mid vss sg13_lv_nmos w=2.61u l=0.13u ng=1
XMC_2 bias vb2 bias_mid vss sg13_lv_nmos w=2.61u l=0.13u ng=1
XMD1 vss vss vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
XMD2 vss vss vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
.ends lna_core

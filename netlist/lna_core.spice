* lna_core, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_core gate src out vb2 bias vss
XM1 mid gate src vss sg13_lv_nmos w=399.5u l=0.13u ng=94
XM2 out vb2 mid vss sg13_lv_nmos w=240u l=0.13u ng=48
XMB bias_mid bias vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
XMC bias vb2 bias_mid vss sg13_lv_nmos w=5.11u l=0.13u ng=2
XMD1 vss vss vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
XMD2 vss vss vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
.ends lna_core

* lna_bias, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_bias iref gate bias vb2 sink_gate trim0 trim1 trim2 trim3 vdd vss
XSR iref vdd reference_drain vss sg13_lv_nmos w=17u l=0.13u ng=34
XMR reference_drain iref vss vss sg13_lv_nmos w=10.2u l=4u ng=34
XSA pmos_gate vdd always_drain vss sg13_lv_nmos w=11u l=0.13u ng=22
XMA always_drain iref vss vss sg13_lv_nmos w=6.6u l=4u ng=22
XS0 pmos_gate trim0 leg0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XL0 leg0 iref vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XS1 pmos_gate trim1 leg1 vss sg13_lv_nmos w=1u l=0.13u ng=2
XL1 leg1 iref vss vss sg13_lv_nmos w=0.6u l=4u ng=2
XS2 pmos_gate trim2 leg2 vss sg13_lv_nmos w=2u l=0.13u ng=4
XL2 leg2 iref vss vss sg13_lv_nmos w=1.2u l=4u ng=4
XS3 pmos_gate trim3 leg3 vss sg13_lv_nmos w=4u l=0.13u ng=8
XL3 leg3 iref vss vss sg13_lv_nmos w=2.4u l=4u ng=8
XPD pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XPB bias pmos_gate vdd vdd sg13_lv_pmos w=80u l=1u ng=20
XPF vb2 pmos_gate vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XPS sink_gate pmos_gate vdd vdd sg13_lv_pmos w=48u l=1u ng=12
XMV vb2 vb2 vb2_low vss sg13_lv_nmos w=2.085u l=0.13u ng=1
XMT vb2_low vb2 vss vss sg13_lv_nmos w=0.395u l=0.13u ng=1
XRB bias gate vss rhigh w=1u l=6.655u b=0
XCB bias vss cap_cmim w=51.585u l=51.585u
XCV1 vb2 vss cap_cmim w=62.98u l=62.98u
XCV2 vb2 vss cap_cmim w=62.98u l=62.98u
XCV3 vb2 vss cap_cmim w=62.98u l=62.98u
.ends lna_bias

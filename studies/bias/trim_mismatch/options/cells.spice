* The schematic of commit e6033fa, its cells joined by hand for the trim_mismatch study.
* lna_core, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_core gate src out vb2 bias vss
XM1 mid gate src vss sg13_lv_nmos w=399.5u l=0.13u ng=94
XM2 out vb2 mid vss sg13_lv_nmos w=240u l=0.13u ng=48
XMB bias_mid bias vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
XMC bias vb2 bias_mid vss sg13_lv_nmos w=5.11u l=0.13u ng=2
XMD1 vss vss vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
XMD2 vss vss vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
.ends lna_core
* lna_feedback, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_feedback out gate vss
XRF out feedback vss rppd w=1u l=5.85u b=0
XCF gate feedback cap_cmim w=36.5u l=36.5u
.ends lna_feedback
* lna_load, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_load out vdd vss
XRL out load_mid vss rppd w=10u l=1.945u b=0
XL load_mid vdd vss inductor2 w=5.5u s=2.1u d=100.22u nr_r=4 f0=3.937e+09 l0=3.07376e-09
.ends lna_load
* lna_buffer, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_buffer out rf_out vdd_buf sink_gate vss
XCSF out follower_gate cap_cmim w=44.215u l=44.215u
XRG vdd_buf follower_gate vss rhigh w=1u l=13.42u b=0
XRDRAIN vdd_buf follower_drain vss rsil w=4u l=4.45u b=0
XM3 follower_drain follower_gate follower_source vss sg13_lv_nmos w=120u l=0.13u ng=24
XM4 follower_source sink_gate vss vss sg13_lv_nmos w=200u l=0.2u ng=40
XM5 sink_gate sink_gate vss vss sg13_lv_nmos w=5u l=0.2u ng=1
XCSK sink_gate vss cap_cmim w=51.585u l=51.585u
XC2 follower_source rf_out cap_cmim w=58.45u l=58.45u
.ends lna_buffer
* lna_decoupling, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_decoupling supply vss
XCP supply vss cap_cmim w=57.68u l=57.68u
XRD supply damped vss rsil w=2u l=2.73u b=0
XCD1 damped vss cap_cmim w=66.615u l=66.615u
XCD2 damped vss cap_cmim w=66.615u l=66.615u
XCD3 damped vss cap_cmim w=66.615u l=66.615u
.ends lna_decoupling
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
XMV vb2 vb2 vb2_low vss sg13_lv_nmos w=2.02u l=0.13u ng=1
XMT vb2_low vb2 vss vss sg13_lv_nmos w=0.39u l=0.13u ng=1
XRB bias gate vss rhigh w=1u l=6.655u b=0
XCB bias vss cap_cmim w=51.585u l=51.585u
XCV1 vb2 vss cap_cmim w=63.055u l=63.055u
XCV2 vb2 vss cap_cmim w=63.055u l=63.055u
XCV3 vb2 vss cap_cmim w=63.055u l=63.055u
.ends lna_bias
* lna_uwb, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_uwb rf_in src rf_out vdd vdd_buf vss iref trim0 trim1 trim2 trim3
XC1 rf_in gate cap_cmim w=63.19u l=63.19u
XCORE gate src out vb2 bias vss lna_core
XFEEDBACK out gate vss lna_feedback
XLOAD out vdd vss lna_load
XBUFFER out rf_out vdd_buf sink vss lna_buffer
XBIAS iref gate bias vb2 sink trim0 trim1 trim2 trim3 vdd vss lna_bias
XDECOUPLE vdd vss lna_decoupling
XDECOUPLE_BUF vdd_buf vss lna_decoupling
.ends lna_uwb

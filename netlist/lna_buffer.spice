* lna_buffer, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_buffer out rf_out vdd_buf sink_gate vss
XCSF out follower_gate cap_cmim w=44.215u l=44.215u
XRG vdd_buf follower_gate vss rhigh w=1u l=13.42u b=0
XRDRAIN vdd_buf follower_drain vss rsil w=15.6u l=21.025u b=0
XM3 follower_drain follower_gate follower_source vss sg13_lv_nmos w=120u l=0.13u ng=24
XM4 follower_source sink_gate vss vss sg13_lv_nmos w=200u l=0.2u ng=40
XM5 sink_gate sink_gate vss vss sg13_lv_nmos w=5u l=0.2u ng=1
XCSK sink_gate vss cap_cmim w=51.585u l=51.585u
XC2 follower_source rf_out cap_cmim w=58.45u l=58.45u
.ends lna_buffer

* lna_bias, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
* Temporary bias until the trim mirror lands: a fixed mirror of iref, without the trim legs.
.subckt lna_bias iref gate bias vb2 sink_gate vdd vss
XMR iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMO pmos_gate iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XPD pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XPB bias pmos_gate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5
XPF vb2 pmos_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XPS sink_gate pmos_gate vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
XMV vb2 vb2 vb2_low vss sg13_lv_nmos w=1.965u l=0.13u ng=1
XRV vb2_low vss vss rppd w=1u l=23.08u b=0
XRB bias gate vss rhigh w=1u l=6.655u b=0
XCB bias vss cap_cmim w=51.585u l=51.585u
XCV1 vb2 vss cap_cmim w=63.115u l=63.115u
XCV2 vb2 vss cap_cmim w=63.115u l=63.115u
XCV3 vb2 vss cap_cmim w=63.115u l=63.115u
.ends lna_bias

* The cells of lna_uwb as bin/lysq netlist wrote them before the stability mend, netlist/ at commit 08299ff, joined in one file for studies/third_review/stability_loop.
.subckt lna_core gate src out vb2 bias vss
XM1 mid gate src vss sg13_lv_nmos w=416.5u l=0.13u ng=98
XM2 out vb2 mid vss sg13_lv_nmos w=240u l=0.13u ng=48
XMB bias_mid bias vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
XMC bias vb2 bias_mid vss sg13_lv_nmos w=4.9u l=0.13u ng=2
XMD1 vss vss vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
XMD2 vss vss vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
.ends lna_core

.subckt lna_feedback out gate vss
XRF out feedback vss rppd w=1u l=6.47u b=0
XCF gate feedback cap_cmim w=36.5u l=36.5u
.ends lna_feedback

.subckt lna_load out vdd vss
XRL out load_mid vss rppd w=10u l=2.035u b=0
XL load_mid vdd vss inductor2 w=7u s=2.1u d=146.74u nr_r=3 f0=3.937e+09
.ends lna_load

.subckt lna_buffer out rf_out vdd_buf sink_gate vss
XCSF out follower_gate cap_cmim w=44.215u l=44.215u
XRG vdd_buf follower_gate vss rhigh w=1u l=13.42u b=0
XM3 vdd_buf follower_gate follower_source vss sg13_lv_nmos w=120u l=0.13u ng=24
XM4 follower_source sink_gate vss vss sg13_lv_nmos w=200u l=0.2u ng=40
XM5 sink_gate sink_gate vss vss sg13_lv_nmos w=5u l=0.2u ng=1
XCSK sink_gate vss cap_cmim w=51.585u l=51.585u
XC2 follower_source rf_out cap_cmim w=58.45u l=58.45u
.ends lna_buffer

.subckt lna_decoupling supply vss
XCP supply vss cap_cmim w=57.68u l=57.68u
XRD supply damped vss rsil w=2u l=2.73u b=0
XCD1 damped vss cap_cmim w=66.615u l=66.615u
XCD2 damped vss cap_cmim w=66.615u l=66.615u
XCD3 damped vss cap_cmim w=66.615u l=66.615u
.ends lna_decoupling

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

* trim0 to trim3 reach nothing until the trim mirror replaces the temporary lna_bias.
.subckt lna_uwb rf_in src rf_out vdd vdd_buf vss iref trim0 trim1 trim2 trim3
XC1 rf_in gate cap_cmim w=63.19u l=63.19u
XCORE gate src out vb2 bias vss lna_core
XFEEDBACK out gate vss lna_feedback
XLOAD out vdd vss lna_load
XBUFFER out rf_out vdd_buf sink vss lna_buffer
XBIAS iref gate bias vb2 sink vdd vss lna_bias
XDECOUPLE vdd vss lna_decoupling
XDECOUPLE_BUF vdd_buf vss lna_decoupling
.ends lna_uwb


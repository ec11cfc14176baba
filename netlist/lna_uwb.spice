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

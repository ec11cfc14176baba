* lna_uwb, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_uwb rf_in src rf_out vdd vdd_buf vss iref trim0 trim1 trim2 trim3
XCORE gate src out vb2 bias vss lna_core
XFEEDBACK out gate vss lna_feedback
.ends lna_uwb

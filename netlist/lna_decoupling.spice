* lna_decoupling, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_decoupling supply vss
XCP supply vss cap_cmim w=57.68u l=57.68u
XRD supply damped vss rsil w=2u l=2.73u b=0
XCD1 damped vss cap_cmim w=66.615u l=66.615u
XCD2 damped vss cap_cmim w=66.615u l=66.615u
XCD3 damped vss cap_cmim w=66.615u l=66.615u
.ends lna_decoupling

* lna_feedback, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_feedback out gate vss
XRF out feedback vss rppd w=1u l=5.85u b=0
XCF gate feedback cap_cmim w=36.5u l=36.5u
.ends lna_feedback

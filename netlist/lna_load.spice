* lna_load, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_load out vdd vss
XRL out load_mid vss rppd w=10u l=2.1u b=0
XL load_mid vdd vss inductor2 w=7u s=2.1u d=146.74u nr_r=3 f0=3.937e+09
.ends lna_load

* lna_load, written by bin/lysq netlist from designs/lna_uwb/spec.tcl
.subckt lna_load out vdd vss
XRL out load_mid vss rppd w=10u l=2.03u b=0
XL load_mid vdd vss inductor2 w=5.5u s=2.1u d=100.22u nr_r=4 f0=3.937e+09 l0=3.07376e-09
.ends lna_load

vb2 branch as planned
.include corner.inc
.include seed.inc
.include sizes.inc

vvdd vdd 0 {vsupply}
iref pd 0 50u

* pmos mirror
xpd pd pd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpb nb pd vdd vdd sg13_lv_pmos w=18.6u l=0.13u ng=4
xpf vb2 pd vdd vdd sg13_lv_pmos w={wfeed} l=0.13u ng={ceil(wfeed/5u-1e-3)}

* replica MB cascoded on vb2
xbc nb vb2 nbm 0 sg13_lv_nmos w=6u l=0.13u ng=2
xb nbm nb 0 0 sg13_lv_nmos w=8.5u l=0.13u ng=2

* vb2 branch, lower device on MB's gate
xd vb2 vb2 nx 0 sg13_lv_nmos w=6u l=0.13u ng=2
xl nx nb 0 0 sg13_lv_nmos w=8.5u l=0.13u ng=2

* core with ac drive at the gate of M1
rbias nb g1 10k
vac ac 0 dc 0 ac 1
cac ac g1 10p
x1 d1 g1 0 0 sg13_lv_nmos w=340u l=0.13u ng=68
x2 out vb2 d1 0 sg13_lv_nmos w=240u l=0.13u ng=48
xload vdd out 0 rppd w=10u l=2.9u

.include measure.inc
.end

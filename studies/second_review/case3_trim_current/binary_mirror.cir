binary trim mirror feeding MB
.include corner.inc
.include seed.inc
.include mirror.inc

vvdd vdd 0 1.2
vvb2 vb2 0 0.9585
vref_supply vref 0 1.2
iref vref nd 50u

* nmos diode and unit legs
xnd nd nd 0 0 sg13_lv_nmos w=5u l={lmirror} m=34
xnon ps nd 0 0 sg13_lv_nmos w=5u l={lmirror} m=22
xn0 s0 nd 0 0 sg13_lv_nmos w=5u l={lmirror} m=1
xn1 s1 nd 0 0 sg13_lv_nmos w=5u l={lmirror} m=2
xn2 s2 nd 0 0 sg13_lv_nmos w=5u l={lmirror} m=4
xn3 s3 nd 0 0 sg13_lv_nmos w=5u l={lmirror} m=8

* trim switches
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 1.2
vtrim3 t3 0 1.2
xs0 ps t0 s0 0 sg13_lv_nmos w=5u l=0.13u m=1
xs1 ps t1 s1 0 sg13_lv_nmos w=5u l=0.13u m=2
xs2 ps t2 s2 0 sg13_lv_nmos w=5u l=0.13u m=4
xs3 ps t3 s3 0 sg13_lv_nmos w=5u l=0.13u m=8

* pmos mirror to MB and to the vb2 feed
xpd ps ps vdd vdd sg13_lv_pmos w={wdiode} l={lmirror} ng={ceil(wdiode/5u-1e-3)}
xpb nb ps vdd vdd sg13_lv_pmos w={wout} l={lmirror} ng={ceil(wout/5u-1e-3)}
xpf vb2 ps vdd vdd sg13_lv_pmos w={wout} l={lmirror} ng={ceil(wout/5u-1e-3)}

* MB with its cascode, and the core
xbc nb vb2 nbm 0 sg13_lv_nmos w=6u l=0.13u ng=2
xb nbm nb 0 0 sg13_lv_nmos w=8.5u l=0.13u ng=2
x1 d1 nb 0 0 sg13_lv_nmos w=340u l=0.13u ng=68
x2 out vb2 d1 0 sg13_lv_nmos w=240u l=0.13u ng=48
rload vdd out 80

.control
op
let i1 = @n.x1.nsg13_lv_nmos[ids]
let core = -i(vvdd)
set i1_12 = "$&i1"
set core_12 = "$&core"
alter vtrim0 dc = 1.2
alter vtrim1 dc = 1.2
op
let i1 = @n.x1.nsg13_lv_nmos[ids]
let core = -i(vvdd)
echo "result i1_12=$i1_12 core_12=$core_12 i1_15=$&i1 core_15=$&core"
.endc
.end

ideal current into MB
.include corner.inc
.include seed.inc
.include mirror.inc

vvdd vdd 0 1.2
vvb2 vb2 0 0.9585
ib vdd nb {ibias}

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
let ib15 = @ib[dc]*37/34
alter ib dc = $&ib15
op
let i1 = @n.x1.nsg13_lv_nmos[ids]
let core = -i(vvdd)
echo "result i1_12=$i1_12 core_12=$core_12 i1_15=$&i1 core_15=$&core"
.endc
.end

.control
op
let i1 = @n.x1.nsg13_lv_nmos[ids]
let vb2 = v(vb2)
let vds1 = v(d1)
let vds2 = v(out) - v(d1)
let vdsat1 = @n.x1.nsg13_lv_nmos[vdss]
let vdsat2 = @n.x2.nsg13_lv_nmos[vdss]
let vx = v(nx)
let vdsb = v(nbm)
let ifeed = @n.xpf.nsg13_lv_pmos[ids]
let ib = @n.xpb.nsg13_lv_pmos[ids]
ac lin 1 4e9 4e9
let gain = db(v(out))
echo "result vb2=$&op1.vb2 vds1=$&op1.vds1 vds2=$&op1.vds2 vdsat1=$&op1.vdsat1 vdsat2=$&op1.vdsat2 vx=$&op1.vx vdsb=$&op1.vdsb i1=$&op1.i1 ifeed=$&op1.ifeed ib=$&op1.ib gain=$&gain"
.endc

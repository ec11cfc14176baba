input stage with source bond wires
.lib cornerMOSlv.lib mos_tt
.param f0=4e9 q=30

* source and gate
vs n0 0 dc 0 ac 1
rs n0 a 50
lg a b 1e-12
rg b 0 1e9
cpad_in b 0 50f
cblock b g 100p
rbias gbias g 100k
vgbias gbias 0 0.6

* input and cascode devices
x1 d1 g src 0 sg13_lv_nmos w=340u l=0.13u ng=68
x2 out vb2 d1 0 sg13_lv_nmos w=240u l=0.13u ng=48
vvb2 vb2 0 0.85
rload vdd out 80
rf out fb {rfb}
cf fb g 10p
vvdd vdd 0 1.2

* source pad, bond wire and external inductor
cpad_src src 0 50f
.include wire.inc
lwire src w1 {lw}
rwire w1 w2 {rw}
lext w2 w3 {lx}
rext w3 0 {2*3.14159265*f0*lx/q}

* ft copy of M1 at the same bias
vgt gt 0 0.6 ac 1
vdt dt 0 0.3
xt dt gt 0 0 sg13_lv_nmos w=340u l=0.13u ng=68

.control

* bias M1 at 6.7 mA with 0.3 V across it
dc vgt 0.4 0.8 1m
meas dc vgset when i(vdt)=-6.7m
set vgv = "$&vgset"
alter vgbias dc = $vgv
alter vgt dc = $vgv
dc vvb2 0.6 1.1 1m
meas dc vb2set when v(d1)=0.3
set vb2v = "$&vb2set"
alter vvb2 dc = $vb2v
op
let i1 = -i(vvdd)
print i1 v(d1) v(out) v(src)
echo "vg = $vgv vb2 = $vb2v"

* transit frequency of M1
ac dec 50 1g 100g
let h21 = abs(i(vdt)/i(vgt))
meas ac ft when h21=1

* retune L_g to resonance at 4 GHz
alter lg = 1e-12
ac lin 1 4e9 4e9
let zg = v(a)/((v(n0)-v(a))/50)
let lgnew = -imag(zg)/(2*pi*4e9)
set lgv = "$&lgnew"
alter lg = $lgv
ac lin 1 4e9 4e9
let zin = v(a)/((v(n0)-v(a))/50)
let rin = real(zin)
let xin = imag(zin)
let s11 = db((zin-50)/(zin+50))
let gain = db(2*v(out))
set rinv = "$&rin"
set xinv = "$&xin"
set s11v = "$&s11"
set gainv = "$&gain"
ac lin 1 3.1e9 3.1e9
let z = v(a)/((v(n0)-v(a))/50)
let s = db((z-50)/(z+50))
let g = db(2*v(out))
set s11lo = "$&s"
set gainlo = "$&g"
ac lin 1 5e9 5e9
let z = v(a)/((v(n0)-v(a))/50)
let s = db((z-50)/(z+50))
let g = db(2*v(out))
set s11hi = "$&s"
set gainhi = "$&g"
echo "row lg=$lgv rin=$rinv xin=$xinv s11_4g=$s11v gain_4g=$gainv s11_3g1=$s11lo s11_5g=$s11hi gain_3g1=$gainlo gain_5g=$gainhi"
.endc
.end

operating point of lna_uwb with its temporary bias
.include corner.inc
.include ../../../models/package.spice
.include ../../../models/inductor2.lib
.include ../../../netlist/lna_core.spice
.include ../../../netlist/lna_feedback.spice
.include ../../../netlist/lna_load.spice
.include ../../../netlist/lna_buffer.spice
.include ../../../netlist/lna_decoupling.spice
.include ../../../netlist/lna_bias.spice
.include ../../../netlist/lna_uwb.spice

* the block as the sp bench feeds it, with 50 ohm on both ports
xpackage source load supply supply_buf rf_in src rf_out vdd vdd_buf vss package
xdut rf_in src rf_out vdd vdd_buf vss iref trim0 trim1 trim2 trim3 lna_uwb
vsupply supply 0 {vsupply}
vsupply_buf supply_buf 0 {vsupply}
iiref 0 iref dc 50u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vsupply}
vtrim3 trim3 0 {vsupply}
rsource source 0 50
rload load 0 50

.control
op
let core = -i(vsupply) + 50e-6
let buffer = -i(vsupply_buf)
let i1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let m1_vds = v(xdut.xcore.mid) - v(src)
let m2_vds = v(xdut.out) - v(xdut.xcore.mid)
echo "result core=$&core i1=$&i1 buffer=$&buffer m1_vds=$&m1_vds m2_vds=$&m2_vds"
.endc
.end

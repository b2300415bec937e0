Diode load M5 as drawn, sky130 pfet_01v8_lvt, four units of 16 um / 0.35 um in two fingers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 0.80
.param wu = 16
.param nfu = 2
.param lu = 0.35
.csparam wu_um = {wu}
.csparam nfu_n = {nfu}
.csparam lu_um = {lu}

* M5, FOUR UNITS
* The kit subcircuit has no diffusion area of its own, so every unit gets
* drain and source diffusions 0.29 um long across its whole width.
.subckt m5 d g s
xu1 d g s s sky130_fd_pr__pfet_01v8_lvt l={lu} w={wu} nf={nfu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29*nfu)} ps={2*(wu+0.29*nfu)}
xu2 d g s s sky130_fd_pr__pfet_01v8_lvt l={lu} w={wu} nf={nfu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29*nfu)} ps={2*(wu+0.29*nfu)}
xu3 d g s s sky130_fd_pr__pfet_01v8_lvt l={lu} w={wu} nf={nfu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29*nfu)} ps={2*(wu+0.29*nfu)}
xu4 d g s s sky130_fd_pr__pfet_01v8_lvt l={lu} w={wu} nf={nfu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29*nfu)} ps={2*(wu+0.29*nfu)}
.ends

vdd vdd 0 {vdd}

* DIODES AT 1, 2, 3.6 AND 6 UA
i1 g1 0 1u
x1 g1 g1 vdd m5
i2 g2 0 2u
x2 g2 g2 vdd m5
i3 g3 0 3.6u
x3 g3 g3 vdd m5
i6 g6 0 6u
x6 g6 g6 vdd m5

* COPIES AT 1 AND 6 UA FOR CAPACITANCE
* Each copy sits at its diode's voltage through ideal buffers. The AC source
* drives the gate (cgg), the drain (cgd, read at the gate) or both together
* (the load that M5 puts on VO1).
eb1 b1 0 g1 0 1
vgg1 gg1 b1 dc 0 ac 1
edd1 dd1 0 g1 0 1
xgg1 dd1 gg1 vdd m5
egd1 bgd1 0 g1 0 1
vmg1 bgd1 gd1 0
vdg1 dg1 b1 dc 0 ac 1
xgd1 dg1 gd1 vdd m5
vn1 n1 b1 dc 0 ac 1
xn1 n1 n1 vdd m5

eb6 b6 0 g6 0 1
vgg6 gg6 b6 dc 0 ac 1
edd6 dd6 0 g6 0 1
xgg6 dd6 gg6 vdd m5
egd6 bgd6 0 g6 0 1
vmg6 bgd6 gd6 0
vdg6 dg6 b6 dc 0 ac 1
xgd6 dg6 gd6 vdd m5
vn6 n6 b6 dc 0 ac 1
xn6 n6 n6 vdd m5

.control
set num_threads=1
op
let vsg_1u_mv = 1e3*(v(vdd) - v(g1))
let vsg_2u_mv = 1e3*(v(vdd) - v(g2))
let vsg_3u6_mv = 1e3*(v(vdd) - v(g3))
let vsg_6u_mv = 1e3*(v(vdd) - v(g6))
let copy_6u_ua = 1e6*abs(i(vn6))
print wu_um nfu_n lu_um
print vsg_1u_mv vsg_2u_mv vsg_3u6_mv vsg_6u_mv copy_6u_ua
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cgg_1u_ff = 1e15*abs(imag(i(vgg1)))/omega
let cgd_1u_ff = 1e15*abs(imag(i(vmg1)))/omega
let cnode_1u_ff = 1e15*abs(imag(i(vn1)))/omega
let cgg_6u_ff = 1e15*abs(imag(i(vgg6)))/omega
let cgd_6u_ff = 1e15*abs(imag(i(vmg6)))/omega
let cnode_6u_ff = 1e15*abs(imag(i(vn6)))/omega
print cgg_1u_ff cgd_1u_ff cnode_1u_ff cgg_6u_ff cgd_6u_ff cnode_6u_ff
.endc
.end

Pseudo-resistor device A alone, ihp-sg13g2, VSG swept at VSD = 50 mV
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
* abstol stays at 1e-15 because PSP hangs in the transient operating point
* at tt, -40 C with 1e-17 and 1e-18
.option gmin=1e-18 abstol=1e-15
.param vb = 0.55
.param vsd = 0.05

vb vb 0 {vb}
vsg vb g 0

* DEVICE A AS THE NETLISTER WRITES IT
vd1 vb d1 {vsd}
xa1 d1 g vb vb sg13_lv_pmos w=0.5u l=1u
xa2 d1 g vb vb sg13_lv_pmos w=0.5u l=1u

* DEVICE A WITH THE EXTRACTED DIFFUSIONS
vd2 vb d2 {vsd}
xj1 d2 g vb vb sg13_lv_pmos w=0.5u l=1u ad=0.2p pd=1.8u as=0.2p ps=1.8u pre_layout=0
xj2 d2 g vb vb sg13_lv_pmos w=0.5u l=1u ad=0.2p pd=1.8u as=0.2p ps=1.8u pre_layout=0

.control
set num_threads=1
op
let vth_v = @n.xa1.nsg13_lv_pmos[vth]
let i_drawn = -i(vd1)
let i_extracted = -i(vd2)
let i_junction = -2 * @n.xj1.nsg13_lv_pmos[ijd]
let i_gate = -2 * @n.xj1.nsg13_lv_pmos[igd]
print vth_v i_drawn i_extracted i_junction i_gate
dc vsg -0.1 0.5 5m
let i_a = -i(vd1)
wrdata vt.txt i_a
.endc
.end

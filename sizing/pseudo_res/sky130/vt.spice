Pseudo-resistor device A alone, sky130A, VSG swept at VSD = 50 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-18 abstol=1e-18
.param vb = 0.55
.param vsd = 0.05

vb vb 0 {vb}
vsg vb g 0

* DEVICE A AS THE NETLISTER WRITES IT
vd1 vb d1 {vsd}
xa1 d1 g vb vb sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
xa2 d1 g vb vb sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1

* DEVICE A WITH THE EXTRACTED DIFFUSIONS
vd2 vb d2 {vsd}
xj1 d2 g vb vb sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.2 pd=1.8 as=0.2 ps=1.8
xj2 d2 g vb vb sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.2 pd=1.8 as=0.2 ps=1.8

.control
set num_threads=1
op
let vth_v = @m.xa1.msky130_fd_pr__pfet_01v8_lvt[vth]
let i_drawn = -i(vd1)
let i_extracted = -i(vd2)
let i_junction = -2 * @m.xj1.msky130_fd_pr__pfet_01v8_lvt[ibd]
let i_gate = -2 * @m.xj1.msky130_fd_pr__pfet_01v8_lvt[igd]
print vth_v i_drawn i_extracted i_junction i_gate
dc vsg -0.1 0.5 5m
let i_a = -i(vd1)
wrdata vt.txt i_a
.endc
.end

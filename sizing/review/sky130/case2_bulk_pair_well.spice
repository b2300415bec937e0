CMFB bulk-driven error device, sky130 pfet_01v8_lvt W = 4 um L = 1 um, well current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin = 1e-18

* BIAS
vs s 0 0.76
vg g 0 0.30
vd d 0 0.30
vw w 0 0.51

* DEVICE
* One finger with 0.29 um source and drain diffusions. The subcircuit defaults
* to zero junction area, which would hide the source-well diode entirely.
xp d g s w sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
set num_threads=1

* WELL 0.25 V BELOW THE SOURCE
op
let iw_fwd250_fa = 1e15*i(vw)
let id_ua = 1e6*i(vd)
let drop_fwd250_mv = 1e3*i(vw)*5e11
print iw_fwd250_fa drop_fwd250_mv id_ua

* WELL 0.38 V BELOW THE SOURCE
alter vw dc = 0.38
op
let iw_fwd380_fa = 1e15*i(vw)
let drop_fwd380_mv = 1e3*i(vw)*5e11
print iw_fwd380_fa drop_fwd380_mv

* SAME AT THE DEFAULT GMIN
alter vw dc = 0.51
option gmin = 1e-12
op
let iw_fwd250_gmin12_fa = 1e15*i(vw)
print iw_fwd250_gmin12_fa
.endc
.end

CMFB bulk-driven error device, ihp-sg13g2 sg13_lv_pmos W = 4 um L = 1 um, well current
.lib cornerMOSlv.lib mos_tt
.temp 27
.option gmin = 1e-18

* BIAS
vs s 0 0.76
vg g 0 0.30
vd d 0 0.30
vw w 0 0.51

* DEVICE
xp d g s w sg13_lv_pmos l=1u w=4u ng=1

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

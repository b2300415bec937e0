Diode load finger, ihp-sg13g2 sg13_lv_pmos, W = 5 um, L = 0.13, 0.3, 0.5 and 1 um
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 0.80
.param wf = 5
.csparam wf_um = {wf}

vdd vdd 0 {vdd}
vsg vdd g 0.4

* DIODES, DRAIN ON THE GATE
vd013 g d013 0
xd013 d013 d013 vdd vdd sg13_lv_pmos l=0.13u w={wf*1u} ng=1
vd030 g d030 0
xd030 d030 d030 vdd vdd sg13_lv_pmos l=0.3u w={wf*1u} ng=1
vd050 g d050 0
xd050 d050 d050 vdd vdd sg13_lv_pmos l=0.5u w={wf*1u} ng=1
vd100 g d100 0
xd100 d100 d100 vdd vdd sg13_lv_pmos l=1u w={wf*1u} ng=1

* SAME GATES, DRAIN 10 MV LOWER
* The difference from the diode gives gds at the diode point, so that gm
* alone can be taken from the diode's slope.
vs013 g s013 10m
xs013 s013 g vdd vdd sg13_lv_pmos l=0.13u w={wf*1u} ng=1
vs030 g s030 10m
xs030 s030 g vdd vdd sg13_lv_pmos l=0.3u w={wf*1u} ng=1
vs050 g s050 10m
xs050 s050 g vdd vdd sg13_lv_pmos l=0.5u w={wf*1u} ng=1
vs100 g s100 10m
xs100 s100 g vdd vdd sg13_lv_pmos l=1u w={wf*1u} ng=1

.control
set num_threads=1
dc vsg 0.1 0.9 1m
let vsg_v = v(vdd) - v(g)
let id_013 = -i(vd013)
let id_030 = -i(vd030)
let id_050 = -i(vd050)
let id_100 = -i(vd100)
let is_013 = -i(vs013)
let is_030 = -i(vs030)
let is_050 = -i(vs050)
let is_100 = -i(vs100)
wrdata sweep.txt vsg_v id_013 is_013 id_030 is_030 id_050 is_050 id_100 is_100
print wf_um
.endc
.end

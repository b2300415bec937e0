Diode load finger, sky130 pfet_01v8_lvt, W = 8 um, L = 0.35, 0.5 and 1 um
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 0.80
.param wf = 8
.csparam wf_um = {wf}

vdd vdd 0 {vdd}
vsg vdd g 0.4

* DIODES, DRAIN ON THE GATE
vd035 g d035 0
xd035 d035 d035 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wf}
vd050 g d050 0
xd050 d050 d050 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w={wf}
vd100 g d100 0
xd100 d100 d100 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w={wf}

* SAME GATES, DRAIN 10 MV LOWER
* The difference from the diode gives gds at the diode point, so that gm
* alone can be taken from the diode's slope.
vs035 g s035 10m
xs035 s035 g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wf}
vs050 g s050 10m
xs050 s050 g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w={wf}
vs100 g s100 10m
xs100 s100 g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w={wf}

.control
set num_threads=1
dc vsg 0.1 0.9 1m
let vsg_v = v(vdd) - v(g)
let id_035 = -i(vd035)
let id_050 = -i(vd050)
let id_100 = -i(vd100)
let is_035 = -i(vs035)
let is_050 = -i(vs050)
let is_100 = -i(vs100)
wrdata sweep.txt vsg_v id_035 is_035 id_050 is_050 id_100 is_100
print wf_um
.endc
.end

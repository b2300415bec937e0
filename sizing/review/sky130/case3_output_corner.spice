Output-stage DC corner of a diode-returned M7, sky130 lvt devices, L = 2 um
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 0.80
.param w7 = 293
.param w9 = 257
.param r_bias = 1e12
.param c_t = 1.13e-12
.csparam r_bias = {r_bias}
.csparam c_t = {c_t}

vdd vdd 0 {vdd}

* VO1 FROM A PMOS DIODE AT 12 UA
* M9 is four units of w9, which keeps each unit inside the width range of the
* continuous models (1 mm).
i9 vo1 0 12u
x5a vo1 vo1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={w9}
x5b vo1 vo1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={w9}
x5c vo1 vo1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={w9}
x5d vo1 vo1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={w9}

* OUTPUT STAGE, M7 GATE ON ITS OWN DRAIN AT DC
v9 vdd s9 0
x9a out vo1 s9 vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={w9}
x9b out vo1 s9 vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={w9}
x9c out vo1 s9 vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={w9}
x9d out vo1 s9 vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={w9}
x7 out out 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w={w7}

.control
set num_threads=1
op
let i7_ua = 1e6*i(v9)
let vout_mv = 1e3*v(out)
let vsg9_mv = 1e3*(v(vdd) - v(vo1))
let gm7_us = 1e6*@m.x7.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds7_ns = 1e9*@m.x7.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds9_ns = 4e9*@m.x9a.msky130_fd_pr__pfet_01v8_lvt[gds]
let gain_dc = gm7_us*1e3/(gds7_ns + gds9_ns)
let factor = 1 + gain_dc
let corner_qfg_hz = 1/(2*pi*r_bias*c_t)
let corner_diode_hz = factor*corner_qfg_hz
print i7_ua vout_mv vsg9_mv gm7_us gds7_ns gds9_ns gain_dc factor corner_qfg_hz corner_diode_hz
.endc
.end

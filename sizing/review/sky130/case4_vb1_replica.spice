VB1 replica stack, sky130 lvt devices, L = 1 um, 6 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 0.80
.param w1 = 8
.param w0 = 8
.param w5_fit = 194
.param w5_max = 100
.csparam w5_fit_um = {w5_fit}
.csparam w5_max_um = {w5_max}

vdd vdd 0 {vdd}

* TAIL GATE FOR 6 UA AT VDS = 0.3 V
* The behavioural source closes a loop around the helper tail and holds its
* drain at 0.3 V. Its output is bounded to 0 to 1.2 V, because with a plain
* linear source the ihp-sg13g2 operating point settled with the gate near -3 kV.
vref ref 0 0.30
ih vdd dh 6u
xh dh gtail 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w={w0}
bh gtail 0 v = 0.6 + 0.6*tanh(1e3*(v(dh) - v(ref)))

* STACK WITH M5 AT THE FITTED WIDTH
vma vdd sa 0
x5a vb1a vb1a sa vdd sky130_fd_pr__pfet_01v8_lvt l=1 w={w5_fit}
x1a vb1a vb1a ta 0 sky130_fd_pr__nfet_01v8_lvt l=1 w={w1}
x0a ta gtail 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w={w0}

* STACK WITH M5 AT 100 UM
vmb vdd sb 0
x5b vb1b vb1b sb vdd sky130_fd_pr__pfet_01v8_lvt l=1 w={w5_max}
x1b vb1b vb1b tb 0 sky130_fd_pr__nfet_01v8_lvt l=1 w={w1}
x0b tb gtail 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w={w0}

* SINGLE DIODES AT 6 UA, M1 SOURCE AT 0.1 V
vs1 s1 0 0.10
i1 vdd g1 6u
x1n g1 g1 s1 0 sky130_fd_pr__nfet_01v8_lvt l=1 w={w1}
i5a g5a 0 6u
x5n g5a g5a vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w={w5_fit}
i5b g5b 0 6u
x5m g5b g5b vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w={w5_max}

.control
set num_threads=1
op
let vgs0_mv = 1e3*v(gtail)
let vds_helper_mv = 1e3*v(dh)
let vgs1_6u_mv = 1e3*(v(g1) - v(s1))
let vsg5_fit_6u_mv = 1e3*(v(vdd) - v(g5a))
let vsg5_max_6u_mv = 1e3*(v(vdd) - v(g5b))
let need_fit_mv = vgs1_6u_mv + vsg5_fit_6u_mv + 100
let need_max_mv = vgs1_6u_mv + vsg5_max_6u_mv + 100
let vdd_mv = 1e3*v(vdd)
print w5_fit_um w5_max_um
print vdd_mv vgs0_mv vds_helper_mv vgs1_6u_mv vsg5_fit_6u_mv vsg5_max_6u_mv need_fit_mv need_max_mv
let i_fit_ua = 1e6*i(vma)
let vb1_fit_mv = 1e3*v(vb1a)
let vds0_fit_mv = 1e3*v(ta)
let vsg5_fit_mv = 1e3*(v(vdd) - v(vb1a))
let i_max_ua = 1e6*i(vmb)
let vb1_max_mv = 1e3*v(vb1b)
let vds0_max_mv = 1e3*v(tb)
let vsg5_max_mv = 1e3*(v(vdd) - v(vb1b))
print i_fit_ua vb1_fit_mv vds0_fit_mv vsg5_fit_mv i_max_ua vb1_max_mv vds0_max_mv vsg5_max_mv
.endc
.end

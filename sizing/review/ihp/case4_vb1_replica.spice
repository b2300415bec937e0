VB1 replica stack, ihp-sg13g2 lv devices, L = 1 um, 6 uA
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 0.80
.param w1 = 8
.param w0 = 8
.param w5_fit = 24.3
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
xh dh gtail 0 0 sg13_lv_nmos l=1u w={w0*1u}
bh gtail 0 v = 0.6 + 0.6*tanh(1e3*(v(dh) - v(ref)))

* STACK WITH M5 AT THE FITTED WIDTH
* Every pMOS here is drawn in fingers of about 5 um, because the PSP model
* loses current in single fingers much wider than 10 um.
vma vdd sa 0
x5a vb1a vb1a sa vdd sg13_lv_pmos l=1u w={w5_fit*1u} ng=5
x1a vb1a vb1a ta 0 sg13_lv_nmos l=1u w={w1*1u}
x0a ta gtail 0 0 sg13_lv_nmos l=1u w={w0*1u}

* STACK WITH M5 AT 100 UM
vmb vdd sb 0
x5b vb1b vb1b sb vdd sg13_lv_pmos l=1u w={w5_max*1u} ng=20
x1b vb1b vb1b tb 0 sg13_lv_nmos l=1u w={w1*1u}
x0b tb gtail 0 0 sg13_lv_nmos l=1u w={w0*1u}

* SINGLE DIODES AT 6 UA, M1 SOURCE AT 0.1 V
vs1 s1 0 0.10
i1 vdd g1 6u
x1n g1 g1 s1 0 sg13_lv_nmos l=1u w={w1*1u}
i5a g5a 0 6u
x5n g5a g5a vdd vdd sg13_lv_pmos l=1u w={w5_fit*1u} ng=5
i5b g5b 0 6u
x5m g5b g5b vdd vdd sg13_lv_pmos l=1u w={w5_max*1u} ng=20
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

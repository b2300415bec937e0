Pseudo-resistor unit alone, ihp-sg13g2, VG on VDD, at VSD = 0, 1 mV and 0.2 V, then at VSG = 0 and -0.1 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
* abstol as in sweep.spice
.option gmin=1e-30 abstol=1e-14 reltol=1e-4
.param vb = 0.55
.param vdd = 0.76
.param vsd = 0.2

* VB AS THE REFERENCE, AS IN SWEEP.SPICE
vb vb 0 0
vsg vb g {vb - vdd}

* ONE UNIT WITH THE EXTRACTED DIFFUSIONS
vd vb d {vsd}
xj d g vb vb sg13_lv_pmos w=0.3u l=4u ad=0.12p pd=1.4u as=0.12p ps=1.4u pre_layout=0

.control
set num_threads=1

* CURRENTS AT VSD = 0 AND 1 MV
alter vd dc = 0
op
let ch_zero = @n.xj.nsg13_lv_pmos[ids]
let jn_zero = @n.xj.nsg13_lv_pmos[ijd]
let gi_zero = @n.xj.nsg13_lv_pmos[igidl]
let ga_zero = @n.xj.nsg13_lv_pmos[igd]
let to_zero = -i(vd)
print ch_zero jn_zero gi_zero ga_zero to_zero
alter vd dc = 1e-3
op
let ch_step = @n.xj.nsg13_lv_pmos[ids]
let jn_step = @n.xj.nsg13_lv_pmos[ijd]
let gi_step = @n.xj.nsg13_lv_pmos[igidl]
let ga_step = @n.xj.nsg13_lv_pmos[igd]
let to_step = -i(vd)
print ch_step jn_step gi_step ga_step to_step

* CHANNEL AT VSD = 0.2 V
alter vd dc = 0.2
op
let i_channel = abs(@n.xj.nsg13_lv_pmos[ids])
print i_channel

* TWO POINTS FOR THE HAND VALUE
alter vsg dc = 0
op
let vth_zero = abs(@n.xj.nsg13_lv_pmos[vth])
let i_zero = abs(@n.xj.nsg13_lv_pmos[ids])
print vth_zero i_zero
alter vsg dc = -0.1
op
let i_below = abs(@n.xj.nsg13_lv_pmos[ids])
print i_below
.endc
.end

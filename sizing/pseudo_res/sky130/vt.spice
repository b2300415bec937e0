Pseudo-resistor unit alone, sky130A, VG on VDD, at VSD = 0, 1 mV and 0.2 V, then at VSG = 0 and -0.1 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-30 abstol=1e-24 reltol=1e-4
.param vb = 0.55
.param vdd = 0.76
.param vsd = 0.2

* VB AS THE REFERENCE, AS IN SWEEP.SPICE
vb vb 0 0
vsg vb g {vb - vdd}

* ONE UNIT WITH THE EXTRACTED DIFFUSIONS
vd vb d {vsd}
xj d g vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 pd=1.64 as=0.168 ps=1.64

.control
set num_threads=1

* CURRENTS AT VSD = 0 AND 1 MV
alter vd dc = 0
op
let ch_zero = @m.xj.msky130_fd_pr__pfet_01v8_lvt[id]
let jn_zero = @m.xj.msky130_fd_pr__pfet_01v8_lvt[ibd]
let gi_zero = @m.xj.msky130_fd_pr__pfet_01v8_lvt[igidl]
let ga_zero = @m.xj.msky130_fd_pr__pfet_01v8_lvt[igd]
let to_zero = -i(vd)
print ch_zero jn_zero gi_zero ga_zero to_zero
alter vd dc = 1e-3
op
let ch_step = @m.xj.msky130_fd_pr__pfet_01v8_lvt[id]
let jn_step = @m.xj.msky130_fd_pr__pfet_01v8_lvt[ibd]
let gi_step = @m.xj.msky130_fd_pr__pfet_01v8_lvt[igidl]
let ga_step = @m.xj.msky130_fd_pr__pfet_01v8_lvt[igd]
let to_step = -i(vd)
print ch_step jn_step gi_step ga_step to_step

* CHANNEL AT VSD = 0.2 V
alter vd dc = 0.2
op
let i_channel = abs(@m.xj.msky130_fd_pr__pfet_01v8_lvt[id])
print i_channel

* TWO POINTS FOR THE HAND VALUE
alter vsg dc = 0
op
let vth_zero = abs(@m.xj.msky130_fd_pr__pfet_01v8_lvt[vth])
let i_zero = abs(@m.xj.msky130_fd_pr__pfet_01v8_lvt[id])
print vth_zero i_zero
alter vsg dc = -0.1
op
let i_below = abs(@m.xj.msky130_fd_pr__pfet_01v8_lvt[id])
print i_below
.endc
.end

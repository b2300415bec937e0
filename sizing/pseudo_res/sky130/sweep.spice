Pseudo-resistor pair pseudo_res, sky130A, device A swept against VB with VG on VDD
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-30 abstol=1e-24 reltol=1e-4
.param vb = 0.55
.param vdd = 0.76
.include pseudo_res.spice

* VB is the node of reference. The cell has no substrate terminal, so only
* differences count, and small node voltages keep the rounding of the
* smallest currents low.
vb vb 0 0
vg vg vb {vdd - vb}
va fga vb 0
vbb fgb vb 0
xpr fga vg fgb vb pseudo_res

.control
set num_threads=1
dc va -0.31 0.31 1m
let i_fga = -i(va)
wrdata sweep.txt i_fga
.endc
.end

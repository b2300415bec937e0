Pseudo-resistor pair pseudo_res, sky130A, device A swept against VB
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-18 abstol=1e-18
.param vb = 0.55
.include pseudo_res.spice

vb vb 0 {vb}
va fga vb 0
vbb fgb vb 0
xpr fga fgb vb pseudo_res

.control
set num_threads=1
dc va -0.31 0.31 1m
let i_fga = -i(va)
wrdata sweep.txt i_fga
.endc
.end

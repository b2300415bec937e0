Pseudo-resistor pair pseudo_res, ihp-sg13g2, device A swept against VB
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
* abstol stays at 1e-15 because PSP hangs in the transient operating point
* at ff, 85 C with 1e-16 to 1e-18
.option gmin=1e-18 abstol=1e-15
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

Pseudo-resistor pair pseudo_res, ihp-sg13g2, device A swept against VB with VG on VDD
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
* abstol stays at 1e-14 A. At 1e-18 A and below the PSP model stalls in its
* operating points and the sweep does not finish. Every node is held by a
* source, so R and r at 1e-13, 1e-14 and 1e-15 A agree within 0.05%.
.option gmin=1e-30 abstol=1e-14 reltol=1e-4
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

Gate current of the QFG devices on sky130A, W = 10 um, source on bulk, circuits.spice typed out by sizing/bias_element/run.py
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* Every node is held by a source, so the sweep needs no stepping. The counts
* only bound it.
.option gmin=1e-30 abstol=1e-24 reltol=1e-4 itl1=200 itl2=100 gminsteps=27 srcsteps=10
.param drain = 0.3

* Source and bulk on the node of reference. The nMOS gates sit on gn and
* drains on dn, the pMOS ones mirrored below it on gp and dp.
vgate gn 0 0.2
egate gp 0 0 gn 1
vdrain dn 0 {drain}
edrain dp 0 0 dn 1
.include circuits.spice

.control
set num_threads=1
set filetype=ascii
optran 0 27 10 0 10u 0
dc vgate 0.2 0.7 0.1
if $sim_status eq 0
  write sweep.raw
end
.endc
.end

Reference chain on ihp-sg13g2, pr_ref_n and pr_ref_p joined with their outputs held, chain.spice typed out by sizing/bias_element/characterise.py
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
* Iteration counts as in element.spice. abstol stays at 1e-14 A as in
* sizing/pseudo_res, because PSP stalls in its operating points at 1e-18 A
* and below.
.option gmin=1e-30 abstol=1e-14 reltol=1e-4 itl1=200 itl2=100 gminsteps=27 srcsteps=10
.param vdd = 0.8
.param iref = 0.75u
.param drain = 0.3

* VSS is the node of reference. chain.spice holds every output S* with a
* source vs*, 0.3 V above VSS where it sinks the current of a pMOS-kind
* replica and 0.3 V below VDD where it sources that of an nMOS-kind replica.
vdd vdd 0 {vdd}
iref vdd iref {iref}
.include chain.spice

.control
set num_threads=1
* Three ways to the operating point as in element.spice, and a fourth by
* source stepping alone in 30 steps. On ihp-sg13g2 at ss_hot and ff_cold every
* gmin stepping ended where PSP returns nan.
optran 0 27 10 0 10u 0
op
if $sim_status ne 0
  option gminfactor=3.16227766
  optran 0 54 10 0 10u 0
  op
end
if $sim_status ne 0
  option gminfactor=10
  optran 1 27 10 0 10u 0
  op
end
if $sim_status ne 0
  optran 0 0 30 0 10u 0
  op
end
if $sim_status eq 0
  print all
end
.endc
.end

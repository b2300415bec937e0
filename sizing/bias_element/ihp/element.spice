Bias element on ihp-sg13g2, a one-unit replica on each element of N units in series, circuits.spice typed out by sizing/bias_element/run.py
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
* gminsteps=27 starts the gmin stepping at 1e-3 S (gmin times gminfactor 10 to
* the 27th), so that a microampere into a diode moves it by a millivolt, and
* takes 27 steps of at most itl2 iterations. The ten source steps are bounded
* the same way, so no operating point can run on.
* abstol stays at 1e-14 A as in sizing/pseudo_res, because PSP stalls in its
* operating points at 1e-18 A and below.
.option gmin=1e-30 abstol=1e-14 reltol=1e-4 itl1=200 itl2=100 gminsteps=27 srcsteps=10
.param vb = 0.5

* VB is the node of reference, so the small node voltages keep the rounding of
* the smallest currents low. VSS is the substrate of the nMOS kind.
vss vss 0 {-vb}
vstep fgref 0 0
.include circuits.spice

.control
set num_threads=1
set filetype=ascii
* Every operating point tries three ways in turn, each bounded by the counts
* above: gmin stepping in decades from 1e-3 S with no direct Newton start,
* then the same in half decades, then a direct Newton start before the
* decades. A start from all nodes on the reference leaves a replica with
* almost no conductance, and its first Newton step can land where the models
* return nan. optran with a zero step keeps ngspice from falling back on a
* transient, whose end state need not be an operating point.
optran 0 27 10 0 10u 0

* FG ON VB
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
if $sim_status eq 0
  write zero.raw
end

* FG 1 MV ABOVE VB
alter vstep dc = 1m
option gminfactor=10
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
if $sim_status eq 0
  write step.raw
end
.endc
.end

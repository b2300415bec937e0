Mirror stage on sky130A, a one-unit diode on each output of N units in series, circuits.spice typed out by sizing/bias_element/run.py
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* Iteration counts as in element.spice.
* abstol is 1e-18 A, 60 times below the smallest output current. BSIM4 rounds
* the currents at a free node in steps of about 5e-20 A at -40 C, so a deck of
* this size never meets 1e-24 A there.
.option gmin=1e-30 abstol=1e-18 reltol=1e-4 itl1=200 itl2=100 gminsteps=27 srcsteps=10
.param drain = 0.1

* The rail of the mirror is the node of reference, VSS for the nMOS kind and
* VDD for the pMOS kind. No device reaches the other rail, so the value of
* VDD does not enter. The nMOS outputs sit on dn, the pMOS outputs on dp.
vdrain dn 0 {drain}
edrain dp 0 0 dn 1
.include circuits.spice

.control
set num_threads=1
set filetype=ascii
* Three ways to each operating point as in element.spice.
optran 0 27 10 0 10u 0

* OUTPUT DRAINS 0.1 V FROM THE RAIL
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
  write low.raw
end

* OUTPUT DRAINS 0.3 V FROM THE RAIL
alter vdrain dc = 0.3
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
  write high.raw
end
.endc
.end

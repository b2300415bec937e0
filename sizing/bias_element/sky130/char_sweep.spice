Bias element on sky130A, device A swept against VB with its replica on an ideal current, element.spice typed out by sizing/bias_element/characterise.py
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* Iteration counts as in element.spice, so no operating point can run on.
.option gmin=1e-30 abstol=1e-24 reltol=1e-4 itl1=200 itl2=100 gminsteps=27 srcsteps=10
.param vb = 0.5
.param vdd = 0.76
.param isink = 0
.param isource = 0

* VB is the node of reference, and VSS sits at -VB. The pMOS kind's replica
* hangs on the sink, the nMOS kind's on the source from VDD. Both are ideal,
* so the value of VDD does not enter.
vb vb 0 0
vss vss 0 {-vb}
vdd vdd vss {vdd}
isink vg vss {isink}
isource vdd vg {isource}
va fga vb dc 0 ac 1
vbb fgb vb 0
.include element.spice

.control
set num_threads=1
set filetype=ascii
set appendwrite
set wr_singlescale

* DEVICE A FROM -0.3 TO +0.3 V IN 1 MV STEPS
* One operating point a step, each tried three ways as in element.spice and
* a fourth by source stepping alone in 30 steps, as in char_chain.spice.
* optran with a zero step keeps ngspice from falling back on a transient
* operating point. A dc sweep of PSP failed at its first point where op
* converged at every point, so the steps are ops. Each block of 100 steps
* ends on the first point of the next, which characterise.py reads once.
foreach base -0.3 -0.2 -0.1 0 0.1 0.2
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100
    let v_point = $base + $step * 1m
    alter va dc = $&v_point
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
    if $sim_status ne 0
      optran 0 0 30 0 10u 0
      op
    end
    if $sim_status eq 0
      let i_fga = -i(va)
      let v_gate = v(vg)
      let v_fga = v(fga)
      wrdata sweep.txt v_fga i_fga v_gate
    else
      echo "failed point $base + $step mV"
    end
  end
end

* SMALL-SIGNAL CONDUCTANCE AT 0 V
* The real part of the admittance at 1 mHz is the conductance of the
* linearised element, free of the rounding of DC current differences. Its
* operating point is found four ways as above.
alter va dc = 0
option gminfactor=10
optran 0 27 10 0 10u 0
ac lin 1 1m 1m
if $sim_status ne 0
  option gminfactor=3.16227766
  optran 0 54 10 0 10u 0
  ac lin 1 1m 1m
end
if $sim_status ne 0
  option gminfactor=10
  optran 1 27 10 0 10u 0
  ac lin 1 1m 1m
end
if $sim_status ne 0
  optran 0 0 30 0 10u 0
  ac lin 1 1m 1m
end
if $sim_status eq 0
  let g_ac = real(-i(va))
  print g_ac
end
.endc
.end

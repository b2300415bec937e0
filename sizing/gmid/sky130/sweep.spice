Unit devices for the gm/ID tables, sky130A nfet_01v8_lvt and pfet_01v8_lvt, one finger, W = 1 um
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 0.8
.param wu = 1

* BIAS
* The pMOS gates and drains follow the nMOS sources down from VDD, so both
* types sit at the same |VGS| and |VDS| in every sweep point.
vdd vdd 0 {vdd}
vgs g 0 0
vds d 0 0.1
egp vdd gp g 0 1
edp vdd dp d 0 1

* NFET_01V8_LVT
xn050 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w={wu}
xn100 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w={wu}
xn200 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w={wu}
xn400 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w={wu}

* PFET_01V8_LVT
xp035 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wu}
xp050 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w={wu}
xp100 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w={wu}
xp200 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w={wu}
xp400 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w={wu}

* OPERATING-POINT VALUES
* BSIM4 leaves the overlap capacitances out of cgg, so cgso, cgdo and cgbo
* are saved for run.py to add back.
.save v(d)
.save @m.xn050.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn050.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn050.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn050.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xn050.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xn050.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xn050.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xn100.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn100.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn100.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn100.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xn100.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xn100.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xn100.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xn200.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn200.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn200.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn200.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xn200.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xn200.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xn200.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xn400.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn400.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn400.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn400.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xn400.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xn400.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xn400.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xp035.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xp050.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xp100.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xp200.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xp400.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgbo]

.control
set num_threads=1
set filetype=ascii
set appendwrite
foreach drain 0.1 0.2 0.4
  alter vds dc = $drain
  dc vgs 0 0.8 0.05
  write sweep.raw
end
.endc
.end

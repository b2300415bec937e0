Unit devices for the gm/ID tables, ihp-sg13g2 sg13_lv_nmos and sg13_lv_pmos, one finger, W = 1 um
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 0.8
.param wu = 1
.param step = 1e-3

* BIAS
* The pMOS gates and drains follow the nMOS sources down from VDD, so both
* types sit at the same |VGS| and |VDS| in every sweep point.
vdd vdd 0 {vdd}
vgs g 0 0
vds d 0 0.1
egp vdd gp g 0 1
edp vdd dp d 0 1

* ONE STEP EITHER SIDE
* PSP's gm and gds are slopes of the whole drain current, gate-drain
* tunnelling included, which outweighs the channel near VGS = 0 in the cold
* slow corners. Each device has four copies with |VGS| or |VDS| one step up
* (u) or down (l), and run.py takes gm and gds from their channel currents.
vgu gu g {step}
vgl g gl {step}
vdu du d {step}
vdl d dl {step}
vgpu gp gpu {step}
vgpl gpl gp {step}
vdpu dp dpu {step}
vdpl dpl dp {step}

* SG13_LV_NMOS, L = 0.5 UM
xn050 d g 0 0 sg13_lv_nmos l=0.5u w={wu*1u} ng=1
xn050gu d gu 0 0 sg13_lv_nmos l=0.5u w={wu*1u} ng=1
xn050gl d gl 0 0 sg13_lv_nmos l=0.5u w={wu*1u} ng=1
xn050du du g 0 0 sg13_lv_nmos l=0.5u w={wu*1u} ng=1
xn050dl dl g 0 0 sg13_lv_nmos l=0.5u w={wu*1u} ng=1

* SG13_LV_NMOS, L = 1 UM
xn100 d g 0 0 sg13_lv_nmos l=1u w={wu*1u} ng=1
xn100gu d gu 0 0 sg13_lv_nmos l=1u w={wu*1u} ng=1
xn100gl d gl 0 0 sg13_lv_nmos l=1u w={wu*1u} ng=1
xn100du du g 0 0 sg13_lv_nmos l=1u w={wu*1u} ng=1
xn100dl dl g 0 0 sg13_lv_nmos l=1u w={wu*1u} ng=1

* SG13_LV_NMOS, L = 2 UM
xn200 d g 0 0 sg13_lv_nmos l=2u w={wu*1u} ng=1
xn200gu d gu 0 0 sg13_lv_nmos l=2u w={wu*1u} ng=1
xn200gl d gl 0 0 sg13_lv_nmos l=2u w={wu*1u} ng=1
xn200du du g 0 0 sg13_lv_nmos l=2u w={wu*1u} ng=1
xn200dl dl g 0 0 sg13_lv_nmos l=2u w={wu*1u} ng=1

* SG13_LV_NMOS, L = 4 UM
xn400 d g 0 0 sg13_lv_nmos l=4u w={wu*1u} ng=1
xn400gu d gu 0 0 sg13_lv_nmos l=4u w={wu*1u} ng=1
xn400gl d gl 0 0 sg13_lv_nmos l=4u w={wu*1u} ng=1
xn400du du g 0 0 sg13_lv_nmos l=4u w={wu*1u} ng=1
xn400dl dl g 0 0 sg13_lv_nmos l=4u w={wu*1u} ng=1

* SG13_LV_PMOS, L = 0.5 UM
xp050 dp gp vdd vdd sg13_lv_pmos l=0.5u w={wu*1u} ng=1
xp050gu dp gpu vdd vdd sg13_lv_pmos l=0.5u w={wu*1u} ng=1
xp050gl dp gpl vdd vdd sg13_lv_pmos l=0.5u w={wu*1u} ng=1
xp050du dpu gp vdd vdd sg13_lv_pmos l=0.5u w={wu*1u} ng=1
xp050dl dpl gp vdd vdd sg13_lv_pmos l=0.5u w={wu*1u} ng=1

* SG13_LV_PMOS, L = 1 UM
xp100 dp gp vdd vdd sg13_lv_pmos l=1u w={wu*1u} ng=1
xp100gu dp gpu vdd vdd sg13_lv_pmos l=1u w={wu*1u} ng=1
xp100gl dp gpl vdd vdd sg13_lv_pmos l=1u w={wu*1u} ng=1
xp100du dpu gp vdd vdd sg13_lv_pmos l=1u w={wu*1u} ng=1
xp100dl dpl gp vdd vdd sg13_lv_pmos l=1u w={wu*1u} ng=1

* SG13_LV_PMOS, L = 2 UM
xp200 dp gp vdd vdd sg13_lv_pmos l=2u w={wu*1u} ng=1
xp200gu dp gpu vdd vdd sg13_lv_pmos l=2u w={wu*1u} ng=1
xp200gl dp gpl vdd vdd sg13_lv_pmos l=2u w={wu*1u} ng=1
xp200du dpu gp vdd vdd sg13_lv_pmos l=2u w={wu*1u} ng=1
xp200dl dpl gp vdd vdd sg13_lv_pmos l=2u w={wu*1u} ng=1

* OPERATING-POINT VALUES
* PSP leaves the overlap capacitances out of cgg, so cgsol and cgdol are
* saved for run.py to add back.
.save v(d)
.save @n.xn050.nsg13_lv_nmos[ids] @n.xn050.nsg13_lv_nmos[cgg] @n.xn050.nsg13_lv_nmos[cgsol] @n.xn050.nsg13_lv_nmos[cgdol]
.save @n.xn050gu.nsg13_lv_nmos[ids] @n.xn050gl.nsg13_lv_nmos[ids] @n.xn050du.nsg13_lv_nmos[ids] @n.xn050dl.nsg13_lv_nmos[ids]
.save @n.xn100.nsg13_lv_nmos[ids] @n.xn100.nsg13_lv_nmos[cgg] @n.xn100.nsg13_lv_nmos[cgsol] @n.xn100.nsg13_lv_nmos[cgdol]
.save @n.xn100gu.nsg13_lv_nmos[ids] @n.xn100gl.nsg13_lv_nmos[ids] @n.xn100du.nsg13_lv_nmos[ids] @n.xn100dl.nsg13_lv_nmos[ids]
.save @n.xn200.nsg13_lv_nmos[ids] @n.xn200.nsg13_lv_nmos[cgg] @n.xn200.nsg13_lv_nmos[cgsol] @n.xn200.nsg13_lv_nmos[cgdol]
.save @n.xn200gu.nsg13_lv_nmos[ids] @n.xn200gl.nsg13_lv_nmos[ids] @n.xn200du.nsg13_lv_nmos[ids] @n.xn200dl.nsg13_lv_nmos[ids]
.save @n.xn400.nsg13_lv_nmos[ids] @n.xn400.nsg13_lv_nmos[cgg] @n.xn400.nsg13_lv_nmos[cgsol] @n.xn400.nsg13_lv_nmos[cgdol]
.save @n.xn400gu.nsg13_lv_nmos[ids] @n.xn400gl.nsg13_lv_nmos[ids] @n.xn400du.nsg13_lv_nmos[ids] @n.xn400dl.nsg13_lv_nmos[ids]
.save @n.xp050.nsg13_lv_pmos[ids] @n.xp050.nsg13_lv_pmos[cgg] @n.xp050.nsg13_lv_pmos[cgsol] @n.xp050.nsg13_lv_pmos[cgdol]
.save @n.xp050gu.nsg13_lv_pmos[ids] @n.xp050gl.nsg13_lv_pmos[ids] @n.xp050du.nsg13_lv_pmos[ids] @n.xp050dl.nsg13_lv_pmos[ids]
.save @n.xp100.nsg13_lv_pmos[ids] @n.xp100.nsg13_lv_pmos[cgg] @n.xp100.nsg13_lv_pmos[cgsol] @n.xp100.nsg13_lv_pmos[cgdol]
.save @n.xp100gu.nsg13_lv_pmos[ids] @n.xp100gl.nsg13_lv_pmos[ids] @n.xp100du.nsg13_lv_pmos[ids] @n.xp100dl.nsg13_lv_pmos[ids]
.save @n.xp200.nsg13_lv_pmos[ids] @n.xp200.nsg13_lv_pmos[cgg] @n.xp200.nsg13_lv_pmos[cgsol] @n.xp200.nsg13_lv_pmos[cgdol]
.save @n.xp200gu.nsg13_lv_pmos[ids] @n.xp200gl.nsg13_lv_pmos[ids] @n.xp200du.nsg13_lv_pmos[ids] @n.xp200dl.nsg13_lv_pmos[ids]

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

Output-stage diode M7, sky130 nfet_01v8_lvt, L = 2 um
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 0.80
.param w7 = 293
.csparam w7_um = {w7}

* DIODE AT 12 UA
i12 0 d12 12u
x12 d12 d12 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w={w7}

* DIODE AT VGS = 0.40 V
vfit dfit 0 0.40
xfit dfit dfit 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w={w7}

* DIODE HELD AT VCM = VDD/2
vcm dcm 0 {vdd/2}
xcm dcm dcm 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w={w7}

.control
set num_threads=1
op
let vgs_12u_mv = 1e3*v(d12)
let id_0v40_ua = -1e6*i(vfit)
let vcm_mv = 1e3*v(dcm)
let id_vcm_ua = -1e6*i(vcm)
let id_vcm_both_ua = 2*id_vcm_ua
print w7_um
print vgs_12u_mv id_0v40_ua vcm_mv id_vcm_ua id_vcm_both_ua
.endc
.end

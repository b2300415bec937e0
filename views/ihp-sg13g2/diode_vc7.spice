* diode_vc7: written by baytiler from diode_vc7.toml, not from the drawn shapes
.subckt diode_vc7 D VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
XA_R1C1 D D VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
XDUMMY_R1C2 VSS VSS VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
XDUMMY_R2C1 VSS VSS VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
XDUMMY_R2C2 VSS VSS VSS VSS sg13_lv_nmos w=0.33u l=4u ad=0.132p as=0.132p pd=1.46u ps=1.46u
.ends diode_vc7

* diode_n: written by baytiler from diode_n.toml, not from the drawn shapes
.subckt diode_n D VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C1 D D VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
.ends diode_n

* rep_m1: written by baytiler from rep_m1.toml, not from the drawn shapes
.subckt rep_m1 VB1 NR VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R1C1 VB1 VB1 NR VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends rep_m1

* tail_res: written by baytiler from tail_res.toml, not from the drawn shapes
.subckt tail_res NR VB1 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XA_R1C1 NR VB1 VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XA_R1C2 NR VB1 VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R1C3 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R2C1 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R2C2 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
XDUMMY_R2C3 VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=4u ad=0.168p as=0.168p pd=1.64u ps=1.64u
.ends tail_res

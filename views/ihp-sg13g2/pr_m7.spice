* pr_m7: written by baytiler from pr_m7.toml, not from the drawn shapes
.subckt pr_m7 FGA VG VB FGB VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C4 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C1 B_1 VG VB VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XR_R1C2 VG VG VB VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C3 A_1 VG VB VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C4 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C1 FGA VG A_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XR_R2C2 VG VG VB VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C3 FGB VG B_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C4 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C3 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C4 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends pr_m7

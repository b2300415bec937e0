* pr_m9: written by baytiler from pr_m9.toml, not from the drawn shapes
.subckt pr_m9 FG VG VB
XDUMMY_R0C0 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C2 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C3 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C4 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C5 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C6 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C7 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C8 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C9 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C10 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C1 FG VG A_1 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C2 A_1 VG A_2 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C3 A_2 VG A_3 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C4 A_3 VG A_4 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XR_R1C5 VG VG VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C6 A_4 VG A_5 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C7 A_5 VG A_6 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C8 A_6 VG A_7 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C9 A_7 VG VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C10 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C1 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C2 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C3 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C4 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C5 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C6 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C7 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C8 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C9 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C10 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends pr_m9

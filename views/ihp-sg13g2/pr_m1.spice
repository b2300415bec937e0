* pr_m1: written by baytiler from pr_m1.toml, not from the drawn shapes
.subckt pr_m1 FGA VG FGB VB
XDUMMY_R0C0 VB VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VB VB D_R0C1 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R0C2 D_R0C1 VB D_R0C2 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C3 D_R0C2 VB D_R0C3 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C4 D_R0C3 VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R0C5 VB VB D_R0C5 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R0C6 D_R0C5 VB D_R0C6 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C7 D_R0C6 VB D_R0C7 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C8 D_R0C7 VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R0C9 VB VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C10 VB VB D_R0C10 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R0C11 D_R0C10 VB D_R0C11 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C12 D_R0C11 VB D_R0C12 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C13 D_R0C12 VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R0C14 VB VB D_R0C14 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R0C15 D_R0C14 VB D_R0C15 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C16 D_R0C15 VB D_R0C16 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C17 D_R0C16 VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R0C18 VB VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VB VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C1 FGA VG A_1 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XA_R1C2 A_1 VG A_2 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C3 A_2 VG A_3 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C4 A_3 VG A_4 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XB_R1C5 FGB VG B_1 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XB_R1C6 B_1 VG B_2 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XB_R1C7 B_2 VG B_3 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XB_R1C8 B_3 VG B_4 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XR_R1C9 VG VG VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C10 B_4 VG B_5 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XB_R1C11 B_5 VG B_6 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XB_R1C12 B_6 VG B_7 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XB_R1C13 B_7 VG VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XA_R1C14 A_4 VG A_5 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XA_R1C15 A_5 VG A_6 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C16 A_6 VG A_7 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C17 A_7 VG VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R1C18 VB VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VB VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C1 VB VB D_R2C1 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R2C2 D_R2C1 VB D_R2C2 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C3 D_R2C2 VB D_R2C3 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C4 D_R2C3 VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R2C5 VB VB D_R2C5 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R2C6 D_R2C5 VB D_R2C6 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C7 D_R2C6 VB D_R2C7 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C8 D_R2C7 VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R2C9 VB VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C10 VB VB D_R2C10 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R2C11 D_R2C10 VB D_R2C11 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C12 D_R2C11 VB D_R2C12 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C13 D_R2C12 VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R2C14 VB VB D_R2C14 VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R2C15 D_R2C14 VB D_R2C15 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C16 D_R2C15 VB D_R2C16 VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C17 D_R2C16 VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R2C18 VB VB VB VB sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends pr_m1

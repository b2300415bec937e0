* pr_ref_n: written by baytiler from pr_ref_n.toml, not from the drawn shapes
.subckt pr_ref_n IREF BD CD S1 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C3 VSS VSS D_R0C3 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R0C4 D_R0C3 VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R0C5 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C6 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C7 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C8 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C9 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C10 VSS VSS D_R0C10 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R0C11 D_R0C10 VSS D_R0C11 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C12 D_R0C11 VSS D_R0C12 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C13 D_R0C12 VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R0C14 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C15 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C16 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C1 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C2 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XE_R1C3 E_2 CD E_3 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XE_R1C4 E_3 CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XA_R1C5 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C6 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R1C7 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C8 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C9 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C10 B_4 IREF B_5 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XB_R1C11 B_5 IREF B_6 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XB_R1C12 B_6 IREF B_7 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XB_R1C13 B_7 IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XA_R1C14 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C15 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C16 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C1 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C2 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C3 BD IREF B_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XB_R2C4 B_1 IREF B_2 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XB_R2C5 B_2 IREF B_3 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XB_R2C6 B_3 IREF B_4 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XA_R2C7 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C8 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R2C9 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C10 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C11 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XE_R2C12 S1 CD E_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XE_R2C13 E_1 CD E_2 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XA_R2C14 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C15 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C16 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C3 VSS VSS D_R3C3 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R3C4 D_R3C3 VSS D_R3C4 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R3C5 D_R3C4 VSS D_R3C5 VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R3C6 D_R3C5 VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R3C7 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C8 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C9 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C10 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C11 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C12 VSS VSS D_R3C12 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R3C13 D_R3C12 VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R3C14 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C15 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C16 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends pr_ref_n

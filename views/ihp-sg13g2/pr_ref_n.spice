* pr_ref_n: written by baytiler from pr_ref_n.toml, not from the drawn shapes
.subckt pr_ref_n IREF BD CD S1 S3 S7 S9 S10 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C4 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C5 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C6 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C7 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C8 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C9 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C10 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C11 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C12 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C13 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C14 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C15 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C16 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C17 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C18 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C19 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C20 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C21 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C22 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C23 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C24 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C1 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R1C2 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C3 B_4 IREF B_5 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C4 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XJ_R1C5 J_2 CD J_3 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XH_R1C6 H_2 CD H_3 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C7 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R1C8 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C9 B_5 IREF B_6 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C10 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XG_R1C11 G_1 CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XF_R1C12 F_1 CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XE_R1C13 E_1 CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C14 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R1C15 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C16 B_6 IREF B_7 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C17 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XJ_R1C18 J_3 CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XH_R1C19 H_3 CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C20 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R1C21 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C22 B_7 IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C23 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C24 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C1 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C2 BD IREF B_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R2C3 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C4 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XH_R2C5 S9 CD H_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XJ_R2C6 S10 CD J_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C7 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C8 B_1 IREF B_2 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R2C9 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C10 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XE_R2C11 S1 CD E_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XF_R2C12 S3 CD F_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XG_R2C13 S7 CD G_1 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C14 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C15 B_2 IREF B_3 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R2C16 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C17 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XH_R2C18 H_1 CD H_2 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XJ_R2C19 J_1 CD J_2 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C20 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C21 B_3 IREF B_4 VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R2C22 CD CD VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C23 IREF IREF VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C24 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C3 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C4 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C5 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C6 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C7 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C8 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C9 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C10 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C11 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C12 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C13 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C14 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C15 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C16 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C17 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C18 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C19 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C20 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C21 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C22 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C23 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C24 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends pr_ref_n

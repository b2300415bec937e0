* pr_ref_p: written by baytiler from pr_ref_p.toml, not from the drawn shapes
.subckt pr_ref_p BD CD S3 S7 S9 S10 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C5 VDD VDD D_R0C5 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R0C6 D_R0C5 VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R0C7 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C8 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XG_R1C1 G_1 BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XF_R1C2 F_1 BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XE_R1C3 E_1 BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C4 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R1C5 C_2 BD C_3 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XC_R1C6 C_3 BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XB_R1C7 B_1 BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C8 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C1 CD BD B_1 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XC_R2C2 S3 BD C_1 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XC_R2C3 C_1 BD C_2 VDD sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XA_R2C4 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XE_R2C5 S7 BD E_1 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XF_R2C6 S9 BD F_1 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XG_R2C7 S10 BD G_1 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C8 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C2 VDD VDD D_R3C2 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R3C3 D_R3C2 VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R3C4 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C5 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C6 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C7 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C8 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends pr_ref_p

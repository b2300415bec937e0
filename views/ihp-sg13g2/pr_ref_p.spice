* pr_ref_p: written by baytiler from pr_ref_p.toml, not from the drawn shapes
.subckt pr_ref_p BD CD VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C5 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C6 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C7 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C8 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C9 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C1 B_4 BD B_5 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C2 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C3 B_5 BD B_6 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C4 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C5 B_6 BD B_7 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C6 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C7 B_7 BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C8 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C9 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C1 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C2 CD BD B_1 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C3 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C4 B_1 BD B_2 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C5 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C6 B_2 BD B_3 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R2C7 BD BD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R2C8 B_3 BD B_4 VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C9 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C2 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C3 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C4 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C5 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C6 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C7 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C8 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R3C9 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends pr_ref_p

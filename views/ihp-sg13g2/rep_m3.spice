* rep_m3: written by baytiler from rep_m3.toml, not from the drawn shapes
.subckt rep_m3 VB3 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XA_R1C1 VB3 VB3 VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R1C2 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XA_R2C1 VB3 VB3 VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R2C2 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
XDUMMY_R3C2 VDD VDD VDD VDD sg13_lv_pmos w=3.65u l=1u ad=1.46p as=1.46p pd=8.1u ps=8.1u
.ends rep_m3

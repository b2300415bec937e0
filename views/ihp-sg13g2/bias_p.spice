* bias_p: written by baytiler from bias_p.toml, not from the drawn shapes
.subckt bias_p VBP VB1 SC VB7 IREF VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C6 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XC_R1C1 SC VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XE_R1C2 VB7 VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C3 VB1 VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C4 VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XC_R1C5 SC VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C6 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XR_R2C3 IREF VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C4 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C6 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XC_R3C1 SC VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R3C2 VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R3C3 VB1 VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XE_R3C4 VB7 VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XC_R3C5 SC VBP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C6 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R4C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R4C1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R4C2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R4C3 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R4C4 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R4C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R4C6 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
.ends bias_p

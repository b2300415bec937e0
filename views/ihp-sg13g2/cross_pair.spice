* cross_pair: written by baytiler from cross_pair.toml, not from the drawn shapes
.subckt cross_pair DA GA DB GB VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C1 DB GB VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C2 DA GA VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C3 DA GA VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C4 DB GB VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C1 DA GA VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C2 DB GB VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C3 DB GB VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C4 DA GA VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C3 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C4 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
.ends cross_pair

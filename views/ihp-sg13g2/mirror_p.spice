* mirror_p: written by baytiler from mirror_p.toml, not from the drawn shapes
.subckt mirror_p IREF OUT1 OUT4 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C5 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C6 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C7 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R1C1 OUT4 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R1C2 OUT4 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R1C3 OUT1 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R1C4 IREF IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R1C5 OUT4 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R1C6 OUT4 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C7 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R2C1 OUT4 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R2C2 OUT4 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R2C3 IREF IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R2C4 OUT1 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R2C5 OUT4 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R2C6 OUT4 IREF VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C7 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C3 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C4 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C5 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C6 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C7 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends mirror_p

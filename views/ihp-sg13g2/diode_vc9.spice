* diode_vc9: written by baytiler from diode_vc9.toml, not from the drawn shapes
.subckt diode_vc9 D VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
XA_R1C1 D D VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
XDUMMY_R1C2 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
XDUMMY_R2C1 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
XDUMMY_R2C2 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=2u ad=0.32p as=0.32p pd=2.4u ps=2.4u
.ends diode_vc9

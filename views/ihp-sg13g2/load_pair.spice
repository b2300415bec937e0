* load_pair: written by baytiler from load_pair.toml, not from the drawn shapes
.subckt load_pair VO1 VO2 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R0C5 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XB_R1C1 VO2 VO2 VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XA_R1C2 VO1 VO1 VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XA_R1C3 VO1 VO1 VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XB_R1C4 VO2 VO2 VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R1C5 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XA_R2C1 VO1 VO1 VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XB_R2C2 VO2 VO2 VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XB_R2C3 VO2 VO2 VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XA_R2C4 VO1 VO1 VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R2C5 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R3C2 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R3C3 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R3C4 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XDUMMY_R3C5 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
.ends load_pair

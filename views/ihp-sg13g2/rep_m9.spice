* rep_m9: written by baytiler from rep_m9.toml, not from the drawn shapes
.subckt rep_m9 VB9P XRP VB9N VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C5 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C6 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R1C1 VB9N XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C2 VB9P XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XR_R1C3 XRP XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C4 VB9P XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R1C5 VB9N XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R1C6 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R2C1 VB9P XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R2C2 VB9N XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XR_R2C3 XRP XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R2C4 VB9N XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R2C5 VB9P XRP VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C6 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C2 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C3 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C4 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C5 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C6 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
.ends rep_m9

* rep_m9: written by baytiler from rep_m9.toml, not from the drawn shapes
.subckt rep_m9 VB9 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C1 VB9 VB9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C2 VB9 VB9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C3 VB9 VB9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R1C4 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C1 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C2 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C3 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C4 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
.ends rep_m9

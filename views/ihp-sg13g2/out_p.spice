* out_p: written by baytiler from out_p.toml, not from the drawn shapes
.subckt out_p OUTP FG9 OUTN FG10 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C5 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C6 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C7 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C8 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C9 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C10 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C11 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C12 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R0C13 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R1C1 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C2 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C3 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R1C4 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R1C5 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C6 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C7 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R1C8 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R1C9 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C10 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R1C11 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R1C12 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R1C13 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R2C1 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R2C2 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R2C3 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R2C4 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R2C5 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R2C6 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R2C7 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R2C8 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R2C9 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R2C10 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XB_R2C11 OUTN FG10 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XA_R2C12 OUTP FG9 VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R2C13 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C2 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C3 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C4 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C5 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C6 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C7 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C8 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C9 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C10 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C11 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C12 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
XDUMMY_R3C13 VDD VDD VDD VDD sg13_lv_pmos w=3.75u l=2u ad=1.5p as=1.5p pd=8.3u ps=8.3u
.ends out_p

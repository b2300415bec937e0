* out_n: written by baytiler from out_n.toml, not from the drawn shapes
.subckt out_n OUTP FG7 OUTN FG8 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C6 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C7 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C1 OUTN FG8 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C2 OUTP FG7 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C3 OUTP FG7 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C4 OUTN FG8 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C5 OUTN FG8 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C6 OUTP FG7 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C7 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C1 OUTP FG7 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C2 OUTN FG8 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C3 OUTN FG8 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C4 OUTP FG7 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C5 OUTP FG7 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C6 OUTN FG8 VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C7 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C3 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C6 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C7 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
.ends out_n

* casc_n: written by baytiler from casc_n.toml, not from the drawn shapes
.subckt casc_n OUTP VC7 DNA OUTN DNB VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C1 OUTN VC7 DNB VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C2 OUTP VC7 DNA VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C3 OUTP VC7 DNA VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C4 OUTN VC7 DNB VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C1 OUTP VC7 DNA VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C2 OUTN VC7 DNB VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C3 OUTN VC7 DNB VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C4 OUTP VC7 DNA VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C3 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
.ends casc_n

* mirror_n: written by baytiler from mirror_n.toml, not from the drawn shapes
.subckt mirror_n IREF OUT1 OUT4 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C6 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C7 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R1C1 OUT4 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R1C2 OUT4 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R1C3 OUT1 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R1C4 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R1C5 OUT4 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R1C6 OUT4 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C7 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R2C1 OUT4 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R2C2 OUT4 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R2C3 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R2C4 OUT1 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R2C5 OUT4 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XC_R2C6 OUT4 IREF VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C7 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C6 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C7 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends mirror_n

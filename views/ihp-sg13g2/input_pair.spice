* input_pair: written by baytiler from input_pair.toml, not from the drawn shapes
.subckt input_pair DA GA S DB GB VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R1C1 DB GB S VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R1C2 DA GA S VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R1C3 DA GA S VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R1C4 DB GB S VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R2C1 DA GA S VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R2C2 DB GB S VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R2C3 DB GB S VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R2C4 DA GA S VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends input_pair

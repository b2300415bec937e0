* cm_pair: written by baytiler from cm_pair.toml, not from the drawn shapes
.subckt cm_pair XA SC OUTP XB OUTN XR VCM VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C4 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C5 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C6 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C7 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C8 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R0C9 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XC_R1C1 XR VSS SC VCM sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XB_R1C2 XB VSS SC OUTN sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XA_R1C3 XA VSS SC OUTP sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XC_R1C4 XR VSS SC VCM sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XC_R1C5 XR VSS SC VCM sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XB_R1C6 XB VSS SC OUTN sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XA_R1C7 XA VSS SC OUTP sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XC_R1C8 XR VSS SC VCM sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R1C9 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XC_R2C1 XR VSS SC VCM sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XA_R2C2 XA VSS SC OUTP sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XB_R2C3 XB VSS SC OUTN sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XC_R2C4 XR VSS SC VCM sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XC_R2C5 XR VSS SC VCM sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XA_R2C6 XA VSS SC OUTP sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XB_R2C7 XB VSS SC OUTN sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XC_R2C8 XR VSS SC VCM sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R2C9 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C3 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C4 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C5 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C6 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C7 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C8 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
XDUMMY_R3C9 VSS VSS VSS VSS sg13_lv_pmos w=1.25u l=2u ad=0.5p as=0.5p pd=3.3u ps=3.3u
.ends cm_pair

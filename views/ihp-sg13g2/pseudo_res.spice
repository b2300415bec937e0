* pseudo_res: written by baytiler from pseudo_res.toml, not from the drawn shapes
.subckt pseudo_res FGA VG FGB VB
XDUMMY_R0C0 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C2 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C3 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C4 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C5 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C1 FGA VG VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C2 FGB VG VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XB_R1C3 FGB VG VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C4 FGA VG VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C5 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C1 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C2 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C3 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C4 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C5 VB VB VB VB sg13_lv_pmos w=0.3u l=4u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends pseudo_res

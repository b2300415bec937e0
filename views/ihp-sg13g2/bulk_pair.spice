* bulk_pair: written by baytiler from bulk_pair.toml, not from the drawn shapes
.subckt bulk_pair DA VG S WA DB WB VSS
XDUMMY_R0C0 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C1 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C2 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C3 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C4 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R0C5 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C0 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R1C1 DB VG S WB sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R1C2 DA VG S WA sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R1C3 DA VG S WA sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R1C4 DB VG S WB sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R1C5 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C0 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R2C1 DA VG S WA sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R2C2 DB VG S WB sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XB_R2C3 DB VG S WB sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XA_R2C4 DA VG S WA sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R2C5 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C0 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C1 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C2 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C3 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C4 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDUMMY_R3C5 VSS VSS VSS VSS sg13_lv_pmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends bulk_pair

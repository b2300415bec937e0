* bulk_pair: written by baytiler from bulk_pair.toml, not from the drawn shapes
.subckt bulk_pair DA VG S WA DB WB VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C7 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C8 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C9 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C1 DB VG S WB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C2 DA VG S WA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C3 DA VG S WA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C4 DB VG S WB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C5 DB VG S WB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C6 DA VG S WA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C7 DA VG S WA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C8 DB VG S WB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C9 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C1 DA VG S WA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C2 DB VG S WB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C3 DB VG S WB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C4 DA VG S WA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C5 DA VG S WA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C6 DB VG S WB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C7 DB VG S WB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C8 DA VG S WA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C9 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C5 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C7 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C8 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C9 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends bulk_pair

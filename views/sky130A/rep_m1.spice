* rep_m1: written by baytiler from rep_m1.toml, not from the drawn shapes
.subckt rep_m1 VB1 NR VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C1 VB1 VB1 NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C2 VB1 VB1 NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C3 VB1 VB1 NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C1 VB1 VB1 NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C2 VB1 VB1 NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C3 VB1 VB1 NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends rep_m1

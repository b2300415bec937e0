* mirror_n: written by baytiler from mirror_n.toml, not from the drawn shapes
.subckt mirror_n IREF OUT1 OUT4 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R1C1 OUT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R1C2 OUT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C3 OUT1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R1C5 OUT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R1C6 OUT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R2C1 OUT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R2C2 OUT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C4 OUT1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R2C5 OUT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R2C6 OUT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends mirror_n

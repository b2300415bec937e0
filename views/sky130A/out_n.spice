* out_n: written by baytiler from out_n.toml, not from the drawn shapes
.subckt out_n OUTP FG7 OUTN FG8 FG11 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C1 OUTN FG8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C2 OUTP FG7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C3 OUTN FG8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XE_R1C4 OUTN FG11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R1C5 OUTP FG11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C6 OUTP FG7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C7 OUTN FG8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C8 OUTP FG7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C1 OUTP FG7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C2 OUTN FG8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C3 OUTP FG7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R2C4 OUTP FG11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XE_R2C5 OUTN FG11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C6 OUTN FG8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C7 OUTP FG7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C8 OUTN FG8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends out_n

* bias_n: written by baytiler from bias_n.toml, not from the drawn shapes
.subckt bias_n VBN TAIL VBP VB3 ST VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C7 VSS VSS D_R0C7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.21 pd=4.8 ps=2.21
XDUMMY_R0C8 D_R0C7 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.21 as=0.8 pd=2.21 ps=4.8
XDUMMY_R0C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XG_R1C6 VB3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XT_R1C7 T_2 VBN T_3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.21 pd=4.8 ps=2.21
XT_R1C8 T_3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.21 as=0.8 pd=2.21 ps=4.8
XC_R1C9 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C10 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C11 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C12 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C13 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C14 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XC_R2C6 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XT_R2C7 ST VBN T_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.21 pd=4.8 ps=2.21
XT_R2C8 T_1 VBN T_2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.21 as=0.8 pd=2.21 ps=4.8
XG_R2C9 VB3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C10 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C11 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C12 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C13 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C14 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C7 VSS VSS D_R3C7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.21 pd=4.8 ps=2.21
XDUMMY_R3C8 D_R3C7 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.21 as=0.8 pd=2.21 ps=4.8
XDUMMY_R3C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends bias_n

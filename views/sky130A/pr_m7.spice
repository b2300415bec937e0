* pr_m7: written by baytiler from pr_m7.toml, not from the drawn shapes
.subckt pr_m7 FGA VG FGB VB
XDUMMY_R0C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VB VB D_R0C2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C3 D_R0C2 VB D_R0C3 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C4 D_R0C3 VB D_R0C4 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C5 D_R0C4 VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C6 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C7 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C8 VB VB D_R0C8 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C9 D_R0C8 VB D_R0C9 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C10 D_R0C9 VB D_R0C10 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C11 D_R0C10 VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C12 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C13 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R1C1 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C2 B_4 VG B_5 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R1C3 B_5 VG B_6 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R1C4 B_6 VG B_7 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R1C5 B_7 VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XR_R1C6 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R1C7 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C8 A_4 VG A_5 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XA_R1C9 A_5 VG A_6 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA_R1C10 A_6 VG A_7 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA_R1C11 A_7 VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XR_R1C12 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C13 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R2C1 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C2 FGA VG A_1 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XA_R2C3 A_1 VG A_2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA_R2C4 A_2 VG A_3 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA_R2C5 A_3 VG A_4 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XR_R2C6 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R2C7 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R2C8 FGB VG B_1 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R2C9 B_1 VG B_2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R2C10 B_2 VG B_3 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R2C11 B_3 VG B_4 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XR_R2C12 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C13 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C1 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C2 VB VB D_R3C2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C3 D_R3C2 VB D_R3C3 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C4 D_R3C3 VB D_R3C4 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C5 D_R3C4 VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C6 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C7 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C8 VB VB D_R3C8 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C9 D_R3C8 VB D_R3C9 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C10 D_R3C9 VB D_R3C10 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C11 D_R3C10 VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C12 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C13 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends pr_m7

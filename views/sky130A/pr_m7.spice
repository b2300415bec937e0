* pr_m7: written by baytiler from pr_m7.toml, not from the drawn shapes
.subckt pr_m7 FGA VG FGB VB
XDUMMY_R0C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VB VB D_R0C2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C3 D_R0C2 VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C4 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C5 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C6 VB VB D_R0C6 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C7 D_R0C6 VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C8 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C9 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R1C1 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C2 B_2 VG B_3 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R1C3 B_3 VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XR_R1C4 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R1C5 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C6 A_2 VG A_3 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XA_R1C7 A_3 VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XR_R1C8 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C9 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R2C1 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C2 FGA VG A_1 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XA_R2C3 A_1 VG A_2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XR_R2C4 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R2C5 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R2C6 FGB VG B_1 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R2C7 B_1 VG B_2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XR_R2C8 VG VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C9 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C1 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C2 VB VB D_R3C2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C3 D_R3C2 VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C4 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C5 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C6 VB VB D_R3C6 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C7 D_R3C6 VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C8 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C9 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends pr_m7

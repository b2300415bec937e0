* pr_ref_p: written by baytiler from pr_ref_p.toml, not from the drawn shapes
.subckt pr_ref_p BD CD VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C3 VDD VDD D_R0C3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C4 D_R0C3 VDD D_R0C4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C5 D_R0C4 VDD D_R0C5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C6 D_R0C5 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C1 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C2 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C3 B_4 BD B_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R1C4 B_5 BD B_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R1C5 B_6 BD B_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R1C6 B_7 BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R1C7 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C8 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C1 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C2 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R2C3 CD BD B_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R2C4 B_1 BD B_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R2C5 B_2 BD B_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R2C6 B_3 BD B_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R2C7 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C8 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C3 VDD VDD D_R3C3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C4 D_R3C3 VDD D_R3C4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C5 D_R3C4 VDD D_R3C5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C6 D_R3C5 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends pr_ref_p

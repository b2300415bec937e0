* load_pair: written by baytiler from load_pair.toml, not from the drawn shapes
.subckt load_pair VO1 VO2 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R1C1 VO2 VO2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R1C2 VO1 VO1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R1C3 VO1 VO1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R1C4 VO2 VO2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R1C5 VO2 VO2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R1C6 VO1 VO1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R1C7 VO1 VO1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R1C8 VO2 VO2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R1C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R2C1 VO1 VO1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R2C2 VO2 VO2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R2C3 VO2 VO2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R2C4 VO1 VO1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R2C5 VO1 VO1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R2C6 VO2 VO2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R2C7 VO2 VO2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R2C8 VO1 VO1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R2C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=3.2 as=3.2 pd=16.8 ps=16.8
.ends load_pair

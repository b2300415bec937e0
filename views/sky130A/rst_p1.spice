* rst_p1: written by baytiler from rst_p1.toml, not from the drawn shapes
.subckt rst_p1 FG RB VB
XDUMMY_R0C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C1 FG RB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C2 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C1 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C2 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends rst_p1

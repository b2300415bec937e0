* pseudo_res: written by baytiler from pseudo_res.toml, not from the drawn shapes
.subckt pseudo_res FGA VG FGB VB
XDUMMY_R0C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C3 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C4 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C5 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C1 FGA VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C2 FGB VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C3 FGB VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C4 FGA VG VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C5 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C1 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C2 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C3 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C4 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C5 VB VB VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends pseudo_res

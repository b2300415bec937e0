* rep_m9: written by baytiler from rep_m9.toml, not from the drawn shapes
.subckt rep_m9 VCMC XRP VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C1 VCMC XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C2 VCMC XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C3 XRP XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C4 VCMC XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C5 VCMC XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C1 VCMC XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C2 VCMC XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R2C3 XRP XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C4 VCMC XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C5 VCMC XRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends rep_m9

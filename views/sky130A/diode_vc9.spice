* diode_vc9: written by baytiler from diode_vc9.toml, not from the drawn shapes
.subckt diode_vc9 D VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C2 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends diode_vc9

* cross_pair: written by baytiler from cross_pair.toml, not from the drawn shapes
.subckt cross_pair DA GA DB GB VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C1 DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C2 DA GA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C3 DA GA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C4 DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C5 DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C6 DA GA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C7 DA GA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C8 DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C1 DA GA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C2 DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C3 DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C4 DA GA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C5 DA GA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C6 DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C7 DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C8 DA GA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends cross_pair

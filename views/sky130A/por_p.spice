* por_p: written by baytiler from por_p.toml, not from the drawn shapes
.subckt por_p RSTB D Y9 PRB Y10 VG10 VG9 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VDD VDD D_R0C1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C2 D_R0C1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C11 VDD VDD D_R0C11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C12 D_R0C11 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XP_R1C1 RSTB D P_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XP_R1C2 P_1 D P_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XS_R1C3 Y9 PRB S_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XW_R1C4 VG9 RSTB Y9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XT_R1C5 Y10 PRB T_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XV_R1C6 VG10 RSTB Y10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XV_R1C7 VG10 RSTB Y10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XT_R1C8 T_1 PRB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XW_R1C9 VG9 RSTB Y9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XS_R1C10 S_1 PRB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XP_R1C11 P_2 D P_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XP_R1C12 P_3 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R1C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C1 VDD VDD D_R2C1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R2C2 D_R2C1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R2C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C11 VDD VDD D_R2C11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R2C12 D_R2C11 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R2C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends por_p

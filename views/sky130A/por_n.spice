* por_n: written by baytiler from por_n.toml, not from the drawn shapes
.subckt por_n D PRC RSTB Y10 Y9 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C4 VSS VSS D_R0C4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C5 D_R0C4 VSS D_R0C5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C6 D_R0C5 VSS D_R0C6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C7 D_R0C6 VSS D_R0C7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C8 D_R0C7 VSS D_R0C8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C9 D_R0C8 VSS D_R0C9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C10 D_R0C9 VSS D_R0C10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C11 D_R0C10 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XN_R1C1 RSTB D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XZ_R1C2 Y9 RSTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XU_R1C3 Y10 RSTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XK_R1C4 D PRC K_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XK_R1C5 K_1 PRC K_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XK_R1C6 K_2 PRC K_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XK_R1C7 K_3 PRC K_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XK_R1C8 K_4 PRC K_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XK_R1C9 K_5 PRC K_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XK_R1C10 K_6 PRC K_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XK_R1C11 K_7 PRC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XU_R1C12 Y10 RSTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XZ_R1C13 Y9 RSTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XN_R1C14 RSTB D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C4 VSS VSS D_R2C4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R2C5 D_R2C4 VSS D_R2C5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R2C6 D_R2C5 VSS D_R2C6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R2C7 D_R2C6 VSS D_R2C7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R2C8 D_R2C7 VSS D_R2C8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R2C9 D_R2C8 VSS D_R2C9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R2C10 D_R2C9 VSS D_R2C10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R2C11 D_R2C10 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R2C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends por_n

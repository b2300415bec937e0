* tail_res: written by baytiler from tail_res.toml, not from the drawn shapes
.subckt tail_res NR VB1 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C1 NR VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C2 NR VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C3 NR VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends tail_res

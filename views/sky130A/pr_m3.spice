* pr_m3: written by baytiler from pr_m3.toml, not from the drawn shapes
.subckt pr_m3 FGA VG VB FGB VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C1 FGA VG A_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C2 FGB VG B_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XR_R1C3 VG VG VB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C4 B_1 VG VB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C5 A_1 VG VB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends pr_m3

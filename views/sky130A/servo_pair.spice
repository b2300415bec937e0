* servo_pair: written by baytiler from servo_pair.toml, not from the drawn shapes
.subckt servo_pair XP SNP ST XN SNN XR VCM VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R0C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XA_R1C1 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XC_R1C2 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XB_R1C3 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XC_R1C4 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XC_R1C5 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XB_R1C6 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XC_R1C7 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XA_R1C8 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R1C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XA_R2C1 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XC_R2C2 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XB_R2C3 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XC_R2C4 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XC_R2C5 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XB_R2C6 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XC_R2C7 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XA_R2C8 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R2C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
XDUMMY_R3C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=4 as=4 pd=20.8 ps=20.8
.ends servo_pair

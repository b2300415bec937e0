* servo_pair: written by baytiler from servo_pair.toml, not from the drawn shapes
.subckt servo_pair XP SNP ST XN SNN XR VCM VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C1 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C2 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C3 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C4 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C5 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C6 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C7 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C8 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C9 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C10 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C11 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C12 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C13 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C14 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C15 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C16 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C17 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C18 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C19 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C20 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C1 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C2 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C3 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C4 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C5 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C6 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C7 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C8 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C9 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C10 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C11 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C12 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C13 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C14 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C15 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C16 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C17 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C18 XP SNP ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C19 XN SNN ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R2C20 XR VCM ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends servo_pair

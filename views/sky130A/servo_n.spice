* servo_n: written by baytiler from servo_n.toml, not from the drawn shapes
.subckt servo_n VB9N XRN VB9P VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R1C1 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R1C2 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R1C3 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R1C4 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R1C5 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R1C6 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XR_R1C7 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XR_R1C8 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R1C9 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R1C10 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R1C11 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R1C12 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R1C13 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R1C14 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R1C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R2C1 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R2C2 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R2C3 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R2C4 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R2C5 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R2C6 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XR_R2C7 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XR_R2C8 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R2C9 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R2C10 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R2C11 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R2C12 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XN_R2C13 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XP_R2C14 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R2C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=3.2 as=3.2 pd=16.8 ps=16.8
.ends servo_n

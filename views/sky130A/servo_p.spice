* servo_p: written by baytiler from servo_p.toml, not from the drawn shapes
.subckt servo_p XP XN VB9P VB9N XRN XR VM VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R0C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R1C1 XP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R1C2 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R1C3 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XR_R1C4 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XG_R1C5 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XF_R1C6 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XE_R1C7 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R1C8 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R1C9 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R1C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R2C1 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R2C2 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XR_R2C3 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XG_R2C4 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XF_R2C5 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XE_R2C6 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R2C7 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R2C8 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R2C9 XN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R2C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XB_R3C1 XN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R3C2 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R3C3 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XE_R3C4 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XF_R3C5 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XG_R3C6 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XR_R3C7 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R3C8 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R3C9 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R3C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R4C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R4C1 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R4C2 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XE_R4C3 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XF_R4C4 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XG_R4C5 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XR_R4C6 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R4C7 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XM_R4C8 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XA_R4C9 XP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R4C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
XDUMMY_R5C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=3.2 as=3.2 pd=16.8 ps=16.8
.ends servo_p

* servo_n: written by baytiler from servo_n.toml, not from the drawn shapes
.subckt servo_n VB9N XRN VB9P VSS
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
XDUMMY_R0C22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C1 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C2 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C3 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C4 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C5 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C6 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C7 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C8 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C9 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C10 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C11 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C12 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C13 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C14 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C15 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C16 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C17 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C18 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C19 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C20 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C21 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C22 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C23 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C24 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C25 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C26 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C27 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C28 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C1 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C2 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C3 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C4 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R2C5 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C6 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C7 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C8 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C9 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C10 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C11 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R2C12 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C13 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C14 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C15 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C16 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C17 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C18 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R2C19 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C20 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C21 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C22 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C23 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C24 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C25 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R2C26 XRN XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C27 VB9N XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C28 VB9P XRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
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
XDUMMY_R3C22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends servo_n

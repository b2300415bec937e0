* servo_dm: written by baytiler from servo_dm.toml, not from the drawn shapes
.subckt servo_dm VB9N VB9P VM
XDUMMY_R0C0 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C7 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C8 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C9 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C10 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C11 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C12 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C13 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C14 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C15 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C16 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C17 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C1 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C2 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C3 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C4 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C5 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C6 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C7 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C8 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C9 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C10 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C11 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C12 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C13 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C14 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R1C15 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R1C16 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C17 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C1 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C2 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C3 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C4 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C5 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C6 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C7 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C8 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C9 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C10 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C11 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C12 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C13 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C14 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XN_R2C15 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XP_R2C16 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C17 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C0 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C1 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C2 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C3 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C4 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C5 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C6 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C7 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C8 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C9 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C10 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C11 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C12 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C13 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C14 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C15 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C16 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C17 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends servo_dm

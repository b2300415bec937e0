* servo_dm: written by baytiler from servo_dm.toml, not from the drawn shapes
.subckt servo_dm VB9N VB9P VM
XDUMMY_R0C0 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R0C1 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R0C2 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R0C3 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R0C4 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R0C5 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R1C0 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XN_R1C1 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XP_R1C2 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XP_R1C3 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XN_R1C4 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R1C5 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R2C0 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XP_R2C1 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XN_R2C2 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XN_R2C3 VB9N VB9N VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XP_R2C4 VB9P VB9P VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R2C5 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R3C0 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R3C1 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R3C2 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R3C3 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R3C4 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
XDUMMY_R3C5 VM VM VM VM sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=6.4 as=6.4 pd=32.8 ps=32.8
.ends servo_dm

* bias_p: written by baytiler from bias_p.toml, not from the drawn shapes
.subckt bias_p VBP VB1 SC VB7 VCMC IREF VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C1 SC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C2 VB7 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C3 VB1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C5 SC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R2C2 VCMC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R2C3 IREF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R2C4 VCMC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R3C1 SC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R3C2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R3C3 VB1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R3C4 VB7 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R3C5 SC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R4C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R4C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R4C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R4C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R4C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R4C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R4C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends bias_p

* out_p: written by baytiler from out_p.toml, not from the drawn shapes
.subckt out_p OUTP FG9 OUTN FG10 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C1 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C2 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C3 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C4 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C5 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C6 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C7 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C8 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C9 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C10 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C11 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C12 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C13 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C14 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C15 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C16 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C1 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C2 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C3 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C4 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C5 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C6 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C7 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C8 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C9 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C10 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C11 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C12 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C13 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C14 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C15 OUTN FG10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C16 OUTP FG9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends out_p

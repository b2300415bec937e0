* pr_ref_p: written by baytiler from pr_ref_p.toml, not from the drawn shapes
.subckt pr_ref_p BD CD S3 S9 S10 VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VDD VDD D_R0C1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C2 D_R0C1 VDD D_R0C2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C3 D_R0C2 VDD D_R0C3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C4 D_R0C3 VDD D_R0C4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C5 D_R0C4 VDD D_R0C5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C6 D_R0C5 VDD D_R0C6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C7 D_R0C6 VDD D_R0C7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C8 D_R0C7 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C10 VDD VDD D_R0C10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C11 D_R0C10 VDD D_R0C11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C12 D_R0C11 VDD D_R0C12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C13 D_R0C12 VDD D_R0C13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C14 D_R0C13 VDD D_R0C14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C15 D_R0C14 VDD D_R0C15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C16 D_R0C15 VDD D_R0C16 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C17 D_R0C16 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C21 VDD VDD D_R0C21 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C22 D_R0C21 VDD D_R0C22 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C23 D_R0C22 VDD D_R0C23 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C24 D_R0C23 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XF_R1C1 F_8 BD F_9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XF_R1C2 F_9 BD F_10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C3 F_10 BD F_11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C4 F_11 BD F_12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C5 F_12 BD F_13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C6 F_13 BD F_14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C7 F_14 BD F_15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C8 F_15 BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R1C9 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XE_R1C10 E_8 BD E_9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XE_R1C11 E_9 BD E_10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R1C12 E_10 BD E_11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R1C13 E_11 BD E_12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R1C14 E_12 BD E_13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R1C15 E_13 BD E_14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R1C16 E_14 BD E_15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R1C17 E_15 BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R1C18 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XC_R1C19 C_1 BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C20 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C21 B_4 BD B_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R1C22 B_5 BD B_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R1C23 B_6 BD B_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R1C24 B_7 BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R1C25 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C1 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R2C2 CD BD B_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R2C3 B_1 BD B_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R2C4 B_2 BD B_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R2C5 B_3 BD B_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R2C6 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XC_R2C7 S3 BD C_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C8 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XE_R2C9 S9 BD E_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XE_R2C10 E_1 BD E_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R2C11 E_2 BD E_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R2C12 E_3 BD E_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R2C13 E_4 BD E_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R2C14 E_5 BD E_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R2C15 E_6 BD E_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XE_R2C16 E_7 BD E_8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R2C17 BD BD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XF_R2C18 S10 BD F_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XF_R2C19 F_1 BD F_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C20 F_2 BD F_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C21 F_3 BD F_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C22 F_4 BD F_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C23 F_5 BD F_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C24 F_6 BD F_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C25 F_7 BD F_8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R2C26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C2 VDD VDD D_R3C2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C3 D_R3C2 VDD D_R3C3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C4 D_R3C3 VDD D_R3C4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C5 D_R3C4 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C9 VDD VDD D_R3C9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C10 D_R3C9 VDD D_R3C10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C11 D_R3C10 VDD D_R3C11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C12 D_R3C11 VDD D_R3C12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C13 D_R3C12 VDD D_R3C13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C14 D_R3C13 VDD D_R3C14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C15 D_R3C14 VDD D_R3C15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C16 D_R3C15 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C18 VDD VDD D_R3C18 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C19 D_R3C18 VDD D_R3C19 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C20 D_R3C19 VDD D_R3C20 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C21 D_R3C20 VDD D_R3C21 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C22 D_R3C21 VDD D_R3C22 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C23 D_R3C22 VDD D_R3C23 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C24 D_R3C23 VDD D_R3C24 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C25 D_R3C24 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends pr_ref_p

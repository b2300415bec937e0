* pr_ref_n: written by baytiler from pr_ref_n.toml, not from the drawn shapes
.subckt pr_ref_n IREF BD CD S1 S7 S11 VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C2 VSS VSS D_R0C2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C3 D_R0C2 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C7 VSS VSS D_R0C7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C8 D_R0C7 VSS D_R0C8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C9 D_R0C8 VSS D_R0C9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C10 D_R0C9 VSS D_R0C10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C11 D_R0C10 VSS D_R0C11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C12 D_R0C11 VSS D_R0C12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C13 D_R0C12 VSS D_R0C13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C14 D_R0C13 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C18 VSS VSS D_R0C18 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C19 D_R0C18 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C24 VSS VSS D_R0C24 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R0C25 D_R0C24 VSS D_R0C25 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C26 D_R0C25 VSS D_R0C26 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R0C27 D_R0C26 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R0C28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R0C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XG_R1C2 G_2 CD G_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XG_R1C3 G_3 CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XC_R1C4 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XF_R1C7 F_8 CD F_9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XF_R1C8 F_9 CD F_10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C9 F_10 CD F_11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C10 F_11 CD F_12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C11 F_12 CD F_13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C12 F_13 CD F_14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C13 F_14 CD F_15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R1C14 F_15 CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XC_R1C15 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C16 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C17 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XE_R1C18 E_2 CD E_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XE_R1C19 E_3 CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XC_R1C20 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C21 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R1C22 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XC_R1C23 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R1C24 B_4 IREF B_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R1C25 B_5 IREF B_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R1C26 B_6 IREF B_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R1C27 B_7 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R1C28 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R1C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XB_R2C2 BD IREF B_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XB_R2C3 B_1 IREF B_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R2C4 B_2 IREF B_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB_R2C5 B_3 IREF B_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XC_R2C6 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C7 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C8 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XC_R2C9 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XE_R2C10 S1 CD E_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XE_R2C11 E_1 CD E_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R2C12 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C13 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XC_R2C14 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XF_R2C15 S7 CD F_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XF_R2C16 F_1 CD F_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C17 F_2 CD F_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C18 F_3 CD F_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C19 F_4 CD F_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C20 F_5 CD F_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C21 F_6 CD F_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XF_R2C22 F_7 CD F_8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R2C23 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XA_R2C24 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XC_R2C25 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XG_R2C26 S11 CD G_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XG_R2C27 G_1 CD G_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XA_R2C28 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R2C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C2 VSS VSS D_R3C2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C3 D_R3C2 VSS D_R3C3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C4 D_R3C3 VSS D_R3C4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C5 D_R3C4 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C10 VSS VSS D_R3C10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C11 D_R3C10 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C15 VSS VSS D_R3C15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C16 D_R3C15 VSS D_R3C16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C17 D_R3C16 VSS D_R3C17 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C18 D_R3C17 VSS D_R3C18 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C19 D_R3C18 VSS D_R3C19 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C20 D_R3C19 VSS D_R3C20 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C21 D_R3C20 VSS D_R3C21 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XDUMMY_R3C22 D_R3C21 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C26 VSS VSS D_R3C26 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.0441 pd=1.64 ps=0.63
XDUMMY_R3C27 D_R3C26 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.0441 as=0.168 pd=0.63 ps=1.64
XDUMMY_R3C28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
XDUMMY_R3C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.168 as=0.168 pd=1.64 ps=1.64
.ends pr_ref_n

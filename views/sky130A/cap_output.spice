* cap_output: written by baytiler from cap_output.toml, not from the drawn shapes
.subckt cap_output VO1 OUTP VO2 OUTN FG7 FG8 FG3 FG4 FG9 FG10 FG11 VCMC VSS
XDUMMY_R0C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C32 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C33 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C34 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C35 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C36 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R1C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R1C1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R1C2 FG7 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R1C3 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R1C4 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R1C5 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R1C6 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R1C7 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R1C8 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R1C9 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R1C10 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R1C11 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R1C12 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R1C13 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R1C14 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R1C15 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R1C16 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R1C17 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XG_R1C18 FG4 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XF_R1C19 FG3 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R1C20 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R1C21 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R1C22 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R1C23 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XE_R1C24 FG8 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R1C25 FG7 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R1C26 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R1C27 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R1C28 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R1C29 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R1C30 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R1C31 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R1C32 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R1C33 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R1C34 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R1C35 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R1C36 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R1C37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R2C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R2C1 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R2C2 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R2C3 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R2C4 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R2C5 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R2C6 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R2C7 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R2C8 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R2C9 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R2C10 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R2C11 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XE_R2C12 FG8 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R2C13 FG7 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R2C14 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R2C15 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R2C16 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R2C17 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XG_R2C18 FG4 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XF_R2C19 FG3 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R2C20 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R2C21 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R2C22 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R2C23 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R2C24 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R2C25 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R2C26 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R2C27 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R2C28 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R2C29 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R2C30 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R2C31 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R2C32 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R2C33 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R2C34 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R2C35 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XE_R2C36 FG8 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R2C37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R3C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XE_R3C1 FG8 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R3C2 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R3C3 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R3C4 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R3C5 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R3C6 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R3C7 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R3C8 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R3C9 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R3C10 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R3C11 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R3C12 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R3C13 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R3C14 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R3C15 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R3C16 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R3C17 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XF_R3C18 FG3 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XG_R3C19 FG4 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R3C20 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R3C21 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R3C22 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R3C23 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R3C24 FG7 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XE_R3C25 FG8 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R3C26 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R3C27 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R3C28 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R3C29 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R3C30 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R3C31 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R3C32 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R3C33 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R3C34 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R3C35 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R3C36 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R3C37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R4C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R4C1 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R4C2 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R4C3 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R4C4 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R4C5 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R4C6 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R4C7 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R4C8 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R4C9 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R4C10 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R4C11 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R4C12 FG7 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XE_R4C13 FG8 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R4C14 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R4C15 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R4C16 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R4C17 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XF_R4C18 FG3 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XG_R4C19 FG4 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R4C20 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R4C21 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R4C22 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R4C23 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XX_R4C24 FG11 VCMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R4C25 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R4C26 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R4C27 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R4C28 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R4C29 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R4C30 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK_R4C31 FG9 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL_R4C32 FG10 VO2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA_R4C33 VO1 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB_R4C34 VO2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R4C35 FG7 VO1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R4C36 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R4C37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C32 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C33 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C34 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C35 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C36 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cap_output

* cap_output: written by baytiler from cap_output.toml, not from the drawn shapes
.subckt cap_output VO1 OUTP VO2 OUTN FG7 FG8 FG3 FG4 FG9 FG10 VSS
XDUMMY_R0C0 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C1 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C2 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C3 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C4 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C5 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C6 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C7 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C8 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C9 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C10 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C11 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C12 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C13 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C14 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C15 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C16 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C17 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C18 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C19 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C20 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C21 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C22 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C23 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C24 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C25 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C26 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C27 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R0C28 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R1C0 VSS VSS cap_cmim w=5.78u l=5.78u
XC_R1C1 FG7 VO1 cap_cmim w=5.78u l=5.78u
XB_R1C2 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C3 VO1 OUTP cap_cmim w=5.78u l=5.78u
XL_R1C4 FG10 VO2 cap_cmim w=5.78u l=5.78u
XK_R1C5 FG9 VO1 cap_cmim w=5.78u l=5.78u
XB_R1C6 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C7 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C8 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C9 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C10 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C11 VO1 OUTP cap_cmim w=5.78u l=5.78u
XL_R1C12 FG10 VO2 cap_cmim w=5.78u l=5.78u
XK_R1C13 FG9 VO1 cap_cmim w=5.78u l=5.78u
XG_R1C14 FG4 VO1 cap_cmim w=5.78u l=5.78u
XF_R1C15 FG3 VO2 cap_cmim w=5.78u l=5.78u
XB_R1C16 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C17 VO1 OUTP cap_cmim w=5.78u l=5.78u
XE_R1C18 FG8 VO2 cap_cmim w=5.78u l=5.78u
XC_R1C19 FG7 VO1 cap_cmim w=5.78u l=5.78u
XB_R1C20 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C21 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C22 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C23 VO1 OUTP cap_cmim w=5.78u l=5.78u
XL_R1C24 FG10 VO2 cap_cmim w=5.78u l=5.78u
XK_R1C25 FG9 VO1 cap_cmim w=5.78u l=5.78u
XB_R1C26 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C27 VO1 OUTP cap_cmim w=5.78u l=5.78u
XDUMMY_R1C28 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R2C0 VSS VSS cap_cmim w=5.78u l=5.78u
XB_R2C1 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C2 VO1 OUTP cap_cmim w=5.78u l=5.78u
XL_R2C3 FG10 VO2 cap_cmim w=5.78u l=5.78u
XK_R2C4 FG9 VO1 cap_cmim w=5.78u l=5.78u
XB_R2C5 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C6 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R2C7 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C8 VO1 OUTP cap_cmim w=5.78u l=5.78u
XE_R2C9 FG8 VO2 cap_cmim w=5.78u l=5.78u
XC_R2C10 FG7 VO1 cap_cmim w=5.78u l=5.78u
XB_R2C11 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C12 VO1 OUTP cap_cmim w=5.78u l=5.78u
XL_R2C13 FG10 VO2 cap_cmim w=5.78u l=5.78u
XK_R2C14 FG9 VO1 cap_cmim w=5.78u l=5.78u
XG_R2C15 FG4 VO1 cap_cmim w=5.78u l=5.78u
XF_R2C16 FG3 VO2 cap_cmim w=5.78u l=5.78u
XB_R2C17 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C18 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R2C19 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C20 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R2C21 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C22 VO1 OUTP cap_cmim w=5.78u l=5.78u
XL_R2C23 FG10 VO2 cap_cmim w=5.78u l=5.78u
XK_R2C24 FG9 VO1 cap_cmim w=5.78u l=5.78u
XB_R2C25 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C26 VO1 OUTP cap_cmim w=5.78u l=5.78u
XE_R2C27 FG8 VO2 cap_cmim w=5.78u l=5.78u
XDUMMY_R2C28 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R3C0 VSS VSS cap_cmim w=5.78u l=5.78u
XE_R3C1 FG8 VO2 cap_cmim w=5.78u l=5.78u
XA_R3C2 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C3 VO2 OUTN cap_cmim w=5.78u l=5.78u
XK_R3C4 FG9 VO1 cap_cmim w=5.78u l=5.78u
XL_R3C5 FG10 VO2 cap_cmim w=5.78u l=5.78u
XA_R3C6 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C7 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R3C8 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C9 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R3C10 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C11 VO2 OUTN cap_cmim w=5.78u l=5.78u
XF_R3C12 FG3 VO2 cap_cmim w=5.78u l=5.78u
XG_R3C13 FG4 VO1 cap_cmim w=5.78u l=5.78u
XK_R3C14 FG9 VO1 cap_cmim w=5.78u l=5.78u
XL_R3C15 FG10 VO2 cap_cmim w=5.78u l=5.78u
XA_R3C16 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C17 VO2 OUTN cap_cmim w=5.78u l=5.78u
XC_R3C18 FG7 VO1 cap_cmim w=5.78u l=5.78u
XE_R3C19 FG8 VO2 cap_cmim w=5.78u l=5.78u
XA_R3C20 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C21 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R3C22 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C23 VO2 OUTN cap_cmim w=5.78u l=5.78u
XK_R3C24 FG9 VO1 cap_cmim w=5.78u l=5.78u
XL_R3C25 FG10 VO2 cap_cmim w=5.78u l=5.78u
XA_R3C26 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C27 VO2 OUTN cap_cmim w=5.78u l=5.78u
XDUMMY_R3C28 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R4C0 VSS VSS cap_cmim w=5.78u l=5.78u
XA_R4C1 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C2 VO2 OUTN cap_cmim w=5.78u l=5.78u
XK_R4C3 FG9 VO1 cap_cmim w=5.78u l=5.78u
XL_R4C4 FG10 VO2 cap_cmim w=5.78u l=5.78u
XA_R4C5 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C6 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C7 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C8 VO2 OUTN cap_cmim w=5.78u l=5.78u
XC_R4C9 FG7 VO1 cap_cmim w=5.78u l=5.78u
XE_R4C10 FG8 VO2 cap_cmim w=5.78u l=5.78u
XA_R4C11 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C12 VO2 OUTN cap_cmim w=5.78u l=5.78u
XF_R4C13 FG3 VO2 cap_cmim w=5.78u l=5.78u
XG_R4C14 FG4 VO1 cap_cmim w=5.78u l=5.78u
XK_R4C15 FG9 VO1 cap_cmim w=5.78u l=5.78u
XL_R4C16 FG10 VO2 cap_cmim w=5.78u l=5.78u
XA_R4C17 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C18 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C19 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C20 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C21 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C22 VO2 OUTN cap_cmim w=5.78u l=5.78u
XK_R4C23 FG9 VO1 cap_cmim w=5.78u l=5.78u
XL_R4C24 FG10 VO2 cap_cmim w=5.78u l=5.78u
XA_R4C25 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C26 VO2 OUTN cap_cmim w=5.78u l=5.78u
XC_R4C27 FG7 VO1 cap_cmim w=5.78u l=5.78u
XDUMMY_R4C28 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C0 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C1 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C2 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C3 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C4 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C5 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C6 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C7 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C8 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C9 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C10 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C11 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C12 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C13 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C14 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C15 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C16 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C17 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C18 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C19 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C20 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C21 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C22 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C23 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C24 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C25 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C26 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C27 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R5C28 VSS VSS cap_cmim w=5.78u l=5.78u
.ends cap_output

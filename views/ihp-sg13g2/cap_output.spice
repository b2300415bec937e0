* cap_output: written by baytiler from cap_output.toml, not from the drawn shapes
.subckt cap_output VO1 OUTP VO2 OUTN FG7 FG8 FG3 FG4 CMS VSS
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
XDUMMY_R1C0 VSS VSS cap_cmim w=5.78u l=5.78u
XA_R1C1 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C2 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C3 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C4 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C5 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C6 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C7 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C8 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C9 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C10 VO2 OUTN cap_cmim w=5.78u l=5.78u
XJ_R1C11 CMS OUTN cap_cmim w=5.78u l=5.78u
XH_R1C12 CMS OUTP cap_cmim w=5.78u l=5.78u
XB_R1C13 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C14 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C15 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C16 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C17 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C18 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C19 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C20 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R1C21 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R1C22 VO1 OUTP cap_cmim w=5.78u l=5.78u
XDUMMY_R1C23 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R2C0 VSS VSS cap_cmim w=5.78u l=5.78u
XA_R2C1 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R2C2 VO2 OUTN cap_cmim w=5.78u l=5.78u
XC_R2C3 FG7 VO1 cap_cmim w=5.78u l=5.78u
XE_R2C4 FG8 VO2 cap_cmim w=5.78u l=5.78u
XF_R2C5 FG3 VO2 cap_cmim w=5.78u l=5.78u
XA_R2C6 VO1 OUTP cap_cmim w=5.78u l=5.78u
XG_R2C7 FG4 VO1 cap_cmim w=5.78u l=5.78u
XB_R2C8 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C9 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R2C10 VO2 OUTN cap_cmim w=5.78u l=5.78u
XE_R2C11 FG8 VO2 cap_cmim w=5.78u l=5.78u
XA_R2C12 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R2C13 VO2 OUTN cap_cmim w=5.78u l=5.78u
XC_R2C14 FG7 VO1 cap_cmim w=5.78u l=5.78u
XG_R2C15 FG4 VO1 cap_cmim w=5.78u l=5.78u
XA_R2C16 VO1 OUTP cap_cmim w=5.78u l=5.78u
XF_R2C17 FG3 VO2 cap_cmim w=5.78u l=5.78u
XE_R2C18 FG8 VO2 cap_cmim w=5.78u l=5.78u
XC_R2C19 FG7 VO1 cap_cmim w=5.78u l=5.78u
XB_R2C20 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R2C21 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R2C22 VO2 OUTN cap_cmim w=5.78u l=5.78u
XDUMMY_R2C23 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R3C0 VSS VSS cap_cmim w=5.78u l=5.78u
XB_R3C1 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R3C2 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C3 VO2 OUTN cap_cmim w=5.78u l=5.78u
XC_R3C4 FG7 VO1 cap_cmim w=5.78u l=5.78u
XE_R3C5 FG8 VO2 cap_cmim w=5.78u l=5.78u
XF_R3C6 FG3 VO2 cap_cmim w=5.78u l=5.78u
XA_R3C7 VO1 OUTP cap_cmim w=5.78u l=5.78u
XG_R3C8 FG4 VO1 cap_cmim w=5.78u l=5.78u
XC_R3C9 FG7 VO1 cap_cmim w=5.78u l=5.78u
XB_R3C10 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R3C11 VO1 OUTP cap_cmim w=5.78u l=5.78u
XE_R3C12 FG8 VO2 cap_cmim w=5.78u l=5.78u
XB_R3C13 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R3C14 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R3C15 VO2 OUTN cap_cmim w=5.78u l=5.78u
XG_R3C16 FG4 VO1 cap_cmim w=5.78u l=5.78u
XA_R3C17 VO1 OUTP cap_cmim w=5.78u l=5.78u
XF_R3C18 FG3 VO2 cap_cmim w=5.78u l=5.78u
XE_R3C19 FG8 VO2 cap_cmim w=5.78u l=5.78u
XC_R3C20 FG7 VO1 cap_cmim w=5.78u l=5.78u
XB_R3C21 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R3C22 VO1 OUTP cap_cmim w=5.78u l=5.78u
XDUMMY_R3C23 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R4C0 VSS VSS cap_cmim w=5.78u l=5.78u
XA_R4C1 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C2 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C3 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C4 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C5 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C6 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C7 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C8 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C9 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C10 VO2 OUTN cap_cmim w=5.78u l=5.78u
XH_R4C11 CMS OUTP cap_cmim w=5.78u l=5.78u
XJ_R4C12 CMS OUTN cap_cmim w=5.78u l=5.78u
XB_R4C13 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C14 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C15 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C16 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C17 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C18 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C19 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C20 VO1 OUTP cap_cmim w=5.78u l=5.78u
XB_R4C21 VO2 OUTN cap_cmim w=5.78u l=5.78u
XA_R4C22 VO1 OUTP cap_cmim w=5.78u l=5.78u
XDUMMY_R4C23 VSS VSS cap_cmim w=5.78u l=5.78u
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
.ends cap_output

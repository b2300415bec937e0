* cap_input: written by baytiler from cap_input.toml, not from the drawn shapes
.subckt cap_input FG1 INP FG2 INN VO2 VO1 VSS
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
XDUMMY_R1C0 VSS VSS cap_cmim w=5.78u l=5.78u
XB_R1C1 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R1C2 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R1C3 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R1C4 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R1C5 FG2 INN cap_cmim w=5.78u l=5.78u
XC_R1C6 FG1 VO2 cap_cmim w=5.78u l=5.78u
XA_R1C7 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R1C8 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R1C9 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R1C10 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R1C11 FG1 INP cap_cmim w=5.78u l=5.78u
XDUMMY_R1C12 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R2C0 VSS VSS cap_cmim w=5.78u l=5.78u
XA_R2C1 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R2C2 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R2C3 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R2C4 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R2C5 FG1 INP cap_cmim w=5.78u l=5.78u
XE_R2C6 FG2 VO1 cap_cmim w=5.78u l=5.78u
XB_R2C7 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R2C8 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R2C9 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R2C10 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R2C11 FG2 INN cap_cmim w=5.78u l=5.78u
XDUMMY_R2C12 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R3C0 VSS VSS cap_cmim w=5.78u l=5.78u
XB_R3C1 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R3C2 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R3C3 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R3C4 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R3C5 FG2 INN cap_cmim w=5.78u l=5.78u
XE_R3C6 FG2 VO1 cap_cmim w=5.78u l=5.78u
XA_R3C7 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R3C8 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R3C9 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R3C10 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R3C11 FG1 INP cap_cmim w=5.78u l=5.78u
XDUMMY_R3C12 VSS VSS cap_cmim w=5.78u l=5.78u
XDUMMY_R4C0 VSS VSS cap_cmim w=5.78u l=5.78u
XA_R4C1 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R4C2 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R4C3 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R4C4 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R4C5 FG1 INP cap_cmim w=5.78u l=5.78u
XC_R4C6 FG1 VO2 cap_cmim w=5.78u l=5.78u
XB_R4C7 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R4C8 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R4C9 FG2 INN cap_cmim w=5.78u l=5.78u
XA_R4C10 FG1 INP cap_cmim w=5.78u l=5.78u
XB_R4C11 FG2 INN cap_cmim w=5.78u l=5.78u
XDUMMY_R4C12 VSS VSS cap_cmim w=5.78u l=5.78u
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
.ends cap_input

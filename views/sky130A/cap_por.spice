* cap_por: written by baytiler from cap_por.toml, not from the drawn shapes
.subckt cap_por D VDD VSS
XDUMMY_R0C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R0C6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R1C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R1C1 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R1C2 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R1C3 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R1C4 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R1C5 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R1C6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R2C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R2C1 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R2C2 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R2C3 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R2C4 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R2C5 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R2C6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R3C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R3C1 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R3C2 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R3C3 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R3C4 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R3C5 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R3C6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R4C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R4C1 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R4C2 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R4C3 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R4C4 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_R4C5 D VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R4C6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDUMMY_R5C6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cap_por

* input_pair: written by baytiler from input_pair.toml, not from the drawn shapes
.subckt input_pair DA GA S DB GB VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C2 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C3 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C4 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C5 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C6 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C7 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C8 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C1 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C2 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C3 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C4 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C5 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C6 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C7 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C8 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends input_pair

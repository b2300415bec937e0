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
XDUMMY_R0C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C2 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C3 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C4 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C5 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C6 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C7 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C8 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C9 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C10 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C11 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C12 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C13 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C14 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C15 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C16 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C17 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C18 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C19 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C20 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C21 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C22 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C23 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R1C24 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C1 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C2 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C3 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C4 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C5 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C6 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C7 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C8 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C9 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C10 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C11 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C12 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C13 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C14 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C15 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C16 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C17 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C18 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C19 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C20 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C21 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C22 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XB_R2C23 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R2C24 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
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
XDUMMY_R3C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R3C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends input_pair

* diode_n: written by baytiler from diode_n.toml, not from the drawn shapes
.subckt diode_n D VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XA_R1C1 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R1C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
XDUMMY_R2C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends diode_n

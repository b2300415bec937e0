* diode_vc7: written by baytiler from diode_vc7.toml, not from the drawn shapes
.subckt diode_vc7 D VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
XA_R1C1 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
XDUMMY_R1C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
XDUMMY_R2C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
XDUMMY_R2C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=4 ad=0.292 as=0.292 pd=2.26 ps=2.26
.ends diode_vc7

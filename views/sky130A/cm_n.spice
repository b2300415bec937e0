* cm_n: written by baytiler from cm_n.toml, not from the drawn shapes
.subckt cm_n XA XB VCMC XR XRP VSS
XDUMMY_R0C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C41 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C43 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C44 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C45 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C46 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C47 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C48 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C49 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C50 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C51 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C52 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C53 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C54 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C55 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C56 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C57 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C58 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C59 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C60 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C61 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C62 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C63 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C64 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C65 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C66 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C67 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C68 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C69 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C70 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C71 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C72 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C73 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C74 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C75 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C1 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C2 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C3 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C4 XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C5 XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C6 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C7 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C8 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C9 XRP XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C10 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C11 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C12 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C13 XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C14 XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C15 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C16 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C17 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C18 XRP XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C19 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C20 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C21 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C22 XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C23 XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C24 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C25 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C26 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C27 XRP XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C28 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C29 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C30 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C31 XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C32 XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C33 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C34 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C35 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C36 XRP XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XH_R1C37 VCMC VCMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XH_R1C38 VCMC VCMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C39 XRP XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C40 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C41 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C42 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C43 XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C44 XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C45 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C46 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C47 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C48 XRP XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C49 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C50 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C51 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C52 XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C53 XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C54 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C55 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C56 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C57 XRP XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C58 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C59 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C60 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C61 XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C62 XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C63 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C64 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C65 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C66 XRP XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C67 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C68 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C69 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C70 XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C71 XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C72 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C73 VCMC XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XC_R1C74 VCMC XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C75 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C41 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C43 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C44 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C45 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C46 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C47 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C48 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C49 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C50 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C51 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C52 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C53 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C54 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C55 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C56 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C57 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C58 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C59 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C60 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C61 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C62 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C63 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C64 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C65 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C66 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C67 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C68 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C69 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C70 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C71 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C72 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C73 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C74 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C75 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends cm_n

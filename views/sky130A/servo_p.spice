* servo_p: written by baytiler from servo_p.toml, not from the drawn shapes
.subckt servo_p XP XN VB9P VB9N XRN XR VM VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C57 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C58 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C59 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C60 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C62 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C63 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C64 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C66 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C67 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C68 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C69 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C71 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C72 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C1 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C2 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C3 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C4 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C5 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C6 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C7 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C8 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C9 XP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C10 XN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C11 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C12 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C13 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C14 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C15 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C16 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C17 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C18 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C19 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C20 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C21 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C22 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C23 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C24 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C25 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C26 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C27 XP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C28 XN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C29 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C30 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C31 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C32 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C33 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C34 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C35 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C36 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C37 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C38 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C39 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C40 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C41 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C42 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C43 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C44 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C45 XN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C46 XP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C47 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C48 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C49 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C50 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C51 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C52 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C53 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C54 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C55 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C56 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C57 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C58 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C59 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C60 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C61 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C62 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C63 XN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C64 XP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C65 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C66 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XR_R1C67 XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XG_R1C68 XRN XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XF_R1C69 VB9N XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XE_R1C70 VB9P XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C71 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XM_R1C72 VM XR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C57 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C58 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C59 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C60 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C62 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C63 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C64 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C66 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C67 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C68 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C69 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C71 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C72 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends servo_p

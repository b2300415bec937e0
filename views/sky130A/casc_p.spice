* casc_p: written by baytiler from casc_p.toml, not from the drawn shapes
.subckt casc_p OUTP VC9 DPA OUTN DPB VDD
XDUMMY_R0C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C57 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C58 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C59 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C60 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C62 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C63 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C64 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C66 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C67 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C68 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C69 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C71 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C72 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R0C73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C1 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C2 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C3 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C4 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C5 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C6 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C7 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C8 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C9 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C10 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C11 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C12 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C13 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C14 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C15 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C16 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C17 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C18 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C19 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C20 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C21 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C22 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C23 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C24 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C25 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C26 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C27 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C28 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C29 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C30 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C31 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C32 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C33 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C34 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C35 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C36 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C37 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C38 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C39 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C40 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C41 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C42 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C43 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C44 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C45 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C46 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C47 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C48 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C49 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C50 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C51 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C52 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C53 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C54 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C55 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C56 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C57 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C58 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C59 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C60 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C61 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C62 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C63 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C64 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C65 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C66 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C67 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C68 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C69 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C70 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R1C71 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R1C72 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R1C73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C1 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C2 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C3 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C4 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C5 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C6 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C7 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C8 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C9 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C10 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C11 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C12 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C13 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C14 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C15 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C16 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C17 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C18 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C19 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C20 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C21 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C22 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C23 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C24 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C25 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C26 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C27 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C28 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C29 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C30 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C31 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C32 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C33 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C34 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C35 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C36 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C37 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C38 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C39 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C40 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C41 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C42 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C43 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C44 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C45 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C46 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C47 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C48 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C49 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C50 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C51 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C52 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C53 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C54 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C55 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C56 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C57 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C58 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C59 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C60 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C61 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C62 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C63 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C64 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C65 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C66 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C67 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C68 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C69 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C70 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XB_R2C71 OUTN VC9 DPB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XA_R2C72 OUTP VC9 DPA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R2C73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C57 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C58 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C59 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C60 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C62 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C63 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C64 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C66 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C67 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C68 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C69 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C71 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C72 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
XDUMMY_R3C73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
.ends casc_p

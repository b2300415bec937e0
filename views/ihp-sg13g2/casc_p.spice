* casc_p: written by baytiler from casc_p.toml, not from the drawn shapes
.subckt casc_p OUTP VC9 DPA OUTN DPB VDD
XDUMMY_R0C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C3 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C4 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C6 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C7 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C8 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C9 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C10 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C11 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C12 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C13 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C14 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C15 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C16 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R0C17 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C1 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C2 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C3 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C4 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C5 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C6 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C7 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C8 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C9 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C10 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C11 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C12 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C13 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C14 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R1C15 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R1C16 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R1C17 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C1 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C2 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C3 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C4 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C5 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C6 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C7 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C8 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C9 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C10 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C11 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C12 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C13 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C14 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XB_R2C15 OUTN VC9 DPB VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XA_R2C16 OUTP VC9 DPA VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R2C17 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C0 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C3 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C4 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C5 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C6 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C7 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C8 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C9 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C10 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C11 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C12 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C13 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C14 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C15 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C16 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XDUMMY_R3C17 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
.ends casc_p

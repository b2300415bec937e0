* stack_50: written by baytiler from stack_50.toml, not from the drawn shapes
.subckt stack_50 FG VG VB
XDUMMY_R0C0 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C1 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C2 VB VB D_R0C2 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R0C3 D_R0C2 VB D_R0C3 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C4 D_R0C3 VB D_R0C4 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C5 D_R0C4 VB D_R0C5 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C6 D_R0C5 VB D_R0C6 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C7 D_R0C6 VB D_R0C7 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C8 D_R0C7 VB D_R0C8 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C9 D_R0C8 VB D_R0C9 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C10 D_R0C9 VB D_R0C10 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C11 D_R0C10 VB D_R0C11 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C12 D_R0C11 VB D_R0C12 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C13 D_R0C12 VB D_R0C13 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C14 D_R0C13 VB D_R0C14 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C15 D_R0C14 VB D_R0C15 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C16 D_R0C15 VB D_R0C16 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C17 D_R0C16 VB D_R0C17 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C18 D_R0C17 VB D_R0C18 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C19 D_R0C18 VB D_R0C19 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C20 D_R0C19 VB D_R0C20 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C21 D_R0C20 VB D_R0C21 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C22 D_R0C21 VB D_R0C22 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C23 D_R0C22 VB D_R0C23 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C24 D_R0C23 VB D_R0C24 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C25 D_R0C24 VB D_R0C25 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C26 D_R0C25 VB D_R0C26 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C27 D_R0C26 VB D_R0C27 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C28 D_R0C27 VB D_R0C28 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C29 D_R0C28 VB D_R0C29 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C30 D_R0C29 VB D_R0C30 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C31 D_R0C30 VB D_R0C31 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C32 D_R0C31 VB D_R0C32 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C33 D_R0C32 VB D_R0C33 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C34 D_R0C33 VB D_R0C34 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C35 D_R0C34 VB D_R0C35 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C36 D_R0C35 VB D_R0C36 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C37 D_R0C36 VB D_R0C37 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C38 D_R0C37 VB D_R0C38 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C39 D_R0C38 VB D_R0C39 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C40 D_R0C39 VB D_R0C40 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C41 D_R0C40 VB D_R0C41 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C42 D_R0C41 VB D_R0C42 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C43 D_R0C42 VB D_R0C43 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C44 D_R0C43 VB D_R0C44 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C45 D_R0C44 VB D_R0C45 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C46 D_R0C45 VB D_R0C46 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C47 D_R0C46 VB D_R0C47 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C48 D_R0C47 VB D_R0C48 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C49 D_R0C48 VB D_R0C49 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C50 D_R0C49 VB D_R0C50 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R0C51 D_R0C50 VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R0C52 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R0C53 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C0 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XR_R1C1 VG VG VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XA_R1C2 FG VG A_1 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XA_R1C3 A_1 VG A_2 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C4 A_2 VG A_3 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C5 A_3 VG A_4 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C6 A_4 VG A_5 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C7 A_5 VG A_6 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C8 A_6 VG A_7 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C9 A_7 VG A_8 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C10 A_8 VG A_9 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C11 A_9 VG A_10 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C12 A_10 VG A_11 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C13 A_11 VG A_12 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C14 A_12 VG A_13 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C15 A_13 VG A_14 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C16 A_14 VG A_15 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C17 A_15 VG A_16 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C18 A_16 VG A_17 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C19 A_17 VG A_18 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C20 A_18 VG A_19 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C21 A_19 VG A_20 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C22 A_20 VG A_21 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C23 A_21 VG A_22 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C24 A_22 VG A_23 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C25 A_23 VG A_24 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C26 A_24 VG A_25 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C27 A_25 VG A_26 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C28 A_26 VG A_27 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C29 A_27 VG A_28 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C30 A_28 VG A_29 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C31 A_29 VG A_30 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C32 A_30 VG A_31 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C33 A_31 VG A_32 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C34 A_32 VG A_33 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C35 A_33 VG A_34 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C36 A_34 VG A_35 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C37 A_35 VG A_36 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C38 A_36 VG A_37 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C39 A_37 VG A_38 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C40 A_38 VG A_39 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C41 A_39 VG A_40 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C42 A_40 VG A_41 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C43 A_41 VG A_42 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C44 A_42 VG A_43 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C45 A_43 VG A_44 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C46 A_44 VG A_45 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C47 A_45 VG A_46 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C48 A_46 VG A_47 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C49 A_47 VG A_48 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C50 A_48 VG A_49 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XA_R1C51 A_49 VG VB VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XR_R1C52 VG VG VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R1C53 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C0 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C1 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C2 VB VB D_R2C2 VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.027p pd=1.4u ps=0.48u
XDUMMY_R2C3 D_R2C2 VB D_R2C3 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C4 D_R2C3 VB D_R2C4 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C5 D_R2C4 VB D_R2C5 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C6 D_R2C5 VB D_R2C6 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C7 D_R2C6 VB D_R2C7 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C8 D_R2C7 VB D_R2C8 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C9 D_R2C8 VB D_R2C9 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C10 D_R2C9 VB D_R2C10 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C11 D_R2C10 VB D_R2C11 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C12 D_R2C11 VB D_R2C12 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C13 D_R2C12 VB D_R2C13 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C14 D_R2C13 VB D_R2C14 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C15 D_R2C14 VB D_R2C15 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C16 D_R2C15 VB D_R2C16 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C17 D_R2C16 VB D_R2C17 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C18 D_R2C17 VB D_R2C18 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C19 D_R2C18 VB D_R2C19 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C20 D_R2C19 VB D_R2C20 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C21 D_R2C20 VB D_R2C21 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C22 D_R2C21 VB D_R2C22 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C23 D_R2C22 VB D_R2C23 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C24 D_R2C23 VB D_R2C24 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C25 D_R2C24 VB D_R2C25 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C26 D_R2C25 VB D_R2C26 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C27 D_R2C26 VB D_R2C27 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C28 D_R2C27 VB D_R2C28 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C29 D_R2C28 VB D_R2C29 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C30 D_R2C29 VB D_R2C30 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C31 D_R2C30 VB D_R2C31 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C32 D_R2C31 VB D_R2C32 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C33 D_R2C32 VB D_R2C33 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C34 D_R2C33 VB D_R2C34 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C35 D_R2C34 VB D_R2C35 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C36 D_R2C35 VB D_R2C36 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C37 D_R2C36 VB D_R2C37 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C38 D_R2C37 VB D_R2C38 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C39 D_R2C38 VB D_R2C39 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C40 D_R2C39 VB D_R2C40 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C41 D_R2C40 VB D_R2C41 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C42 D_R2C41 VB D_R2C42 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C43 D_R2C42 VB D_R2C43 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C44 D_R2C43 VB D_R2C44 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C45 D_R2C44 VB D_R2C45 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C46 D_R2C45 VB D_R2C46 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C47 D_R2C46 VB D_R2C47 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C48 D_R2C47 VB D_R2C48 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C49 D_R2C48 VB D_R2C49 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C50 D_R2C49 VB D_R2C50 VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.027p pd=0.48u ps=0.48u
XDUMMY_R2C51 D_R2C50 VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.027p as=0.12p pd=0.48u ps=1.4u
XDUMMY_R2C52 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XDUMMY_R2C53 VB VB VB VB sg13_lv_pmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u
.ends stack_50

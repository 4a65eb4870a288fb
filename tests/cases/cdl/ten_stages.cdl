* Ten stages of inverters and two-input NANDs, a case for the stage-order search
.SUBCKT ten_stages Y A B VDD GND SUB VBP
*.PININFO A:I B:I Y:O VDD:B GND:B SUB:B VBP:I
MP_S1 S1 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S1_DIODE S1 S1 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S1_IN S1 A GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_S2 S2 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S2_DIODE S2 S2 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S2_IN S2 B GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_S3 S3 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S3_DIODE S3 S3 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S3_A0 S3 S1 S3_X0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S3_B0 S3_X0 B GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S3_A1 S3 S1 S3_X1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S3_B1 S3_X1 B GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_S4 S4 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S4_DIODE S4 S4 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S4_A0 S4 A S4_X0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S4_B0 S4_X0 S2 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S4_A1 S4 A S4_X1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S4_B1 S4_X1 S2 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_S5 S5 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S5_DIODE S5 S5 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S5_A0 S5 S3 S5_X0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S5_B0 S5_X0 S4 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S5_A1 S5 S3 S5_X1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S5_B1 S5_X1 S4 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_S6 S6 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S6_DIODE S6 S6 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S6_IN S6 S5 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_S7 S7 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S7_DIODE S7 S7 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S7_A0 S7 S6 S7_X0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S7_B0 S7_X0 A GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S7_A1 S7 S6 S7_X1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S7_B1 S7_X1 A GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_S8 S8 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S8_DIODE S8 S8 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S8_A0 S8 S7 S8_X0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S8_B0 S8_X0 S5 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S8_A1 S8 S7 S8_X1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_S8_B1 S8_X1 S5 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_S9 S9 VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S9_DIODE S9 S9 GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S9_IN S9 S8 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_Y Y VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_Y_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_Y_A0 Y S9 Y_X0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_Y_B0 Y_X0 S6 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_Y_A1 Y S9 Y_X1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_Y_B1 Y_X1 S6 GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
.ENDS
